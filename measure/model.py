"""The model bench: block runs at the corner, then the real-number model in Icarus and Verilator."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import blocks, codeavg
from .sndr import powers, write_spectrum
from .wave import MeasureError, main_guard, run_folder

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/kd1s_model.sv", ROOT / "model/kd1s_model_bench.sv"]
TOP = "kd1s_model_bench"

# sndr procedure: pooled records of fixed seeds, each after its own settling frames
TONE_HZ = 1e6
BAND_HZ = 3.125e6
AMPLITUDE_DBFS = -6.0
RECORDS = 64
# the loop's idle tones move the figure by about 1.5 dB between neighbouring tone bins, so the records
# spread their tones over this fraction either side of 1 MHz
TONE_SPAN = 0.1
START_SPREAD = 0.1
FRAMES = {8: 2 ** 14, 16: 2 ** 12}
CLOCK_NS = {8: 1.25, 16: 5.0}
SETTLE_FRAMES = 16
AGREEMENT_FRAMES = 64
GOLDEN = 0.6180339887498949
PLASTIC = 0.7548776662466927
SIMULATOR_TOLERANCE_DB = 0.01


def plusargs(parameters):
    return [f"+{name}={value:.9g}" for name, value in sorted(parameters.items())]


def build_icarus(folder):
    folder = Path(folder).resolve()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")
    icarus = folder / "model_icarus.vvp"
    run(["iverilog", "-g2012", "-s", TOP, "-o", str(icarus), *map(str, SOURCES)], folder, "icarus_build")
    return ["vvp", "-n", str(icarus)]


def build_verilator(folder):
    folder = Path(folder).resolve()
    if shutil.which("verilator") is None:
        raise MeasureError("verilator is not on PATH")
    verilator_dir = folder / "verilator"
    run(["verilator", "--binary", "--timing", "-j", "2", "--no-sched-zero-delay", "-Wno-fatal", "-Wno-lint",
         "-Wno-style", "--top-module", TOP, "-Mdir", str(verilator_dir), "-o", "model", *map(str, SOURCES)],
        folder, "verilator_build")
    return [str(verilator_dir / "model")]


def run(command, folder, name):
    with open(Path(folder) / f"{name}.log", "w") as log:
        done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"{name} failed with exit {done.returncode}; see {Path(folder) / name}.log")


def simulate(simulator, folder, name, arguments, frames):
    """Run the model bench once; the path-sum codes and the settled integrator of every frame."""
    path = Path(folder) / f"{name}.txt"
    path.unlink(missing_ok=True)
    run([*simulator, f"+out={path.name}", f"+frames={frames}", f"+settle_frames={SETTLE_FRAMES}", *arguments],
        folder, name)
    if not path.is_file():
        raise MeasureError(f"{name} wrote no codes")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if table.shape != (frames, 2) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: expected {frames} rows of code and integrator")
    return table[:, 0], table[:, 1]


def tone_counts(paths, frames):
    """Odd cycle counts whose tones lie within TONE_SPAN of the tone, so that each record holds whole cycles."""
    rate = frame_rate(paths)
    low, high = (1 - TONE_SPAN) * TONE_HZ * frames / rate, (1 + TONE_SPAN) * TONE_HZ * frames / rate
    counts = [count for count in range(int(low), int(high) + 2) if count % 2 and low <= count <= high]
    if not counts:
        raise MeasureError(f"no whole odd cycle count near the tone in {frames} frames")
    return counts


def frame_rate(paths):
    return 1e9 / (CLOCK_NS[paths] * paths)


def record_plan(paths, frames, records=RECORDS):
    """(cycle count, seed) of every pooled record: each count gets the same number of seeds."""
    counts = tone_counts(paths, frames)
    per_count = -(-records // len(counts))
    return [(count, 1000 * paths + 10 * count + number) for count in counts for number in range(per_count)]


def record_arguments(paths, frames, cycles, seed, parameters):
    """Plusargs of one record: the seed sets the tone's phase, the integrator's start and the noise."""
    vref = parameters["vref"]
    amplitude = vref / 2 * 10 ** (AMPLITUDE_DBFS / 20)
    phase = 2 * math.pi * ((seed * GOLDEN) % 1.0)
    start = parameters["vth"] + START_SPREAD * (2 * ((seed * PLASTIC) % 1.0) - 1)
    arguments = plusargs({**parameters, "seed": seed, "int_start": start, "period_ns": CLOCK_NS[paths],
                          "vdc": vref / 2, "amplitude": amplitude, "tone_cycles": cycles, "tone_phase": phase})
    return arguments + (["+sixteen"] if paths == 16 else [])


def sndr(simulator, folder, label, paths, parameters, plan, frames, given=None):
    """Pooled SNDR of the records of a plan, and the codes of each record; given codes are not simulated again."""
    rate = frame_rate(paths)
    signal = noise = 0.0
    found = []
    for number, (cycles, seed) in enumerate(plan):
        if given is not None:
            codes = given[number]
        else:
            codes, _ = simulate(simulator, folder, f"{label}_p{paths}_s{seed}",
                                record_arguments(paths, frames, cycles, seed, parameters), frames)
        tone_power, noise_power = powers(codes, rate, cycles * rate / frames, BAND_HZ)
        signal, noise = signal + tone_power, noise + noise_power
        found.append(codes)
    return 10 * math.log10(signal / noise), found


def corrected_code(simulator, folder, name, parameters, vin, trim, frames=AGREEMENT_FRAMES):
    """Corrected mean code of a DC input, counted and corrected as the transistor benches do."""
    arguments = plusargs({**parameters, "seed": 1, "int_start": parameters["vth"], "period_ns": CLOCK_NS[8],
                          "vdc": vin, "amplitude": 0.0, "trim": trim})
    codes, settled = simulate(simulator, folder, name, arguments, frames + 1)
    # the first frame's settled integrator opens the window
    chosen = [codeavg.Decision(path, float(frame), float(frame), 1 if path < code else 0)
              for frame, code in enumerate(codes[1:].astype(int)) for path in range(codeavg.PATHS)]
    return codeavg.window_code(chosen, settled[0], settled[-1], parameters["vref"], parameters["cf"] / parameters["cs"])


def corner_parameters(folder):
    vref = float(os.environ.get("SIGNOFF_VREF", "nan"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not vref > 0 or not math.isfinite(temp):
        raise MeasureError("SIGNOFF_VREF and SIGNOFF_TEMP must be set")
    return blocks.measure(folder, vref, temp)


def main():
    folder = run_folder().resolve()
    parameters = corner_parameters(folder)
    for name, value in sorted(parameters.items()):
        print(f"{name} = {value:.6g}")
    simulators = {"icarus": build_icarus(folder), "verilator": build_verilator(folder)}

    # the pooled figures come from Verilator, and the first record of each from Icarus as well
    for paths, suffix in ((8, ""), (16, "16")):
        plan = record_plan(paths, FRAMES[paths])
        figure, records = sndr(simulators["verilator"], folder, "verilator", paths, parameters, plan, FRAMES[paths])
        print(f"sndr{suffix}_db = {figure:.3f}")
        print(f"sndr{suffix}_records = {len(plan)}")
        other, (codes,) = sndr(simulators["icarus"], folder, "icarus", paths, parameters, plan[:1], FRAMES[paths])
        single, _ = sndr(None, folder, "verilator", paths, parameters, plan[:1], FRAMES[paths], [records[0]])
        difference = abs(single - other)
        print(f"sndr{suffix}_simulator_diff_db = {difference:.4f}")
        if difference > SIMULATOR_TOLERANCE_DB or not np.array_equal(codes, records[0]):
            raise MeasureError(f"Icarus and Verilator disagree at {paths} paths ({difference:.4f} dB)")
        if paths == 8:
            # the first record's spectrum for the datasheet, full scale being a sine of half the code range
            write_spectrum(folder / "spectrum.csv", records[0], frame_rate(paths), paths / 2)

    # the same procedure at other record lengths, for the repeatability record (make model-lengths)
    for power in (int(word) for word in os.environ.get("MODEL_LENGTHS", "").split(",") if word.strip()):
        frames = 2 ** power
        figure, _ = sndr(simulators["verilator"], folder, "length", 8, parameters, record_plan(8, frames), frames)
        print(f"sndr_db_2e{power} = {figure:.3f}")

if __name__ == "__main__":
    main_guard(main)
