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


def _run_dual(folder, waves, time, *arguments):
    write(folder / "dual_kick.raw", "Transient Analysis", {"time": time, **waves})
    return module("vband.kick", folder, *arguments)


def _dual_waves(time, tau_a, tau_b):
    return {"c3_a": _ringdown(time, 0.01, tau_a), "c2_a": _ringdown(time, 0.002, tau_a / 2),
            "c3_b": _ringdown(time, 0.01, tau_b), "c2_b": _ringdown(time, 0.002, tau_b / 2)}


@pytest.mark.parametrize("worse", ["a", "b"])
def test_dual_takes_the_worse_channel(tmp_path, worse):
    # the slower ring decays less between the windows
    time = np.linspace(0, 4e-9, 16001)
    slow, fast = 0.8e-9, 0.4e-9
    taus = (slow, fast) if worse == "a" else (fast, slow)
    result = _run_dual(tmp_path, _dual_waves(time, *taus), time, "dual_kick")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    better = "b" if worse == "a" else "a"
    for stage in ("c3", "c2"):
        assert values[f"decay_{stage}_{worse}"] > 2 * values[f"decay_{stage}_{better}"]
        assert values[f"decay_{stage}"] == values[f"decay_{stage}_{worse}"]
    assert values["decay_c3"] == pytest.approx(np.exp(-2.5e-9 / slow), rel=0.1)
    assert values["decay_c2"] == pytest.approx(np.exp(-2.5e-9 / (slow / 2)), rel=0.2)


def test_dual_reads_its_own_raw(tmp_path):
    # a one-channel kick.raw beside it must not be read
    time = np.linspace(0, 4e-9, 16001)
    write(tmp_path / "kick.raw", "Transient Analysis", {"time": time, "v(xdut.c3)": _ringdown(time, 0.01, 1e-9),
                                                        "v(xdut.c2)": _ringdown(time, 0.01, 1e-9)})
    result = module("vband.kick", tmp_path, "dual_kick")
    assert result.returncode != 0
    assert "dual_kick.raw" in result.stderr


@pytest.mark.parametrize("arguments", [("dual",), ("dual_kick", "extra"), ("kick", "dual_kick")])
def test_bad_bench_arguments_fail(tmp_path, arguments):
    time = np.linspace(0, 4e-9, 16001)
    write(tmp_path / "dual_kick.raw", "Transient Analysis", {"time": time, **_dual_waves(time, 0.8e-9, 0.8e-9)})
    result = module("vband.kick", tmp_path, *arguments)
    assert result.returncode != 0
    assert "usage" in result.stderr


def test_dual_missing_vector_fails(tmp_path):
    time = np.linspace(0, 4e-9, 16001)
    waves = _dual_waves(time, 0.8e-9, 0.8e-9)
    del waves["c2_b"]
    result = _run_dual(tmp_path, waves, time, "dual_kick")
    assert result.returncode != 0
    assert "c2_b" in result.stderr
