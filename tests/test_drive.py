import csv
import math

import numpy as np
import pytest
from rawfile import figures, module, write

from vband import drive
from vband.drive import DriveError, check_steps, first_step_dbm, small_signal

F0 = 60e9
HOLD, RAMP = 6e-9, 0.2e-9
GAIN = 7.5             # rfout over rfin amplitude at small drive
VSAT = 1.0
INPUT = 2 / 3          # rfin over src for a 100 ohm input on a 50 ohm source
LEVELS = [-30, -20, -15, -12.5, -11.5, -10.5, -9.5, -8.5, -7.5, -6.5, -5.5, -4.5, -3.5]
TAU = 4.9e-9

# output network seen by the ac point: 20 ohm in parallel with a capacitance, 0.5 dB of loss
NET_A = 1.0
NET_I = 0.05 - 0.03j
NET_LOSS_DB = 0.5
# quiescent current that puts the first step at -30 dBm with 20 dB of gain
IQ_OUT = 0.01 * 10 ** (NET_LOSS_DB / 20)


def _output(env):
    # Rapp with p = 1: compression 10 log10(1 + x^2)
    drive = GAIN * INPUT * env / VSAT
    return VSAT * drive / np.sqrt(1 + drive ** 2)


def _env_of(pavs_dbm):
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(pavs_dbm) / 10))


def _supply(amplitude):
    return 15e-3 + 10e-3 * amplitude / VSAT


def write_ac(folder, **changes):
    net_load = math.sqrt(100 * 0.5 * (NET_A * NET_I.conjugate()).real * 10 ** (-NET_LOSS_DB / 10))
    vectors = {
        "frequency": F0 + 0j, "src": 1 + 0j, "rfout": 0.5 * 4 / 3 * GAIN * np.exp(0.7j),
        "net_a": NET_A + 0j, "net_i": NET_I, "net_load": net_load * np.exp(-1.1j),
        "iq_out": IQ_OUT + 0j, "env_first": complex(_env_of(-30)),
    }
    vectors.update(changes)
    vectors = {name: np.atleast_1d(np.asarray(value, dtype=complex)) for name, value in vectors.items()
               if value is not None}
    path = folder / "drive_ac.raw"
    path.unlink(missing_ok=True)
    write(path, "AC Analysis", vectors, binary=False)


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
        "vb_out": 0.8 + 2 * amplitude * np.sin(phase + 0.3),
        "ib_out1": 1e-4 + 1e-3 * amplitude * np.sin(phase),
        "ib_out2": 1e-4 + 2e-3 * amplitude * np.sin(phase),
        "vce_pre1": 1.2 + 0.5 * amplitude * np.sin(phase + np.pi),
        "vce_pre2": 1.2 + 0.6 * amplitude * np.sin(phase + np.pi),
        "v(vce_drv1)": 1.2 + 0.4 * amplitude * np.sin(phase),
        "vce_out1": 1.2 + amplitude * np.sin(phase + np.pi),
        "vce_out2": 1.1 + amplitude * np.sin(phase + np.pi),
        "ie_pre1": -(2e-3 + 1.5e-3 * amplitude * (1 + np.sin(phase))),
        "ie_out1": -(1e-3 + 0.5e-3 * amplitude * (1 + np.sin(phase))),
        "ie_drv1": -(3e-3 + 0.2e-3 * amplitude * (1 + np.sin(phase))),
    }
    if drop:
        del vectors[drop]
    write(folder / "drive.raw", "Transient Analysis", vectors)
    if cut:
        blob = (folder / "drive.raw").read_bytes()
        (folder / "drive.raw").write_bytes(blob[:int(len(blob) * cut)])
    write_ac(folder)
    (folder / "drive_rusage.txt").write_text("Total elapsed time (seconds) = 12.5 \n"
                                              "Total analysis time (seconds) = 11.25\n")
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
    end = 1e-9 + (last + 1) * (RAMP + HOLD)
    kept = vectors["time"] <= end
    final = kept & (vectors["time"] >= end - HOLD)
    assert values["plateaus"] == last + 1
    assert values["steps_run"] == len(LEVELS)
    assert values["gain_ss_db"] == pytest.approx(gain[0], abs=0.01)
    assert gain[0] == pytest.approx(20 - 10 * np.log10(1 + (GAIN * INPUT * _env_of(-30)) ** 2))
    assert values["psat_dbm"] == pytest.approx(10 * np.log10(pout.max() / 1e-3), abs=0.01)
    assert values["pae_peak_pct"] == pytest.approx((100 * (pout - pin) / pdc).max(), abs=0.01)
    assert values["s21_drive_db"] == pytest.approx(20, abs=1e-6)
    assert values["gain_minus_s21_db"] == pytest.approx(abs(gain[0] - 20), abs=0.01)
    assert values["compression_end_db"] == pytest.approx(gain[0] - gain[-1], abs=0.01)
    assert values["pavs_first_dbm"] == pytest.approx(-30, abs=1e-4)
    assert values["rcollector_ohm"] == pytest.approx(20, rel=1e-9)
    assert values["match_out_loss_db"] == pytest.approx(NET_LOSS_DB, abs=1e-9)
    assert values["cpu_s"] == 11.25

    # 1 dB compression where 1 + x^2 = 10^0.1, read off the sweep
    drive = np.sqrt(10 ** 0.1 - 1)
    truth = 10 * np.log10((VSAT * drive / np.sqrt(1 + drive ** 2)) ** 2 / 100 / 1e-3)
    assert values["p1db_out_dbm"] == pytest.approx(truth, abs=0.3)

    assert values["vce_peak_v"] == pytest.approx(vectors["vce_out1"][kept].max(), rel=1e-5)
    assert values["vce_peak_v"] < vectors["vce_out1"].max() - 0.01
    assert "# vce_peak_v from vce_out1" in result.stdout
    for stage, names in (("pre", ["vce_pre1", "vce_pre2"]), ("drv", ["v(vce_drv1)"]),
                         ("out", ["vce_out1", "vce_out2"])):
        assert values[f"vce_{stage}_min_v"] == pytest.approx(min(vectors[n][final].min() for n in names), rel=1e-5)
        assert values[f"vce_{stage}_max_v"] == pytest.approx(max(vectors[n][final].max() for n in names), rel=1e-5)
        assert values[f"vce_{stage}_peak_v"] == pytest.approx(max(vectors[n][kept].max() for n in names), rel=1e-5)
    assert values["ie_peak_pre1_ma"] == pytest.approx(1e3 * abs(vectors["ie_pre1"][kept]).max(), rel=1e-5)
    assert values["ie_peak_out1_ma"] == pytest.approx(1e3 * abs(vectors["ie_out1"][kept]).max(), rel=1e-5)
    assert values["ie_peak_max_ma"] == values["ie_peak_pre1_ma"]

    # average over the last step's settled window: the sine averages out, leaving dc plus the amplitude term
    last_amplitude = _output(_env_of(LEVELS[last]))
    for stage, dc, slope in (("pre", 2e-3, 1.5e-3), ("drv", 3e-3, 0.2e-3), ("out", 1e-3, 0.5e-3)):
        assert values[f"ie_avg_{stage}_ma"] == pytest.approx(1e3 * (dc + slope * last_amplitude), rel=2e-3)
        assert values[f"ie_last_peak_{stage}_ma"] == pytest.approx(
            1e3 * abs(vectors[f"ie_{stage}1"][final]).max(), rel=1e-5)
        assert values[f"ie_last_peak_{stage}_ma"] == pytest.approx(
            1e3 * (dc + 2 * slope * last_amplitude), rel=2e-3)
    assert values["ie_avg_max_ma"] == max(values[f"ie_avg_{stage}_ma"] for stage in ("pre", "drv", "out"))

    # power into the output stage at the Psat step: 2 A x (1 + 2) mA per volt of amplitude, in phase
    saturated = _output(_env_of(LEVELS[int(np.argmax(pout))]))
    delivered = 0.5 * 2 * saturated * 3e-3 * saturated * np.cos(0.3)
    assert values["pin_out_sat_dbm"] == pytest.approx(10 * np.log10(delivered / 1e-3), abs=0.01)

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
    make_run(tmp_path, levels=[-30, -20, -15, -13])
    result = module("vband.drive_post", tmp_path)
    assert result.returncode != 0
    assert "compressed by only" in result.stderr


def test_coarse_step_past_2_db_fails(tmp_path):
    make_run(tmp_path, levels=[-30, -20, -12, -9, -8, -7, -6, -5, -4])
    result = module("vband.drive_post", tmp_path)
    assert result.returncode != 0
    assert "step 4 rises 3.00 dB" in result.stderr


def test_first_step_off_the_ac_point_fails(tmp_path):
    make_run(tmp_path, levels=[-28, *LEVELS[1:]])
    result = module("vband.drive_post", tmp_path)
    assert result.returncode != 0
    assert "asks for -30.000 dBm" in result.stderr


def test_deck_first_step_off_the_ac_point_fails(tmp_path):
    make_run(tmp_path)
    write_ac(tmp_path, env_first=complex(_env_of(-29)))
    result = module("vband.drive_post", tmp_path)
    assert result.returncode != 0
    assert "the deck chose -29.000 dBm" in result.stderr


def test_unsettled_plateau_fails(tmp_path):
    make_run(tmp_path, tail=3)
    result = module("vband.drive_post", tmp_path)
    assert result.returncode != 0
    assert "plateau 4 " in result.stderr and "not settled" in result.stderr


@pytest.mark.parametrize("drop", ["pdc", "v(rfin)", "env", "vb_out", "v(vce_drv1)", "ie_drv1"])
def test_missing_vector_fails(tmp_path, drop):
    make_run(tmp_path, drop=drop)
    result = module("vband.drive_post", tmp_path)
    assert result.returncode != 0
    assert "no vector" in result.stderr or "no plot" in result.stderr or "no vce_drv" in result.stderr \
        or "no ie_drv" in result.stderr


def test_missing_cpu_time_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "drive_rusage.txt").write_text("Total elapsed time (seconds) = 12.5\n")
    result = module("vband.drive_post", tmp_path)
    assert result.returncode != 0 and "no total analysis time" in result.stderr


def test_truncated_run_fails(tmp_path):
    make_run(tmp_path, cut=0.7)
    result = module("vband.drive_post", tmp_path)
    assert result.returncode != 0 and "truncated" in result.stderr


def test_missing_ac_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "drive_ac.raw").unlink()
    result = module("vband.drive_post", tmp_path)
    assert result.returncode != 0 and "drive_ac.raw" in result.stderr


# staircase logic

def test_known_gain_gives_known_first_step():
    class_a = 10 * np.log10(0.5 * 7.2e-3 ** 2 * 19.4 / 1e-3)
    assert class_a == pytest.approx(-2.986, abs=1e-3)
    assert first_step_dbm(20.0, 7.2e-3, 19.4, -0.8) == pytest.approx(class_a - 0.8 - 20 - 10, abs=1e-9)
    # every dB of gain moves the first step down by a dB, every doubling of current up by 6 dB
    assert first_step_dbm(30.0, 7.2e-3, 19.4, -0.8) == pytest.approx(first_step_dbm(20.0, 7.2e-3, 19.4, -0.8) - 10)
    assert first_step_dbm(20.0, 14.4e-3, 19.4, -0.8) == pytest.approx(
        first_step_dbm(20.0, 7.2e-3, 19.4, -0.8) + 20 * np.log10(2))


@pytest.mark.parametrize("arguments", [(20.0, 0.0, 19.4, -0.8), (20.0, 7.2e-3, -1.0, -0.8),
                                       (20.0, 7.2e-3, 19.4, 0.3), (float("nan"), 7.2e-3, 19.4, -0.8)])
def test_impossible_small_signal_point_fails(arguments):
    with pytest.raises(DriveError):
        first_step_dbm(*arguments)


def test_small_signal_point_read(tmp_path):
    write_ac(tmp_path)
    point = small_signal(tmp_path / "drive_ac.raw")
    assert point.s21_db == pytest.approx(20)
    assert point.rcollector_ohm == pytest.approx(20)
    assert point.net_gain_db == pytest.approx(-NET_LOSS_DB)
    assert point.first_dbm == pytest.approx(-30)


def test_steps_within_the_rule():
    levels = [-38, -28, -22, -18.5, -17.5, -16.5, -15.5, -14.5]
    gains = [24.0, 23.8, 23.0, 22.1, 21.6, 20.9, 19.8, 18.0]
    check_steps(levels, gains)
    # a coarse step is fine while the gain is within 2 dB, even when it lands deeper
    check_steps([-38, -28, -20, -19], [24.0, 23.0, 19.0, 18.2])


@pytest.mark.parametrize("levels, gains, words", [
    ([-38, -28, -22, -20.5], [24.0, 23.8, 22.0, 21.0], "step 4 rises 1.50 dB after 2.00 dB"),
    ([-38, -28, -20, -18, -17], [24.0, 23.0, 19.0, 18.2, 17.0], "step 4 rises 2.00 dB"),
    ([-38, -28, -28], [24.0, 23.0, 22.0], "step 3 does not rise"),
])
def test_steps_past_2_db_never_exceed_1_db(levels, gains, words):
    with pytest.raises(DriveError, match=words):
        check_steps(levels, gains)


@pytest.mark.parametrize("changes, words", [
    ({"iq_out": None}, "no vector 'iq_out'"),
    ({"rfout": complex("nan")}, "rfout is"),
    ({"frequency": [F0, 2 * F0], "src": [1, 1], "rfout": [5, 5], "net_a": [1, 1], "net_i": [NET_I, NET_I],
      "net_load": [1, 1], "iq_out": [IQ_OUT, IQ_OUT], "env_first": [0.02, 0.02]}, "one point"),
    ({"iq_out": -1e-3}, "not positive"),
    ({"net_i": -0.05}, "no positive real part"),
    ({"net_load": 0}, "delivers no power"),
])
def test_garbled_ac_point_fails(tmp_path, changes, words):
    write_ac(tmp_path, **changes)
    with pytest.raises(DriveError, match=words):
        small_signal(tmp_path / "drive_ac.raw").first_dbm


def test_garbled_ac_file_fails_the_post(tmp_path):
    make_run(tmp_path)
    (tmp_path / "drive_ac.raw").write_bytes(b"Title: synthetic\nPlotname: AC Analysis\nFlags: complex\nNo. Va")
    result = module("vband.drive_post", tmp_path)
    assert result.returncode != 0 and "drive_ac.raw" in result.stderr


def test_power_figures_alone_need_no_finger_vectors(tmp_path):
    vectors = make_run(tmp_path)
    kept = {name: values for name, values in vectors.items()
            if not name.startswith(("vce_", "v(vce_", "ie_", "ib_"))}
    (tmp_path / "drive.raw").unlink()
    write(tmp_path / "drive.raw", "Transient Analysis", kept)
    paths = (tmp_path / "drive.raw", tmp_path / "drive_ac.raw", None, tmp_path / "drive_rusage.txt")
    figures, _ = drive.analyse(*paths, swing=False)
    assert {"gain_ss_db", "psat_dbm", "pae_peak_pct", "cpu_s"} <= set(figures)
    assert not any(name.startswith(("vce_", "ie_peak", "pin_out")) for name in figures)
    with pytest.raises(DriveError, match="no vce_ vector"):
        drive.analyse(*paths)
