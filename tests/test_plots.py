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


def test_model_inl_plot_written(tmp_path):
    codes = list(range(8, 249, 16))
    out = plots.model_inl(tmp_path, codes, np.zeros(16), np.linspace(0, 0.1, 16))
    assert out.exists() and out.stat().st_size > 5000


def test_model_levels_missing_or_garbled_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        plots.read_model_levels(tmp_path)
    (tmp_path / "model_levels.txt").write_text("# code out_v t_v ampn\n0 0.0 0.0 0\n1 x 0.0 0\n")
    with pytest.raises(MeasureError):
        plots.read_model_levels(tmp_path)
    rows = "".join(f"{c} {c * VDD / 256:.6e} 0 0\n" for c in range(255))
    (tmp_path / "model_levels.txt").write_text(rows)
    with pytest.raises(MeasureError, match="codes 0 to 255"):
        plots.read_model_levels(tmp_path)


def test_model_levels_read_back(tmp_path):
    rows = "".join(f"{c} {c * VDD / 256:.7e} 0 {int(c >= 136)}\n" for c in range(256))
    (tmp_path / "model_levels.txt").write_text("# code out_v t_v ampn\n" + rows)
    out, on_ampn = plots.read_model_levels(tmp_path)
    assert out[128] == pytest.approx(VDD / 2) and on_ampn.sum() == 120
