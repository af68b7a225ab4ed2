"""make rf-enable: the reference current stepped on and off under a 60 GHz drive, at tt and fast_cold.

Each corner is driven at its own saturation drive: the available power at which its own drive sweep at
60 GHz gives its greatest Pout (Psat). The drive sweep runs first through signoff sim, then the rf_enable
bench of signoff/rf_enable/vband_pa_rf_enable.toml at that drive, whose rows (Pout within 0.5 dB in
100 ns, peak VCE at most 2.0 V) signoff sim judges. The record holds each command, the netlists signoff
reports, the figures and the row verdicts; the plot shows Pout, the supply current and each stage's
collector current against time.
"""
import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from vband.plots import COLOURS, DPI, save
from vband.records import RecordError

MAIN = "signoff/vband_pa.toml"
CONFIG = "signoff/rf_enable/vband_pa_rf_enable.toml"
CORNERS = ("tt", "fast_cold")
FDRIVE = "60g"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) *= *([-+0-9.eE]+)\s*$")
STAGES = (("pre", "pre-driver"), ("drv", "driver"), ("out", "output stage"))


class RunError(Exception):
    pass


def sim(config, bench, corner, extra, folder):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--at", f"fdrive={FDRIVE}", *extra, "--out", str(folder)]
    log = Path(f"{folder}.log")
    with open(log, "w") as handle:
        code = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    kind = re.search(r"^Not a sign-off\. (.*); runs in ", text, re.MULTILINE)
    # signoff sim exits 1 where a row misses (a stretch row too), and the record prints every verdict;
    # a run that gave no value is a failure
    broken = [line for line in text.splitlines() if "gave no value" in line or "exited with" in line]
    if code not in (0, 1) or kind is None or broken:
        raise RunError(f"{' '.join(command)} failed with exit {code}: "
                       f"{(broken or text.strip().splitlines())[-1:]}")
    runs = sorted((folder / "spec" / bench).glob("*/"))
    if len(runs) != 1:
        raise RunError(f"{folder}: {len(runs)} run folders of {bench}, one expected")
    rows = [line for line in text.splitlines() if line.startswith("row ")]
    return " ".join(command), kind.group(1), runs[0], rows


def saturation(run):
    path = run / "drive_points.csv"
    try:
        with path.open(newline="") as handle:
            points = [(float(row["pavs_dbm"]), float(row["pout_dbm"])) for row in csv.DictReader(handle)]
    except (OSError, KeyError, ValueError) as error:
        raise RunError(f"{path}: {error}") from None
    if not points:
        raise RunError(f"{path}: no drive points")
    return max(points, key=lambda point: point[1])


def corner_run(corner, out):
    drive_command, drive_kind, drive_run, _ = sim(MAIN, "drive", corner, (), out / f"{corner}_drive")
    pavs, psat = saturation(drive_run)
    command, kind, run, rows = sim(CONFIG, "rf_enable", corner, ("--at", f"pavs_dbm={pavs:.4f}"),
                                   out / f"{corner}_rf")
    values = {}
    for line in (run / "post.log").read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise RunError(f"{run}/post.log: no figures")
    envelope = run / "rf_enable_envelope.csv"
    try:
        curves = np.genfromtxt(envelope, delimiter=",", names=True)
    except OSError as error:
        raise RunError(f"{envelope}: {error}") from None
    return {"drive": (drive_command, drive_kind), "pavs_dbm": pavs, "psat_dbm": psat,
            "run": (command, kind), "values": values, "rows": rows, "curves": curves}


def plot(results, path):
    figure = Figure(figsize=(6.4, 6.0))
    top, bottom = figure.add_subplot(2, 1, 1), figure.add_subplot(2, 1, 2, sharex=None)
    for axis in (top, bottom):
        axis.grid(True, color="0.85", linewidth=0.6)
    for colour, (corner, result) in zip(COLOURS, results.items()):
        curves = result["curves"]
        top.plot(curves["time_ns"], curves["pout_dbm"], color=colour, linewidth=1.1,
                 label=f"{corner}, {result['pavs_dbm']:.1f} dBm available")
        for style, (stage, words) in zip(("-", "--", ":"), STAGES):
            bottom.plot(curves["time_ns"], curves[f"i_{stage}_ma"], color=colour, linestyle=style,
                        linewidth=1.1, label=f"{corner}, {words}")
    top.set_ylabel("Pout at 60 GHz, dBm")
    top.set_ylim(max(min(float(np.min(r["curves"]["pout_dbm"])) for r in results.values()), -40), None)
    top.legend(loc="lower center", fontsize=8)
    bottom.set_xlabel("time, ns (reference on at 2 ns, off at 122 ns, 1 ns edges)")
    bottom.set_ylabel("collector current, mA")
    bottom.legend(loc="upper right", fontsize=7, ncol=2)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description="the reference stepped on and off under a 60 GHz drive")
    parser.add_argument("--out", type=Path, default=Path("build/rf_enable"))
    parser.add_argument("--record", type=Path, required=True)
    parser.add_argument("--plot", type=Path, required=True)
    arguments = parser.parse_args()
    try:
        arguments.out.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
            futures = {corner: pool.submit(corner_run, corner, arguments.out) for corner in CORNERS}
            results = {corner: future.result() for corner, future in futures.items()}
        plot(results, arguments.plot)
    except (RunError, RecordError, OSError) as error:
        sys.exit(f"rf-enable: {error}")

    lines = ["RF enable: the reference current stepped on and off with 1 ns edges under a 60 GHz drive",
             "Generated by make rf-enable (python3 -m vband.rf_enable_run); each corner driven at the available",
             "power of its own drive sweep's Psat; figures from the extracted stages with the bias cell on its",
             "schematic, as signoff reports below", ""]
    for corner, result in results.items():
        lines.append(f"{corner}: saturation drive {result['pavs_dbm']:.4f} dBm available, where the drive "
                     f"sweep gives Psat {result['psat_dbm']:.3f} dBm")
        lines.append(f"  {result['drive'][0]} | {result['drive'][1]}")
        lines.append(f"  {result['run'][0]} | {result['run'][1]}")
        values = result["values"]
        lines.append("  " + " ".join(f"{name}={value:.6g}" for name, value in values.items()))
        if "pout_settled_dbm" in values:
            lines.append(f"  settled Pout against the drive sweep's Psat at the same drive: "
                         f"{values['pout_settled_dbm'] - result['psat_dbm']:+.3f} dB")
        lines += [f"    {row}" for row in result["rows"]]
        lines.append("")
    shown = (("pavs_dbm", "saturation drive, available (dBm)"),
             ("pout_settled_dbm", "settled Pout (dBm)"),
             ("t_pout_ns", "Pout within 0.5 dB of settled, after IREF on (ns)"),
             ("supply_overshoot_pct", "supply current overshoot (%)"),
             ("vce_pre_peak_v", "peak VCE, pre-driver (V)"),
             ("vce_drv_peak_v", "peak VCE, driver (V)"),
             ("vce_out_peak_v", "peak VCE, output stage (V)"))
    lines += ["| figure | " + " | ".join(results) + " |", "|---" * (len(results) + 1) + "|"]
    for name, words in shown:
        cells = []
        for result in results.values():
            value = result["pavs_dbm"] if name == "pavs_dbm" else result["values"].get(name)
            cells.append("not printed" if value is None else f"{value:.4g}")
        lines.append(f"| {words} [{name}] | " + " | ".join(cells) + " |")
    arguments.record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    failed = [row for result in results.values() for row in result["rows"] if ", met " not in row]
    if failed:
        sys.exit("rf-enable: rows not met:\n" + "\n".join(failed))


if __name__ == "__main__":
    main()
