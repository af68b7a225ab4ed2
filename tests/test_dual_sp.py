import numpy as np
import pytest
import skrf
from rawfile import figures, module, write

from vband.sparams import mu

# the benches' grids: dec 100 from 0.1 to 10 GHz, then lin 440 from 10.25 to 120 GHz
LOW = np.logspace(8, 10, 201)
HIGH = np.linspace(10.25e9, 120e9, 440)
FREQ = np.concatenate([LOW, HIGH])
PASSBAND = (25e9, 95e9)
WORSE = ("s21_min_db", "s11_max_db", "s22_max_db", "mu_min", "mu_active_min")


def _at(freq_ghz):
    index = int(np.argmin(abs(FREQ - freq_ghz * 1e9)))
    assert FREQ[index] == pytest.approx(freq_ghz * 1e9)
    return index


def _channel(s, ports, gain=10.0, s11=0.1, s22=0.2, s22_outside=None):
    # unilateral, with gain only over the passband; outside it s22 may differ
    first, second = (port - 1 for port in ports)
    inside = (FREQ >= PASSBAND[0]) & (FREQ <= PASSBAND[1])
    s[:, second, first] = np.where(inside, gain, 0.1)
    s[:, first, first] = s11
    s[:, second, second] = s22 if s22_outside is None else np.where(inside, s22, s22_outside)


def _four_port(a=None, b=None):
    s = np.zeros((len(FREQ), 4, 4), dtype=complex)
    _channel(s, (1, 2), **(a or {}))
    _channel(s, (3, 4), **(b or {}))
    s[:, 3, 0] = 1e-4
    return s


def _write_sp(folder, s):
    for part in (slice(0, len(LOW)), slice(len(LOW), None)):
        vectors = {"frequency": FREQ[part].astype(complex)}
        for row in range(4):
            for column in range(4):
                vectors[f"s_{row + 1}_{column + 1}"] = s[part, row, column]
        write(folder / "dual_sp.raw", "AC Analysis", vectors)


def _write_op(folder, ic_a=5e-3, ic_b=5e-3, leave_out=()):
    vectors = {}
    for channel, current in (("a", ic_a), ("b", ic_b)):
        for index in range(1, 7):
            vectors[f"ic_{channel}{index}"] = np.array([current])
    for name in leave_out:
        del vectors[name]
    write(folder / "dual_op.raw", "Operating Point", vectors)


def _run(folder, s, **currents):
    _write_sp(folder, s)
    _write_op(folder, **currents)
    return module("vband.dual_sp", folder)


def test_crosstalk_known_answer(tmp_path):
    s = _four_port()
    s[_at(60), 3, 0] = 0.01
    result = _run(tmp_path, s)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    # 0.01 at B's output under 10 at A's
    assert values["xtalk_max_db"] == pytest.approx(-60, abs=1e-9)
    assert values["f_xtalk_max_ghz"] == pytest.approx(60, rel=1e-5)
    assert values["iout_a_ma"] == pytest.approx(30, rel=1e-5)
    assert values["channel_b_on"] == 1
    assert values["s21_min_db_a"] == pytest.approx(20, rel=1e-5)
    assert values["s11_max_db_a"] == pytest.approx(-20, rel=1e-5)
    assert values["s22_max_db_a"] == pytest.approx(20 * np.log10(0.2), rel=1e-5)

    # unilateral: s22 - delta s11* is s22 (1 - |s11|^2), so mu = 1 / |s22|
    assert values["mu_min_a"] == pytest.approx(1 / 0.2, rel=1e-5)
    assert values["mu_active_min_a"] == pytest.approx(mu(s[_at(60)][:2, :2]), rel=1e-5)

    touchstone = skrf.Network(str(tmp_path / "vband_pa_dual.s4p"))
    assert touchstone.nports == 4
    assert np.abs(touchstone.s - s).max() < 1e-9


@pytest.mark.parametrize("edge", [55, 65])
def test_crosstalk_picks_the_larger(tmp_path, edge):
    other = 120 - edge
    s = _four_port()
    s[_at(edge), 3, 0] = 0.01
    s[_at(other), 3, 0] = 0.005
    values = figures(_run(tmp_path, s).stdout)
    assert values["xtalk_max_db"] == pytest.approx(-60, abs=1e-9)
    assert values["f_xtalk_max_ghz"] == pytest.approx(edge, rel=1e-5)


def test_crosstalk_is_relative_to_the_driven_output(tmp_path):
    # the larger s41 sits under a larger s21, so the smaller one gives the greater ratio
    s = _four_port()
    s[_at(58), 1, 0], s[_at(58), 3, 0] = 20, 0.02
    s[_at(62), 1, 0], s[_at(62), 3, 0] = 10, 0.015
    values = figures(_run(tmp_path, s).stdout)
    assert values["xtalk_max_db"] == pytest.approx(20 * np.log10(0.0015), rel=1e-5)
    assert values["f_xtalk_max_ghz"] == pytest.approx(62, rel=1e-5)


def test_channel_b_off(tmp_path):
    result = _run(tmp_path, _four_port(), ic_b=1e-7)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["channel_b_on"] == 0
    assert values["iout_b_ma"] == pytest.approx(6e-4, rel=1e-5)
    assert not [name for name in values if name.endswith("_b")]
    assert not set(WORSE) & set(values)
    assert "xtalk_ba_max_db" not in values
    assert "xtalk_max_db" in values and "s21_min_db_a" in values


@pytest.mark.parametrize("order", [1, -1])
def test_channel_b_on_takes_the_worse_channel(tmp_path, order):
    # one channel holds the lower gain and the worse input match and the lower mu outside the passband;
    # the other the worse output match and the lower mu where there is gain
    first = {"gain": 10.0, "s11": 0.1, "s22": 0.2, "s22_outside": 0.5}
    second = {"gain": 8.0, "s11": 0.2, "s22": 0.1, "s22_outside": 0.9}
    a, b = (first, second)[::order]
    s = _four_port(a, b)
    s[:, 1, 2] = 0.003
    result = _run(tmp_path, s)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    assert values["channel_b_on"] == 1
    assert values["s21_min_db"] == pytest.approx(20 * np.log10(8), rel=1e-5)
    assert values["s11_max_db"] == pytest.approx(20 * np.log10(0.2), rel=1e-5)
    assert values["s22_max_db"] == pytest.approx(20 * np.log10(0.2), rel=1e-5)
    assert values["mu_min"] == pytest.approx(1 / 0.9, rel=1e-5)
    assert values["mu_active_min"] == pytest.approx(1 / 0.2, rel=1e-5)

    for channel, chosen in (("a", a), ("b", b)):
        assert values[f"s21_min_db_{channel}"] == pytest.approx(20 * np.log10(chosen["gain"]), rel=1e-5)
        assert values[f"mu_min_{channel}"] == pytest.approx(1 / chosen["s22_outside"], rel=1e-5)
        assert values[f"mu_active_min_{channel}"] == pytest.approx(1 / chosen["s22"], rel=1e-5)

    # b's drive seen at a's output, under b's own gain
    assert values["xtalk_ba_max_db"] == pytest.approx(20 * np.log10(0.003 / b["gain"]), rel=1e-5)


def test_mu_cross_check():
    s = _four_port({"s11": 0.2, "s22": 0.1, "s22_outside": 0.9})
    assert mu(s[_at(60)][:2, :2]) == pytest.approx(1 / 0.1)
    assert mu(s[0][:2, :2]) == pytest.approx(1 / 0.9)

    # s12 = 0.01: delta = -0.08, |s22 - delta s11*| = 0.116, |s12 s21| = 0.1
    s[_at(60), 0, 1] = 0.01
    assert mu(s[_at(60)][:2, :2]) == pytest.approx(0.96 / 0.216)


def test_missing_collector_current_fails(tmp_path):
    _write_sp(tmp_path, _four_port())
    _write_op(tmp_path, leave_out=("ic_b6",))
    result = module("vband.dual_sp", tmp_path)
    assert result.returncode != 0
    assert "ic_b6" in result.stderr


def test_missing_sp_raw_fails(tmp_path):
    _write_op(tmp_path)
    result = module("vband.dual_sp", tmp_path)
    assert result.returncode != 0
    assert "no such raw file" in result.stderr


@pytest.mark.parametrize("name", ["dual_sp.raw", "dual_op.raw"])
def test_garbled_raw_fails(tmp_path, name):
    _write_sp(tmp_path, _four_port())
    _write_op(tmp_path)
    blob = (tmp_path / name).read_bytes()
    (tmp_path / name).write_bytes(bytes(range(7, 71)) + blob[64:])
    result = module("vband.dual_sp", tmp_path)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "vband_pa_dual.s4p").exists()


def test_truncated_sp_raw_fails(tmp_path):
    _write_sp(tmp_path, _four_port())
    _write_op(tmp_path)
    blob = (tmp_path / "dual_sp.raw").read_bytes()
    (tmp_path / "dual_sp.raw").write_bytes(blob[:len(blob) * 2 // 3])
    result = module("vband.dual_sp", tmp_path)
    assert result.returncode != 0
    assert "truncated" in result.stderr


def test_channel_a_without_current_fails(tmp_path):
    result = _run(tmp_path, _four_port(), ic_a=0.0)
    assert result.returncode != 0
    assert "no current" in result.stderr
