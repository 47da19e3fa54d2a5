"""Modulator post-processing"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from .ngspice import OutputError, read_wrdata, sample_bits, thermometer_levels
from .spectrum import SpectrumError, tone_sndr

BITS = ("d0", "d1", "d2", "d3")
OUTPUTS = ("vop", "von")
COMMON_MODE = 0.9


def deck_value(log_text, name):
    """A value that the deck printed as 'name = number'; it must be printed exactly once."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log_text)
    if len(found) != 1:
        raise OutputError(f"the deck printed {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise OutputError(f"the deck printed {name} = {found[0]}, which is not a number") from None


def sample_codes(columns, supply, period, first_edge, points, delay=1):
    """Levels read from d0..d3 at the rising edges that follow each decision, the last points of them.

    Decision n is taken at first_edge + n T and held on d from the next
    falling edge, so it is read at the rising edge delay periods later.
    """
    time = columns["time"]
    edges = first_edge + period * np.arange(int((time[-1] - first_edge) / period) + 1)
    instants = edges[delay:]
    if len(instants) < points:
        raise OutputError(f"the run holds {len(instants)} decisions, fewer than {points}")
    instants = instants[-points:]
    bits = np.stack([sample_bits(time, columns[name], instants, supply) for name in BITS], axis=1)
    return thermometer_levels(bits)


def peak_swing(columns, start, common_mode=COMMON_MODE):
    """Largest excursion of either op-amp output from the common mode, from start to the end of the run."""
    time = columns["time"]
    kept = time >= start
    if kept.sum() < 2:
        raise OutputError("the run holds no output samples in the judged record")
    return float(max(np.max(np.abs(columns[name][kept] - common_mode)) for name in OUTPUTS))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m chaband.post")
    parser.add_argument("data", help="wrdata file of d0..d3, in the run folder")
    parser.add_argument("--points", type=int, required=True)
    parser.add_argument("--tone-bin", type=int, required=True)
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    try:
        if supply is None:
            raise OutputError("SIGNOFF_VDD is not set")
        log_text = (folder / "run.log").read_text(errors="replace")
        period = deck_value(log_text, "clock_period_ns") * 1e-9
        first_edge = deck_value(log_text, "first_edge_ns") * 1e-9
        print(f"reading {folder / args.data}")
        columns = read_wrdata(folder / args.data, BITS + OUTPUTS)
        levels, bubbles = sample_codes(columns, supply, period, first_edge, args.points)
        result = tone_sndr(levels, args.points, args.tone_bin)
        record_start = columns["time"][-1] - (args.points + 1) * period
        swing = peak_swing(columns, record_start)
    except (OutputError, SpectrumError, OSError) as error:
        print(f"error: {error}")
        return 1
    print(f"samples = {args.points}")
    print(f"bubbles = {bubbles}")
    print(f"mean_level = {levels.mean():.4f}")
    print(f"signal_dbfs = {result.signal_dbfs:.3f}")
    print(f"inband_noise_dbfs = {result.noise_dbfs:.3f}")
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"peak_swing_v = {swing:.4f}")
    np.savetxt(folder / "levels.txt", levels, fmt="%d")
    return 0


if __name__ == "__main__":
    sys.exit(main())
