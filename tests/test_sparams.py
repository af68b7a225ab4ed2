import numpy as np
import pytest
import skrf
from rawfile import figures, module, ngspice

from vband.band import BandError
from vband.sparams import figures as sp_figures
from vband.sparams import gain_figures
from vband.sparams import SparamError, mu, network

# tee pad of tests/cases/pad.sp: 10 ohm series at port 1, 100 ohm shunt, 20 ohm series at port 2
SERIES_1, SHUNT, SERIES_2 = 10.0, 100.0, 20.0


def _pad_s():
    z = np.array([[SERIES_1 + SHUNT, SHUNT], [SHUNT, SERIES_2 + SHUNT]])
    unit = np.eye(2)
    return (z - 50 * unit) @ np.linalg.inv(z + 50 * unit)


@pytest.fixture(scope="module")
def pad_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pad")
    ngspice("pad.sp", folder)
    (folder / "pad.raw").rename(folder / "sp.raw")
    return folder


def test_pad_matches_analytic(pad_run):
    net = network(pad_run / "sp.raw")
    expected = _pad_s()
    assert net.f[0] == pytest.approx(0.1e9) and net.f[-1] == pytest.approx(120e9)
    assert np.abs(net.s - expected).max() < 1e-3

    # unequal ends, so swapped ports would show
    assert abs(expected[0, 0] - expected[1, 1]) > 0.05
    assert np.abs(net.s[:, 0, 0] - expected[0, 0]).max() < 1e-3
    assert np.abs(net.s[:, 1, 1] - expected[1, 1]).max() < 1e-3


def test_pad_figures(pad_run):
    values = sp_figures(network(pad_run / "sp.raw"))
    expected = 20 * np.log10(np.abs(_pad_s()))
    assert values["s21_min_db"] == pytest.approx(expected[1, 0], abs=1e-3)
    assert values["s11_max_db"] == pytest.approx(expected[0, 0], abs=1e-2)
    assert values["s22_max_db"] == pytest.approx(expected[1, 1], abs=1e-2)
    assert values["s21_60g_db"] == pytest.approx(expected[1, 0], abs=1e-3)
    assert values["mu_min"] == pytest.approx(mu(_pad_s()), rel=1e-3)
    assert 55 <= values["f_s21_min_ghz"] <= 65


def test_sp_post_fails_on_a_pad(pad_run):
    # a passive pad has no frequency with gain, so mu has no active region to be judged in
    result = module("vband.sp_post", pad_run)
    assert result.returncode != 0 and "no active region" in result.stderr
    touchstone = skrf.Network(str(pad_run / "vband_pa.s2p"))
    assert np.abs(touchstone.s - _pad_s()).max() < 1e-3


def _amp_s():
    # nodes p1, p2, in, out of tests/cases/amp.sp; ports reduced from the nodal admittance
    y = np.zeros((4, 4))
    for a, b, ohm in ((0, 2, 10.0), (1, 3, 20.0), (2, 3, 2000.0)):
        y[[a, b], [a, b]] += 1 / ohm
        y[a, b] -= 1 / ohm
        y[b, a] -= 1 / ohm
    y[2, 2] += 1 / 100.0
    y[3, 3] += 1 / 100.0
    y[3, 2] += 0.1
    ports = y[:2, :2] - y[:2, 2:] @ np.linalg.inv(y[2:, 2:]) @ y[2:, :2]
    unit = np.eye(2)
    return (unit - 50 * ports) @ np.linalg.inv(unit + 50 * ports)


def test_sp_post_on_gain_stage(tmp_path):
    ngspice("amp.sp", tmp_path)
    (tmp_path / "amp.raw").rename(tmp_path / "sp.raw")
    result = module("vband.sp_post", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = _amp_s()
    assert 20 * np.log10(abs(expected[1, 0])) > 10
    assert values["s21_min_db"] == pytest.approx(20 * np.log10(abs(expected[1, 0])), abs=1e-3)
    assert values["s11_max_db"] == pytest.approx(20 * np.log10(abs(expected[0, 0])), abs=1e-2)
    assert values["mu_active_min"] == pytest.approx(mu(expected), rel=1e-3)
    assert values["mu_min"] == pytest.approx(mu(expected), rel=1e-3)
    assert values["s21_ripple_db"] == pytest.approx(0, abs=1e-4)
    assert values["s21_band_over_below_db"] == pytest.approx(0, abs=1e-4)
    touchstone = skrf.Network(str(tmp_path / "vband_pa.s2p"))
    assert np.abs(touchstone.s - expected).max() < 1e-3


def test_sp_post_fails_on_bad_input(pad_run, tmp_path):
    result = module("vband.sp_post", tmp_path)
    assert result.returncode != 0 and "no such raw file" in result.stderr

    blob = (pad_run / "sp.raw").read_bytes()
    (tmp_path / "sp.raw").write_bytes(blob[:len(blob) * 2 // 3])
    result = module("vband.sp_post", tmp_path)
    assert result.returncode != 0 and "truncated" in result.stderr
    assert not (tmp_path / "vband_pa.s2p").exists()


def test_sp_post_fails_short_of_120_ghz(tmp_path):
    ngspice("rc_raw.sp", tmp_path)
    (tmp_path / "binary.raw").rename(tmp_path / "sp.raw")
    result = module("vband.sp_post", tmp_path)
    assert result.returncode != 0 and "not inside the data" in result.stderr


def test_mu_known_values():
    # matched 6 dB pad: mu = 1 / |S12 S21| = 4
    assert mu(np.array([[0, 0.5], [0.5, 0]])) == pytest.approx(4.0)

    # worked by hand: delta = -0.05, |S22 - delta S11*| = 0.325, |S12 S21| = 0.2
    assert mu(np.array([[0.5, 0.1], [2.0, 0.3]])) == pytest.approx(0.75 / 0.525)

    # a phase on S11 must be conjugated
    s = np.array([[0.5j, 0.1], [2.0, 0.3]])
    delta = 0.5j * 0.3 - 0.2
    assert mu(s) == pytest.approx(0.75 / (abs(0.3 - delta * -0.5j) + 0.2))


def test_mu_unstable():
    # unilateral gain with a reflecting input: |S11| > 1
    assert mu(np.array([[1.2, 0], [5.0, 0.2]])) < 0
    # high feedback: |S12 S21| alone exceeds 1 - |S11|^2
    assert mu(np.array([[0.0, 0.3], [10.0, 0.0]])) == pytest.approx(1 / 3)


def test_mu_min_found_in_band():
    freq = np.array([0.1e9, 1e9, 60e9, 90e9, 120e9])
    s = np.zeros((5, 2, 2), dtype=complex)
    s[:, 1, 0] = 4.0
    s[:, 0, 1] = [0.01, 0.01, 0.01, 0.4, 0.01]
    net = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50)
    values = sp_figures(net)
    assert values["mu_min"] == pytest.approx(1 / 1.6)
    assert values["f_mu_min_ghz"] == pytest.approx(90)
    assert values["s21_min_db"] == pytest.approx(20 * np.log10(4))

    short = skrf.Network(frequency=skrf.Frequency.from_f(freq[:-1], unit="hz"), s=s[:-1], z0=50)
    with pytest.raises(BandError):
        sp_figures(short)


def _gain_net(freq_ghz, s21_db, s12=0.01):
    freq = np.asarray(freq_ghz, dtype=float) * 1e9
    s = np.zeros((len(freq), 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (np.asarray(s21_db, dtype=float) / 20)
    s[:, 0, 1] = s12
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50)


@pytest.mark.parametrize("order", [1, -1])
def test_gain_figures_known_answer(order):
    # a peak of 24 dB at 50 GHz under a band that runs 22 to 20 dB, or 20 to 22 dB
    band = [22.0, 21.0, 20.0][::order]
    net = _gain_net([0.1, 10, 30, 50, 55, 60, 65, 90, 120], [-40, -20, 3, 24, *band, 5, -3])
    values = gain_figures(net)
    assert values["s21_ripple_db"] == pytest.approx(2.0)
    assert values["s21_band_over_below_db"] == pytest.approx(22.0 - 24.0)


def test_gain_figures_band_above_the_peak_below():
    net = _gain_net([0.1, 10, 30, 50, 55, 60, 65, 120], [-40, -20, 3, 10, 12, 14, 13, -3])
    values = gain_figures(net)
    assert values["s21_band_over_below_db"] == pytest.approx(4.0)
    assert values["s21_ripple_db"] == pytest.approx(2.0)


@pytest.mark.parametrize("order", [1, -1])
def test_mu_active_skips_the_passive_region(order):
    # mu is least at 1 GHz, where S21 is under 0 dB; the active least is at 60 or 90 GHz
    freq = [0.1, 1, 30, 55, 60, 65, 90, 120]
    s21 = np.array([-40, -30, 3, 20, 20, 20, 20, -5], dtype=float)
    s12 = np.full(8, 0.001, dtype=complex)
    s12[1] = 50.0
    s12[4], s12[6] = (0.02, 0.03)[::order]
    net = _gain_net(freq, s21, s12)
    values = gain_figures(net)
    assert sp_figures(net)["f_mu_min_ghz"] == pytest.approx(1)
    worst = 4 if order == -1 else 6
    gain = 10 ** (s21[worst] / 20)
    assert values["mu_active_min"] == pytest.approx(1 / (abs(s12[worst]) * gain))
    assert values["f_mu_active_min_ghz"] == pytest.approx(freq[worst])


def test_gain_figures_fail_without_gain():
    with pytest.raises(SparamError):
        gain_figures(_gain_net([0.1, 50, 60, 120], [-10, -3, -2, -20]))
