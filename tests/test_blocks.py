import numpy as np
import pytest

from measure import blocks
from measure.wave import MeasureError


def test_printed_reads_names_and_numbers():
    text = "ugf_speed_mhz = 2.6223e+02\nnoise line\ncload_speed_ff = 436.12\nbit_0 = -1.5e-3\n"
    assert blocks.printed(text) == {"ugf_speed_mhz": 262.23, "cload_speed_ff": 436.12, "bit_0": -1.5e-3}


def test_missing_figure_fails():
    with pytest.raises(MeasureError):
        blocks.need({"ugf_speed_mhz": 262.0}, ("ugf_speed_mhz", "cload_speed_ff"), "deck")
    with pytest.raises(MeasureError):
        blocks.need({"ugf_speed_mhz": float("nan")}, ("ugf_speed_mhz",), "deck")


STEPS = list(blocks.OFFSET_STEPS_MV)


def decide(offset_mv):
    return [step + offset_mv > 0 for step in STEPS]


@pytest.mark.parametrize("offset_mv, expected", [(1.6, 1.5), (-1.6, -1.5), (0.1, 0.0), (-3.0, -3.0)])
def test_comparator_offset_known_answers(offset_mv, expected):
    assert blocks.offset_from_bits(STEPS, decide(offset_mv)) == pytest.approx(expected)


def test_comparator_offset_beyond_steps_fails():
    with pytest.raises(MeasureError):
        blocks.offset_from_bits(STEPS, decide(9.0))
    with pytest.raises(MeasureError):
        blocks.offset_from_bits(STEPS, decide(-9.0))


def test_comparator_decisions_against_input_fail():
    # a comparator with swapped inputs decides low above its threshold
    with pytest.raises(MeasureError):
        blocks.offset_from_bits(STEPS, [not bit for bit in decide(0.1)])


def test_comparator_bits_must_match_steps():
    with pytest.raises(MeasureError):
        blocks.offset_from_bits(STEPS, decide(0.1)[:-1])


def test_offset_source_steps_around_vth():
    source, count = blocks.offset_source()
    assert count == 4 + len(STEPS)
    assert source.startswith("vint int_src 0 pwl(0 0.610000")
    assert source.rstrip(")").endswith("0.599750")


CS = 100e-15
VREF = 0.9


def transfers():
    """Level and decision of every measured transfer, in the order of the charge bench."""
    levels, decisions = [], []
    for _, level, pattern in blocks.charge_plan(VREF):
        measured = pattern[blocks.CHARGE_SETTLE:blocks.CHARGE_SETTLE + blocks.CHARGE_FRAMES]
        levels += [level] * len(measured)
        decisions += measured
    return levels, decisions


def ideal_charges(levels, decisions, cs=CS):
    return [1e15 * cs * ((VREF if bit else 0.0) - level) for level, bit in zip(levels, decisions)]


@pytest.mark.parametrize("level, ones", [(0.15, "001000"), (0.45, "10"), (0.75, "111011")])
def test_decision_pattern_repeats_the_loop(level, ones):
    pattern = blocks.decision_pattern(level, VREF, 36)
    assert "".join(map(str, pattern)) == ones * (36 // len(ones))


def test_decision_pattern_outside_the_range_fails():
    with pytest.raises(MeasureError):
        blocks.decision_pattern(0.95, VREF, 6)
    with pytest.raises(MeasureError):
        blocks.decision_pattern(0.0, VREF, 6)


def test_strobe_drive_is_half_the_opposite_step():
    assert blocks.strobe_drive(0.15, 1, VREF) == pytest.approx(0.01875)
    assert blocks.strobe_drive(0.15, 0, VREF) == pytest.approx(-0.09375)
    assert blocks.strobe_drive(0.75, 0, VREF) == pytest.approx(-0.01875)


def test_every_measured_transfer_has_both_decisions_at_each_level():
    levels, decisions = transfers()
    for level in blocks.CHARGE_LEVELS:
        bits = {bit for place, bit in zip(levels, decisions) if place == level}
        assert bits == {0, 1}


def test_charge_deck_reads_each_measured_transfer(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    text = blocks.charge_deck(header, netlist, VREF)
    count = len(blocks.CHARGE_LEVELS) * blocks.CHARGE_FRAMES
    assert text.count("integ i(vsum)") == count
    assert "vsum sum 0 0.6" in text and "v(sum)=0.6" not in text
    # the first strobe at 5 ns of a 0.15 V run decides 0, so int starts below vth
    assert "vint int_src 0 pwl(0 0.59 1n 0.506 9.90n 0.506" in text


def test_charge_error_of_an_ideal_slice_is_zero():
    levels, decisions = transfers()
    found = blocks.charge_errors(levels, decisions, ideal_charges(levels, decisions), CS, VREF)
    assert all(value == pytest.approx(0.0, abs=1e-9) for value in found.values())


def test_charge_error_offset_and_slope():
    levels, decisions = transfers()
    # D = 1 transfers carry 0.5 fC more, D = 0 transfers 2 fC/V of input less
    charges = [charge + (0.5 if bit else -2.0 * level)
               for charge, level, bit in zip(ideal_charges(levels, decisions), levels, decisions)]
    found = blocks.charge_errors(levels, decisions, charges, CS, VREF)
    assert found["qerr1_fc"] == pytest.approx(0.5)
    assert found["qslope1_fc"] == pytest.approx(0.0, abs=1e-9)
    assert found["qerr0_fc"] == pytest.approx(0.0, abs=1e-9)
    assert found["qslope0_fc"] == pytest.approx(-2.0)


def test_charge_error_is_the_mean_of_the_transfers():
    levels = [0.15, 0.15, 0.15, 0.75, 0.75, 0.75]
    decisions = [0, 0, 1, 1, 1, 0]
    errors = [-1.0, -3.0, 1.0, 2.0, 4.0, 0.0]
    charges = [ideal + error for ideal, error in zip(ideal_charges(levels, decisions), errors)]
    found = blocks.charge_errors(levels, decisions, charges, CS, VREF)
    # d = 0: -2 fC at 0.15 V and 0 at 0.75 V; d = 1: 1 fC at 0.15 V and 3 fC at 0.75 V
    assert found["qslope0_fc"] == pytest.approx(2.0 / 0.6)
    assert found["qerr0_fc"] == pytest.approx(-2.0 - 0.15 * 2.0 / 0.6)
    assert found["qslope1_fc"] == pytest.approx(2.0 / 0.6)
    assert found["qerr1_fc"] == pytest.approx(1.0 - 0.15 * 2.0 / 0.6)


def test_charge_error_of_a_larger_capacitor_is_a_slope():
    levels, decisions = transfers()
    charges = ideal_charges(levels, decisions, cs=2 * CS)
    found = blocks.charge_errors(levels, decisions, charges, CS, VREF)
    assert found["qerr1_fc"] == pytest.approx(90.0)
    assert found["qslope1_fc"] == pytest.approx(-100.0)
    assert found["qslope0_fc"] == pytest.approx(-100.0)


def test_charge_error_needs_two_levels():
    with pytest.raises(MeasureError):
        blocks.charge_errors((0.15, 0.15), (1, 0), (82.4, -16.5), CS, VREF)
    with pytest.raises(MeasureError):
        blocks.charge_errors((0.15, 0.75, 0.75), (0, 0, 1), (-16.5, -82.4, 16.5), CS, VREF)


def pulse_current(time, strobe, delay, charge, tau=0.2e-9):
    """A transfer whose charge arrives as a decaying exponential starting delay after the strobe."""
    age = time - strobe - delay
    return np.where(age >= 0, charge / tau * np.exp(-np.clip(age, 0, None) / tau), 0.0)


def test_half_time_of_an_exponential_transfer():
    time = np.arange(0, 10e-9, 1e-12)
    current = pulse_current(time, 5e-9, 0.3e-9, 50e-15)
    assert blocks.half_time(time, current, 5e-9) == pytest.approx(0.3 + 0.2 * np.log(2), abs=0.005)
    # a negative charge has the same half time
    assert blocks.half_time(time, -current, 5e-9) == pytest.approx(0.3 + 0.2 * np.log(2), abs=0.005)


def test_half_time_without_charge_or_samples_fails():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(MeasureError):
        blocks.half_time(time, np.zeros_like(time), 5e-9)
    with pytest.raises(MeasureError):
        blocks.half_time(time, np.ones_like(time), 20e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_decision_lines_in_both_orders(order):
    levels = [0.15, 0.75, 0.15, 0.75][::order]
    decisions = [0, 0, 1, 1][::order]
    values = [1.0, 2.2, 3.0, 1.8][::order]
    found = blocks.decision_lines(levels, decisions, values)
    assert found[0] == pytest.approx((0.7, 2.0))
    assert found[1] == pytest.approx((3.3, -2.0))


def test_transfer_delays_from_the_bench_current(tmp_path):
    time = np.arange(0, 10e-9 * (len(blocks.CHARGE_LEVELS) * (blocks.CHARGE_SETTLE + blocks.CHARGE_FRAMES) + 1), 5e-12)
    current = np.zeros_like(time)
    for first, level, pattern in blocks.charge_plan(VREF):
        for number, decision in enumerate(pattern):
            # d = 1 starts 0.5 ns after its strobe, d = 0 later as the input rises
            delay = 0.5e-9 if decision else (0.4 + 0.5 * level) * 1e-9
            current += pulse_current(time, 1e-9 * (10 * (first + number) + 5), delay, 40e-15 if decision else -40e-15)
    lines = ["time i(vsum)"] + [f"{when:.6e} {flow:.6e}" for when, flow in zip(time, current)]
    (tmp_path / "charge_current.txt").write_text("\n".join(lines) + "\n")
    found = blocks.transfer_delays(tmp_path, VREF)
    settle = 0.2 * np.log(2)
    assert found["transfer1_ns"] == pytest.approx(0.5 + settle, abs=0.01)
    assert found["transfer_slope1_ns"] == pytest.approx(0.0, abs=0.02)
    assert found["transfer0_ns"] == pytest.approx(0.4 + settle, abs=0.01)
    assert found["transfer_slope0_ns"] == pytest.approx(0.5, abs=0.02)


def test_transfer_delays_without_the_current_file_fail(tmp_path):
    with pytest.raises(MeasureError):
        blocks.transfer_delays(tmp_path, VREF)


def test_capacitor_sizes_are_read_from_the_cells():
    sizes = blocks.capacitor_sizes()
    assert sizes["cs"] == (8.11, 8.11)
    assert sizes["cf"] == (16.27, 16.27)
    assert sizes["trim_unit"] == (1.58, 1.58)
