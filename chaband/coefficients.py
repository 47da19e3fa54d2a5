"""DAC coefficients from the continuous-to-discrete transform"""

from dataclasses import dataclass

import numpy as np

SAMPLE_RATE = 160e6
PERIOD = 1 / SAMPLE_RATE
CENTRE = SAMPLE_RATE / 4

# Pulses in clock periods after the decision at t = nT
HZ_PULSE = (0.5, 1.0)
RZ_PULSE = (1.0, 1.5)
DIRECT_DELAY = 1


class SolveError(ValueError):
    """The DACs cannot realize the wanted noise transfer function."""


@dataclass(frozen=True)
class Resonator:
    """State-space resonator x' = A x + B i, v = C x, in units of seconds, amperes and volts."""

    a: np.ndarray
    b: np.ndarray
    c: np.ndarray

    @classmethod
    def from_polynomials(cls, numerator, denominator):
        """Controllable canonical form of numerator(s) / denominator(s), highest power first."""
        denominator = np.asarray(denominator, dtype=float)
        numerator = np.asarray(numerator, dtype=float)
        numerator, denominator = numerator / denominator[0], denominator / denominator[0]
        order = len(denominator) - 1
        if len(numerator) > order:
            raise SolveError("the resonator must be strictly proper")
        numerator = np.concatenate([np.zeros(order - len(numerator)), numerator])
        a = np.zeros((order, order))
        a[:-1, 1:] = np.eye(order - 1)
        a[-1, :] = -denominator[:0:-1]
        b = np.zeros(order)
        b[-1] = 1
        c = numerator[::-1].copy()

        # Scale the states by powers of the pole radius, so that expm stays accurate
        radius = abs(denominator[-1]) ** (1 / order) if denominator[-1] else 1.0
        scale = radius ** np.arange(order - 1, -1, -1, dtype=float)
        return cls(a * scale[:, None] / scale[None, :], b * scale, c / scale)

    @classmethod
    def ideal(cls, resistance, centre=CENTRE):
        """R (1 + s/w0) / (1 + s^2/w0^2): the single-op-amp resonator with an ideal op-amp."""
        w0 = 2 * np.pi * centre
        return cls.from_polynomials([resistance * w0, resistance * w0 ** 2], [1, 0, w0 ** 2])


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(np.ceil(np.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def _input_integral(a, b, duration):
    """State reached from rest after a unit input held for duration."""
    order = len(a)
    block = np.zeros((order + 1, order + 1))
    block[:order, :order] = a
    block[:order, order] = b
    return expm(block * duration)[:order, order]


def pulse_response(resonator, start, stop, samples, period=PERIOD):
    """Output at t = nT, n = 0..samples-1, for a unit current from start*T to stop*T."""
    if not 0 <= start < stop:
        raise SolveError(f"pulse from {start} to {stop} periods is not a forward pulse")

    # Work in clock periods, so that the matrices stay well scaled
    a, b = resonator.a * period, resonator.b * period
    response = np.zeros(samples)
    for n in range(samples):
        end = min(n, stop)
        if end <= start:
            continue
        state = expm(a * (n - end)) @ _input_integral(a, b, end - start)
        response[n] = resonator.c @ state
    return response


def ideal_pulse_response(resistance, start, stop, samples):
    """Closed form of pulse_response for the ideal resonator, whose impulse response is R w0 (sin + cos)(w0 t), with w0 T = pi/2."""
    n = np.arange(samples, dtype=float)
    quarter = np.pi / 2

    def primitive(t):
        return np.sin(quarter * (n - t)) - np.cos(quarter * (n - t))

    end = np.minimum(n, stop)
    return np.where(n > start, resistance * (primitive(start) - primitive(end)), 0.0)


def target_loop(samples):
    """Feedback response at the quantizer that gives NTF = 1 + z^-2: z^-2 / (1 + z^-2)."""
    response = np.zeros(samples)
    response[2::4] = 1
    response[4::4] = -1
    return response


@dataclass(frozen=True)
class Coefficients:
    hz: float
    rz: float
    direct: float
    residual: float


def solve(resonator, transimpedance_level=1.0, samples=32, hz=HZ_PULSE, rz=RZ_PULSE, tolerance=1e-6):
    """HZ, RZ and direct coefficients in quantizer levels per level of code.

    transimpedance_level scales the resonator output to quantizer levels. Each
    DAC's contribution is subtracted at the quantizer, as in the loop.
    """
    columns = [
        -pulse_response(resonator, *hz, samples) * transimpedance_level,
        -pulse_response(resonator, *rz, samples) * transimpedance_level,
        -np.eye(samples)[DIRECT_DELAY],
    ]
    matrix = np.stack(columns, axis=1)
    goal = target_loop(samples)
    solution, *_ = np.linalg.lstsq(matrix, goal, rcond=None)
    residual = float(np.abs(matrix @ solution - goal).max())
    if residual > tolerance:
        raise SolveError(f"the DACs leave a loop error of {residual:.3g} against 1 + z^-2")
    return Coefficients(*map(float, solution), residual)


def fundamental_gain(coefficients, hz=HZ_PULSE, rz=RZ_PULSE):
    """In-band fundamental of the HZ plus RZ current, per unit coefficient current, at fs/4."""
    def pulse(start, stop):
        w = np.pi / 2
        return (np.exp(-1j * w * start) - np.exp(-1j * w * stop)) / (1j * w)

    return abs(coefficients.hz * pulse(*hz) + coefficients.rz * pulse(*rz))


@dataclass(frozen=True)
class Sizing:
    hz_unit: float
    rz_unit: float
    direct_unit: float
    quantizer_level: float
    thresholds: tuple


def size_units(rin=4e3, resistance=4e3, summer_gain=0.5, summer_resistance=6.6e3, input_level=0.22):
    """Unit currents and the quantizer level for one input level of input_level volts peak, differential.

    A unit steers its current between the two sides, so one level moves the
    single-side current by one unit current, and the differential resonator
    output by 2 R times it.
    """
    ideal = solve(Resonator.ideal(1.0))
    per_level_input = input_level / (2 * rin)
    coefficient_current = per_level_input / fundamental_gain(ideal)
    hz_unit = abs(ideal.hz) * coefficient_current
    rz_unit = abs(ideal.rz) * coefficient_current
    quantizer_level = summer_gain * 2 * resistance * coefficient_current
    direct_unit = abs(ideal.direct) * quantizer_level / summer_resistance
    thresholds = tuple(quantizer_level * k for k in (-1.5, -0.5, 0.5, 1.5))
    return Sizing(hz_unit, rz_unit, direct_unit, quantizer_level, thresholds)
