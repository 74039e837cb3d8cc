"""Unit tests of scripts/datasheet.py on made-up limits and values (tests/cases/datasheet)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402

CASE = ROOT / "tests/cases/datasheet"


@pytest.fixture
def rows():
    found, _ = datasheet.read_config(CASE / "config.toml")
    return {row.name: row for row in found}


def test_locked_rows_come_first_and_own_rows_follow(rows):
    assert [(name, row.locked) for name, row in rows.items()] == [
        ("read_access", True), ("hold_margin", True), ("model_agreement", True),
        ("calibrated_code", False), ("latch_offset_sigma", False), ("read_access_stretch", False)]
    assert rows["hold_margin"].corners == ["ss", "ff"]
    assert rows["read_access"].corners == datasheet.CORNERS


def test_worst_sample_is_picked_in_either_order(rows):
    hold, access = rows["hold_margin"], rows["read_access"]
    assert datasheet.worst(hold, [568.2, 677.4]) == 568.2
    assert datasheet.worst(hold, [677.4, 568.2]) == 568.2
    assert datasheet.worst(access, [2.1, 3.6]) == 3.6
    assert datasheet.worst(access, [3.6, 2.1]) == 3.6
    # a row with both bounds judges the value nearest to either
    code = rows["calibrated_code"]
    assert datasheet.worst(code, [3, 5]) == 5
    assert datasheet.worst(code, [1, 3]) == 1


def test_figures_and_status_from_the_case(rows):
    values = datasheet.read_values(CASE / "values.csv", rows.values())
    figures, status = datasheet.judge(rows["hold_margin"], values["hold_margin"])
    assert figures == {"ss": 568.2, "ff": 140.5}
    assert status == "unmet (140 at ff)"
    figures, status = datasheet.judge(rows["read_access"], values["read_access"])
    assert figures["ss"] == 3.5927 and status == "met"
    assert datasheet.judge(rows["calibrated_code"], values["calibrated_code"])[1] == "unmet (5 at ff)"
    assert datasheet.judge(rows["latch_offset_sigma"], values["latch_offset_sigma"]) == ({"tt": 39.37}, "unmet (39.4 at tt)")
    assert datasheet.judge(rows["read_access_stretch"], values["read_access_stretch"])[1] == "unmet (5.59 at ss), stretch"
    assert datasheet.judge(rows["model_agreement"], values.get("model_agreement", {})) == ({}, "not measured")


def test_a_row_short_of_corners_is_not_called_met(rows):
    values = {"read_access": {"tt": [2.0], "ss": [3.0]}}
    assert datasheet.judge(rows["read_access"], values["read_access"])[1] == "not measured at ff, sf, fs"


def test_table_lines_carry_limit_corners_source_and_status(rows):
    values = datasheet.read_values(CASE / "values.csv", rows.values())
    rows_, corners = datasheet.read_config(CASE / "config.toml")
    text = datasheet.block(rows_, corners, values, "test run of the case")
    assert "### Electrical characteristics, test run of the case" in text
    assert ("| Read access, checkerboard run | every corner | ≤ 8 | ns | 2.18 | 3.59 | 1.94 | 3.10 | 3.10 "
            "| macro, extracted column | met |") in text
    assert ("| Hold noise margin | ss and ff, 1.6 V, 125 C, worst of 3 samples | ≥ 150 | mV |  | 568 | 140 |  |  "
            "| schematic | unmet (140 at ff) |") in text
    assert "| Model read access against the extracted column | tt | ≤ 10 | % |  |  |  |  |  | model | not measured |" in text
    assert "| Calibrated code | tt and ff | 2 to 4 | code | 3 |  | 5 |" in text
    assert "ss (ss, 1.6 V, -40 C, resistors and wire capacitance high)" in text


@pytest.mark.parametrize("old, new, message", [
    ("read_access,ss,3.5927", "read_access,ss,3.59x", "not a number"),
    ("read_access,ss,3.5927,ns", "read_access,ss,3.5927,ps", "ps"),
    ("read_access,ss,", "read_acess,ss,", "no \\[\\[spec\\]\\] entry"),
    ("read_access,ss,", "read_access,slow,", "unparsed corner"),
    ("row,where,value", "row,place,value", "no column where"),
])
def test_garbled_values_fail(rows, tmp_path, old, new, message):
    values = tmp_path / "values.csv"
    values.write_text((CASE / "values.csv").read_text().replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        datasheet.read_values(values, rows.values())


def test_missing_values_or_limits_fail(rows, tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.read_values(tmp_path / "values.csv", rows.values())
    config = tmp_path / "config.toml"
    config.write_text('include = "tests/cases/datasheet/nolimits.toml"\n')
    with pytest.raises(FileNotFoundError):
        datasheet.read_config(config)
    config.write_text('[[spec]]\nname = "x"\nfigure = "a.b"\nmax = 1\nunit = "V"\n')
    with pytest.raises(ValueError, match="includes no limits"):
        datasheet.read_config(config)


def test_table_replaces_only_the_text_between_the_markers():
    begin = datasheet.BEGIN.format(run="an older run")
    document = f"# Sheet\n\nbefore\n{begin}\nold table\n{datasheet.END}\nafter\n"
    new = datasheet.BEGIN.format(run="a new run") + "\nnew table\n" + datasheet.END
    once = datasheet.insert(document, new)
    assert once == f"# Sheet\n\nbefore\n{new}\nafter\n"
    assert datasheet.insert(once, new) == once


def test_missing_or_doubled_markers_fail():
    begin = datasheet.BEGIN.format(run="r")
    for document in ["no markers", f"{begin}\n", f"{datasheet.END}\n{begin}\n", f"{begin}\n{begin}\n{datasheet.END}\n"]:
        with pytest.raises(ValueError, match="markers"):
            datasheet.insert(document, "table")


def test_a_row_with_a_field_too_many_fails(rows, tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((CASE / "values.csv").read_text().replace("read_access,ss,3.5927", "read_access,ss,3,5927", 1))
    with pytest.raises(ValueError, match="fields expected"):
        datasheet.read_values(values, rows.values())
