import numpy as np
import pytest

from vband import envelope
from vband.envelope import FitError, Section

TRUE = Section(gain_db=8.0, psat_dbm=10.5, smoothness=1.6, early_db=-1.0, pearly_dbm=-10.0,
               second_db=0.0, psecond_dbm=0.0, phase_deg=170.0, alpha=-0.3, beta=0.15,
               iq=7e-3, idrive=15e-3, pknee_dbm=-2.0, order_low=1.2, order_high=0.25)


def _sweep(section, levels_dbm):
    pin = 1e-3 * 10 ** (np.asarray(levels_dbm) / 10)
    return pin, section.pout(pin), section.phase(pin), section.current(pin)


def test_rapp_is_linear_at_small_drive_and_saturates():
    pin = np.array([1e-9, 1.0])
    pout = envelope.rapp(pin, 8.0, 10.0, 2.0)
    assert 10 * np.log10(pout[0] / pin[0]) == pytest.approx(8.0, abs=1e-6)
    assert 10 * np.log10(pout[1] / 1e-3) == pytest.approx(10.0, abs=1e-3)


def test_early_step_takes_the_gain_down_before_saturation():
    # 20 dB above the step's middle it is 99 % done, and 33 dB under saturation Rapp has not begun
    pin = np.array([1e-12, 1e-4, 1.0])
    gain = 10 * np.log10(envelope.rapp(pin[:2], 8.0, 30.0, 2.0, -1.5, -30.0) / pin[:2])
    assert gain[0] == pytest.approx(8.0, abs=1e-3)
    assert gain[1] == pytest.approx(8.0 + 10 * np.log10(1 + (10 ** -0.15 - 1) * 100 / 101), abs=1e-3)
    assert 10 * np.log10(envelope.rapp(pin[2:], 8.0, 10.0, 2.0, -1.5, -30.0)[0] / 1e-3) == pytest.approx(10.0, abs=1e-3)


def test_gain_that_falls_holds_and_falls_again_is_followed():
    # a class-A stage short of current at the cold corner: gain falls by 1.3 dB, holds, then saturates
    levels = np.array([-30, -20, -14, -10, -8.5, -4.7, -0.8, 1.8, 3.5])
    shaped = Section(**{**vars(TRUE), "psat_dbm": 11.0, "smoothness": 12.0, "early_db": -1.4,
                        "pearly_dbm": -12.0})
    pin, pout, phase, current = _sweep(shaped, levels)
    section, residuals = envelope.fit(pin, pout, phase, current, TRUE.iq)
    assert not residuals.failures()
    assert residuals.pout_rms_db < 0.01
    assert section.early_db + section.second_db == pytest.approx(-1.4, abs=0.05)


def test_gain_that_rises_by_4_db_before_saturation_is_followed():
    # a class-AB driver at the fast corner, whose rectified base current raises its gain before it saturates
    levels = np.array([-40, -30, -24, -18, -13, -8, -5.3, -3.5])
    shaped = Section(**{**vars(TRUE), "psat_dbm": 9.0, "smoothness": 3.0, "early_db": 4.0, "pearly_dbm": -10.0})
    pin, pout, phase, current = _sweep(shaped, levels)
    section, residuals = envelope.fit(pin, pout, phase, current, TRUE.iq)
    assert not residuals.failures()
    assert residuals.pout_rms_db < 0.05
    assert section.early_db + section.second_db > 3


def test_gain_that_falls_then_rises_before_saturation_is_followed():
    # the driver at fast_cold: its class-A current runs out, then its rectified base current raises its bias
    levels = np.array([-35, -25, -19, -13, -8.8, -6.7, -3.9, -1.7, 0.2])
    shaped = Section(**{**vars(TRUE), "psat_dbm": 9.5, "smoothness": 2.6, "early_db": -0.6, "pearly_dbm": -16.0,
                        "second_db": 2.0, "psecond_dbm": -4.0})
    pin, pout, phase, current = _sweep(shaped, levels)
    section, residuals = envelope.fit(pin, pout, phase, current, TRUE.iq)
    assert residuals.pout_rms_db < 0.02
    assert section.gain_db == pytest.approx(TRUE.gain_db, abs=0.02)
    assert min(section.early_db, section.second_db) < -0.3
    assert max(section.early_db, section.second_db) > 1.5


def test_saleh_starts_at_the_small_signal_phase():
    assert envelope.saleh(0.0, 12.0, -0.3, 0.1) == pytest.approx(12.0)
    square = 2 * 50 * 1e-3
    assert envelope.saleh(1e-3, 0.0, -0.3, 0.1) == pytest.approx(np.degrees(-0.3 * square / (1 + 0.1 * square)))


def test_synthetic_section_is_recovered():
    levels = [-22, -12, -6, 0, 4, 5.5, 7, 8.5, 10, 11.5]
    section, residuals = envelope.fit(*_sweep(TRUE, levels), TRUE.iq)
    assert not residuals.failures()
    # the phase is the first step's, which sits 30 dB below saturation; the gain is fitted
    assert section.gain_db == pytest.approx(TRUE.gain_db, abs=0.01)
    assert section.psat_dbm == pytest.approx(TRUE.psat_dbm, abs=0.02)
    assert section.smoothness == pytest.approx(TRUE.smoothness, rel=0.02)
    # the two steps may share the one step of the curve
    assert section.early_db + section.second_db == pytest.approx(TRUE.early_db, abs=0.05)
    assert section.phase_deg == pytest.approx(TRUE.phase_deg, abs=0.05)
    assert section.alpha == pytest.approx(TRUE.alpha, rel=0.02)
    assert section.beta == pytest.approx(TRUE.beta, rel=0.05)
    assert section.idrive == pytest.approx(TRUE.idrive, rel=0.05)
    assert section.pknee_dbm == pytest.approx(TRUE.pknee_dbm, abs=0.2)


def test_curve_outside_the_laws_fails_its_limits():
    pin, pout, phase, current = _sweep(TRUE, [-22, -12, -6, 0, 4, 5.5, 7, 8.5, 10, 11.5])
    # output power that falls by 3 dB past saturation, which Rapp cannot follow
    pout = pout * np.where(np.arange(pout.size) > 5, 0.5, 1.0)
    _, residuals = envelope.fit(pin, pout, phase, current, TRUE.iq)
    assert any(failure.startswith("pout") for failure in residuals.failures())


@pytest.mark.parametrize("damage", ["short", "nan", "repeat", "negative"])
def test_bad_sweep_is_refused(damage):
    pin, pout, phase, current = (np.array(values, dtype=float) for values in
                                 _sweep(TRUE, [-22, -12, -6, 0, 4, 5.5]))
    if damage == "short":
        pin, pout, phase, current = pin[:3], pout[:3], phase[:3], current[:3]
    elif damage == "nan":
        pout[2] = np.nan
    elif damage == "repeat":
        pin[3] = pin[2]
    else:
        current[1] = -1e-3
    with pytest.raises(FitError):
        envelope.fit(pin, pout, phase, current, TRUE.iq)


def test_cascade_multiplies_gains_and_adds_phases():
    second = Section(**{**vars(TRUE), "gain_db": 9.0, "psat_dbm": 12.0, "phase_deg": -20.0})
    pout, phase, current = envelope.cascade([TRUE, second], np.array([1e-9]))
    assert 10 * np.log10(pout[0] / 1e-9) == pytest.approx(17.0, abs=1e-4)
    assert phase[0] == pytest.approx(150.0, abs=1e-3)
    assert current[0] == pytest.approx(2 * TRUE.iq, rel=1e-4)
