import pytest

from vband import long_hold
from vband.long_hold import HoldError, pout_at, read_sweep


def _sweep(root, name, levels, pout, psat, pae, kind="Schematic of bias_mirror", code=0):
    out = root / name
    run = out / "spec" / "drive" / "tt_fdrive_60g"
    run.mkdir(parents=True)
    rows = ["pavs_dbm,pin_dbm,pout_dbm,gain_db,pae_pct,pdc_mw,isup_ma"]
    rows += [f"{level},{level},{value},{value - level},1,20,16" for level, value in zip(levels, pout)]
    (out / "netlists").mkdir()
    for cell in ("bias_mirror.schematic", "output_stage"):
        (out / "netlists" / f"{cell}.spice").write_text("* cell\n")
    (run / "drive_points.csv").write_text("\n".join(rows) + "\n")
    (run / "post.log").write_text(f"# note\npsat_dbm = {psat}\npae_peak_pct = {pae}\ncpu_s = 160\n")
    (root / f"{name}.log").write_text(f"Not a sign-off. {kind}; runs in {out}\nexit {code}\n")
    return out


LEVELS = [-39.0, -29.0, -23.0, -18.0, -16.0, -15.0]
POUT = [-13.4, -3.6, 1.8, 5.9, 7.2, 7.7]


def _run(tmp_path, long_levels, long_pout, psat=9.54, pae=16.65):
    normal = _sweep(tmp_path, "normal", LEVELS, POUT, 9.54, 16.65)
    long = _sweep(tmp_path, "long", long_levels, long_pout, psat, pae)
    record = tmp_path / "long_hold.txt"
    args = ["--record", str(record), "--normal", "signoff sim normal", str(normal),
            "--long", "signoff sim long --at hold=20n --at holdmax=100n", str(long)]
    return args, record


def test_same_sweep_meets_aim(tmp_path):
    args, record = _run(tmp_path, LEVELS, POUT)
    long_hold.main(args)
    text = record.read_text()
    assert "verdict: within the aim" in text
    assert ('netlist kind: extracted output_stage, with bias_mirror from the schematic '
            '(signoff: "Schematic of bias_mirror")') in text
    assert "hold 20n, holdmax 100n" in text


def test_pout_drift_misses_aim(tmp_path):
    shifted = [value - 0.08 * (number == 4) for number, value in enumerate(POUT)]
    args, record = _run(tmp_path, LEVELS, shifted)
    with pytest.raises(SystemExit) as stop:
        long_hold.main(args)
    assert stop.value.code == 1
    assert "step 5 Pout moved -0.080 dB" in record.read_text()


def test_pae_drift_misses_aim(tmp_path):
    args, record = _run(tmp_path, LEVELS, POUT, pae=16.95)
    with pytest.raises(SystemExit):
        long_hold.main(args)
    assert "pae_peak_pct moved +0.300 points" in record.read_text()


def test_other_levels_interpolated():
    assert pout_at([-20.0, -18.0], [4.0, 6.0], -19.5) == pytest.approx(4.5)
    assert pout_at([-20.0, -18.0], [4.0, 6.0], -18.005) == 6.0
    assert pout_at([-20.0, -18.0], [4.0, 6.0], -17.0) is None


def test_missing_run_fails(tmp_path):
    (tmp_path / "gone.log").write_text("Not a sign-off. Schematic; runs in x\nexit 1\n")
    with pytest.raises(HoldError, match="one expected"):
        read_sweep("signoff sim", tmp_path / "gone")


def test_missing_figure_fails(tmp_path):
    out = _sweep(tmp_path, "normal", LEVELS, POUT, 9.54, 16.65)
    (out / "spec" / "drive" / "tt_fdrive_60g" / "post.log").write_text("psat_dbm = 9.5\n")
    with pytest.raises(HoldError, match="pae_peak_pct"):
        read_sweep("signoff sim", out)


def test_log_without_kind_fails(tmp_path):
    out = _sweep(tmp_path, "normal", LEVELS, POUT, 9.54, 16.65)
    (tmp_path / "normal.log").write_text("exit 0\n")
    with pytest.raises(HoldError, match="netlist kind"):
        read_sweep("signoff sim", out)
