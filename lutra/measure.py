# ---------------------------------------------------------------------------
# measure.py  Crossings, transitions and settling on waveforms
# ---------------------------------------------------------------------------
import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

NEIGHBOURS = 3


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------
def _waveform(time, values):
    time = np.asarray(time, dtype=np.float64)
    values = np.asarray(values, dtype=np.float64)
    if time.ndim != 1 or values.ndim != 1:
        raise MeasureError("time and values must be one-dimensional")
    if time.size != values.size:
        raise MeasureError(f"{time.size} time points but {values.size} values")
    if time.size < 2:
        raise MeasureError("waveform has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds a NaN or infinite value")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time is not strictly increasing")
    return time, values


def _number(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def _window(time, values, start, end):
    start, end = _number("start", start), _number("end", end)
    if not start < end:
        raise MeasureError(f"empty window [{start:.6e}, {end:.6e}]")
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"waveform [{time[0]:.6e}, {time[-1]:.6e}] does not cover "
                           f"[{start:.6e}, {end:.6e}]")
    inside = (time > start) & (time < end)
    edges = np.interp([start, end], time, values)
    return np.concatenate(([edges[0]], values[inside], [edges[1]]))


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------
def _solve(time, values, index, level):
    low = max(index - NEIGHBOURS, 0)
    high = min(index + NEIGHBOURS + 2, time.size)
    curve = PchipInterpolator(time[low:high], values[low:high])
    if values[index + 1] == level:
        return float(time[index + 1])
    return brentq(lambda moment: curve(moment) - level, time[index], time[index + 1],
                  xtol=1e-18, rtol=4 * np.finfo(float).eps)


def crossing(time, values, level, direction, after=None, before=None):
    time, values = _waveform(time, values)
    level = _number("level", level)
    if direction == "rise":
        offset = values - level
    elif direction == "fall":
        offset = level - values
    else:
        raise MeasureError(f"direction must be 'rise' or 'fall', not {direction!r}")

    # A sample exactly on the level ends the pair that reaches it
    pairs = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
    if after is not None:
        after = _number("after", after)
        pairs = pairs[time[pairs + 1] >= after]
    if before is not None:
        before = _number("before", before)
        pairs = pairs[time[pairs] <= before]

    for index in pairs:
        moment = _solve(time, values, int(index), level)
        if after is not None and moment < after:
            continue
        if before is not None and moment > before:
            break
        return moment
    window = f" in [{after}, {before}]" if after is not None or before is not None else ""
    raise MeasureError(f"no {direction} crossing of {level:g}{window}")


def transition(time, values, low, high, direction, after=None):
    low, high = _number("low", low), _number("high", high)
    if not low < high:
        raise MeasureError(f"low level {low:g} is not below high level {high:g}")
    if direction == "rise":
        first = crossing(time, values, low, "rise", after)
        return crossing(time, values, high, "rise", first) - first
    if direction == "fall":
        first = crossing(time, values, high, "fall", after)
        return crossing(time, values, low, "fall", first) - first
    raise MeasureError(f"direction must be 'rise' or 'fall', not {direction!r}")


# ---------------------------------------------------------------------------
# Levels
# ---------------------------------------------------------------------------
def settled(time, values, target, vdd, start, end, band=0.10):
    time, values = _waveform(time, values)
    target, vdd, band = _number("target", target), _number("vdd", vdd), _number("band", band)
    if vdd <= 0 or band <= 0:
        raise MeasureError("vdd and band must be positive")
    start, end = _number("start", start), _number("end", end)
    _window(time, values, start, end)

    tail = _window(time, values, end - (end - start) / 4, end)
    return bool(np.max(np.abs(tail - target)) <= band * vdd)


def excursion(time, values, level, start, end):
    time, values = _waveform(time, values)
    level = _number("level", level)
    return float(np.max(np.abs(_window(time, values, start, end) - level)))


def final_level(time, values, end):
    time, values = _waveform(time, values)
    end = _number("end", end)
    if end < time[0] or end > time[-1]:
        raise MeasureError(f"end {end:.6e} outside waveform [{time[0]:.6e}, {time[-1]:.6e}]")
    return float(np.interp(end, time, values))
