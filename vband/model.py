import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vband import drive, envelope, model_card, raw
from vband.compare import abs_error_db
from vband.power import PowerError, average, dbm, phasor, power
from vband.settle import SEPARATION_S, SettleError, Window, judge

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SOURCE = ROOT / "model" / "vband_pa_env.va"
R0 = 50.0
PERIODS = 30
# the whole sweep, the two AC runs and the three stage sweeps at once: a stage sweep waits on an AC run,
# which must never queue behind it
PROCESSES = 6
SECTIONS = (1, 2, 3)

# bench networks: the idle output stage of section 1's sweep takes its bias through a damped choke, and
# every series branch has a dc block
CHOKE_H = 5e-9
CHOKE_OHM = 200.0
CHOKE_DAMP_H = 2e-9
BLOCK_F = 1e-12

# every section is swept until the stages it drives are compressed past the whole amplifier's
# end point by the spare
SPARE_DB = 1.0
COMPRESSION_DB = drive.COMPRESSION_DB
SWEEP_STEP_DB = 0.25
SWEEP_SPAN_DB = 45.0

ERRORS = (r"^\s*error", r"timestep too small", r"aborted", r"singular matrix", r"no such vector",
          r"not parsed", r"measure .* failed", r"unknown (subckt|model|parameter)", r"could not find")


class ModelError(Exception):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment():
    try:
        corner = Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                        Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                        Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set; run through signoff") from None
    except ValueError:
        raise ModelError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise ModelError(f"{path}: no such file")
    return corner


# decks

def _number(value):
    return value if isinstance(value, str) else f"{value:.10g}"


def fill(template, params, header=None, netlist=None, osdi=None):
    lines = Path(template).read_text().splitlines()
    if not lines or lines[0].startswith("."):
        raise ModelError(f"{template}: a deck starts with its title line")
    text = [lines[0]]
    if header is not None:
        text += [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    found = set()

    def swap(match):
        name = match.group(1)
        if name not in params:
            return match.group(0)
        found.add(name)
        return f"{name}={_number(params[name])}"

    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib" or (keyword == ".include" and header is not None and "build/cells" in line):
            # the corner's models and cells come from the header and netlist
            continue
        if keyword == ".include":
            line = f".include {(Path(template).parent / words[1]).resolve()}"
        elif keyword == "pre_osdi" and osdi is not None:
            line = f"pre_osdi {osdi}"
        elif keyword == ".param":
            line = re.sub(r"\b(\w+)=(\S+)", swap, line)
        text.append(line)
    missing = set(params) - found
    if missing:
        raise ModelError(f"{template}: no .param for {', '.join(sorted(missing))}")
    return "\n".join(text) + "\n"


def check_log(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    lines = text.splitlines()
    for number, line in enumerate(lines):
        for pattern in ERRORS:
            if re.search(pattern, line, re.IGNORECASE) and not recovered(lines, number):
                raise ModelError(f"{path}: {line.strip()}")


# self-heating's notice on a trial point of the stepping, printed once a run
STEPPING_NOTES = (r"The temperature limiting function received NaN|Please check your power dissipation|"
                  r"This message will be shown only once")


def recovered(lines, number):
    # a singular matrix met while an operating point is found, before or inside ngspice's gmin or source
    # stepping, is solved round once one of those steppings completes; any other one stands. KLU prints its
    # warnings from inside the stepping, and a failed dynamic gmin stepping hands over to true gmin stepping
    if not re.search(r"singular matrix", lines[number], re.IGNORECASE):
        return False
    for line in lines[number + 1:]:
        line = line.strip()
        if not line or re.match(r"Warning: singular matrix", line) or line.startswith("OSDI(debug)"):
            continue
        if re.match(STEPPING_NOTES, line):
            continue
        if re.fullmatch(r"Note: Starting (dynamic gmin|true gmin|source) stepping", line):
            continue
        if re.fullmatch(r"Warning: (Dynamic gmin|True gmin|Source) stepping failed", line):
            continue
        return re.fullmatch(r"Note: (Dynamic gmin|True gmin|Source) stepping completed", line) is not None
    return False


RUNNING = set()


def simulate(folder, name, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        RUNNING.add(process)
        try:
            code = process.wait()
        finally:
            RUNNING.discard(process)
    if code != 0:
        tail = " | ".join(log.read_text(errors="replace").strip().splitlines()[-3:])
        raise ModelError(f"{deck}: ngspice exit {code}: {tail}")
    check_log(log)
    return folder


def stop_all():
    for process in list(RUNNING):
        process.terminate()


def cpu_seconds(path):
    try:
        return drive.cpu_seconds(path)
    except drive.DriveError as error:
        raise ModelError(str(error)) from None


# networks at fdrive

def series(impedance, frequency):
    # r, l and c in series: a capacitive branch is r and c alone, since a tiny l beside a small c rings far
    # above the band and cuts the time step; an inductive one has a 1 pF dc block, folded into l
    omega = 2 * math.pi * frequency
    if not impedance.real > 0:
        raise ModelError(f"{impedance:.4g} ohm has no positive real part, so no passive network presents it")
    if impedance.imag >= 0:
        return impedance.real, (impedance.imag + 1 / (omega * BLOCK_F)) / omega, BLOCK_F
    return impedance.real, 0.0, -1 / (omega * impedance.imag)


def collector(impedance, frequency):
    # a collector as it is: r in parallel with c, the r behind a 1 pF dc block, so that its impedance at the
    # harmonics falls as a collector's does; only a capacitive one can be drawn so
    omega = 2 * math.pi * frequency
    admittance = 1 / impedance
    block = 1 / (omega * BLOCK_F)
    if not (admittance.real > 0 and admittance.imag > 0):
        raise ModelError(f"{impedance:.4g} ohm is no collector: r in parallel with c presents it only with a "
                         "positive real part and a capacitive reactance")
    root = 1 / admittance.real ** 2 - 4 * block ** 2
    if root < 0:
        raise ModelError(f"{impedance:.4g} ohm leaves no room for the dc block")
    resistance = (1 / admittance.real + math.sqrt(root)) / 2
    capacitance = (admittance.imag - block / (resistance ** 2 + block ** 2)) / omega
    if not capacitance > 0:
        raise ModelError(f"{impedance:.4g} ohm leaves no room for the dc block")
    return resistance, BLOCK_F, capacitance


def choke(frequency):
    omega = 2 * math.pi * frequency
    return 1 / (1 / (1j * omega * CHOKE_H) + 1 / (CHOKE_OHM + 1j * omega * CHOKE_DAMP_H))


def source_branch(presented, frequency):
    # series branch that presents the impedance with the choke in parallel
    return 1 / (1 / presented - 1 / choke(frequency))


def two_port(coefficients):
    # the network's z11 and |z21| from its map zin = (a zt + b) / (c zt + 1) at the other end: with
    # c = 1/z11, a = z22/z11 and b = (z11 z22 - z12 z21)/z11, and z12 = z21 as it is passive and reciprocal
    a, b, c = coefficients
    if c == 0:
        raise ModelError("the network's map has no z11")
    return 1 / c, math.sqrt(abs(a - b * c)) / abs(c)


def open_circuit(pin_w, zin, presented, source, z11, z21, frequency):
    # amplitude of the ideal source behind the collector network (r and its block, c across the far end)
    # that delivers pin_w into zin through the network
    thevenin = math.sqrt(2 * pin_w * abs(presented + zin) ** 2 / zin.real)
    resistance, block, capacitance = collector(source, frequency)
    omega = 2 * math.pi * frequency
    divider = abs(1 + 1j * omega * capacitance * (resistance + 1 / (1j * omega * block)))
    return thevenin * abs(source + z11) / z21 * divider


def mobius(terminations, impedances):
    # zin = (a zt + b) / (c zt + 1), from three terminations
    matrix = np.array([[zt, 1, -zt * zin] for zt, zin in zip(terminations, impedances)], dtype=complex)
    try:
        return np.linalg.solve(matrix, np.asarray(impedances, dtype=complex))
    except np.linalg.LinAlgError:
        raise ModelError("the three terminations give no input impedance map") from None


def termination_for(target, coefficients):
    a, b, c = coefficients
    return (b - target) / (c * target - a)


def mobius_map(termination, coefficients):
    a, b, c = coefficients
    return (a * termination + b) / (c * termination + 1)


# small-signal point

AC_VECTORS = ("frequency", "src", "rfout", "srch", "b2", "i2", "b3", "i3", "rfouth", "zout1", "zout2",
              "net_a", "net_i", "net_load", "isup", "piref", "ic1", "ic2", "ic3", "ib1", "ib2", "ib3",
              "iq_out", "vref", "vsupply")


@dataclass
class SmallSignal:
    frequency: float
    s21: complex
    zin2: complex
    zin3: complex
    zout1: complex
    zout2: complex
    gains_db: tuple
    first_dbm: float
    quiescent: dict

    @property
    def s21_db(self):
        return 20 * math.log10(abs(self.s21))

    def quiescent_a(self, section):
        return self.quiescent[f"ic{section}"] + self.quiescent[f"ib{section}"]

    @property
    def bias_a(self):
        stages = sum(self.quiescent[f"ic{k}"] + self.quiescent[f"ib{k}"] for k in SECTIONS)
        return self.quiescent["isup"] - stages


def _vectors(path, names, anchor):
    try:
        plot = raw.find(raw.read(path), anchor, str(path))
        values = {}
        for name in names:
            vector = np.asarray(plot.get(name))
            if vector.size != 1:
                raise ModelError(f"{path}: {name} must hold one point, not {vector.size}")
            value = complex(vector[0])
            if not (math.isfinite(value.real) and math.isfinite(value.imag)):
                raise ModelError(f"{path}: {name} is {value}")
            values[name] = value
    except raw.RawError as error:
        raise ModelError(str(error)) from None
    return values


def small_signal(path):
    values = _vectors(path, AC_VECTORS, "zout1")
    frequency = values["frequency"].real
    if values["src"] == 0 or values["srch"] == 0 or values["i2"] == 0 or values["i3"] == 0:
        raise ModelError(f"{path}: the small-signal point has no transfer")
    s21 = 2 * values["rfout"] / values["src"]
    s21_sections = 2 * values["rfouth"] / values["srch"]
    if abs(20 * math.log10(abs(s21_sections / s21))) > 0.01:
        raise ModelError(f"{path}: the sections give {20 * math.log10(abs(s21_sections)):.3f} dB against "
                         f"{20 * math.log10(abs(s21)):.3f} dB of vband_pa; benches/model_sections.spice "
                         "no longer wires the amplifier as spice/vband_pa.spice does")
    available = abs(values["srch"]) ** 2 / (8 * R0)
    into_driver = power(values["b2"], values["i2"])
    into_output = power(values["b3"], values["i3"])
    delivered = abs(values["rfouth"]) ** 2 / (2 * R0)
    if not (into_driver > 0 and into_output > 0):
        raise ModelError(f"{path}: no power flows into the driver or the output stage")
    gains = tuple(10 * math.log10(ratio) for ratio in
                  (into_driver / available, into_output / into_driver, delivered / into_output))

    admittance = values["net_i"] / values["net_a"]
    if not admittance.real > 0:
        raise ModelError(f"{path}: output network input admittance {admittance} S has no positive real part")
    net_in = 0.5 * (values["net_a"] * values["net_i"].conjugate()).real
    net_out = 0.5 * abs(values["net_load"]) ** 2 / R0
    try:
        first = drive.first_step_dbm(20 * math.log10(abs(s21)), values["iq_out"].real, 1 / admittance.real,
                                     10 * math.log10(net_out / net_in))
    except (drive.DriveError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None

    quiescent = {name: values[name].real for name in
                 ("isup", "piref", "ic1", "ic2", "ic3", "ib1", "ib2", "ib3", "vref", "vsupply")}
    for name in ("isup", "ic1", "ic2", "ic3"):
        if not quiescent[name] > 0:
            raise ModelError(f"{path}: quiescent current {name} = {quiescent[name]} A is not positive")
    return SmallSignal(frequency, s21, values["b2"] / values["i2"], values["b3"] / values["i3"],
                       values["zout1"], values["zout2"], gains, first, quiescent)


# stage sweeps

@dataclass
class StagePoint:
    pin_w: float
    pout_w: float
    phase_deg: float
    current_a: float


def stage_points(path, section, frequency):
    try:
        plot = raw.find(raw.read(path), "isection", str(path))
        time = plot.get("time")
        for name in ("env", "source", "in", "iin", "out", "iout", "isection", "ibase"):
            plot.get(name)
        steps = drive.plateaus(time, plot.get("env"))
    except (raw.RawError, drive.DriveError) as error:
        raise ModelError(str(error)) from None
    if not steps:
        raise ModelError(f"{path}: no drive step of at least {drive.PLATEAU_S * 1e9:g} ns")

    def window(end):
        voltage_in = phasor(time, plot.get("in"), frequency, end, PERIODS)
        current_in = phasor(time, plot.get("iin"), frequency, end, PERIODS)
        voltage_out = phasor(time, plot.get("out"), frequency, end, PERIODS)
        current_out = phasor(time, plot.get("iout"), frequency, end, PERIODS)
        reference = phasor(time, plot.get("source"), frequency, end, PERIODS) if section == 1 else voltage_in
        duration = PERIODS / frequency
        current = (average(time, plot.get("isection"), end, duration)
                   + average(time, plot.get("ibase"), end, duration))
        return (power(voltage_in, current_in), power(voltage_out, current_out),
                math.degrees(np.angle(voltage_out / reference)), current)

    points = []
    for number, step in enumerate(steps, 1):
        label = f"{path}: step {number} ({step.start * 1e9:.3f} to {step.end * 1e9:.3f} ns)"
        try:
            early = window(step.end - SEPARATION_S)
            late = window(step.end)
            verdict = judge(Window(step.end - SEPARATION_S, early[1], early[3]),
                            Window(step.end, late[1], late[3]))
        except (PowerError, SettleError) as error:
            raise ModelError(f"{label}: {error}") from None
        if not verdict.settled:
            raise ModelError(f"{label} not settled: output moved {verdict.pout_change_db:.3f} dB, "
                             f"supply current {100 * verdict.supply_change:.3f} %")
        pin = step.pavs_w if section == 1 else late[0]
        if not (pin > 0 and late[1] > 0):
            raise ModelError(f"{label}: input {pin} W or output {late[1]} W is not positive")
        points.append(StagePoint(pin, late[1], late[2], late[3]))
    return points


def chain(points, after=None):
    # compression of a section and of the sections after it, as a function of its input in dBm, from
    # the measured sweeps; past a sweep's top its last point holds
    ordered = sorted(points, key=lambda point: point.pin_w)
    levels = np.array([dbm(point.pin_w) for point in ordered])
    outputs = np.array([dbm(point.pout_w) for point in ordered])
    compression = (outputs[0] - levels[0]) - (outputs - levels)

    def total(level_dbm):
        own = np.interp(level_dbm, levels, compression)
        return own + (after(np.interp(level_dbm, levels, outputs)) if after else 0.0)

    return total


def needed_input(points, after=None):
    # the least input at which this section and those after it are compressed by the whole amplifier's
    # end point and the spare; the sweep's top if they never are
    levels = sorted(dbm(point.pin_w) for point in points)
    grid = np.arange(levels[0], levels[-1] + 0.01, 0.01)
    reached = np.flatnonzero(chain(points, after)(grid) >= COMPRESSION_DB + SPARE_DB)
    level = grid[reached[0]] if reached.size else levels[-1]
    return 1e-3 * 10 ** (level / 10)


def stage_params(section, point, load, source, corner):
    # section 1 closes match_23 with the termination that gives the driver its in-place input impedance;
    # sections 2 and 3 are driven through the network before them (match_12, match_23) from a collector
    # network that makes it present the previous section's output impedance
    frequency = point.frequency
    params = {"vdd": corner.vdd, "section": section, "fdrive": frequency, "lchoke": CHOKE_H,
              "rchoke": CHOKE_OHM, "ldamp": CHOKE_DAMP_H, "compression_end": COMPRESSION_DB + SPARE_DB}
    if section == 1:
        termination = load
        params["first"] = math.sqrt(8 * R0 * 1e-3 * 10 ** (point.first_dbm / 10))
        params.update(zip(("ridle", "lidle", "cidle"), series(source_branch(point.zout2, frequency), frequency)))
    else:
        termination = point.zin2 if section == 2 else point.zin3
        zin = point.zin2 if section == 2 else point.zin3
        impedance, z11, z21, presented = source
        gain = sum(point.gains_db[:section - 1])
        pin = 1e-3 * 10 ** ((point.first_dbm + gain) / 10)
        params["first"] = open_circuit(pin, zin, presented, impedance, z11, z21, frequency)
        params.update(zip(("rsource", "cblock", "cshunt"), collector(impedance, frequency)))
    params.update(zip(("rterm", "lterm", "cterm"), series(termination, frequency)))
    return params


# least resistance of the collector network behind match_12 and match_23
SOURCE_FLOOR_OHM = 1.0

SOURCE_TRIALS = ((50.0, 1e-12, 1e-12), (100.0, 1e-12, 1e-12), (50.0, 150e-12, 1e-12))


def source_networks(corner, point, folder):
    # the impedance behind match_12 and match_23 at which each presents the output impedance of the
    # section before it, from three trial impedances
    frequency = point.frequency
    omega = 2 * math.pi * frequency
    params = {"vdd": corner.vdd, "fdrive": frequency}
    trials = []
    for number, (resistance, inductance, capacitance) in enumerate(SOURCE_TRIALS, 1):
        params.update({f"rtrial{number}": resistance, f"ltrial{number}": inductance,
                       f"ctrial{number}": capacitance})
        trials.append(resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance))
    simulate(folder, "model_source", fill(BENCHES / "model_source.sp", params, corner.header, corner.netlist))
    names = [f"z{network}{number}" for network in (12, 23) for number in (1, 2, 3)]
    values = _vectors(folder / "model_source.raw", names, "z121")
    sources, notes = {}, []
    for section, network, presented in ((2, 12, point.zout1), (3, 23, point.zout2)):
        coefficients = mobius(trials, [values[f"z{network}{number}"] for number in (1, 2, 3)])
        impedance = termination_for(presented, coefficients)
        if not presented.real > 0:
            raise ModelError(f"section {section - 1} has output impedance {presented:.4g} ohm, which no "
                             "passive source presents")
        if not impedance.real >= SOURCE_FLOOR_OHM:
            # the section before has less output resistance than the network loses, or none (at fast_cold
            # the driver's collector is active at fdrive): the source keeps its reactance with the floor's
            # resistance, and the sweep is driven from what that presents, a little more resistive than the
            # section before is
            wanted, needed = presented, impedance
            impedance = complex(SOURCE_FLOOR_OHM, impedance.imag)
            presented = mobius_map(impedance, coefficients)
            notes.append(f"section {section} source: match_{network} presents {wanted:.4g} ohm only from "
                         f"{needed:.4g} ohm; the source is held at {impedance:.4g} ohm, which presents "
                         f"{presented:.4g} ohm")
        sources[section] = (impedance, *two_port(coefficients), presented)
    return sources, notes


def driver_termination(corner, point, folder):
    frequency = point.frequency
    trials = [point.zin3, point.zin3 + 10, point.zin3 + 10j]
    params = {"vdd": corner.vdd, "fdrive": frequency, "lchoke": CHOKE_H, "rchoke": CHOKE_OHM,
              "ldamp": CHOKE_DAMP_H}
    params.update(zip(("ridle", "lidle", "cidle"), series(source_branch(point.zout2, frequency), frequency)))
    for number, trial in enumerate(trials, 1):
        params.update(zip((f"rterm{number}", f"lterm{number}", f"cterm{number}"), series(trial, frequency)))
    simulate(folder, "model_load", fill(BENCHES / "model_load.sp", params, corner.header, corner.netlist))
    values = _vectors(folder / "model_load.raw", ("zin1", "zin2", "zin3"), "zin1")
    coefficients = mobius(trials, [values["zin1"], values["zin2"], values["zin3"]])
    return termination_for(point.zin2, coefficients)


def sweep_stage(section, corner, point, load, sources, folder):
    params = stage_params(section, point, load.result() if section == 1 else None,
                          sources.result()[0][section] if section > 1 else None, corner)
    simulate(folder, "model_stage", fill(BENCHES / "model_stage.sp", params, corner.header, corner.netlist))
    points = stage_points(folder / "model_stage.raw", section, point.frequency)
    return points, cpu_seconds(folder / "model_stage_rusage.txt")


# whole amplifier at tt

def sweep_transistors(corner, folder):
    # power figures only: the finger probes of the drive testbench name each finger, and the sweep must
    # take a stage of any finger count
    params = {"vdd": corner.vdd, "probes": 0}
    simulate(folder, "drive", fill(BENCHES / "drive.sp", params, corner.header, corner.netlist))
    try:
        figures, _ = drive.analyse(folder / "drive.raw", folder / "drive_ac.raw",
                                   folder / "drive_points.csv", folder / "drive_rusage.txt", swing=False)
        rows = transistor_rows(folder / "drive.raw", figures["f_drive_ghz"] * 1e9)
    except (raw.RawError, drive.DriveError, PowerError) as error:
        raise ModelError(f"{folder}: {error}") from None
    return figures, rows


def transistor_rows(path, frequency):
    plot = raw.find(raw.read(path), "env", str(path))
    ordered = sorted(drive.plateaus(plot.get("time"), plot.get("env")), key=lambda step: step.start)
    time = plot.get("time")
    rows = []
    for step in ordered:
        point = drive.measure(plot, step, frequency)
        source = phasor(time, plot.get("src"), frequency, step.end, PERIODS)
        output = phasor(time, plot.get("rfout"), frequency, step.end, PERIODS)
        rows.append({"pavs_dbm": dbm(step.pavs_w), "pin_dbm": dbm(point.pin_w), "pout_dbm": dbm(point.pout_w),
                     "gain_db": point.gain_db, "phase_deg": math.degrees(np.angle(output / source)),
                     "pae_pct": point.pae_pct})
    gain_ss = rows[0]["gain_db"]
    last = next((number for number, row in enumerate(rows) if row["gain_db"] <= gain_ss - COMPRESSION_DB), None)
    return rows if last is None else rows[:last + 1]


# the compiled model

def model_params(sections, point, corner):
    params = {"vdd": corner.vdd, "ibias": point.bias_a, "viref": point.quiescent["vref"]}
    for number, section in enumerate(sections, 1):
        for name in envelope.names():
            params[f"{name}{number}"] = getattr(section, name)
    return params


def compile_model(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "vband_pa_env.osdi"
    log = folder / "openvaf.log"
    with open(log, "w") as handle:
        result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0 or not target.is_file():
        tail = " | ".join(log.read_text(errors="replace").strip().splitlines()[-3:])
        raise ModelError(f"openvaf {SOURCE} failed ({result.returncode}): {tail}")
    return target


def sweep_model(sections, point, corner, folder):
    osdi = compile_model(folder)
    params = model_params(sections, point, corner)
    params.update(pavs_first=point.first_dbm, pavs_last=point.first_dbm + SWEEP_SPAN_DB, pavs_step=SWEEP_STEP_DB,
                  fdrive=point.frequency)
    simulate(folder, "model_sweep", fill(BENCHES / "model_sweep.sp", params, osdi=osdi))
    return model_rows(read_sweep(folder / "model_sweep.raw"))


def read_sweep(path):
    values = {}
    try:
        plot = raw.find(raw.read(path), "pdc", str(path))
        for name in ("level", "in_i", "in_q", "out_i", "out_q", "pdc"):
            values[name] = np.real(np.asarray(plot.get(name), dtype=complex))
    except raw.RawError as error:
        raise ModelError(str(error)) from None
    if any(np.any(~np.isfinite(vector)) for vector in values.values()):
        raise ModelError(f"{path}: the model sweep holds NaN")
    return values


def model_rows(values):
    pin = (values["in_i"] ** 2 + values["in_q"] ** 2) / (2 * R0)
    pout = (values["out_i"] ** 2 + values["out_q"] ** 2) / (2 * R0)
    pavs = 1e-3 * 10 ** (values["level"] / 10)
    phase = np.degrees(np.arctan2(values["out_q"], values["out_i"]) - np.arctan2(values["in_q"], values["in_i"]))
    phase = np.degrees(np.unwrap(np.radians(phase)))
    rows = []
    for number in range(len(pin)):
        if not (pout[number] > 0 and values["pdc"][number] > 0):
            raise ModelError(f"model sweep point {number}: output {pout[number]} W, dc {values['pdc'][number]} W")
        rows.append({"pavs_dbm": values["level"][number], "pin_dbm": dbm(pin[number]),
                     "pout_dbm": dbm(pout[number]), "gain_db": 10 * math.log10(pout[number] / pavs[number]),
                     "phase_deg": phase[number],
                     "pae_pct": 100 * (pout[number] - pin[number]) / values["pdc"][number]})
    gain_ss = rows[0]["gain_db"]
    last = next((number for number, row in enumerate(rows) if row["gain_db"] <= gain_ss - COMPRESSION_DB), None)
    if last is None:
        raise ModelError(f"the model sweep compresses by only {gain_ss - rows[-1]['gain_db']:.2f} dB, "
                         f"{COMPRESSION_DB:g} dB needed")
    return rows[:last + 1]


def write_card(corner, sections, point, figures):
    # the fitted card and the section gains, for a system deck at this corner
    card = {name: value for name, value in model_params(sections, point, corner).items() if name != "vdd"}
    path = corner.folder / model_card.file_name(corner.name)
    try:
        model_card.write(path, card, {name: figures[name] for name in model_card.GAINS}, point.first_dbm,
                         model_card.header(corner, corner.netlist, point.frequency, figures))
    except (model_card.CardError, KeyError) as error:
        raise ModelError(f"{path}: {error}") from None
    return path


def sweep_figures(rows):
    return {"gain_ss_db": rows[0]["gain_db"], "psat_dbm": max(row["pout_dbm"] for row in rows),
            "pae_peak_pct": max(row["pae_pct"] for row in rows)}


def errors(model, transistors):
    # absolute, so that a model 3 dB low fails a 1 dB limit as one 3 dB high does
    return {"gain_error_db": abs_error_db(model["gain_ss_db"], transistors["gain_ss_db"]),
            "psat_error_db": abs_error_db(model["psat_dbm"], transistors["psat_dbm"]),
            "pae_error_pct": abs_error_db(model["pae_peak_pct"], transistors["pae_peak_pct"])}


def write_rows(path, rows, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{row[column]:.6g}" if isinstance(row[column], float) else row[column]
                             for column in columns])


# the bench

SWEEP_COLUMNS = ("pavs_dbm", "pin_dbm", "pout_dbm", "gain_db", "phase_deg", "pae_pct")
SECTION_COLUMNS = ("section", "pin_dbm", "pout_dbm", "gain_db", "phase_deg", "current_ma", "fit_pout_dbm",
                   "fit_phase_deg", "fit_current_ma", "fitted")


def fit_sections(sweeps, point):
    # each section is fitted over the range the whole amplifier takes it through, and one step more
    tails = {len(SECTIONS) + 1: None}
    for number in reversed(SECTIONS):
        tails[number] = chain(sweeps[number], tails[number + 1])
    sections, rows, notes = [], [], []
    for number in SECTIONS:
        top = needed_input(sweeps[number], tails[number + 1])
        points = sorted(sweeps[number], key=lambda p: p.pin_w)
        above = [p.pin_w for p in points if p.pin_w > top * (1 + 1e-9)]
        fitted = [p for p in points if p.pin_w <= min(above, default=top)]
        arrays = [np.array([getattr(p, name) for p in fitted]) for name in ("pin_w", "pout_w", "phase_deg", "current_a")]
        try:
            section, residuals = envelope.fit(*arrays, point.quiescent_a(number))
        except envelope.FitError as error:
            raise ModelError(f"section {number}: {error}") from None
        notes.append(f"section {number} fitted over {len(fitted)} of {len(points)} steps, up to "
                     f"{dbm(fitted[-1].pin_w):.2f} dBm in")
        for name in envelope.names():
            notes.append(f"section {number} {name} = {getattr(section, name):.6g}")
        notes.append(f"section {number} residuals: " + ", ".join(
            f"{name} {value:.3g}" for name, value in vars(residuals).items()))
        failures = residuals.failures()
        if failures:
            raise ModelError(f"section {number} fit is poor: {', '.join(failures)}")
        sections.append(section)
        for p in points:
            rows.append({"section": number, "pin_dbm": dbm(p.pin_w), "pout_dbm": dbm(p.pout_w),
                         "gain_db": 10 * math.log10(p.pout_w / p.pin_w), "phase_deg": p.phase_deg,
                         "current_ma": 1e3 * p.current_a, "fit_pout_dbm": dbm(float(section.pout(p.pin_w))),
                         "fit_phase_deg": float(section.phase(p.pin_w)),
                         "fit_current_ma": 1e3 * float(section.current(p.pin_w)), "fitted": int(p in fitted)})
    return sections, rows, notes


def sweep_sections(corner, point, pool, folder):
    # the three sweeps at once: each ends when the stages driven after it are compressed too, so none
    # waits for another's result; section 1 waits only for the driver's termination, sections 2 and 3
    # for their source impedances
    load = pool.submit(driver_termination, corner, point, folder / "load")
    sources = pool.submit(source_networks, corner, point, folder / "source")
    runs = {number: pool.submit(sweep_stage, number, corner, point, load, sources, folder / f"section{number}")
            for number in reversed(SECTIONS)}
    sweeps, cpu = {}, {}
    for number in SECTIONS:
        sweeps[number], cpu[number] = runs[number].result()
    return sweeps, cpu, sources.result()[1]


def run(corner, whole=False):
    folder = corner.folder
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        try:
            transistors = pool.submit(sweep_transistors, corner, folder / "whole") if whole else None
            simulate(folder / "ac", "model_ac", fill(BENCHES / "model_ac.sp", {"vdd": corner.vdd}, corner.header,
                                                     corner.netlist))
            point = small_signal(folder / "ac" / "model_ac.raw")
            sweeps, cpu, source_notes = sweep_sections(corner, point, pool, folder)
            sections, section_rows, notes = fit_sections(sweeps, point)
            notes = source_notes + notes
            write_rows(folder / "sections.csv", section_rows, SECTION_COLUMNS)

            # small-drive gains of the three sweeps against the whole amplifier's transducer gain
            figures = {}
            for number in SECTIONS:
                first = min(sweeps[number], key=lambda p: p.pin_w)
                figures[f"section{number}_gain_db"] = 10 * math.log10(first.pout_w / first.pin_w)
                figures[f"section{number}_cpu_s"] = cpu[number]
            total = sum(figures[f"section{number}_gain_db"] for number in SECTIONS)
            figures["s21_db"] = point.s21_db
            figures["section_sum_error_db"] = abs_error_db(total, point.s21_db)
            notes.append(f"section gains sum to {total:.3f} dB against {point.s21_db:.3f} dB of S21 "
                         f"({total - point.s21_db:+.3f} dB)")

            model = sweep_model(sections, point, corner, folder / "sweep")
            write_rows(folder / "model_sweep.csv", model, SWEEP_COLUMNS)
            result = sweep_figures(model)
            figures.update(result)
            figures["ibias_ma"] = 1e3 * point.bias_a
            figures["piref_mw"] = 1e3 * point.quiescent["piref"]
            notes.append(f"model card: {write_card(corner, sections, point, figures)}")

            if transistors is not None:
                measured, rows = transistors.result()
                write_rows(folder / "transistor_sweep.csv", rows, SWEEP_COLUMNS)
                figures.update(errors(result, measured))
                figures["whole_cpu_s"] = measured["cpu_s"]
                notes.append(f"transistors: gain {measured['gain_ss_db']:.3f} dB, psat {measured['psat_dbm']:.3f} "
                             f"dBm, pae {measured['pae_peak_pct']:.2f} %")
        except BaseException:
            # the whole sweep must not outlive a failed run
            stop_all()
            raise
    return figures, notes


def main():
    try:
        corner = corner_from_environment()
        figures, notes = run(corner, whole=corner.name == "tt")
    except (ModelError, OSError, ValueError) as error:
        sys.exit(f"model: {error}")
    for note in notes:
        print(f"# {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
