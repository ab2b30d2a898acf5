import dataclasses

import numpy as np
import pytest

from cases import synth
from measure import codeavg, converter
from measure.wave import MeasureError, read_wrdata

CASES = synth.__file__.rsplit("/", 1)[0]


def analysed(tmp_path, **settings):
    table, ideal = synth.converter(**settings)
    synth.write(table, tmp_path / "convert.txt")
    return converter.analyse(tmp_path / "convert.txt"), ideal, table


@pytest.mark.parametrize("vin, frames, int_start", [(0.30, (4, 4), 0.60), (0.75, (2, 3), 0.52), (0.15, (3, 2), 0.70)])
def test_corrected_code_is_exact_for_an_ideal_loop(tmp_path, vin, frames, int_start):
    result, ideal, _ = analysed(tmp_path, vin=vin, frames=frames, int_start=int_start)
    assert result.code == pytest.approx(ideal, abs=1e-9)
    for code, count in result.windows:
        assert code == pytest.approx(ideal, abs=1e-9)
    assert [count for _, count in result.windows] == [64 * n // 8 for n in frames]


def test_window_code_known_answer():
    chosen = [codeavg.Decision(0, 0.0, 0.0, value) for value in [1] * 6 + [0] * 10]
    # 8/16 * (6 + 4 * 0.1 / 0.9)
    assert codeavg.window_code(chosen, 0.6, 0.7, 0.9, 4.0) == pytest.approx(3.2222222222, abs=1e-9)
    assert codeavg.window_code(chosen, 0.7, 0.6, 0.9, 4.0) == pytest.approx(2.7777777778, abs=1e-9)


def test_correction_uses_the_integrator_step(tmp_path):
    result, ideal, table = analysed(tmp_path, vin=0.33, frames=(1, 1), int_start=0.75)
    assert result.code == pytest.approx(ideal, abs=1e-9)
    shifted = dict(table)
    shifted["v(xdut.int)"] = table["v(xdut.int)"] + 0.05 * table["time"] / table["time"][-1]
    synth.write(shifted, tmp_path / "drift.txt")
    moved = converter.analyse(tmp_path / "drift.txt")
    reads = codeavg.hold_reads(table["time"], table["v(clk800)"], 0.6, 5e-9)[0]
    gain = 0.05 * (reads[-1] - reads[0]) / table["time"][-1]
    assert moved.code - result.code == pytest.approx(8 / 16 * 4 * gain / 0.9, rel=1e-6)


def test_error_and_offset_signs(tmp_path):
    result, ideal, _ = analysed(tmp_path, vin=0.30)
    high = dataclasses.replace(result, code=ideal + 0.08)
    low = dataclasses.replace(result, code=ideal - 0.08)
    assert high.error_pct == pytest.approx(1.0)
    assert low.error_pct == pytest.approx(-1.0)
    assert high.offset_mv(0.30) == pytest.approx(9.0)
    assert low.offset_mv(0.30) == pytest.approx(-9.0)


def test_frame_codes_pair_the_rise_with_the_following_fall(tmp_path):
    result, _, table = analysed(tmp_path, vin=0.5, frames=(4, 1))
    time, level = table["time"], 0.6
    rises = codeavg.crossings(time, table["v(ck100)"], level, True)
    falls = codeavg.crossings(time, table["v(ck100)"], level, False)
    expected = []
    first_read = codeavg.hold_reads(time, table["v(clk800)"], level, 5e-9)[0][0]
    strobes = codeavg.crossings(time, table["v(xdut.p0)"], level, False)
    for rise in rises[rises > strobes[strobes > first_read][0]]:
        fall = falls[falls > rise][0] if np.any(falls > rise) else None
        if fall is None:
            continue
        early = sum(np.interp(rise, time, table[f"v(d{path})"]) > level for path in range(4))
        late = sum(np.interp(fall, time, table[f"v(d{path})"]) > level for path in range(4, 8))
        expected.append(int(early + late))
    assert result.frame_codes == expected[: len(result.frame_codes)]
    assert len(result.frame_codes) >= 3
    assert np.mean(result.frame_codes) == pytest.approx(8 * 0.5 / 0.9, abs=0.5)


def test_setup_and_hold_take_the_least_in_either_order():
    time = np.arange(0, 40e-9, 10e-12)
    clock = synth._levels(time, [(10e-9, 1), (15e-9, 0), (30e-9, 1), (35e-9, 0)], 0, 1.2)
    for moves in ([(8e-9, 1), (12e-9, 0), (29e-9, 1), (31.5e-9, 0)], [(9e-9, 1), (13e-9, 0), (27e-9, 1), (30.8e-9, 0)]):
        bits = [synth._levels(time, moves, 0, 1.2)] * 8
        captures = codeavg.crossings(time, clock, 0.6, True)
        chosen = [codeavg.Decision(0, capture - 1e-9, capture, 0) for capture in captures]
        found = codeavg.setup_hold(time, bits, clock, 0.6, chosen)[0]
        rise = codeavg.crossings(time, bits[0], 0.6, True)
        fall = codeavg.crossings(time, bits[0], 0.6, False)
        expected_setup = min(captures[0] - rise[0], captures[1] - rise[1])
        expected_hold = min(fall[0] - captures[0], fall[1] - captures[1])
        assert found[0] == pytest.approx(expected_setup, abs=1e-13)
        assert found[1] == pytest.approx(expected_hold, abs=1e-13)
        assert found[0] != pytest.approx(found[1])


def test_power_known_answer(tmp_path):
    result, _, _ = analysed(tmp_path)
    # 1.2 V at 1.5 mA, 0.9 V at 50 uA, 20 uA at 0.4 V
    assert result.power_mw == pytest.approx(1.853, abs=1e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        converter.analyse(tmp_path / "absent.txt")


@pytest.mark.parametrize("name", ["garbled_convert.txt", "short_convert.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(MeasureError):
        read_wrdata(f"{CASES}/{name}")


def test_run_without_a_final_hold_fails(tmp_path):
    table, _ = synth.converter()
    cut = table["time"] < table["time"][-1] - 6e-9
    synth.write({name: values[cut] for name, values in table.items()}, tmp_path / "cut.txt")
    with pytest.raises(MeasureError):
        converter.analyse(tmp_path / "cut.txt")


def test_missing_column_fails(tmp_path):
    table, _ = synth.converter()
    del table["v(d3)"]
    synth.write(table, tmp_path / "partial.txt")
    with pytest.raises(MeasureError):
        converter.analyse(tmp_path / "partial.txt")


def test_missed_strobe_fails(tmp_path):
    table, _ = synth.converter()
    table["v(xdut.p2)"] = np.zeros_like(table["time"])
    synth.write(table, tmp_path / "stuck.txt")
    with pytest.raises(MeasureError):
        converter.analyse(tmp_path / "stuck.txt")


def test_run_in_before_the_first_hold_is_not_counted(tmp_path):
    result, ideal, _ = analysed(tmp_path, vin=0.42, frames=(2, 3, 2), hold=2e-9, int_start=0.45)
    assert [count for _, count in result.windows] == [24, 16]
    assert result.code == pytest.approx(ideal, abs=1e-9)


def test_integrator_at_a_rail_at_a_hold_fails(tmp_path):
    table, _ = synth.converter()
    table["v(xdut.int)"] = table["v(xdut.int)"] * 0 + 0.05
    synth.write(table, tmp_path / "rail.txt")
    with pytest.raises(MeasureError):
        converter.analyse(tmp_path / "rail.txt")


def test_integrator_at_the_upper_rail_at_a_hold_fails(tmp_path):
    table, _ = synth.converter(vdd=1.08)
    table["v(xdut.int)"] = table["v(xdut.int)"] * 0 + 1.02
    synth.write(table, tmp_path / "rail.txt")
    with pytest.raises(MeasureError):
        converter.analyse(tmp_path / "rail.txt")


@pytest.mark.parametrize("level", [0.28, 0.90])
def test_integrator_beyond_its_nominal_range_with_the_ground_held_counts(tmp_path, level):
    result, ideal, _ = analysed(tmp_path, vin=0.45, vdd=1.08, vth=level, int_start=level)
    assert result.code == pytest.approx(ideal, abs=1e-9)
    assert min(result.int_range) < 0.35 or max(result.int_range) > 0.85


def test_virtual_ground_drift_drops_out(tmp_path):
    result, ideal, table = analysed(tmp_path, vin=0.3)
    drift = 0.004 * table["time"] / table["time"][-1]
    moved = dict(table, **{"v(xdut.int)": table["v(xdut.int)"] + drift, "v(xdut.sum)": table["v(xdut.sum)"] + drift})
    synth.write(moved, tmp_path / "drift.txt")
    assert converter.analyse(tmp_path / "drift.txt").code == pytest.approx(ideal, abs=1e-9)
    only_sum = dict(table, **{"v(xdut.sum)": table["v(xdut.sum)"] + drift})
    synth.write(only_sum, tmp_path / "sum.txt")
    assert converter.analyse(tmp_path / "sum.txt").code < ideal - 1e-4


def test_unsettled_virtual_ground_at_a_hold_fails(tmp_path):
    result, ideal, table = analysed(tmp_path, vin=0.3)
    reads = codeavg.hold_reads(table["time"], table["v(clk800)"], 0.6, 5e-9)[0]
    for offset, fails in ((9e-3, False), (-9e-3, False), (11e-3, True), (-11e-3, True)):
        moved = dict(table)
        moved["v(xdut.sum)"] = table["v(xdut.sum)"] + offset * (np.abs(table["time"] - reads[1]) < 1e-9)
        moved["v(xdut.int)"] = table["v(xdut.int)"] + moved["v(xdut.sum)"] - table["v(xdut.sum)"]
        synth.write(moved, tmp_path / "unsettled.txt")
        if fails:
            with pytest.raises(MeasureError):
                converter.analyse(tmp_path / "unsettled.txt")
        else:
            assert converter.analyse(tmp_path / "unsettled.txt").code == pytest.approx(ideal, abs=1e-9)


def test_departure_error_is_read_at_the_rising_phase_edges(tmp_path):
    _, _, table = analysed(tmp_path, vin=0.3)
    time, level = table["time"], 0.6
    reads = codeavg.hold_reads(time, table["v(clk800)"], level, 5e-9)[0]
    rises = codeavg.crossings(time, table["v(xdut.p2)"], level, True)
    inside = rises[(rises > reads[0]) & (rises < reads[-1])]
    # a 3 mV bump on SUM at every rise of P2, and -7 mV at the second one
    bump = np.zeros_like(time)
    for when in inside:
        bump += 3e-3 * (np.abs(time - when) < 0.1e-9)
    bump += -10e-3 * (np.abs(time - inside[1]) < 0.1e-9)
    for sign in (1, -1):
        moved = dict(table, **{"v(xdut.sum)": table["v(xdut.sum)"] + sign * bump})
        moved["v(xdut.int)"] = table["v(xdut.int)"] + sign * bump
        synth.write(moved, tmp_path / "bumps.txt")
        result = converter.analyse(tmp_path / "bumps.txt")
        count = sum(len([w for w in codeavg.crossings(time, table[f"v(xdut.p{k})"], level, True) if reads[0] < w < reads[-1]])
                    for k in range(8))
        mean, worst = result.departure_mv()
        assert worst == pytest.approx(sign * -7.0, abs=1e-6)
        assert mean == pytest.approx(sign * (3.0 * len(inside) - 10.0) / count, abs=1e-6)


def test_worst_departure_keeps_its_sign_in_either_order(tmp_path):
    result, _, _ = analysed(tmp_path, vin=0.3)
    for values, worst in (([2e-3, -5e-3, 4e-3], -5.0), ([-2e-3, 5e-3, -4e-3], 5.0), ([5e-3, -2e-3], 5.0)):
        moved = dataclasses.replace(result, departures=np.array(values))
        assert moved.departure_mv()[1] == pytest.approx(worst)
    with pytest.raises(MeasureError):
        dataclasses.replace(result, departures=np.array([])).departure_mv()


def test_summary_names_input_code_and_offset(tmp_path):
    from measure import convert
    result, ideal, _ = analysed(tmp_path, vin=0.45)
    moved = dataclasses.replace(result, code=ideal + 0.016)
    lines = convert.summary(moved)
    assert lines[0].startswith("input 0.4500 V against a 0.9000 V reference")
    assert "error +0.200 %FS, input-referred +1.80 mV" in lines[1]
    assert not any(" = " in line for line in lines)
