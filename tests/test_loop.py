"""Ideal loop at the test-tone level"""

import numpy as np

from chaband.loop import Loop, dac_value, simulate
from chaband.spectrum import tone_sndr

TONE_FREQUENCY = 4128 / 16384 * 160e6
PHASES = (0.0, 1.1, 2.3, 4.0)


def sndr_over_phases(amplitude):
    loop = Loop.ideal()
    return [tone_sndr(simulate(loop, amplitude, TONE_FREQUENCY, 16384 + 64, phase)[-16384:], 16384, 4128).sndr_db
            for phase in PHASES]


def test_dac_value_is_the_level():
    units = np.ones(4)
    assert [dac_value(units, level) for level in range(-2, 3)] == [-2, -1, 0, 1, 2]


def test_test_tone_level_clears_the_tonal_state():
    at_test_level = sndr_over_phases(0.91)
    at_one_level = sndr_over_phases(1.0)
    print(f"0.91 level: {np.round(at_test_level, 2)}; 1.0 level: {np.round(at_one_level, 2)}")
    assert min(at_test_level) > 50
    assert np.mean(at_one_level) < np.mean(at_test_level) - 3


def test_quiet_input_gives_mean_zero():
    codes = simulate(Loop.ideal(), 0.0, TONE_FREQUENCY, 2048)
    assert abs(codes.mean()) < 0.05
    assert set(np.unique(codes)) <= {-2, -1, 0, 1, 2}
