"""DAC pulse edges from a transient"""

import numpy as np
import pytest

from chaband.edges import COLUMNS, measure, rising_crossings
from chaband.ngspice import OutputError

PERIOD = 6.25e-9
FIRST_EDGE = 3.125e-9
SUPPLY = 1.8
STEP = 5e-12

# Pulses in periods after the decision and signed currents per level, as a DAC would give them
PULSES = {"hz": (0.523, 1.019), "rz": (1.022, 1.521), "direct": (0.561, 1.561)}
UNITS = {"hz": -10e-6, "rz": 63.3e-6, "direct": 6.7e-6}


def ramp(time, at, width=100e-12):
    """0 before and 1 after a linear edge centred on at."""
    return np.clip((time - at) / width + 0.5, 0, 1)


def transient(periods=14, polarity=1, pulses=PULSES, units=UNITS, glitch=0.0):
    """Columns of an edge transient whose decisions alternate between -2 and +2, or +2 and -2 for a
    quantizer of the other polarity."""
    time = np.arange(0, FIRST_EDGE + periods * PERIOD, STEP)
    decisions = FIRST_EDGE + PERIOD * np.arange(periods)
    levels = np.array([2 if n % 2 else -2 for n in range(periods)])
    columns = {"time": time}

    # Comparator clock, high for the first half of each period
    clock = np.zeros_like(time)
    for t0 in decisions:
        clock += ramp(time, t0, 50e-12) - ramp(time, t0 + PERIOD / 2, 50e-12)
    columns["ck"] = SUPPLY * clock

    # Summer drive, stepped at each falling edge towards the next decision
    summer = np.full_like(time, -0.25)
    for n, t0 in enumerate(decisions[:-1]):
        summer += 0.25 * (levels[n + 1] - levels[n]) / 2 * ramp(time, t0 + PERIOD / 2, 200e-12)
    columns["sp"], columns["sn"] = 0.9 + summer / 2, 0.9 - summer / 2

    # Register output, thermometer of the level, changing after each falling edge
    for bit in range(4):
        value = np.zeros_like(time)
        for n, t0 in enumerate(decisions):
            high = float(polarity * levels[n] + 2 > bit)
            value = np.where(time >= t0 + PERIOD / 2 + 300e-12, high, value)
        columns[f"d{bit}"] = SUPPLY * value

    # DAC currents, each edge a ramp with an optional charge glitch after it
    for dac, (positive, negative) in {"hz": ("hzp", "hzn"), "rz": ("rzp", "rzn"), "direct": ("dirp", "dirn")}.items():
        start, stop = pulses[dac]
        injected = np.zeros_like(time)
        for n, t0 in enumerate(decisions):
            code = polarity * levels[n]
            on, off = t0 + start * PERIOD, t0 + stop * PERIOD
            injected += units[dac] * code * (ramp(time, on) - ramp(time, off))
            injected += glitch * units[dac] * code * np.exp(-((time - on - 150e-12) / 40e-12) ** 2)
        columns[positive], columns[negative] = injected, -injected
    return columns


def test_clock_crossings():
    columns = transient()
    edges = rising_crossings(columns["time"], columns["ck"], SUPPLY / 2)
    assert np.allclose(edges, FIRST_EDGE + PERIOD * np.arange(len(edges)), atol=1e-13)


def test_known_edges_and_currents_are_recovered():
    found, polarity = measure(transient(), SUPPLY, PERIOD)
    assert polarity == 1
    for dac in PULSES:
        print(f"{dac}: {found[dac].pulse}, {found[dac].unit_current * 1e6:.3f} uA")
        assert found[dac].pulse.start == pytest.approx(PULSES[dac][0], abs=2e-4)
        assert found[dac].pulse.stop == pytest.approx(PULSES[dac][1], abs=2e-4)
        assert found[dac].unit_current == pytest.approx(UNITS[dac], rel=1e-3)


def test_swapped_dac_sign_is_seen():
    swapped = dict(UNITS, hz=-UNITS["hz"])
    found, _ = measure(transient(units=swapped), SUPPLY, PERIOD)
    assert found["hz"].unit_current == pytest.approx(-UNITS["hz"], rel=1e-3)


def test_inverted_quantizer_is_seen():
    found, polarity = measure(transient(polarity=-1), SUPPLY, PERIOD)
    assert polarity == -1
    assert found["rz"].unit_current == pytest.approx(UNITS["rz"], rel=1e-3)


def test_glitch_charge_moves_the_equivalent_edge():
    # A glitch of 0.02 of the step over 70 ps adds about 1.4 ps of pulse at the rising edge
    clean, _ = measure(transient(), SUPPLY, PERIOD)
    glitched, _ = measure(transient(glitch=0.02), SUPPLY, PERIOD)
    shift = (clean["rz"].pulse.start - glitched["rz"].pulse.start) * PERIOD
    print(f"glitch moves the RZ start by {shift * 1e12:.2f} ps")
    assert shift == pytest.approx(0.02 * np.sqrt(np.pi) * 40e-12, rel=0.05)


def test_short_transient_fails():
    columns = transient(periods=7)
    with pytest.raises(OutputError, match="too few"):
        measure(columns, SUPPLY, PERIOD)


def test_undecided_output_fails():
    columns = transient()
    columns["d2"] = np.full_like(columns["time"], SUPPLY / 2)
    with pytest.raises(OutputError, match="between the rails"):
        measure(columns, SUPPLY, PERIOD)


def test_columns_match_the_deck():
    assert COLUMNS == ("ck", "sp", "sn", "d0", "d1", "d2", "d3", "hzp", "hzn", "rzp", "rzn", "dirp", "dirn")
