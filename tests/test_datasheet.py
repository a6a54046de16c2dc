import pytest

from tinshade import datasheet

CASES = datasheet.ROOT / "tests" / "cases"
ROWS = {row["name"]: row for row in datasheet.rows()}


def summary(name, path):
    return datasheet.summary(ROWS[name], datasheet.read_values(path)[name])


def test_max_row_gives_least_typical_worst_and_greatest():
    least, typ, greatest, source = summary("dc_all", CASES / "datasheet_values.csv")
    assert (least, typ, greatest) == (0.1, 0.3, 0.5)
    assert source == "transistors, fe_core extracted, other cells schematic"


def test_min_row_takes_the_lower_value_in_either_order():
    for name in ("datasheet_values.csv", "datasheet_values_reversed.csv"):
        least, _, greatest, _ = summary("settle", CASES / name)
        assert (least, greatest) == (19.0, 25.0)
    assert summary("dc_all", CASES / "datasheet_values_reversed.csv")[1] == 0.3


def test_typical_is_the_tt_value():
    least, typ, greatest, source = summary("fe_offset", CASES / "datasheet_values.csv")
    assert (least, typ, greatest, source) == (1.6, 1.6, 1.9, "transistors, schematic")


def test_model_rows_say_model():
    entries = [("tt", 75.0, "dB", "schematic")]
    assert datasheet.summary(ROWS["sndr"], entries)[3].startswith("model")
    assert datasheet.summary(ROWS["agree"], entries)[3] == "model against transistors"
    assert datasheet.summary(ROWS["flow_slack_slow"], entries)[3] == "routed logic (OpenROAD)"


def test_a_row_whose_bench_is_missing_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source_of({"name": "x", "figure": "nobench.figure"})


def test_table_lists_every_row_and_marks_those_not_run():
    text = datasheet.table(datasheet.CONFIG, datasheet.read_values(CASES / "datasheet_values.csv"), "run X")
    assert text.count("   * - ") == len(ROWS) + 1
    assert "not measured in this run" in text
    assert "run X" in text


def test_garbled_value_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        datasheet.read_values(tmp_path / "values.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(empty)


def test_dc_sweep_reads_each_run_in_input_order():
    points = datasheet.dc_sweep(CASES / "dc_sweep")
    assert points == [(-1.0, -0.9976, 0.2), (0.5, 0.5012, 0.1)]


def test_dc_sweep_fails_on_a_garbled_or_empty_folder(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.dc_sweep(CASES / "dc_sweep_garbled")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.dc_sweep(tmp_path)


def test_sweep_columns_read_in_order():
    level, value = datasheet.read_columns(CASES / "datasheet_sweep.csv", ("level_dbfs", "sndr_db"))
    assert level == [-80.0, -6.0] and value == [3.5, 76.6]


def test_sweep_with_other_columns_or_a_bad_number_fails():
    for name in ("datasheet_sweep_columns.csv", "datasheet_sweep_nan.csv"):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.read_columns(CASES / name, ("level_dbfs", "sndr_db"))


def test_a_deck_with_a_missing_include_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.mentions_drawn(CASES / "datasheet_deck_missing_include.sp")
    assert datasheet.mentions_drawn(datasheet.ROOT / "benches" / "dc_common_mode.sp")
    assert not datasheet.mentions_drawn(datasheet.ROOT / "benches" / "fecomp.sp")
