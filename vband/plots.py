import csv
import math
from pathlib import Path

import numpy as np
import skrf
from matplotlib.figure import Figure

from vband.records import RecordError
from vband.sparams import mu

SIZE_IN = (6.4, 4.2)
DPI = 100
LARGEST_BYTES = 100_000
BAND_GHZ = (55, 65)
SPAN_HZ = (0.1e9, 120e9)
COLOURS = ["black", "tab:red", "tab:blue", "tab:green", "tab:orange", "tab:purple"]


def read_table(path, columns):
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            header = reader.fieldnames or []
            rows = list(reader)
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    missing = [column for column in columns if column not in header]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    if not rows:
        raise RecordError(f"{path}: no data rows")
    table = {}
    for column in columns:
        try:
            table[column] = np.array([float(row[column]) for row in rows])
        except (TypeError, ValueError):
            raise RecordError(f"{path}: column {column} holds a value that is not a number") from None
        if not np.all(np.isfinite(table[column])):
            raise RecordError(f"{path}: column {column} is not finite")
    return table


def read_touchstone(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:  # scikit-rf raises many kinds on a bad file
        raise RecordError(f"{path}: {error}") from None
    if network.nports != 2 or network.f.size < 2:
        raise RecordError(f"{path}: not a two-port sweep")
    if network.f[0] > SPAN_HZ[0] * (1 + 1e-6) or network.f[-1] < SPAN_HZ[1] * (1 - 1e-6):
        raise RecordError(f"{path}: sweep {network.f[0] / 1e9:g} to {network.f[-1] / 1e9:g} GHz does not cover "
                          f"{SPAN_HZ[0] / 1e9:g} to {SPAN_HZ[1] / 1e9:g} GHz")
    if not np.all(np.isfinite(network.s)):
        raise RecordError(f"{path}: S-parameters hold NaN or infinity")
    return network


def save(figure, path):
    figure.tight_layout()
    # no software tag, so a rerun on the same runs gives the same bytes
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    size = Path(path).stat().st_size
    if size > LARGEST_BYTES:
        raise RecordError(f"{path}: {size} bytes, above {LARGEST_BYTES}")


def axes():
    figure = Figure(figsize=SIZE_IN)
    axis = figure.add_subplot()
    axis.grid(True, color="0.85", linewidth=0.6)
    return figure, axis


def sparameter_plot(networks, port, path, limit, title, bottom):
    figure, axis = axes()
    axis.axvspan(*BAND_GHZ, color="0.93", zorder=0)
    high = -math.inf
    for colour, (corner, network) in zip(COLOURS, networks.items()):
        trace = 20 * np.log10(np.maximum(np.abs(network.s[:, port[0], port[1]]), 1e-15))
        axis.plot(network.f / 1e9, trace, color=colour, linewidth=1.1, label=corner)
        high = max(high, trace.max())
    axis.plot(BAND_GHZ, [limit, limit], color="0.3", linestyle="--", linewidth=1.0, label=f"limit {limit:g} dB")

    # a fixed bottom, since S21 falls to -160 dB at 0.1 GHz
    axis.set_ylim(bottom, max(high, limit) + 5)
    axis.set_xlim(0, 120)
    axis.set_xlabel("frequency, GHz")
    axis.set_ylabel(f"{title}, dB")
    axis.legend(loc="upper right", fontsize=8)
    save(figure, path)


def mu_plot(networks, path):
    figure, axis = axes()
    axis.axvspan(*BAND_GHZ, color="0.93", zorder=0)
    for colour, (corner, network) in zip(COLOURS, networks.items()):
        axis.plot(network.f / 1e9, mu(network.s), color=colour, linewidth=1.1, label=corner)
    axis.axhline(1.0, color="0.3", linestyle="--", linewidth=1.0, label="limit 1")
    axis.set_ylim(0, None)
    axis.set_xlim(0, 120)
    axis.set_xlabel("frequency, GHz")
    axis.set_ylabel("Rollett mu")
    axis.legend(loc="lower right", fontsize=8)
    save(figure, path)


def drive_plot(sweeps, column, label, path, limit=None):
    figure, axis = axes()
    for colour, (corner, sweep) in zip(COLOURS, sweeps.items()):
        axis.plot(sweep["pavs_dbm"], sweep[column], color=colour, marker="o", markersize=3,
                  linewidth=1.1, label=corner)
    if limit is not None:
        axis.axhline(limit, color="0.3", linestyle="--", linewidth=1.0, label=f"limit {limit:g}")
    axis.set_xlabel("available input power at 60 GHz, dBm")
    axis.set_ylabel(label)
    axis.legend(loc="best", fontsize=8)
    save(figure, path)


def envelope_plot(model, transistors, quantity, path):
    figure, axis = axes()
    for sweep, name, style in ((transistors, "transistors", "-"), (model, "envelope model", "--")):
        if quantity == "am-pm":
            trace = sweep["phase_deg"] - sweep["phase_deg"][np.argmin(sweep["pin_dbm"])]
        else:
            trace = sweep["pout_dbm"]
        axis.plot(sweep["pin_dbm"], trace, style, color="black" if name == "transistors" else "tab:red",
                  marker="o" if name == "transistors" else None, markersize=3, linewidth=1.1, label=name)
    axis.set_xlabel("input power at 60 GHz, dBm")
    if quantity == "am-pm":
        axis.set_ylabel("phase change from small signal, deg")
    else:
        axis.set_ylabel("output power, dBm")
    axis.legend(loc="best", fontsize=8)
    save(figure, path)
