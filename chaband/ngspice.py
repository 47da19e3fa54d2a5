"""Reader of ngspice wrdata output"""

import math
from pathlib import Path

import numpy as np


class OutputError(ValueError):
    """An ngspice output file that cannot be read as it should be."""


def read_rows(path, text, width, error):
    """Rows of finite numbers, width to a row, from the text of a wrdata file; error is the exception raised."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != width:
            raise error(f"{path}:{number}: {len(words)} columns, not {width}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise error(f"{path}:{number}: a value is not a number") from None
        if not all(map(math.isfinite, values)):
            raise error(f"{path}:{number}: a value is not finite")
        rows.append(values)
    return rows


def read_wrdata(path, names):
    """Columns of a wrdata file as {name: array} plus the time axis under 'time'.

    wrdata writes a time column before each vector, so a file of k vectors has
    2k columns, and every time column must be the same.
    """
    path = Path(path)
    if not path.is_file():
        raise OutputError(f"{path} does not exist")
    rows = read_rows(path, path.read_text(errors="replace"), 2 * len(names), OutputError)
    if len(rows) < 2:
        raise OutputError(f"{path} holds {len(rows)} rows")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(table[:, 0::2] != time[:, None]):
        raise OutputError(f"{path}: the vectors do not share one time axis")
    if np.any(np.diff(time) <= 0):
        raise OutputError(f"{path}: time does not rise")
    columns = {"time": time}
    columns.update({name: table[:, 2 * index + 1] for index, name in enumerate(names)})
    return columns


def sample_bits(time, voltage, instants, supply, margin=0.1):
    """Logic levels of a waveform at each instant, which must lie within margin of a rail there."""
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise OutputError("a sampling instant lies outside the run")
    values = np.interp(instants, time, voltage)
    undecided = np.abs(values - supply / 2) > supply * (0.5 - margin)
    if not np.all(undecided):
        bad = int(np.argmin(undecided))
        raise OutputError(f"the output is {values[bad]:.3f} V at {instants[bad] * 1e9:.3f} ns, between the rails")
    return values > supply / 2


def thermometer_levels(bits):
    """Level from -2 to 2 of each sample of four thermometer bits (rows of four), and the number of bubbled samples."""
    bits = np.asarray(bits, dtype=bool)
    if bits.ndim != 2 or bits.shape[1] != 4:
        raise OutputError("the code needs four bits in each sample")
    ones = bits.sum(axis=1)
    ordered = np.sort(bits, axis=1)[:, ::-1]
    bubbles = int(np.any(ordered != bits, axis=1).sum())
    return ones - 2, bubbles
