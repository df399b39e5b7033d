"""Seeded threshold draws on the devices of chosen subcircuits, and the statistics of the results."""

import re

import numpy as np

from gibrax.waveform import MeasurementError

SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
DEVICE = re.compile(r"^\s*N\S*\s", re.I)


def seeded_netlist(text, cells, seed, sigma, unwritten=()):
    """The netlist with delvtrand on every device of the named subcircuits, and the draws by device.

    Draws come from one generator in the order the devices are written, so a seed gives the
    same draws whatever else the netlist holds. Every named subcircuit must be there once and
    hold devices. Cells in unwritten are drawn but left nominal in the text, so that the other
    cells keep the draws they have with every cell written.
    """
    wanted = {cell.lower() for cell in cells}
    left = {cell.lower() for cell in unwritten}
    if not left <= wanted:
        raise MeasurementError(f"cells {', '.join(sorted(left - wanted))} are left nominal but not drawn")
    generator = np.random.default_rng(seed)
    draws = {}
    seen = set()
    lines = text.splitlines()
    current = None
    for index, line in enumerate(lines):
        opening = SUBCIRCUIT.match(line)
        if opening:
            if current is not None:
                raise MeasurementError(f"line {index + 1}: .subckt {opening.group(1)} inside {current}")
            name = opening.group(1).lower()
            current = name
            if name in wanted:
                if name in seen:
                    raise MeasurementError(f"subcircuit {name} is defined twice")
                seen.add(name)
            continue
        if ENDS.match(line):
            current = None
            continue
        if current not in wanted or not DEVICE.match(line):
            continue
        if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            raise MeasurementError(f"line {index + 1}: a device continued on the next line is not handled")
        if re.search(r"\bdelvtrand\s*=", line, re.I):
            raise MeasurementError(f"line {index + 1}: the device already sets delvtrand")
        body, _, comment = line.partition(";")
        value = float(generator.normal(0.0, sigma))
        draws[f"{current}.{body.split()[0].lower()}"] = value
        if current not in left:
            lines[index] = f"{body.rstrip()} delvtrand={value:.6e}" + (f" ;{comment}" if comment else "")
    missing = sorted(wanted - seen)
    if missing:
        raise MeasurementError(f"no subcircuit {', '.join(missing)} in the netlist")
    empty = sorted(cell for cell in wanted if not any(key.startswith(cell + ".") for key in draws))
    if empty:
        raise MeasurementError(f"no device in {', '.join(empty)}")
    return "\n".join(lines) + "\n", draws


def spread(values, sigmas=4):
    """Mean, sample sigma and |mean| + sigmas times sigma of a set of results."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError("two results at least are needed for a spread")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("NaN or infinite result among the draws")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return mean, sigma, abs(mean) + sigmas * sigma
