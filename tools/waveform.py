"""Waveform tables written by ngspice wrdata, and their crossings."""

import bisect


class WaveformError(Exception):
    pass


def read_table(path, required):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path} holds fewer than two samples")

    # Map the header to columns
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise WaveformError(f"{path} repeats a column name")
    missing = [name for name in required if name not in names]
    if missing:
        raise WaveformError(f"{path} lacks " + ", ".join(missing))
    columns = {name: [] for name in names}

    # Read the samples
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path} line {number} is not numeric") from None
        for name, value in zip(names, values):
            columns[name].append(value)

    # Check the time axis
    times = columns[names[0]]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise WaveformError(f"{path} has a time axis that runs backwards")
    columns["time"] = times
    return columns


def value_at(times, values, when):
    """Linear interpolation of a sampled waveform at one instant."""
    if when <= times[0]:
        return values[0]
    if when >= times[-1]:
        return values[-1]
    index = bisect.bisect_right(times, when)
    span = times[index] - times[index - 1]
    if span <= 0:
        return values[index]
    share = (when - times[index - 1]) / span
    return values[index - 1] + share * (values[index] - values[index - 1])


def crossings(times, values, level, rising=True, start=None, stop=None):
    """Interpolated instants at which the waveform passes the level."""
    found = []
    for index in range(1, len(times)):
        if start is not None and times[index] <= start:
            continue
        if stop is not None and times[index - 1] >= stop:
            break
        before, after = values[index - 1], values[index]
        if rising and not (before < level <= after):
            continue
        if not rising and not (before > level >= after):
            continue
        share = (level - before) / (after - before)
        when = times[index - 1] + share * (times[index] - times[index - 1])
        if (start is None or when > start) and (stop is None or when < stop):
            found.append(when)
    return found


def print_figures(result):
    """Print each figure as name = value, the form signoff reads."""
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
