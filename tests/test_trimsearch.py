import os
from pathlib import Path

import pytest

from cases import synth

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


@pytest.mark.parametrize("code, offset, final", [(14, 1.0, 14), (14, -1.1, 14), (14, 1.2, 13), (14, -1.2, 15),
                                                  (14, 3.4, 12), (14, -3.4, 16), (18, 2.25, 17), (0, 5.0, 0), (31, -5.0, 31)])
def test_second_reading_corrects_once_beyond_half_a_step(code, offset, final):
    assert trimsearch.corrected_code(code, offset) == final


@pytest.mark.parametrize("offset, count", [(1.125, 1), (-1.125, -1), (1.12, 0), (-1.12, 0), (3.375, 2), (-3.375, -2)])
def test_steps_round_half_away_from_zero(offset, count):
    assert trimsearch.steps(offset) == count


def test_deck_sets_mode_code_and_windows():
    text = trimsearch.deck("search1", "/h.spice", "/n.spice", 0.45, 1, 17, (4, 4))
    assert ".param vin=0.45 test=1 code=17 pre=1 fr1=4 fr2=4" in text
    assert "pre=2 fr1=32" in trimsearch.deck("accuracy", "/h.spice", "/n.spice", 0.75, 0, 19, (32, 32), 2)
    assert "wrdata search1.txt" in text
    assert text.index(".include /h.spice") < text.index(".include /n.spice")


FAKE = """#!/bin/sh
# stands in for ngspice: stops the first run, passes a rerun, and can fail with another error
deck="$2"
case "$deck" in
  *_again.sp) [ -f fail_twice ] && { echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-9'; exit 1; }
              cp converter.txt "${deck%.sp}.txt"; echo '@n.xdut.xota.xinp.nsg13_lv_nmos[delvto] = 1.5e-03'; exit 0 ;;
  *) [ -f fail_other ] && { echo 'Error: unknown subckt'; exit 1; }
     echo 'doAnalyses: TRAN:  Timestep too small; time = 2e-9'; exit 1 ;;
esac
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    table, ideal = synth.converter(vin=0.45)
    synth.write(table, folder / "converter.txt")
    return folder, ideal


def test_numerical_stop_is_run_again_once(fake_ngspice, capsys):
    folder, ideal = fake_ngspice
    deck = trimsearch.deck("search", "/h.spice", "/n.spice", 0.45, 1, 16, (1, 1))
    result, probe = trimsearch.simulate(folder, "search", deck)
    assert result.code == pytest.approx(ideal, abs=1e-9)
    assert probe == pytest.approx(1.5e-3)
    assert ".option reltol=1e-3" in (folder / "search_again.sp").read_text()
    assert "run again" in capsys.readouterr().out


def test_second_numerical_stop_fails(fake_ngspice):
    folder, _ = fake_ngspice
    (folder / "fail_twice").write_text("")
    with pytest.raises(MeasureError):
        trimsearch.simulate(folder, "search", trimsearch.deck("search", "/h", "/n", 0.45, 1, 16, (1, 1)))


def test_other_ngspice_error_fails_at_once(fake_ngspice):
    folder, _ = fake_ngspice
    (folder / "fail_other").write_text("")
    with pytest.raises(MeasureError):
        trimsearch.simulate(folder, "search", trimsearch.deck("search", "/h", "/n", 0.45, 1, 16, (1, 1)))
    assert not (folder / "search_again.sp").exists()
