import dataclasses

import numpy as np
import pytest

from cases import synth
from measure import codeavg, convert, converter
from measure.wave import MeasureError


def analysed(tmp_path, **settings):
    table, ideal = synth.converter16(**settings)
    synth.write(table, tmp_path / "convert16.txt")
    return converter.analyse(tmp_path / "convert16.txt", paths=16), ideal, table


@pytest.mark.parametrize("vin, frames, int_start", [(0.30, (2, 2), 0.60), (0.75, (1, 2), 0.52), (0.15, (2, 1), 0.70)])
def test_corrected_code_is_exact_for_an_ideal_loop(tmp_path, vin, frames, int_start):
    result, ideal, _ = analysed(tmp_path, vin=vin, frames=frames, int_start=int_start)
    assert ideal == pytest.approx(16 * vin / 0.9)
    assert result.code == pytest.approx(ideal, abs=1e-9)
    for code, _ in result.windows:
        assert code == pytest.approx(ideal, abs=1e-9)
    assert [count for _, count in result.windows] == [16 * n for n in frames]
    assert result.decisions == 16 * sum(frames)


def test_window_code_scales_with_the_path_count():
    chosen = [codeavg.Decision(0, 0.0, 0.0, value) for value in [1] * 6 + [0] * 10]
    # 16/16 * (6 + 4 * 0.1 / 0.9), and half of it for eight paths
    assert codeavg.window_code(chosen, 0.6, 0.7, 0.9, 4.0, paths=16) == pytest.approx(6.4444444444, abs=1e-9)
    assert codeavg.window_code(chosen, 0.7, 0.6, 0.9, 4.0, paths=16) == pytest.approx(5.5555555556, abs=1e-9)
    assert codeavg.window_code(chosen, 0.6, 0.7, 0.9, 4.0) == pytest.approx(3.2222222222, abs=1e-9)


def test_error_and_offset_use_sixteen_paths(tmp_path):
    result, ideal, _ = analysed(tmp_path, vin=0.30, frames=(1, 1))
    assert result.ideal == pytest.approx(16 * 0.30 / 0.9)
    high = dataclasses.replace(result, code=ideal + 0.16)
    low = dataclasses.replace(result, code=ideal - 0.16)
    assert high.error_pct == pytest.approx(1.0)
    assert low.error_pct == pytest.approx(-1.0)
    assert high.offset_mv(0.30) == pytest.approx(9.0)
    assert low.offset_mv(0.30) == pytest.approx(-9.0)


def test_frame_codes_pair_the_rise_with_the_following_fall(tmp_path):
    result, _, table = analysed(tmp_path, vin=0.5, frames=(1, 3))
    time, level = table["time"], 0.6
    rises = codeavg.crossings(time, table["v(ckf)"], level, True)
    falls = codeavg.crossings(time, table["v(ckf)"], level, False)
    first_read = codeavg.hold_reads(time, table["v(clk200)"], level, 10e-9)[0][0]
    strobes = codeavg.crossings(time, table["v(xdut.p0)"], level, False)
    expected = []
    for rise in rises[rises > strobes[strobes > first_read][0]]:
        later = falls[falls > rise]
        if len(later) == 0:
            continue
        early = sum(np.interp(rise, time, table[f"v(d{path})"]) > level for path in range(8))
        late = sum(np.interp(later[0], time, table[f"v(d{path})"]) > level for path in range(8, 16))
        expected.append(int(early + late))
    assert len(result.frame_codes) >= 2
    assert result.frame_codes == expected[: len(result.frame_codes)]
    assert all(0 <= code <= 16 for code in result.frame_codes)
    assert np.mean(result.frame_codes) == pytest.approx(16 * 0.5 / 0.9, abs=0.5)


def test_setup_and_hold_follow_the_frame_clock_phase(tmp_path):
    # ckf follows p4: the last bit of a half settles 5 periods before its edge and the first moves 4 periods after
    result, _, _ = analysed(tmp_path, vin=0.30, frames=(1, 3))
    setups = [setup for setup, _ in result.timing.values() if np.isfinite(setup)]
    holds = [hold for _, hold in result.timing.values() if np.isfinite(hold)]
    assert min(setups) == pytest.approx(5 * 5e-9 + 0.05e-9 - 0.3e-9, abs=20e-12)
    assert min(holds) == pytest.approx(4 * 5e-9 - 0.05e-9 + 0.3e-9, abs=20e-12)


def test_a_clock_period_is_not_a_hold(tmp_path):
    result, ideal, _ = analysed(tmp_path, vin=0.42, frames=(1, 2, 2), hold=6e-9, int_start=0.45)
    assert [count for _, count in result.windows] == [32, 32]
    assert result.code == pytest.approx(ideal, abs=1e-9)
    merged, ideal, _ = analysed(tmp_path, vin=0.42, frames=(2, 2), gap=0)
    assert [count for _, count in merged.windows] == [64]
    assert merged.code == pytest.approx(ideal, abs=1e-9)


def test_wrong_path_count_fails(tmp_path):
    analysed(tmp_path, frames=(1, 1))
    with pytest.raises(MeasureError):
        converter.analyse(tmp_path / "convert16.txt")
    with pytest.raises(MeasureError):
        converter.analyse(tmp_path / "convert16.txt", paths=12)
    table, _ = synth.converter16(frames=(1, 1))
    phases = [table[f"v(xdut.p{path})"] for path in range(8)]
    bits = [table[f"v(d{path})"] for path in range(8)]
    with pytest.raises(MeasureError):
        codeavg.decisions(table["time"], phases, bits, table["v(ckf)"], 0.6, np.array([0.0, 1.0]), paths=16)


def test_missing_bit_fails(tmp_path):
    table, _ = synth.converter16(frames=(1, 1))
    del table["v(d12)"]
    synth.write(table, tmp_path / "partial.txt")
    with pytest.raises(MeasureError):
        converter.analyse(tmp_path / "partial.txt", paths=16)


def test_post_script_reads_the_sixteen_path_file(tmp_path, monkeypatch, capsys):
    table, ideal = synth.converter16(vin=0.45, frames=(1, 1))
    synth.write(table, tmp_path / "convert16.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    convert.main(["--paths", "16"])
    lines = capsys.readouterr().out.splitlines()
    assert f"ideal_code = {ideal:.6f}" in lines
    assert "ideal_code = 8.000000" in lines
    assert "decisions = 32" in lines
    with pytest.raises(MeasureError):
        convert.main([])
    with pytest.raises(SystemExit):
        convert.main(["--paths", "12"])
