"""Corrected mean code of the converter from its decisions and the integrator's charge.

Over a window that starts and ends in a clock hold, charge balance gives the mean path-sum code
K/M * (sum of D + (CF/Cs) * (VF_end - VF_start) / VREF) for M decisions strobed inside it, where K is the
path count (8, or 16 for the 16-path version) and VF is the voltage across CF (INT less SUM).
"""

import dataclasses

import numpy as np

from .wave import MeasureError

PATHS = 8


def crossings(time, signal, level, rising):
    """Times at which the signal crosses the level upwards (rising) or downwards, interpolated."""
    above = signal > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    start, stop = signal[index], signal[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"no data at {when * 1e9:.3f} ns")
    return float(np.interp(when, time, signal))


def hold_reads(time, clock, level, least_hold):
    """The end of each clock hold of at least least_hold: just before the edge after it, or the end of the run.

    The stretch before the first edge is a hold only if it is long enough; the run must end in one.
    """
    edges = crossings(time, clock, level, rising=True)
    if len(edges) == 0:
        raise MeasureError("the clock never rises")
    starts = np.concatenate(([time[0]], edges))
    ends = np.concatenate((edges, [time[-1]]))
    gaps = ends - starts
    if gaps[-1] < least_hold:
        raise MeasureError(f"the run must end with a clock hold of at least {least_hold * 1e9:g} ns")
    # a hold ends just before the edge that follows it; the guard keeps the read off the edge
    reads = [end - min(50e-12, gap / 2) if index < len(gaps) - 1 else end
             for index, (end, gap) in enumerate(zip(ends, gaps)) if gap >= least_hold]
    return np.array(reads), edges


@dataclasses.dataclass
class Decision:
    path: int
    strobe: float
    capture: float
    value: int


def decisions(time, phases, bits, frame_clock, level, reads, paths=PATHS):
    """Each strobe (falling edge of a path's phase) with its decision, captured as the logic does.

    The first half of the paths (D0 to D3 of eight) are taken on the frame clock's rising edge and the
    second half on its falling edge, the first such edge after the strobe. Where a clock hold comes first,
    the bit is read at the end of that hold instead.
    """
    if len(phases) != paths or len(bits) != paths:
        raise MeasureError(f"need {paths} phases and {paths} decision bits, not {len(phases)} and {len(bits)}")
    rises = crossings(time, frame_clock, level, rising=True)
    falls = crossings(time, frame_clock, level, rising=False)
    found = []
    for path in range(paths):
        strobes = crossings(time, phases[path], level, rising=False)
        edges = rises if path < paths // 2 else falls
        for number, strobe in enumerate(strobes):
            if not reads[0] < strobe < reads[-1]:
                continue
            later = [when for when in (*edges[edges > strobe][:1], *reads[reads > strobe][:1])]
            if not later:
                continue
            capture = min(later)
            if number + 1 < len(strobes) and capture >= strobes[number + 1]:
                raise MeasureError(f"D{path} strobed at {strobe * 1e9:.3f} ns is not captured before its next strobe")
            found.append(Decision(path, float(strobe), float(capture), int(value_at(time, bits[path], capture) > level)))
    return sorted(found, key=lambda decision: decision.strobe)


def window_code(chosen, int_start, int_end, vref, cf_over_cs, paths=PATHS):
    if not chosen:
        raise MeasureError("no decision inside the window")
    total = sum(decision.value for decision in chosen)
    return paths / len(chosen) * (total + cf_over_cs * (int_end - int_start) / vref)


def corrected_codes(time, feedback, chosen, reads, vref, cf_over_cs, paths=PATHS):
    """The corrected mean code of each window between consecutive holds, with its decision count.

    feedback is the voltage across CF, INT less SUM.
    """
    found = []
    for start, end in zip(reads[:-1], reads[1:]):
        inside = [decision for decision in chosen if start < decision.strobe < end]
        code = window_code(inside, value_at(time, feedback, start), value_at(time, feedback, end), vref, cf_over_cs,
                           paths)
        found.append((code, len(inside)))
    return found


def setup_hold(time, bits, frame_clock, level, chosen, paths=PATHS):
    """Least setup and hold of each bit around the frame-clock edges that captured it, in seconds."""
    if len(bits) != paths:
        raise MeasureError(f"need {paths} decision bits, not {len(bits)}")
    found = {}
    for path in range(paths):
        moves = np.sort(np.concatenate([crossings(time, bits[path], level, rising) for rising in (True, False)]))
        captures = [decision.capture for decision in chosen if decision.path == path]
        edges = crossings(time, frame_clock, level, rising=path < paths // 2)
        setups, holds = [], []
        for capture in captures:
            if not np.any(np.isclose(edges, capture, rtol=0, atol=1e-15)):
                continue
            before, after = moves[moves < capture], moves[moves > capture]
            if len(before):
                setups.append(capture - before[-1])
            if len(after):
                holds.append(after[0] - capture)
        found[path] = (min(setups) if setups else np.nan, min(holds) if holds else np.nan)
    return found
