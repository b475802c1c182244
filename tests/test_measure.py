#------------------------------------------------------------------------------
# test_measure.py  known answers for the bench measurements
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

from measure import (MeasureError, dnl, edges, excursion, inl_endpoint, joined_sweep, read_wrdata,
                     reversals, sample, settle_time, slew, spread, updates_excursion, worst)

CASES = ROOT / "tests" / "cases"
LSB = 3.3 / 256


# ---------------------------------------------------------------- DNL and INL

def ideal(codes):
    return np.asarray(codes, dtype=float) * LSB


def test_dnl_known_step():
    codes = [126, 127, 128, 129]
    levels = ideal(codes)
    levels[2:] += 0.3 * LSB            # code 128 steps 1.3 LSB
    assert dnl(codes, levels, LSB) == pytest.approx([0.0, 0.3, 0.0], abs=1e-9)


def test_dnl_same_sign_both_directions():
    up = [127, 128]
    down = [128, 127]
    levels_up = ideal(up) + [0, 0.3 * LSB]
    levels_down = ideal(down) + [0.3 * LSB, 0]
    assert dnl(up, levels_up, LSB)[0] == pytest.approx(0.3)
    assert dnl(down, levels_down, LSB)[0] == pytest.approx(0.3)


def test_dnl_catches_a_factor_of_two_in_lsb():
    codes = [0, 1, 2]
    assert dnl(codes, ideal(codes), LSB / 2) == pytest.approx([1.0, 1.0])


def test_dnl_rejects_repeated_code():
    with pytest.raises(MeasureError):
        dnl([5, 5], [0.1, 0.2], LSB)


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.2, -0.7, 0.5]) == -0.7
    assert worst([0.5, -0.7, 0.2]) == -0.7
    assert worst([-0.2, 0.7]) == 0.7
    assert worst([0.7, -0.2]) == 0.7
    with pytest.raises(MeasureError):
        worst([])


# ---------------------------------------------------------------- sweeps in parts

def part(codes, errors=None):
    levels = ideal(codes)
    for code, error in (errors or {}).items():
        levels[list(codes).index(code)] += error * LSB
    return codes, levels


def test_joined_sweep_known_steps_and_shared_code():
    first = part([0, 1, 2, 3])
    second = part([3, 4, 5, 6], {3: 0.1, 5: 0.4})     # code 5 high by 0.4 LSB
    steps, shared = joined_sweep([first, second], LSB, span=(0, 6))
    assert steps == pytest.approx([0, 0, 0, -0.1, 0.4, -0.4], abs=1e-9)
    assert shared == pytest.approx([0.1], abs=1e-9)   # later part minus earlier


def test_joined_sweep_downward_keeps_the_sign():
    first = part([6, 5, 4, 3], {4: 0.3})              # code 4 high: step 5->4 small
    second = part([3, 2, 1, 0])
    steps, shared = joined_sweep([first, second], LSB, span=(0, 6))
    assert steps == pytest.approx([0, -0.3, 0.3, 0, 0, 0], abs=1e-9)
    assert shared == pytest.approx([0.0], abs=1e-9)


def test_joined_sweep_worst_in_both_orders():
    # the larger error in the second part, then in the first
    small_first = [part([0, 1, 2], {1: 0.2}), part([2, 3, 4], {4: -0.7})]
    large_first = [part([0, 1, 2], {0: 0.7}), part([2, 3, 4], {3: 0.2})]
    for parts in (small_first, large_first):
        steps, _ = joined_sweep(parts, LSB, span=(0, 4))
        assert worst(steps) == pytest.approx(-0.7)


def test_joined_sweep_rejects_gaps_and_bad_parts():
    with pytest.raises(MeasureError):                 # part 2 does not start at 3
        joined_sweep([part([0, 1, 2, 3]), part([4, 5, 6])], LSB, span=(0, 6))
    with pytest.raises(MeasureError):                 # a skipped code inside a part
        joined_sweep([part([0, 1, 3]), part([3, 4, 5, 6])], LSB, span=(0, 6))
    with pytest.raises(MeasureError):                 # codes 5 and 6 never reached
        joined_sweep([part([0, 1, 2]), part([2, 3, 4])], LSB, span=(0, 6))
    with pytest.raises(MeasureError):                 # no parts at all
        joined_sweep([], LSB, span=(0, 6))


def test_reversals_counts_steps_against_code():
    assert reversals([1, 2, 3], [0.0, 0.1, 0.05]) == 1
    assert reversals([3, 2, 1], [0.1, 0.05, 0.06]) == 1
    assert reversals([1, 2, 3], [0.0, 0.1, 0.2]) == 0


def test_inl_endpoint_bow():
    codes = [8, 128, 248]
    levels = ideal(codes) + np.array([0, 0.4 * LSB, 0])
    assert inl_endpoint(codes, levels, LSB, 8, 248) == pytest.approx([0, 0.4, 0], abs=1e-9)
    with pytest.raises(MeasureError):
        inl_endpoint([8, 128], ideal([8, 128]), LSB, 8, 248)


# ---------------------------------------------------------------- time

def exponential(tau, final, start=1e-6, stop=5e-6, points=20001):
    time = np.linspace(0, stop, points)
    values = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, values


def test_settle_time_of_an_exponential():
    tau, final = 50e-9, 1.0
    band = final / 512
    time, values = exponential(tau, final)
    expected = tau * np.log(final / band)
    assert settle_time(time, values, 1e-6, final, band) == pytest.approx(expected, rel=0.01)


def test_settle_time_falling_and_unsettled():
    time, values = exponential(50e-9, -1.0)
    band = 1 / 512
    assert settle_time(time, values, 1e-6, -1.0, band) == pytest.approx(50e-9 * np.log(512), rel=0.01)
    time, values = exponential(5e-6, 1.0)
    with pytest.raises(MeasureError):
        settle_time(time, values, 1e-6, 1.0, 1 / 512)


def test_slew_sign_and_value():
    time = np.linspace(0, 1e-6, 1001)
    ramp = np.clip((time - 0.2e-6) * 10e6, 0, 3.0)        # 10 V/us up
    assert slew(time, ramp, 0.6, 2.4) == pytest.approx(10e6, rel=0.01)
    assert slew(time, 3.0 - ramp, 0.6, 2.4) == pytest.approx(-10e6, rel=0.01)
    with pytest.raises(MeasureError):
        slew(time, np.zeros_like(time), 0.6, 2.4)


def test_edges_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert edges(time, values, 0.5, True) == pytest.approx([0.5, 2.5])
    assert edges(time, values, 0.5, False) == pytest.approx([1.5])


# ---------------------------------------------------------------- reading

def test_read_wrdata_case():
    time, wave = read_wrdata(CASES / "wrdata_two.txt", ["out", "xdut.seln"])
    assert time.tolist() == [0.0, 1e-6, 2e-6]
    assert wave["out"].tolist() == [0.0, 1.5, 3.0]
    assert wave["xdut.seln"].tolist() == [0.0, 0.0, 3.3]
    assert sample(time, wave["out"], 1.5e-6)[0] == pytest.approx(2.25)


def test_read_wrdata_columns_by_name_in_any_order():
    _, wave = read_wrdata(CASES / "wrdata_two.txt", ["xdut.seln", "v(out)"])
    assert wave["xdut.seln"][-1] == 3.3
    assert wave["v(out)"][-1] == 3.0


def test_read_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["out"])
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_garbled.txt", ["out", "xdut.seln"])
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_no_header.txt", ["out"])
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_two.txt", ["out", "seln"])
    time, wave = read_wrdata(CASES / "wrdata_two.txt", ["out"])
    with pytest.raises(MeasureError):
        sample(time, wave["out"], 5e-6)


# ---------------------------------------------------------------- excursion

def glitch(depth, width=100e-9):
    """1 V held, a triangular dip of depth at 1 us, then a step up to 2 V at 3 us."""
    time = np.linspace(0, 4e-6, 4001)
    out = np.where(time < 3e-6, 1.0, 2.0)
    dip = np.clip(1 - np.abs(time - 1e-6) / (width / 2), 0, None) * depth
    return time, out - dip


def test_excursion_of_a_known_dip():
    time, out = glitch(0.05)
    peak, impulse = excursion(time, out, 0.5e-6, 3.9e-6, 1.0, 2.0)
    assert peak == pytest.approx(0.05, rel=1e-3)
    assert impulse == pytest.approx(0.5 * 0.05 * 100e-9, rel=1e-2)
    peak, _ = excursion(time, out, 0.5e-6, 3.9e-6, 2.0, 1.0)
    assert peak == pytest.approx(0.05, rel=1e-3)


def test_excursion_inside_the_span_is_zero():
    time, out = glitch(0.0)
    assert excursion(time, out, 0.5e-6, 3.9e-6, 1.0, 2.0) == (0.0, 0.0)


def test_excursion_above_the_span_counts_too():
    time = np.linspace(0, 1e-6, 1001)
    out = 1.0 + 0.02 * np.exp(-((time - 0.5e-6) / 20e-9) ** 2)
    peak, _ = excursion(time, out, 0, 1e-6, 0.9, 1.0)
    assert peak == pytest.approx(0.02, rel=1e-3)


def test_updates_excursion_picks_the_worst_in_both_orders():
    lsb = 3.3 / 256
    time = np.linspace(0, 3e-6, 3001)
    out = np.ones_like(time)
    out -= np.clip(1 - np.abs(time - 0.5e-6) / 50e-9, 0, None) * 3 * lsb
    out -= np.clip(1 - np.abs(time - 1.5e-6) / 50e-9, 0, None) * 1 * lsb
    peak, impulse, index = updates_excursion(time, out, [0.1e-6, 1.0e-6, 2.0e-6], lsb)
    assert (peak, index) == (pytest.approx(3.0, rel=1e-3), 0)
    peak, _, index = updates_excursion(time[::-1] * -1 + 3e-6, out[::-1], [1.0e-6, 2.0e-6, 2.9e-6], lsb)
    assert (peak, index) == (pytest.approx(3.0, rel=1e-3), 1)
    assert impulse == pytest.approx(3 * lsb * 50e-9 * 1e9, rel=1e-2)


def test_excursion_rejects_an_empty_window():
    time, out = glitch(0.05)
    with pytest.raises(MeasureError):
        excursion(time, out, 2e-6, 1e-6, 1.0, 2.0)
    with pytest.raises(MeasureError):
        excursion(time, out, 5e-6, 6e-6, 1.0, 2.0)
    with pytest.raises(MeasureError):
        updates_excursion(time, out, [1e-6], 0.01)


def test_spread_known_answer():
    lsb = 3.3 / 256
    assert spread([1.0, 1.0 + 0.1 * lsb, 1.0 - 0.05 * lsb], lsb) == pytest.approx(0.15)
    with pytest.raises(MeasureError):
        spread([1.0], lsb)


# ---------------------------------------------------------------- follower range

from figures import tracked_range


def test_tracked_range_of_a_clipping_follower():
    vdd = 3.3
    vin = np.arange(0, 3.3001, 0.005)
    vout = np.clip(vin, 0.6, 3.0) + 0.001          # 1 mV offset, clips below 0.6 and above 3.0
    low, high = tracked_range(vin, vout, vdd)
    lsb = vdd / 256
    assert low == pytest.approx(0.6 - lsb / 2, abs=0.006)
    assert high == pytest.approx(3.0 + lsb / 2, abs=0.006)


def test_tracked_range_rejects_a_dead_follower():
    vin = np.arange(0, 3.3001, 0.005)
    with pytest.raises(MeasureError):
        tracked_range(vin, np.zeros_like(vin) + 3.3, 3.3)


def test_read_wrdata_downward_sweep(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" v-sweep v(in)\n 3.0 3.0\n 1.5 1.5\n 0.0 0.0\n")
    scale, columns = read_wrdata(path, ["in"], downward=True)
    assert list(scale) == [3.0, 1.5, 0.0]
    with pytest.raises(MeasureError, match="backwards"):
        read_wrdata(path, ["in"])
