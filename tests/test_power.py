import numpy as np
import pytest
from rawfile import ngspice

from vband import raw
from vband.power import PowerError, average, dbm, pae, phasor, power

F0 = 60e9


def test_sine_into_50_ohm(tmp_path):
    ngspice("sine_50ohm.sp", tmp_path)
    plot = raw.read(tmp_path / "sine.raw")[0]
    time = plot.get("time")
    assert np.ptp(np.diff(time)) > 0, "the grid should not be uniform"
    voltage = phasor(time, plot.get("out"), F0, time[-1], 30)

    # 0.5 V peak on 50 ohm: 2.5 mW, 3.98 dBm; read as rms it would be 6.99 dBm
    assert abs(voltage) == pytest.approx(0.5, rel=1e-3)
    assert dbm(power(voltage, voltage / 50)) == pytest.approx(10 * np.log10(2.5), abs=0.01)

    # the source's branch current flows into its positive terminal
    current = -phasor(time, plot.get("i(v1)"), F0, time[-1], 30)
    assert dbm(power(voltage, current)) == pytest.approx(3.979, abs=0.01)


def test_known_units():
    assert dbm(power(1.0, 1.0 / 50)) == pytest.approx(10.0)
    assert power(1.0, 1j / 50) == pytest.approx(0.0)
    assert power(1.0, -1.0 / 50) == pytest.approx(-0.01)
    assert pae(10e-3, 1e-3, 30e-3) == pytest.approx(30.0)
    assert pae(1e-3, 10e-3, 30e-3) < 0
    with pytest.raises(PowerError):
        pae(1e-3, 0, 0)
    for bad in (0.0, -1e-3, float("nan")):
        with pytest.raises(PowerError):
            dbm(bad)


def _grid(stop, seed=1):
    # a jittered grid, about 40 points a period
    generator = np.random.default_rng(seed)
    steps = 1 / (40 * F0) * generator.uniform(0.3, 1.7, int(stop * F0 * 40) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def test_harmonics_phase_and_average():
    time = _grid(2e-9)
    omega = 2 * np.pi * F0
    signal = 0.3 + 0.8 * np.cos(omega * time + 0.4) + 0.1 * np.sin(2 * omega * time)
    end = 1.9e-9
    first = phasor(time, signal, F0, end, 30)
    second = phasor(time, signal, F0, end, 30, harmonic=2)
    third = phasor(time, signal, F0, end, 30, harmonic=3)
    assert first == pytest.approx(0.8 * np.exp(0.4j), abs=1e-4)
    assert second == pytest.approx(-0.1j, abs=1e-4)
    assert abs(third) < 1e-4
    assert average(time, signal, end, 30 / F0) == pytest.approx(0.3, abs=1e-5)


def test_average_of_a_ramp():
    time = _grid(1e-9)
    assert average(time, 2 * time / 1e-9, 1e-9, 0.5e-9) == pytest.approx(1.5, rel=1e-9)


def test_window_outside_data():
    time = _grid(1e-9)
    signal = np.sin(2 * np.pi * F0 * time)
    with pytest.raises(PowerError, match="outside"):
        phasor(time, signal, F0, 1.2e-9, 30)
    with pytest.raises(PowerError, match="outside"):
        phasor(time, signal, F0, 0.3e-9, 30)
    with pytest.raises(PowerError, match="outside"):
        average(time, signal, 1e-9, 2e-9)
    with pytest.raises(PowerError, match="whole number"):
        phasor(time, signal, F0, 1e-9, 2.5)
    signal[-20] = np.nan
    with pytest.raises(PowerError, match="NaN"):
        phasor(time, signal, F0, 1e-9, 30)
