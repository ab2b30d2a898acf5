"""Trim search at typical, then the trimmed converter at the corner (benches trim and accuracy).

The search reads the offset in TEST mode at code 16 under a typical header made from the corner's (same
seed, so the same mismatch draw), sets the code from the 2.25 mV step, reads again at that code, and
corrects once where the second reading is more than half a step off.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import model
from .converter import analyse
from .wave import MeasureError, main_guard, run_folder

STEP_MV = 2.25
MIDDLE = 16
SEARCH_FRAMES = (2, 2)
TEST_FRAMES = (2, 2)
RESIDUAL_FRAMES = (16, 16)
ACCURACY_FRAMES = (32, 32)
# the latches start at D = 0, so at 0.75 V the first four transfers lift INT near the rail at ss, and the
# loop needs more than one frame to bring it back inside the amplifier's range before the first hold
ACCURACY_RUN_IN = 2
ROOT = Path(__file__).resolve().parent.parent
AGREEMENT_CORNER = "ss"

VECTORS = ("v(clk800) v(ck100) " + " ".join(f"v(d{path})" for path in range(8)) + " "
           + " ".join(f"v(xdut.p{path})" for path in range(8))
           + " v(xdut.int) v(xdut.sum) v(xdut.vcm) v(vin_s) v(vref_s) v(vdda_s) v(ibias) i(vvdda) i(vvddd) i(vvref)")
# threshold shift drawn for one input device of the OTA, printed under both headers
PROBE = "@n.xdut.xota.xinp.nsg13_lv_nmos[delvto]"
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|cannot open")


def typical_header(text):
    """The corner's header moved to typical sections, typical passives, 27 C and 1.2 V, keeping its seed."""
    sections = {"cornerMOSlv": "mos_tt", "cornerMOShv": "mos_tt", "cornerRES": "res_typ", "cornerCAP": "cap_typ",
                "cornerHBT": "hbt_typ", "cornerDIO": "dio_tt"}
    found, lines = set(), []
    for line in text.split("\n"):
        match = re.match(r"\.lib\s+(\S*/(corner\w+)\.lib)\s+(\w+?)(_mismatch)?\s*$", line)
        if match and match[2] in sections:
            found.add(match[2])
            line = f".lib {match[1]} {sections[match[2]]}{match[4] or ''}"
        elif re.match(r"\.temp\s", line):
            found.add("temp")
            line = ".temp 27"
        elif re.match(r"\.param\s+vdd\s*=", line):
            found.add("vdd")
            line = ".param vdd=1.2"
        lines.append(line)
    if missing := {*sections, "temp", "vdd"} - found:
        raise MeasureError(f"the corner's header lacks {', '.join(sorted(missing))}")
    return "\n".join(lines)


def clamp(code):
    return max(0, min(31, code))


def steps(offset_mv):
    """Whole trim steps that cancel an offset, rounded half away from zero."""
    count = int(abs(offset_mv) / STEP_MV + 0.5)
    return count if offset_mv >= 0 else -count


def first_code(offset_mv):
    """A positive offset reads high, so the code goes below 16."""
    return clamp(MIDDLE - steps(offset_mv))


def corrected_code(code, offset_mv):
    """The code after the second reading: moved only where that reading is more than half a step off."""
    if abs(offset_mv) <= STEP_MV / 2:
        return code
    return clamp(code - steps(offset_mv))


def deck(name, header, netlist, vin, test, code, frames, run_in=1):
    return "\n".join([
        f"* {name}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/kd1s_top.spice",
        f".include {ROOT}/benches/converter.inc",
        f".param vin={vin} test={test} code={code} pre={run_in} fr1={frames[0]} fr2={frames[1]}",
        ".tran 0.1n {tend} 0 0.2n",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt {VECTORS}",
        f"print {PROBE}",
        ".endc",
        ".end",
        ""])


def run_ngspice(folder, name, text):
    """Run one deck; the log's text, or None where ngspice stopped with a time step too small."""
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text(errors="replace")
    line = FAILURE.search(output)
    if line and "too small" in line[0].lower():
        return None
    if done.returncode != 0 or line:
        raise MeasureError(f"ngspice failed in {name} ({line[0].strip() if line else f'exit {done.returncode}'}); see {folder / name}.log")
    return output


def simulate(folder, name, text):
    """Run one deck in the run folder and return its conversion and the mismatch probe's value.

    A run that stops with a time step too small is run once more at a tighter tolerance: the stop is a
    numerical one that moves with the step sequence, and a second stop is a failure.
    """
    output = run_ngspice(folder, name, text)
    if output is None:
        print(f"note: {name} stopped with a time step too small and was run again at reltol=1e-3")
        output = run_ngspice(folder, f"{name}_again", text.replace(".tran ", ".option reltol=1e-3\n.tran ", 1).replace(f"wrdata {name}.txt", f"wrdata {name}_again.txt"))
        if output is None:
            raise MeasureError(f"ngspice stopped twice with a time step too small in {name}; see {folder / name}_again.log")
        name = f"{name}_again"
    probe = re.search(r"(?m)^\S*delvto\S*\s*=\s*(\S+)", output)
    return analyse(folder / f"{name}.txt"), float(probe[1]) if probe else float("nan")


def reading(folder, name, header, netlist, vref, code, test=1, vin=None, frames=SEARCH_FRAMES, run_in=1):
    vin = vref / 2 if vin is None else vin
    result, probe = simulate(folder, name, deck(name, header, netlist, vin, test, code, frames, run_in))
    if test and abs(result.vin - vref / 2) > 1e-9:
        raise MeasureError(f"{name}: the bench input is not VREF/2")
    return result, probe


def agreement(folder, vin, code, transistor_code):
    """The model at the same input and trim code, with its parameters from block runs at this corner."""
    folder.mkdir(exist_ok=True)
    parameters = model.corner_parameters(folder)
    simulator = model.build_icarus(folder)
    model_code = model.corrected_code(simulator, folder, "agreement", parameters, vin, code)
    print(f"model_code = {model_code:.6f}")
    print(f"transistor_code = {transistor_code:.6f}")
    print(f"model_error_pct = {model_error_pct(model_code, transistor_code):.4f}")


def model_error_pct(model_code, transistor_code):
    return abs(model_code - transistor_code) / model.codeavg.PATHS * 100


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("trim", "accuracy"):
        raise MeasureError("usage: python3 -m measure.trimsearch trim|accuracy")
    folder = run_folder()
    header, netlist = (Path(os.environ.get(f"SIGNOFF_{key}", "")) for key in ("HEADER", "NETLIST"))
    if not header.is_file() or not netlist.is_file():
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name files")
    vref = float(os.environ.get("SIGNOFF_VREF", "nan"))
    if not vref > 0:
        raise MeasureError("SIGNOFF_VREF is not set")
    typical = folder / "typical.spice"
    typical.write_text(typical_header(header.read_text()))

    # search at typical
    untrimmed, probe_typical = reading(folder, "search", typical, netlist, vref, MIDDLE)
    offset = untrimmed.offset_mv(vref / 2)
    first = first_code(offset)
    second, _ = reading(folder, "search_second", typical, netlist, vref, first)
    second_offset = second.offset_mv(vref / 2)
    final = corrected_code(first, second_offset)
    print(f"untrimmed_mv = {offset:.4f}")
    print(f"first_code = {first}")
    print(f"second_reading_mv = {second_offset:.4f}")
    print(f"trim_code = {final}")

    # the trimmed converter at the corner
    if mode == "trim":
        normal, probe_corner = reading(folder, "residual", header, netlist, vref, final, test=0, vin=0.45, frames=RESIDUAL_FRAMES)
        print(f"residual_mv = {normal.offset_mv(0.45):.4f}")
        # the TEST-mode residual sits beside the normal one where the part is trimmed, to save CI time
        if os.environ.get("SIGNOFF_CORNER") == "tt":
            tested, _ = reading(folder, "residual_test", header, netlist, vref, final, frames=TEST_FRAMES)
            print(f"residual_test_mv = {tested.offset_mv(vref / 2):.4f}")
        print(f"window_spread_mv = {normal.window_mv():.4f}")
    else:
        vin = float(os.environ.get("SIGNOFF_VIN", "nan"))
        if not 0 < vin < vref:
            raise MeasureError("SIGNOFF_VIN is not set to an input inside the range")
        normal, probe_corner = reading(folder, "accuracy", header, netlist, vref, final, test=0, vin=vin,
                                       frames=ACCURACY_FRAMES, run_in=ACCURACY_RUN_IN)
        print(f"error_pct = {abs(normal.error_pct):.4f}")
        print(f"signed_error_pct = {normal.error_pct:.4f}")
        print(f"window_spread_mv = {normal.window_mv():.4f}")
        if os.environ.get("SIGNOFF_CORNER") == AGREEMENT_CORNER:
            agreement(folder / "model", vin, final, normal.code)
    print(f"mismatch_probe_typical_v = {probe_typical:.6e}")
    print(f"mismatch_probe_corner_v = {probe_corner:.6e}")


if __name__ == "__main__":
    main_guard(main)
