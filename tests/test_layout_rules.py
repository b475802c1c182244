"""layout/rules.py on small layouts written from tests/cases/layout_*.txt."""
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402


def shapes(name):
    """(layer, x0, y0, x1, y1) of a case file, includes expanded, in file order."""
    found = []
    for line in (CASES / name).read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "include":
            found += shapes(words[1])
        else:
            found.append((words[0], *map(float, words[1:])))
    return found


def gds(name, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    for layer, x0, y0, x1, y1 in shapes(name):
        index = layout.layer(*rules.LAYERS[layer])
        top.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    path = folder / (Path(name).stem + ".gds")
    layout.write(str(path))
    return path


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path)],
                          capture_output=True, text=True)


def report(name, folder):
    lines, total = rules.check(gds(name, folder))
    return {line.split(":")[0]: line for line in lines}, total


def test_clean_case_passes(tmp_path):
    lines, total = report("layout_clean.txt", tmp_path)
    assert total == 0
    assert run(gds("layout_clean.txt", tmp_path)).returncode == 0
    assert "clean" in lines["M3.wide10"] and "clean" in lines["TM2.wide"]


@pytest.mark.parametrize("case, rule", [("layout_lu_far.txt", "LU.b"), ("layout_m2_near.txt", "M2.wide"),
                                        ("layout_m1_near.txt", "M1.wide"), ("layout_wide10.txt", "M3.wide10"),
                                        ("layout_tm2_near.txt", "TM2.wide")])
def test_known_violation_fails(tmp_path, case, rule):
    lines, total = report(case, tmp_path)
    assert total >= 1
    assert "clean" not in lines[rule] and "every" not in lines[rule]
    assert run(gds(case, tmp_path)).returncode == 1


def test_latchup_reports_the_distance(tmp_path):
    lines, _ = report("layout_lu_far.txt", tmp_path)
    assert "30.00 um" in lines["LU.b"] and "(0.000, 0.000)" in lines["LU.b"]


def test_wide10_does_not_flag_the_narrow_rule(tmp_path):
    lines, _ = report("layout_wide10.txt", tmp_path)
    assert "clean" in lines["M3.wide"]
    assert "smallest 0.500 um" in lines["M3.wide10"]


def test_short_run_is_clean(tmp_path):
    lines, total = report("layout_m2_short_run.txt", tmp_path)
    assert total == 0 and "clean" in lines["M2.wide"]


@pytest.mark.parametrize("first, second, rule, worst", [
    ("layout_two_a.txt", "layout_two_b.txt", "M4.wide", "smallest 0.200 um at (1.100, 2.500)"),
    ("layout_lu_two_a.txt", "layout_lu_two_b.txt", "LU.b", "40.00 um from one at (0.000, -40.000)")])
def test_worst_is_the_same_in_either_order(tmp_path, first, second, rule, worst):
    a, _ = report(first, tmp_path)
    b, _ = report(second, tmp_path)
    assert worst in a[rule]
    assert a[rule] == b[rule]


def test_missing_layer_fails(tmp_path):
    result = run(gds("layout_no_nwell.txt", tmp_path))
    assert result.returncode == 2 and "NWell" in result.stderr


def test_garbled_and_missing_files_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n" * 10)
    assert run(garbled).returncode == 2
    assert run(tmp_path / "absent.gds").returncode == 2
