import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

POUT_AIM_DB = 0.05
PAE_AIM_POINTS = 0.2
SAME_LEVEL_DB = 0.01
FIGURES = ("psat_dbm", "pae_peak_pct")


class HoldError(Exception):
    pass


@dataclass
class Sweep:
    command: str
    exit_code: int
    kind: str
    folder: Path
    levels_dbm: list
    pout_dbm: list
    figures: dict


def read_points(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise HoldError(f"{path}: {error.strerror}") from None
    if not rows:
        raise HoldError(f"{path}: no drive steps")
    try:
        levels = [float(row["pavs_dbm"]) for row in rows]
        pout = [float(row["pout_dbm"]) for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise HoldError(f"{path}: unreadable step ({error})") from None
    if not all(math.isfinite(value) for value in levels + pout):
        raise HoldError(f"{path}: a step holds NaN or infinity")
    if any(after <= before for before, after in zip(levels, levels[1:])):
        raise HoldError(f"{path}: the available power does not rise from step to step")
    return levels, pout


def read_figures(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise HoldError(f"{path}: {error.strerror}") from None
    figures = {}
    for name, value in re.findall(r"^([a-z][a-z0-9_]*) = (\S+)$", text, re.MULTILINE):
        try:
            figures[name] = float(value)
        except ValueError:
            raise HoldError(f"{path}: {name} = {value} is not a number") from None
    missing = [name for name in FIGURES if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise HoldError(f"{path}: no {', '.join(missing)}")
    return figures


def read_log(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise HoldError(f"{path}: {error.strerror}") from None
    kind = re.search(r"^Not a sign-off\. (.*); runs in ", text, re.MULTILINE)
    code = re.search(r"^exit (\d+)\s*\Z", text, re.MULTILINE)
    if not kind:
        raise HoldError(f"{path}: signoff reported no netlist kind")
    if not code:
        raise HoldError(f"{path}: no exit status at its end")
    return kind.group(1), int(code.group(1))


def cell_kinds(folder):
    # signoff writes each cell's netlist there, named CELL.schematic.spice where it simulates the schematic
    names = sorted(path.name for path in Path(folder).glob("*.spice"))
    schematic = [name.removesuffix(".schematic.spice") for name in names if name.endswith(".schematic.spice")]
    extracted = [name.removesuffix(".spice") for name in names if not name.endswith(".schematic.spice")]
    if not names:
        raise HoldError(f"{folder}: no cell netlists")
    if not extracted:
        return "schematic of " + " and ".join(schematic)
    words = "extracted " + " and ".join(extracted)
    return words + (", with " + " and ".join(schematic) + " from the schematic" if schematic else "")


def read_sweep(command, out):
    out = Path(out)
    kind, exit_code = read_log(out.with_name(out.name + ".log"))
    runs = sorted(path for path in (out / "spec" / "drive").glob("tt*") if path.is_dir())
    if len(runs) != 1:
        raise HoldError(f"{out}: {len(runs)} tt drive runs, one expected")
    kind = f"{cell_kinds(out / 'netlists')} (signoff: \"{kind}\")"
    levels, pout = read_points(runs[0] / "drive_points.csv")
    return Sweep(command, exit_code, kind, runs[0], levels, pout, read_figures(runs[0] / "post.log"))


def pout_at(levels, pout, level):
    # the staircase is chosen inside each run, so a level the other run did not take is read off its
    # own curve, linear in dB between the two nearest steps
    for known, value in zip(levels, pout):
        if abs(known - level) <= SAME_LEVEL_DB:
            return value
    for (low, low_value), (high, high_value) in zip(zip(levels, pout), zip(levels[1:], pout[1:])):
        if low < level < high:
            return low_value + (level - low) / (high - low) * (high_value - low_value)
    return None


def compare(normal, long):
    steps = []
    for number, (level, value) in enumerate(zip(normal.levels_dbm, normal.pout_dbm), 1):
        other = pout_at(long.levels_dbm, long.pout_dbm, level)
        steps.append((number, level, value, other, None if other is None else other - value))
    figures = [(name, normal.figures[name], long.figures[name], long.figures[name] - normal.figures[name])
               for name in FIGURES]
    return steps, figures


def misses(steps, figures):
    found = []
    for number, level, _, _, difference in steps:
        if difference is None:
            found.append(f"step {number} ({level:.2f} dBm) lies outside the long sweep")
        elif abs(difference) > POUT_AIM_DB:
            found.append(f"step {number} Pout moved {difference:+.3f} dB")
    aims = {"psat_dbm": (POUT_AIM_DB, "dB"), "pae_peak_pct": (PAE_AIM_POINTS, "points")}
    for name, _, _, difference in figures:
        aim, unit = aims[name]
        if abs(difference) > aim:
            found.append(f"{name} moved {difference:+.3f} {unit}")
    return found


def record(normal, long, hold_words):
    steps, figures = compare(normal, long)
    lines = [
        "Drive sweep at tt with the deck's hold and with five times it, from make long-hold",
        "",
        f"normal hold: {normal.command} (exit {normal.exit_code})",
        f"long hold: {long.command} (exit {long.exit_code})",
        "corner: tt, 60 GHz",
        f"netlist kind: {normal.kind}" if normal.kind == long.kind
        else f"netlist kind: {normal.kind} (normal), {long.kind} (long)",
        f"hold: {hold_words}",
        "",
        "Pout at each step of the normal sweep; the long sweep chose its own levels, and a level it did not",
        "take is read off its Pout curve, linear in dB between its two nearest steps.",
        "",
        "| step | available, dBm | Pout normal, dBm | Pout long, dBm | difference, dB |",
        "|---|---|---|---|---|",
    ]
    for number, level, value, other, difference in steps:
        if other is None:
            lines.append(f"| {number} | {level:.2f} | {value:.3f} | not reached | |")
        else:
            lines.append(f"| {number} | {level:.2f} | {value:.3f} | {other:.3f} | {difference:+.3f} |")
    lines += [
        "",
        f"Long sweep's own levels, dBm: {', '.join(f'{level:.2f}' for level in long.levels_dbm)}",
        "",
        "Psat and peak PAE are each sweep's own figures, at the levels that sweep chose.",
        "",
        "| figure | normal | long | difference | aim |",
        "|---|---|---|---|---|",
    ]
    for name, value, other, difference in figures:
        aim = f"{POUT_AIM_DB:g} dB" if name == "psat_dbm" else f"{PAE_AIM_POINTS:g} points"
        lines.append(f"| {name} | {value:.3f} | {other:.3f} | {difference:+.3f} | {aim} |")
    missed = misses(steps, figures)
    largest = max((abs(step[4]) for step in steps if step[4] is not None), default=float("nan"))
    lines += ["", f"largest Pout difference over the steps: {largest:.3f} dB"]
    if "cpu_s" in normal.figures and "cpu_s" in long.figures:
        lines.append(f"CPU time of the sweep: {normal.figures['cpu_s']:.0f} s normal, {long.figures['cpu_s']:.0f} s long")
    if missed:
        lines.append("verdict: the aim of 0.05 dB and 0.2 points is missed: " + "; ".join(missed))
    else:
        lines.append("verdict: within the aim of 0.05 dB on Pout and Psat and 0.2 points on peak PAE")
    return "\n".join(lines) + "\n", missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vband.long_hold")
    parser.add_argument("--record", required=True)
    parser.add_argument("--normal", nargs=2, metavar=("COMMAND", "OUT"), required=True)
    parser.add_argument("--long", nargs=2, metavar=("COMMAND", "OUT"), required=True)
    args = parser.parse_args(argv)
    try:
        normal = read_sweep(*args.normal)
        long = read_sweep(*args.long)
    except HoldError as error:
        sys.exit(f"long_hold: {error}")
    words = re.findall(r"--at (hold|holdmax)=(\S+)", args.long[0])
    hold_words = (", ".join(f"{name} {value}" for name, value in words) + " in the long sweep, five times the deck's own") \
        if words else "as in the deck"
    text, missed = record(normal, long, hold_words)
    Path(args.record).write_text(text)
    sys.stdout.write(text)
    if missed:
        sys.exit(1)


if __name__ == "__main__":
    main()
