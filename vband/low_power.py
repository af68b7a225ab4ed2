"""make low-power: the amplifier at half its reference current, at every corner of the specification.

Runs the sp, quiescent and 60 GHz drive benches through signoff sim with --at iref at half the decks'
nominal 0.5 mA, and writes one record with the command of each run, the netlists signoff reports, and the
figures the datasheet states for the mode: S21, S11, S22, mu, quiescent power, Psat and peak PAE. The
specification's rows hold at the nominal reference only; none is judged here.
"""
import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/vband_pa.toml"
LIMITS = "signoff/vband_pa.limits.toml"
IREF = "0.25m"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) *= *([-+0-9.eE]+)(\s.*)?$")
# one run a bench: the emitter returns at their estimate and the drive at 60 GHz, where rows of the
# configuration would add other values of kreturn and fdrive
RUNS = (("sp", ("sp",), ("--at", "kreturn=1")), ("quiescent", ("quiescent",), ()),
        ("drive", ("drive",), ("--at", "fdrive=60g")))
SHOWN = (("sp", "s21_min_db", "S21 least, 55 to 65 GHz (dB)"),
         ("sp", "s21_60g_db", "S21 at 60 GHz (dB)"),
         ("sp", "s11_max_db", "S11 greatest in band (dB)"),
         ("sp", "s22_max_db", "S22 greatest in band (dB)"),
         ("sp", "mu_min", "mu least, 0.1 to 120 GHz"),
         ("sp", "mu_active_min", "mu least where S21 >= 0 dB"),
         ("quiescent", "pdc_mw", "quiescent power, IREF at the 3.3 V rail (mW)"),
         ("quiescent", "isupply_ma", "quiescent supply current (mA)"),
         ("drive", "gain_ss_db", "gain at the first drive step, 60 GHz (dB)"),
         ("drive", "psat_dbm", "Psat at 60 GHz (dBm)"),
         ("drive", "pae_peak_pct", "peak PAE at 60 GHz (%)"),
         ("drive", "vce_peak_v", "peak VCE of any HBT through the sweep (V)"))


class LowPowerError(Exception):
    pass


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        names = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not names:
        raise LowPowerError(f"{path}: no corners")
    return names


def figures(folder):
    found = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    found[match.group(1)] = float(match.group(2))
    return found


def simulate(corner, label, benches, extra, out):
    folder = out / f"{corner}_{label}"
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0", "-j", "1",
               "--at", f"iref={IREF}", *extra, "--out", str(folder)]
    log = Path(f"{folder}.log")
    with open(log, "w") as handle:
        code = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    kind = re.search(r"^Not a sign-off\. (.*); runs in ", text, re.MULTILINE)
    # signoff sim exits 1 where a row misses, as the specification's rows at nominal do at half the
    # reference; a run that gave no value is a failure
    broken = [line for line in text.splitlines() if "gave no value" in line or "exited with" in line]
    if code not in (0, 1) or kind is None or broken:
        raise LowPowerError(f"{' '.join(command)} failed with exit {code}: "
                            f"{(broken or text.strip().splitlines())[-1:]}")
    values = {}
    for bench in benches:
        runs = sorted((folder / "spec" / bench).glob("*/"))
        if len(runs) != 1:
            raise LowPowerError(f"{folder}: {len(runs)} run folders of {bench}, one expected")
        values[bench] = figures(runs[0])
    return " ".join(command), kind.group(1), values


def main():
    parser = argparse.ArgumentParser(description="the amplifier at half its reference current")
    parser.add_argument("--out", type=Path, default=Path("build/low_power"))
    parser.add_argument("--record", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()
    try:
        names = corners()
        arguments.out.mkdir(parents=True, exist_ok=True)
        jobs = [(corner, label, benches, extra) for corner in names for label, benches, extra in RUNS]
        # the long drive sweeps first
        jobs.sort(key=lambda job: job[1] != "drive")
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {job[:2]: pool.submit(simulate, *job, arguments.out) for job in jobs}
            results = {key: future.result() for key, future in futures.items()}
    except (LowPowerError, OSError) as error:
        sys.exit(f"low-power: {error}")

    table = {}
    missing = []
    for corner in names:
        for bench, name, _ in SHOWN:
            value = results[(corner, bench)][2][bench].get(name)
            if value is None:
                missing.append(f"{bench}.{name} at {corner}")
            table[(corner, name)] = value
    lines = ["Low-power mode: IREF at 0.25 mA, half of nominal, at every corner of the specification",
             "Generated by make low-power (python3 -m vband.low_power); no row of the specification is judged here",
             "", "Runs (command | netlist kind as signoff reports it):"]
    for corner in names:
        for label, _, _ in RUNS:
            command, kind, _ = results[(corner, label)]
            lines.append(f"  {command} | {kind}")
    lines += ["", "| figure | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for bench, name, words in SHOWN:
        cells = [f"{table[(corner, name)]:.4g}" if table[(corner, name)] is not None else "not printed"
                 for corner in names]
        lines.append(f"| {words} [{bench}.{name}] | " + " | ".join(cells) + " |")
    if missing:
        lines += ["", "Not printed by its bench: " + ", ".join(missing)]
    arguments.record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if missing:
        sys.exit("low-power: figures missing: " + ", ".join(missing))


if __name__ == "__main__":
    main()
