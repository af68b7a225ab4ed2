import csv

import numpy as np
import pytest
from rawfile import figures, module

from vband import loadpull

OPTIMUM = {"tt": 0.30 + 0.20j, "slow_hot": 0.25 + 0.25j}
PAE_OPTIMUM = {"tt": 0.10 + 0.35j, "slow_hot": 0.05 + 0.40j}
PEAK = {"tt": 7.0, "slow_hot": 6.0, "fast_cold": 7.5}


def _loads():
    loads = [0j]
    for radius, count in ((0.2, 8), (0.4, 12), (0.6, 16), (0.75, 20)):
        loads += [radius * np.exp(2j * np.pi * (k + 0.5 * (radius > 0.3)) / count) for k in range(count)]
    loads += list(OPTIMUM.values()) + list(PAE_OPTIMUM.values())
    return loads


def _row(corner, fingers, gamma):
    optimum = OPTIMUM.get(corner, 0.3 + 0.2j)
    pae_optimum = PAE_OPTIMUM.get(corner, 0.1 + 0.35j)
    return {"corner": corner, "fingers": fingers, "gamma_re": gamma.real, "gamma_im": gamma.imag,
            "pout_dbm": PEAK[corner] - 8 * abs(gamma - optimum) ** 2,
            "pae_pct": 15 - 30 * abs(gamma - pae_optimum) ** 2,
            # larger loads swing further
            "vce_peak_v": 1.7 + 0.6 * gamma.real}


def write_table(path, fingers=(6,), corners=("tt", "slow_hot", "fast_cold"), edit=None):
    rows = [_row(corner, count, gamma) for count in fingers for corner in corners for gamma in _loads()]
    if edit:
        edit(rows)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=loadpull.COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    return path


def test_best_and_interpolation(tmp_path):
    table = loadpull.load(write_table(tmp_path / "lp.csv"))
    value, gamma = loadpull.best(table, "tt", "pout_dbm")
    assert value == pytest.approx(7.0) and gamma == pytest.approx(OPTIMUM["tt"])
    value, gamma = loadpull.best(table, "slow_hot", "pae_pct")
    assert value == pytest.approx(15.0) and gamma == pytest.approx(PAE_OPTIMUM["slow_hot"])

    gamma_re, gamma_im, values = loadpull.interpolate(table, "fast_cold", "vce_peak_v")
    inside = np.isfinite(values)
    assert np.allclose(values[inside], 1.7 + 0.6 * gamma_re[inside], atol=1e-9)
    assert not np.isfinite(values[np.hypot(gamma_re, gamma_im) >= loadpull.RADIUS]).any()

    gamma_re, gamma_im, values = loadpull.interpolate(table, "tt", "pout_dbm")
    index = np.unravel_index(np.nanargmax(values), values.shape)
    assert abs(complex(gamma_re[index], gamma_im[index]) - OPTIMUM["tt"]) < 0.05


def test_region(tmp_path):
    table = loadpull.load(write_table(tmp_path / "lp.csv"))
    bounds = [("tt", "pout_dbm", 6.5, None), ("fast_cold", "vce_peak_v", None, 1.9)]
    gamma_re, gamma_im, inside = loadpull.region(table, bounds)
    gamma = gamma_re + 1j * gamma_im
    assert inside.any()
    assert np.all(gamma_re[inside] <= 1 / 3 + 1e-9)
    assert np.all(abs(gamma[inside] - OPTIMUM["tt"]) < 0.27)
    assert inside[np.unravel_index(np.argmin(abs(gamma - (0.3 + 0.2j))), gamma.shape)]
    assert not inside[np.unravel_index(np.argmin(abs(gamma - (0.4 + 0.2j))), gamma.shape)]


def test_cli_draws_and_prints(tmp_path):
    path = write_table(tmp_path / "lp.csv", fingers=(3, 6))
    result = module("vband.loadpull", tmp_path, path, tmp_path / "lp.png", "--fingers", 6,
                    "--pout-min", 5.5, "--pae-min", 10)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["best_pout_tt_dbm"] == pytest.approx(7.0)
    assert values["best_pout_tt_gamma_re"] == pytest.approx(0.30)
    assert values["best_pout_tt_gamma_im"] == pytest.approx(0.20)
    assert values["best_pae_slow_hot_pct"] == pytest.approx(15.0)
    assert values["region_points"] > 0
    assert values["region_best_gamma_re"] <= 1 / 3 + 1e-9
    png = (tmp_path / "lp.png").read_bytes()
    assert png.startswith(b"\x89PNG") and len(png) < 100_000


def _set(field, value, index=5):
    def edit(rows):
        rows[index][field] = value
    return edit


@pytest.mark.parametrize("case, message", [
    ({"edit": _set("pout_dbm", "nan")}, "NaN"),
    ({"edit": _set("pae_pct", "")}, "not a number"),
    ({"edit": _set("gamma_re", 1.2)}, "unit circle"),
    ({"corners": ("tt", "slow_hot")}, "fast_cold"),
    ({"fingers": (3, 6)}, "mixed"),
])
def test_bad_table_fails(tmp_path, case, message):
    path = write_table(tmp_path / "lp.csv", **case)
    result = module("vband.loadpull", tmp_path, path, tmp_path / "lp.png")
    assert result.returncode != 0 and message in result.stderr
    assert not (tmp_path / "lp.png").exists()


def test_missing_column_and_empty(tmp_path):
    (tmp_path / "short.csv").write_text("corner,fingers,gamma_re,gamma_im,pout_dbm\ntt,6,0,0,5\n")
    with pytest.raises(loadpull.LoadPullError, match="missing columns pae_pct, vce_peak_v"):
        loadpull.load(tmp_path / "short.csv")
    (tmp_path / "empty.csv").write_text(",".join(loadpull.COLUMNS) + "\n")
    with pytest.raises(loadpull.LoadPullError, match="no load points"):
        loadpull.load(tmp_path / "empty.csv")
    with pytest.raises(loadpull.LoadPullError):
        loadpull.load(tmp_path / "absent.csv")
