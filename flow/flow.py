#!/usr/bin/env python3
#------------------------------------------------------------------------------
# flow.py  sequencer through the stock flow, timed and simulated
#------------------------------------------------------------------------------
"""The stock OpenROAD flow on rtl/robrail_seq.sv, then its figures.

Work folder: $SIGNOFF_DIR under signoff, else build/flow.  Steps: the flow
to 6_final; OpenSTA on the final database with its SPEF, one session for
each Liberty corner; detailed-route and antenna violations; the routed
netlist under the sequencer bench with each corner's SDF delays and the
glitch monitor.  Any failed step or unread report exits non-zero.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
FLOW_SRC  = ROOT / "flow"
SOURCES   = ["config.mk", "robrail_seq.sdc", "make_tracks.tcl", "fastroute.tcl"]
DESIGN    = "robrail_seq"
GATES     = "robrail_seq_gates"
RTL_TESTS = ROOT / "tests" / "rtl"
# the logic bench's two parts, each at every corner's delays
BENCHES   = {"seq": [RTL_TESTS / "tb_robrail_seq.sv"],
             "ref": [RTL_TESTS / "robrail_ref.sv", RTL_TESTS / "tb_robrail_ref.sv"]}
NUM_CORES = "2"

# Liberty of each corner; slow and fast are judged, typ adds its SDF
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ":  "sg13g2_stdcell_typ_1p20V_25C.lib",
}
JUDGED  = ("slow", "fast")
GATE_AT = ("typ", "slow", "fast")


class ReportError(Exception):
    """A report that is missing, empty or not in its expected form."""


# ---------------------------------------------------------------- parsers

def worst_slack(text, check, corner):
    """Worst slack in ns of one check ('setup' or 'hold') of sta.tcl's log."""
    kind = {"setup": "max", "hold": "min"}[check]
    pattern = rf"^---- {check} {re.escape(corner)}\n\s*worst slack {kind} (\S+)\s*$"
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ReportError(f"{check} slack at {corner}: {len(found)} report lines, expected 1")
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"{check} slack at {corner}: '{found[0]}' is not a number")
    if value != value or abs(value) == float("inf"):
        raise ReportError(f"{check} slack at {corner}: {found[0]} (no constrained path)")
    return value


def worst_of(slacks):
    """Corner and value of the smallest slack of a {corner: slack} map."""
    if not slacks:
        raise ReportError("no corner timed")
    corner = min(slacks, key=lambda name: slacks[name])
    return corner, slacks[corner]


def drc_violations(report, route_log):
    """Violations left by the detailed router: its report and its log agree."""
    listed = len(re.findall(r"^violation type:", report, re.M))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ReportError("detailed route: no final violation count in its log")
    final = int(counts[-1])
    if listed != final:
        raise ReportError(f"detailed route: {listed} violations listed, log says {final}")
    return final


def antenna_violations(text):
    """Nets and pins that break the antenna rule, from check_antennas."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if len(nets) != 1 or len(pins) != 1:
        raise ReportError(f"antenna check: {len(nets)} net and {len(pins)} pin counts, expected 1 each")
    return int(nets[0]), int(pins[0])


def bench_result(text):
    """Passed and failed checks of the sequencer bench, and the glitch monitor."""
    summary = re.findall(r"^logic summary: failures = (\d+) checks = (\d+)$", text, re.M)
    if len(summary) != 1:
        raise ReportError(f"bench: {len(summary)} summary lines, expected 1")
    glitches = re.findall(r"^glitch_monitor: (\d+) glitches$", text, re.M)
    changes = re.findall(r"^glitch_monitor: (\d+) changes, latest (\S+) ns after its edge$",
                         text, re.M)
    if len(glitches) != 1 or len(changes) != 1:
        raise ReportError("bench: glitch monitor summary missing")
    listed = len(re.findall(r"^GLITCH ", text, re.M))
    if listed != int(glitches[0]):
        raise ReportError(f"bench: {listed} glitches listed, monitor counts {glitches[0]}")
    if int(changes[0][0]) == 0:
        raise ReportError("bench: no output ever changed")
    if re.search(r"SDF ERROR|SDF WARNING", text):
        raise ReportError("bench: the SDF was not read cleanly")
    failed, checks = (int(n) for n in summary[0])
    if checks == 0 or failed > checks:
        raise ReportError(f"bench: {failed} failures in {checks} checks")
    return {"passed": checks - failed, "failed": failed, "glitches": int(glitches[0]),
            "changes": int(changes[0][0]), "latest_ns": float(changes[0][1])}


def drop_blocks(text, head):
    """Text without each parenthesised block that starts with head."""
    out, start = [], 0
    while True:
        begin = text.find(head, start)
        if begin < 0:
            out.append(text[start:])
            return "".join(out)
        out.append(text[start:begin])
        depth = 0
        for end in range(begin, len(text)):
            depth += {"(": 1, ")": -1}.get(text[end], 0)
            if depth == 0:
                break
        else:
            raise ReportError(f"SDF: unbalanced {head}")
        start = end + 1


def clear_arcs(text):
    """Reset-to-Q delay in ns of each flop, from sta.tcl's clear_arc reports."""
    parts = re.split(r"^---- clear_arc (\S+)\n", text, flags=re.M)
    arcs = {}
    for name, body in zip(parts[1::2], parts[2::2]):
        body = body.split("\n---- ", 1)[0]
        delays = re.findall(r"^Delay = (\S+)$", body, re.M)
        if len(delays) != 1:
            raise ReportError(f"clear arc of {name}: {len(delays)} delays, expected 1")
        try:
            arcs[name] = float(delays[0])
        except ValueError:
            raise ReportError(f"clear arc of {name}: '{delays[0]}' is not a number")
        if not arcs[name] > 0.0:
            raise ReportError(f"clear arc of {name}: {delays[0]} ns")
    if not arcs:
        raise ReportError("no clear arc reported")
    return arcs


ZERO_CLEAR = "(IOPATH RESET_B Q () (0.0000:0.0000:0.0000))"


def fill_clear_arcs(text, arcs):
    """Each flop's zero reset-to-Q IOPATH given its delay from arcs."""
    cells = text.split("\n (CELL\n")
    for i, cell in enumerate(cells):
        if ZERO_CLEAR not in cell:
            continue
        found = re.search(r"^\s*\(INSTANCE (\S+)\)", cell, re.M)
        name = re.sub(r"\\(.)", r"\1", found.group(1)) if found else None
        if name not in arcs:
            raise ReportError(f"SDF: no clear arc delay for {name}")
        d = f"{arcs[name]:.4f}"
        cells[i] = cell.replace(ZERO_CLEAR, f"(IOPATH RESET_B Q () ({d}:{d}:{d}))")
    return "\n (CELL\n".join(cells)


def sdf_for_icarus(text, arcs):
    """OpenSTA's SDF in the form Icarus reads, on the renamed netlist.

    Icarus parses no COND and runs no timing checks: conditional arcs fall
    back to their unconditional IOPATH, and TIMINGCHECK is dropped.  The
    header's min::max pairs get their typical value, and the clear arcs,
    written as zero, their delays from arcs."""
    top = f'(CELLTYPE "{DESIGN}")'
    if text.count(top) != 1 or "(IOPATH" not in text:
        raise ReportError("SDF: no top cell or no IOPATH")
    text = fill_clear_arcs(text.replace(top, f'(CELLTYPE "{GATES}")'), arcs)
    text = drop_blocks(text, "(COND ")
    text = drop_blocks(text, "(TIMINGCHECK")
    text = re.sub(r"^ \((VOLTAGE|TEMPERATURE) (-?[\d.]+)::(-?[\d.]+)\)",
                  r" (\1 \2:\2:\3)", text, flags=re.M)
    return re.sub(r'^ \(PROCESS "(-?[\d.]+)::(-?[\d.]+)"\)', r' (PROCESS "\1:\1:\2")',
                  text, flags=re.M)


# ---------------------------------------------------------------- steps

def run(cmd, log, cwd, env=None):
    """One tool run with its output in log; a non-zero exit stops the flow."""
    with open(log, "w") as out:
        code = subprocess.call(cmd, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if code != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise ReportError(f"{cmd[0]} exited {code}; log {log}")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text(errors="replace")


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (flow_home / "Makefile").is_file():
        raise ReportError(f"ORFS not found at {flow_home} (FLOW_HOME)")
    cells = pdk_root / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    lib_dir = flow_home / "platforms/ihp-sg13g2/lib"

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    src = work / "src"
    for stale in ("src", "logs", "objects", "reports", "results", "sta", "gate"):
        shutil.rmtree(work / stale, ignore_errors=True)
    src.mkdir(parents=True)
    for name in SOURCES:
        shutil.copy(FLOW_SRC / name, src / name)
    shutil.copy(ROOT / "rtl/robrail_seq.sv", src / "robrail_seq.sv")

    # flow
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={src / 'config.mk'}",
         f"WORK_HOME={work}", f"FLOW_DIR={src}", f"NUM_CORES={NUM_CORES}", "finish"],
        work / "flow.log", work)
    results = work / "results/ihp-sg13g2" / DESIGN / "base"
    reports = work / "reports/ihp-sg13g2" / DESIGN / "base"
    logs = work / "logs/ihp-sg13g2" / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.v"):
        read(results / name)

    # timing, one corner a session
    sta_dir = work / "sta"
    sta_dir.mkdir()
    setup, hold, sta_logs = {}, {}, {}
    for corner, lib in LIBERTY.items():
        env = dict(os.environ, STA_LIB=str(lib_dir / lib), STA_ODB=str(results / "6_final.odb"),
                   STA_SPEF=str(results / "6_final.spef"), STA_SDC=str(src / "robrail_seq.sdc"),
                   STA_CORNER=corner, STA_SDF=str(sta_dir / f"{corner}.sdf"),
                   STA_ANTENNA="1" if corner == "slow" else "0")
        log = sta_dir / f"{corner}.log"
        run(["openroad", "-no_init", "-exit", str(FLOW_SRC / "sta.tcl")], log, sta_dir, env)
        sta_logs[corner] = read(log)
        if corner in JUDGED:
            setup[corner] = worst_slack(sta_logs[corner], "setup", corner)
            hold[corner] = worst_slack(sta_logs[corner], "hold", corner)

    # routing
    drc = drc_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    antenna_nets, antenna_pins = antenna_violations(sta_logs["slow"])

    # gate level: the routed netlist under the sequencer bench
    gate = work / "gate"
    gate.mkdir()
    netlist = read(results / "6_final.v")
    if netlist.count(f"module {DESIGN} (") != 1:
        raise ReportError("routed netlist: top module not found")
    (gate / f"{GATES}.v").write_text(netlist.replace(f"module {DESIGN} (", f"module {GATES} ("))
    runs = {}
    for corner in GATE_AT:
        sdf = sdf_for_icarus(read(sta_dir / f"{corner}.sdf"), clear_arcs(sta_logs[corner]))
        (gate / f"{corner}.sdf").write_text(sdf)
        for bench, files in BENCHES.items():
            vvp = gate / f"{corner}_{bench}.vvp"
            run(["iverilog", "-g2012", "-gspecify", "-ginterconnect",
                 f'-DGATE_SDF="{corner}.sdf"', f"-DGATE_TOP=tb_robrail_{bench}",
                 "-o", str(vvp), f"{GATES}.v", str(FLOW_SRC / "gate_shell.sv"),
                 str(FLOW_SRC / "glitch_monitor.sv"), str(cells / "sg13g2_stdcell.v"),
                 str(cells / "sg13g2_udp.v"), *map(str, files)],
                gate / f"{corner}_{bench}.compile.log", gate)
            run(["vvp", "-n", str(vvp)], gate / f"{corner}_{bench}.log", gate)
            result = bench_result(read(gate / f"{corner}_{bench}.log"))
            if result["latest_ns"] <= 0.0:
                raise ReportError(f"gate level at {corner}: outputs change with no delay, "
                                  "SDF not applied")
            runs[corner, bench] = result

    # figures
    for corner in JUDGED:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {worst_of(setup)[1]:.4f}")
    print(f"hold_slack_ns = {worst_of(hold)[1]:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"antenna_pins = {antenna_pins}")
    print(f"route_violations = {drc + antenna_nets}")
    for (corner, bench), r in runs.items():
        print(f"gate_failures_{corner}_{bench} = {r['failed']}")
        print(f"gate_glitches_{corner}_{bench} = {r['glitches']}")
        print(f"gate_latest_{corner}_{bench}_ns = {r['latest_ns']:.4f}")
    print(f"gate_failures = {max(sum(runs[c, b]['failed'] for b in BENCHES) for c in GATE_AT)}")
    print(f"gate_glitches = {max(r['glitches'] for r in runs.values())}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReportError as error:
        sys.stderr.write(f"flow: {error}\n")
        sys.exit(1)
