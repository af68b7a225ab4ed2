import argparse
import csv
import math
import os
import re
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

from vband import loadpull, raw
from vband.power import PowerError, average, dbm, pae, phasor, power

ROOT = Path(__file__).resolve().parent.parent

F0 = 60e9
OMEGA = 2 * math.pi * F0
PERIOD = 1 / F0
R0 = 50.0
IREF_PER_FINGER = 1.2e-3
SPURIOUS_LIMIT = 0.1
TRAP_L = 2e-9
TRAP_C = 1 / ((OMEGA / 2) ** 2 * TRAP_L)
WIRE_LOAD_PER_FINGER = 1.25e-15

CORNERS = {
    "tt": {"hbt": "typ", "res": "typ", "cap": "typ", "vdd": 1.2, "temp": 27},
    "slow_hot": {"hbt": "wcs", "res": "wcs", "cap": "wcs", "vdd": 1.14, "temp": 105},
    "fast_cold": {"hbt": "bcs", "res": "bcs", "cap": "bcs", "vdd": 1.26, "temp": -40},
}

TEMPLATE = ROOT / "benches" / "loadpull.sp"
CELL_NETLIST = ROOT / "build" / "xschem" / "output_stage.spice"
FINGER = re.compile(r"^x(q|re|rb)(\d+)$", re.IGNORECASE)


class LoadPullRunError(Exception):
    pass


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m vband.loadpull_run",
                                     description="load-pull of the output stage at 60 GHz")
    parser.add_argument("--fingers", type=int, required=True)
    parser.add_argument("--corners", default="tt,slow_hot,fast_cold")
    parser.add_argument("--grid-step", type=float, default=0.22, help="square grid pitch in Gamma")
    parser.add_argument("--radius", type=float, default=0.8)
    parser.add_argument("--drive", default="-8,-3,1,4,7,10", help="available input power steps, dBm")
    parser.add_argument("--hold", type=int, default=40, help="periods per drive step")
    parser.add_argument("--window", type=int, default=10, help="periods per measurement window")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--psat-min", type=float, default=6.3, help="dBm at the collector, tt and slow_hot")
    parser.add_argument("--pae-min", type=float, default=15.0, help="percent, tt and slow_hot")
    parser.add_argument("--vce-max", type=float, default=1.9, help="V, fast_cold")
    parser.add_argument("--out", default=str(ROOT / "build" / "loadpull"))
    parser.add_argument("--png", default=None)
    parser.add_argument("--record", default=None)
    return parser.parse_args(argv)


def gamma_grid(step, radius):
    count = int(radius / step) + 1
    axis = np.arange(-count, count + 1) * step
    return [complex(real, imaginary) for imaginary in axis[::-1] for real in axis
            if abs(complex(real, imaginary)) < radius]


# stage netlist

def cell_lines(text, source):
    body = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*") or stripped.lower().startswith((".end", ".subckt")):
            continue
        body.append(stripped)
    if not body:
        raise LoadPullRunError(f"{source} holds no instances")
    return body


def finger_groups(body):
    groups = {}
    others = []
    for line in body:
        match = FINGER.match(line.split()[0])
        if match:
            groups.setdefault(int(match.group(2)), []).append(line)
        else:
            others.append(line)
    if 1 not in groups or len(groups[1]) != 3:
        raise LoadPullRunError("finger 1 of the cell must be one HBT, one ballast and one base resistor")
    return groups, others


def renumber(lines, old, new):
    result = []
    for line in lines:
        words = line.split()
        name = FINGER.match(words[0])
        words[0] = f"X{name.group(1).upper()}{new}"
        words = [f"b{new}" if word == f"b{old}" else f"e{new}" if word == f"e{old}" else word
                 for word in words]
        result.append(" ".join(words))
    return result


def stage_text(body, fingers):
    groups, others = finger_groups(body)
    own = len(groups)
    lines = [".subckt output_stage IN OUT VCC VSS"]
    if fingers == own:
        lines += body
        kind = f"the cell's own netlist ({own} fingers)"
    else:
        for index in range(1, fingers + 1):
            lines += renumber(groups[1], 1, index)

        # the wire loads follow the length of the base and collector bars
        for line in others:
            if line.split()[-1].lower().startswith("c=") and "cparasitic" in line:
                line = re.sub(r"(?i)c=\S+", f"C={fingers * WIRE_LOAD_PER_FINGER * 1e15:.2f}f", line)
            lines.append(line)
        kind = (f"a temporary copy of the cell with {fingers} fingers of the same finger "
                f"(the cell holds {own}), wire loads scaled to {fingers * WIRE_LOAD_PER_FINGER * 1e15:.2f} fF")
    lines.append(".ends output_stage")
    return "\n".join(lines) + "\n", kind, groups[1]


def stage_netlist(fingers, folder, netlist=CELL_NETLIST):
    if not netlist.is_file():
        raise LoadPullRunError(f"{netlist} is missing, netlist xschem/output_stage.sch first")
    text, kind, finger = stage_text(cell_lines(netlist.read_text(), netlist), fingers)
    path = folder / f"output_stage_{fingers}.spice"
    path.write_text(text)
    return path, kind, finger


def reference_lines(finger):
    # the same finger, collector at VCC, base node driven by the bench servo
    nodes = {"OUT": "cref", "IN": "vref", "VSS": "0", "b1": "bref", "e1": "eref"}
    lines = []
    for line in finger:
        words = line.split()
        words[0] = words[0] + "ref"
        words = [words[0]] + [nodes.get(word, word) for word in words[1:]]
        lines.append(" ".join(words))
    return "\n".join(lines)


# lossless tuner

def synthesize(target, nominal_shunt):
    # shunt L at the device, series C, then C or L to ground at the 50 ohm end
    conductance, susceptance = target.real, target.imag
    if not conductance > 0:
        raise LoadPullRunError(f"target admittance {target:.4g} S has no positive conductance")
    best = None
    for shunt_end in np.linspace(-0.2, 0.2, 4001):
        z_end = 1 / complex(1 / R0, shunt_end)
        r_end, x_end = z_end.real, z_end.imag
        square = r_end / conductance - r_end ** 2
        if square < 0:
            continue
        x_total = -math.sqrt(square)
        x_series = x_end - x_total
        if x_series <= 1e-3:
            continue
        b_total = -x_total / (r_end ** 2 + x_total ** 2)
        if b_total - susceptance <= 1e-5:
            continue
        shunt = 1 / (OMEGA * (b_total - susceptance))
        score = abs(math.log(shunt / nominal_shunt))
        if best is None or score < best[0]:
            best = (score, shunt, 1 / (OMEGA * x_series), shunt_end)
    if best is None:
        raise LoadPullRunError(f"no tuner reaches {target:.4g} S")
    _, shunt, series, shunt_end = best
    if abs(shunt_end) < 1e-9:
        end = None
    elif shunt_end > 0:
        end = ("c", shunt_end / OMEGA)
    else:
        end = ("l", -1 / (OMEGA * shunt_end))
    return shunt, series, end


def tuner_admittance(shunt, series, end):
    y_end = 1 / R0
    if end is not None:
        y_end += 1j * OMEGA * end[1] if end[0] == "c" else 1 / (1j * OMEGA * end[1])
    z = 1 / y_end + 1 / (1j * OMEGA * series)
    return 1 / z + 1 / (1j * OMEGA * shunt)


def end_line(name, node, end):
    if end is None:
        return f"* no {name} end element"
    kind, value = end
    return f"{kind}{name}_end {node} 0 {value:.6g}"


# decks

def render(fields):
    return Template(TEMPLATE.read_text()).substitute(fields)


def envelope(drive_dbm, hold):
    ramp = 2 * PERIOD
    points = [(0.0, 0.0)]
    time = 0.0
    ends = []
    for level in drive_dbm:
        amplitude = math.sqrt(8 * R0 * 1e-3 * 10 ** (level / 10))
        points.append((time + ramp, amplitude))
        time += hold * PERIOD
        points.append((time, amplitude))
        ends.append(time)
    text = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return text, ends


def run_deck(deck_path):
    log = deck_path.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise LoadPullRunError(f"ngspice failed on {deck_path.name} (see {log.name})")
    return log


def base_fields(corner, fingers, stage_path, finger, workdir):
    settings = CORNERS[corner]
    return {
        "pdk": os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2"),
        "hbt": settings["hbt"], "res": settings["res"], "cap": settings["cap"],
        "temp": settings["temp"], "vdd": settings["vdd"],
        "stage": str(stage_path), "iref": f"{IREF_PER_FINGER:.6g}",
        "ltrap": f"{TRAP_L:.6g}", "ctrap": f"{TRAP_C:.6g}",
        "reference": reference_lines(finger),
    }


def trap_admittance(omega=OMEGA):
    return 1 / (R0 + 1j * omega * TRAP_L + 1 / (1j * omega * TRAP_C))


def small_signal(corner, fingers, stage_path, finger, workdir):
    fields = base_fields(corner, fingers, stage_path, finger, workdir)
    deck = workdir / f"ac_{corner}.sp"
    rawfile = workdir / f"ac_{corner}.raw"
    rawfile.unlink(missing_ok=True)
    fields.update({
        "envelope": "0 0 1n 0", "ac_in": 1, "ac_out": 0, "mode": 0,
        "in_shunt": "* none", "out_shunt": "* none",
        "cin_series": "10p", "lin_shunt": "10n", "lout_shunt": "10n", "cout_series": "10p",
        "saves": "i(vcc) i(vbsense) v(out) v(in) v(vb) i(vinprobe) i(voutprobe)",
        "raw": rawfile.name, "tstep": 0, "tstop": 0, "tmax": 0,
    })
    deck.write_text(render(fields))
    run_deck(deck)
    plots = raw.read(rawfile)
    if len(plots) != 3:
        raise LoadPullRunError(f"{rawfile.name}: expected an operating point and two AC plots")
    operating, first, second = plots
    voltages = np.array([[first.get("v(in)")[0], second.get("v(in)")[0]],
                         [first.get("v(out)")[0], second.get("v(out)")[0]]])
    currents = np.array([[first.get("i(vinprobe)")[0], second.get("i(vinprobe)")[0]],
                         [-first.get("i(voutprobe)")[0], -second.get("i(voutprobe)")[0]]])
    admittance = currents @ np.linalg.inv(voltages)
    rawfile.unlink()
    return {
        "y": admittance,
        "icc": float(-operating.get("i(vcc)")[0]),
        "ib": float(operating.get("i(vbsense)")[0]),
        "vbias": float(operating.get("v(vb)")[0]),
        "vout": float(operating.get("v(out)")[0]),
    }


def input_admittance(y, load):
    return y[0, 0] - y[0, 1] * y[1, 0] / (y[1, 1] + load)


def point(job):
    corner, index, gamma, fingers, stage_path, finger, workdir, options, y = job
    settings = CORNERS[corner]

    # both tuners come from the tt small-signal data and stay fixed over the corners, as the
    # real networks do, because a conjugate input match redone at fast_cold oscillates
    load = (1 - gamma) / (1 + gamma) / R0
    out_nominal = 1 / (OMEGA * max(y[1, 1].imag, 1e-4))
    shunt, series, end = synthesize(load, out_nominal)

    y_in = input_admittance(y, load)
    in_target = complex(max(y_in.real, 1e-4), -y_in.imag) - trap_admittance()
    in_nominal = 1 / (OMEGA * max(y_in.imag, 1e-4))
    in_shunt, in_series, in_end = synthesize(in_target, in_nominal)

    drive = [float(level) for level in options.drive.split(",")]
    text, ends = envelope(drive, options.hold)
    emitters = [f"v(xstage.e{number})" for number in range(1, fingers + 1)]
    saves = ["v(port)", "i(vpin)", "v(load_t)", "i(vcc)", "i(vbsense)", "v(out)"] + emitters
    name = f"{corner}_{index:02d}"
    rawfile = workdir / f"{name}.raw"
    rawfile.unlink(missing_ok=True)
    fields = base_fields(corner, fingers, stage_path, finger, workdir)
    fields.update({
        "envelope": text, "ac_in": 0, "ac_out": 0, "mode": 1,
        "in_shunt": end_line("in", "port_t", in_end), "out_shunt": end_line("out", "load_t", end),
        "cin_series": f"{in_series:.6g}", "lin_shunt": f"{in_shunt:.6g}",
        "lout_shunt": f"{shunt:.6g}", "cout_series": f"{series:.6g}",
        "saves": " ".join(saves), "raw": rawfile.name,
        "tstep": f"{PERIOD / 64:.4e}", "tstop": f"{ends[-1]:.6e}", "tmax": f"{PERIOD / 64:.4e}",
    })
    deck = workdir / f"{name}.sp"
    deck.write_text(render(fields))
    try:
        run_deck(deck)
        plot = raw.find(raw.read(rawfile), "v(out)", str(rawfile))
        result = measure(plot, ends, options, settings["vdd"], emitters)
    except (LoadPullRunError, raw.RawError, PowerError) as error:
        return {"corner": corner, "index": index, "gamma": gamma, "error": str(error)}
    finally:
        rawfile.unlink(missing_ok=True)
    result.update({"corner": corner, "index": index, "gamma": gamma, "tuner": (shunt, series, end),
                   "check": tuner_admittance(shunt, series, end) - load, "y_in": y_in})
    return result


def residual(time, signal, t_end, periods):
    # rms left after the mean and six harmonics of f0, relative to the whole swing
    start = t_end - periods * PERIOD
    keep = (time >= start) & (time <= t_end)
    mean = average(time, signal, t_end, periods * PERIOD)
    model = np.full(keep.sum(), mean)
    for harmonic in range(1, 7):
        value = phasor(time, signal, F0, t_end, periods, harmonic)
        model += np.real(value * np.exp(2j * math.pi * harmonic * F0 * time[keep]))
    swing = np.std(signal[keep])
    return float(np.std(signal[keep] - model) / swing) if swing > 0 else 0.0


def judge_oscillation(time, signal, t_end, periods):
    spurious = residual(time, signal, t_end, periods)
    if spurious > SPURIOUS_LIMIT:
        raise LoadPullRunError(f"v(out) holds {spurious:.0%} outside the harmonics of 60 GHz "
                               f"at the step ending {t_end * 1e9:.2f} ns, so the stage oscillates")
    return spurious


def measure(plot, ends, options, vdd, emitters):
    time = plot.get("time")
    steps = []
    for t_end in ends:
        width = options.window * PERIOD
        judge_oscillation(time, plot.get("v(out)"), t_end, options.window)
        v_in = phasor(time, plot.get("v(port)"), F0, t_end, options.window)
        i_in = phasor(time, plot.get("i(vpin)"), F0, t_end, options.window)
        v_load = phasor(time, plot.get("v(load_t)"), F0, t_end, options.window)
        v_early = phasor(time, plot.get("v(load_t)"), F0, t_end - width, options.window)
        supply = -average(time, plot.get("i(vcc)"), t_end, width)
        base = average(time, plot.get("i(vbsense)"), t_end, width)
        pin = power(v_in, i_in)
        pout = abs(v_load) ** 2 / (2 * R0)
        pdc = vdd * (supply + base)
        steps.append({"pin": pin, "pout": pout, "pdc": pdc, "pae": pae(pout, pin, pdc),
                      "drift_db": 20 * math.log10(abs(v_load) / abs(v_early))})

    start = ends[-1] - options.window * PERIOD
    keep = (time >= start) & (time <= ends[-1])
    vout = plot.get("v(out)")[keep]
    vce = max(float(np.max(vout - plot.get(name)[keep])) for name in emitters)
    gains = [10 * math.log10(step["pout"] / step["pin"]) for step in steps]
    return {
        "pout_dbm": dbm(max(step["pout"] for step in steps)),
        "pae_pct": max(step["pae"] for step in steps),
        "vce_peak_v": vce,
        "compression_db": gains[0] - gains[-1],
        "drift_db": max(abs(step["drift_db"]) for step in steps),
    }


def impedance(admittance):
    z = 1 / admittance
    return f"{z.real:.1f} {'+' if z.imag >= 0 else '-'} j{abs(z.imag):.1f} ohm"


def gamma_text(gamma):
    return f"{gamma.real:+.2f}{gamma.imag:+.2f}j"


def choose(results, options):
    table = {}
    for result in results:
        table.setdefault(result["index"], {})[result["corner"]] = result
    fits = []
    for index, corners in table.items():
        if set(corners) != set(CORNERS):
            continue
        tt, hot, cold = corners["tt"], corners["slow_hot"], corners["fast_cold"]
        if (tt["pout_dbm"] >= options.psat_min and hot["pout_dbm"] >= options.psat_min
                and tt["pae_pct"] >= options.pae_min and hot["pae_pct"] >= options.pae_min
                and cold["vce_peak_v"] <= options.vce_max):
            fits.append((hot["pae_pct"], index, corners))
    fits.sort(key=lambda item: -item[0])
    return fits


def main(argv=None):
    words = sys.argv[1:] if argv is None else list(argv)
    options = arguments(words)
    fingers = options.fingers
    corners = [name.strip() for name in options.corners.split(",")]
    for corner in corners:
        if corner not in CORNERS:
            raise SystemExit(f"unknown corner {corner}")
    out = Path(options.out).resolve()
    workdir = out / f"fingers_{fingers}"
    workdir.mkdir(parents=True, exist_ok=True)
    png = Path(options.png or ROOT / "doc" / f"loadpull_{fingers}.png")
    record = Path(options.record or ROOT / "runs" / f"loadpull_{fingers}.txt")
    csv_path = out / f"fingers_{fingers}.csv"

    stage_path, netlist_kind, finger = stage_netlist(fingers, out)
    grid = gamma_grid(options.grid_step, options.radius)

    measured = corners if "tt" in corners else ["tt"] + corners
    with ThreadPoolExecutor(max_workers=min(options.jobs, 3)) as pool:
        small = dict(zip(measured, pool.map(
            lambda corner: small_signal(corner, fingers, stage_path, finger, workdir), measured)))
        jobs = [(corner, index, gamma, fingers, stage_path, finger, workdir, options, small["tt"]["y"])
                for corner in corners for index, gamma in enumerate(grid)]
        results = list(pool.map(point, jobs))

    # an oscillating load is a finding, a failed simulation is not
    failures = [result for result in results if "error" in result]
    broken = [result for result in failures if "oscillates" not in result["error"]]
    good = [result for result in results if "error" not in result]
    with open(csv_path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(loadpull.COLUMNS)
        for result in good:
            gamma = result["gamma"]
            writer.writerow([result["corner"], fingers, f"{gamma.real:.4f}", f"{gamma.imag:.4f}",
                             f"{result['pout_dbm']:.3f}", f"{result['pae_pct']:.2f}",
                             f"{result['vce_peak_v']:.4f}"])

    table = loadpull.load(csv_path, fingers)
    png.parent.mkdir(parents=True, exist_ok=True)
    loadpull.draw(table, png)

    fits = choose(good, options) if set(corners) == set(CORNERS) else []
    lines = write_record(words, options, fingers, corners, netlist_kind, grid, small, good, failures, fits,
                         csv_path, png)
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if broken:
        sys.exit(f"loadpull: {len(broken)} of {len(results)} points failed to simulate")


def write_record(words, options, fingers, corners, netlist_kind, grid, small, good, failures, fits,
                 csv_path, png):
    command = "python3 -m vband.loadpull_run " + " ".join(shlex.quote(word) for word in words)
    lines = [
        f"Load-pull of the output stage at {fingers} fingers, 60 GHz",
        "",
        f"command: {command}",
        "netlist kind: schematic",
        f"stage netlist: {netlist_kind}",
        f"corners: {', '.join(corners)} (Pout and PAE judged at tt and slow_hot, peak VCE at fast_cold)",
        f"grid: {len(grid)} loads on a square grid of pitch {options.grid_step} inside |Gamma| < {options.radius}, "
        f"referred to 50 ohm at the stage's OUT pin",
        f"drive: available power {options.drive} dBm, {options.hold} periods a step, "
        f"figures from the last {options.window} periods of each step",
        f"table: {csv_path.relative_to(ROOT) if csv_path.is_relative_to(ROOT) else csv_path}, "
        f"contours: {png.relative_to(ROOT) if png.is_relative_to(ROOT) else png}",
        "",
        "The bench tuners are ideal L and C and stand for test equipment. The load side is a shunt L "
        "from OUT to the supply node (which also feeds the collector), a series C, and a shunt C or L "
        "at the 50 ohm end where the load needs it, so harmonics see the network that match_out is "
        "expected to have. The input is matched conjugately to the stage's small-signal input at "
        "each load by the same kind of network, its shunt L feeding the bases from the bias reference.",
        "Both tuners are computed from the small-signal data at tt and kept at the other corners. "
        "A 50 ohm trap tuned to 30 GHz sits at the stage input, because the lossless tuners let the "
        "driven stage divide by two. It stands for the driver's output conductance, so stability at "
        "f0/2 is not shown here and is left to the amplifier's sp and drive benches. A point whose "
        "collector voltage holds more than 10% outside the harmonics of 60 GHz is counted as "
        "oscillating, listed as failed and left out of the table.",
        "The bias reference is one finger of the stage held at 1.2 mA by a servo, buffered to the "
        "base feed, so every finger runs at 1.2 mA at each corner. VCC comes through 0.5 nH and "
        "0.5 ohm with an ideal 10 pF bypass and a 6.8 ohm, 50 pF damper.",
        "Each step holds for a few hundred picoseconds only, so the 4.9 ns thermal tail is not "
        "settled. The drive bench of the whole amplifier judges that tail. The drift column below "
        "is the change of Pout between the last two windows of any step.",
        "PAE counts the base current at VCC because the bias followers draw it from there.",
        "",
        "Small signal at the operating point (output Y-parameters with the input shorted):",
        "",
        "| corner | Icc, mA | Ib, mA | VB, V | Zin (output shorted) | Cout, fF |",
        "|---|---|---|---|---|---|",
    ]
    for corner in small:
        data = small[corner]
        y = data["y"]
        lines.append(f"| {corner} | {data['icc'] * 1e3:.2f} | {data['ib'] * 1e3:.3f} | "
                     f"{data['vbias']:.3f} | {impedance(y[0, 0])} | {y[1, 1].imag / OMEGA * 1e15:.1f} |")
    lines += ["", "Best points:", "", "| corner | best Psat, dBm | at Gamma | best PAE, % | at Gamma | "
              "least peak VCE, V | at Gamma | least compression, dB | largest drift, dB |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        part = [result for result in good if result["corner"] == corner]
        if not part:
            lines.append(f"| {corner} | no points |")
            continue
        top_pout = max(part, key=lambda result: result["pout_dbm"])
        top_pae = max(part, key=lambda result: result["pae_pct"])
        low_vce = min(part, key=lambda result: result["vce_peak_v"])
        lines.append(
            f"| {corner} | {top_pout['pout_dbm']:.2f} | {gamma_text(top_pout['gamma'])} | "
            f"{top_pae['pae_pct']:.1f} | {gamma_text(top_pae['gamma'])} | {low_vce['vce_peak_v']:.3f} | "
            f"{gamma_text(low_vce['gamma'])} | {min(result['compression_db'] for result in part):.1f} | "
            f"{max(result['drift_db'] for result in part):.3f} |")
    worst_check = max((abs(result["check"]) for result in good), default=0.0)
    lines += ["", f"Largest tuner synthesis error: {worst_check * 1e3:.3g} mS."]

    lines += ["", f"Loads meeting Psat >= {options.psat_min} dBm and PAE >= {options.pae_min} % at tt "
              f"and slow_hot with peak VCE <= {options.vce_max} V at fast_cold:"]
    if fits:
        lines += ["", "| Gamma | Z, ohm | Psat tt | Psat slow_hot | PAE tt | PAE slow_hot | VCE fast_cold |",
                  "|---|---|---|---|---|---|---|"]
        for _, _, corners_ in fits:
            tt, hot, cold = corners_["tt"], corners_["slow_hot"], corners_["fast_cold"]
            z = R0 * (1 + tt["gamma"]) / (1 - tt["gamma"])
            lines.append(f"| {gamma_text(tt['gamma'])} | {z.real:.1f} {'+' if z.imag >= 0 else '-'} "
                         f"j{abs(z.imag):.1f} | {tt['pout_dbm']:.2f} | {hot['pout_dbm']:.2f} | "
                         f"{tt['pae_pct']:.1f} | {hot['pae_pct']:.1f} | {cold['vce_peak_v']:.3f} |")
        _, _, corners_ = fits[0]
        gamma = corners_["tt"]["gamma"]
        z = R0 * (1 + gamma) / (1 - gamma)
        lines += ["", f"Chosen load (best PAE at slow_hot among those): Gamma {gamma_text(gamma)}, "
                  f"Z = {z.real:.1f} {'+' if z.imag >= 0 else '-'} j{abs(z.imag):.1f} ohm, "
                  f"Zin there at tt {impedance(corners_['tt']['y_in'])}."]
    else:
        lines += ["", "None, so no load is chosen at this finger count."]

    if failures:
        lines += ["", f"Points left out ({len(failures)}), oscillating unless the line says otherwise:"]
        lines += [f"- {failure['corner']} Gamma {gamma_text(failure['gamma'])}: {failure['error']}"
                  for failure in failures]
    return lines


if __name__ == "__main__":
    main()
