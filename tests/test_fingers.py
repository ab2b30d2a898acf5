from pathlib import Path

import pytest

from measure import fingers
from measure.wave import MeasureError

CASE = Path(__file__).parent / "cases" / "fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        if "sg13_lv_" in line:
            words = line.split()
            found[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:]))
    return found


def test_fingers_in_either_orientation_merge_with_their_areas():
    text, before, after = fingers.merge(CASE.read_text())
    merged = devices(text)
    assert (before, after) == (5, 3)
    terminals, values = merged["X0"]
    assert terminals == ["Y", "A", "VSS", "VSS", "sg13_lv_nmos"]
    assert fingers.number(values["w"]) == pytest.approx(2e-6)
    assert values["ng"] == "2"
    # X1 is drawn with drain and source the other way round, so its as joins X0's ad
    assert fingers.number(values["ad"]) == pytest.approx(0.3e-12)
    assert fingers.number(values["as"]) == pytest.approx(0.8e-12)
    assert fingers.number(values["pd"]) == pytest.approx(2.6e-6)
    assert fingers.number(values["ps"]) == pytest.approx(5.6e-6)


def test_other_lengths_and_shorted_dummies_and_capacitors():
    text, _, _ = fingers.merge(CASE.read_text())
    merged = devices(text)
    assert set(merged) == {"X0", "X2", "X3"}
    assert merged["X2"][1]["ng"] == "1" and merged["X3"][1]["l"] == "0.2u"
    assert "X5 Y VSS cap_cmim" in text and "C0 Y VSS 1.5f" in text


def test_a_finger_without_its_width_fails():
    text = CASE.read_text().replace(" w=1u l=0.13u pre_layout=0\nX1", " l=0.13u pre_layout=0\nX1")
    with pytest.raises(MeasureError):
        fingers.merge(text)


@pytest.mark.parametrize("text", ["", "X0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n", ".subckt c A\n+ B\n.ends\n"])
def test_garbled_netlists_fail(text):
    with pytest.raises(MeasureError):
        fingers.merge(text)


def test_unreadable_number_fails():
    with pytest.raises(MeasureError):
        fingers.number("1.2x")
