#------------------------------------------------------------------------------
# test_plots.py  datasheet curves from synthetic waveforms
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

import plots                                      # noqa: E402
from measure import MeasureError                  # noqa: E402
from stim import schedule                         # noqa: E402

VDD = 3.3


def write(path, columns, rows):
    path.write_text(" time " + " ".join(columns) + "\n"
                    + "".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))


def handover_wave(path, flip_up=True):
    """OUT on each code from 200 ns before its mark; ampn from code 136 up, down to 112."""
    rows = [(0.0, 0.0, 0.0)]
    for time, code, label in schedule("handover").samples:
        ampn = (code >= 136) if label == "up" else (code >= 112)
        if not flip_up and label == "up":
            ampn = False
        level = code * VDD / 256
        rows += [(time - 200e-9, level, VDD * ampn), (time, level, VDD * ampn)]
    write(path, ["v(out)", "v(xdut.seln)"], rows)


def test_handover_plot_written(tmp_path):
    handover_wave(tmp_path / "handover.txt")
    out = plots.handover(tmp_path, VDD)
    assert out.exists() and out.stat().st_size > 5000


def test_handover_without_change_fails(tmp_path):
    handover_wave(tmp_path / "handover.txt", flip_up=False)
    with pytest.raises(MeasureError, match="no change of follower"):
        plots.handover(tmp_path, VDD)


def test_missing_waveform_fails(tmp_path):
    for plot in (plots.step, plots.wake, plots.handover):
        with pytest.raises(MeasureError, match="no such file"):
            plot(tmp_path, VDD)


def test_main_fails_on_missing_folder(tmp_path):
    assert plots.main(["plots.py", "step", str(tmp_path / "none"), "3.3"]) == 1
    assert plots.main(["plots.py", "nobench"]) == 2
