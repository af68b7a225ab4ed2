import cmath
import math
import subprocess

import numpy as np
import pytest
from rawfile import ROOT, module

from vband import envelope, model
from vband.model import ModelError, StagePoint

LIMIT_DB = 1.0
F0 = 60e9


@pytest.mark.parametrize("gain, psat", [(20.2, 6.3), (26.2, 12.3)])
def test_errors_of_either_sign_print_the_same(gain, psat):
    transistors = {"gain_ss_db": 23.2, "psat_dbm": 9.3, "pae_peak_pct": 14.2}
    found = model.errors({"gain_ss_db": gain, "psat_dbm": psat, "pae_peak_pct": 14.2}, transistors)
    assert found["gain_error_db"] == pytest.approx(3.0)
    assert found["psat_error_db"] == pytest.approx(3.0)
    assert not found["gain_error_db"] <= LIMIT_DB
    assert not found["psat_error_db"] <= LIMIT_DB


def _environment(folder, header, netlist):
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist)}


def test_missing_header_fails_the_entry_point(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    result = module("vband.model", tmp_path, env=_environment(tmp_path, tmp_path / "header.spice", netlist))
    assert result.returncode != 0
    assert "header.spice: no such file" in result.stderr


def test_failed_simulation_fails_the_entry_point(tmp_path):
    # the cells are missing, so the first deck cannot be read
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    result = module("vband.model", tmp_path, env=_environment(tmp_path, header, netlist))
    assert result.returncode != 0
    assert result.stderr.startswith("model:")
    assert not (tmp_path / "model_sweep.csv").exists()


def test_missing_stage_run_is_an_error(tmp_path):
    with pytest.raises(ModelError):
        model.stage_points(tmp_path / "model_stage.raw", 2, F0)


def test_fill_sets_parameters_and_drops_the_decks_own_models(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title line\n.lib kit.lib tt\n.include ../build/cells/cells.spice\n"
                        ".include sections.spice\n.param vdd=1.2 first=0.01 keep={first*2}\n.end\n")
    text = model.fill(template, {"vdd": 1.14, "first": 0.5}, tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = text.splitlines()
    assert lines[:3] == ["title line", f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"]
    assert ".lib kit.lib tt" not in text and "build/cells" not in text
    assert f".include {tmp_path / 'sections.spice'}" in lines
    assert ".param vdd=1.14 first=0.5 keep={first*2}" in lines
    with pytest.raises(ModelError):
        model.fill(template, {"missing": 1.0}, "header.spice", "cells.spice")


@pytest.mark.parametrize("impedance", [21 + 13j, 61 - 35j, 13 - 0.5j, 50 + 0j])
def test_series_branch_presents_its_impedance(impedance):
    resistance, inductance, capacitance = model.series(impedance, F0)
    omega = 2 * math.pi * F0
    presented = resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)
    assert presented == pytest.approx(impedance, abs=1e-9)
    assert inductance >= 0 and capacitance > 0


def test_source_with_choke_presents_the_output_impedance():
    target = 61 - 35j
    branch = model.source_branch(target, F0)
    omega = 2 * math.pi * F0
    # the choke, in parallel with its damping resistor and that resistor's series inductor
    choke = 1 / (1 / (1j * omega * model.CHOKE_H) + 1 / (model.CHOKE_OHM + 1j * omega * model.CHOKE_DAMP_H))
    assert 1 / (1 / branch + 1 / choke) == pytest.approx(target)


def test_network_map_inverts_its_termination():
    coefficients = model.mobius([50, 100, 50 + 50j], [20 - 30j, 25 - 28j, 18 - 20j])
    termination = model.termination_for(4 - 40j, coefficients)
    assert model.mobius_map(termination, coefficients) == pytest.approx(4 - 40j)


def test_collector_network_presents_its_impedance():
    impedance = 18.6 - 38j
    resistance, block, capacitance = model.collector(impedance, F0)
    omega = 2 * math.pi * F0
    presented = 1 / (1 / (resistance + 1 / (1j * omega * block)) + 1j * omega * capacitance)
    assert presented == pytest.approx(impedance)
    with pytest.raises(ModelError):
        model.collector(20 + 30j, F0)


def test_source_behind_a_network_delivers_the_power():
    # a reciprocal network as a z-matrix, the collector network at its far end, the stage at its near end
    z11, z12, z22 = 30 + 40j, -15j, 20 + 25j
    source, zin, pin = 45 - 10j, 13 - 20j, 1e-4
    trials = [50 + 0j, 100 + 0j, 50 + 50j]
    coefficients = model.mobius(trials, [z22 - z12 * z12 / (z11 + zt) for zt in trials])
    found11, found21 = model.two_port(coefficients)
    assert found11 == pytest.approx(z11)
    assert found21 == pytest.approx(abs(z12))
    presented = z22 - z12 * z12 / (z11 + source)
    amplitude = model.open_circuit(pin, zin, presented, source, found11, found21, F0)
    # nodal solution: the ideal source through r and its block into the far end, c across it
    resistance, block, capacitance = model.collector(source, F0)
    omega = 2 * math.pi * F0
    y = np.linalg.inv(np.array([[z11, z12], [z12, z22]]))
    branch = 1 / (resistance + 1 / (1j * omega * block))
    nodal = y + np.array([[branch + 1j * omega * capacitance, 0], [0, 1 / zin]])
    voltage = np.linalg.solve(nodal, np.array([branch * amplitude, 0]))[1]
    assert 0.5 * abs(voltage / zin) ** 2 * zin.real == pytest.approx(pin)


def test_active_impedance_has_no_passive_network():
    with pytest.raises(ModelError):
        model.series(-5 + 10j, F0)


def test_termination_gives_the_wanted_input_impedance():
    a, b, c = 0.4 - 0.2j, 12 + 30j, 0.002 + 0.001j
    trials = [13 - 20j, 23 - 20j, 13 - 10j]
    measured = [(a * zt + b) / (c * zt + 1) for zt in trials]
    coefficients = model.mobius(trials, measured)
    wanted = 20 - 18j
    termination = model.termination_for(wanted, coefficients)
    assert (a * termination + b) / (c * termination + 1) == pytest.approx(wanted)


def _points(levels_dbm, gains_db):
    return [StagePoint(1e-3 * 10 ** (level / 10), 1e-3 * 10 ** ((level + gain) / 10), 0.0, 1e-3)
            for level, gain in zip(levels_dbm, gains_db)]


def test_needed_input_stops_at_the_spare_compression():
    points = _points([-20, -10, 0, 2, 4], [8, 8, 6, 3, 0])
    # 7 dB of compression lies two thirds of the way from the 5 dB step to the 8 dB one
    assert 10 * math.log10(model.needed_input(points) / 1e-3) == pytest.approx(2 + 4 / 3, abs=0.01)


def test_needed_input_counts_the_sections_after_it():
    driver = _points([-20, -10, 0, 2, 4], [8, 8, 6, 3, 0])
    output = _points([-12, -2, 2, 6], [8, 8, 7, 4])
    # at -5 dBm in, the first section adds 1 dB and delivers 2 dBm, where the next one adds 1 dB more;
    # from 0 to 2 dBm in, the two add 2 + 1.5 x and 4 - 0.375 x, so 7 dB in all first comes at 8/9 dBm
    after = model.chain(output)
    assert after(2.0) == pytest.approx(1.0)
    assert model.chain(driver, after)(-5.0) == pytest.approx(2.0)
    assert 10 * math.log10(model.needed_input(driver, after) / 1e-3) == pytest.approx(8 / 9, abs=0.01)


def test_model_rows_stop_at_six_db_of_compression():
    levels = np.arange(-30.0, 10.0, 0.5)
    pout_w = envelope.rapp(1e-3 * 10 ** (levels / 10), 20.0, 8.0, 2.0)
    amplitude_in = np.sqrt(2 * 50 * 1e-3 * 10 ** (levels / 10))
    amplitude_out = np.sqrt(2 * 50 * pout_w)
    rows = model.model_rows({"level": levels, "in_i": amplitude_in, "in_q": 0 * levels,
                             "out_i": amplitude_out, "out_q": 0 * levels, "pdc": 0.05 + 0 * levels})
    assert rows[-1]["gain_db"] <= rows[0]["gain_db"] - 6
    assert rows[-2]["gain_db"] > rows[0]["gain_db"] - 6
    assert model.sweep_figures(rows)["psat_dbm"] == pytest.approx(max(row["pout_dbm"] for row in rows))
    with pytest.raises(ModelError):
        model.model_rows({name: values[:10] for name, values in
                          {"level": levels, "in_i": amplitude_in, "in_q": 0 * levels, "out_i": amplitude_out,
                           "out_q": 0 * levels, "pdc": 0.05 + 0 * levels}.items()})


def test_compiled_model_follows_the_laws(tmp_path):
    sections = [envelope.Section(7.2, 11.0, 1.5, 0.0, 0.0, 0.0, 0.0, 170.0, -0.2, 0.1, 3e-3, 5e-3, -8.0, 1.0, 0.3),
                envelope.Section(7.9, 10.0, 1.3, -1.2, -12.0, 0.8, -4.0, -40.0, -0.3, 0.2, 6e-3, 10e-3, -3.0, 1.1,
                                 0.3),
                envelope.Section(8.1, 10.9, 1.25, 0.4, -5.0, 0.0, 0.0, 171.0, -0.3, 0.14, 7.2e-3, 15e-3, -2.0, 1.2,
                                 0.22)]
    point = model.SmallSignal(F0, 1 + 0j, 0j, 0j, 0j, 0j, (0, 0, 0), -40.0,
                              {"isup": 20e-3, "ic1": 3e-3, "ic2": 6e-3, "ic3": 7.2e-3, "ib1": 0, "ib2": 0,
                               "ib3": 0, "vref": 1.6, "piref": 0.8e-3})
    corner = model.Corner("tt", 1.2, None, None, tmp_path)
    rows = model.sweep_model(sections, point, corner, tmp_path)
    pavs = 1e-3 * 10 ** (np.array([row["pavs_dbm"] for row in rows]) / 10)
    pout, phase, current = envelope.cascade(sections, pavs)
    assert [row["pout_dbm"] for row in rows] == pytest.approx(list(10 * np.log10(pout / 1e-3)), abs=1e-3)
    turned = [cmath.exp(1j * math.radians(row["phase_deg"] - value)) for row, value in zip(rows, phase)]
    assert turned == pytest.approx([1.0] * len(rows), abs=1e-4)
    pdc = 1.2 * (current + point.bias_a) + 3.3 * 0.5e-3
    pae = 100 * (pout - pavs) / pdc
    assert [row["pae_pct"] for row in rows] == pytest.approx(list(pae), rel=1e-3)


def test_make_builds_the_model(tmp_path):
    result = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (ROOT / "build" / "model" / "vband_pa_env.osdi").is_file()


def test_singular_matrix_stands_unless_stepping_solved_it(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: singular matrix:  check nodes a and b\n\nNote: Starting dynamic gmin stepping\n"
                   "Note: Dynamic gmin stepping completed\n\nNo. of Data Rows : 1\n")
    model.check_log(log)
    log.write_text("Warning: singular matrix:  check nodes a and b\n\nNote: Starting dynamic gmin stepping\n"
                   "Warning: Dynamic gmin stepping failed\n")
    with pytest.raises(ModelError):
        model.check_log(log)
    log.write_text("doAnalyses: TRAN:  Timestep too small\nWarning: singular matrix:  check nodes a and b\n")
    with pytest.raises(ModelError):
        model.check_log(log)

    # as KLU prints it: warnings inside the stepping, which completes
    log.write_text("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node a\n\n"
                   "Warning: singular matrix:  check node b\n\nNote: Dynamic gmin stepping completed\n")
    model.check_log(log)
    log.write_text("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node a\n\n"
                   "Warning: singular matrix:  check node b\n\nWarning: Dynamic gmin stepping failed\n")
    with pytest.raises(ModelError):
        model.check_log(log)
    log.write_text("Warning: singular matrix:  check node a\n\nNote: Starting dynamic gmin stepping\n"
                   "The temperature limiting function received NaN.\n"
                   "Please check your power dissipation and improve your heat sink Rth!\n"
                   "    This message will be shown only once.\n\nWarning: singular matrix:  check node b\n"
                   "Note: Dynamic gmin stepping completed\n")
    model.check_log(log)
    log.write_text("Warning: singular matrix:  check node a\n\nWarning: Dynamic gmin stepping failed\n"
                   "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    model.check_log(log)
    log.write_text("Warning: singular matrix:  check node a\n\nWarning: Dynamic gmin stepping failed\n"
                   "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                   "Note: Starting source stepping\nWarning: source stepping failed\n")
    with pytest.raises(ModelError):
        model.check_log(log)
    log.write_text("Warning: singular matrix:  check node a\nInitial Transient Solution\n"
                   "Note: Dynamic gmin stepping completed\n")
    with pytest.raises(ModelError):
        model.check_log(log)
