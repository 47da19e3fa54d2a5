"""Coefficient solve of the HZ, RZ and direct DACs"""

import numpy as np
import pytest

from chaband.coefficients import (DIRECT_PULSE, HZ_PULSE, IDEAL, RZ_PULSE, Coefficients, LoopPaths, Pulse, SolveError,
                                  System, ideal_pulse_response, loop_error, noise_transfer, pulse_response, size_units,
                                  solve, target_loop)

# A resonator with the first cut's extra lag: poles at 300 MHz (summer) and 750 MHz
W0 = 2 * np.pi * 40e6


def lagging_paths(summer_pole=320e6, opamp_pole=750e6):
    """Ideal resonator behind two real poles, and the summer pole alone on the direct path."""
    resonator = np.polymul([W0, W0 ** 2], [1])
    denominator = np.polymul(np.polymul([1, 0, W0 ** 2], [1 / (2 * np.pi * summer_pole), 1]),
                             [1 / (2 * np.pi * opamp_pole), 1])
    return LoopPaths(System.from_polynomials(resonator, denominator), System.single_pole(1.0, summer_pole))


def test_ideal_resonator_gives_the_known_coefficients():
    found = solve([LoopPaths.ideal()])
    print(f"ideal set: {found.coefficients}")
    assert found.coefficients.hz == pytest.approx(-0.5, abs=1e-9)
    assert found.coefficients.rz == pytest.approx(0.5 + 2 ** -0.5, abs=1e-9)
    assert found.coefficients.direct == pytest.approx(0.5, abs=1e-9)
    assert found.worst < 1e-9


@pytest.mark.parametrize("pulse", [HZ_PULSE, RZ_PULSE, Pulse(0.2, 0.9), Pulse(0.1, 1.7)])
def test_state_space_matches_the_closed_form(pulse):
    assert np.allclose(pulse_response(System.ideal(2.5), pulse, 12), ideal_pulse_response(2.5, pulse, 12), atol=1e-9)


def test_ideal_loop_is_one_plus_z2():
    transfer = noise_transfer(LoopPaths.ideal(), IDEAL)
    print(f"ideal NTF: dc {transfer.dc:.4f}, pole radius {transfer.pole_radius:.2e}, in-band {transfer.inband_db:+.4f} dB")
    assert transfer.dc == pytest.approx(2.0, abs=1e-9)
    assert transfer.pole_radius < 1e-3
    assert transfer.inband_db == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("name, factor", [("hz", 2.0), ("rz", 2.0), ("direct", 2.0), ("hz", -1.0), ("rz", -1.0),
                                          ("direct", -1.0)])
def test_doubled_or_swapped_coefficient_fails_the_loop_rows(name, factor):
    values = {"hz": IDEAL.hz, "rz": IDEAL.rz, "direct": IDEAL.direct}
    values[name] *= factor
    transfer = noise_transfer(LoopPaths.ideal(), Coefficients(**values))
    print(f"{name} times {factor}: dc {transfer.dc:.2f}, radius {transfer.pole_radius:.2f}, in-band {transfer.inband_db:+.2f} dB")
    assert transfer.dc > 2.5 or transfer.pole_radius > 0.5 or abs(transfer.inband_db) > 0.5


def test_known_lag_gives_back_its_coefficients():
    # The solve must find the set that it was built from
    paths = lagging_paths()
    found = solve([paths]).coefficients
    matrix = paths.responses(32)
    rebuilt = matrix @ found.as_array()
    assert loop_error(paths, found) == pytest.approx(np.linalg.norm(rebuilt - target_loop(32)))
    again = solve([LoopPaths(paths.resonator, paths.summer)]).coefficients
    assert np.allclose(found.as_array(), again.as_array())

    # The lag pushes HZ and direct towards zero, as the plan says
    ratios = found.ratios()
    print(f"ratios with lag: {np.round(ratios, 3)}")
    assert 0 < ratios[0] < 1 and 0 < ratios[2] < 1


def test_worst_corner_is_minimized_in_either_order():
    fast, slow = lagging_paths(640e6, 1.8e9), lagging_paths(300e6, 600e6)
    forward = solve([fast, slow])
    backward = solve([slow, fast])
    print(f"errors forward {np.round(forward.errors, 4)}, backward {np.round(backward.errors, 4)}")
    assert np.allclose(forward.coefficients.as_array(), backward.coefficients.as_array(), atol=1e-4)
    assert forward.worst == pytest.approx(backward.worst, rel=1e-4)

    # No nearby set does better on the worse corner
    base = forward.coefficients.as_array()
    for step in np.eye(3) * 1e-3:
        for sign in (1, -1):
            trial = Coefficients(*(base + sign * step))
            assert max(loop_error(fast, trial), loop_error(slow, trial)) >= forward.worst - 1e-6

    # And each corner alone is solved better than the common set serves it
    assert solve([slow]).worst < forward.worst


def test_pulse_outside_two_periods_fails():
    with pytest.raises(SolveError):
        Pulse(1.0, 0.5)
    with pytest.raises(SolveError):
        Pulse(0.0, 1.0)
    with pytest.raises(SolveError):
        Pulse(1.5, 2.3)


def test_normalized_path_has_unit_dc_gain():
    path = System.single_pole(3.3e3, 320e6).normalized()
    assert path.dc_gain() == pytest.approx(1.0)
    assert abs(path.response([320e6])[0]) == pytest.approx(2 ** -0.5, rel=1e-6)


def test_unit_currents_of_the_ideal_loop():
    sizing = size_units()
    print(f"ideal sizing: {sizing}")
    assert sizing.hz_unit == pytest.approx(30.5e-6, rel=0.01)
    assert sizing.rz_unit / sizing.hz_unit == pytest.approx(1 + 2 ** 0.5, rel=1e-6)
    assert sizing.quantizer_level == pytest.approx(0.244, rel=0.01)
    assert sizing.direct_unit == pytest.approx(0.5 * 0.244 / 3.3e3, rel=0.01)
    assert sizing.thresholds[0] == pytest.approx(-1.5 * sizing.quantizer_level)


def test_half_period_pulse_fundamental():
    # A half-period pulse at fs/4 carries 2 sin(pi/8) / (pi/2) = 0.487 of a full-period hold
    assert abs(HZ_PULSE.fundamental()) == pytest.approx(2 * np.sin(np.pi / 8) / (np.pi / 2), rel=1e-9)
    assert abs(DIRECT_PULSE.fundamental()) == pytest.approx(2 * np.sin(np.pi / 4) / (np.pi / 2), rel=1e-9)
