#------------------------------------------------------------------------------
# test_sweep.py  the sweep bench run in parts: decks, error lines, figures
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

import figures                                    # noqa: E402
import sweep                                      # noqa: E402
from measure import MeasureError                  # noqa: E402
import stim                                       # noqa: E402
from stim import schedule, sweep_parts            # noqa: E402

VDD = 3.3
LSB = VDD / 256


def test_parts_cover_every_code_both_ways():
    for direction in ("up", "down"):
        parts = sweep_parts(direction)
        codes = {c for first, last in parts for c in range(min(first, last), max(first, last) + 1)}
        assert codes == set(range(256))
        for (_, end), (start, _) in zip(parts, parts[1:]):
            assert end == start
    assert sweep_parts("up")[0][0] == 0 and sweep_parts("down")[0][0] == 255


def test_part_ends_outside_the_handover_band():
    # handover at codes 115 (down) and 139 (up) at tt; a part must not start inside
    for direction in ("up", "down"):
        for first, _ in sweep_parts(direction):
            assert not 110 <= first <= 150


def test_deck_includes_its_part_and_runs_past_the_last_sample():
    text = sweep.deck("down", 2, "/h/header.spice", "/h/cells.spice")
    assert "stim_sweep_down_2.spice" in text and ".include /h/cells.spice" in text
    # the leaves come from signoff's netlist, the top level that joins them from the project
    assert text.index(".include /h/cells.spice") < text.index("netlist/robrail.spice")
    stop = float(next(line for line in text.splitlines() if line.startswith("tran")).split()[2])
    assert stop > max(m[0] for m in schedule("sweep_down_2").samples)


def test_sweep_samples_one_period_apart_after_trk_has_fallen():
    for direction in ("up", "down"):
        for part in range(1, len(sweep_parts(direction)) + 1):
            tester = schedule(f"sweep_{direction}_{part}")
            marks = np.array([m[0] for m in tester.samples])
            assert np.allclose(np.diff(marks), stim.SWEEP_PERIOD)
            history = tester.levels["TCK"]
            rises = [t for (t, v), (_, before) in zip(history[1:], history[:-1])
                     if v == 1 and before == 0]
            steps = rises[1:]            # the first rise presets the counter
            assert np.allclose(np.array(steps) - marks[:-1], stim.SETTLE)
            # each sample lies at least 100 ns after the previous update's TRK fall
            assert stim.SWEEP_PERIOD - stim.SETTLE >= stim.TRK_FALL + 100e-9
            assert tester.stop > marks[-1]


def test_error_lines_are_found(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: fine\ndoAnalyses: TRAN:  Timestep too small; time = 3e-05\n"
                   "Error: incomplete or empty netlist\n")
    assert len(sweep.failures(log)) == 2
    log.write_text("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 10\n")
    assert sweep.failures(log) == []


def write_part(folder, direction, part, error_at=None, error=0.0, first_error=0.0, dip=0.0):
    """An ideal DAC waveform at the part's sample marks, as wrdata writes it.

    first_error moves the part's first conversion, from power-on; dip puts a
    dip of that many LSB below both levels into the part's first update.
    """
    name = f"sweep_{direction}_{part}"
    marks = schedule(name).samples
    rows = []
    for index, (time, code, label) in enumerate(marks):
        level = code * LSB + (error * LSB if code == error_at else 0.0)
        level += first_error * LSB if index == 0 else 0.0
        rows.append((time - 5e-9, level))
        rows.append((time + 5e-9, level))
        if index == 0 and dip:
            rows.append((time + 100e-9, min(level, level + LSB * (1 if direction == "up" else -1))
                         - dip * LSB))
    first = rows[0][1]
    rows.insert(0, (0.0, first))
    rows.sort()
    work = folder / f"part{part}"
    work.mkdir(parents=True, exist_ok=True)
    seln = lambda level: VDD if level > 127 * LSB else 0.0
    (work / f"{name}.txt").write_text(
        " time v(out) v(xdut.seln)\n"
        + "".join(f"{t:.9e} {v:.9e} {seln(v):.9e}\n" for t, v in rows))


def test_sweep_figures_known_answer(tmp_path):
    for part in range(1, 6):
        write_part(tmp_path, "up", part, error_at=200, error=0.3)
    result = figures.sweep(tmp_path, VDD, "up")
    assert result["dnl_max_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert result["dnl_min_lsb"] == pytest.approx(-0.3, abs=1e-6)
    assert result["shared_code_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert result["handovers"] == 1 and result["handover0_code"] == 128
    assert result["excursion_peak_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_sweep_figures_missing_part_fails(tmp_path):
    for part in (1, 2, 4, 5):
        write_part(tmp_path, "down", part)
    with pytest.raises(MeasureError):
        figures.sweep(tmp_path, VDD, "down")


def test_sweep_figures_show_a_power_on_conversion_that_reads_off(tmp_path):
    # the first conversion of each part comes from power-on: its error shows
    # in the shared code and in the part's first step, none is dropped
    for part in range(1, 6):
        write_part(tmp_path, "up", part, first_error=0.3 if part == 3 else 0.0)
    result = figures.sweep(tmp_path, VDD, "up")
    assert result["shared_code_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert result["dnl_lsb"] == pytest.approx(-0.3, abs=1e-6)
    assert not any(m[2] for m in schedule("sweep_up_2").samples)


def test_sweep_figures_find_an_update_dip(tmp_path):
    for part in range(1, 6):
        write_part(tmp_path, "up", part, dip=1.5 if part == 4 else 0.0)
    result = figures.sweep(tmp_path, VDD, "up")
    assert result["excursion_peak_lsb"] == pytest.approx(1.5, rel=1e-3)
