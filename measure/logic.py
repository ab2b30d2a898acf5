"""Logic bench: kd1s_logic around the model in Icarus and Verilator, and its reset test in Icarus."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

from .wave import MeasureError, main_guard, run_folder

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/kd1s_logic.sv"
MODEL = ROOT / "model/kd1s_model.sv"
BENCH = ROOT / "tb/kd1s_logic_tb.sv"
RESET_BENCH = ROOT / "tb/kd1s_logic_reset_tb.sv"
VERILATOR_CONFIG = ROOT / "tb/kd1s_logic_tb.vlt"


def counts(text, names):
    """The whole-number figures printed as 'name = N', each exactly once."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^{name} = (.*?)\s*$", text)
        if len(lines) != 1:
            raise MeasureError(f"expected one line '{name} = N', found {len(lines)}")
        if not re.fullmatch(r"[0-9]+", lines[0]):
            raise MeasureError(f"'{name} = {lines[0]}' is not a count")
        found[name] = int(lines[0])
    if "checks" in found and found["checks"] == 0:
        raise MeasureError("the bench made no checks")
    if "reset_checks" in found and found["reset_checks"] == 0:
        raise MeasureError("the reset test made no checks")
    return found


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} is not on PATH")
    return path


def run(command, log):
    with open(log, "w") as out:
        done = subprocess.run([str(word) for word in command], stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"{Path(command[0]).name} exited with {done.returncode}, see {log}")
    return Path(log).read_text()


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else run_folder()
    for source in (RTL, MODEL, BENCH, RESET_BENCH, VERILATOR_CONFIG):
        if not source.is_file():
            raise MeasureError(f"{source}: no such file")
    iverilog, vvp, verilator = tool("iverilog"), tool("vvp"), tool("verilator")
    folder.mkdir(parents=True, exist_ok=True)

    # icarus
    run([iverilog, "-g2012", "-o", folder / "icarus.vvp", MODEL, BENCH, RTL], folder / "icarus_build.log")
    icarus = counts(run([vvp, "-n", folder / "icarus.vvp"], folder / "icarus.log"), ["checks", "failures"])

    # verilator, two build jobs
    build = folder / "verilator"
    run([verilator, "--binary", "-j", "2", "--timescale", "1ns/1ps", "--top-module", "kd1s_logic_tb",
         "-Mdir", build, "-o", "kd1s_logic_tb", VERILATOR_CONFIG, MODEL, BENCH, RTL], folder / "verilator_build.log")
    verilated = counts(run([build / "kd1s_logic_tb"], folder / "verilator.log"), ["checks", "failures"])

    # reset test
    run([iverilog, "-g2012", "-o", folder / "reset.vvp", RESET_BENCH, RTL], folder / "reset_build.log")
    reset = counts(run([vvp, "-n", folder / "reset.vvp"], folder / "reset.log"), ["reset_checks", "reset_unknowns"])

    print(f"checks_icarus = {icarus['checks']}")
    print(f"checks_verilator = {verilated['checks']}")
    print(f"failures_icarus = {icarus['failures']}")
    print(f"failures_verilator = {verilated['failures']}")
    print(f"reset_checks = {reset['reset_checks']}")
    print(f"failures = {icarus['failures'] + verilated['failures']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")


if __name__ == "__main__":
    main_guard(main)
