#!/usr/bin/env python3
#------------------------------------------------------------------------------
# demo.py  whole DAC at tt on a short code sequence
#------------------------------------------------------------------------------
"""Runs the major bench (LOADs of codes 8, 24 ... 248) at tt through signoff,
prints its figures and writes build/demo/out.png."""
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
from measure import read_wrdata


def main():
    result = subprocess.run(["signoff", "sim", "signoff/robrail.toml", "major", "--corner", "tt"],
                            cwd=ROOT, text=True, capture_output=True)
    print(result.stdout, end="")
    if result.returncode != 0:
        print(result.stderr, end="", file=sys.stderr)
        return result.returncode
    waveform = ROOT / "build/signoff/robrail.sim.major/spec/major/tt/major.txt"
    time, wave = read_wrdata(waveform, ["out"])
    out = ROOT / "build" / "demo"
    out.mkdir(parents=True, exist_ok=True)
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(time * 1e6, wave["out"], linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUT (V)")
    axis.set_title("robrail at tt, codes 8, 24 ... 248 (extracted array)")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "out.png")
    print(f"wrote {out / 'out.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
