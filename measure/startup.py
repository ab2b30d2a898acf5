"""Post script of the startup bench."""

import numpy as np

from .codeavg import crossings, value_at
from .wave import MeasureError, column, main_guard, read_wrdata, run_folder

FRAME = 10e-9
PHASE_STEP = 1.25e-9
SLACK = 0.3e-9
SETTLED = 5e-3
# the loop is taken as settled over the last four frames of the run, and INT must come within two thirds
# of the smallest integrator step (37.5 mV) of the range it covers there
STEADY = 40e-9
MARGIN = 25e-3


def phases_running_from(time, phases, level, after):
    """The first P0 rise after a time from which every frame has all eight phases rising in order."""
    rises = [crossings(time, phase, level, rising=True) for phase in phases]
    starts = rises[0][rises[0] > after]
    last_full = time[-1] - FRAME
    good = []
    for start in starts[starts < last_full]:
        ok = all(np.any(np.abs(rises[path] - (start + path * PHASE_STEP)) < SLACK) for path in range(8))
        ok = ok and np.any(np.abs(rises[0] - (start + FRAME)) < SLACK)
        good.append((start, ok))
    for index, (start, _) in enumerate(good):
        if all(ok for _, ok in good[index:]):
            return start
    return None


def stays_inside_from(time, signal, low, high):
    """The time from which the signal stays inside the range to the end, or None."""
    outside = np.flatnonzero((signal < low) | (signal > high))
    if len(outside) == 0:
        return time[0]
    if outside[-1] == len(time) - 1:
        return None
    return time[outside[-1] + 1]


def steady_range(time, integrator, threshold):
    """The range INT covers once the loop has settled, widened by MARGIN, or None where the loop is not running.

    A running loop keeps INT around the comparator threshold, so a range that does not hold it is a loop
    stuck at a rail or idle.
    """
    tail = integrator[time >= time[-1] - STEADY]
    low, high = float(tail.min()) - MARGIN, float(tail.max()) + MARGIN
    return (low, high) if low < threshold < high else None


def ready_time(table):
    time = column(table, "time")
    vdd = float(column(table, "v(vdda_s)")[-1])
    level = vdd / 2
    release = crossings(time, column(table, "v(rst_n)"), level, rising=True)
    if len(release) != 1:
        raise MeasureError("reset must be released exactly once")
    running = phases_running_from(time, [column(table, f"v(xdut.p{path})") for path in range(8)], level, release[0])
    integrator = column(table, "v(xdut.int)")
    steady = steady_range(time, integrator, float(column(table, "v(xdut.vth)")[-1]))
    inside = None if steady is None else stays_inside_from(time, integrator, *steady)
    common = column(table, "v(xdut.vcm)")
    settled = stays_inside_from(time, common, common[-1] - SETTLED, common[-1] + SETTLED)
    marks = [running, inside, settled]
    ready = None if None in marks else max(marks)
    at_release = {name: value_at(time, column(table, f"v(xdut.{name})"), release[0]) for name in ("vcm", "vth", "vhalf")}
    return ready, release[0], at_release, steady


def main():
    folder = run_folder()
    for name in ("lo", "hi"):
        table = read_wrdata(folder / f"startup_{name}.txt")
        ready, release, at_release, steady = ready_time(table)
        for node, volts in at_release.items():
            print(f"{node}_release_v_{name} = {volts:.4f}")
        print(f"release_ns_{name} = {release * 1e9:.3f}")
        if steady is None:
            print(f"the integrator does not hold the threshold over the last {STEADY * 1e9:.0f} ns, so the loop is not running")
        else:
            print(f"int_low_v_{name} = {steady[0]:.4f}")
            print(f"int_high_v_{name} = {steady[1]:.4f}")
        if ready is None:
            end = column(table, "time")[-1]
            print(f"not ready by the end of the run at {end * 1e9:.1f} ns, which is printed as a lower bound")
            ready = end
        print(f"ready_ns = {ready * 1e9:.3f}")


if __name__ == "__main__":
    main_guard(main)
