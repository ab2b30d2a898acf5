"""Post script of the convert bench."""

from .converter import analyse, report
from .wave import main_guard, run_folder


def main():
    result = analyse(run_folder() / "convert.txt")
    print("path-sum codes:", " ".join(map(str, result.frame_codes)))
    for line in report(result):
        print(line)
    print(f"error_pct = {abs(result.error_pct):.4f}")
    print(f"signed_error_pct = {result.error_pct:.4f}")
    print(f"power_mw = {result.power_mw:.4f}")


if __name__ == "__main__":
    main_guard(main)
