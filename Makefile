PYTHON ?= python3
CONFIG := signoff/zappathsense.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VIN ?= 0.45
CORNER ?= tt
KIT := $(PDK_ROOT)/ihp-sg13g2

.PHONY: all setup tools layout netlist picture convert model model-lengths test pytest signoff pending deadzone stress comparator timing speed mismatch crossings flow convert16 datasheet

all: convert

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --break-system-packages numpy pytest matplotlib

tools:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: it must hold the ihp-sg13g2 kit"; exit 1; }
	@test -d "$(KIT)/libs.tech/ngspice" || { echo "no ihp-sg13g2 kit under $(PDK_ROOT)"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH: it is the project's sign-off tool and runs its benches"; exit 1; }
	@for tool in magic iverilog verilator openroad yosys; do command -v $$tool >/dev/null || { echo "$$tool is not on PATH"; exit 1; }; done
	@test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME must hold OpenROAD-flow-scripts"; exit 1; }
	@$(PYTHON) -c "import numpy" 2>/dev/null || { echo "numpy is missing: run make setup"; exit 1; }

# the slice layout, written to build/layout
layout:
	@command -v magic >/dev/null || { echo "magic is not on PATH: it draws the slice layout"; exit 1; }
	@rm -rf build/layout
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc layout/kd1s_path.tcl < /dev/null > build/layout.log 2>&1 \
	  || { tail -n 5 build/layout.log; echo "the layout script failed: see build/layout.log"; exit 1; }
	@test -f build/layout/kd1s_path.mag || { tail -n 5 build/layout.log; echo "no kd1s_path.mag: see build/layout.log"; exit 1; }

# the drawn slice extracted with capacitance only, each transistor's fingers merged for simulation speed
netlist: layout
	@mkdir -p build/netlist
	signoff extract signoff/kd1s_path.toml kd1s_path --out build/extract --to build/extracted > build/extract.log 2>&1 \
	  || { tail -n 5 build/extract.log; echo "extracting the slice failed: see build/extract.log"; exit 1; }
	$(PYTHON) -m measure.fingers build/extracted/kd1s_path.spice build/netlist/kd1s_path.spice

# the single runs below draw and extract the slice once, and again after its sources change
NETLIST := build/netlist/kd1s_path.spice
$(NETLIST): layout/kd1s_path.tcl spice/kd1s_path.spice measure/fingers.py signoff/kd1s_path.toml
	$(MAKE) netlist

# doc/kd1s_path_layout.png from the drawn slice; needs klayout's python module ($(PYTHON_EXE))
PYTHON_EXE ?= python3
picture: layout
	magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc layout/gds.tcl < /dev/null > build/gds.log 2>&1 \
	  || { tail -n 5 build/gds.log; echo "writing the gds failed: see build/gds.log"; exit 1; }
	$(PYTHON_EXE) layout/picture.py build/layout/kd1s_path.gds doc/kd1s_path_layout.png $(KIT)/libs.tech/klayout/tech/sg13g2.lyp

# main job: one dc conversion, kept in a folder of its own for each corner and input
RESULT := build/main/$(CORNER)_vin_$(VIN)
convert: tools $(NETLIST)
	@$(PYTHON) -c "import sys; v = float('$(VIN)'); sys.exit(0 if 0.1 <= v <= 0.8 else 1)" 2>/dev/null \
	  || { echo "VIN must be a number from 0.1 to 0.8 (volts), not '$(VIN)'"; exit 1; }
	@mkdir -p build
	@echo "converting $(VIN) V at $(CORNER), about 4 minutes at tt"
	@mkdir -p build/main
	@signoff sim $(CONFIG) convert --corner $(CORNER) --at vin=$(VIN) --out $(RESULT) > $(RESULT).log 2>&1 \
	  || { tail -n 5 $(RESULT).log; echo "the run failed: see $(RESULT).log"; exit 1; }
	@test -f $(RESULT)/spec/convert/$(CORNER)_vin_*/post.log || { tail -n 5 $(RESULT).log; echo "no result: see $(RESULT).log"; exit 1; }
	@grep -v " = " $(RESULT)/spec/convert/$(CORNER)_vin_*/post.log
	@echo "result kept in $(RESULT)"

# the model bench at ss: block runs, then the model in icarus and verilator
model: tools $(NETLIST)
	@command -v iverilog >/dev/null || { echo "iverilog is not on PATH: it runs the model"; exit 1; }
	@command -v verilator >/dev/null || { echo "verilator is not on PATH: it runs the model"; exit 1; }
	signoff sim $(CONFIG) model --corner ss --out build/model

# the model bench at ss with the sndr also at 2^13, 2^14 and 2^15 frames, outside ci
model-lengths: tools $(NETLIST)
	MODEL_LENGTHS=13,14,15 signoff sim $(CONFIG) model --corner ss --out build/model_lengths

test: tools layout netlist pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# records kept outside ci
deadzone: tools $(NETLIST)
	signoff sim $(CONFIG) convert --corner tt --at vin=0.449,0.450,0.451

stress: tools $(NETLIST)
	signoff sim $(CONFIG) switch --corner ff

comparator: tools $(NETLIST)
	signoff sim $(CONFIG) blk_comparator --corner ss_cold

# cpu seconds per simulated ns of the convert deck at tt; run it on an idle machine
speed: tools $(NETLIST)
	$(PYTHON) -m measure.speed build/speed

# ten seeds at every corner, outside ci
mismatch: tools $(NETLIST)
	signoff run sweeps/mismatch.toml

# each block's shortest bench once at the crossings, outside ci
CROSSINGS := ff_hot_low,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_bcs,ff_wcs
crossings: tools $(NETLIST)
	signoff sim sweeps/crossings.toml switch blk_comparator blk_ota integrator blk_divider blk_trim blk_testmux blk_clkgen \
	  --corner $(CROSSINGS) --out build/crossings

timing: tools $(NETLIST)
	signoff sim $(CONFIG) convert --corner ss_cold
	signoff sim $(CONFIG) convert --corner ff

# kd1s_logic through the stock openroad flow in build/flow, about 3 minutes on 2 cores
flow:
	bash flow/run_flow.sh

# the 16-path version at 200 MHz, one dc conversion outside ci
convert16: tools $(NETLIST)
	@$(PYTHON) -c "import sys; v = float('$(VIN)'); sys.exit(0 if 0.1 <= v <= 0.8 else 1)" 2>/dev/null \
	  || { echo "VIN must be a number from 0.1 to 0.8 (volts), not '$(VIN)'"; exit 1; }
	@rm -rf build/convert16
	@mkdir -p build
	@echo "converting $(VIN) V on the 16-path version at $(CORNER), about 5 minutes at tt"
	@signoff sim $(CONFIG) convert16 --corner $(CORNER) --at vin=$(VIN) --out build/convert16 > build/convert16.log 2>&1 \
	  || { tail -n 5 build/convert16.log; echo "the run failed: see build/convert16.log"; exit 1; }
	@test -f build/convert16/spec/convert16/$(CORNER)_vin_*/post.log || { tail -n 5 build/convert16.log; echo "no result: see build/convert16.log"; exit 1; }
	@grep -v " = " build/convert16/spec/convert16/$(CORNER)_vin_*/post.log
	@grep -h "Transient analysis time" build/convert16/spec/convert16/$(CORNER)_vin_*/run.log

# datasheet figures and plots from the last signoff run of the converter, e.g. RUN="local CI run of 1234abc"
datasheet:
	@test -n "$(RUN)" || { echo 'RUN must name the run that made the figures, for example RUN="local CI run of 1234abc"'; exit 1; }
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || { echo "matplotlib is missing: run make setup"; exit 1; }
	$(PYTHON) -m measure.datasheet build/signoff/zappathsense "$(RUN)"
