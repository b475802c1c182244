"""The array core of cells/array.spice, drawn as build/layout/array.gds.

Reads every size from cells/array.spice and the place of every capacitor from
layout/array_placement.txt, and draws with the kit's PCells (cmim, nmosHV,
pmosHV) one at a time; wiring, taps and labels are drawn here.

  array     a grid of slots at pitch PITCH, a unit or C_a or C_term each,
            in a ring of dummies.  Top plates (TopMetal1) are joined by
            bridges between neighbours of one net.  Bottom plates (Metal5)
            drop to Metal4 bit tracks under the plates, which the plates
            shield from T; the tracks meet Metal3 spines under the outer
            dummy columns.  No bit line runs in a channel or under a bridge,
            and no VSS metal runs beside a top plate: each fF on T costs
            16 fF of C_term.  A Metal5 ring on VSS holds the outer dummies.
  drivers   below the array: the bit buses (Metal4), the PMOS row in one
            NWell with its tie, the VREF and VSS buses, the NMOS row with
            the reset switches in the middle (where no bit bus runs, so T
            and X drop to them without crossing a bottom-plate line), a
            substrate tie strip and the RST track.
Each driver slice has two columns of devices (pmos over nmos, one gate net a
column) and four Metal3 lines a column: gate, drain, two sources.

Run with $PYTHON_EXE (KLayout's Python module): python layout/array.py [out.gds]
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

SCHEMATIC = ROOT / "cells" / "array.spice"
PLACEMENT = ROOT / "layout" / "array_placement.txt"
OUT = ROOT / "build" / "layout" / "array.gds"

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
         "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
         "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
         "TopVia1": (125, 0), "TopMetal1": (126, 0)}
LABEL = 25                      # the label purpose of a metal
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
VIA_SIZE = {"Cont": 0.16, "Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
VIA_PITCH = {"Cont": 0.36, "Via1": 0.5, "Via2": 0.5, "Via3": 0.5, "Via4": 0.5, "TopVia1": 1.0}

# array grid, um
PLATE = 37.66                   # Metal5 of a unit: C_u's side and 0.6 um on each side (MIM.c)
CHANNEL = 6.0                   # between plates; round the outside, 1 um, a 4 um VSS ring strip, 1 um
PITCH = PLATE + CHANNEL
MESH = (1.0, 5.0)               # the ring strip's place across the channel (0.6 um beside wide Metal5)
SKIRT = 2.65                    # Metal5 of a plate on T or X beyond the PCell's, so that its top
                                # plate's fringe ends on its own bottom plate, not on the substrate;
SKIRT_DROP = 1.5                # 0.7 um between two skirts; less beside the T and X drops
BRIDGE = 3.0                    # TopMetal1 bridges between top plates
TRACK = 1.0                     # Metal4 bit tracks and Metal3 spines, at twice this pitch
VSS_TRACK = 24.0                # a Metal4 VSS track under a row with inner dummies, above its row's bottom
# driver area, um below the array's bottom plate edge (Y = 0)
P_BUS = -12.0                   # top edge of the first bit bus; four buses, MSB and LSB share them
NTAP = -23.0                    # bottom of the NWell tie
Y_PMOS = -29.0                  # bottom of the PMOS active
Y_NMOS = Y_PMOS - 15.0
VREF_BUS = (Y_PMOS - 4.0, Y_PMOS - 2.5)
VSS_BUS = (Y_PMOS - 6.5, Y_PMOS - 5.0)
PTAP = Y_NMOS - 3.0
RST_TRACK = (Y_NMOS - 6.0, Y_NMOS - 5.0)
GAP = 0.38                      # the PCells' finger pitch less l: a contact strip and its spaces
COLUMN = 4.25                   # the narrowest device column: four Metal3 lines at 1 um pitch


def um(value):
    """A SPICE size such as 36.46u in um."""
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value) * 1e6


def read_schematic(path=SCHEMATIC):
    """{instance: (nets, model, {parameter: value})} of the array's subcircuit."""
    devices = {}
    for line in path.read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        devices[words[0].lower()] = (plain[:-1], plain[-1], params)
    return devices


def read_placement(path=PLACEMENT):
    """The grid as rows of words, bottom row first."""
    rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len({len(row) for row in rows}) != 1:
        raise SystemExit(f"{path}: rows of different lengths")
    return rows[::-1]


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("array")
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYER.items()}
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        grid = lambda v: round(v * 200) * 5  # nm on the 5 nm grid  # noqa: E731
        self.top.shapes(self.layers[layer]).insert(
            pya.Box(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1))))

    def label(self, layer, text, x, y):
        spec = LAYER[layer]
        self.top.shapes(self.layout.layer(spec[0], LABEL)).insert(pya.Text(text, round(x * 1000), round(y * 1000)))

    def vias(self, via, x0, y0, x1, y1, margin):
        """An array of vias inside the box less margin."""
        size, pitch = VIA_SIZE[via], VIA_PITCH[via]
        nx = max(1, int((x1 - x0 - 2 * margin - size) / pitch) + 1)
        ny = max(1, int((y1 - y0 - 2 * margin - size) / pitch) + 1)
        sx = (x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2
        sy = (y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2
        for i in range(nx):
            for j in range(ny):
                self.box(via, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def stack(self, lower, upper, x0, y0, x1, y1):
        """Metal from lower to upper over the box, with the vias between."""
        a, b = METALS.index(lower), METALS.index(upper)
        for metal in METALS[a:b + 1]:
            self.box(metal, x0, y0, x1, y1)
        for via in VIAS[a:b]:
            self.vias(via, x0, y0, x1, y1, 0.45 if via == "TopVia1" else 0.1)

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
            if self.pcells[key] is None:
                raise SystemExit(f"the kit's PCell {name} did not load")
        cell = self.pcells[key]
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(round(x * 1000), round(y * 1000))))
        return cell


# ---------------------------------------------------------------- the capacitor array
def slot_net(word, devices):
    """(top-plate net, bottom-plate net, kind) of a slot's word."""
    if word in "76543210" and len(word) == 1:
        return ("T" if int(word) >= 4 else "X"), f"P{word}", "unit"
    if word == "A":
        nets = devices["xca"][0]
        return nets[0], nets[1], "A"
    if word == "C":
        nets = devices["xcterm"][0]
        return nets[0], nets[1], "C"
    if word[0] == "D":
        return "VSS", "VSS", word
    raise SystemExit(f"placement: unknown slot word {word}")


def draw_array(d, devices, rows):
    nrows, ncols = len(rows), len(rows[0])
    unit = devices["xc7a"][2]
    side = {"unit": um(unit["w"]), "A": um(devices["xca"][2]["w"]),
            "C": um(devices["xcterm"][2]["w"])}
    slots = {}
    for r, row in enumerate(rows):
        for c, word in enumerate(row):
            top, bottom, kind = slot_net(word, devices)
            w = side.get(kind, side["unit"])
            cx, cy = c * PITCH + PLATE / 2, r * PITCH + PLATE / 2
            d.pcell("cmim", {"w": f"{w:.2f}u", "l": f"{w:.2f}u"}, cx - w / 2, cy - w / 2)
            slots[r, c] = dict(word=word, top=top, bottom=bottom, kind=kind, w=w, cx=cx, cy=cy)
    # a wider bottom plate takes the top plate's fringe, which would reach the substrate
    # (on T, C_pT); narrower beside the channels where T and X drop to the reset switches
    a_c = next(c for (r, c), s in slots.items() if s["kind"] == "A")
    for (r, c), s in slots.items():
        if s["top"] == "VSS":
            continue
        half = s["w"] / 2 + 0.6
        left = SKIRT_DROP if c == a_c + 1 or (c == a_c and s["kind"] == "A") else SKIRT
        right = SKIRT_DROP if c == a_c - 1 or (c == a_c and s["kind"] == "A") else SKIRT
        d.box("Metal5", s["cx"] - half - left, s["cy"] - half - SKIRT, s["cx"] + half + right, s["cy"] + half + SKIRT)
    width, height = ncols * PITCH, nrows * PITCH

    # the VSS ring round the outer dummies
    for c in (0, ncols):
        x0 = c * PITCH - CHANNEL + MESH[0]
        d.box("Metal5", x0, -CHANNEL + MESH[0], x0 + MESH[1] - MESH[0], height - CHANNEL + MESH[1])
    for r in (0, nrows):
        y0 = r * PITCH - CHANNEL + MESH[0]
        d.box("Metal5", -CHANNEL + MESH[0], y0, width - CHANNEL + MESH[1], y0 + MESH[1] - MESH[0])

    # top-plate bridges between neighbours on one net (C_term only sideways)
    for (r, c), s in slots.items():
        if s["top"] == "VSS":
            continue
        for dr, dc in ((0, 1), (1, 0)):
            n = slots.get((r + dr, c + dc))
            if not n or n["top"] != s["top"] or (dr and "C" in (s["kind"], n["kind"])):
                continue
            if dc:                           # across C_term, so that the bridges meet over it (TM1.a, TM1.b)
                x0 = s["cx"] - 1.0 if s["kind"] == "C" else s["cx"] + s["w"] / 2 - 0.5
                x1 = n["cx"] + 1.0 if n["kind"] == "C" else n["cx"] - n["w"] / 2 + 0.5
                d.box("TopMetal1", x0, s["cy"] - BRIDGE / 2, x1, s["cy"] + BRIDGE / 2)
            else:
                y0, y1 = s["cy"] + s["w"] / 2 - 0.5, n["cy"] - n["w"] / 2 + 0.5
                d.box("TopMetal1", s["cx"] - BRIDGE / 2, y0, s["cx"] + BRIDGE / 2, y1)

    # dummies: on the ring, both plates to the ring strip on the outer side; inside,
    # the top plate to the bottom plate on a tab in the channel on the given side,
    # and the bottom plate to a VSS track (Metal4) under its row; C_term's bottom
    # plate to that track too.  No VSS metal runs beside a top plate on T or X.
    vss_rows = {}
    for (r, c), s in slots.items():
        kind = s["kind"]
        ring = r in (0, nrows - 1) or c in (0, ncols - 1)
        if kind == "C":                                        # a Metal5 tail down to the track
            d.box("Metal5", s["cx"] - 1.0, s["cy"], s["cx"] + 1.0, r * PITCH + VSS_TRACK + TRACK + 0.5)
            vss_rows.setdefault(r, []).append(s["cx"] - 0.095)
        if not kind.startswith("D"):
            continue
        x0, y0, mid = c * PITCH, r * PITCH, PLATE / 2
        if ring:
            where = "b" if r == 0 else "t" if r == nrows - 1 else "l" if c == 0 else "r"
            m_out, t_out, via = -1.5, -4.0, (-3.55, -3.05)   # across the gap onto the ring strip
        else:
            where = kind[1:]
            if not where:
                raise SystemExit(f"placement: the inner dummy at row {r}, column {c} needs a side (Dt, Db, Dl, Dr)")
            m_out, t_out, via = -2.5, -2.5, (-1.62, -1.2)     # a tab of its own
            vss_rows.setdefault(r, []).append(x0 + 0.2)
        if where in "tr":                                      # the same, mirrored
            m_out, t_out, via = PLATE - m_out, PLATE - t_out, (PLATE - via[1], PLATE - via[0])
            m_in, t_in = PLATE - 0.5, PLATE - 1.0
        else:
            m_in, t_in = 0.5, 1.0
        if where in "bt":
            d.box("Metal5", x0 + mid - 3, y0 + m_out, x0 + mid + 3, y0 + m_in)
            d.box("TopMetal1", x0 + mid - 3, y0 + t_out, x0 + mid + 3, y0 + t_in)
            d.vias("TopVia1", x0 + mid - 2.5, y0 + via[0] - 0.03, x0 + mid + 2.5, y0 + via[1] + 0.03, 0.0)
        else:
            d.box("Metal5", x0 + m_out, y0 + mid - 3, x0 + m_in, y0 + mid + 3)
            d.box("TopMetal1", x0 + t_out, y0 + mid - 3, x0 + t_in, y0 + mid + 3)
            d.vias("TopVia1", x0 + via[0] - 0.03, y0 + mid - 2.5, x0 + via[1] + 0.03, y0 + mid + 2.5, 0.0)
    for r, xs in vss_rows.items():                             # from the ring dummies at both ends
        y0 = r * PITCH + VSS_TRACK
        d.box("Metal4", 0, y0, width - CHANNEL, y0 + TRACK)
        for x in xs + [0.2, (ncols - 1) * PITCH + 0.2]:
            d.box("Via4", x, y0 + 0.1, x + 0.19, y0 + 0.29)
            d.box("Via4", x, y0 + 0.6, x + 0.19, y0 + 0.79)

    # X from C_a's bottom plate: a Metal5 tab into the channel on its right, TopVia1s,
    # and TopMetal1 to the top plate of the X unit beside it
    a_slot = next(key for key, s in slots.items() if s["kind"] == "A")
    s = slots[a_slot]
    x_edge = s["cx"] + s["w"] / 2 + 0.6
    ya0, ya1 = a_slot[0] * PITCH + 10, a_slot[0] * PITCH + 28
    d.box("Metal5", x_edge - 0.3, ya0, x_edge + 2.6, ya1)
    t_left = s["cx"] + s["w"] / 2 + 0.04 + 1.65                     # TM1.b from C_a's top plate
    d.box("TopMetal1", t_left, ya0, (a_slot[1] + 1) * PITCH + 1.0, ya1)
    d.vias("TopVia1", t_left + 0.42, ya0 + 0.5, x_edge + 2.5, ya1 - 0.5, 0.0)
    if slots[a_slot[0], a_slot[1] + 1]["top"] != s["bottom"]:
        raise SystemExit("placement: C_a's bottom plate must have an X unit on its right")

    # bit tracks under the rows, spines under the outer dummy columns
    spines = {}
    for (r, c), s in slots.items():
        if s["kind"] != "unit":
            continue
        bit = int(s["word"])
        i = (7 - bit) % 4
        y0 = r * PITCH + 3 + 2 * TRACK * i
        d.box("Via4", c * PITCH + 0.2, y0 + 0.1, c * PITCH + 0.39, y0 + 0.29)
        d.box("Via4", c * PITCH + 0.2, y0 + 0.6, c * PITCH + 0.39, y0 + 0.79)
        spines.setdefault(bit, set()).add(r)
        spines.setdefault(("span", bit), []).append(c)
    for bit in range(8):
        i = (7 - bit) % 4
        if bit >= 4:
            x = 10 + 2 * TRACK * i
        else:
            x = (ncols - 1) * PITCH + 10 + 2 * TRACK * i
        cols = spines[("span", bit)]
        left = min(x, min(cols) * PITCH)
        right = max(x + TRACK, max(cols) * PITCH + PLATE)
        for r in sorted(spines[bit]):
            y0 = r * PITCH + 3 + 2 * TRACK * i
            d.box("Metal4", left, y0, right, y0 + TRACK)
            d.vias("Via3", x, y0, x + TRACK, y0 + TRACK, 0.1)
        y_bus = P_BUS - 2 * TRACK * i
        d.box("Metal3", x, y_bus - TRACK, x + TRACK, max(spines[bit]) * PITCH + 3 + 2 * TRACK * i + TRACK)
        spines[("x", bit)] = x
    return slots, spines, width, height


# ---------------------------------------------------------------- drivers
def finger_count(params):
    return int(params.get("ng", "1"))


def pitch(params):
    return um(params["l"]) + GAP


def active_width(params):
    return 0.3 + pitch(params) * finger_count(params)


def draw_mos(d, name, dev, x0, y0, col_x, col_w, lines):
    """One MOS PCell at (x0, y0) with its straps across the column: Metal2 bars for
    source (even strips), drain (odd strips) and gate (a poly bar over the fingers),
    and Via2 onto the column's Metal3 lines named in lines {terminal: x}."""
    nets, model, params = dev
    ng, step, length = finger_count(params), pitch(params), um(params["l"])
    w = um(params["w"])
    wf = w / ng
    kind = "pmosHV" if "pmos" in model else "nmosHV"
    d.pcell(kind, {"w": f"{w:.2f}u", "l": f"{um(params['l']):.2f}u", "ng": ng}, x0, y0)
    bars = {"S": (y0 + 0.15, y0 + 0.65), "D": (y0 + wf - 0.65, y0 + wf - 0.15), "G": (y0 + wf + 0.2, y0 + wf + 0.7)}
    left, right = min(col_x, x0), max(col_x + col_w, x0 + active_width(params))
    for bar in bars.values():
        d.box("Metal2", left, bar[0], right, bar[1])
    for i in range(ng + 1):                                          # source and drain strips
        xs = x0 + 0.15 + step * i
        yc = sum(bars["S" if i % 2 == 0 else "D"]) / 2
        d.box("Metal1", xs - 0.105, yc - 0.145, xs + 0.105, yc + 0.145)
        d.box("Via1", xs - 0.095, yc - 0.095, xs + 0.095, yc + 0.095)
    g0, g1 = x0 + 0.34, x0 + 0.34 + step * (ng - 1) + length       # gate poly bar and its contacts
    d.box("GatPoly", g0, y0 + wf + 0.1, g1, y0 + wf + 0.7)
    d.box("Metal1", g0, y0 + wf + 0.32, g1, y0 + wf + 0.58)
    for i in range(ng):
        xc = x0 + 0.34 + length / 2 + step * i
        d.box("Cont", xc - 0.08, y0 + wf + 0.37, xc + 0.08, y0 + wf + 0.53)
        d.box("Via1", xc - 0.095, y0 + wf + 0.355, xc + 0.095, y0 + wf + 0.545)
    for terminal, x in lines.items():
        yc = sum(bars[terminal]) / 2
        d.box("Via2", x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)
    return {terminal: sum(bar) / 2 for terminal, bar in bars.items()}


def line(d, x, y0, y1):
    d.box("Metal3", x - 0.25, min(y0, y1) - 0.3, x + 0.25, max(y0, y1) + 0.3)


def draw_drivers(d, devices, spines, width, x_t, x_x):
    buses = {"VREF": VREF_BUS, "VSS": VSS_BUS}
    bus_of = lambda net: sum(buses[net]) / 2  # noqa: E731
    y_bit = lambda bit: P_BUS - 2 * TRACK * ((7 - bit) % 4) - TRACK / 2  # noqa: E731
    spans = {}

    def column(upper, lower, col_x, col_w):
        """upper (PMOS row) over lower (NMOS row): lines G, D, S of upper, S of lower."""
        xs = {"G": col_x + 0.5, "D": col_x + 1.5, "S1": col_x + 2.5, "S2": col_x + 3.5}
        du, dl = devices[upper], devices[lower]
        wu, wl = active_width(du[2]), active_width(dl[2])
        yu = draw_mos(d, upper, du, col_x + (col_w - wu) / 2, Y_PMOS, col_x, col_w,
                      {"G": xs["G"], "D": xs["D"], "S": xs["S1"]})
        yl = draw_mos(d, lower, dl, col_x + (col_w - wl) / 2, Y_NMOS, col_x, col_w,
                      {"G": xs["G"], "D": xs["D"], "S": xs["S2"]})
        if du[0][1] != dl[0][1] or du[0][0] != dl[0][0]:
            raise SystemExit(f"{upper} and {lower} share a column but not gate and drain")
        bit = int(du[0][0][1:])
        line(d, xs["G"], yu["G"], yl["G"])
        d.label("Metal3", du[0][1], xs["G"], Y_PMOS - 1.2)
        line(d, xs["D"], y_bit(bit), yl["D"])
        d.box("Via3", xs["D"] - 0.095, y_bit(bit) - 0.095, xs["D"] + 0.095, y_bit(bit) + 0.095)
        spans.setdefault(bit, []).append(xs["D"])
        for x, (dev, y) in ((xs["S1"], (du, yu)), (xs["S2"], (dl, yl))):
            net = dev[0][2]
            line(d, x, y["S"], bus_of(net))
            d.box("Via3", x - 0.095, bus_of(net) - 0.095, x + 0.095, bus_of(net) + 0.095)

    x = 20.0
    order = [7, 6, 5, 4, None, 3, 2, 1, 0]
    x_min = x
    for bit in order:
        if bit is None:
            x = x_x + 8.0
            continue
        wl = max(COLUMN, active_width(devices[f"xp{bit}"][2]), active_width(devices[f"xm{bit}"][2]))
        wr = max(COLUMN, active_width(devices[f"xq{bit}"][2]), active_width(devices[f"xn{bit}"][2]))
        column(f"xp{bit}", f"xm{bit}", x, wl)
        column(f"xq{bit}", f"xn{bit}", x + wl + 1.5, wr)
        x += wl + 1.5 + wr + 3.0
        if bit == 4 and x > x_t - 6:
            raise SystemExit("the MSB drivers reach the T drop")
    x_max = x

    # reset switches under the T and X drops: lines G, D, S
    for name, x_drop in (("xrt", x_t), ("xrx", x_x)):
        dev = devices[name]
        col_x = x_drop - 1.5
        wa = active_width(dev[2])
        y = draw_mos(d, name, dev, col_x + (COLUMN - wa) / 2, Y_NMOS, col_x, COLUMN,
                     {"G": col_x + 0.5, "D": col_x + 1.5, "S": col_x + 2.5})
        line(d, col_x + 0.5, y["G"], sum(RST_TRACK) / 2)
        d.box("Via3", col_x + 0.405, sum(RST_TRACK) / 2 - 0.095, col_x + 0.595, sum(RST_TRACK) / 2 + 0.095)
        line(d, col_x + 2.5, y["S"], bus_of(dev[0][2]))
        d.box("Via3", col_x + 2.405, bus_of(dev[0][2]) - 0.095, col_x + 2.595, bus_of(dev[0][2]) + 0.095)
        line(d, x_drop, y["D"], -8.0)
        # up to TopMetal1 below the array's bottom strip, then the strap in the channel
        d.stack("Metal3", "TopMetal1", x_drop - 1.5, -10.0, x_drop + 1.5, -6.0)
    d.box("Metal4", x_t - 1.5, RST_TRACK[0], x_x + 1.5, RST_TRACK[1])
    d.label("Metal4", devices["xrt"][0][1], x_t, sum(RST_TRACK) / 2)

    # bit buses from the spines to the slices
    for bit, xs in spans.items():
        xsp = spines[("x", bit)]
        y = P_BUS - 2 * TRACK * ((7 - bit) % 4)
        d.box("Metal4", min(xs + [xsp]) - 0.5, y - TRACK, max(xs + [xsp + TRACK]) + 0.5, y)
        d.vias("Via3", xsp, y - TRACK, xsp + TRACK, y, 0.1)

    # rows: NWell with its tie (VDD), thick oxide, substrate tie (VSS), buses
    d.box("NWell", x_min - 2, Y_PMOS - 1.2, x_max, NTAP + 1.7)
    d.box("ThickGateOx", x_min - 2, Y_PMOS - 0.8, x_max, Y_PMOS + 3.2)
    d.box("ThickGateOx", x_min - 2, Y_NMOS - 0.8, x_max, Y_NMOS + 6.2)
    d.box("Activ", x_min - 1, NTAP, x_max - 1, NTAP + 1)
    d.box("Metal1", x_min - 1, NTAP + 0.2, x_max - 1, NTAP + 0.8)
    d.vias("Cont", x_min - 1, NTAP, x_max - 1, NTAP + 1, 0.07)
    d.label("Metal1", "VDD", x_min, NTAP + 0.5)
    d.box("Activ", -4.5, PTAP, width - 1.5, PTAP + 1)
    d.box("pSD", -4.7, PTAP - 0.2, width - 1.3, PTAP + 1.2)
    d.box("Metal1", -4.5, PTAP + 0.2, width - 1.5, PTAP + 0.8)
    d.vias("Cont", -4.5, PTAP, width - 1.5, PTAP + 1, 0.07)
    d.box("Metal4", x_min - 1, VREF_BUS[0], x_max - 1, VREF_BUS[1])
    d.label("Metal4", "VREF", x_min, sum(VREF_BUS) / 2)
    d.box("Metal4", -4.5, VSS_BUS[0], width - 1.5, VSS_BUS[1])
    d.label("Metal4", "VSS", x_min, sum(VSS_BUS) / 2)
    # VSS at both ends: substrate tie, VSS bus and the ring's corners on one Metal3 line
    for xc in (-3.0, width - 3.0):
        d.stack("Metal1", "Metal3", xc - 1.0, PTAP + 0.2, xc + 1.0, PTAP + 0.8)
        d.box("Metal3", xc - 0.5, PTAP, xc + 0.5, -1.5)
        d.vias("Via3", xc - 0.5, VSS_BUS[0], xc + 0.5, VSS_BUS[1], 0.1)
        d.stack("Metal3", "Metal5", xc - 1.5, -4.5, xc + 1.5, -1.5)


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else OUT
    devices = read_schematic()
    rows = read_placement()
    d = Drawing()
    slots, spines, width, height = draw_array(d, devices, rows)
    # T and X drop through the channels left and right of C_a
    a_r, a_c = next(key for key, s in slots.items() if s["kind"] == "A")
    x_t, x_x = a_c * PITCH - CHANNEL / 2, (a_c + 1) * PITCH - CHANNEL / 2
    # each drop joins the top plate of the unit beside it in the first row of units
    for x_drop, c in ((x_t, a_c - 1), (x_x, a_c + 1)):
        s = slots[1, c]
        if s["kind"] != "unit":
            raise SystemExit("placement: the slots beside C_a's column in row 1 must be units")
        edge = s["cx"] + (1 if c < a_c else -1) * (s["w"] / 2 + 0.04 - 0.5)
        d.box("TopMetal1", x_drop - 1.0, -8.0, x_drop + 1.0, PITCH + 10.0)
        d.box("TopMetal1", edge, PITCH + 7.0, x_drop, PITCH + 10.0)
    d.box("TopMetal1", x_t - 1.5, -10.0, x_t + 1.5, -6.0)
    d.box("TopMetal1", x_x - 1.5, -10.0, x_x + 1.5, -6.0)
    d.label("TopMetal1", "T", x_t, -8.0)
    d.label("TopMetal1", "X", x_x, -8.0)
    draw_drivers(d, devices, spines, width, x_t, x_x)
    out.parent.mkdir(parents=True, exist_ok=True)
    d.layout.write(str(out))
    box = d.top.dbbox()
    print(f"{out}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height() / 1e6:.4f} mm2")


if __name__ == "__main__":
    main()
