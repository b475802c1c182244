"""Short tests of the README table generator (tools/results_table.py)."""
import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "results_table", Path(__file__).resolve().parent.parent / "tools/results_table.py")
rt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rt)

HEAD = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    p = tmp_path / "values.csv"
    p.write_text(text)
    return p


def test_values_land_in_their_corner_columns(tmp_path):
    p = write(tmp_path, HEAD + "a,ss_cold,-0.25,LSB,schematic\na,tt,0.5,LSB,extracted\n")
    values = rt.read_values(p)
    line = rt.table([{"name": "a", "min": -1.0, "max": 1.0, "unit": "LSB"}], values, set()).splitlines()[2]
    assert line == "| a | LSB | +-1 | 0.5 | -0.25 |  | extracted, schematic |  |"


def test_limits_and_open_rows():
    assert rt.limit_text({"max": 2.0}) == "<= 2"
    assert rt.limit_text({"min": 0.9, "max": 1.1}) == ">= 0.9, <= 1.1"
    line = rt.table([{"name": "b", "max": 1.0, "unit": "us"}], {}, {"b"}).splitlines()[2]
    assert line.endswith("| no figure | listed |")


def test_pending_keys(tmp_path):
    p = tmp_path / "pending"
    p.write_text("# comment robrail:spec:x\nrobrail:spec:midscale_error  best -2\nlayout_array  not drawn\n")
    assert rt.pending_rows(p) == {"midscale_error"}


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(ValueError):
        rt.read_values(write(tmp_path, HEAD + "a,tt,abc,LSB,schematic\n"))
    with pytest.raises(ValueError):
        rt.read_values(write(tmp_path, "row,value\na,1\n"))
    with pytest.raises(ValueError):
        rt.read_values(write(tmp_path, HEAD))
    with pytest.raises(FileNotFoundError):
        rt.read_values(tmp_path / "absent.csv")
