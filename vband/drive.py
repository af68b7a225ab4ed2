import csv
import re
from dataclasses import dataclass

import numpy as np

from vband import raw
from vband.power import PowerError, average, dbm, pae, phasor, power
from vband.settle import SEPARATION_S, SettleError, Window, judge

F0 = 60e9
R0 = 50.0
PERIODS = 30
PLATEAU_S = 5e-9
FLAT = 1e-9
COMPRESSION_DB = 6.0


class DriveError(Exception):
    pass


@dataclass
class Plateau:
    start: float
    end: float
    env: float

    @property
    def pavs_w(self):
        return self.env ** 2 / (8 * R0)


def plateaus(time, env, minimum=PLATEAU_S):
    time = np.asarray(time, dtype=float)
    env = np.asarray(env, dtype=float)
    if np.any(~np.isfinite(env)):
        raise DriveError("env holds NaN")
    scale = np.maximum(abs(env[1:]), abs(env[:-1]))
    breaks = np.flatnonzero(abs(np.diff(env)) > FLAT * scale) + 1
    found = []
    for first, last in zip(np.r_[0, breaks], np.r_[breaks, env.size]):
        level = env[first]
        if level <= 0 or time[last - 1] - time[first] < minimum:
            continue
        if np.any(abs(env[first:last] - level) > FLAT * abs(level)):
            raise DriveError(f"env drifts on the step starting at {time[first] * 1e9:.3f} ns")
        found.append(Plateau(time[first], time[last - 1], level))
    return found


@dataclass
class Point:
    plateau: Plateau
    pin_w: float
    pout_w: float
    pdc_w: float
    isup_a: float
    early: Window

    @property
    def gain_db(self):
        return 10 * np.log10(self.pout_w / self.plateau.pavs_w)

    @property
    def pae_pct(self):
        return pae(self.pout_w, self.pin_w, self.pdc_w)


def _window(plot, t_end, f0):
    time = plot.get("time")
    duration = PERIODS / f0
    src = phasor(time, plot.get("src"), f0, t_end, PERIODS)
    rfin = phasor(time, plot.get("rfin"), f0, t_end, PERIODS)
    rfout = phasor(time, plot.get("rfout"), f0, t_end, PERIODS)
    pout = power(rfout, rfout / R0)
    pin = power(rfin, (src - rfin) / R0)
    pdc = average(time, plot.get("pdc"), t_end, duration)
    isup = average(time, plot.get("isup"), t_end, duration)
    return pin, pout, pdc, isup


def measure(plot, plateau, f0=F0):
    early_end = plateau.end - SEPARATION_S
    if early_end - PERIODS / f0 < plateau.start:
        raise DriveError(f"step at {plateau.start * 1e9:.3f} ns too short for two windows")
    early = _window(plot, early_end, f0)
    late = _window(plot, plateau.end, f0)
    return Point(plateau, *late, Window(early_end, early[1], early[3]))


def _bare(name):
    name = name.lower()
    match = re.fullmatch(r"[vi]\((.+)\)", name)
    return match.group(1) if match else name


def peaks(plot, prefix, until=None):
    time = np.real(plot.get("time"))
    kept = time <= until if until is not None else np.ones(len(time), dtype=bool)
    found = {}
    for name in plot.names:
        bare = _bare(name)
        if bare.startswith(prefix):
            values = plot.get(name)
            if np.any(~np.isfinite(values)):
                raise DriveError(f"{name} holds NaN")
            found[re.sub(r"[^a-z0-9_]", "_", bare[len(prefix):])] = np.real(values)[kept]
    return found


def drive_frequency(plots):
    # the ac point of the deck sits at the drive frequency
    freq = np.real(raw.find(plots, "rfout", "drive_ac.raw").get("frequency"))
    if len(freq) != 1 or not freq[0] > 0:
        raise DriveError(f"drive_ac.raw must hold one frequency point, not {len(freq)}")
    return float(freq[0])


def s21_db(plots, f0=F0):
    plot = raw.find(plots, "rfout", "drive_ac.raw")
    freq = np.real(plot.get("frequency"))
    nearest = int(np.argmin(abs(freq - f0)))
    if abs(freq[nearest] - f0) > 1e-6 * f0:
        raise DriveError(f"drive_ac.raw has no point at {f0 / 1e9:g} GHz")
    s21 = 2 * plot.get("rfout")[nearest] / plot.get("src")[nearest]
    return float(20 * np.log10(abs(s21)))


def p1db(points, gain_ss):
    ordered = sorted(points, key=lambda point: point.plateau.env)
    target = gain_ss - 1
    for before, after in zip(ordered, ordered[1:]):
        if after.gain_db <= target < before.gain_db:
            share = (before.gain_db - target) / (before.gain_db - after.gain_db)
            low, high = dbm(before.pout_w), dbm(after.pout_w)
            return low + share * (high - low)
    return None


def analyse(transient_path, ac_path, csv_path=None, f0=None):
    ac_plots = raw.read(ac_path)
    if f0 is None:
        f0 = drive_frequency(ac_plots)
    plots = raw.read(transient_path)
    plot = raw.find(plots, "env", str(transient_path))
    # every contract vector up front
    for name in ("time", "src", "rfin", "rfout", "isup", "pdc"):
        plot.get(name)
    steps = plateaus(plot.get("time"), plot.get("env"))
    if not steps:
        raise DriveError(f"{transient_path}: no drive step of at least {PLATEAU_S * 1e9:g} ns")

    points = []
    worst_pout, worst_supply = 0.0, 0.0
    for number, step in enumerate(steps, 1):
        label = f"plateau {number} ({dbm(step.pavs_w):.2f} dBm available, ending {step.end * 1e9:.3f} ns)"
        try:
            point = measure(plot, step, f0)
            verdict = judge(point.early, Window(step.end, point.pout_w, point.isup_a))
            if not point.pdc_w > 0:
                raise PowerError(f"DC power {point.pdc_w} W is not positive")
        except (PowerError, SettleError) as error:
            raise DriveError(f"{label}: {error}") from None
        if not verdict.settled:
            raise DriveError(f"{label} not settled: Pout moved {verdict.pout_change_db:.3f} dB, "
                             f"supply current {100 * verdict.supply_change:.3f} %")
        worst_pout = max(worst_pout, verdict.pout_change_db)
        worst_supply = max(worst_supply, verdict.supply_change)
        points.append(point)

    gain_ss = min(points, key=lambda point: point.plateau.env).gain_db

    # the sweep ends at the first step compressed by 6 dB; steps past it overdrive the first stage
    ordered = sorted(points, key=lambda point: point.plateau.start)
    last = next((number for number, point in enumerate(ordered)
                 if point.gain_db <= gain_ss - COMPRESSION_DB), None)
    if last is None:
        least = min(point.gain_db for point in ordered)
        raise DriveError(f"gain compressed by only {gain_ss - least:.2f} dB, "
                         f"{COMPRESSION_DB:g} dB needed")
    points = ordered[:last + 1]
    sweep_end = points[-1].plateau.end

    figures = {
        "gain_ss_db": gain_ss,
        "psat_dbm": dbm(max(point.pout_w for point in points)),
        "pae_peak_pct": max(point.pae_pct for point in points),
    }
    compression = p1db(points, gain_ss)
    if compression is not None:
        figures["p1db_out_dbm"] = compression
    notes = []
    vce = peaks(plot, "vce_", sweep_end)
    if vce:
        name, values = max(vce.items(), key=lambda item: item[1].max())
        figures["vce_peak_v"] = float(values.max())
        notes.append(f"vce_peak_v from vce_{name}")
    else:
        notes.append("no vce_ vector in the run")
    currents = {name: 1e3 * float(abs(values).max()) for name, values in peaks(plot, "ie_", sweep_end).items()}
    for name, value in sorted(currents.items()):
        figures[f"ie_peak_{name}_ma"] = value
    if currents:
        figures["ie_peak_max_ma"] = max(currents.values())
    figures["f_drive_ghz"] = f0 / 1e9
    figures["s21_drive_db"] = s21_db(ac_plots, f0)
    figures["gain_minus_s21_db"] = gain_ss - figures["s21_drive_db"]
    figures["settle_pout_max_db"] = worst_pout
    figures["settle_isup_max_pct"] = 100 * worst_supply
    figures["plateaus"] = len(points)
    figures["steps_run"] = len(ordered)

    if csv_path is not None:
        with open(csv_path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["pavs_dbm", "pin_dbm", "pout_dbm", "gain_db", "pae_pct", "pdc_mw", "isup_ma"])
            for point in points:
                writer.writerow([f"{value:.6g}" for value in (
                    dbm(point.plateau.pavs_w), dbm(point.pin_w), dbm(point.pout_w), point.gain_db,
                    point.pae_pct, 1e3 * point.pdc_w, 1e3 * point.isup_a)])
    return figures, notes
