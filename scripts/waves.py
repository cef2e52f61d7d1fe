"""Waveforms written by ngspice's wrdata, and the measurements taken on them."""

import math


class WaveError(Exception):
    """A waveform is missing, garbled or lacks the event asked for."""


def read_wrdata(path, names):
    """Read a wrdata file of len(names) vectors into {name: (times, values)}.

    wrdata writes a time column before every vector, so a row holds
    2 * len(names) numbers.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise WaveError(f"no waveform file {path}: {error}") from error
    columns = 2 * len(names)
    times, values = [], [[] for _ in names]
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from error
        if any(math.isnan(value) for value in numbers):
            raise WaveError(f"{path}:{number}: not a number")
        if times and numbers[0] < times[-1]:
            raise WaveError(f"{path}:{number}: time runs backwards")
        times.append(numbers[0])
        for index in range(len(names)):
            values[index].append(numbers[2 * index + 1])
    if len(times) < 2:
        raise WaveError(f"{path}: fewer than two samples")
    return {name: (times, values[index]) for index, name in enumerate(names)}


def value_at(wave, time):
    """Linear interpolation of a waveform at a time inside its span."""
    times, values = wave
    if not times[0] <= time <= times[-1]:
        raise WaveError(f"time {time} outside the waveform ({times[0]} to {times[-1]})")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span == 0:
        return values[high]
    fraction = (time - times[low]) / span
    return values[low] + fraction * (values[high] - values[low])


def crossings(wave, level, rising=True, start=None, stop=None):
    """Times at which a waveform crosses a level in one direction."""
    times, values = wave
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if rising and not (before < level <= after):
            continue
        if not rising and not (before > level >= after):
            continue
        fraction = (level - before) / (after - before)
        time = times[index - 1] + fraction * (times[index] - times[index - 1])
        if start is not None and time < start:
            continue
        if stop is not None and time > stop:
            continue
        found.append(time)
    return found


def first_crossing(wave, level, rising=True, start=None, stop=None):
    found = crossings(wave, level, rising, start, stop)
    if not found:
        edge = "rising" if rising else "falling"
        raise WaveError(f"no {edge} crossing of {level} between {start} and {stop}")
    return found[0]


def winner(levels):
    """The index of the one high input of a list of logic levels.

    Zero or two or more high inputs give no winner and raise, so do a
    missing waveform (None) and a level that is not a boolean.
    """
    if not levels:
        raise WaveError("no comparator levels")
    high = []
    for index, level in enumerate(levels):
        if level is None:
            raise WaveError(f"comparator {index} has no waveform")
        if not isinstance(level, bool):
            raise WaveError(f"comparator {index} level {level!r} is not a logic level")
        if level:
            high.append(index)
    if len(high) != 1:
        raise WaveError(f"no single winner: high inputs {high}")
    return high[0]
