"""Coefficient solve of the HZ, RZ and direct DACs"""

import numpy as np
import pytest

from chaband.coefficients import (Resonator, SolveError, ideal_pulse_response, pulse_response, size_units, solve,
                                  target_loop)


def test_ideal_resonator_gives_the_known_coefficients():
    found = solve(Resonator.ideal(1.0))
    assert found.hz == pytest.approx(0.5, abs=1e-9)
    assert found.rz == pytest.approx(-(0.5 + 2 ** -0.5), abs=1e-9)
    assert found.direct == pytest.approx(-0.5, abs=1e-9)


@pytest.mark.parametrize("start, stop", [(0.5, 1.0), (1.0, 1.5), (0.2, 0.9), (0.0, 1.7)])
def test_state_space_matches_the_closed_form(start, stop):
    resonator = Resonator.ideal(2.5)
    assert np.allclose(pulse_response(resonator, start, stop, 12), ideal_pulse_response(2.5, start, stop, 12), atol=1e-9)


def test_coefficients_close_the_loop_to_one_plus_z2():
    resonator = Resonator.ideal(1.0)
    found = solve(resonator)
    loop = (-found.hz * pulse_response(resonator, 0.5, 1.0, 24) - found.rz * pulse_response(resonator, 1.0, 1.5, 24))
    loop[1] -= found.direct
    assert np.allclose(loop, target_loop(24), atol=1e-9)

    # The noise transfer function 1 / (1 - L) must be 1 + z^-2
    ntf = np.zeros(24)
    ntf[0] = 1
    for n in range(1, 24):
        ntf[n] = sum(loop[k] * ntf[n - k] for k in range(1, n + 1))
    assert np.allclose(ntf[:6], [1, 0, 1, 0, 0, 0], atol=1e-9)


def test_swapped_rz_sign_breaks_the_loop():
    resonator = Resonator.ideal(1.0)
    found = solve(resonator)
    loop = -found.hz * pulse_response(resonator, 0.5, 1.0, 24) + found.rz * pulse_response(resonator, 1.0, 1.5, 24)
    loop[1] -= found.direct
    assert not np.allclose(loop, target_loop(24), atol=1e-3)


def test_transimpedance_scales_the_resonator_coefficients():
    found = solve(Resonator.ideal(1.0), transimpedance_level=2.0)
    assert found.hz == pytest.approx(0.25, abs=1e-9)
    assert found.direct == pytest.approx(-0.5, abs=1e-9)


def test_resonator_off_quarter_rate_has_no_solution():
    with pytest.raises(SolveError):
        solve(Resonator.ideal(1.0, centre=37e6))


def test_backward_pulse_fails():
    with pytest.raises(SolveError):
        pulse_response(Resonator.ideal(1.0), 1.0, 0.5, 8)


def test_unit_currents_of_the_design():
    sizing = size_units()
    assert sizing.hz_unit == pytest.approx(30.5e-6, rel=0.01)
    assert sizing.rz_unit / sizing.hz_unit == pytest.approx(1 + 2 ** 0.5, rel=1e-6)
    assert sizing.direct_unit == pytest.approx(18.5e-6, rel=0.01)
    assert sizing.quantizer_level == pytest.approx(0.244, rel=0.01)
    assert sizing.thresholds[0] == pytest.approx(-1.5 * sizing.quantizer_level)
