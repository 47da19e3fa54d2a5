"""DAC coefficients from the continuous-to-discrete transform"""

from dataclasses import dataclass

import numpy as np

SAMPLE_RATE = 160e6
PERIOD = 1 / SAMPLE_RATE
CENTRE = SAMPLE_RATE / 4
BAND = (39e6, 41e6)


class SolveError(ValueError):
    """A loop that the DACs cannot be solved or judged for."""


@dataclass(frozen=True)
class Pulse:
    """Rectangular DAC pulse from start to stop, in clock periods after the decision at t = nT."""

    start: float
    stop: float

    def __post_init__(self):
        if not 0 < self.start < self.stop <= 2:
            raise SolveError(f"a pulse from {self.start} to {self.stop} periods is not inside the two periods after its decision")

    def fundamental(self, frequency=CENTRE, period=PERIOD):
        """Complex amplitude at frequency of a unit pulse repeated every period, relative to a full-period hold."""
        w = 2 * np.pi * frequency * period
        return (np.exp(-1j * w * self.start) - np.exp(-1j * w * self.stop)) / (1j * w)


HZ_PULSE = Pulse(0.5, 1.0)
RZ_PULSE = Pulse(1.0, 1.5)
DIRECT_PULSE = Pulse(0.5, 1.5)


@dataclass(frozen=True)
class System:
    """State-space path x' = A x + B i, v = C x + D i, in seconds, amperes and volts (or normalized units)."""

    a: np.ndarray
    b: np.ndarray
    c: np.ndarray
    d: float = 0.0

    @classmethod
    def from_polynomials(cls, numerator, denominator):
        """Controllable canonical form of numerator(s) / denominator(s), highest power first."""
        denominator = np.asarray(denominator, dtype=float)
        numerator = np.asarray(numerator, dtype=float)
        numerator, denominator = numerator / denominator[0], denominator / denominator[0]
        order = len(denominator) - 1
        if len(numerator) > order:
            raise SolveError("the path must be strictly proper")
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

    @classmethod
    def single_pole(cls, gain, pole_hz):
        """gain / (1 + s / (2 pi pole_hz)), as a summer node with its load."""
        w = 2 * np.pi * pole_hz
        return cls(np.array([[-w]]), np.array([w]), np.array([gain]))

    @classmethod
    def static(cls, gain):
        """A path without states, as an ideal summer."""
        return cls(np.zeros((0, 0)), np.zeros(0), np.zeros(0), float(gain))

    @property
    def order(self):
        return len(self.a)

    def response(self, frequency):
        """Complex response at each frequency in hertz."""
        s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        if self.order == 0:
            return np.full(len(s), self.d, dtype=complex)
        eye = np.eye(self.order)
        return np.array([self.c @ np.linalg.solve(point * eye - self.a, self.b) for point in s]) + self.d

    def dc_gain(self):
        if self.order == 0:
            return self.d
        return float(-self.c @ np.linalg.solve(self.a, self.b) + self.d)

    def scaled(self, factor):
        """The same path with its output multiplied by factor."""
        return System(self.a, self.b, self.c * factor, self.d * factor)

    def normalized(self):
        """The same path with a DC gain of exactly one. B and D are scaled, so that paths which share
        their states and output keep sharing them."""
        gain = self.dc_gain()
        if not np.isfinite(gain) or gain == 0:
            raise SolveError(f"a path with a DC gain of {gain} cannot be normalized")
        return System(self.a, self.b / gain, self.c, self.d / gain)

    def shares_states(self, other):
        return self.order == other.order and np.array_equal(self.a, other.a) and np.array_equal(self.c, other.c)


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


@dataclass(frozen=True)
class Discrete:
    """One path sampled at t = nT: x[n+1] = phi x[n] + now v[n] + late v[n-1], y[n] = C x[n] + feed v[n-1]."""

    phi: np.ndarray
    now: np.ndarray
    late: np.ndarray
    c: np.ndarray
    feed: float


def discretize(system, pulse, period=PERIOD):
    """The exact sampled form of a path driven by a pulse of the code decided at t = nT.

    This is the transform of the Lu dissertation (CMOS mm-Wave Digital
    Beamformer Receiver with Parallelized Continuous-Time Band-Pass Delta-Sigma
    ADCs, Appendix A) for a rectangular pulse of any delay and duty, taken on a
    state-space path of any order instead of the ideal resonator. The part of
    the pulse inside the decision's own period kicks the state at once (now),
    the part inside the next period one sample later (late).
    """
    a, b = system.a * period, system.b * period
    phi = expm(a)
    kicks = []
    for shift in (0, 1):
        start, stop = max(pulse.start - shift, 0.0), min(pulse.stop - shift, 1.0)
        if stop <= start:
            kicks.append(np.zeros(system.order))
        else:
            kicks.append(expm(a * (1 - stop)) @ _input_integral(a, b, stop - start))

    # A direct term is sampled once, at the instant one period after the decision
    feed = 0.0
    if system.d:
        if pulse.start == 1 or pulse.stop == 1:
            raise SolveError("a pulse edge on the sampling instant leaves a direct term undefined")
        feed = system.d if pulse.start < 1 < pulse.stop else 0.0
    return Discrete(phi, kicks[0], kicks[1], system.c, feed)


def pulse_response(system, pulse, samples, period=PERIOD):
    """Output at t = nT, n = 0..samples-1, for a unit current pulse of the code decided at t = 0."""
    sampled = discretize(system, pulse, period)
    response = np.zeros(samples)
    if samples > 1:
        response[1] = sampled.c @ sampled.now + sampled.feed
    state = sampled.phi @ sampled.now + sampled.late
    for n in range(2, samples):
        response[n] = sampled.c @ state
        state = sampled.phi @ state
    return response


def ideal_pulse_response(resistance, pulse, samples):
    """Closed form of pulse_response for the ideal resonator, whose impulse response is R w0 (sin + cos)(w0 t), with w0 T = pi/2."""
    n = np.arange(samples, dtype=float)
    quarter = np.pi / 2

    def primitive(t):
        return np.sin(quarter * (n - t)) - np.cos(quarter * (n - t))

    end = np.minimum(n, pulse.stop)
    return np.where(n > pulse.start, resistance * (primitive(pulse.start) - primitive(end)), 0.0)


def target_loop(samples, zero=1j):
    """Loop response at the quantizer that gives NTF = 1 / (1 - L) = (1 - q z^-1)(1 - q* z^-1), whose
    zeros sit on the sampled resonator pole q. The ideal resonator has q = j, which gives 1 + z^-2 and
    L = z^-2 / (1 + z^-2)."""
    first, second = -2 * zero.real, abs(zero) ** 2
    inverse = np.zeros(samples)
    inverse[0] = 1
    for n in range(1, samples):
        inverse[n] = -first * inverse[n - 1] - (second * inverse[n - 2] if n > 1 else 0)
    response = -inverse
    response[0] = 0
    return response


@dataclass(frozen=True)
class Coefficients:
    """HZ, RZ and direct DAC coefficients in quantizer levels per level of code, added at the quantizer."""

    hz: float
    rz: float
    direct: float

    def as_array(self):
        return np.array([self.hz, self.rz, self.direct])

    def ratios(self):
        """Each coefficient over its value for the ideal resonator."""
        return tuple(self.as_array() / IDEAL.as_array())


IDEAL = Coefficients(-0.5, 0.5 + 2 ** -0.5, 0.5)


@dataclass(frozen=True)
class LoopPaths:
    """The paths of one corner, each normalized to a DC gain of one: the resonator with the summer
    (HZ and RZ currents at the virtual grounds) and the summer alone (direct current)."""

    resonator: System
    summer: System
    hz: Pulse = HZ_PULSE
    rz: Pulse = RZ_PULSE
    direct: Pulse = DIRECT_PULSE

    @classmethod
    def ideal(cls):
        return cls(System.ideal(1.0), System.static(1.0))

    def resonance(self, period=PERIOD):
        """The sampled pole of the resonator nearest the quarter rate, which the NTF zeros must sit on."""
        if self.resonator.order == 0:
            raise SolveError("the resonator path has no states")
        poles = np.linalg.eigvals(self.resonator.a)
        upper = poles[poles.imag > 0]
        if not len(upper):
            raise SolveError("the resonator path has no complex pole pair")
        pole = upper[np.argmin(np.abs(upper.imag - 2 * np.pi * CENTRE))]
        return np.exp(pole * period)

    def target(self, samples, period=PERIOD):
        return target_loop(samples, self.resonance(period))

    def responses(self, samples, period=PERIOD):
        """Pulse responses of the HZ, RZ and direct paths, as the columns of a matrix."""
        return np.stack([pulse_response(self.resonator, self.hz, samples, period),
                         pulse_response(self.resonator, self.rz, samples, period),
                         pulse_response(self.summer, self.direct, samples, period)], axis=1)

    def closed_loop(self, coefficients, period=PERIOD):
        """phi, now, late, c and feed of the sampled loop with the coefficients applied. Paths fitted
        with common poles share their states, as they share them in the circuit."""
        hz = discretize(self.resonator, self.hz, period)
        rz = discretize(self.resonator, self.rz, period)
        direct = discretize(self.summer, self.direct, period)
        k = coefficients
        feed = k.hz * hz.feed + k.rz * rz.feed + k.direct * direct.feed
        if self.resonator.shares_states(self.summer):
            now = k.hz * hz.now + k.rz * rz.now + k.direct * direct.now
            late = k.hz * hz.late + k.rz * rz.late + k.direct * direct.late
            return hz.phi, now, late, hz.c, feed
        order_r, order_s = self.resonator.order, self.summer.order
        phi = np.zeros((order_r + order_s,) * 2)
        phi[:order_r, :order_r] = hz.phi
        phi[order_r:, order_r:] = direct.phi
        now = np.concatenate([k.hz * hz.now + k.rz * rz.now, k.direct * direct.now])
        late = np.concatenate([k.hz * hz.late + k.rz * rz.late, k.direct * direct.late])
        return phi, now, late, np.concatenate([hz.c, direct.c]), feed


def _golden_max(function, low=0.0, high=1.0, steps=60):
    """Argument of the largest value of a concave function on [low, high]."""
    ratio = (5 ** 0.5 - 1) / 2
    for _ in range(steps):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if function(first) > function(second):
            high = second
        else:
            low = first
    return (low + high) / 2


def _minimax(matrices, goals):
    """The vector that minimizes the largest of |M_k x - goal_k|^2 over k.

    The dual g(w) = min_x sum_k w_k |M_k x - goal|^2 is concave over the
    weights w >= 0, sum w = 1, and its largest value is the minimax. Each
    weight is taken by a golden-section search in turn, the later ones
    sharing what is left, which is exact on each slice because g stays concave.
    """
    normals = [m.T @ m for m in matrices]
    rights = [m.T @ goal for m, goal in zip(matrices, goals)]
    constants = [float(goal @ goal) for goal in goals]

    def best(weights):
        return np.linalg.lstsq(sum(w * n for w, n in zip(weights, normals)),
                               sum(w * r for w, r in zip(weights, rights)), rcond=None)[0]

    def dual(weights):
        x = best(weights)
        return sum(w * (x @ n @ x - 2 * r @ x + c) for w, n, r, c in zip(weights, normals, rights, constants))

    def search(prefix, rest):
        if len(prefix) == len(matrices) - 1:
            return prefix + [rest]
        share = _golden_max(lambda s: dual(search(prefix + [rest * s], rest * (1 - s))))
        return search(prefix + [rest * share], rest * (1 - share))

    weights = search([], 1.0)
    solution = best(weights)
    errors = np.array([np.linalg.norm(m @ solution - goal) for m, goal in zip(matrices, goals)])
    return solution, errors


@dataclass(frozen=True)
class Solution:
    coefficients: Coefficients
    errors: tuple

    @property
    def worst(self):
        return max(self.errors)


def solve(corners, samples=32, period=PERIOD):
    """One coefficient set for every corner, minimizing the worst corner's error against its target
    loop response over the first samples periods. Each corner's target puts the NTF zeros on its own
    resonator poles, because no coefficient can move them."""
    if not corners:
        raise SolveError("there is no corner to solve for")
    matrices = [paths.responses(samples, period) for paths in corners]
    solution, errors = _minimax(matrices, [paths.target(samples, period) for paths in corners])
    return Solution(Coefficients(*map(float, solution)), tuple(map(float, errors)))


def loop_error(paths, coefficients, samples=32, period=PERIOD):
    """Norm of the loop's response error against the target for one corner."""
    return float(np.linalg.norm(paths.responses(samples, period) @ coefficients.as_array() - paths.target(samples, period)))


@dataclass(frozen=True)
class NoiseTransfer:
    dc: float
    pole_radius: float
    inband_db: float
    poles: np.ndarray


def noise_transfer(paths, coefficients, band=BAND, points=201, period=PERIOD):
    """NTF = 1 / (1 - L) of the sampled loop: its magnitude at DC, its largest pole radius,
    and its mean power over the band against that of 1 + z^-2, in dB."""
    phi, now, late, c, feed = paths.closed_loop(coefficients, period)
    order = len(phi)

    # Closed loop v[n] = y[n] + e[n] on the state (x[n], v[n-1])
    closed = np.zeros((order + 1, order + 1))
    closed[:order, :order] = phi + np.outer(now, c)
    closed[:order, order] = late + now * feed
    closed[order, :order] = c
    closed[order, order] = feed
    poles = np.linalg.eigvals(closed)

    def ntf(z):
        loop = c @ np.linalg.solve(z * np.eye(order) - phi, now + late / z) + feed / z
        return 1 / (1 - loop)

    frequencies = np.linspace(band[0], band[1], points)
    z = np.exp(2j * np.pi * frequencies * period)
    power = np.mean([abs(ntf(point)) ** 2 for point in z])
    ideal = np.mean(np.abs(1 + z ** -2) ** 2)
    return NoiseTransfer(abs(ntf(1.0)), float(np.max(np.abs(poles))), float(10 * np.log10(power / ideal)), poles)


def loop_gain(paths, coefficients, frequency, period=PERIOD):
    """L(z) of the sampled loop at z = exp(j 2 pi f T)."""
    phi, now, late, c, feed = paths.closed_loop(coefficients, period)
    z = np.exp(2j * np.pi * frequency * period)
    return c @ np.linalg.solve(z * np.eye(len(phi)) - phi, now + late / z) + feed / z


def fundamental_gain(coefficients, hz=HZ_PULSE, rz=RZ_PULSE):
    """In-band fundamental of the HZ plus RZ current, per unit coefficient current, at fs/4."""
    return abs(coefficients.hz * hz.fundamental() + coefficients.rz * rz.fundamental())


@dataclass(frozen=True)
class Sizing:
    hz_unit: float
    rz_unit: float
    direct_unit: float
    quantizer_level: float
    thresholds: tuple


def size_units(coefficients=IDEAL, hz=HZ_PULSE, rz=RZ_PULSE, rin=4e3, resonator_dc=4e3, summer_dc=3.3e3,
               input_level=0.4 / 1.82):
    """Unit currents and the quantizer level for one level of input_level volts peak, differential.

    A unit steers its current between the two sides, so one level moves the
    single-side current by one unit current. resonator_dc is the DC
    transimpedance from that current at the virtual grounds to sp - sn (R1
    times twice the summer gain), and summer_dc the one from the direct
    current at the summing nodes (twice Rs1 parallel to Rs2 / 2).
    """
    per_level_input = input_level / (2 * rin)
    coefficient_current = per_level_input / fundamental_gain(coefficients, hz, rz)
    quantizer_level = resonator_dc * coefficient_current
    thresholds = tuple(quantizer_level * k for k in (-1.5, -0.5, 0.5, 1.5))
    return Sizing(abs(coefficients.hz) * coefficient_current, abs(coefficients.rz) * coefficient_current,
                  abs(coefficients.direct) * quantizer_level / summer_dc, quantizer_level, thresholds)
