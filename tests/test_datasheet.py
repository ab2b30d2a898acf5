from pathlib import Path

import pytest

from measure import datasheet
from measure.wave import MeasureError

CASES = Path(__file__).parent / "cases" / "datasheet"


def test_every_locked_row_gets_a_line_with_its_source():
    rows = datasheet.rows_of_limits()
    table = datasheet.read_table(CASES / "table.md")
    lines = datasheet.figures_table(rows, table, "run A")
    assert len(lines) == len(rows) + 2
    convert = next(line for line in lines if line.startswith("| convert_tt |"))
    assert "| 0.4710 |" in convert and "| extracted slices |" in convert and "| run A |" in convert
    assert "on the schematic" not in convert
    sndr = next(line for line in lines if line.startswith("| sndr |"))
    assert "not measured" in sndr and "| model |" in sndr
    agreement = next(line for line in lines if line.startswith("| model_agreement |"))
    assert "model against extracted slices" in agreement


def test_corner_table_gives_least_and_greatest_in_either_order():
    rows = [row for row in datasheet.rows_of_limits() if row["name"] == "residual_offset"]
    values = datasheet.read_values(CASES / "values.csv")
    line = datasheet.corner_table(rows, values)[2]
    assert line == "| residual_offset | -1.29 to 0.44 |  | 3.35 to 4.44 |  |"
    line = datasheet.corner_table(rows, list(reversed(values)))[2]
    assert line == "| residual_offset | -1.29 to 0.44 |  | 3.35 to 4.44 |  |"


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.read_table(tmp_path / "table.md")
    (tmp_path / "table.md").write_text("| a | b |\n|---|---|\n| 1 | 2 |\n")
    with pytest.raises(MeasureError):
        datasheet.read_table(tmp_path / "table.md")
    (tmp_path / "values.csv").write_text("row,where,value\npower,tt,two\n")
    with pytest.raises(MeasureError):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(MeasureError):
        datasheet.signed_errors(tmp_path)
    with pytest.raises(MeasureError):
        datasheet.spectrum(tmp_path)


def test_unknown_bench_has_no_source():
    with pytest.raises(MeasureError):
        datasheet.source("nokit.figure")


def test_section_is_replaced_between_its_markers():
    text = f"intro\n{datasheet.BEGIN}\nold\n{datasheet.END}\nafter\n"
    assert datasheet.replace_section(text, ["new"]) == f"intro\n{datasheet.BEGIN}\nnew\n{datasheet.END}\nafter\n"
    with pytest.raises(MeasureError):
        datasheet.replace_section("no markers", ["new"])


def test_signed_errors_by_corner_and_input(tmp_path):
    for corner in datasheet.CORNERS:
        for vin, error in ((0.15, -0.25), (0.75, 0.5)):
            folder = tmp_path / "spec" / "accuracy" / f"{corner}_vin_{vin}"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(f"error_pct = {abs(error)}\nsigned_error_pct = {error}\n")
    errors = datasheet.signed_errors(tmp_path)
    assert errors["ss_cold"] == {0.15: -0.25, 0.75: 0.5}
    (tmp_path / "spec" / "accuracy" / "ff_vin_0.15" / "command.log").write_text("error_pct = 0.25\n")
    with pytest.raises(MeasureError):
        datasheet.signed_errors(tmp_path)
