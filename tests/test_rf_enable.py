import numpy as np
import pytest
from rawfile import figures, module, write

from vband.rf_enable import RfEnableError, spice_number

F0 = 60e9
TON, TOFF, TEND = 2e-9, 52e-9, 60e-9


def _run(folder, tau, fdrive="60g", vce_peak=1.7):
    time = np.arange(0, TEND + 0.5e-12, 1 / (F0 * 16))
    time = np.union1d(time, [TON, TON + 1e-9, TOFF, TOFF + 1e-9])
    programmed = 0.5e-3 * (np.clip((time - TON) / 1e-9, 0, 1) - np.clip((time - TOFF) / 1e-9, 0, 1))
    grow = 1 - np.exp(-np.clip(time - TON, 0, None) / tau)
    decay = np.exp(-np.clip(time - TOFF, 0, None) / 3e-9)
    amplitude = 0.9 * grow * decay
    vectors = {"time": time, "i(@iref[current])": programmed,
               "i(isupply)": 20e-3 * grow * decay + 1e-9,
               "v(rfout)": amplitude * np.sin(2 * np.pi * F0 * time)}
    for stage, share in (("pre", 3e-3), ("drv", 6e-3), ("out", 9e-3)):
        vectors[f"i(i_{stage})"] = share * grow * decay
        vectors[f"vce_{stage}1"] = 1.2 + (vce_peak - 1.2) * grow * decay * np.sin(2 * np.pi * F0 * time)
    write(folder / "rf_enable.raw", "Transient Analysis", vectors)
    env = {"SIGNOFF_FDRIVE": fdrive} if fdrive is not None else {"SIGNOFF_FDRIVE": ""}
    return module("vband.rf_enable", folder, env=env)


def test_known_settling(tmp_path):
    # within 0.5 dB once 1 - exp(-t/tau) reaches 10^(-0.5/20): t = 2.884 tau, read at the end of a
    # 0.5 ns window, so about 0.25 ns later
    tau = 6e-9
    result = _run(tmp_path, tau)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = -tau * np.log(1 - 10 ** (-0.5 / 20)) + 0.25e-9
    assert values["t_pout_ns"] == pytest.approx(1e9 * expected, rel=0.03)
    assert values["pout_settled_dbm"] == pytest.approx(10 * np.log10(0.9 ** 2 / 100 / 1e-3), abs=0.02)
    assert values["vce_peak_v"] == pytest.approx(1.7, abs=1e-3)
    assert (tmp_path / "rf_enable_envelope.csv").is_file()


def test_pout_that_never_settles(tmp_path):
    # 20 ns: within 0.5 dB only 58 ns after the rising edge, past the falling one
    result = _run(tmp_path, 20e-9)
    assert result.returncode != 0
    assert "never settled" in result.stderr


def test_missing_raw(tmp_path):
    result = module("vband.rf_enable", tmp_path, env={"SIGNOFF_FDRIVE": "60g"})
    assert result.returncode != 0
    assert "no such raw file" in result.stderr


def test_garbled_raw(tmp_path):
    _run(tmp_path, 6e-9)
    blob = (tmp_path / "rf_enable.raw").read_bytes()
    (tmp_path / "rf_enable.raw").write_bytes(blob[:len(blob) - 1000])
    result = module("vband.rf_enable", tmp_path, env={"SIGNOFF_FDRIVE": "60g"})
    assert result.returncode != 0
    assert "rf_enable:" in result.stderr


def test_unreadable_drive_frequency(tmp_path):
    result = _run(tmp_path, 6e-9, fdrive="sixty")
    assert result.returncode != 0
    assert "SIGNOFF_FDRIVE" in result.stderr


def test_spice_numbers():
    assert spice_number("60g") == pytest.approx(60e9)
    assert spice_number("55GHz") == pytest.approx(55e9)
    assert spice_number("0.25m") == pytest.approx(0.25e-3)
    with pytest.raises(RfEnableError):
        spice_number("nokit")
