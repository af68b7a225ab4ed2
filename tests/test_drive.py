import csv

import numpy as np
import pytest
from rawfile import figures, module, write

F0 = 60e9
HOLD, RAMP = 6e-9, 0.2e-9
GAIN = 7.5             # rfout over rfin amplitude at small drive
VSAT = 1.0
INPUT = 2 / 3          # rfin over src for a 100 ohm input on a 50 ohm source
LEVELS = [-30, -20, -16, -14, -12, -8, -4, 0, 2]
TAU = 4.9e-9


def _output(env):
    # Rapp with p = 1: compression 10 log10(1 + x^2)
    drive = GAIN * INPUT * env / VSAT
    return VSAT * drive / np.sqrt(1 + drive ** 2)


def _env_of(pavs_dbm):
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(pavs_dbm) / 10))


def _supply(amplitude):
    return 15e-3 + 10e-3 * amplitude / VSAT


def make_run(folder, levels=LEVELS, tail=None, drop=None, cut=None):
    steps = _env_of(levels)
    corners_time = [0.0, 1e-9]
    corners_env = [0.0, 0.0]
    for level in steps:
        corners_time += [corners_time[-1] + RAMP, corners_time[-1] + RAMP + HOLD]
        corners_env += [level, level]
    stop = corners_time[-1]

    generator = np.random.default_rng(7)
    time = np.cumsum(generator.uniform(0.3, 1.7, int(stop * F0 * 40) + 100) / (40 * F0))
    time = np.unique(np.concatenate(([0.0], time[time < stop], corners_time)))
    env = np.interp(time, corners_time, corners_env)

    phase = 2 * np.pi * F0 * time
    amplitude = _output(env)
    if tail is not None:
        start = corners_time[2 + 2 * tail]
        late = time >= start
        amplitude[late] *= 10 ** (-np.exp(-(time[late] - start) / TAU) / 20)
    vectors = {
        "time": time,
        "env": env,
        "v(src)": env * np.sin(phase),
        "v(rfin)": INPUT * env * np.sin(phase),
        "rfout": amplitude * np.sin(phase + 0.7) + 0.05 * amplitude * np.sin(2 * phase),
        "isup": _supply(amplitude) + 1e-3 * np.sin(2 * phase),
        "pdc": 1.2 * (_supply(amplitude) + 1e-3 * np.sin(2 * phase)),
        "vce_q1": 1.2 + amplitude * np.sin(phase + np.pi),
        "v(vce_q2)": 1.2 + 0.4 * amplitude * np.sin(phase),
        "ie_f1": -(2e-3 + 1.5e-3 * amplitude * (1 + np.sin(phase))),
        "ie_f2": -(1e-3 + 0.5e-3 * amplitude * (1 + np.sin(phase))),
    }
    if drop:
        del vectors[drop]
    write(folder / "drive.raw", "Transient Analysis", vectors)
    if cut:
        blob = (folder / "drive.raw").read_bytes()
        (folder / "drive.raw").write_bytes(blob[:int(len(blob) * cut)])
    write(folder / "drive_ac.raw", "AC Analysis",
          {"frequency": np.array([F0 + 0j]), "src": np.array([1 + 0j]),
           "rfout": np.array([0.5 * 4 / 3 * GAIN * np.exp(0.7j)])}, binary=False)
    return vectors


def _expected(level):
    env = _env_of(level)
    amplitude = _output(env)
    pavs = env ** 2 / 400
    pout = amplitude ** 2 / 100
    pin = 0.5 * (INPUT * env) * (1 - INPUT) * env / 50
    pdc = 1.2 * _supply(amplitude)
    return pavs, pin, pout, pdc


def test_known_gain_and_compression(tmp_path):
    vectors = make_run(tmp_path)
    result = module("vband.drive_post", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    pavs, pin, pout, pdc = _expected(np.array(LEVELS, dtype=float))
    gain = 10 * np.log10(pout / pavs)

    # the sweep ends at the first step compressed by 6 dB, and the later steps are left out
    last = int(np.argmax(gain <= gain[0] - 6))
    assert 0 < last < len(LEVELS) - 1
    pavs, pin, pout, pdc, gain = (array[:last + 1] for array in (pavs, pin, pout, pdc, gain))
    kept = vectors["time"] <= 1e-9 + (last + 1) * (RAMP + HOLD)
    assert values["plateaus"] == last + 1
    assert values["steps_run"] == len(LEVELS)
    assert values["gain_ss_db"] == pytest.approx(gain[0], abs=0.01)
    assert gain[0] == pytest.approx(20 - 10 * np.log10(1 + (GAIN * INPUT * _env_of(-30)) ** 2))
    assert values["psat_dbm"] == pytest.approx(10 * np.log10(pout.max() / 1e-3), abs=0.01)
    assert values["pae_peak_pct"] == pytest.approx((100 * (pout - pin) / pdc).max(), abs=0.01)
    assert values["gain_minus_s21_db"] == pytest.approx(gain[0] - 20, abs=0.01)
    assert values["s21_drive_db"] == pytest.approx(20, abs=1e-6)

    # 1 dB compression where 1 + x^2 = 10^0.1, read off a coarse sweep
    drive = np.sqrt(10 ** 0.1 - 1)
    truth = 10 * np.log10((VSAT * drive / np.sqrt(1 + drive ** 2)) ** 2 / 100 / 1e-3)
    assert values["p1db_out_dbm"] == pytest.approx(truth, abs=0.3)

    assert values["vce_peak_v"] == pytest.approx(vectors["vce_q1"][kept].max(), rel=1e-5)
    assert values["vce_peak_v"] < vectors["vce_q1"].max() - 0.01
    assert values["ie_peak_f1_ma"] == pytest.approx(1e3 * abs(vectors["ie_f1"][kept]).max(), rel=1e-5)
    assert values["ie_peak_f2_ma"] == pytest.approx(1e3 * abs(vectors["ie_f2"][kept]).max(), rel=1e-5)
    assert values["ie_peak_max_ma"] == values["ie_peak_f1_ma"]
    assert "# vce_peak_v from vce_q1" in result.stdout

    with open(tmp_path / "drive_points.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == last + 1
    for row, level, p_in, p_out, p_dc in zip(rows, LEVELS, pin, pout, pdc):
        assert float(row["pavs_dbm"]) == pytest.approx(level, abs=1e-4)
        assert float(row["pin_dbm"]) == pytest.approx(10 * np.log10(p_in / 1e-3), abs=0.01)
        assert float(row["pout_dbm"]) == pytest.approx(10 * np.log10(p_out / 1e-3), abs=0.01)
        assert float(row["pae_pct"]) == pytest.approx(100 * (p_out - p_in) / p_dc, abs=0.01)
        assert float(row["pdc_mw"]) == pytest.approx(1e3 * p_dc, rel=1e-3)
        assert float(row["isup_ma"]) == pytest.approx(1e3 * p_dc / 1.2, rel=1e-3)


def test_short_of_6_db_fails(tmp_path):
    make_run(tmp_path, levels=[-30, -20, -12, -8])
    result = module("vband.drive_post", tmp_path)
    assert result.returncode != 0
    assert "compressed by only" in result.stderr


def test_unsettled_plateau_fails(tmp_path):
    make_run(tmp_path, tail=3)
    result = module("vband.drive_post", tmp_path)
    assert result.returncode != 0
    assert "plateau 4 " in result.stderr and "not settled" in result.stderr


@pytest.mark.parametrize("drop", ["pdc", "v(rfin)", "env"])
def test_missing_vector_fails(tmp_path, drop):
    make_run(tmp_path, drop=drop)
    result = module("vband.drive_post", tmp_path)
    assert result.returncode != 0
    assert "no vector" in result.stderr or "no plot" in result.stderr


def test_truncated_run_fails(tmp_path):
    make_run(tmp_path, cut=0.7)
    result = module("vband.drive_post", tmp_path)
    assert result.returncode != 0 and "truncated" in result.stderr


def test_missing_ac_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "drive_ac.raw").unlink()
    result = module("vband.drive_post", tmp_path)
    assert result.returncode != 0 and "drive_ac.raw" in result.stderr
