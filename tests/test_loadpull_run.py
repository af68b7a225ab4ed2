import math

import numpy as np
import pytest
from rawfile import CASES

from vband import loadpull_run as harness
from vband.loadpull_run import LoadPullRunError

CELL = CASES / "output_stage_cell.spice"


def _body():
    return harness.cell_lines(CELL.read_text(), CELL)


def test_grid_inside_radius():
    grid = harness.gamma_grid(0.22, 0.8)
    assert len(grid) == 45
    assert 0j in grid
    assert all(abs(gamma) < 0.8 for gamma in grid)
    assert {gamma.conjugate() for gamma in grid} == set(grid)


@pytest.mark.parametrize("gamma", [0j, 0.3 + 0.2j, -0.5 + 0.4j, 0.6 - 0.3j, -0.7j])
def test_tuner_reaches_load(gamma):
    load = (1 - gamma) / (1 + gamma) / harness.R0
    nominal = 1 / (harness.OMEGA * 0.02)
    shunt, series, end = harness.synthesize(load, nominal)
    assert shunt > 0 and series > 0
    assert end is None or (end[0] in "cl" and end[1] > 0)
    assert abs(harness.tuner_admittance(shunt, series, end) - load) < 1e-5


def test_tuner_refuses_no_conductance():
    with pytest.raises(LoadPullRunError, match="no positive conductance"):
        harness.synthesize(complex(0, 0.01), 1e-10)


def test_end_element_line():
    assert harness.end_line("out", "load_t", None).startswith("*")
    assert harness.end_line("out", "load_t", ("c", 1.5e-13)) == "cout_end load_t 0 1.5e-13"


def test_trap_is_50_ohm_at_half_frequency():
    assert harness.trap_admittance(harness.OMEGA / 2) == pytest.approx(1 / 50)
    assert abs(harness.trap_admittance()) < 1 / 500


def test_cell_at_own_finger_count():
    text, kind, finger = harness.stage_text(_body(), 2)
    lines = text.splitlines()
    assert lines[0] == ".subckt output_stage IN OUT VCC VSS" and lines[-1] == ".ends output_stage"
    assert "CWIRE OUT VSS cparasitic C=2.5f" in lines
    assert "own netlist (2 fingers)" in kind
    assert [line.split()[0] for line in finger] == ["XQ1", "XRE1", "XRB1"]


def test_cell_repeated_fingers():
    text, kind, _ = harness.stage_text(_body(), 4)
    lines = text.splitlines()
    assert "XQ4 OUT b4 e4 VSS npn13G2 Nx=2" in lines
    assert "XRE3 e3 VSS VSS rsil w=2e-6 l=0.5e-6 m=1 b=0" in lines
    assert "XRB4 IN b4 VSS rsil w=1e-6 l=2.95e-6 m=1 b=0" in lines
    assert sum(line.startswith("XQ") for line in lines) == 4
    # wire loads scale with the finger count, the other parts stay
    assert "CWIRE OUT VSS cparasitic C=5.00f" in lines
    assert any(line.startswith("XCDEC") for line in lines)
    assert "4 fingers" in kind


def test_cell_without_first_finger_fails():
    body = [line for line in _body() if not line.startswith("XRB1")]
    with pytest.raises(LoadPullRunError, match="finger 1"):
        harness.stage_text(body, 3)


def test_empty_cell_fails():
    with pytest.raises(LoadPullRunError, match="no instances"):
        harness.cell_lines("** only comments\n.end\n", "empty.spice")


def test_reference_finger_nodes():
    _, _, finger = harness.stage_text(_body(), 2)
    lines = harness.reference_lines(finger).splitlines()
    assert lines[0] == "XQ1ref cref bref eref 0 npn13G2 Nx=2"
    assert lines[2] == "XRB1ref vref bref 0 rsil w=1e-6 l=2.95e-6 m=1 b=0"


def test_envelope_steps():
    text, ends = harness.envelope([-8.0, 2.0], 40)
    values = [float(word) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    assert ends == pytest.approx([40 * harness.PERIOD, 80 * harness.PERIOD])
    assert levels[1] == pytest.approx(math.sqrt(8 * 50 * 1e-3 * 10 ** -0.8))
    assert levels[-1] == pytest.approx(math.sqrt(8 * 50 * 1e-3 * 10 ** 0.2))
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))


def _collector(extra):
    time = np.arange(0, 20 * harness.PERIOD, harness.PERIOD / 200)
    wave = 1.2 + 0.6 * np.sin(harness.OMEGA * time) + 0.1 * np.sin(2 * harness.OMEGA * time + 0.4)
    return time, wave + extra(time)


def test_harmonics_alone_do_not_oscillate():
    time, wave = _collector(lambda time: 0.0 * time)
    assert harness.judge_oscillation(time, wave, time[-1], 10) < 0.01


def test_half_frequency_oscillates():
    time, wave = _collector(lambda time: 0.3 * np.sin(harness.OMEGA / 2 * time))
    with pytest.raises(LoadPullRunError, match="oscillates"):
        harness.judge_oscillation(time, wave, time[-1], 10)


def test_small_spur_is_kept():
    time, wave = _collector(lambda time: 0.02 * np.sin(0.73 * harness.OMEGA * time))
    assert harness.judge_oscillation(time, wave, time[-1], 10) < harness.SPURIOUS_LIMIT
