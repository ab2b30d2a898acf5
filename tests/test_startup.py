import numpy as np
import pytest

from cases import synth
from measure import startup
from measure.wave import MeasureError

STEP = 10e-12


def table(phase_start=40e-9, int_back=70e-9, vcm_settle=55e-9, release=30e-9, stop=160e-9, swap=False):
    time = np.arange(0, stop, STEP)
    columns = {"time": time, "v(vdda_s)": np.minimum(time / 20e-9, 1) * 1.2,
               "v(rst_n)": synth._levels(time, [(release, 1)], 0, 1.2)}
    for path in range(8):
        rises = np.arange(phase_start + path * 1.25e-9, stop, 10e-9)
        changes = [change for rise in rises for change in ((rise, 1), (rise + 5e-9, 0))]
        columns[f"v(xdut.p{path})"] = synth._levels(time, changes, 0, 1.2)
    if swap:
        columns["v(xdut.p2)"], columns["v(xdut.p3)"] = columns["v(xdut.p3)"], columns["v(xdut.p2)"]
    columns["v(xdut.int)"] = np.where(time < int_back, 1.1, 0.6)
    columns["v(xdut.vcm)"] = np.where(time < vcm_settle, 0.5, 0.6)
    columns["v(xdut.vth)"] = np.full_like(time, 0.6)
    columns["v(xdut.vhalf)"] = np.full_like(time, 0.45)
    return columns


@pytest.mark.parametrize("phase_start, int_back, vcm_settle, expected", [
    (40e-9, 70e-9, 55e-9, 70e-9), (80e-9, 50e-9, 55e-9, 80e-9), (40e-9, 50e-9, 90e-9, 90e-9)])
def test_ready_is_the_latest_of_the_three(phase_start, int_back, vcm_settle, expected):
    ready, release, _, _ = startup.ready_time(table(phase_start, int_back, vcm_settle))
    assert ready == pytest.approx(expected, abs=0.1e-9)
    assert release == pytest.approx(30e-9 + 15e-12, abs=10e-12)


def test_phases_out_of_order_are_not_running():
    ready, _, _, _ = startup.ready_time(table(swap=True))
    assert ready is None


def test_integrator_stuck_at_a_rail_is_not_ready():
    ready, _, _, _ = startup.ready_time(table(int_back=200e-9))
    assert ready is None


def test_reset_never_released_fails():
    columns = table()
    columns["v(rst_n)"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError):
        startup.ready_time(columns)


def test_missing_column_fails():
    columns = table()
    del columns["v(xdut.vcm)"]
    with pytest.raises(MeasureError):
        startup.ready_time(columns)


def swinging(columns, start, low, high):
    """A settled loop from a time on: INT steps between two levels every 1.25 ns."""
    time = columns["time"]
    level = np.where(np.floor(time / 1.25e-9) % 2 == 0, low, high)
    columns["v(xdut.int)"] = np.where(time < start, columns["v(xdut.int)"], level)
    return columns


def test_integrator_range_is_the_settled_loop_range():
    columns = swinging(table(int_back=70e-9), 70e-9, 0.52, 0.88)
    ready, _, _, steady = startup.ready_time(columns)
    assert steady == pytest.approx((0.495, 0.905), abs=1e-6)
    assert ready == pytest.approx(70e-9, abs=0.1e-9)


@pytest.mark.parametrize("overshoot, expected", [(0.93, 90e-9), (0.89, 70e-9)])
def test_overshoot_beyond_the_settled_range_delays_ready(overshoot, expected):
    columns = swinging(table(int_back=70e-9), 70e-9, 0.52, 0.88)
    time = columns["time"]
    columns["v(xdut.int)"] = np.where((time > 85e-9) & (time < 90e-9), overshoot, columns["v(xdut.int)"])
    ready, _, _, _ = startup.ready_time(columns)
    assert ready == pytest.approx(expected, abs=0.1e-9)


def test_loop_idle_away_from_the_threshold_is_not_ready():
    columns = swinging(table(int_back=70e-9), 70e-9, 0.30, 0.45)
    ready, _, _, steady = startup.ready_time(columns)
    assert steady is None and ready is None
