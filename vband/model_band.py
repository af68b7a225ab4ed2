import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from vband import model
from vband.compare import abs_error_db
from vband.model import ModelError

CONFIG = "signoff/vband_pa.toml"
CORNER = "tt"
EDGES_GHZ = (55, 65)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) *= *([-+0-9.eE]+)\s*$")


def signoff_sim(bench, out, extra=()):
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", "0", *extra, "--out", str(out)]
    log = Path(f"{out}.log")
    with open(log, "w") as handle:
        code = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    kind = re.search(r"^Not a sign-off\. (.*); runs in ", text, re.MULTILINE)
    if code != 0 or kind is None:
        raise ModelError(f"{' '.join(command)} failed with exit {code}: {text.strip().splitlines()[-1:]}")
    return " ".join(command), kind.group(1)


def figures(path):
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise ModelError(f"{path}: no figures")
    return found


def s21(folder, frequency):
    corner = model.Corner(CORNER, float(header_vdd(folder / "header.spice")), folder / "header.spice",
                          folder / "cells.spice", folder)
    name = f"band_{frequency / 1e9:g}g"
    model.simulate(folder / name, "model_ac", model.fill(model.BENCHES / "model_ac.sp",
                                                          {"vdd": corner.vdd, "fdrive": frequency},
                                                          corner.header, corner.netlist))
    return model.small_signal(folder / name / "model_ac.raw").s21


def header_vdd(path):
    match = re.search(r"^\.param vdd=([-+0-9.eE]+)", Path(path).read_text(), re.MULTILINE)
    if not match:
        raise ModelError(f"{path}: no .param vdd")
    return match.group(1)


def filtered(sweep_folder, filter_db, filter_deg, name):
    deck = sweep_folder / "model_sweep.sp"
    text = model.fill(deck, {"filter_db": filter_db, "filter_deg": filter_deg})
    model.simulate(sweep_folder / name, "model_sweep", text)
    values = model.read_sweep(sweep_folder / name / "model_sweep.raw")
    return model.sweep_figures(model.model_rows(values))


def main():
    parser = argparse.ArgumentParser(description="envelope model against the transistors at the band edges")
    parser.add_argument("--out", type=Path, default=Path("build/sim_model_band"))
    parser.add_argument("--record", type=Path, required=True)
    arguments = parser.parse_args()
    out = arguments.out
    try:
        out.mkdir(parents=True, exist_ok=True)
        model_command, model_kind = signoff_sim("model", out / "model")
        run = out / "model" / "spec" / "model" / CORNER
        at_60 = figures(run / "command.log")
        drive_command, drive_kind = signoff_sim("drive", out / "drive",
                                                ["-j", "2", "--at", "fdrive=" + ",".join(f"{f}g" for f in EDGES_GHZ)])
        reference = s21(run, 60e9)
        lines = ["Envelope model against the transistors at the band edges", "",
                 f"model: {model_command} ({model_kind}); the model fitted at 60 GHz, "
                 "swept through a linear filter of S21 at the frequency over S21 at 60 GHz, "
                 "S21 from benches/model_ac.sp on the same netlists",
                 f"transistors: {drive_command} ({drive_kind})",
                 f"corner: {CORNER}", "",
                 f"at 60 GHz: model gain {at_60['gain_ss_db']:.2f} dB, psat {at_60['psat_dbm']:.2f} dBm, "
                 f"pae {at_60['pae_peak_pct']:.2f} %", "",
                 "| frequency | transistors gain, psat, pae | model, filter before it: gain, psat, pae | "
                 "gain error | psat error | model, filter after it: psat error |",
                 "|---|---|---|---|---|---|"]
        for edge in EDGES_GHZ:
            transistors = figures(out / "drive" / "spec" / "drive" / f"{CORNER}_fdrive_{edge}g" / "post.log")
            ratio = s21(run, edge * 1e9) / reference
            filter_db = 20 * math.log10(abs(ratio))
            filter_deg = math.degrees(math.atan2(ratio.imag, ratio.real))
            before = filtered(run / "sweep", filter_db, filter_deg, f"filter_{edge}g")
            # a filter after a memoryless model moves its saturated power with its gain
            after_psat = at_60["psat_dbm"] + filter_db
            lines.append(
                f"| {edge} GHz (filter {filter_db:+.2f} dB, {filter_deg:+.1f} deg) | "
                f"{transistors['gain_ss_db']:.2f} dB, {transistors['psat_dbm']:.2f} dBm, "
                f"{transistors['pae_peak_pct']:.2f} % | {before['gain_ss_db']:.2f} dB, {before['psat_dbm']:.2f} dBm, "
                f"{before['pae_peak_pct']:.2f} % | "
                f"{abs_error_db(before['gain_ss_db'], transistors['gain_ss_db']):.2f} dB | "
                f"{abs_error_db(before['psat_dbm'], transistors['psat_dbm']):.2f} dB | "
                f"{abs_error_db(after_psat, transistors['psat_dbm']):.2f} dB |")
    except (ModelError, OSError, ValueError, KeyError) as error:
        sys.exit(f"model_band: {error}")
    arguments.record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
