"""Post script of the trim_range bench."""

import numpy as np

from .converter import analyse
from .wave import MeasureError, column, main_guard, read_wrdata, run_folder

CODES = (0, 15, 16, 17, 31)


def shifts(offsets):
    """Input-referred shift of each code from code 16, the two single steps, and the reach in mV.

    The reach is the smaller of the shifts to codes 0 and 31, each counted in its intended direction,
    so a trim that moves the wrong way reads negative.
    """
    if set(offsets) != set(CODES):
        raise MeasureError(f"need the offsets at codes {CODES}")
    moved = {code: offsets[code] - offsets[16] for code in CODES}
    steps = {15: offsets[16] - offsets[15], 17: offsets[17] - offsets[16]}
    return moved, steps, min(-moved[0], moved[31])


def main():
    folder = run_folder()
    offsets, halves, spreads = {}, {}, {}
    for code in CODES:
        path = folder / f"trim_c{code}.txt"
        result = analyse(path)
        offsets[code] = result.offset_mv(result.vref / 2)
        spreads[code] = result.window_mv()
        halves[code] = float(np.mean(column(read_wrdata(path), "v(xdut.vhalf)")))
    moved, steps, reach = shifts(offsets)
    for code in CODES:
        print(f"offset_mv_c{code} = {offsets[code]:.4f}")
        print(f"shift_mv_c{code} = {moved[code]:.4f}")
        print(f"vhalf_v_c{code} = {halves[code]:.5f}")
        print(f"window_spread_mv_c{code} = {spreads[code]:.4f}")
    print(f"step_mv_15 = {steps[15]:.4f}")
    print(f"step_mv_17 = {steps[17]:.4f}")
    print(f"reach_mv = {reach:.4f}")


if __name__ == "__main__":
    main_guard(main)
