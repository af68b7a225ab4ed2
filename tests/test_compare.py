import pytest

from vband.compare import abs_error_db

LIMIT_DB = 1.0


@pytest.mark.parametrize("model", [9.0, 15.0])
def test_error_of_either_sign_fails(model):
    error = abs_error_db(model, 12.0)
    assert error == pytest.approx(3.0)
    assert not error <= LIMIT_DB


def test_small_error_passes():
    assert abs_error_db(12.4, 12.0) <= LIMIT_DB
    assert abs_error_db(11.6, 12.0) <= LIMIT_DB


def test_nan_fails():
    with pytest.raises(ValueError):
        abs_error_db(float("nan"), 12.0)
