#!/usr/bin/env python3
#------------------------------------------------------------------------------
# sweep.py  every-code sweep through the test mode, run in parts
#------------------------------------------------------------------------------
"""python3 benches/sweep.py up|down

A sign-off command bench (cell robrail).  The tester presets the step counter
and steps it with TCK at 0.7 us a code (SWEEP_PERIOD), automatic handover, from
code 0 up to 255 (or 255 down to 0).  One ngspice process of the whole macro
with its sequencer takes over an hour of CPU for 256 codes, so the sweep runs as parts of about 50
codes (benches/stim.py, SWEEP_ENDS), one single-threaded ngspice process each,
all at once.  Each part starts as a single sweep deck would: reset, preset and
LOAD of its first code, test mode on.  Neighbouring parts share one code, so
every step of the sweep lies inside one part, and the shared code, converted
once from power-on and once from its neighbour, shows whether a part's start
moves its levels (shared_code_lsb).  Part ends lie outside the handover band.

OUT is sampled 10 ns before each step; DNL of every step in LSB = VDD/256,
and OUT's excursion beyond its old and new levels in every update
(benches/post/figures.py).  Exits non-zero when a part's ngspice fails,
reports an error, or leaves no waveform.

Each part's deck is written to $SIGNOFF_DIR/partN/run.sp; to rerun one by
hand: cd there and run ngspice -b run.sp with SPICE_USERINIT_DIR as signoff
set it.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

from measure import MeasureError, report          # noqa: E402
from stim import SWEEP_PERIOD, schedule, sweep_parts  # noqa: E402
import figures                                    # noqa: E402
import plots                                      # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ERROR = re.compile(r"^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted")


def kit_cell(name):
    """One subcircuit of the kit's standard-cell netlist, as text."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    text = path.read_text()
    found = re.search(rf"^\.subckt {name}\b.*?^\.ends.*?$", text, re.M | re.S | re.I)
    if not found:
        raise MeasureError(f"{path}: no subcircuit {name}")
    return found.group(0) + "\n"


def deck(direction, part, header, netlist):
    """The plain ngspice deck of one part."""
    first, last = sweep_parts(direction)[part - 1]
    name = f"sweep_{direction}_{part}"
    stop = schedule(name).stop
    return "\n".join([
        f"* robrail {name}: test mode steps codes {first} to {last} "
        f"at {SWEEP_PERIOD * 1e6:g} us a code",
        "*" + "-" * 78,
        "* Written by benches/sweep.py (part of the sweep bench); edit the script.",
        "*" + "-" * 78,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/netlist/robrail.spice",
        ".include sg13g2_buf_1.spice",
        f".include {ROOT}/benches/include/logic.spice",
        f".include {ROOT}/build/stimuli/stim_{name}.spice",
        f".include {ROOT}/benches/include/macro.spice",
        '.model seq d_cosim simulation="ivlng" sim_args=["./cosim.vvp"]',
        "",
        ".control",
        "set num_threads=1",
        "set xtrtol=2",
        "set wr_vecnames",
        "set wr_singlescale",
        "save v(out) v(xdut.seln)",
        f"tran 5n {stop:.6g}",
        f"wrdata {name}.txt v(out) v(xdut.seln)",
        ".endc",
        ".end",
        ""])


def failures(log):
    """Error lines of an ngspice log."""
    return [line.strip() for line in log.read_text(errors="replace").splitlines()
            if ERROR.search(line)]


def main(argv):
    if len(argv) != 2 or argv[1] not in ("up", "down"):
        print("usage: sweep.py up|down", file=sys.stderr)
        return 2
    direction = argv[1]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"sweep.py: signoff environment incomplete: {error}", file=sys.stderr)
        return 1
    cosim = ROOT / "build" / "rtl" / "robrail_cosim.vvp"
    if not cosim.exists():
        print(f"sweep.py: {cosim} missing (make rtl)", file=sys.stderr)
        return 1

    runs = []
    buffer = kit_cell("sg13g2_buf_1")
    for part in range(1, len(sweep_parts(direction)) + 1):
        work = folder / f"part{part}"
        work.mkdir(parents=True, exist_ok=True)
        (work / "run.sp").write_text(deck(direction, part, header, netlist))
        (work / "sg13g2_buf_1.spice").write_text(buffer)
        link = work / "cosim.vvp"
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(cosim)
        log = open(work / "run.log", "w")
        runs.append((part, work, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work,
                                                  stdout=log, stderr=subprocess.STDOUT)))

    failed = False
    for part, work, process in runs:
        # wait4 gives the child's own CPU time, for the run-time table
        _, status, usage = os.wait4(process.pid, 0)
        code = os.waitstatus_to_exitcode(status)
        process.returncode = code
        errors = failures(work / "run.log")
        print(f"sweep.py: part {part} ngspice exit {code}, "
              f"{usage.ru_utime + usage.ru_stime:.0f} s CPU", file=sys.stderr)
        if code != 0 or errors:
            failed = True
            print(f"sweep.py: part {part} failed: "
                  f"{'; '.join(errors[:3]) or 'no error line'}", file=sys.stderr)
    if failed:
        return 1
    try:
        report(figures.sweep(folder, vdd, direction))
        plots.sweep(folder, vdd, direction)
    except MeasureError as error:
        print(f"sweep.py {direction}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
