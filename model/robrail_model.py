#------------------------------------------------------------------------------
# robrail_model.py  split-array DAC model: top plate, followers, handover
#------------------------------------------------------------------------------
"""Python model of robrail's output against its code.

The array's capacitors are read from its netlist (the extracted array).  The
reset holds T, X and every bottom plate at VSS; once it is released, T sits at
T_0 (a block run: RST's coupling and the switch's channel charge), and from
there to the code the charge on the floating nodes T and X is conserved:

    C_TT (T - T_0) - C_TX (X - X_0) + q_f(T) - q_f(T_0) = Q_T(code)
   -C_TX (T - T_0) + C_XX (X - X_0)                     = Q_X(code)

C_TT and C_XX are the sums of every capacitance on T and on X (C_TX included),
C_TX the capacitance between them (C_a and wiring), Q_T and Q_X the sums of
C times the voltage step of each other node, and q_f(T) the followers' input
charge taken from T (a block run).  Eliminating X:

    C_eff T + q_f(T) = C_eff T_0 + q_f(T_0) + Q_T + (C_TX / C_XX) Q_X
    C_eff = C_TT - C_TX^2 / C_XX

OUT is T plus the offset of the follower that drives the code, chosen by the
trigger's thresholds on the way up.  The reset's kT/C noise is an estimate
from the same capacitances: var(T) = kT [C^-1]_TT.
"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))
from measure import dnl, inl_endpoint, worst  # noqa: E402

BOLTZMANN = 1.380649e-23
CODES = np.arange(256)
MAJOR_CODES = np.array([8] + list(range(24, 256, 16)))
MISMATCH = 0.01           # cap_cmim: sigma 1% over sqrt(area in um2)
STATIC = {"vdd", "vref", "vss", "0", "rst"}    # rst: low from the release on
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class ModelError(Exception):
    pass


# ---------------------------------------------------------------- netlist

def spice_number(text):
    """A SPICE value such as 36.46u, 4.5e-15 or 2p."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not found:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def subcircuit(text, name="array"):
    """The lines of one subcircuit, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    body, inside = [], False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif inside and words[0] == ".ends":
            return body
        elif inside:
            body.append(line)
    raise ModelError(f"no complete subcircuit {name} in the netlist")


class Capacitor:
    """One capacitor of the array: a cap_cmim (w, l) or a plain one (farads)."""

    def __init__(self, name, a, b, w=None, l=None, value=None):
        self.name, self.a, self.b = name, a.lower(), b.lower()
        self.value = value
        # sizes to the picometre, so that 40u and 40e-6 are one size
        self.w, self.l = (None, None) if w is None else (round(w, 12), round(l, 12))

    @property
    def cmim(self):
        return self.value is None

    @property
    def area_um2(self):
        return self.w * self.l * 1e12


def read_array(text):
    """Every cap_cmim instance and plain capacitor of subcircuit array."""
    capacitors = []
    for line in subcircuit(text):
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise ModelError(f"capacitor without a value: {line}")
            value = words[3].split("=", 1)[-1]
            capacitors.append(Capacitor(words[0], words[1], words[2], value=spice_number(value)))
        elif kind == "x" and "cap_cmim" in [word.lower() for word in words]:
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) != 3 or "w" not in params or "l" not in params:
                raise ModelError(f"cap_cmim without two nets, w and l: {line}")
            capacitors.append(Capacitor(words[0], nets[0], nets[1],
                                        w=spice_number(params["w"]), l=spice_number(params["l"])))
    if not any(c.cmim for c in capacitors):
        raise ModelError("array subcircuit holds no cap_cmim")
    return capacitors


def cmim_sizes(capacitors):
    """The distinct (w, l) of the cap_cmim instances."""
    return sorted({(c.w, c.l) for c in capacitors if c.cmim})


# ---------------------------------------------------------------- nodes

def node_step(node, code, vdd, vref):
    """Voltage step of a node from the reset to the code (codes as an array)."""
    code = np.asarray(code)
    plate = re.fullmatch(r"p([0-7])", node)
    bit = re.fullmatch(r"(bb|b)([0-7])", node)
    if plate:
        return vref * ((code >> int(plate.group(1))) & 1)
    if bit:
        on = (code >> int(bit.group(2))) & 1
        return vdd * on if bit.group(1) == "b" else -vdd * on
    if node in STATIC:
        return np.zeros_like(code, dtype=float)
    raise ModelError(f"T or X meets node {node}, whose voltage the model does not know")


class Network:
    """Capacitances of T and X to every other node, for one set of values."""

    def __init__(self, capacitors, values):
        self.c_t, self.c_x, self.c_tx = {}, {}, 0.0
        for capacitor, value in zip(capacitors, values):
            a, b = capacitor.a, capacitor.b
            if {a, b} == {"t", "x"}:
                self.c_tx += value
            elif a != b and (a in ("t", "x") or b in ("t", "x")):
                node, other = (a, b) if a in ("t", "x") else (b, a)
                side = self.c_t if node == "t" else self.c_x
                side[other] = side.get(other, 0.0) + value
        if not self.c_t or not self.c_x or self.c_tx <= 0:
            raise ModelError("the array has no capacitance on T, on X or between them")
        for node in {**self.c_t, **self.c_x}:
            node_step(node, 0, 1.0, 1.0)
        self.c_tt = sum(self.c_t.values()) + self.c_tx
        self.c_xx = sum(self.c_x.values()) + self.c_tx
        self.c_eff = self.c_tt - self.c_tx ** 2 / self.c_xx

    def drive(self, codes, vdd, vref):
        """Q_T + (C_TX / C_XX) Q_X for each code."""
        q_t = sum(c * node_step(n, codes, vdd, vref) for n, c in self.c_t.items())
        q_x = sum(c * node_step(n, codes, vdd, vref) for n, c in self.c_x.items())
        return q_t + self.c_tx / self.c_xx * q_x


def values(capacitors, cmim_farads, deviations=None):
    """Each capacitor's value: cap_cmim from its size (and mismatch), plain as written."""
    result = []
    for index, capacitor in enumerate(capacitors):
        if capacitor.cmim:
            value = cmim_farads[(capacitor.w, capacitor.l)]
            if deviations is not None:
                value *= 1 + deviations[index]
            result.append(value)
        else:
            result.append(capacitor.value)
    return np.array(result)


def mismatch(capacitors, rng):
    """One draw a cap_cmim instance: sigma 1% over the square root of its area in um2."""
    return np.array([rng.normal(0.0, MISMATCH / np.sqrt(c.area_um2)) if c.cmim else 0.0
                     for c in capacitors])


# ---------------------------------------------------------------- followers

class Curve:
    """y(x) from a block run, extended as straight lines past its ends."""

    def __init__(self, x, y, end_share=0.05):
        order = np.argsort(x)
        self.x, self.y = np.asarray(x, float)[order], np.asarray(y, float)[order]
        if self.x.size < 10 or np.any(np.diff(self.x) <= 0):
            raise ModelError("a block run's curve needs ten or more distinct points")
        count = max(2, int(end_share * self.x.size))
        self.low = np.polyfit(self.x[:count], self.y[:count], 1)
        self.high = np.polyfit(self.x[-count:], self.y[-count:], 1)

    def __call__(self, x):
        x = np.asarray(x, float)
        y = np.interp(x, self.x, self.y)
        y = np.where(x < self.x[0], self.y[0] + self.low[0] * (x - self.x[0]), y)
        return np.where(x > self.x[-1], self.y[-1] + self.high[0] * (x - self.x[-1]), y)


def top_plate(network, codes, vdd, vref, charge, released=0.0):
    """T for each code: C_eff T + q_f(T) = drive, by fixed-point iteration."""
    drive = network.drive(codes, vdd, vref) + network.c_eff * released + charge(released)
    top = drive / network.c_eff
    for _ in range(50):
        new = (drive - charge(top)) / network.c_eff
        if np.max(np.abs(new - top)) < 1e-9:
            return new
        top = new
    raise ModelError("the top-plate solution did not converge")


def drivers(out_p, out_n, vl, vh):
    """The follower that drives each code, codes in order from ampp (True is ampn)."""
    if not vl < vh:
        raise ModelError(f"thresholds VL {vl} and VH {vh} are not in order")
    on_ampn, chosen = False, []
    for level_p, level_n in zip(out_p, out_n):
        if not on_ampn and level_p > vh:
            on_ampn = True
        elif on_ampn and level_n < vl:
            on_ampn = False
        chosen.append(on_ampn)
    return np.array(chosen)


class Model:
    """The whole output: array, followers' charge and offsets, thresholds."""

    def __init__(self, capacitors, cmim_farads, charge, offset_n, offset_p, vl, vh, vdd,
                 vref=None, temp=25.0, c_follower=0.0, released=0.0):
        self.capacitors, self.cmim_farads = capacitors, cmim_farads
        self.charge, self.offset_n, self.offset_p = charge, offset_n, offset_p
        self.vl, self.vh, self.vdd = vl, vh, vdd
        self.vref = vdd if vref is None else vref
        self.lsb = vdd / 256
        self.temp, self.c_follower, self.released = temp, c_follower, released
        missing = [size for size in cmim_sizes(capacitors) if size not in cmim_farads]
        if missing:
            raise ModelError(f"no cap_cmim value for sizes {missing}")
        self.network = Network(capacitors, values(capacitors, cmim_farads))

    def output(self, codes, network=None):
        """(OUT, T, on_ampn) for codes applied in the given order."""
        top = top_plate(network or self.network, codes, self.vdd, self.vref, self.charge,
                        self.released)
        out_p, out_n = top + self.offset_p(top), top + self.offset_n(top)
        on_ampn = drivers(out_p, out_n, self.vl, self.vh)
        return np.where(on_ampn, out_n, out_p), top, on_ampn

    def inl(self, codes=MAJOR_CODES, network=None):
        out, _, _ = self.output(codes, network)
        return inl_endpoint(list(codes), out, self.lsb, 8, 248)

    def dnl(self, network=None):
        """DNL of every step from 0 up to 255, the handover step left out."""
        out, _, on_ampn = self.output(CODES, network)
        steps = dnl(CODES, out, self.lsb)
        handover = np.diff(on_ampn.astype(int)) != 0
        return steps[~handover], CODES[1:][handover]

    def mismatch_dnl(self, samples, seed):
        """Worst DNL of each sample of cap_cmim mismatch."""
        rng = np.random.default_rng(seed)
        result = []
        for _ in range(samples):
            deviations = mismatch(self.capacitors, rng)
            network = Network(self.capacitors,
                              values(self.capacitors, self.cmim_farads, deviations))
            result.append(worst(self.dnl(network)[0]))
        return np.array(result)

    def parasitics(self):
        """C_pT (wiring and followers' straight-line part) and C_pX (wiring), farads."""
        plates = {f"p{bit}" for bit in range(8)}
        plain = [c for c in self.capacitors if not c.cmim]
        c_pt = sum(c.value for c in plain if "t" in (c.a, c.b) and not {c.a, c.b} & (plates | {"x"}))
        c_px = sum(c.value for c in plain if "x" in (c.a, c.b) and not {c.a, c.b} & (plates | {"t"}))
        return c_pt + self.c_follower, c_px

    def ktc_noise(self):
        """Reset noise on T, an estimate: sqrt(kT [C^-1]_TT) in volts."""
        n = self.network
        matrix = np.array([[n.c_tt + self.c_follower, -n.c_tx], [-n.c_tx, n.c_xx]])
        return float(np.sqrt(BOLTZMANN * (self.temp + 273.15) * np.linalg.inv(matrix)[0, 0]))
