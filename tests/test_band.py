import numpy as np
import pytest

from vband.band import BandError, worst

FREQ = np.array([50e9, 55e9, 57.5e9, 60e9, 62.5e9, 65e9, 70e9])
VALUES = np.array([-9.0, 13.0, 14.5, 16.0, 15.0, 12.5, 3.0])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    freq, values = FREQ[::order], VALUES[::order]
    assert worst(freq, values, 55e9, 65e9, "min") == (12.5, 65e9)
    assert worst(freq, values, 55e9, 65e9, "max") == (16.0, 60e9)
    assert worst(freq, -values, 55e9, 65e9, "max") == (-12.5, 65e9)
    assert worst(freq, -values, 55e9, 65e9, "min") == (-16.0, 60e9)


@pytest.mark.parametrize("order", [1, -1])
def test_edges_inclusive(order):
    values = np.array([5.0, 6.0, 7.0, 8.0, 9.0, 4.0, 1.0])
    assert worst(FREQ[::order], values[::order], 55e9, 65e9, "min") == (4.0, 65e9)
    assert worst(FREQ[::order], values[::order], 55e9, 65e9, "max") == (9.0, 62.5e9)
    values = np.array([30.0, 20.0, 7.0, 8.0, 9.0, 10.0, 1.0])
    assert worst(FREQ[::order], values[::order], 55e9, 65e9, "max") == (20.0, 55e9)

    # a grid that lands a hair inside the edge still counts
    assert worst(FREQ * (1 + 1e-12), VALUES, 55e9, 65e9, "min") == (12.5, pytest.approx(65e9))


def test_band_outside_data():
    with pytest.raises(BandError, match="not inside"):
        worst(FREQ, VALUES, 55e9, 75e9, "min")
    with pytest.raises(BandError, match="not inside"):
        worst(FREQ, VALUES, 40e9, 65e9, "max")


def test_no_point_in_band():
    with pytest.raises(BandError, match="no point"):
        worst(FREQ, VALUES, 65.5e9, 69e9, "min")


def test_nan_in_band():
    values = VALUES.copy()
    values[3] = np.nan
    with pytest.raises(BandError, match="NaN"):
        worst(FREQ, values, 55e9, 65e9, "min")
    values = VALUES.copy()
    values[0] = np.nan
    assert worst(FREQ, values, 55e9, 65e9, "min") == (12.5, 65e9)


def test_bad_arguments():
    with pytest.raises(BandError):
        worst(FREQ, VALUES, 55e9, 65e9, "worst")
    with pytest.raises(BandError):
        worst(FREQ, VALUES, 65e9, 55e9, "min")
    with pytest.raises(BandError):
        worst(FREQ, VALUES[:-1], 55e9, 65e9, "min")
