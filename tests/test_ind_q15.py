import numpy as np
import pytest
from rawfile import ngspice

from vband import raw

INDUCTANCE = 150e-12


def _impedance(tmp_path):
    ngspice("ind_q15_ac.sp", tmp_path)
    plot = raw.read(tmp_path / "ind_q15.raw")[0]
    return np.real(plot.get("frequency")), plot.get("a")


def _at(frequency, values, target):
    index = int(np.argmin(abs(frequency - target)))
    assert frequency[index] == pytest.approx(target)
    return values[index]


def test_quality_factor(tmp_path):
    frequency, impedance = _impedance(tmp_path)
    quality = impedance.imag / np.maximum(impedance.real, 1e-30)
    assert _at(frequency, quality, 60e9) == pytest.approx(15, abs=0.5)
    assert _at(frequency, quality, 120e9) >= 15

    # q never falls below 15 between 60 and 120 GHz, so stability above the band is not flattered
    upper = (frequency >= 60e9) & (frequency <= 120e9)
    assert quality[upper].min() >= 15 - 0.5


def test_inductance_and_dc_resistance(tmp_path):
    frequency, impedance = _impedance(tmp_path)
    # 0.5 ohm per 100 pH of metal
    assert _at(frequency, impedance, 0).real == pytest.approx(0.75, rel=1e-3)
    reactance = _at(frequency, impedance, 60e9).imag
    assert reactance / (2 * np.pi * 60e9) == pytest.approx(INDUCTANCE, rel=1e-3)
