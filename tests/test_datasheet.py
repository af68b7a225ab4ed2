import math
from pathlib import Path

import pytest

from vband.records import (RecordError, judge, netlist_kind, read_config, read_corner_records, read_pending,
                           read_values, reported_kind)

CASES = Path(__file__).parent / "cases"


def test_values_csv():
    values = read_values(CASES / "datasheet_values.csv")
    assert [(value.row, value.corner, value.detail) for value in values] == [
        ("s21", "tt", ""),
        ("s21", "slow_hot", ""),
        ("mu", "tt", ""),
        ("s21_mismatch", "tt", "sample 10"),
        ("vce_peak_band", "fast_cold", "fdrive=65g"),
        ("bias_pre_mismatch", "tt", "3sigma of 20 samples"),
        ("gain", "slow_hot", ""),
    ]
    assert values[1].value == pytest.approx(13.0352)
    assert values[2].unit == ""
    assert values[5].value == pytest.approx(-17.6514, abs=1e-4)
    assert values[6].netlist == "layout"


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit\ns21,tt,20.8,dB\n",
    "row,where,value,unit,netlist\ns21,tt,twenty,dB,schematic\n",
    "row,where,value,unit,netlist\ns21,tt,nan,dB,schematic\n",
    "row,where,value,unit,netlist\ns21,tt,20.8,dB\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(RecordError):
        read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(RecordError, match="No such file"):
        read_values(tmp_path / "values.csv")


def test_make_corners_lines():
    runs = read_corner_records(CASES / "datasheet_corners.txt")
    sp, drive, drive_65g, failed = runs
    assert sp.config == "signoff/crossings/vband_pa_crossings.toml"
    assert (sp.run, sp.kind, sp.line) == ("fast_hot_lv", "Schematic of bias_mirror, predriver", 2)
    assert sp.figures == {"s21_min_db": 22.7475, "f_s21_min_ghz": 65.0, "mu_min": 1.02327}
    s21, mu = sp.rows
    assert (s21.name, s21.status, s21.value, s21.unit, s21.limit, s21.where) == (
        "s21", "met on the schematic", 22.7475, "dB", "at least 12", "fast_hot_lv")
    assert (mu.value, mu.unit, mu.limit) == (1.02327, "", "at least 1")

    # the 65 GHz run folder shares its command's first line, and the rows follow the last folder
    assert drive_65g.line == drive.line == 5
    assert drive.rows == []
    stretch, band, psat = drive_65g.rows
    assert stretch.status.startswith("missed") and stretch.value == pytest.approx(14.8051)
    assert band.where == "fast_hot_lv fdrive=65g"
    assert psat.status == "not measured" and psat.value is None
    assert failed.failure == "failed with exit 1: SIGNOFF ERROR"


@pytest.mark.parametrize("line", [
    "signoff sim signoff/vband_pa.toml sp --corner tt | tt | Schematic of bias_mirror",
    "signoff sim signoff/vband_pa.toml sp --corner tt | tt | Schematic of bias_mirror | s21_min_db 20.8",
    "signoff sim signoff/vband_pa.toml sp --corner tt | tt | Schematic of bias_mirror | s21_min_db=x",
    "signoff run signoff/vband_pa.toml | tt | Schematic of bias_mirror | s21_min_db=20.8",
    "    row s21, met on the schematic: 20.8 dB at tt",
    "something else",
])
def test_garbled_make_corners_fail(tmp_path, line):
    path = tmp_path / "corners.txt"
    good = "signoff sim signoff/vband_pa.toml sp --corner tt | tt | Schematic of bias_mirror | s21_min_db=20.8"
    path.write_text(f"Benches at the corners, from make corners\n{good}\n{line}\n")
    with pytest.raises(RecordError):
        read_corner_records(path)


def test_row_before_run_fails(tmp_path):
    path = tmp_path / "corners.txt"
    path.write_text("Benches at the corners\n    row s21, met on the schematic: 20.8 dB (at least 12) at tt\n")
    with pytest.raises(RecordError, match="before any run"):
        read_corner_records(path)


def test_judge_against_min_and_max():
    assert judge(12.5, minimum=12)
    assert judge(12.0, minimum=12)
    assert not judge(11.9, minimum=12)
    assert judge(-7.0, maximum=-7)
    assert not judge(-6.9, maximum=-7)
    assert judge(-9.9, minimum=-10, maximum=10)
    assert not judge(-10.1, minimum=-10, maximum=10)
    assert not judge(10.1, minimum=-10, maximum=10)
    assert not judge(math.nan, minimum=12)
    with pytest.raises(RecordError):
        judge(1.0)


def test_netlist_kind_from_layout_keys(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "top.toml").write_text(
        '[library]\ncells = ["bias", "pre", "drv"]\n\n[[cell]]\nname = "drv"\nlayout = "drv.gds"\n')
    (tmp_path / "signoff" / "flat.toml").write_text('[library]\ncells = ["bias", "pre"]\n')
    top = read_config("signoff/top.toml", tmp_path)
    flat = read_config("signoff/flat.toml", tmp_path)

    # signoff calls the mixed netlist schematic; the layout keys say otherwise
    assert netlist_kind(top, "schematic") == "extracted drv; bias, pre schematic"
    assert netlist_kind(flat, "schematic") == "schematic"
    assert reported_kind(top, "Schematic of pre, bias") == "extracted drv; bias, pre schematic"
    assert reported_kind(top, "Schematic of bias, pre, drv") == "schematic"
    with pytest.raises(RecordError):
        reported_kind(top, "Schematic of bias")
    with pytest.raises(RecordError):
        netlist_kind(flat, "layout")


def test_pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open rows\nvband_pa:spec:psat_model   the model is not built\n\n")
    assert read_pending(path) == {"vband_pa:spec:psat_model": "the model is not built"}
    path.write_text("vband_pa:spec:psat_model\n")
    with pytest.raises(RecordError):
        read_pending(path)


def test_generator_stops_on_a_missing_run(tmp_path):
    from vband.datasheet import main

    with pytest.raises(SystemExit) as stop:
        main(["--build", str(tmp_path / "build"), "--doc", str(tmp_path / "doc")])
    assert "values.csv" in str(stop.value.code)
    assert not (tmp_path / "doc").exists()
