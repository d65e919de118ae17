"""Crossing times, bit reads and worst-case picks on simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    """A measurement found nothing where the circuit should have acted."""


def crossings(time, value, level, edge="either", start=0.0, stop=np.inf):
    """Times in [start, stop] at which value crosses level, linearly interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("a crossing needs a time and a value vector of one length")
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    elif edge != "either":
        raise MeasureError(f"edge is rise, fall or either, not {edge}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    found = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return found[(found >= start) & (found <= stop)]


def first_crossing(time, value, level, edge="either", start=0.0, stop=np.inf):
    found = crossings(time, value, level, edge, start, stop)
    if found.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:g} between {start:g} and {stop:g}")
    return float(found[0])


def last_crossing(time, value, level, edge="either", start=0.0, stop=np.inf):
    found = crossings(time, value, level, edge, start, stop)
    if found.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:g} between {start:g} and {stop:g}")
    return float(found[-1])


def level_at(time, value, when):
    """The value at a time inside the run."""
    time = np.asarray(time, float)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, value))


def read_bits(time, waves, when, low, high):
    """The word on the given waves at one time, as 0 or 1 a bit; a level between low and high fails."""
    bits = []
    for index, value in enumerate(waves):
        level = level_at(time, value, when)
        if low < level < high:
            raise MeasureError(f"bit {index} is {level:.3f} V at {when * 1e9:.2f} ns, neither 0 nor 1")
        bits.append(int(level >= high))
    return bits


def bit_errors(read, expected):
    if len(read) != len(expected):
        raise MeasureError(f"{len(read)} bits read against {len(expected)} expected")
    return sum(int(a) != int(b) for a, b in zip(read, expected))


def settle_time(time, value, start, final, band, stop=np.inf):
    """First time after start from which value stays within band of final until stop."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise MeasureError("the settling window holds no points")
    t, v = time[window], value[window]
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if outside.size == 0:
        return float(t[0])
    if outside[-1] == t.size - 1:
        raise MeasureError(f"the value is still outside {final:g} +- {band:g} at {t[-1]:g} s")
    k = outside[-1]
    edge = final + band if v[k] > final else final - band
    return float(t[k] + (edge - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def worst(values, larger_is_worse=True):
    """The worst of several (value, label) pairs, whatever their order."""
    values = list(values)
    if not values:
        raise MeasureError("no value to pick the worst of")
    for value, label in values:
        if not np.isfinite(value):
            raise MeasureError(f"{label} has no finite value")
    return max(values, key=lambda pair: pair[0]) if larger_is_worse else min(values, key=lambda pair: pair[0])
