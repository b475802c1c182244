#------------------------------------------------------------------------------
# measure.py  waveform reading and DAC figures for the benches
#------------------------------------------------------------------------------
"""Measurements that the robrail benches print.

Every function raises MeasureError when its input cannot give a figure, so a
bench whose waveform is missing or garbled fails instead of printing a zero.
"""
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- reading

def read_wrdata(path, names, downward=False):
    """Reads an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    The first line names the columns (the scale, such as time, then v(out),
    v(xdut.seln), i(vvdd) ...).  A vector is asked for by its name with or without v( ), so "out"
    finds v(out).  Returns (time, {name: values}).  The scale must rise, or
    fall with downward=True (a DC sweep run from its top).
    """
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = [name.lower() for name in lines[0]]
    try:
        float(header[0])
        raise MeasureError(f"{path}: first line is not a header of vector names")
    except ValueError:
        pass
    columns = {}
    for name in names:
        wanted = [name.lower(), f"v({name.lower()})"]
        found = [index for index, column in enumerate(header) if column in wanted]
        if len(found) != 1:
            raise MeasureError(f"{path}: {len(found)} columns named {name}")
        columns[name] = found[0]
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {len(header)}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {' '.join(fields)}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    if downward and np.any(np.diff(time) > 0):
        raise MeasureError(f"{path}: a downward sweep's scale rises")
    if not downward and np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, index] for name, index in columns.items()}


def sample(time, values, at):
    """Linear interpolation of a waveform at the given times."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError(f"sample time outside the waveform "
                           f"({at.min():.3e} to {at.max():.3e} s)")
    return np.interp(at, time, values)


def edges(time, values, threshold, rising=True):
    """Times at which the waveform crosses threshold in the given direction."""
    above = values > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


# ---------------------------------------------------------------- linearity

def worst(values):
    """The entry of largest magnitude, with its sign; the first such on a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def steps_lsb(levels, lsb):
    """Code-to-code steps in LSB, in the order that the codes were applied."""
    if lsb <= 0:
        raise MeasureError(f"LSB must be positive, got {lsb}")
    levels = np.asarray(levels, dtype=float)
    if levels.size < 2:
        raise MeasureError("need at least two levels for a step")
    return np.diff(levels) / lsb


def dnl(codes, levels, lsb):
    """DNL of each step between successive applied codes, in LSB.

    The step is divided by its code difference, so an upward and a downward
    ramp give the same sign for the same error: DNL = dV/(dcode*LSB) - 1.
    """
    codes = np.asarray(codes, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if codes.shape != levels.shape:
        raise MeasureError("codes and levels differ in length")
    dcode = np.diff(codes)
    if np.any(dcode == 0):
        raise MeasureError("two successive samples with the same code")
    return np.diff(levels) / (dcode * lsb) - 1.0


def joined_sweep(parts, lsb, span=(0, 255)):
    """DNL of every step of a sweep run in parts, and the parts' agreement.

    parts: [(codes, levels)] in stepping order, each part stepping one code at
    a time, and each part after the first starting at the code on which the
    one before it ended.  Returns (steps, shared): the DNL of every step in
    LSB, in stepping order, and for each shared code the later part's level
    minus the earlier part's, in LSB.  The steps must cover every code of
    span once, so a missing or misplaced part fails.
    """
    if not parts:
        raise MeasureError("a sweep with no parts")
    steps, shared, seen = [], [], []
    for index, (codes, levels) in enumerate(parts):
        codes = np.asarray(codes, dtype=float)
        levels = np.asarray(levels, dtype=float)
        if codes.size < 2 or np.any(np.abs(np.diff(codes)) != 1) or \
                np.unique(np.sign(np.diff(codes))).size != 1:
            raise MeasureError(f"part {index + 1}: codes do not step by one code in one direction")
        if index:
            before_codes, before_levels = parts[index - 1]
            if codes[0] != before_codes[-1]:
                raise MeasureError(f"part {index + 1} starts at code {codes[0]:.0f}, "
                                   f"not at {before_codes[-1]:.0f} where part {index} ended")
            shared.append((levels[0] - before_levels[-1]) / lsb)
            seen.extend(codes[1:])
        else:
            seen.extend(codes)
        steps.extend(dnl(codes, levels, lsb))
    if sorted(seen) != list(range(span[0], span[1] + 1)):
        raise MeasureError(f"the parts do not cover codes {span[0]} to {span[1]} once each")
    return np.array(steps), np.array(shared)


def reversals(codes, levels):
    """Count of steps whose output moves against the code."""
    codes = np.asarray(codes, dtype=float)
    levels = np.asarray(levels, dtype=float)
    return int(np.sum(np.sign(np.diff(levels)) * np.sign(np.diff(codes)) < 0))


def inl_endpoint(codes, levels, lsb, first, last):
    """INL in LSB against the straight line through codes first and last."""
    codes = list(codes)
    if first not in codes or last not in codes:
        raise MeasureError(f"end-point codes {first} and {last} must both be measured")
    levels = np.asarray(levels, dtype=float)
    v_first, v_last = levels[codes.index(first)], levels[codes.index(last)]
    slope = (v_last - v_first) / (last - first)
    if slope <= 0:
        raise MeasureError("end-point line does not rise")
    line = v_first + slope * (np.asarray(codes, dtype=float) - first)
    return (levels - line) / lsb


# ---------------------------------------------------------------- time

def settle_time(time, values, start, final, band):
    """Time from start until the waveform last leaves final +- band."""
    if band <= 0:
        raise MeasureError("settling band must be positive")
    window = time >= start
    if not np.any(window):
        raise MeasureError("start time after the end of the waveform")
    t, v = time[window], values[window]
    outside = np.abs(v - final) > band
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(t) - 1:
        raise MeasureError("waveform has not settled by its end")
    # interpolate the last crossing into the band
    v0, v1 = v[last], v[last + 1]
    edge = final + math.copysign(band, v0 - final)
    t_cross = t[last] + (edge - v0) * (t[last + 1] - t[last]) / (v1 - v0)
    return float(t_cross - start)


def slew(time, values, low, high):
    """Slew rate in V/s between the levels low and high (10-90 style).

    Positive for a rising edge, negative for a falling one: the first crossing
    of each level after the waveform leaves its start decides the direction.
    """
    if high <= low:
        raise MeasureError("slew levels must satisfy low < high")
    up_low, up_high = edges(time, values, low, True), edges(time, values, high, True)
    down_high, down_low = edges(time, values, high, False), edges(time, values, low, False)
    candidates = []
    if up_low.size and up_high.size and up_high[up_high > up_low[0]].size:
        t_high = up_high[up_high > up_low[0]][0]
        candidates.append((up_low[0], (high - low) / (t_high - up_low[0])))
    if down_high.size and down_low.size and down_low[down_low > down_high[0]].size:
        t_low = down_low[down_low > down_high[0]][0]
        candidates.append((down_high[0], -(high - low) / (t_low - down_high[0])))
    if not candidates:
        raise MeasureError("no complete edge between the slew levels")
    return float(min(candidates)[1])


def excursion(time, values, start, stop, old, new):
    """OUT outside the span of its old and new levels between start and stop.

    Returns (peak, impulse): the largest distance outside [min(old, new),
    max(old, new)] in volts, and its time integral in volt-seconds.
    """
    if stop <= start:
        raise MeasureError("excursion window must have stop after start")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"excursion window {start:.4e} to {stop:.4e} s holds no samples")
    t, v = time[window], values[window]
    low, high = min(old, new), max(old, new)
    outside = np.maximum(v - high, 0.0) + np.maximum(low - v, 0.0)
    return float(outside.max()), float(np.trapezoid(outside, t))


def updates_excursion(time, values, marks, lsb):
    """Worst excursion over the updates between successive sample marks.

    marks: times at which OUT holds the code of one update, in order; update k
    runs from marks[k] to marks[k + 1].  Returns (peak in LSB, impulse in nV s,
    index of the update with the highest peak).
    """
    marks = np.asarray(marks, dtype=float)
    if marks.size < 2:
        raise MeasureError("need two marks for an update")
    levels = sample(time, values, marks)
    peaks, impulses = [], []
    for index in range(marks.size - 1):
        peak, impulse = excursion(time, values, marks[index], marks[index + 1],
                                  levels[index], levels[index + 1])
        peaks.append(peak)
        impulses.append(impulse)
    worst_update = int(np.argmax(peaks))
    return peaks[worst_update] / lsb, max(impulses) * 1e9, worst_update


def spread(levels, lsb):
    """Largest minus smallest of one code's levels, in LSB."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 2:
        raise MeasureError("a spread needs at least two levels")
    return float((levels.max() - levels.min()) / lsb)


# ---------------------------------------------------------------- printing

def report(figures, stream=sys.stdout):
    """Prints figures as 'name = value', the form the sign-off reads."""
    for name, value in figures.items():
        if value is None or not math.isfinite(float(value)):
            raise MeasureError(f"figure {name} has no finite value")
        stream.write(f"{name} = {float(value):.6g}\n")
