import math

import numpy


class WaveformError(ValueError):
    pass


def read(path):
    """Read a file written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise WaveformError(f"{path} holds {len(lines)} lines, too few for a waveform")

    names = [name.lower() for name in lines[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise WaveformError(f"{path} does not start with a time column and distinct names")

    try:
        table = numpy.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise WaveformError(f"{path} has a line that is not all numbers") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise WaveformError(f"{path} has rows of unequal length")
    if not numpy.all(numpy.isfinite(table)):
        raise WaveformError(f"{path} holds a value that is not finite")
    if numpy.any(numpy.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path} has time running backwards")

    return {name: table[:, index] for index, name in enumerate(names)}


def value_at(waves, name, time):
    times = waves["time"]
    if name not in waves:
        raise WaveformError(f"no signal {name} in the waveform")
    if not times[0] <= time <= times[-1]:
        raise WaveformError(f"{name} is asked for at {time:g} s, outside the run ({times[0]:g} to {times[-1]:g} s)")
    return float(numpy.interp(time, times, waves[name]))


def level(volts, supply):
    """1 above 70 % of the supply, 0 below 30 %, None between."""
    if not math.isfinite(volts):
        raise WaveformError("a sampled value is not finite")
    if volts > 0.7 * supply:
        return 1
    if volts < 0.3 * supply:
        return 0
    return None


def crossings(waves, name, threshold, rising):
    """Times at which a signal crosses the threshold in one direction, linearly interpolated."""
    times, values = waves["time"], waves[name]
    above = values > threshold
    found = []
    for index in numpy.nonzero(above[1:] != above[:-1])[0]:
        if bool(above[index + 1]) != rising:
            continue
        start, end = values[index], values[index + 1]
        share = (threshold - start) / (end - start)
        found.append(float(times[index] + share * (times[index + 1] - times[index])))
    return found
