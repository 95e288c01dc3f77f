# ------------------------------------------------------------------------------
# waves.py : ngspice raw files and waveform measurements
# ------------------------------------------------------------------------------

import math
import re

import numpy


class MeasureError(Exception):
    """A figure cannot be taken from the waveforms as given."""


# ==============================================================================
# Raw files
# ==============================================================================

def read_raw(path):
    """{vector name in lower case: array} of a real transient raw file, binary or ASCII."""
    with open(path, "rb") as stream:
        data = stream.read()
    marker = re.search(rb"^(Binary|Values):\r?\n", data, re.M)
    if not marker:
        raise MeasureError(f"{path}: no Binary: or Values: section")
    header = data[:marker.start()].decode(errors="replace")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", header))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header without variable and point counts") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex data, a transient was expected")
    listing = re.split(r"(?m)^Variables:", header, maxsplit=1)[-1].strip().splitlines()
    names = [line.split()[1].lower() for line in listing[:count] if len(line.split()) > 1]
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} announced")
    body = data[marker.end():]
    if marker.group(1) == b"Binary":
        if len(body) < 8 * count * points:
            raise MeasureError(f"{path}: cut off after {len(body)} bytes")
        table = numpy.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    else:
        numbers = re.findall(rb"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", body)
        values = [float(word) for index, word in enumerate(numbers) if index % (count + 1)]
        if len(values) < count * points:
            raise MeasureError(f"{path}: cut off after {len(values) // count} points")
        table = numpy.array(values[:count * points]).reshape(points, count)
    waves = {name: table[:, index].copy() for index, name in enumerate(names)}
    time = waves.get("time")
    if time is None or numpy.any(numpy.diff(time) <= 0):
        raise MeasureError(f"{path}: no rising time vector")
    return waves


def vector(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasureError(f"the waveforms hold no vector {name}") from None


# ==============================================================================
# Edges and pulses
# ==============================================================================

def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, linearly interpolated."""
    above = values > level
    index = numpy.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    start, stop = values[index], values[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def pulses(time, values, level):
    """(start, end) of every whole high pulse."""
    rises, falls = crossings(time, values, level, True), crossings(time, values, level, False)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            found.append((rise, later[0]))
    return found


def first_after(times, moment):
    later = times[times > moment]
    if not len(later):
        raise MeasureError(f"no edge after {moment * 1e9:.3f} ns")
    return later[0]


# ==============================================================================
# Averages and the fundamental
# ==============================================================================

def window(time, values, start, stop):
    """The samples inside [start, stop], with both ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run "
                           f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    return points, numpy.interp(points, time, values)


def average(time, values, start, stop):
    points, samples = window(time, values, start, stop)
    return numpy.trapezoid(samples, points) / (stop - start)


def fundamental(time, values, frequency, start, stop):
    """Complex amplitude c of values = Re(c exp(j w t)) over whole periods."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"the window holds {periods:.4f} periods, not a whole number")
    points, samples = window(time, values, start, stop)
    omega = 2 * math.pi * frequency
    return 2 * numpy.trapezoid(samples * numpy.exp(-1j * omega * points), points) / (stop - start)


def dbm(amplitude, load=50.0):
    power = abs(amplitude) ** 2 / (2 * load)
    if power <= 0:
        raise MeasureError("no output power")
    return 10 * math.log10(power / 1e-3)
