from pathlib import Path

import pytest

from measure import trimsearch
from measure.wave import MeasureError

CASES = Path(__file__).parent / "cases"


def test_typical_header_keeps_seed_and_mismatch():
    text = trimsearch.typical_header((CASES / "header_ss_cold.spice").read_text())
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerRES.lib res_typ_mismatch" in text
    assert "cornerCAP.lib cap_typ_mismatch" in text
    assert "cornerHBT.lib hbt_typ_mismatch" in text
    assert "cornerDIO.lib dio_tt" in text
    assert ".option seed=3 method=gear reltol=1e-4" in text
    assert ".temp 27" in text and ".temp -40" not in text
    assert ".param vdd=1.2" in text and "1.08" not in text
    assert ".param vref=0.9" in text
    assert "_ss" not in text and "wcs" not in text


def test_header_without_temperature_fails():
    with pytest.raises(MeasureError):
        trimsearch.typical_header((CASES / "header_no_temp.spice").read_text())


@pytest.mark.parametrize("offset, code", [(4.5, 14), (-4.5, 18), (1.0, 16), (-1.2, 17), (33.0, 1), (-40.0, 31), (50.0, 0)])
def test_first_code_opposes_the_offset(offset, code):
    assert trimsearch.first_code(offset) == code


@pytest.mark.parametrize("residual, code", [(1.0, 20), (-1.1, 20), (1.2, 19), (-1.2, 21), (5.0, 18), (-5.0, 22)])
def test_correction_steps_against_the_residual(residual, code):
    assert trimsearch.corrected_code(20, residual) == code


def test_correction_stays_inside_the_range():
    assert trimsearch.corrected_code(0, 3.0) == 0
    assert trimsearch.corrected_code(31, -3.0) == 31


def test_deck_sets_mode_code_and_windows():
    text = trimsearch.deck("search1", "/h.spice", "/n.spice", 0.45, 1, 17, (4, 4))
    assert ".param vin=0.45 test=1 code=17 fr1=4 fr2=4" in text
    assert "wrdata search1.txt" in text
    assert text.index(".include /h.spice") < text.index(".include /n.spice")
