"""Reading ngspice wrdata files and finding logic edges in them."""

import math
import os
import re
import sys

import numpy as np


# Lowest supply at which the detector operates
SUPPLY_MIN = 1.1


class WaveformError(Exception):
    pass


def read(path, names):
    """Return {name: array} for the named columns of a wrdata file with its header line.

    The bench writes the file with `set wr_singlescale` and `set wr_vecnames`, so the first
    line holds the vector names and every other line one time point.
    """
    if not os.path.exists(path):
        raise WaveformError(f"{path}: waveform file is missing")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: waveform file is empty")

    header = lines[0].split()
    for name in names:
        if name not in header:
            raise WaveformError(f"{path}: no column '{name}' (columns: {' '.join(header)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two time points")

    data = np.array(rows)
    columns = {name: data[:, header.index(name)] for name in names}
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    columns["time"] = time
    return columns


def cross(time, signal, level, start=None, rising=None):
    """Times where signal crosses level (array or scalar), linearly interpolated.

    rising=True keeps upward crossings, False downward ones, None both. Returns a list of
    (time, direction) pairs with direction +1 or -1.
    """
    level = np.broadcast_to(level, signal.shape)
    above = signal > level
    edges = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        direction = 1 if above[index + 1] else -1
        if rising is True and direction < 0 or rising is False and direction > 0:
            continue
        d0 = signal[index] - level[index]
        d1 = signal[index + 1] - level[index + 1]
        share = d0 / (d0 - d1) if d0 != d1 else 0.0
        when = time[index] + share * (time[index + 1] - time[index])
        if start is not None and when < start:
            continue
        edges.append((when, direction))
    return edges


def at(time, signal, when):
    """Signal value at a time, linearly interpolated."""
    return float(np.interp(when, time, signal))


def printed(log, name):
    """The number that a deck printed as 'name = value'."""
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise WaveformError(f"no '{name} =' in the simulator's output")
    try:
        return float(match.group(1))
    except ValueError:
        raise WaveformError(f"'{name} = {match.group(1)}' is not a number") from None


def list_lines(path, heading, what):
    """Lines after the heading of a list file that a deck wrote with echo and print, stripped,
    without blank lines."""
    if not os.path.exists(path):
        raise WaveformError(f"{path}: {what} is missing")
    with open(path) as handle:
        lines = [line.strip() for line in handle.read().splitlines() if line.strip()]
    if not lines or lines[0] != heading:
        raise WaveformError(f"{path}: no '{heading}' header")
    return lines[1:]


def printed_values(path, lines, first, names):
    """Values of the consecutive lines 'name = value' that ngspice's print wrote into a list file,
    from lines[first] on. lines holds the file's lines after its heading."""
    values = []
    for offset, name in enumerate(names):
        line = lines[first + offset]
        number = first + offset + 2
        fields = line.split()
        if len(fields) != 3 or fields[0] != name or fields[1] != "=":
            raise WaveformError(f"{path}:{number}: expected '{name} = value', got '{line}'")
        try:
            values.append(float(fields[2]))
        except ValueError:
            raise WaveformError(f"{path}:{number}: '{fields[2]}' is not a number") from None
    return values


def high_at(time, signal, supply, when):
    """True where a digital node is above half the supply at a time, both interpolated."""
    return at(time, signal, when) > 0.5 * at(time, supply, when)


def logic(signal, supply):
    """True where a digital node is above half the supply."""
    return signal > 0.5 * supply


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return folder


def main(measure, filename):
    """Shared entry point: measure(path) returns [(name, value)], printed as 'name = value'.

    A measurement that can't be made prints its reason on stderr and exits 1.
    """
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(run_folder_or_exit(), filename)
    try:
        figures = measure(path)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def run_folder_or_exit():
    try:
        return run_folder()
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
