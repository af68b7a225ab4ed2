import numpy as np
import pytest
from rawfile import figures, module, write

from vband.kick import KickError, ring


def _ringdown(time, amplitude, tau, frequency=15e9, drift=0.0):
    # a damped ring on a slow exponential recovery, as the bias network gives
    settle = drift * np.exp(-time / 2e-9)
    return 1.2 + settle + amplitude * np.exp(-time / tau) * np.sin(2 * np.pi * frequency * time)


def _run(folder, c3, c2, time):
    write(folder / "kick.raw", "Transient Analysis", {"time": time, "v(xdut.c3)": c3, "v(xdut.c2)": c2})
    return module("vband.kick", folder)


def test_known_decay(tmp_path):
    time = np.linspace(0, 4e-9, 16001)
    tau = 0.8e-9
    result = _run(tmp_path, _ringdown(time, 0.01, tau), _ringdown(time, 0.002, tau / 2), time)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["decay_c3"] == pytest.approx(np.exp(-2.5e-9 / tau), rel=0.1)
    assert values["decay_c2"] == pytest.approx(np.exp(-2.5e-9 / (tau / 2)), rel=0.2)


def test_slow_recovery_is_not_ringing(tmp_path):
    # recovery of a few mV under a ring that has died out
    time = np.linspace(0, 4e-9, 16001)
    ringing = _ringdown(time, 0.002, 0.2e-9, drift=0.0)
    drifting = _ringdown(time, 0.002, 0.2e-9, drift=0.003)
    assert ring(time, drifting, (3e-9, 4e-9)) < 1e-5
    assert ring(time, ringing, (3e-9, 4e-9)) < 1e-5


def test_growth_reads_above_one(tmp_path):
    time = np.linspace(0, 4e-9, 16001)
    result = _run(tmp_path, _ringdown(time, 0.001, -2e-9), _ringdown(time, 0.001, -2e-9), time)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["decay_c3"] > 2


def test_short_run_fails(tmp_path):
    time = np.linspace(0, 2e-9, 8001)
    result = _run(tmp_path, _ringdown(time, 0.01, 1e-9), _ringdown(time, 0.01, 1e-9), time)
    assert result.returncode != 0
    assert "too few points" in result.stderr


def test_missing_vector_fails(tmp_path):
    time = np.linspace(0, 4e-9, 16001)
    write(tmp_path / "kick.raw", "Transient Analysis", {"time": time, "v(xdut.c3)": _ringdown(time, 0.01, 1e-9)})
    result = module("vband.kick", tmp_path)
    assert result.returncode != 0


def test_no_kick_fails():
    time = np.linspace(0, 4e-9, 16001)
    with pytest.raises(KickError):
        ring(time[:10], time[:10], (0.5e-9, 1.5e-9))
