import numpy as np
import pytest
from rawfile import figures, module, write

from vband.dual_sat import SatError, worst_change_db, worst_phase_deg

F0 = 60e9
TIME = np.linspace(0, 3e-9, 12001)
CONSTANTS = {"isup_a": 0.05, "isup_b": 0.045, "die_a": 1.1, "die_b": 1.05, "ilead_a": 0.02,
             "ilead_b": -0.015, "istrap": 0.001}


def _sine(amplitude, phase_deg=0.0):
    return amplitude * np.cos(2 * np.pi * F0 * TIME + np.radians(phase_deg))


def _vectors(out_b_amplitude=0.01, out_b_phase=30.0, out_a_amplitude=1.0, source_amplitude=2.0,
             input_amplitude=1.0):
    vectors = {"time": TIME, "out_a": _sine(out_a_amplitude), "out_b": _sine(out_b_amplitude, out_b_phase),
               "src_a": _sine(source_amplitude), "in_a": _sine(input_amplitude), "src_b": _sine(0.0),
               "in_b": _sine(0.001)}
    vectors.update({name: np.full(TIME.size, value) for name, value in CONSTANTS.items()})
    return vectors


def _run(folder, vectors):
    write(folder / "dual_sat.raw", "Transient Analysis", vectors)
    return module("vband.dual_sat", folder)


def test_known_crosstalk(tmp_path):
    result = _run(tmp_path, _vectors())
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["xtalk_db"] == pytest.approx(-40, abs=1e-4)
    assert values["xtalk_phase_deg"] == pytest.approx(30, abs=1e-4)
    assert values["pout_change_worst_db"] == pytest.approx(-20 * np.log10(0.99), rel=1e-4)
    assert values["phase_b_worst_deg"] == pytest.approx(210, abs=1e-4)

    # 1 V peak in 50 ohm is 10 mW, and 10 mV is 40 dB under it
    assert values["pout_a_dbm"] == pytest.approx(10 * np.log10(1 / 100 / 1e-3), abs=1e-4)
    assert values["pout_b_dbm"] == pytest.approx(-30, abs=1e-4)
    assert values["pout_a_drift_db"] == pytest.approx(0, abs=1e-4)


def test_phase_wraps_into_a_turn(tmp_path):
    values = figures(_run(tmp_path, _vectors(out_b_phase=-150)).stdout)
    assert values["xtalk_phase_deg"] == pytest.approx(-150, abs=1e-4)
    assert values["phase_b_worst_deg"] == pytest.approx(30, abs=1e-4)


@pytest.mark.parametrize("input_amplitude, expected_mw", [(1.0, 10.0), (0.5, 7.5)])
def test_input_power(tmp_path, input_amplitude, expected_mw):
    # 2 V open circuit behind 50 ohm: 1 V across a matched input, 0.5 V with 30 mA into 50 / 3 ohm
    values = figures(_run(tmp_path, _vectors(input_amplitude=input_amplitude)).stdout)
    assert values["pin_a_dbm"] == pytest.approx(10 * np.log10(expected_mw), abs=1e-4)


def test_averages(tmp_path):
    values = figures(_run(tmp_path, _vectors()).stdout)
    assert values["isup_a_ma"] == pytest.approx(50, rel=1e-5)
    assert values["isup_b_ma"] == pytest.approx(45, rel=1e-5)
    assert values["vdie_a_v"] == pytest.approx(1.1, rel=1e-5)
    assert values["vdie_b_v"] == pytest.approx(1.05, rel=1e-5)
    assert values["ilead_a_ma"] == pytest.approx(20, rel=1e-5)
    assert values["ilead_b_ma"] == pytest.approx(-15, rel=1e-5)
    assert values["istrap_ma"] == pytest.approx(1, rel=1e-5)


@pytest.mark.parametrize("name", ["out_b", "in_a", "istrap", "die_b"])
def test_missing_vector_fails(tmp_path, name):
    vectors = _vectors()
    del vectors[name]
    result = _run(tmp_path, vectors)
    assert result.returncode != 0
    assert name in result.stderr


def test_missing_file_fails(tmp_path):
    result = module("vband.dual_sat", tmp_path)
    assert result.returncode != 0
    assert "no such raw file" in result.stderr


def test_no_output_at_a_fails(tmp_path):
    result = _run(tmp_path, _vectors(out_a_amplitude=0.0))
    assert result.returncode != 0
    assert "no output at channel A" in result.stderr


@pytest.mark.parametrize("out_b_amplitude, out_b_phase", [(1.0, 0.0), (1.0, 30.0), (1.5, 30.0)])
def test_coupling_of_one_or_more_fails(tmp_path, out_b_amplitude, out_b_phase):
    result = _run(tmp_path, _vectors(out_b_amplitude=out_b_amplitude, out_b_phase=out_b_phase))
    assert result.returncode != 0
    assert "not under 1" in result.stderr


def test_short_run_fails(tmp_path):
    vectors = {name: values[TIME <= 0.3e-9] for name, values in _vectors().items()}
    result = _run(tmp_path, vectors)
    assert result.returncode != 0
    assert "outside the data" in result.stderr


def test_worst_change_db():
    assert worst_change_db(0.1j) == pytest.approx(-20 * np.log10(0.9))
    assert worst_change_db(-0.01) == pytest.approx(-20 * np.log10(0.99))
    assert worst_change_db(0) == 0
    for c in (1, -1j, 2 + 0j):
        with pytest.raises(SatError):
            worst_change_db(c)


@pytest.mark.parametrize("c, expected", [(0.01, 180), (0.01j, 270), (-0.01j, 90), (-0.01 + 1e-18j, 0),
                                         (-0.01 - 1e-18j, 0), (0.01 * np.exp(-2.5j), 180 - np.degrees(2.5))])
def test_worst_phase_deg(c, expected):
    value = worst_phase_deg(c)
    assert 0 <= value < 360
    assert value == pytest.approx(expected, abs=1e-9)
