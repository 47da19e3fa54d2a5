"""Rational fit of the resonator and summer responses"""

import numpy as np
import pytest

from chaband.coefficients import LoopPaths, System, noise_transfer, solve
from chaband.fit import FitError, fit_responses, merge, prune, read_ac, to_systems, vector_fit
from conftest import CASES

W0 = 2 * np.pi * 40.1e6
Q = 150


def plant(summer_pole=320e6, opamp_pole=1.1e9):
    """Resonator and direct paths with common poles: a resonance, the summer pole and an op-amp pole.

    The direct path sees the resonance through the op-amp's output impedance,
    so it has the same poles with other residues.
    """
    poles = [complex(-W0 / (2 * Q), W0 * np.sqrt(1 - 1 / (4 * Q * Q))), complex(-2 * np.pi * summer_pole, 0),
             complex(-2 * np.pi * opamp_pole, 0)]
    resonator = [complex(4e3 * W0 / 2, -4e3 * W0 / 2), 4e3 * 2 * np.pi * summer_pole * 0.3, -4e3 * 2 * np.pi * opamp_pole * 0.05]
    summer = [complex(3.3e3 * W0 * 1e-3, 0), 3.3e3 * 2 * np.pi * summer_pole, 0.0]

    def real_residues(values):
        flat = []
        for pole, value in zip(poles, values):
            flat += [value.real, value.imag] if pole.imag else [value.real]
        return flat

    return to_systems(poles, [real_residues([complex(r) for r in resonator]), real_residues([complex(r) for r in summer])])


def sweeps(systems):
    wide = np.geomspace(1e5, 1.28e9, 206)
    peak = np.linspace(36e6, 44e6, 401)
    resonator, summer = systems
    return [merge((wide, resonator.response(wide)), (peak, resonator.response(peak))), (wide, summer.response(wide))]


def test_fit_gives_back_known_poles():
    truth = plant()
    groups, _ = vector_fit(sweeps(truth), 4)
    found = sorted(groups, key=abs)
    expected = sorted(np.linalg.eigvals(truth[0].a)[np.linalg.eigvals(truth[0].a).imag >= 0], key=abs)
    print(f"poles found {np.round(np.array(found) / 2 / np.pi / 1e6, 3)} MHz")
    assert np.allclose(found, expected, rtol=1e-6)


def test_fit_gives_back_the_coefficients_and_the_loop():
    truth = plant()
    (resonator, summer), error = fit_responses(sweeps(truth), range(2, 9), 1e-4)
    print(f"fit of order {resonator.order}, error {error:.2e}")
    assert resonator.order == 4
    exact = LoopPaths(truth[0].normalized(), truth[1].normalized())
    fitted = LoopPaths(resonator.normalized(), summer.normalized())
    assert fitted.resonator.shares_states(fitted.summer)
    expected, found = solve([exact]).coefficients, solve([fitted]).coefficients
    print(f"coefficients exact {np.round(expected.as_array(), 4)}, fitted {np.round(found.as_array(), 4)}")
    assert np.allclose(found.as_array(), expected.as_array(), atol=1e-4)
    assert noise_transfer(fitted, found).dc == pytest.approx(noise_transfer(exact, expected).dc, rel=1e-4)


def test_too_low_an_order_fails():
    with pytest.raises(FitError, match="no fit"):
        fit_responses(sweeps(plant()), range(2, 4), 1e-3)


def test_good_ac_file_reads():
    frequency, response = read_ac(CASES / "ac_good.txt")
    assert len(frequency) == 41
    assert abs(response[0]) == pytest.approx(1000, rel=1e-3)
    assert abs(response[-1]) < abs(response[0])


@pytest.mark.parametrize("name, message", [("ac_truncated.txt", "columns"), ("ac_garbled.txt", "not a number"),
                                           ("ac_short.txt", "fewer than"), ("ac_unsorted.txt", "does not rise"),
                                           ("ac_missing.txt", "does not exist")])
def test_bad_ac_file_fails(name, message):
    with pytest.raises(FitError, match=message):
        read_ac(CASES / name)


def test_spare_poles_are_pruned():
    # Order 8 for a plant of four poles leaves spare poles on near pole-zero pairs
    truth = plant()
    data = sweeps(truth)
    groups, residues = vector_fit(data, 8)
    kept, _ = prune(data, groups, residues, 1e-3)
    print(f"{len(groups)} pole groups fitted, {len(kept)} kept")
    expected = np.linalg.eigvals(truth[0].a)
    assert len(kept) == 3
    assert np.allclose(sorted(kept, key=abs), sorted(expected[expected.imag >= 0], key=abs), rtol=1e-4)
