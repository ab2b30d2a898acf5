"""Ideal converter waveforms with known answers, in the layout that the benches write."""

import numpy as np

PERIOD = 1.25e-9
EDGE = 30e-12
STEP = 10e-12


def _levels(time, changes, start, high):
    """A logic waveform from (time, level) changes with linear edges of EDGE."""
    wave = np.full_like(time, high * start)
    value = start
    for when, level in changes:
        ramp = np.clip((time - when) / EDGE, 0, 1)
        wave = wave + (level - value) * high * ramp
        value = level
    return wave


def converter(vin=0.3, vref=0.9, vdd=1.2, frames=(4, 4), gain=0.25, vth=0.6, int_start=0.6,
              hold=8e-9, gap=5, strobe_delay=0.05e-9, decide=0.3e-9, transfer=0.5e-9):
    """An ideal eight-path loop between clock holds; returns the columns and the exact mean code."""
    edges, start = [], hold
    for count in frames:
        edges += [start + index * PERIOD for index in range(8 * count)]
        start = edges[-1] + (gap + 1) * PERIOD
    stop = edges[-1] + 6.5e-9
    time = np.arange(0, stop, STEP)

    state = [0, 0, 0, 0]
    phase_changes = {path: [] for path in range(8)}
    strobes = []
    clock = []
    for when in edges:
        clock += [(when, 1), (when + PERIOD / 2, 0)]
        state = [1 - state[3]] + state[:3]
        for path in range(8):
            level = state[path] if path < 4 else 1 - state[path - 4]
            previous = phase_changes[path][-1][1] if phase_changes[path] else (0 if path < 4 else 1)
            if level != previous:
                phase_changes[path].append((when + strobe_delay, level))
                if level == 0:
                    strobes.append((when + strobe_delay, path))
    frame_clock = [(when + strobe_delay + PERIOD, level)
                   for when, level in [(change, lvl) for change, lvl in phase_changes[0]]]

    integrator_steps, bit_changes = [], {path: [] for path in range(8)}
    level, bits = int_start, [0] * 8
    for when, path in strobes:
        decision = int(level > vth)
        if decision != bits[path]:
            bit_changes[path].append((when + decide, decision))
            bits[path] = decision
        step = gain * (vin - vref * decision)
        integrator_steps.append((when + decide, step))
        level += step
    integrator = np.full_like(time, int_start)
    for when, step in integrator_steps:
        integrator = integrator + step * np.clip((time - when) / transfer, 0, 1)

    table = {"time": time, "v(clk800)": _levels(time, clock, 0, vdd), "v(ck100)": _levels(time, frame_clock, 0, vdd)}
    for path in range(8):
        table[f"v(xdut.p{path})"] = _levels(time, phase_changes[path], 0 if path < 4 else 1, vdd)
        table[f"v(d{path})"] = _levels(time, bit_changes[path], 0, vdd)
    table["v(xdut.int)"] = integrator
    table["v(xdut.sum)"] = np.full_like(time, 0.6)
    table["v(xdut.vcm)"] = np.full_like(time, 0.6)
    ones = np.ones_like(time)
    table |= {"v(vin_s)": vin * ones, "v(vref_s)": vref * ones, "v(vdda_s)": vdd * ones, "v(ibias)": 0.4 * ones,
              "i(vvdda)": -1e-3 * ones, "i(vvddd)": -0.5e-3 * ones, "i(vvref)": -50e-6 * ones}
    return table, 8 * vin / vref


def write(table, path):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, data, fmt="%.9e")
