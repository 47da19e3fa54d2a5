"""Rational fit of a simulated frequency response"""

from pathlib import Path

import numpy as np

from .coefficients import System
from .ngspice import read_rows


class FitError(ValueError):
    """A response that cannot be read or fitted."""


def read_ac(path, minimum_rows=20, reach=None):
    """Frequency and complex response from a wrdata file of one complex vector (frequency, real, imaginary).

    reach, when given, is the lowest start and highest stop frequency that
    the sweep must cover, so that a run cut short at a row's end fails too.
    """
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} does not exist")
    text = path.read_text(errors="replace")
    if text and not text.endswith("\n"):
        raise FitError(f"{path} ends in the middle of a row")
    rows = read_rows(path, text, 3, FitError)
    if len(rows) < minimum_rows:
        raise FitError(f"{path} holds {len(rows)} rows, fewer than {minimum_rows}")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0) or table[0, 0] <= 0:
        raise FitError(f"{path}: the frequency does not rise from above zero")
    if reach and (table[0, 0] > reach[0] or table[-1, 0] < reach[1]):
        raise FitError(f"{path}: the sweep runs from {table[0, 0]:.4g} to {table[-1, 0]:.4g} Hz, "
                       f"not over {reach[0]:.4g} to {reach[1]:.4g} Hz")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def merge(*sweeps):
    """One sweep from several, sorted by frequency."""
    frequency = np.concatenate([sweep[0] for sweep in sweeps])
    response = np.concatenate([sweep[1] for sweep in sweeps])
    order = np.argsort(frequency, kind="stable")
    return frequency[order], response[order]


def _pole_groups(poles):
    """Poles as a list of single real poles and complex pairs, each pair given by its upper member."""
    groups = []
    for pole in poles:
        if abs(pole.imag) <= 1e-9 * abs(pole):
            groups.append(complex(pole.real, 0.0))
        elif pole.imag > 0:
            groups.append(pole)
    return groups


def _basis(s, groups):
    """Real partial-fraction basis: 1/(s-p) for a real pole, and for a pair
    1/(s-p) + 1/(s-p*) and j/(s-p) - j/(s-p*)."""
    columns = []
    for pole in groups:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.stack(columns, axis=1)


def _real_form(groups):
    """A, b of the real realization whose output c gives back the basis above."""
    size = sum(1 if pole.imag == 0 else 2 for pole in groups)
    a = np.zeros((size, size))
    b = np.zeros(size)
    index = 0
    for pole in groups:
        if pole.imag == 0:
            a[index, index] = pole.real
            b[index] = 1
            index += 1
        else:
            a[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            b[index] = 2
            index += 2
    return a, b


def _least_squares(matrix, target, weight):
    """Real solution of a complex least-squares problem with row weights."""
    weighted = matrix * weight[:, None]
    stacked = np.concatenate([weighted.real, weighted.imag])
    goal = np.concatenate([(target * weight).real, (target * weight).imag])
    scale = np.linalg.norm(stacked, axis=0)
    scale[scale == 0] = 1
    solution, *_ = np.linalg.lstsq(stacked / scale, goal, rcond=None)
    return solution / scale


def starting_poles(frequency, order):
    """Lightly damped pairs spread evenly in log frequency over the sweep."""
    pairs = order // 2
    centres = 2 * np.pi * np.geomspace(max(frequency[0], frequency[-1] * 1e-4), frequency[-1], pairs)
    poles = [complex(-w / 100, w) for w in centres]
    if order % 2:
        poles.append(complex(-2 * np.pi * frequency[-1], 0.0))
    return poles


def vector_fit(sweeps, order, iterations=20):
    """Common poles and the residues of each response, by vector fitting with relative weights.

    sweeps is a list of (frequency, response) pairs that share their poles, as
    the paths from two inputs to one output do. Each iteration fits sigma(s) H(s)
    and sigma(s) with the present poles, and moves the poles to the zeros of
    sigma, which are the eigenvalues of A - b c_sigma. Unstable poles are
    reflected into the left half-plane. Every fit is strictly proper.
    """
    sweeps = [(np.asarray(f, dtype=float), np.asarray(h, dtype=complex)) for f, h in sweeps]
    frequency = np.concatenate([f for f, _ in sweeps])
    if min(len(f) for f, _ in sweeps) < 2 * order + 2:
        raise FitError(f"a sweep is too short for order {order}")
    groups = _pole_groups(starting_poles(np.sort(frequency), order))
    for _ in range(iterations):
        count = sum(1 if pole.imag == 0 else 2 for pole in groups)
        blocks, targets, weights = [], [], []
        for index, (f, h) in enumerate(sweeps):
            basis = _basis(2j * np.pi * f, groups)
            block = np.zeros((len(f), count * (len(sweeps) + 1)), dtype=complex)
            block[:, index * count:(index + 1) * count] = basis
            block[:, len(sweeps) * count:] = -h[:, None] * basis
            blocks.append(block)
            targets.append(h)
            weights.append(1 / np.maximum(np.abs(h), 1e-30))
        solution = _least_squares(np.concatenate(blocks), np.concatenate(targets), np.concatenate(weights))
        a, b = _real_form(groups)
        zeros = np.linalg.eigvals(a - np.outer(b, solution[len(sweeps) * count:]))
        zeros = np.where(zeros.real > 0, -zeros.conjugate(), zeros)
        groups = _pole_groups(zeros)
    residues = [_least_squares(_basis(2j * np.pi * f, groups), h, 1 / np.maximum(np.abs(h), 1e-30)) for f, h in sweeps]
    return groups, residues


def to_systems(groups, residues):
    """Real state-space forms that share A and C and differ in B, one for each response.

    This is the transpose of the form in which b is common: a real pole gives
    A = p, B = r, C = 1, and a pair gives A = [[s, -w], [w, s]], B = [r', r''],
    C = [2, 0].
    """
    a, b = _real_form(groups)
    return [System(a.T.copy(), np.asarray(r, dtype=float), b.copy()) for r in residues]


def _contributions(sweeps, groups, residues):
    """Largest share of the response that each pole group carries, over every sweep."""
    shares = np.zeros(len(groups))
    for (f, h), values in zip(sweeps, residues):
        basis = _basis(2j * np.pi * f, groups)
        column = 0
        for index, pole in enumerate(groups):
            width = 1 if pole.imag == 0 else 2
            part = basis[:, column:column + width] @ values[column:column + width]
            shares[index] = max(shares[index], float(np.max(np.abs(part) / np.abs(h))))
            column += width
    return shares


def prune(sweeps, groups, residues, smallest):
    """Drop the poles that carry less than smallest of any response, and fit the residues again.
    Vector fitting parks unused poles on near pole-zero pairs, which would stand in the loop as
    slow modes of their own."""
    kept = [pole for pole, share in zip(groups, _contributions(sweeps, groups, residues)) if share >= smallest]
    weights = [1 / np.maximum(np.abs(h), 1e-30) for _, h in sweeps]
    return kept, [_least_squares(_basis(2j * np.pi * f, kept), h, w) for (f, h), w in zip(sweeps, weights)]


def fit_responses(sweeps, orders, limit, smallest=1e-3):
    """Systems of the lowest common order whose largest relative error over every sweep is within
    limit, and that error."""
    best = None
    for order in orders:
        try:
            systems = to_systems(*prune(sweeps, *vector_fit(sweeps, order), smallest))
        except np.linalg.LinAlgError:
            continue
        error = max(float(np.max(np.abs(system.response(f) / h - 1))) for system, (f, h) in zip(systems, sweeps))
        if error <= limit:
            return systems, error
        if best is None or error < best:
            best = error
    best_text = f"best {100 * best:.2f}%" if best is not None else "none converged"
    raise FitError(f"no fit of order {orders[0]} to {orders[-1]} comes within {100 * limit:.2f}% "
                   f"of the responses ({best_text})")
