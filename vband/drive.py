import csv
import math
import re
from dataclasses import dataclass

import numpy as np

from vband import raw
from vband.power import PowerError, average, dbm, pae, phasor, power
from vband.settle import SEPARATION_S, SettleError, Window, judge

R0 = 50.0
PERIODS = 30
PLATEAU_S = 3e-9
FLAT = 1e-9
COMPRESSION_DB = 6.0
BACKOFF_DB = 10.0
FINE_FROM_DB = 2.0
FINE_STEP_DB = 1.0
FIRST_STEP_TOLERANCE_DB = 0.01
STAGES = ("pre", "drv", "out")
AC_VECTORS = ("frequency", "src", "rfout", "iq_out", "net_a", "net_i", "net_load", "env_first")


class DriveError(Exception):
    pass


def first_step_dbm(gain_db, iq_out_a, rcollector_ohm, net_gain_db):
    if not all(math.isfinite(value) for value in (gain_db, iq_out_a, rcollector_ohm, net_gain_db)):
        raise DriveError("the small-signal point holds NaN or infinity")
    if not iq_out_a > 0:
        raise DriveError(f"output stage quiescent current {iq_out_a} A is not positive")
    if not rcollector_ohm > 0:
        raise DriveError(f"collector load {rcollector_ohm} ohm is not positive")
    if net_gain_db > 0:
        raise DriveError(f"output network gain {net_gain_db:.3f} dB is above 0 dB")
    class_a_out = 0.5 * iq_out_a ** 2 * rcollector_ohm
    return 10 * math.log10(class_a_out / 1e-3) + net_gain_db - gain_db - BACKOFF_DB


@dataclass
class SmallSignal:
    f0: float
    s21: complex
    iq_out_a: float
    rcollector_ohm: float
    net_gain_db: float
    env_first: float

    @property
    def s21_db(self):
        return 20 * math.log10(abs(self.s21))

    @property
    def first_dbm(self):
        return first_step_dbm(self.s21_db, self.iq_out_a, self.rcollector_ohm, self.net_gain_db)


def small_signal(path):
    plots = raw.read(path)
    plot = raw.find(plots, "rfout", str(path))
    values = {}
    for name in AC_VECTORS:
        if not plot.has(name):
            raise DriveError(f"{path}: no vector '{name}' in the small-signal point")
        vector = np.asarray(plot.get(name))
        if vector.size != 1:
            raise DriveError(f"{path}: {name} must hold one point, not {vector.size}")
        value = complex(vector[0])
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise DriveError(f"{path}: {name} is {value}")
        values[name] = value

    f0 = values["frequency"].real
    if not f0 > 0:
        raise DriveError(f"{path}: drive frequency {f0} Hz is not positive")
    if values["src"] == 0 or values["rfout"] == 0:
        raise DriveError(f"{path}: the small-signal point has no transfer")

    # collector load as a parallel resistance, since the feed inductor resonates the collector capacitance
    admittance = values["net_i"] / values["net_a"] if values["net_a"] else complex("nan")
    if not admittance.real > 0:
        raise DriveError(f"{path}: output network input admittance {admittance} S has no positive real part")
    power_in = 0.5 * (values["net_a"] * values["net_i"].conjugate()).real
    power_out = 0.5 * abs(values["net_load"]) ** 2 / R0
    if not power_out > 0:
        raise DriveError(f"{path}: output network delivers no power")

    return SmallSignal(f0, 2 * values["rfout"] / values["src"], values["iq_out"].real,
                       1 / admittance.real, 10 * math.log10(power_out / power_in),
                       values["env_first"].real)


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


def measure(plot, plateau, f0):
    early_end = plateau.end - SEPARATION_S
    if early_end - PERIODS / f0 < plateau.start:
        raise DriveError(f"step at {plateau.start * 1e9:.3f} ns too short for two windows")
    early = _window(plot, early_end, f0)
    late = _window(plot, plateau.end, f0)
    return Point(plateau, *late, Window(early_end, early[1], early[3]))


def check_steps(levels_dbm, gains_db):
    if len(levels_dbm) != len(gains_db) or not len(levels_dbm):
        raise DriveError("no drive steps to check")
    reference = gains_db[0]
    for number in range(1, len(levels_dbm)):
        rise = levels_dbm[number] - levels_dbm[number - 1]
        if not rise > 0:
            raise DriveError(f"step {number + 1} does not rise ({rise:+.2f} dB)")
        compression = reference - gains_db[number - 1]
        if compression >= FINE_FROM_DB and rise > FINE_STEP_DB + 1e-3:
            raise DriveError(f"step {number + 1} rises {rise:.2f} dB after {compression:.2f} dB of "
                             f"compression, at most {FINE_STEP_DB:g} dB allowed past {FINE_FROM_DB:g} dB")


def _bare(name):
    name = name.lower()
    match = re.fullmatch(r"[vi]\((.+)\)", name)
    return match.group(1) if match else name


def traces(plot, prefix, start=None, until=None):
    time = np.real(plot.get("time"))
    kept = np.ones(len(time), dtype=bool)
    if start is not None:
        kept &= time >= start
    if until is not None:
        kept &= time <= until
    found = {}
    for name in plot.names:
        bare = _bare(name)
        if bare.startswith(prefix):
            values = plot.get(name)
            if np.any(~np.isfinite(values)):
                raise DriveError(f"{name} holds NaN")
            found[re.sub(r"[^a-z0-9_]", "_", bare[len(prefix):])] = np.real(values)[kept]
    return found


def _stage(name):
    match = re.fullmatch(r"([a-z]+?)_?\d+", name)
    return match.group(1) if match and match.group(1) in STAGES else None


def output_stage_drive(plot, plateau, f0):
    # power into the output stage's IN port, taken as its finger base currents since every base resistor
    # carries its own finger's base current and the pin capacitance draws no real power
    time = plot.get("time")
    currents = traces(plot, "ib_out")
    if not currents:
        raise DriveError("no ib_out vector in the run")
    voltage = phasor(time, plot.get("vb_out"), f0, plateau.end, PERIODS)
    current = sum(phasor(time, plot.get(f"ib_out{name}"), f0, plateau.end, PERIODS) for name in currents)
    delivered = power(voltage, current)
    if not delivered > 0:
        raise DriveError(f"power into the output stage {delivered} W is not positive")
    return delivered


def cpu_seconds(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise DriveError(f"{path}: {error.strerror}") from None
    match = re.search(r"^Total analysis time \(seconds\) = *([0-9.eE+-]+)", text, re.MULTILINE)
    if not match:
        raise DriveError(f"{path}: no total analysis time")
    return float(match.group(1))


def analyse(transient_path, ac_path, csv_path=None, rusage_path=None, swing=True):
    # swing: the run kept every finger's collector-emitter voltage and currents (the deck's probes=1),
    # and the swing figures are read; without it only the power figures are
    point_ac = small_signal(ac_path)
    f0 = point_ac.f0
    plots = raw.read(transient_path)
    plot = raw.find(plots, "env", str(transient_path))
    # every contract vector up front
    for name in ("time", "src", "rfin", "rfout", "isup", "pdc", "vb_out"):
        plot.get(name)
    steps = plateaus(plot.get("time"), plot.get("env"))
    if not steps:
        raise DriveError(f"{transient_path}: no drive step of at least {PLATEAU_S * 1e9:g} ns")

    expected = point_ac.first_dbm
    chosen = dbm(point_ac.env_first ** 2 / (8 * R0)) if point_ac.env_first > 0 else float("nan")
    if not abs(chosen - expected) <= FIRST_STEP_TOLERANCE_DB:
        raise DriveError(f"the deck chose {chosen:.3f} dBm for the first step, the small-signal point "
                         f"asks for {expected:.3f} dBm")
    first = dbm(min(steps, key=lambda step: step.start).pavs_w)
    if abs(first - expected) > FIRST_STEP_TOLERANCE_DB:
        raise DriveError(f"the first step is {first:.3f} dBm available, the small-signal point "
                         f"asks for {expected:.3f} dBm")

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

    ordered = sorted(points, key=lambda point: point.plateau.start)
    gain_ss = ordered[0].gain_db
    check_steps([dbm(point.plateau.pavs_w) for point in ordered], [point.gain_db for point in ordered])

    # the sweep ends at the first step compressed by 6 dB; steps past it overdrive the first stage
    last = next((number for number, point in enumerate(ordered)
                 if point.gain_db <= gain_ss - COMPRESSION_DB), None)
    if last is None:
        least = min(point.gain_db for point in ordered)
        raise DriveError(f"gain compressed by only {gain_ss - least:.2f} dB, "
                         f"{COMPRESSION_DB:g} dB needed")
    points = ordered[:last + 1]
    final = points[-1].plateau
    saturated = max(points, key=lambda point: point.pout_w)

    figures = {
        "gain_ss_db": gain_ss,
        "psat_dbm": dbm(saturated.pout_w),
        "pae_peak_pct": max(point.pae_pct for point in points),
    }
    compression = p1db(points, gain_ss)
    if compression is not None:
        figures["p1db_out_dbm"] = compression
    notes = []

    if swing:
        vce = traces(plot, "vce_", until=final.end)
        if not vce:
            raise DriveError("no vce_ vector in the run")
        name, values = max(vce.items(), key=lambda item: item[1].max())
        figures["vce_peak_v"] = float(values.max())
        notes.append(f"vce_peak_v from vce_{name}")
        last_step = traces(plot, "vce_", final.start, final.end)
        for stage in STAGES:
            fingers = [finger for finger in vce if _stage(finger) == stage]
            if not fingers:
                raise DriveError(f"no vce_{stage} vector in the run")
            figures[f"vce_{stage}_min_v"] = min(float(last_step[finger].min()) for finger in fingers)
            figures[f"vce_{stage}_max_v"] = max(float(last_step[finger].max()) for finger in fingers)
            figures[f"vce_{stage}_peak_v"] = max(float(vce[finger].max()) for finger in fingers)
        notes.append("vce_<stage>_min_v and _max_v over the last step, _peak_v over the whole sweep")

        currents = {name: 1e3 * float(abs(values).max()) for name, values in traces(plot, "ie_", until=final.end).items()}
        if not currents:
            raise DriveError("no ie_ vector in the run")
        for name, value in sorted(currents.items()):
            figures[f"ie_peak_{name}_ma"] = value
        figures["ie_peak_max_ma"] = max(currents.values())

        # each stage's worst finger over the last step: its average over the settled window, and its peak
        time = np.real(plot.get("time"))
        window = PERIODS / f0
        emitters = traces(plot, "ie_")
        for stage in STAGES:
            fingers = [finger for finger in emitters if _stage(finger) == stage]
            if not fingers:
                raise DriveError(f"no ie_{stage} vector in the run")
            last = (time >= final.start) & (time <= final.end)
            figures[f"ie_avg_{stage}_ma"] = max(1e3 * abs(average(time, emitters[finger], final.end, window))
                                                for finger in fingers)
            figures[f"ie_last_peak_{stage}_ma"] = max(1e3 * float(abs(emitters[finger][last]).max())
                                                      for finger in fingers)
        figures["ie_avg_max_ma"] = max(figures[f"ie_avg_{stage}_ma"] for stage in STAGES)
        notes.append("ie_avg_<stage>_ma is the largest finger average over the last step's settled window, "
                     "ie_last_peak_<stage>_ma the largest instant over that step")

        figures["pin_out_sat_dbm"] = dbm(output_stage_drive(plot, saturated.plateau, f0))
        notes.append("pin_out_sat_dbm is the power delivered into the output stage's IN port at the Psat step")

    figures["f_drive_ghz"] = f0 / 1e9
    figures["s21_drive_db"] = point_ac.s21_db
    figures["gain_minus_s21_db"] = abs(gain_ss - point_ac.s21_db)
    figures["iq_out_ma"] = 1e3 * point_ac.iq_out_a
    figures["rcollector_ohm"] = point_ac.rcollector_ohm
    figures["match_out_loss_db"] = -point_ac.net_gain_db
    figures["pavs_first_dbm"] = first
    figures["pavs_last_dbm"] = dbm(final.pavs_w)
    figures["compression_end_db"] = gain_ss - points[-1].gain_db
    figures["settle_pout_max_db"] = worst_pout
    figures["settle_isup_max_pct"] = 100 * worst_supply
    figures["plateaus"] = len(points)
    figures["steps_run"] = len(ordered)
    if rusage_path is not None:
        figures["cpu_s"] = cpu_seconds(rusage_path)

    if csv_path is not None:
        with open(csv_path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["pavs_dbm", "pin_dbm", "pout_dbm", "gain_db", "pae_pct", "pdc_mw", "isup_ma"])
            for point in points:
                writer.writerow([f"{value:.6g}" for value in (
                    dbm(point.plateau.pavs_w), dbm(point.pin_w), dbm(point.pout_w), point.gain_db,
                    point.pae_pct, 1e3 * point.pdc_w, 1e3 * point.isup_a)])
    return figures, notes


def p1db(points, gain_ss):
    ordered = sorted(points, key=lambda point: point.plateau.env)
    target = gain_ss - 1
    for before, after in zip(ordered, ordered[1:]):
        if after.gain_db <= target < before.gain_db:
            share = (before.gain_db - target) / (before.gain_db - after.gain_db)
            low, high = dbm(before.pout_w), dbm(after.pout_w)
            return low + share * (high - low)
    return None
