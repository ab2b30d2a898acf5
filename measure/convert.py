"""Post script of the convert bench, and with --paths 16 of the convert16 bench."""

import argparse

from .converter import VERSIONS, analyse, report
from .wave import main_guard, run_folder


def summary(result):
    """Plain lines for a reader, with no figure on them."""
    mean, worst = result.departure_mv()
    return [f"input {result.vin:.4f} V against a {result.vref:.4f} V reference, {result.decisions} decisions "
            f"in {len(result.windows)} windows",
            f"mean code {result.code:.4f} against an ideal {result.ideal:.4f}: error {result.error_pct:+.3f} %FS, "
            f"input-referred {result.offset_mv(result.vin):+.2f} mV",
            f"power {result.power_mw:.3f} mW, integrator from {result.int_range[0]:.3f} to {result.int_range[1]:.3f} V, "
            f"SUM off VCM by {mean:+.2f} mV on average and {worst:+.2f} mV at worst as the paths leave it",
            "path-sum codes: " + " ".join(map(str, result.frame_codes))]


def wave_name(paths):
    return "convert.txt" if paths == 8 else f"convert{paths}.txt"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.convert")
    parser.add_argument("--paths", type=int, choices=sorted(VERSIONS), default=8)
    paths = parser.parse_args(arguments).paths
    result = analyse(run_folder() / wave_name(paths), paths)
    for line in summary(result):
        print(line)
    for line in report(result):
        print(line)
    print(f"error_pct = {abs(result.error_pct):.4f}")
    print(f"signed_error_pct = {result.error_pct:.4f}")
    print(f"offset_mv = {result.offset_mv(result.vin):.4f}")
    print(f"power_mw = {result.power_mw:.4f}")


if __name__ == "__main__":
    main_guard(main)
