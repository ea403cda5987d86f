"""Waveform measurements"""

import math
import os

import numpy as np


def _vector(values, label):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{label} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{label} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{label} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{label} holds NaN or infinite values")
    return array


def _waveform(time, signal, label="signal"):
    time = _vector(time, "time")
    signal = _vector(signal, label)
    if time.size != signal.size:
        raise ValueError(f"time has {time.size} points but {label} has {signal.size}")
    if time.size < 2:
        raise ValueError("a waveform needs at least two points")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return time, signal


def _edges(edges, label):
    edges = _vector(edges, label)
    if edges.size > 1 and np.any(np.diff(edges) <= 0):
        raise ValueError(f"{label} do not increase")
    return edges


def _level(level):
    try:
        level = float(level)
    except (TypeError, ValueError):
        raise ValueError(f"level {level!r} is not a number") from None
    if not math.isfinite(level):
        raise ValueError("level is not finite")
    return level


# Wrdata files

def _aliases(name):
    name = name.strip().lower()
    names = [name]
    if name.startswith("v(") and name.endswith(")"):
        names.append(name[2:-1])
    elif "(" not in name:
        names.append(f"v({name})")
    return names


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from each requested name to its column, plus "time".
    Names match the header without regard to case, and a bare node name
    also matches its v(...) column (and the reverse), because ngspice keeps
    whichever form the wrdata command used.
    """
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not os.path.isfile(path):
        raise ValueError(f"no wrdata file at {path}")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    # Map header columns
    header = [word.lower() for word in lines[0].split()]
    if not header or header[0] != "time":
        raise ValueError(f"{path} has no wr_vecnames header starting with time")
    columns = {}
    for index, word in enumerate(header):
        columns.setdefault(word, index)
    wanted = {}
    for name in names:
        for alias in _aliases(name):
            if alias in columns:
                wanted[name] = columns[alias]
                break
        else:
            raise ValueError(f"vector {name!r} is not in {path} (has {' '.join(header[1:])})")

    # Parse the numeric rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise ValueError(f"{path} line {number} has {len(words)} columns, header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path} line {number} is not numeric: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise ValueError(f"{path} holds fewer than two points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds NaN or infinite values")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"time in {path} does not increase")

    # Keep the last of points whose times print alike: after a source's breakpoint ngspice takes steps
    # far below wrdata's ten significant digits.
    keep = np.append(np.diff(time) > 0, True)
    table = table[keep]
    time = table[:, 0]
    if time.size < 2:
        raise ValueError(f"{path} holds fewer than two distinct times")

    result = {"time": time}
    for name, index in wanted.items():
        result[name] = table[:, index].copy()
    return result


# Threshold crossings

def crossings(time, signal, level, direction):
    """Times where signal crosses level, by linear interpolation.

    A sample exactly at the level counts as below it, so a waveform that only
    touches the level does not cross it, and rising and falling crossings
    always alternate.
    """
    time, signal = _waveform(time, signal)
    level = _level(level)
    above = signal > level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', got {direction!r}")
    if index.size == 0:
        raise ValueError(f"signal never crosses {level:g} ({direction})")
    start, stop = signal[index], signal[index + 1]
    fraction = (level - start) / (stop - start)
    return time[index] + fraction * (time[index + 1] - time[index])


# Phase error between edge trains

def edge_pairs(ref_edges, fb_edges):
    """Pair each reference edge with a feedback edge within half a period.

    The period is the median spacing of the reference edges. A pair needs the
    two edges to be each other's nearest, so one feedback edge never serves
    two reference edges. Returns (reference indices, fb_time - ref_time).
    """
    ref = _edges(ref_edges, "reference edges")
    fb = _edges(fb_edges, "feedback edges")
    if ref.size < 2:
        raise ValueError("at least two reference edges are needed")
    half = 0.5 * float(np.median(np.diff(ref)))

    # Nearest feedback edge to each reference edge
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
    error = fb[nearest] - ref

    # Keep mutual nearest pairs inside half a period
    later = np.clip(np.searchsorted(ref, fb[nearest]), 0, ref.size - 1)
    earlier = np.clip(later - 1, 0, ref.size - 1)
    closest_ref = np.where(
        np.abs(ref[earlier] - fb[nearest]) <= np.abs(ref[later] - fb[nearest]), earlier, later)
    keep = (np.abs(error) < half) & (closest_ref == np.arange(ref.size))
    if not np.any(keep):
        raise ValueError("no feedback edge lies within half a reference period of a reference edge")
    return np.flatnonzero(keep), error[keep]


def edge_errors(ref_edges, fb_edges):
    """Signed fb_time - ref_time for every paired reference edge, in reference order.

    Positive means the feedback edge lags the reference edge.
    """
    return edge_pairs(ref_edges, fb_edges)[1]


def lock_error(ref_edges, fb_edges, last):
    """Largest |error| over the last `last` paired reference edges."""
    if isinstance(last, bool) or not isinstance(last, (int, np.integer)) or last < 1:
        raise ValueError(f"last must be a positive whole number, got {last!r}")
    last = int(last)
    errors = edge_errors(ref_edges, fb_edges)
    if errors.size < last:
        raise ValueError(f"only {errors.size} paired edges, {last} requested")
    return float(np.max(np.abs(errors[-last:])))


def initial_error(ref_edges, fb_edges):
    """|error| at the first paired reference edge."""
    return float(abs(edge_errors(ref_edges, fb_edges)[0]))


# Frequency and duty cycle

def frequency(time, signal, level=0.0):
    """Mean frequency in Hz from the rising crossings (at least three)."""
    rises = crossings(time, signal, level, "rise")
    if rises.size < 3:
        raise ValueError(f"{rises.size} rising crossings, at least 3 are needed")
    return float((rises.size - 1) / (rises[-1] - rises[0]))


def duty(time, signal, level=0.0):
    """Mean share of each whole period (rise to rise) spent above level, in percent."""
    time, signal = _waveform(time, signal)
    rises = crossings(time, signal, level, "rise")
    if rises.size < 2:
        raise ValueError("no whole period between two rising crossings")
    falls = crossings(time, signal, level, "fall")

    # Falls alternate with rises, so each period holds exactly one fall
    index = np.searchsorted(falls, rises[:-1])
    if np.any(index >= falls.size):
        raise ValueError("a whole period has no falling crossing")
    high = falls[index] - rises[:-1]
    period = np.diff(rises)
    if np.any(high <= 0) or np.any(high >= period):
        raise ValueError("falling crossings do not alternate with rising crossings")
    return float(100.0 * np.mean(high / period))


# Supply power

def average_power(time, volts, amps):
    """Mean power drawn from a supply over the record, in watts.

    Pass the supply's branch current as ngspice reports it, i(vdd). ngspice
    gives that current as negative when the source delivers power, so the
    result is -mean(v * i), integrated by the trapezoidal rule over time, and
    a supply feeding a load gives a positive figure. volts may be a single
    value for a constant supply or a waveform on the same time base.
    """
    time, amps = _waveform(time, amps, "current")
    if np.ndim(volts) == 0:
        volts = np.full(time.size, _level(volts))
    else:
        volts = _vector(volts, "voltage")
        if volts.size != time.size:
            raise ValueError(f"time has {time.size} points but voltage has {volts.size}")
    power = volts * amps
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(time))
    return float(-energy / (time[-1] - time[0]))
