# ------------------------------------------------------------------------------
# test_characteristics.py: datasheet table of the sign-off figures
# ------------------------------------------------------------------------------

import pytest

from sitka import InputError, characteristics


def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},mV,schematic\n" for row, where, value in rows))
    return path


def test_spread_takes_typical_at_tt_in_either_order(tmp_path):
    for rows in ([("gain", "tt", 1.0), ("gain", "ss_hot", 0.9), ("gain", "ff_cold", 1.1)],
                 [("gain", "ff_cold", 1.1), ("gain", "ss_hot", 0.9), ("gain", "tt", 1.0)]):
        values = characteristics.read_values(write_values(tmp_path / "values.csv", rows))
        assert characteristics.spread(values["gain"]) == (0.9, 1.0, 1.1)


def test_unmeasured_rows_are_left_out(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nmodel_gain,,,mV/fC,schematic\n")
    assert characteristics.read_values(path) == {}


def test_table_marks_a_row_without_a_run(tmp_path):
    specs = [{"name": "gain", "min": 0.85, "max": 1.15, "unit": "mV/fC", "about": "Gain"}]
    text = characteristics.table(specs, {}, {"gain": [("tt", 1.0, "mV/fC")]})
    assert "not run" in text
    assert "0.85 to 1.15" in text


def test_garbled_value_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", [("gain", "tt", "one")])
    with pytest.raises(InputError, match="not a number"):
        characteristics.read_values(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(InputError, match="not found"):
        characteristics.read_values(tmp_path / "values.csv")
