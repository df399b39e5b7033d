from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture
def root():
    return ROOT


# SIGNALS

def trapezoid(time, rising, falling, edge=20e-12, vdd=0.7):
    """Clock with linear edges whose mid points sit at the given times, low before the first edge."""
    events = sorted([(t, vdd) for t in rising] + [(t, 0.0) for t in falling])
    corners_time = [time[0] - 1.0]
    corners_value = [0.0]
    for moment, value in events:
        corners_time += [moment - edge / 2, moment + edge / 2]
        corners_value += [corners_value[-1], value]
    return np.interp(time, corners_time, corners_value)


def loop_edges(errors, counts=None, reference_period=4e-9, ratio=16, delay=30e-12, start=1e-9):
    """Reference, output and ring edges of a loop with the given phase error in each cycle."""
    errors = np.asarray(errors, dtype=float)
    cycles = errors.size
    counts = np.full(cycles, ratio) if counts is None else np.asarray(counts)
    reference = start + reference_period * np.arange(cycles + 1)
    step = reference_period / ratio

    ring = [reference[k] + errors[k] + step * np.arange(ratio) for k in range(cycles)]
    ring.append(reference[-1] + errors[-1] + step * np.arange(ratio))
    output = [reference[k] + delay + reference_period / counts[k] * np.arange(counts[k]) for k in range(cycles)]
    return reference, np.concatenate(output), np.concatenate(ring)


@pytest.fixture
def clock():
    return trapezoid


@pytest.fixture
def loop():
    return loop_edges


# FILES

@pytest.fixture
def write_wrdata(tmp_path):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    def write(columns, name="wave.txt"):
        path = tmp_path / name
        names = list(columns)
        data = np.column_stack([columns[column] for column in names])
        header = " ".join(f"{column:<15}" for column in names)
        np.savetxt(path, data, fmt="% .8e", delimiter=" ", header=" " + header, comments="")
        return path
    return write
