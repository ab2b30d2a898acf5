import pytest

from measure.trimrange import shifts
from measure.wave import MeasureError


def offsets(low, high, step=2.25, base=3.0):
    return {0: base + low, 15: base - step, 16: base, 17: base + step, 31: base + high}


def test_ideal_trim():
    moved, steps, reach = shifts(offsets(-36.0, 33.75))
    assert moved[0] == pytest.approx(-36.0)
    assert moved[31] == pytest.approx(33.75)
    assert steps[15] == pytest.approx(2.25) and steps[17] == pytest.approx(2.25)
    assert reach == pytest.approx(33.75)


@pytest.mark.parametrize("low, high, reach", [(-28.0, 33.75, 28.0), (-36.0, 29.0, 29.0)])
def test_reach_is_the_smaller_side_in_either_order(low, high, reach):
    assert shifts(offsets(low, high))[2] == pytest.approx(reach)


def test_trim_moving_the_wrong_way_reads_negative():
    assert shifts(offsets(36.0, -33.75))[2] == pytest.approx(-36.0)


def test_missing_code_fails():
    partial = offsets(-36.0, 33.75)
    del partial[17]
    with pytest.raises(MeasureError):
        shifts(partial)
