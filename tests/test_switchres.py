import os
import subprocess
import sys

import numpy as np
import pytest

from cases import synth
from measure import switchres

CASES = os.path.join(os.path.dirname(__file__), "cases", "switchres")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# worst plate error in a tracking figure and positive, the reverse of the default case
FALLING_PLATE = {(0.15, 1): (5.5e-3, -3.0e-3), (0.15, 0): (0.4e-3, -0.7e-3),
                 (0.75, 1): (-0.2e-3, 2.2e-3), (0.75, 0): (0.9e-3, -1.1e-3)}
BENCHES = {
    "rising.dat": {},
    "falling.dat": {"ron": lambda level: 1000 - 625 * (level - 0.1), "gate_over": 1.1, "plate": FALLING_PLATE},
    "missing_level.dat": {"levels": (0.1, 0.2, 0.3, 0.4, 0.45, 0.5, 0.7, 0.8)},
    "no_plate.dat": {"plate": {key: value for key, value in synth.PLATE_ERRORS.items() if key != (0.75, 0)}},
}


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switchres")
    for name, settings in BENCHES.items():
        synth.write(synth.switch_bench(**settings), folder / name)
    return folder


@pytest.fixture
def case(benches):
    def read(name):
        folder = benches if name in BENCHES else CASES
        return switchres.read_table(os.path.join(folder, name))
    return read


def test_worst_resistance_at_high_input(case):
    out = switchres.figures(case("rising.dat"))
    assert out["ron_max_ohm"] == pytest.approx(1000, rel=1e-3)
    assert out["ron_ohm_0p10"] == pytest.approx(562.5, rel=1e-3)
    assert out["ron_ohm_0p80"] == pytest.approx(1000, rel=1e-3)


def test_worst_resistance_at_low_input(case):
    out = switchres.figures(case("falling.dat"))
    assert out["ron_max_ohm"] == pytest.approx(1000, rel=1e-3)
    assert out["ron_ohm_0p10"] == pytest.approx(1000, rel=1e-3)
    assert out["ron_ohm_0p80"] == pytest.approx(562.5, rel=1e-3)


def test_input_current_sign_and_scale(case):
    out = switchres.figures(case("rising.dat"))
    # the synthetic ph edges are one sample wide, so a frame catches a sliver of the next level
    assert out["vs_ua_0p10"] == pytest.approx(0.2, rel=1e-2)
    assert out["vs_ua_0p45"] == pytest.approx(0.9, rel=1e-2)
    assert out["vs_ua_0p80"] == pytest.approx(1.6, rel=1e-2)


def test_gate_stress(case):
    assert switchres.figures(case("rising.dat"))["vgt_max_v"] == pytest.approx(1.7, rel=1e-3)
    assert switchres.figures(case("falling.dat"))["vgt_max_v"] == pytest.approx(1.9, rel=1e-3)


def test_gate_stress_takes_every_terminal():
    gate = np.array([0.0, 1.5, 0.0])
    low = np.zeros(3)
    high = np.array([0.0, 1.0, 0.0])
    assert switchres.gate_stress(gate, high, low, high) == pytest.approx(1.5)
    assert switchres.gate_stress(gate, high, high, low) == pytest.approx(1.5)
    assert switchres.gate_stress(gate - 2.0, low, low, low) == pytest.approx(2.0)


def test_resistance_uses_the_settling_tail_only():
    time = np.linspace(0, 5e-9, 200)
    vs = np.full_like(time, 0.5)
    bottom = 0.5 * (1 - np.exp(-time / 0.5e-9))
    ids = (vs - bottom) / 800.0
    # a large-signal start with a different resistance must not count
    ids[time < 1e-9] *= 2
    assert switchres.on_resistance(time, vs, bottom, ids, 0, 5e-9) == pytest.approx(800, rel=1e-6)


def test_plate_passing_the_band_before_turn_on_does_not_count():
    time = np.linspace(0, 5e-9, 500)
    vs = np.full_like(time, 0.8)
    # the plate starts at vref, is dragged through the band while the switch is off, then settles
    bottom = 0.8 + 0.1 * np.exp(-np.clip(time - 1e-9, 0, None) / 0.4e-9)
    glitch = (time > 0.3e-9) & (time < 0.5e-9)
    bottom[glitch] = 0.79
    ids = (vs - bottom) / 700.0
    ids[time < 1e-9] = 1e-25 * np.sign(vs - bottom)[time < 1e-9]
    assert switchres.on_resistance(time, vs, bottom, ids, 0, 5e-9) == pytest.approx(700, rel=1e-6)
    assert switchres.on_resistance(time, vs, 2 * vs - bottom, -ids, 0, 5e-9) == pytest.approx(700, rel=1e-6)


def test_edge_feedthrough_at_the_end_of_a_track_does_not_count():
    table = synth.switch_bench()
    time = table["time"]
    # the last sample of every track, which the synthetic edge leaves about 40 ps before the crossing
    for start, end in switchres.track_windows(time, table["ph"]):
        table["bottom"][np.flatnonzero(time <= end)[-1]] -= 0.03
    out = switchres.figures(table)
    assert out["ron_max_ohm"] == pytest.approx(1000, rel=1e-3)
    assert out["ron_ohm_0p10"] == pytest.approx(562.5, rel=1e-3)


def test_resistance_follows_the_current_scale():
    table = synth.switch_bench()
    table["ids"] = 2 * table["ids"]
    out = switchres.figures(table)
    assert out["ron_max_ohm"] == pytest.approx(500, rel=1e-3)
    assert out["ron_ohm_0p10"] == pytest.approx(281.25, rel=1e-3)


def test_swapped_current_sign_fails():
    table = synth.switch_bench()
    table["ids"] = -table["ids"]
    with pytest.raises(switchres.BenchDataError, match="no settling samples"):
        switchres.figures(table)


def test_average_current_over_partial_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    current = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert switchres.average_current(time, current, 0.0, 4.0) == pytest.approx(1.0)
    assert switchres.average_current(time, current, 1.0, 2.0) == pytest.approx(2.0)


def test_rising_and_falling_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert switchres.edges(time, signal, 0.25, rising=True) == pytest.approx([0.25])
    assert switchres.edges(time, signal, 0.25, rising=False) == pytest.approx([2.75])


@pytest.mark.parametrize("name", ["garbled.dat", "empty.dat", "columns.dat", "absent.dat"])
def test_bad_files_fail(case, name):
    with pytest.raises(switchres.BenchDataError):
        case(name)


def test_missing_level_fails(case):
    with pytest.raises(switchres.BenchDataError):
        switchres.figures(case("missing_level.dat"))


def test_plate_errors_from_the_held_frames(case):
    out = switchres.figures(case("rising.dat"))
    # the first frame of each case carries +50 and -50 mV, the vcm and sum columns differ by 9 mV
    for (level, decision), (track, transfer) in synth.PLATE_ERRORS.items():
        suffix = "d%d_%s" % (decision, switchres.label(level))
        assert out["track_error_mv_" + suffix] == pytest.approx(1e3 * track, abs=0.01)
        assert out["transfer_error_mv_" + suffix] == pytest.approx(1e3 * transfer, abs=0.01)


def test_worst_plate_error_either_kind_and_sign(case):
    assert switchres.figures(case("rising.dat"))["plate_error_max_mv"] == pytest.approx(4.1, abs=0.01)
    assert switchres.figures(case("falling.dat"))["plate_error_max_mv"] == pytest.approx(5.5, abs=0.01)


def test_plate_errors_read_before_the_edges():
    table = synth.switch_bench()
    # a plate kicked for 0.5 ns as ph crosses must not change the figures
    time = table["time"]
    for rising in (True, False):
        for edge in switchres.edges(time, table["ph"], 0.6, rising):
            table["top"] = table["top"] + 0.1 * ((time > edge) & (time < edge + 0.5e-9))
    out = switchres.figures(table)
    assert out["track_error_mv_d1_0p15"] == pytest.approx(-3.0, abs=0.01)
    assert out["transfer_error_mv_d0_0p75"] == pytest.approx(-4.1, abs=0.01)


def test_missing_plate_case_fails(case):
    with pytest.raises(switchres.BenchDataError, match="0.75 V with d held at 0"):
        switchres.figures(case("no_plate.dat"))


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, "-m", "measure.switchres"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path, benches):
    with open(os.path.join(benches, "rising.dat")) as source:
        (tmp_path / "switch.dat").write_text(source.read())
    result = run_script(str(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["ron_max_ohm"]) == pytest.approx(1000, rel=1e-3)
    assert float(lines["plate_error_max_mv"]) == pytest.approx(4.1, abs=0.01)


def test_script_fails_without_file(tmp_path):
    result = run_script(str(tmp_path))
    assert result.returncode != 0
    assert "missing file" in result.stderr


@pytest.mark.parametrize("high_worse", [True, False])
def test_worst_resistance_over_both_starting_plates(high_worse):
    low = lambda level: 600.0
    high = lambda level: 600.0 + (250.0 if level == 0.3 else 0.0)
    settings = {"ron": low, "ron_high": high} if high_worse else {"ron": high, "ron_high": low}
    out = switchres.figures(synth.switch_bench(**settings))
    assert out["ron_max_ohm"] == pytest.approx(850, rel=1e-3)
    assert out["ron_ohm_d1_0p30" if high_worse else "ron_ohm_0p30"] == pytest.approx(850, rel=1e-3)
    assert out["ron_ohm_0p30" if high_worse else "ron_ohm_d1_0p30"] == pytest.approx(600, rel=1e-3)


def test_missing_high_level_fails():
    table = synth.switch_bench(high_levels=(0.1, 0.2, 0.3, 0.4, 0.5, 0.7, 0.8))
    with pytest.raises(switchres.BenchDataError, match="0.60 V after d = 1"):
        switchres.figures(table)
