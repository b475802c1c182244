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


def test_sources_of_decks_and_commands(tmp_path):
    (tmp_path / "macro.sp").write_text("* m\n.include netlist/robrail.spice\n")
    (tmp_path / "block.sp").write_text("* b\n.include ../cells/ampn.spice\n")
    (tmp_path / "benches/include").mkdir(parents=True)
    (tmp_path / "benches/include/up.spice").write_text(".include netlist/robrail.spice\n")
    (tmp_path / "nested.sp").write_text("* n\n.include benches/include/up.spice\n")
    config = tmp_path / "c.toml"
    config.write_text('[[bench]]\nname = "m"\ndeck = "macro.sp"\n'
                      '[[bench]]\nname = "b"\ndeck = "block.sp"\n'
                      '[[bench]]\nname = "n"\ndeck = "nested.sp"\n'
                      '[[bench]]\nname = "logic"\ncommand = "x"\n')
    assert rt.sources(config, tmp_path) == {"m": rt.MACRO, "b": "schematic", "n": rt.MACRO,
                                            "logic": "RTL in Icarus"}
    config.write_text('[[bench]]\nname = "other"\ncommand = "x"\n')
    with pytest.raises(ValueError, match="no source"):
        rt.sources(config, tmp_path)


def test_datasheet_row_names_its_source():
    specs = [{"name": "a", "figure": "m.x", "max": 0.5, "min": -0.5, "unit": "LSB"},
             {"name": "s", "figure": "m.y", "max": 0.25, "unit": "LSB", "stretch": True}]
    values = {"a": {"tt": (0.1, "schematic"), "ff_hot": (-0.3, "schematic")}}
    lines = rt.datasheet_table(specs, values, {"s"}, {"m": rt.MACRO}).splitlines()
    assert lines[2] == f"| a | +-0.5 LSB | 0.1 |  | -0.3 | {rt.MACRO} |  |"
    assert lines[3] == "| s | <= 0.25 LSB (stretch) |  |  |  | no figure | listed |"
    with pytest.raises(ValueError, match="not in the configuration"):
        rt.datasheet_table(specs, values, set(), {})


def test_model_tables_from_printed_figures(tmp_path):
    for n, corner in enumerate(rt.CORNERS):
        folder = tmp_path / "model" / corner
        folder.mkdir(parents=True)
        lines = ["model.py: macro ngspice exit 0, 1.0 s CPU"]
        for code in rt.MODEL_CODES:
            lines += [f"model_inl_{code}_lsb = {0.01 * n}", f"macro_inl_{code}_lsb = {-0.02 * n}"]
        for name in ("inl_diff_lsb", "dnl_lsb", "array_dnl_lsb", "array_dnl_samples",
                     "handover_code_up", "vl_v", "vh_v", "c_pt_ff", "c_px_ff", "ktc_estimate_uv"):
            lines.append(f"{name} = {n + 1}")
        (folder / "command.log").write_text("\n".join(lines) + "\n")
    inl, other = rt.model_tables(tmp_path)
    assert inl.splitlines()[2] == "| 8 | 0.000 | -0.000 | 0.010 | -0.020 | 0.020 | -0.040 |"
    assert "| Largest INL difference (LSB) | 1.000 | 2.000 | 3.000 |" in other
    (tmp_path / "model" / "ff_hot" / "command.log").write_text("inl_diff_lsb = x\n")
    with pytest.raises(ValueError):
        rt.model_tables(tmp_path)


def test_printed_figures_empty_fails(tmp_path):
    (tmp_path / "command.log").write_text("model.py: nothing printed\n")
    with pytest.raises(ValueError, match="no figures"):
        rt.printed_figures(tmp_path / "command.log")


def test_both_ends_print_the_larger_magnitude_in_either_order(tmp_path):
    where = '"tt, 3sigma of 50 samples"'
    spec = [{"name": "d", "min": -0.75, "max": 0.75, "unit": "LSB", "samples": 50,
             "statistic": "3sigma"}]
    for first, second in (("-0.61", "0.53"), ("0.53", "-0.61")):
        p = write(tmp_path, HEAD + f"d,{where},{first},LSB,schematic\nd,{where},{second},LSB,schematic\n")
        line = rt.table(spec, rt.read_values(p), set()).splitlines()[2]
        assert "| tt, 3sigma of 50 samples: -0.61 (other end 0.53) |  |  |" in line
    p = write(tmp_path, HEAD + f"d,{where},0.7,LSB,schematic\nd,{where},-0.2,LSB,schematic\n")
    assert rt.figure_text(rt.read_values(p)["d"]["tt, 3sigma of 50 samples"][0]) \
        == "0.7 (other end -0.2)"


def test_a_where_lands_in_the_column_of_its_corner():
    got = {"ff_hot, 3sigma of 9 samples": (0.4, "schematic"), "tt": (0.1, "schematic")}
    assert rt.corner_cells(got) == ["0.1", "", "ff_hot, 3sigma of 9 samples: 0.4"]
    assert rt.corner_cells({"every code": (2.0, "schematic")}) == ["every code: 2", "", ""]
