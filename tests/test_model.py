#------------------------------------------------------------------------------
# test_model.py  known answers for the model and its bench
#------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from robrail_model import (BOLTZMANN, CODES, Curve, Model, ModelError, drivers, read_array,
                           spice_number)
import model as bench

VDD = 3.3
LSB = VDD / 256
SIDE = 36.46e-6
SIDE_A = 40e-6
C_U = 2.0e-12


# ---------------------------------------------------------------- arrays

def netlist(c_a_scale=1.0, extra=""):
    """A 4+4 array of plain-sized units: C_a = 16/15 C_u, C_term = C_u, no parasitics."""
    lines = [".subckt array T X RST B0 B1 B2 B3 B4 B5 B6 B7 BB0 BB1 BB2 BB3 BB4 BB5 BB6 BB7",
             "+ VREF VDD VSS"]
    for bit in range(4):
        for unit in range(2 ** bit):
            lines.append(f"xc{bit + 4}{unit} T P{bit + 4} cap_cmim w=36.46u l=36.46u")
            lines.append(f"xc{bit}{unit} X P{bit} cap_cmim w=36.46u l=36.46u")
    lines.append("xcterm X VSS cap_cmim w=36.46u l=36.46u")
    lines.append("xca T X cap_cmim w=40u l=40u")
    lines += [extra, "xrt T RST VSS VSS sg13_hv_nmos w=10u l=1u", ".ends array"]
    return "\n".join(lines) + "\n", {(SIDE, SIDE): C_U, (SIDE_A, SIDE_A): C_U * 16 / 15 * c_a_scale}


def flat(value=0.0):
    return Curve(np.linspace(-1, 5, 61), np.full(61, value))


def model(c_a_scale=1.0, charge=None, released=0.0):
    text, cmim = netlist(c_a_scale)
    return Model(read_array(text), cmim, charge or flat(), flat(), flat(), 0.44 * VDD,
                 0.53 * VDD, VDD, released=released)


def carry_dnl(c_a_scale):
    """Step from code 15 to 16 for C_a scaled, C_term = C_u, from the charge equations."""
    c_a = C_U * 16 / 15 * c_a_scale
    k = c_a / (16 * C_U + c_a)
    c_eff = 15 * C_U + c_a * (1 - k)
    return 256 * C_U * (1 - 15 * k) / c_eff - 1


# ---------------------------------------------------------------- model

def test_ideal_array_is_code_over_256():
    out, top, _ = model().output(CODES)
    assert top == pytest.approx(CODES * LSB, abs=1e-12)
    assert np.max(np.abs(model().inl())) < 1e-9
    steps, handovers = model().dnl()
    assert np.max(np.abs(steps)) < 1e-9
    assert list(handovers) == [136]


def test_release_level_shifts_every_code():
    top = model(released=-2e-3).output(CODES)[1]
    assert top == pytest.approx(CODES * LSB - 2e-3, abs=1e-12)
    assert np.max(np.abs(model(released=-2e-3).inl())) < 1e-9


def test_c_a_error_gives_its_carry_dnl():
    for scale in (1.05, 0.95):
        steps = model(scale).dnl()[0]
        carry = steps[15]                 # step 15 to 16
        assert carry == pytest.approx(carry_dnl(scale), abs=1e-6)
    assert model(1.05).dnl()[0][15] == pytest.approx(-0.702, abs=0.002)
    assert model(0.95).dnl()[0][15] == pytest.approx(0.710, abs=0.002)
    assert model(1.05).dnl()[0][14] == pytest.approx(0.0437, abs=0.002)


def test_follower_charge_bends_the_top_plate():
    quadratic = Curve(np.linspace(-1, 5, 601), 5e-15 * np.linspace(-1, 5, 601) ** 2)
    top = model(charge=quadratic, released=-2e-3).output(CODES)[1]
    c_eff = 16 * C_U
    start = c_eff * -2e-3 + 5e-15 * 4e-6
    for code in (64, 255):
        t = top[code]
        assert c_eff * t + 5e-15 * t ** 2 == pytest.approx(start + c_eff * code * LSB, rel=1e-9)


def test_ktc_noise_of_the_ideal_array():
    expected = math.sqrt(BOLTZMANN * 298.15 / (16 * C_U))
    assert model().ktc_noise() == pytest.approx(expected, rel=1e-9)


def test_handover_up_once_above_vh():
    out_p = np.array([1.0, 1.6, 1.76, 1.8])
    out_n = out_p + 0.01
    assert list(drivers(out_p, out_n, 1.45, 1.75)) == [False, False, True, True]
    assert list(drivers(out_p[::-1], out_n[::-1], 1.45, 1.75)) == [True, True, True, False]
    with pytest.raises(ModelError):
        drivers(out_p, out_n, 1.75, 1.45)


# ---------------------------------------------------------------- picks

def test_agreement_in_both_orders():
    model_inl = np.array([0.0, 0.05, -0.12, 0.0])
    macro_inl = np.array([0.0, -0.10, 0.02, 0.0])
    assert bench.agreement(model_inl, macro_inl) == pytest.approx(0.15)
    assert bench.agreement(macro_inl, model_inl) == pytest.approx(0.15)
    assert bench.agreement(model_inl[::-1], macro_inl[::-1]) == pytest.approx(0.15)


def test_worst_sample_in_both_orders():
    assert bench.worst_sample([0.1, -0.2]) == pytest.approx(0.2)
    assert bench.worst_sample([-0.2, 0.1]) == pytest.approx(0.2)
    assert bench.worst_sample([0.3, -0.2]) == pytest.approx(0.3)


# ---------------------------------------------------------------- bad input

def test_no_array_subcircuit_fails():
    with pytest.raises(ModelError):
        read_array(".subckt ampn INP INN OUT\nxc1 T X cap_cmim w=1u l=1u\n.ends\n")
    with pytest.raises(ModelError):
        read_array(netlist()[0].replace(".ends array", ""))


def test_garbled_capacitors_fail():
    with pytest.raises(ModelError):
        read_array(netlist()[0].replace("xcterm X VSS cap_cmim w=36.46u", "xcterm X VSS cap_cmim"))
    with pytest.raises(ModelError):
        read_array(netlist(extra="Cw1 T VSS 4.5q5")[0])
    with pytest.raises(ModelError):
        read_array(netlist(extra="Cw1 T VSS")[0])
    text, cmim = netlist(extra="Cw1 T B9X 1f")
    with pytest.raises(ModelError):
        Model(read_array(text), cmim, flat(), flat(), flat(), 1.45, 1.75, VDD)


def test_plain_parasitics_are_read():
    capacitors = read_array(netlist(extra="Cw1 T VSS 4.5e-15\nCw2 X VSS 7f")[0])
    plain = {c.name: c.value for c in capacitors if not c.cmim}
    assert plain == pytest.approx({"Cw1": 4.5e-15, "Cw2": 7e-15})
    assert spice_number("36.46u") == pytest.approx(36.46e-6)
    assert spice_number("2meg") == pytest.approx(2e6)


def test_missing_cmim_value_fails():
    text, cmim = netlist()
    cmim.pop((SIDE_A, SIDE_A))
    with pytest.raises(ModelError):
        Model(read_array(text), cmim, flat(), flat(), flat(), 1.45, 1.75, VDD)


def test_bench_figures_must_be_printed():
    with pytest.raises(bench.BenchError):
        bench.printed("cmim_0 = 2e-12\n", "cmim_1")
    with pytest.raises(bench.BenchError):
        bench.printed("cmim_0 = nan?\n", "cmim_0")
    x = np.linspace(0, 1, 11)
    assert bench.crossing(x, x, 0.55) == pytest.approx(0.55)
    with pytest.raises(bench.BenchError):
        bench.crossing(x, np.zeros(11), 0.5)
    with pytest.raises(bench.BenchError):
        bench.crossing(x, np.abs(x - 0.5), 0.2)


def test_bench_fails_on_a_netlist_without_the_array(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt ampn INP INN OUT\n.ends ampn\n")
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(tmp_path / "h")),
                        ("SIGNOFF_NETLIST", str(cells)), ("SIGNOFF_VDD", "3.3"),
                        ("SIGNOFF_TEMP", "25")):
        monkeypatch.setenv(name, value)
    assert bench.main(["model.py", "alone"]) == 1
    monkeypatch.delenv("SIGNOFF_VDD")
    assert bench.main(["model.py", "alone"]) == 1
    assert bench.main(["model.py", "other"]) == 2
