"""Reader of ngspice output"""

import numpy as np
import pytest
from conftest import CASES

from chaband.ngspice import OutputError, read_wrdata, sample_bits, thermometer_levels


def test_good_file_is_read():
    columns = read_wrdata(CASES / "wrdata_good.txt", ("a", "b"))
    assert list(columns["time"]) == [1e-9, 2e-9, 3e-9]
    assert list(columns["b"]) == [0.0, 0.0, 1.8]


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_time_back.txt", "wrdata_nan.txt",
                                  "missing.txt"])
def test_broken_file_fails(name):
    with pytest.raises(OutputError):
        read_wrdata(CASES / name, ("a", "b"))


def test_wrong_vector_count_fails():
    with pytest.raises(OutputError, match="columns"):
        read_wrdata(CASES / "wrdata_good.txt", ("a", "b", "c"))


def test_sampling_between_rails_fails():
    time = np.array([0.0, 1.0, 2.0])
    voltage = np.array([0.0, 1.8, 1.8])
    assert list(sample_bits(time, voltage, np.array([1.5, 2.0]), 1.8)) == [True, True]
    with pytest.raises(OutputError, match="between the rails"):
        sample_bits(time, voltage, np.array([0.5]), 1.8)
    with pytest.raises(OutputError, match="outside the run"):
        sample_bits(time, voltage, np.array([2.5]), 1.8)


def test_thermometer_levels_and_sign():
    bits = [[1, 1, 1, 1], [0, 0, 0, 0], [1, 1, 0, 0], [1, 0, 0, 0], [1, 1, 1, 0]]
    levels, bubbles = thermometer_levels(bits)
    assert list(levels) == [2, -2, 0, -1, 1]
    assert bubbles == 0


def test_bubbles_are_counted():
    levels, bubbles = thermometer_levels([[0, 1, 0, 0], [1, 1, 0, 1], [1, 1, 0, 0]])
    assert list(levels) == [-1, 1, 0]
    assert bubbles == 2
