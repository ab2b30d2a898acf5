import os
import subprocess
import sys

import numpy as np
import pytest

from measure import switchres

CASES = os.path.join(os.path.dirname(__file__), "cases", "switchres")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def case(name):
    return switchres.read_table(os.path.join(CASES, name))


def test_worst_resistance_at_high_input():
    out = switchres.figures(case("rising.dat"))
    assert out["ron_max_ohm"] == pytest.approx(1000, rel=1e-3)
    assert out["ron_ohm_0p10"] == pytest.approx(562.5, rel=1e-3)
    assert out["ron_ohm_0p80"] == pytest.approx(1000, rel=1e-3)


def test_worst_resistance_at_low_input():
    out = switchres.figures(case("falling.dat"))
    assert out["ron_max_ohm"] == pytest.approx(1000, rel=1e-3)
    assert out["ron_ohm_0p10"] == pytest.approx(1000, rel=1e-3)
    assert out["ron_ohm_0p80"] == pytest.approx(562.5, rel=1e-3)


def test_input_current_sign_and_scale():
    out = switchres.figures(case("rising.dat"))
    # the synthetic ph edges are one sample wide, so a frame catches a sliver of the next level
    assert out["vs_ua_0p10"] == pytest.approx(0.2, rel=1e-2)
    assert out["vs_ua_0p45"] == pytest.approx(0.9, rel=1e-2)
    assert out["vs_ua_0p80"] == pytest.approx(1.6, rel=1e-2)


def test_gate_stress():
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
def test_bad_files_fail(name):
    with pytest.raises(switchres.BenchDataError):
        case(name)


def test_missing_level_fails():
    with pytest.raises(switchres.BenchDataError):
        switchres.figures(case("missing_level.dat"))


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, "-m", "measure.switchres"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    with open(os.path.join(CASES, "rising.dat")) as source:
        (tmp_path / "switch.dat").write_text(source.read())
    result = run_script(str(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["ron_max_ohm"]) == pytest.approx(1000, rel=1e-3)


def test_script_fails_without_file(tmp_path):
    result = run_script(str(tmp_path))
    assert result.returncode != 0
    assert "missing file" in result.stderr
