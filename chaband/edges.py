"""DAC pulse edges from a transient"""

from dataclasses import dataclass

import numpy as np

from .coefficients import Pulse
from .ngspice import OutputError, sample_bits, thermometer_levels

BITS = ("d0", "d1", "d2", "d3")
OUTPUTS = {"hz": ("hzp", "hzn"), "rz": ("rzp", "rzn"), "direct": ("dirp", "dirn")}
COLUMNS = ("ck", "sp", "sn", *BITS, *(name for pair in OUTPUTS.values() for name in pair))

# Nominal pulse edges of each DAC, in periods after the decision
NOMINAL = {"hz": (0.5, 1.0), "rz": (1.0, 1.5), "direct": (0.5, 1.5)}


@dataclass(frozen=True)
class DacEdges:
    """A DAC's pulse as an equivalent rectangle and its signed current per level of code."""

    pulse: Pulse
    unit_current: float
    spread: float


def rising_crossings(time, voltage, level):
    """Times at which voltage rises through level, by linear interpolation."""
    above = voltage > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def mean_between(time, signal, start, stop):
    """Time average of a waveform from start to stop."""
    grid = np.linspace(start, stop, 64)
    return float(np.mean(np.interp(grid, time, signal)))


def equivalent_step(time, signal, nominal, period, before, after):
    """Time of the ideal step from before to after that carries the same charge as the waveform
    within a fifth of a period either side of nominal."""
    start, stop = nominal - 0.2 * period, nominal + 0.2 * period
    grid = np.linspace(start, stop, 801)
    share = (np.interp(grid, time, signal) - before) / (after - before)
    return stop - np.trapezoid(share, grid)


def dac_edges(time, injected, decisions, levels, period, nominal, return_to_zero):
    """Equivalent pulse of one DAC from its current injected into the positive side, over every
    decision whose pulse steps at both edges."""
    starts, stops, units = [], [], []
    for index in range(1, len(decisions) - 1):
        level, previous, following = levels[index], levels[index - 1], levels[index + 1]
        before_level, after_level = (0, 0) if return_to_zero else (previous, following)
        if level in (before_level, after_level):
            continue
        t0 = decisions[index]
        on, off = t0 + nominal[0] * period, t0 + nominal[1] * period

        # Plateaus just outside the edge windows
        before = mean_between(time, injected, on - 0.3 * period, on - 0.2 * period)
        during = mean_between(time, injected, on + 0.2 * period, on + 0.3 * period)
        after = mean_between(time, injected, off + 0.2 * period, off + 0.3 * period)
        starts.append((equivalent_step(time, injected, on, period, before, during) - t0) / period)
        stops.append((equivalent_step(time, injected, off, period, during, after) - t0) / period)
        units.append((during - before) / (level - before_level))
    if len(starts) < 2:
        raise OutputError("the transient holds too few code changes to measure the edges")
    spread = max(np.ptp(starts), np.ptp(stops))
    return DacEdges(Pulse(float(np.mean(starts)), float(np.mean(stops))), float(np.mean(units)), float(spread))


def measure(columns, supply, period, skip=3):
    """Pulses and signed unit currents of the HZ, RZ and direct DACs from the edge transient.

    Decisions are the rising crossings of the comparator clock ck at half the
    supply. The code of decision n is read from d at decision n + 1, after the
    register has taken it on the falling edge between. Each DAC's current is
    taken as injected into the positive side, (i(p) - i(n)) / 2.
    """
    time = columns["time"]
    decisions = rising_crossings(time, columns["ck"], supply / 2)
    if len(decisions) < skip + 6:
        raise OutputError(f"the transient holds {len(decisions)} clock edges, too few")
    decisions = decisions[skip:]
    bits = np.stack([sample_bits(time, columns[name], decisions[1:], supply) for name in BITS], axis=1)
    levels, bubbles = thermometer_levels(bits)
    if bubbles:
        raise OutputError(f"the edge transient gave {bubbles} bubbled codes")
    decisions = decisions[:-1]

    # Sign of the level against sp - sn at the sampling instants
    summer = np.interp(decisions, time, columns["sp"] - columns["sn"])
    polarity = float(np.sign(np.sum(summer * levels)))
    if polarity == 0 or np.any(np.sign(summer[levels != 0]) != polarity * np.sign(levels[levels != 0])):
        raise OutputError("the codes do not follow the sign of sp - sn in the edge transient")

    found = {}
    for dac, (positive, negative) in OUTPUTS.items():
        injected = (columns[positive] - columns[negative]) / 2
        found[dac] = dac_edges(time, injected, decisions, levels, period, NOMINAL[dac], dac != "direct")
    return found, polarity
