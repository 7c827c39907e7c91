import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "tools"))
import datasheet


def test_values_are_read_by_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\nota_pm,tt,58.6,deg,x\nota_pm,ss_cold,56.34,deg,x\n')
    assert datasheet.read_values(path) == {"ota_pm": [("tt", 58.6), ("ss_cold", 56.34)]}


def test_header_alone_is_no_rows_unless_allowed(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    assert datasheet.read_values(path, allow_empty=True) == {}
    with pytest.raises(SystemExit):
        datasheet.read_values(path)


@pytest.mark.parametrize("text", ["", "row,where\nota_pm,tt\n", "row,where,value\nota_pm,tt,5x\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(SystemExit):
        datasheet.read_values(path, allow_empty=True)


def test_missing_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.read_values(tmp_path / "absent.csv", allow_empty=True)
