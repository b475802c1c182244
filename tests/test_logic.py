#------------------------------------------------------------------------------
# test_logic.py  the logic bench: summary parser, runs with known answers
#------------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic                                      # noqa: E402
from logic import LogicError, parse_summary       # noqa: E402

CASES = ROOT / "tests" / "cases"
SEQ = ROOT / "rtl" / "robrail_seq.sv"
FAULT = ROOT / "tests" / "faults" / "sleep_no_async_set.patch"
LOGIC = ("logic summary", "failures", "checks")
RESET = ("reset summary", "unknowns", "samples")

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no iverilog")


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- parser

def test_good_summary():
    assert parse_summary(case("logic_good.txt"), *LOGIC) == (0, 715295)


def test_count_of_failures():
    assert parse_summary(case("logic_failures.txt"), *LOGIC) == (3, 700)


def test_reset_summary():
    assert parse_summary(case("logic_reset.txt"), *RESET) == (8, 1328)


def test_missing_summary_fails():
    with pytest.raises(LogicError, match="no 'logic summary' line"):
        parse_summary(case("logic_missing.txt"), *LOGIC)


def test_garbled_summary_fails():
    with pytest.raises(LogicError, match="garbled"):
        parse_summary(case("logic_garbled.txt"), *LOGIC)


def test_two_summaries_fail():
    with pytest.raises(LogicError, match="2 'logic summary' lines"):
        parse_summary(case("logic_two.txt"), *LOGIC)


def test_nothing_checked_fails():
    with pytest.raises(LogicError, match="nothing checked"):
        parse_summary(case("logic_nothing.txt"), *LOGIC)


def test_other_tag_is_missing():
    # a reset log read as a bench log, and the other way round
    with pytest.raises(LogicError):
        parse_summary(case("logic_reset.txt"), *LOGIC)
    with pytest.raises(LogicError):
        parse_summary(case("logic_good.txt"), *RESET)


# ---------------------------------------------------------------- runs

def figures(text):
    return {line.split(" = ")[0]: int(line.split(" = ")[1])
            for line in text.splitlines() if " = " in line}


@needs_icarus
def test_clean_sequencer_passes(tmp_path, capsys):
    assert logic.main(["--out", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out) == {"failures": 0, "reset_unknowns": 0}


@needs_icarus
def test_planted_fault_fails_the_bench(tmp_path, capsys):
    faulty = tmp_path / "robrail_seq.sv"
    subprocess.run(["patch", "-s", "-o", str(faulty), str(SEQ), str(FAULT)], check=True)
    assert logic.main(["bench", "--dut", str(faulty), "--out", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["failures"] > 100


@needs_icarus
def test_code_without_reset_is_eight_unknown_bits(tmp_path, capsys):
    text = SEQ.read_text()
    line = "        if (!reset_n)          code <= 8'd0;\n        else if"
    assert line in text
    faulty = tmp_path / "robrail_seq.sv"
    faulty.write_text(text.replace(line, "        if (1'b0) ;\n        else if"))
    assert logic.main(["reset", "--dut", str(faulty), "--out", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out) == {"reset_unknowns": 8}


@needs_icarus
def test_design_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "robrail_seq.sv"
    broken.write_text("module robrail_seq (input clk); endmodule\n")
    with pytest.raises(LogicError, match="iverilog exit"):
        logic.main(["bench", "--dut", str(broken), "--out", str(tmp_path)])


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(LogicError, match="no file"):
        logic.main(["bench", "--dut", str(tmp_path / "none.v"), "--out", str(tmp_path)])


def test_tool_that_exits_non_zero_fails(tmp_path):
    with pytest.raises(LogicError, match="false exit 1"):
        logic.run(["false"], tmp_path / "false.log")
