"""Waveform measurements"""

import numpy


class MeasureError(Exception):
    pass


def crossing(time, value, level, edge, after=0.0):
    """First time after AFTER at which VALUE passes LEVEL going up (rise) or down (fall)."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    sign = 1.0 if edge == "rise" else -1.0
    above = sign * (value - level) >= 0
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if above[index] and not above[index - 1]:
            start, end = value[index - 1], value[index]
            share = (level - start) / (end - start)
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise MeasureError(f"no {edge} through {level:.4g} after {after:.4g}")


def last_above(time, value, level, after=0.0):
    """Last time after AFTER at which VALUE falls through LEVEL for good."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    chosen = None
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if value[index - 1] > level >= value[index]:
            start, end = value[index - 1], value[index]
            share = (start - level) / (start - end)
            chosen = time[index - 1] + share * (time[index] - time[index - 1])
    if chosen is None or value[-1] > level:
        raise MeasureError(f"the value does not stay under {level:.4g}")
    return chosen


def integral(time, value, start, end):
    """Trapezoid integral of VALUE from START to END."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {end:.4g} lies outside the run")
    inside = (time > start) & (time < end)
    points = numpy.concatenate(([start], time[inside], [end]))
    levels = numpy.interp(points, time, value)
    return float(numpy.sum((levels[1:] + levels[:-1]) * numpy.diff(points)) / 2)


def transition(time, value, low, high, edge, after=0.0):
    """Time between the LOW and HIGH levels on one edge."""
    if edge == "rise":
        return crossing(time, value, high, "rise", after) - crossing(time, value, low, "rise", after)
    return crossing(time, value, low, "fall", after) - crossing(time, value, high, "fall", after)
