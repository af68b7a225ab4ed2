import argparse
import csv
import math
import sys

import numpy as np
from scipy.interpolate import griddata

COLUMNS = ("corner", "fingers", "gamma_re", "gamma_im", "pout_dbm", "pae_pct", "vce_peak_v")
NUMBERS = COLUMNS[1:]
RADIUS = 0.8
VCE_EMPHASIS = 1.9
CORNERS = ("tt", "slow_hot", "fast_cold")


class LoadPullError(Exception):
    pass


def load(path, fingers=None):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise LoadPullError(f"{path}: {error}") from None
    if not rows:
        raise LoadPullError(f"{path}: no load points")
    missing = [name for name in COLUMNS if name not in rows[0]]
    if missing:
        raise LoadPullError(f"{path}: missing columns {', '.join(missing)}")

    table = {"corner": np.array([row["corner"].strip() for row in rows])}
    for name in NUMBERS:
        try:
            table[name] = np.array([float(row[name]) for row in rows])
        except (TypeError, ValueError):
            raise LoadPullError(f"{path}: column {name} holds a value that is not a number") from None
        if np.any(~np.isfinite(table[name])):
            raise LoadPullError(f"{path}: column {name} holds NaN")
    if np.any(np.hypot(table["gamma_re"], table["gamma_im"]) >= 1):
        raise LoadPullError(f"{path}: a load lies on or outside the unit circle")

    counts = sorted(set(table["fingers"].astype(int)))
    if fingers is None:
        if len(counts) > 1:
            raise LoadPullError(f"{path}: finger counts {counts} mixed, choose one")
        fingers = counts[0]
    keep = table["fingers"] == fingers
    if not keep.any():
        raise LoadPullError(f"{path}: no rows at {fingers} fingers")
    return {name: values[keep] for name, values in table.items()}


def rows(table, corner):
    keep = table["corner"] == corner
    if keep.sum() < 3:
        raise LoadPullError(f"corner {corner} has {keep.sum()} load points, at least 3 needed")
    return {name: values[keep] for name, values in table.items()}


def grid(points=121):
    axis = np.linspace(-RADIUS, RADIUS, points)
    return np.meshgrid(axis, axis)


def interpolate(table, corner, column, points=121):
    part = rows(table, corner)
    gamma_re, gamma_im = grid(points)
    values = griddata((part["gamma_re"], part["gamma_im"]), part[column],
                      (gamma_re, gamma_im), method="linear")
    values[np.hypot(gamma_re, gamma_im) >= RADIUS] = np.nan
    return gamma_re, gamma_im, values


def best(table, corner, column):
    part = rows(table, corner)
    index = int(np.argmax(part[column]))
    return float(part[column][index]), complex(part["gamma_re"][index], part["gamma_im"][index])


def region(table, bounds, points=121):
    # bounds: (corner, column, low, high), None for an open side
    gamma_re, gamma_im = grid(points)
    inside = np.hypot(gamma_re, gamma_im) < RADIUS
    for corner, column, low, high in bounds:
        values = interpolate(table, corner, column, points)[2]
        with np.errstate(invalid="ignore"):
            if low is not None:
                inside &= values >= low
            if high is not None:
                inside &= values <= high
        inside &= np.isfinite(values)
    return gamma_re, gamma_im, inside


def draw(table, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.6, 4.6), dpi=90)
    angle = np.linspace(0, 2 * np.pi, 361)
    axes.plot(np.cos(angle), np.sin(angle), color="black", linewidth=0.8)
    axes.plot(RADIUS * np.cos(angle), RADIUS * np.sin(angle), color="gray", linewidth=0.5, linestyle=":")
    axes.axhline(0, color="gray", linewidth=0.4)
    axes.plot(table["gamma_re"], table["gamma_im"], ".", color="black", markersize=2)

    # a corner that was not run is left out of the drawing
    present = set(table["corner"])
    styles = [("tt", "pout_dbm", "tab:blue", "solid"), ("slow_hot", "pout_dbm", "tab:blue", "dashed"),
              ("tt", "pae_pct", "tab:green", "solid"), ("slow_hot", "pae_pct", "tab:green", "dashed")]
    for corner, column, colour, style in styles:
        if corner not in present:
            continue
        gamma_re, gamma_im, values = interpolate(table, corner, column)
        if np.isfinite(values).sum() > 3 and np.nanmax(values) > np.nanmin(values):
            lines = axes.contour(gamma_re, gamma_im, values, levels=5, colors=colour,
                                 linestyles=style, linewidths=0.8)
            axes.clabel(lines, fontsize=6, fmt="%.1f")

    values = np.full((2, 2), np.nan)
    if "fast_cold" in present:
        gamma_re, gamma_im, values = interpolate(table, "fast_cold", "vce_peak_v")
    if np.isfinite(values).any() and np.nanmin(values) < VCE_EMPHASIS < np.nanmax(values):
        lines = axes.contour(gamma_re, gamma_im, values, levels=[VCE_EMPHASIS], colors="tab:red",
                             linewidths=2)
        axes.clabel(lines, fontsize=7, fmt="%.1f V")
    if np.isfinite(values).sum() > 3 and np.nanmax(values) > np.nanmin(values):
        axes.contour(gamma_re, gamma_im, values, levels=5, colors="tab:red", linewidths=0.5)

    axes.set_aspect("equal")
    axes.set_xlim(-1.05, 1.05)
    axes.set_ylim(-1.05, 1.05)
    axes.set_xlabel("Re Gamma")
    axes.set_ylabel("Im Gamma")
    axes.set_title("Pout (blue), PAE (green): tt solid, slow_hot dashed\n"
                   "peak VCE at fast_cold (red)", fontsize=7)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vband.loadpull")
    parser.add_argument("csv")
    parser.add_argument("png")
    parser.add_argument("--fingers", type=int)
    parser.add_argument("--pout-min", type=float, help="dBm, at tt and slow_hot")
    parser.add_argument("--pae-min", type=float, help="percent, at tt and slow_hot")
    parser.add_argument("--vce-max", type=float, default=VCE_EMPHASIS, help="V, at fast_cold")
    options = parser.parse_args(argv)
    try:
        table = load(options.csv, options.fingers)
        for corner in CORNERS:
            rows(table, corner)
        figures = {"fingers": float(table["fingers"][0])}
        for corner in ("tt", "slow_hot"):
            for column, name in (("pout_dbm", "pout"), ("pae_pct", "pae")):
                value, gamma = best(table, corner, column)
                unit = column.split("_")[-1]
                figures[f"best_{name}_{corner}_{unit}"] = value
                figures[f"best_{name}_{corner}_gamma_re"] = gamma.real
                figures[f"best_{name}_{corner}_gamma_im"] = gamma.imag
        bounds = [("fast_cold", "vce_peak_v", None, options.vce_max)]
        for corner in ("tt", "slow_hot"):
            if options.pout_min is not None:
                bounds.append((corner, "pout_dbm", options.pout_min, None))
            if options.pae_min is not None:
                bounds.append((corner, "pae_pct", options.pae_min, None))
        gamma_re, gamma_im, inside = region(table, bounds)
        figures["region_points"] = float(inside.sum())
        if inside.any():
            pout = interpolate(table, "slow_hot", "pout_dbm")[2]
            index = np.nanargmax(np.where(inside, pout, np.nan))
            figures["region_best_gamma_re"] = float(gamma_re.flat[index])
            figures["region_best_gamma_im"] = float(gamma_im.flat[index])
            figures["region_best_pout_slow_hot_dbm"] = float(pout.flat[index])
        draw(table, options.png)
    except LoadPullError as error:
        sys.exit(f"loadpull: {error}")
    for name, value in figures.items():
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
