"""Time-domain loop of the modulator"""

from dataclasses import dataclass, field

import numpy as np

from .coefficients import PERIOD, Coefficients, LoopPaths, System, expm, fundamental_gain, solve

LEVELS = np.array([-2, -1, 0, 1, 2])


@dataclass
class Loop:
    """Second-order loop with HZ, RZ and direct DACs, in units of quantizer levels.

    The resonator is driven in coefficient-current units, so a unit current
    through its transimpedance gives one quantizer level. thresholds sit
    between the five levels, offsets in levels are added to them, and
    dac_errors scale each unit of a DAC (relative error, four per DAC).
    """

    resonator: System
    coefficients: Coefficients
    thresholds: np.ndarray = field(default_factory=lambda: np.array([-1.5, -0.5, 0.5, 1.5]))
    hz_units: np.ndarray = field(default_factory=lambda: np.ones(4))
    rz_units: np.ndarray = field(default_factory=lambda: np.ones(4))
    direct_units: np.ndarray = field(default_factory=lambda: np.ones(4))

    @classmethod
    def ideal(cls):
        return cls(System.ideal(1.0), solve([LoopPaths.ideal()]).coefficients)


def thermometer(level):
    """Units switched to the positive side for a level from -2 to 2."""
    return np.arange(4) < level + 2


def dac_value(units, level):
    """Differential output of four steered units in levels: +1 per unit on the positive side, -1 otherwise, halved."""
    on = thermometer(level)
    return 0.5 * (units[on].sum() - units[~on].sum())


def simulate(loop, amplitude, frequency, samples, phase=0.0, period=PERIOD, start_level=0):
    """Codes from -2 to 2 for an input tone of amplitude levels at frequency.

    The input and every DAC current are integrated exactly over each half
    period, with a sine generator appended to the resonator's state.
    """
    resonator = loop.resonator
    order = len(resonator.a)
    w = 2 * np.pi * frequency * period / 2
    input_scale = amplitude * fundamental_gain(loop.coefficients)

    # Build the half-period transition of resonator plus generator
    size = order + 3
    block = np.zeros((size, size))
    block[:order, :order] = resonator.a * period / 2
    block[:order, order] = resonator.b * input_scale * period / 2
    block[:order, order + 2] = resonator.b * period / 2
    block[order, order + 1] = -w
    block[order + 1, order] = w
    step = expm(block)
    state_step = step[:order + 2, :order + 2]
    dac_step = step[:order + 2, order + 2]
    output = np.concatenate([resonator.c, [0, 0]])

    state = np.zeros(order + 2)
    state[order], state[order + 1] = np.cos(phase), np.sin(phase)
    codes = np.zeros(samples, dtype=int)
    previous = start_level
    hz, rz, direct = loop.coefficients.hz, loop.coefficients.rz, loop.coefficients.direct
    for n in range(samples):
        # Sample and decide at t = nT, with the direct DAC still on the previous code
        value = output @ state + direct * dac_value(loop.direct_units, previous)
        level = int(np.searchsorted(loop.thresholds, value) - 2)
        codes[n] = level

        # First half: RZ of the previous code; second half: HZ of this code
        state = state_step @ state + dac_step * rz * dac_value(loop.rz_units, previous)
        state = state_step @ state + dac_step * hz * dac_value(loop.hz_units, level)
        previous = level
    return codes
