import numpy as np
import pytest

from vband.power import phasor, power
from vband.settle import SettleError, Window, judge

F0 = 60e9
TAU = 4.9e-9


def _tail_point(start, gap):
    # output 1 dB low at the step, recovering with the thermal time constant
    time = np.linspace(0, 20e-9, 20 * 60 * 48 + 1)
    tail_db = -1.0 * np.exp(-time / TAU)
    amplitude = 0.5 * 10 ** (tail_db / 20)
    output = amplitude * np.sin(2 * np.pi * F0 * time)
    supply = 20e-3 * (1 + 0.03 * np.exp(-time / TAU))
    windows = []
    for end in (start, start + gap):
        voltage = phasor(time, output, F0, end, 30)
        current = np.interp(end, time, supply)
        windows.append(Window(end, power(voltage, voltage / 50), current))
    return windows


def test_thermal_tail_early_is_unsettled():
    early, late = _tail_point(1e-9, 2.5e-9)
    verdict = judge(early, late)
    assert not verdict.settled

    # the windows see the tail at their centres, 0.25 ns before their ends
    expected = np.exp(-0.75e-9 / TAU) - np.exp(-3.25e-9 / TAU)
    assert verdict.pout_change_db == pytest.approx(expected, abs=0.01)


def test_thermal_tail_late_is_settled():
    assert not judge(*_tail_point(9e-9, 2.5e-9)).settled
    verdict = judge(*_tail_point(15e-9, 2.5e-9))
    assert verdict.settled
    assert verdict.pout_change_db < 0.05


def test_supply_alone_unsettles():
    early = Window(1e-9, 5e-3, 20.0e-3)
    assert not judge(early, Window(4e-9, 5e-3, 20.2e-3)).settled
    assert not judge(early, Window(4e-9, 5e-3, 19.8e-3)).settled
    assert judge(early, Window(4e-9, 5e-3, 20.05e-3)).settled


def test_power_step_either_sign():
    early = Window(1e-9, 5e-3, 20e-3)
    for pout in (5e-3 * 10 ** 0.006, 5e-3 * 10 ** -0.006):
        assert not judge(early, Window(4e-9, pout, 20e-3)).settled
    assert judge(early, Window(4e-9, 5e-3 * 10 ** 0.004, 20e-3)).settled


def test_missing_window_fails():
    window = Window(4e-9, 5e-3, 20e-3)
    with pytest.raises(SettleError, match="missing"):
        judge(None, window)
    with pytest.raises(SettleError, match="missing"):
        judge(window, None)


def test_windows_too_close_fail():
    with pytest.raises(SettleError, match="apart"):
        judge(Window(1e-9, 5e-3, 20e-3), Window(3.4e-9, 5e-3, 20e-3))
    with pytest.raises(SettleError, match="apart"):
        judge(Window(4e-9, 5e-3, 20e-3), Window(1e-9, 5e-3, 20e-3))


@pytest.mark.parametrize("pout", [float("nan"), 0.0, -1e-3])
def test_failed_measure_fails(pout):
    with pytest.raises(SettleError):
        judge(Window(1e-9, pout, 20e-3), Window(4e-9, 5e-3, 20e-3))
    with pytest.raises(SettleError):
        judge(Window(1e-9, 5e-3, 20e-3), Window(4e-9, pout, 20e-3))
