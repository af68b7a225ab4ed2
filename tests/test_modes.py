import numpy as np
import pytest
from rawfile import figures, module, write

from vband.modes import ModeError, fall_time, settle_time

IREF = 0.5e-3
SETTLED = {"i_pre": 2.9e-3, "i_drv": 5.8e-3, "i_out": 7.2e-3}
NODES = ("v(iref)", "v(xdut.vb1)", "v(xdut.vb2)", "v(xdut.vb3)")


def _ramp(time, start, low, high):
    # the deck's 1 ns edge
    return low + (high - low) * np.clip((time - start) / 1e-9, 0, 1)


def _shutdown_raw(folder, supply, time, toff):
    programmed = _ramp(time, toff, IREF, 0)
    vectors = {"time": time, "i(@iref[current])": programmed, "i(isupply)": supply(time)}
    for node in NODES:
        vectors[node] = np.zeros_like(time)
    write(folder / "shutdown.raw", "Transient Analysis", vectors)
    return module("vband.modes", folder, "shutdown")


def _time(stop, step):
    return np.arange(0, stop + step / 2, step)


def test_shutdown_known_collapse(tmp_path):
    # 16 mA falling with 70 ns from the edge: under 1 uA at 70 ns * ln(16000) = 0.678 us
    toff, tau = 10e-9, 70e-9
    time = np.union1d(_time(5.02e-6, 5e-9), [toff, toff + 1e-9])
    result = _shutdown_raw(tmp_path, lambda t: np.where(t < toff, 16e-3, 16e-3 * np.exp(-(t - toff) / tau)),
                           time, toff)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["t_collapse_us"] == pytest.approx(1e6 * tau * np.log(16e-3 / 1e-6), rel=0.02)
    assert values["i_off_ua"] < 1e-6
    assert values["i_on_ma"] == pytest.approx(16)


def test_shutdown_that_never_collapses_fails_its_row(tmp_path):
    # a node held up from the supply: 5 uA for good, so the read is over the 1 uA limit and no
    # collapse time is printed
    toff = 10e-9
    time = np.union1d(_time(5.02e-6, 5e-9), [toff, toff + 1e-9])
    result = _shutdown_raw(tmp_path, lambda t: np.where(t < toff, 16e-3, 5e-6), time, toff)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["i_off_ua"] == pytest.approx(5)
    assert "t_collapse_us" not in values
    assert "never stayed under 1 uA" in result.stdout


def test_shutdown_run_short_of_the_read(tmp_path):
    toff = 10e-9
    time = np.union1d(_time(4e-6, 5e-9), [toff, toff + 1e-9])
    result = _shutdown_raw(tmp_path, lambda t: np.full_like(t, 1e-9), time, toff)
    assert result.returncode != 0
    assert "before the read" in result.stderr


def test_shutdown_missing_raw(tmp_path):
    result = module("vband.modes", tmp_path, "shutdown")
    assert result.returncode != 0
    assert "no such raw file" in result.stderr


def test_shutdown_garbled_raw(tmp_path):
    (tmp_path / "shutdown.raw").write_bytes(b"Title: synthetic\nPlotname: Transient Analysis\nFlags: real\n"
                                            b"No. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n"
                                            b"Binary:\n\x00\x01")
    result = module("vband.modes", tmp_path, "shutdown")
    assert result.returncode != 0
    assert "shutdown:" in result.stderr


def _enable_raw(folder, tau_on, tau_off, ton=10e-9, toff=210e-9, tend=410e-9, op=True):
    time = np.union1d(_time(tend, 0.25e-9), [ton, ton + 1e-9, toff, toff + 1e-9])
    rise = np.clip((time - ton) / tau_on, 0, None)
    fall = np.clip((time - toff) / tau_off, 0, None)
    vectors = {"time": time,
               "i(@iref[current])": _ramp(time, ton, 0, IREF) - _ramp(time, toff, 0, IREF),
               "i(isupply)": 1.01 * sum(SETTLED.values()) * (1 - np.exp(-rise)) * np.exp(-fall)}
    for node in NODES:
        vectors[node] = np.zeros_like(time)
    for name, value in SETTLED.items():
        vectors[f"i({name})"] = value * (1 - np.exp(-rise)) * np.exp(-fall)
    write(folder / "enable.raw", "Transient Analysis", vectors)
    if op:
        point = {"v(xdut.xbias.ref_collector)": [1.0]}
        point.update({f"i({name})": [value] for name, value in SETTLED.items()})
        write(folder / "enable_op.raw", "Operating Point", point)
    return module("vband.modes", folder, "enable")


def test_enable_known_settling(tmp_path):
    # within 2 % at tau ln 50 after the rising edge, under 3 % at tau ln(100/3) after the falling one
    tau_on, tau_off = 10e-9, 4e-9
    result = _enable_raw(tmp_path, tau_on, tau_off)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for stage in ("pre", "drv", "out"):
        assert values[f"t_on_{stage}_ns"] == pytest.approx(1e9 * tau_on * np.log(50), rel=0.02)
        assert values[f"t_off_{stage}_ns"] == pytest.approx(1e9 * tau_off * np.log(100 / 3), rel=0.02)
    assert values["t_on_max_ns"] == pytest.approx(39.1, abs=0.8)
    assert values["t_off_max_ns"] == pytest.approx(14.0, abs=0.3)


def test_enable_that_never_settles(tmp_path):
    # 60 ns: within 2 % only at 235 ns, after the 200 ns on hold
    result = _enable_raw(tmp_path, 60e-9, 4e-9)
    assert result.returncode != 0
    assert "never within 2 %" in result.stderr


def test_disable_that_never_falls(tmp_path):
    # 80 ns: under 3 % only at 281 ns, after the 200 ns off hold
    result = _enable_raw(tmp_path, 10e-9, 80e-9)
    assert result.returncode != 0
    assert "never stays under 3 %" in result.stderr


def test_enable_missing_operating_point(tmp_path):
    result = _enable_raw(tmp_path, 10e-9, 4e-9, op=False)
    assert result.returncode != 0
    assert "no such raw file" in result.stderr


def test_enable_garbled_raw(tmp_path):
    _enable_raw(tmp_path, 10e-9, 4e-9)
    blob = (tmp_path / "enable.raw").read_bytes()
    (tmp_path / "enable.raw").write_bytes(blob[:len(blob) // 2])
    result = module("vband.modes", tmp_path, "enable")
    assert result.returncode != 0
    assert "enable:" in result.stderr


def test_settle_time_interpolates_the_band_crossing():
    time = np.linspace(0, 100e-9, 101)
    value = 1 - np.exp(-time / 10e-9)
    assert settle_time(time, value, 1.0, 0.02, 0.0, 100e-9) == pytest.approx(10e-9 * np.log(50), rel=0.01)


def test_fall_time_none_when_still_above():
    time = np.linspace(0, 100e-9, 101)
    assert fall_time(time, np.full_like(time, 2.0), 1.0, 0.0, 100e-9) is None
    with pytest.raises(ModeError):
        settle_time(time, np.full_like(time, 0.5), 1.0, 0.02, 0.0, 100e-9)
