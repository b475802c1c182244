#!/usr/bin/env python3
#------------------------------------------------------------------------------
# plots.py  datasheet curves from the macro benches' waveforms
#------------------------------------------------------------------------------
"""python3 benches/post/plots.py BENCH [FOLDER VDD]

Writes FOLDER/BENCH.png from the waveform that the bench wrote there.  The
post scripts call it after each run (FOLDER and VDD from the signoff
environment); `make plots` calls it on the last sign-off run's folders.
"""
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from measure import MeasureError, edges, inl_endpoint, joined_sweep, read_wrdata, sample
from stim import schedule, sweep_parts

SIZE = (6.4, 3.6)
DPI = 90


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def sweep_levels(folder, vdd, direction):
    """Codes, levels and selection of an every-code sweep, parts joined."""
    parts, selections = [], []
    for part in range(1, len(sweep_parts(direction)) + 1):
        name = f"sweep_{direction}_{part}"
        time, wave = read_wrdata(folder / f"part{part}" / f"{name}.txt", ["out", "xdut.seln"])
        at = np.array([m[0] for m in schedule(name).samples])
        codes = np.array([m[1] for m in schedule(name).samples])
        parts.append((codes, sample(time, wave["out"], at)))
        selections.append(sample(time, wave["xdut.seln"], at) > vdd / 2)
    steps, _ = joined_sweep(parts, vdd / 256)
    codes = np.concatenate([c if i == 0 else c[1:] for i, (c, _) in enumerate(parts)])
    levels = np.concatenate([v if i == 0 else v[1:] for i, (_, v) in enumerate(parts)])
    selection = np.concatenate([s if i == 0 else s[1:] for i, s in enumerate(selections)])
    return codes, levels, steps, selection


def sweep(folder, vdd, direction):
    codes, levels, steps, selection = sweep_levels(folder, vdd, direction)
    lsb = vdd / 256
    order = np.argsort(codes)
    inl = inl_endpoint(list(codes), levels, lsb, 8, 248)
    # each step is drawn at the code that it arrives at
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    upper.step(codes[1:], steps, where="mid", color="C0", lw=0.8)
    upper.axhline(0.5, color="grey", ls=":", lw=0.8)
    upper.axhline(-0.5, color="grey", ls=":", lw=0.8)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"every code stepped {direction}, test mode, 0.7 us a code")
    lower.plot(codes[order], inl[order], color="C1", lw=0.8)
    ampn = selection[order]
    lower.fill_between(codes[order], inl.min() - 0.1, inl.max() + 0.1, where=ampn,
                       color="C2", alpha=0.12, step="mid", label="ampn drives")
    lower.set_ylabel("INL (LSB)\nline through 8 and 248")
    lower.set_xlabel("code")
    lower.set_xlim(0, 255)
    lower.legend(loc="lower left", fontsize=8)
    for axis in (upper, lower):
        axis.grid(True, lw=0.3)
    return save(figure, folder / f"sweep_{direction}.png")


def step(folder, vdd):
    time, wave = read_wrdata(folder / "step.txt", ["out"])
    rows = schedule("step").samples
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, index, name in ((axes[0], 0, "code 0 to 255"), (axes[1], 2, "code 255 to 0")):
        start, _, _ = rows[index]
        settled_at, code, _ = rows[index + 1]
        window = (time >= start - 0.1e-6) & (time <= settled_at)
        axis.plot((time[window] - start) * 1e6, wave["out"][window], lw=0.9)
        target = code * vdd / 256
        axis.axhspan(target - vdd / 512, target + vdd / 512, color="C2", alpha=0.3,
                     label="code/256 of VDD +- 0.5 LSB")
        axis.axvline(1.0, color="grey", ls=":", lw=0.8)
        axis.set_title(name)
        axis.set_xlabel("time from LOAD (us)")
        axis.grid(True, lw=0.3)
    axes[0].set_ylabel("OUT (V)")
    axes[0].legend(loc="center right", fontsize=7)
    return save(figure, folder / "step.png")


def wake(folder, vdd):
    time, wave = read_wrdata(folder / "wake.txt", ["out", "xdut.pd"])
    rows = schedule("wake").samples
    first = next(i for i, m in enumerate(rows) if m[2] == "wake" and m[1] == 128)
    start, settled = rows[first][0], rows[first + 1][0]
    window = (time >= start - 0.2e-6) & (time <= settled)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot((time[window] - start) * 1e6, wave["out"][window], lw=0.9, label="OUT")
    axis.plot((time[window] - start) * 1e6, wave["xdut.pd"][window], lw=0.7, ls="--",
              label="PD (3.3 V domain)")
    target = 128 * vdd / 256
    axis.axhspan(target - vdd / 512, target + vdd / 512, color="C2", alpha=0.3,
                 label="128/256 of VDD +- 0.5 LSB")
    axis.axvline(1.0, color="grey", ls=":", lw=0.8)
    axis.set_xlabel("time from EN rising (us)")
    axis.set_ylabel("V")
    axis.set_title("wake to mid-scale")
    axis.legend(loc="center right", fontsize=7)
    axis.grid(True, lw=0.3)
    return save(figure, folder / "wake.png")


def handover(folder, vdd):
    time, wave = read_wrdata(folder / "handover.txt", ["out", "xdut.seln"])
    lsb = vdd / 256
    rows = schedule("handover").samples
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for axis, direction in zip(axes, ("up", "down")):
        marks = [m for m in rows if m[2] == direction]
        at = np.array([m[0] for m in marks])
        codes = np.array([m[1] for m in marks])
        window = (time >= at[0] - 1e-6) & (time <= at[-1])
        t = time[window]
        axis.plot((t - at[0]) * 1e6, wave["out"][window] / lsb, lw=0.8, label="OUT")
        axis.plot((at - at[0]) * 1e6, codes, "k.", ms=4, label="code, at its sample")
        selected = wave["xdut.seln"][window] > vdd / 2
        low, high = min(codes) - 3, max(codes) + 3
        axis.fill_between((t - at[0]) * 1e6, low, high, where=selected, color="C2", alpha=0.12,
                          label="ampn drives")
        flips = edges(time, wave["xdut.seln"], vdd / 2, direction == "up")
        flips = flips[(flips > at[0] - 1e-6) & (flips < at[-1])]
        if flips.size == 0:
            raise MeasureError(f"handover {direction}: no change of follower in the window")
        axis.set_ylim(low, high)
        axis.set_title(f"codes {codes[0]} to {codes[-1]}")
        axis.set_xlabel("time (us)")
        axis.grid(True, lw=0.3)
    axes[0].set_ylabel("OUT (LSB of VDD/256)")
    axes[0].legend(loc="upper left", fontsize=7)
    return save(figure, folder / "handover.png")


def model_inl(folder, codes, model, macro):
    """The model's INL against the transistors' at the major deck's codes."""
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(codes, macro, "o-", ms=4, lw=0.9, label="transistors (macro)")
    axis.plot(codes, model, "s--", ms=4, lw=0.9, label="model")
    axis.set_xlabel("code")
    axis.set_ylabel("INL (LSB), line through 8 and 248")
    axis.set_title(f"largest difference {np.max(np.abs(np.asarray(model) - macro)):.3f} LSB")
    axis.legend(fontsize=8)
    axis.grid(True, lw=0.3)
    return save(figure, folder / "model_inl.png")


def read_model_levels(folder):
    path = folder / "model_levels.txt"
    if not path.exists():
        raise MeasureError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}")
    if table.shape[1] != 4 or not np.array_equal(table[:, 0], np.arange(256)):
        raise MeasureError(f"{path}: expected codes 0 to 255 with OUT, T and the driver")
    return table[:, 1], table[:, 3].astype(bool)


def model_dnl(model_folder, vdd, sweep_folder):
    """The model's DNL of every step up against the transistors' (sweep_up)."""
    out, on_ampn = read_model_levels(model_folder)
    lsb = vdd / 256
    model_steps = np.diff(out) / lsb - 1.0
    codes, levels, steps, _ = sweep_levels(sweep_folder, vdd, "up")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.step(codes[1:], steps, where="mid", lw=0.8, label="transistors (sweep up)")
    axis.step(np.arange(1, 256), model_steps, where="mid", lw=0.8, ls="--", label="model")
    handover = np.nonzero(np.diff(on_ampn.astype(int)))[0]
    for code in handover + 1:
        axis.axvline(code, color="grey", ls=":", lw=0.8)
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    axis.set_xlim(0, 255)
    axis.set_title("every step up; dotted: the model's handover")
    axis.legend(fontsize=8)
    axis.grid(True, lw=0.3)
    return save(figure, model_folder / "model_dnl.png")


PLOTS = {"sweep_up": lambda f, v: sweep(f, v, "up"),
         "sweep_down": lambda f, v: sweep(f, v, "down"),
         "step": step, "wake": wake, "handover": handover}


def main(argv):
    import os
    if len(argv) == 5 and argv[1] == "model_dnl":
        try:
            print(f"plots.py: {model_dnl(Path(argv[2]), float(argv[3]), Path(argv[4]))}",
                  file=sys.stderr)
        except (MeasureError, ValueError, OSError) as error:
            print(f"plots.py model_dnl: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) not in (2, 4) or argv[1] not in PLOTS:
        print(f"usage: plots.py {{{'|'.join(PLOTS)}}} [FOLDER VDD]\n"
              "       plots.py model_dnl MODEL_FOLDER VDD SWEEP_FOLDER", file=sys.stderr)
        return 2
    try:
        if len(argv) == 4:
            folder, vdd = Path(argv[2]), float(argv[3])
        else:
            folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
        print(f"plots.py: {PLOTS[argv[1]](folder, vdd)}", file=sys.stderr)
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"plots.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
