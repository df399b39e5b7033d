"""Edge times, periods, counts and power from ngspice wrdata files."""

from pathlib import Path

import numpy as np

VDD = 0.7
HYSTERESIS = 0.02  # V either side of the level


class MeasurementError(Exception):
    """A waveform or edge series that cannot be measured."""


# READING

class Waveform:
    """Columns of one wrdata file, looked up by name without regard to case."""

    def __init__(self, columns, source="waveform"):
        self.source = str(source)
        self.names = list(columns)
        self._columns = {name.lower(): values for name, values in columns.items()}

    @property
    def time(self):
        return self._columns["time"]

    def __getitem__(self, name):
        try:
            return self._columns[name.lower()]
        except KeyError:
            known = " ".join(self.names)
            raise MeasurementError(f"{self.source}: no column {name!r} (columns are {known})") from None

    def __contains__(self, name):
        return name.lower() in self._columns

    def __len__(self):
        return len(self.names)


def read_wrdata(path, columns=()):
    """Read a file written with wr_singlescale and wr_vecnames, and check that every named column is there."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None

    lines = text.rstrip().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # header
    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise MeasurementError(
            f"{path}: the first line must name the columns, time first "
            "(write the file with wr_vecnames and wr_singlescale set)")
    seen = set()
    for name in names:
        if name.lower() in seen:
            raise MeasurementError(
                f"{path}: column {name!r} appears twice (write the file with wr_singlescale set)")
        seen.add(name.lower())
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")

    # rows
    rows = lines[1:]
    lengths = np.fromiter((len(row.split()) for row in rows), dtype=np.int64, count=len(rows))
    wrong = np.flatnonzero(lengths != len(names))
    if wrong.size:
        row = int(wrong[0])
        raise MeasurementError(
            f"{path}:{row + 2}: {lengths[row]} fields where the header names {len(names)}")
    try:
        data = np.loadtxt(rows, dtype=float, comments=None, ndmin=2)
    except ValueError as error:
        for row, line in enumerate(rows):
            for field in line.split():
                try:
                    float(field)
                except ValueError:
                    raise MeasurementError(f"{path}:{row + 2}: {field!r} is not a number") from None
        raise MeasurementError(f"{path}: {error}") from None

    # values
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise MeasurementError(f"{path}:{row + 2}: {names[column]} is {data[row, column]}")
    steps = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if steps.size:
        row = int(steps[0]) + 1
        raise MeasurementError(
            f"{path}:{row + 2}: time {data[row, 0]:.9g} does not follow {data[row - 1, 0]:.9g}")

    waveform = Waveform({name: data[:, index] for index, name in enumerate(names)}, path)
    missing = [name for name in columns if name not in waveform]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} (columns are {' '.join(names)})")
    return waveform


# EDGES

def check_edges(edges, what="edges"):
    """Edge times as a float array, finite and in increasing order."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasurementError(f"{what}: expected a one-dimensional series of times")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{what}: NaN or infinite edge time")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{what}: edge times do not increase")
    return edges


def crossings(time, signal, edge="rise", level=VDD / 2, hysteresis=HYSTERESIS):
    """Times at which the signal crosses the level, interpolated linearly between samples.

    A rising edge is counted once the signal has been below level - hysteresis and
    then goes above level + hysteresis. Its time is the last crossing of the level
    on the way, so ripple inside the band gives one edge. Falling edges mirror this.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasurementError("time and signal must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("NaN or infinite sample in time or signal")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")
    if edge == "fall":
        signal, level = -signal, -level
    elif edge != "rise":
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # band state, -1 below and +1 above
    state = np.zeros(signal.size, dtype=np.int8)
    state[signal < level - hysteresis] = -1
    state[signal > level + hysteresis] = 1
    outside = np.flatnonzero(state)
    exits = outside[1:][np.diff(state[outside]) == 2]

    # last crossing of the level before each exit
    upward = np.flatnonzero((signal[:-1] < level) & (signal[1:] >= level))
    index = upward[np.searchsorted(upward, exits) - 1]

    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def differential_crossings(time, plus, minus, edge="rise", hysteresis=HYSTERESIS):
    """Times at which plus - minus crosses zero, the phase of a pseudo-differential pair."""
    plus = np.asarray(plus, dtype=float)
    minus = np.asarray(minus, dtype=float)
    if plus.shape != minus.shape:
        raise MeasurementError("the two halves of a pair must be of equal length")
    return crossings(time, plus - minus, edge, 0.0, hysteresis)


# PERIODS AND COUNTS

def periods(edges):
    return np.diff(check_edges(edges))


def mean_period(edges, start=None, stop=None):
    """Mean period of the edges that fall inside [start, stop]."""
    edges = check_edges(edges)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 2:
        raise MeasurementError(f"{edges.size} edge(s) in the span, two at least are needed for a period")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def frequency(edges, start=None, stop=None):
    return 1 / mean_period(edges, start, stop)


def count_edges(reference_edges, edges):
    """Number of edges in each reference cycle [t_k, t_k+1)."""
    reference = check_edges(reference_edges, "reference edges")
    below = np.searchsorted(check_edges(edges), reference, side="left")
    return np.diff(below)


# POWER

def average_power(time, voltage, current, start=None, stop=None):
    """Time average of -v*i over [start, stop], which is positive for a source that delivers power.

    The samples are integrated by the trapezoid rule because ngspice steps are
    uneven, and a plain mean of the samples would weight the busy edges.
    """
    time = np.asarray(time, dtype=float)
    power = -np.broadcast_to(np.asarray(voltage, dtype=float), time.shape) * np.asarray(current, dtype=float)
    if time.ndim != 1 or time.size < 2 or power.shape != time.shape:
        raise MeasurementError("time, voltage and current must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(power))):
        raise MeasurementError("NaN or infinite sample in time, voltage or current")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"span {start:.6g} to {stop:.6g} s is not inside the record ({time[0]:.6g} to {time[-1]:.6g} s)")

    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))
    return np.sum((values[1:] + values[:-1]) * np.diff(times)) / (2 * (stop - start))
