"""ngspice output readers"""

import math
import re
from pathlib import Path

import numpy as np


class SpiceOutputError(Exception):
    """An ngspice output file or log is missing, empty or malformed."""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOG_LINE = re.compile(r"^\s*([A-Za-z_][\w.()\[\],:#+-]*)\s*=\s*(\S+)")


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceOutputError(f"{path}: file not found")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise SpiceOutputError(f"{path}: file is empty")
    return text


def read_wrdata(path, vectors, complex_values=False):
    """Read a wrdata file with its scale repeated before every vector.

    Returns the scale and a list of arrays, one per vector (complex when
    complex_values is set, in which case each vector is written as re, im).
    """
    if vectors < 1:
        raise ValueError("at least one vector is needed")
    width = 3 if complex_values else 2
    columns = vectors * width
    text = read_text(path)

    # parse every row
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != columns:
            raise SpiceOutputError(
                f"{path}:{number}: {len(tokens)} columns, expected {columns}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise SpiceOutputError(f"{path}:{number}: non-numeric value in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise SpiceOutputError(f"{path}:{number}: NaN or infinite value")
        rows.append(values)
    data = np.array(rows)

    # check the repeated scale
    scale = data[:, 0]
    for index in range(1, vectors):
        if not np.array_equal(data[:, index * width], scale):
            raise SpiceOutputError(f"{path}: scale of vector {index + 1} differs from the first")

    # split into vectors
    result = []
    for index in range(vectors):
        base = index * width
        if complex_values:
            result.append(data[:, base + 1] + 1j * data[:, base + 2])
        else:
            result.append(data[:, base + 1].copy())
    return scale, result


def parse_log_values(text):
    """Collect the `name = number` lines of an ngspice log.

    A name seen more than once keeps its last value. Values that are not
    numbers are kept as text, so that asking for them raises.
    """
    values = {}
    for line in text.splitlines():
        match = LOG_LINE.match(line)
        if match:
            values[match.group(1)] = match.group(2)
    return values


def log_values(text, names, source="log"):
    """Return the named numbers from an ngspice log as floats."""
    found = parse_log_values(text)
    result = {}
    for name in names:
        if name not in found:
            raise SpiceOutputError(f"{source}: no value for {name}")
        token = found[name]
        if not re.fullmatch(NUMBER, token):
            raise SpiceOutputError(f"{source}: {name} = {token} is not a number")
        value = float(token)
        if not math.isfinite(value):
            raise SpiceOutputError(f"{source}: {name} is not finite")
        result[name] = value
    return result


def read_log_values(path, names):
    return log_values(read_text(path), names, source=str(path))
