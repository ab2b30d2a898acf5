"""Simulation speed of the whole converter: seconds per simulated ns of the convert deck at typical.

ngspice's own analysis time follows the wall clock in this build, so it is printed beside the CPU time
that the operating system counts for the whole `signoff sim` run, model loading and post script included.
Run it on an otherwise idle machine.
"""

import re
import resource
import subprocess
import sys
from pathlib import Path

from .wave import MeasureError, column, main_guard, read_wrdata

CONFIG = "signoff/zappathsense.toml"
ANALYSIS = re.compile(r"(?m)^Transient analysis time = ([0-9.eE+-]+)\s*$")


def analysis_seconds(log_text):
    """The transient analysis time that ngspice's rusage printed, in seconds."""
    found = ANALYSIS.findall(log_text)
    if len(found) != 1:
        raise MeasureError(f"expected one transient analysis time in the log, found {len(found)}")
    seconds = float(found[0])
    if not seconds > 0:
        raise MeasureError(f"transient analysis time {seconds} is not positive")
    return seconds


def simulated_ns(wave_path):
    time = column(read_wrdata(wave_path), "time")
    return 1e9 * (time[-1] - time[0])


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/speed")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["signoff", "sim", CONFIG, "convert", "--corner", "tt", "--out", str(out)])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        raise MeasureError(f"signoff sim exited with {done.returncode}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    run = out / "spec" / "convert" / "tt"
    span = simulated_ns(run / "convert.txt")
    analysis = analysis_seconds((run / "run.log").read_text(errors="replace"))
    print(f"simulated_ns = {span:.2f}")
    print(f"ngspice_analysis_s = {analysis:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"ngspice_s_per_ns = {analysis / span:.3f}")
    print(f"cpu_s_per_ns = {cpu / span:.3f}")


if __name__ == "__main__":
    main_guard(main)
