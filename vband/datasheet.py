import argparse
import re
import shlex
import sys
from pathlib import Path

from vband import plots
from vband.records import (RecordError, _text, judge, limit_text, markdown_tables, netlist_kind,
                           pending_reason, read_config, read_corner_records, read_figures,
                           read_pending, read_report, read_values, reported_kind, split_where)

TOP = "vband_pa"
TABLES = "datasheet_tables.rst"
GENERATOR = "python3 -m vband.datasheet"

DRIVE_FIGURES = [
    ("gain_ss_db", "transducer gain, first step", "dB"),
    ("psat_dbm", "saturated output power", "dBm"),
    ("p1db_out_dbm", "output power at 1 dB compression", "dBm"),
    ("pae_peak_pct", "peak PAE", "%"),
    ("vce_pre_peak_v", "peak VCE, pre-driver", "V"),
    ("vce_drv_peak_v", "peak VCE, driver", "V"),
    ("vce_out_peak_v", "peak VCE, output stage", "V"),
    ("ie_peak_max_ma", "largest peak emitter current of a finger", "mA"),
    ("iq_out_ma", "output stage quiescent current", "mA"),
    ("rcollector_ohm", "load at the output collector through match_out", "ohm"),
    ("match_out_loss_db", "match_out loss", "dB"),
    ("pin_out_sat_dbm", "power into the output stage at Psat", "dBm"),
    ("compression_end_db", "compression at the last step", "dB"),
    ("cpu_s", "CPU time of the sweep", "s"),
]

# bench, log, figure, words, unit
BENCH_FIGURES = [
    ("sp", "post.log", "s21_60g_db", "S21 at 60 GHz", "dB"),
    ("sp", "post.log", "f_s21_min_ghz", "frequency of the least S21 in the band", "GHz"),
    ("sp", "post.log", "f_mu_min_ghz", "frequency of the least mu", "GHz"),
    ("quiescent", "run.log", "isupply_ma", "quiescent supply current", "mA"),
    ("quiescent", "run.log", "vref_v", "IREF node voltage", "V"),
    ("bias", "run.log", "i_pre_ma", "pre-driver current a finger", "mA"),
    ("bias", "run.log", "i_drv_ma", "driver current a finger", "mA"),
    ("bias", "run.log", "i_out_ma", "output stage current a finger", "mA"),
    ("bias", "run.log", "v_2vbe_v", "2 VBE node voltage", "V"),
    ("bias", "run.log", "vbc_f1", "follower base-collector voltage", "V"),
    ("bias", "run.log", "beta_f1", "follower current gain", ""),
    ("bias", "run.log", "i_vcc_bias_ma", "bias cell supply current", "mA"),
    ("bias_loop", "run.log", "f_unity_ghz", "bias loop unity-gain frequency", "GHz"),
    ("coldend", "run.log", "zvcc_peak_ohm", "VCC node impedance, peak", "ohm"),
    ("coldend", "run.log", "f_vcc_peak_hz", "frequency of the VCC peak", "Hz"),
]
# the modes' own configuration and the figures of its testbenches beside its rows
MODES = "vband_pa_modes"
MODE_FIGURES = [
    ("shutdown", "post.log", "i_on_ma", "supply current before IREF falls", "mA"),
    ("shutdown", "post.log", "t_collapse_us", "supply current under 1 uA for good, after IREF falls", "us"),
    ("shutdown", "post.log", "v_iref_off_mv", "2 VBE node 5 us after IREF falls", "mV"),
    ("enable", "post.log", "t_on_pre_ns", "pre-driver current within 2 %, after IREF on", "ns"),
    ("enable", "post.log", "t_on_drv_ns", "driver current within 2 %, after IREF on", "ns"),
    ("enable", "post.log", "t_on_out_ns", "output stage current within 2 %, after IREF on", "ns"),
    ("enable", "post.log", "overshoot_pre_pct", "pre-driver current overshoot, IREF on", "%"),
    ("enable", "post.log", "overshoot_drv_pct", "driver current overshoot, IREF on", "%"),
    ("enable", "post.log", "overshoot_out_pct", "output stage current overshoot, IREF on", "%"),
    ("enable", "post.log", "supply_overshoot_pct", "supply current overshoot, IREF on", "%"),
    ("enable", "post.log", "t_off_pre_ns", "pre-driver current under 3 %, after IREF off", "ns"),
    ("enable", "post.log", "t_off_drv_ns", "driver current under 3 %, after IREF off", "ns"),
    ("enable", "post.log", "t_off_out_ns", "output stage current under 3 %, after IREF off", "ns"),
]
# the dual die's configuration and its testbenches' figures; dual_sat runs only at its rows' own drive
DUAL = "vband_pa_dual"
DUAL_FIGURES = [
    ("dual_sp", "post.log", "f_xtalk_max_ghz", "frequency of the greatest crosstalk, A to B", "GHz"),
    ("dual_sp", "post.log", "xtalk_ba_max_db", "crosstalk from B to A, greatest over 55 to 65 GHz", "dB"),
    ("dual_sp", "post.log", "s21_60g_db_a", "S21 of channel A at 60 GHz inside the die", "dB"),
    ("dual_sp", "post.log", "iout_a_ma", "output stage current of channel A", "mA"),
    ("dual_kick", "post.log", "decay_c3_a", "ringing decay at A's output collector", ""),
    ("dual_kick", "post.log", "decay_c2_a", "ringing decay at A's driver collector", ""),
    ("dual_sat", "post.log", "pout_a_dbm", "Pout of A at its saturation drive, B on", "dBm"),
    ("dual_sat", "post.log", "pout_b_dbm", "power at B's output, A driven, B on", "dBm"),
    ("dual_sat", "post.log", "xtalk_phase_deg", "angle of the coupling phasor, B on", "deg"),
    ("dual_sat", "post.log", "phase_b_worst_deg", "B's drive phase on A's where B's Pout falls most", "deg"),
    ("dual_sat", "post.log", "pout_a_drift_db", "Pout of A over the last window against the one before", "dB"),
    ("dual_sat", "post.log", "isup_a_ma", "supply current of A at saturation", "mA"),
    ("dual_sat", "post.log", "isup_b_ma", "supply current of B, undriven", "mA"),
    ("dual_sat", "post.log", "vdie_a_v", "die supply of A at saturation", "V"),
    ("dual_sat", "post.log", "ilead_a_ma", "ground-lead current of A", "mA"),
    ("dual_sat", "post.log", "istrap_ma", "strap current from A to B", "mA"),
]
DUAL_RECORDS = ("dual_spacing", "dual_both")
# figures at typical for the summary, from a row (values.csv) or a testbench log
TYPICAL = "tt"
SUMMARY = [
    ("row", "s21", "S21, least over 55 to 65 GHz", "dB"),
    ("sp", "s21_60g_db", "S21 at 60 GHz", "dB"),
    ("row", "s11", "S11, greatest over 55 to 65 GHz", "dB"),
    ("row", "s22", "S22, greatest over 55 to 65 GHz", "dB"),
    ("row", "function", "transducer gain at 60 GHz, small drive", "dB"),
    ("row", "psat", "saturated output power at 60 GHz", "dBm"),
    ("drive", "p1db_out_dbm", "output power at 1 dB compression, 60 GHz", "dBm"),
    ("row", "pae", "peak PAE at 60 GHz", "%"),
    ("row", "pdc", "quiescent DC power", "mW"),
]
ENVELOPE_FILES = ("model_sweep.csv", "transistor_sweep.csv", "sections.csv")
SWEEP_COLUMNS = ("pin_dbm", "pout_dbm", "gain_db", "phase_deg")
DRIVE_COLUMNS = ("pavs_dbm", "pout_dbm", "gain_db", "pae_pct")
ROW_HEADER = ["Row", "Corner", "Limit", "Figure", "Met", "Netlist", "Run"]
ROW_WIDTHS = [34, 14, 12, 8, 10, 12, 10]


def fmt(value):
    return f"{value:.4g}"


def escape(text):
    text = text.replace("\\", "\\\\")
    for character in "*`|":
        text = text.replace(character, "\\" + character)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def literal(text):
    return f"``{text}``"


def display(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def heading(text, mark="~"):
    return [text, mark * len(text), ""]


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + rows:
        if len(cells) != len(header):
            raise RecordError(f"table row {cells} does not fit header {header}")
        for index, cell in enumerate(cells):
            lead = "   * -" if index == 0 else "     -"
            lines.append(f"{lead} {cell}" if cell else lead)
    return lines + [""]


def folder_corner(name, corners):
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner:
            return corner, ""
        if name.startswith(corner + "_"):
            rest = name[len(corner) + 1:]
            match = re.fullmatch(r"([a-z]+)_(.+)", rest)
            return corner, f"{match.group(1)}={match.group(2)}" if match else rest.replace("_", " ")
    return None, ""


def bench_corners(config, bench):
    every = [corner["name"] for corner in config["corner"]]
    held = set()
    for spec in config["spec"]:
        if spec["figure"].partition(".")[0] == bench and "samples" not in spec:
            held.update(spec.get("corners", every))
    return [corner for corner in every if corner in held]


def bench_figures(config, spec_dir, table):
    # each log that a table of (bench, log, figure, words, unit) reads, at the corners where a row holds it
    found = {}
    for bench, log, _, _, _ in table:
        for corner in bench_corners(config, bench):
            key = (bench, corner, log)
            if key not in found:
                found[key] = read_figures(spec_dir / bench / corner / log)
    return found


def saturated_figures(folder, corners):
    # the dual_sat runs with channel B on, one a corner at that corner's saturation drive
    found = {}
    for run in sorted(folder.iterdir()) if folder.is_dir() else []:
        corner, _ = folder_corner(run.name, corners)
        if corner is None or "iref_b" in run.name or "sample" in run.name:
            continue
        key = ("dual_sat", corner, "post.log")
        if key in found:
            raise RecordError(f"{folder}: two runs with channel B on at {corner}")
        found[key] = read_figures(run / "post.log")
    if not found:
        raise RecordError(f"{folder}: no run with channel B on")
    return found


def read_loadpull(path):
    text = _text(path)
    kind = re.search(r"^Netlist kind: (\w+)\.", text, re.MULTILINE)
    command = re.search(r"made by `([^`]+)`", text)
    tables = markdown_tables(text)
    if not (kind and command and tables):
        raise RecordError(f"{path}: no netlist kind, command or table")
    return {"kind": kind.group(1), "command": command.group(1), "table": tables[0]}


def read_target_record(path):
    # a record of a make target that CI never runs: its title, the line naming its generator, one table
    text = _text(path)
    command = re.search(r"^Generated by (make [a-z-]+)", text, re.MULTILINE)
    tables = markdown_tables(text)
    if not (command and tables):
        raise RecordError(f"{path}: no generator line or table")
    return {"title": text.splitlines()[0], "command": command.group(1), "table": tables[0]}


class Inputs:
    def __init__(self, build, runs, signoff):
        self.build = Path(build)
        self.runs = Path(runs)
        self.signoff = Path(signoff)

        names = sorted(path.stem for path in self.signoff.glob("*.toml")
                       if not path.name.endswith(".limits.toml"))
        if TOP not in names:
            raise RecordError(f"{self.signoff / TOP}.toml not found")
        self.names = [TOP] + [name for name in names if name != TOP]
        self.configs = {name: read_config(self.signoff / f"{name}.toml") for name in self.names}
        self.values = {name: read_values(self.build / name / "spec" / "values.csv") for name in self.names}
        self.reports = {name: read_report(self.build / name / "report.json") for name in self.names}
        self.pending = read_pending(self.signoff / "pending")

        self.corner_record = self.runs / "corners.txt"
        self.crossing_record = self.runs / "crossings.txt"
        self.corner_runs = read_corner_records(self.corner_record)
        self.crossing_runs = read_corner_records(self.crossing_record)
        self.crossing_configs = {}
        for run in self.crossing_runs:
            if run.config not in self.crossing_configs:
                self.crossing_configs[run.config] = read_config(run.config)
        self.loadpull_record = self.runs / "loadpull_choice.txt"
        self.loadpull = read_loadpull(self.loadpull_record)
        if MODES not in self.names:
            raise RecordError(f"{self.signoff / MODES}.toml not found")
        self.mode_figures = bench_figures(self.configs[MODES], self.build / MODES / "spec", MODE_FIGURES)
        self.mode_records = {name: self.runs / f"{name}.txt" for name in ("low_power", "rf_enable")}
        self.modes = {name: read_target_record(path) for name, path in self.mode_records.items()}
        if DUAL not in self.names:
            raise RecordError(f"{self.signoff / DUAL}.toml not found")
        dual_spec = self.build / DUAL / "spec"
        corners = [corner["name"] for corner in self.configs[DUAL]["corner"]]
        self.dual_figures = bench_figures(self.configs[DUAL], dual_spec,
                                          [entry for entry in DUAL_FIGURES if entry[0] != "dual_sat"])
        self.dual_figures.update(saturated_figures(dual_spec / "dual_sat", corners))
        self.dual_records = {name: self.runs / f"{name}.txt" for name in DUAL_RECORDS}
        self.duals = {name: read_target_record(path) for name, path in self.dual_records.items()}

        top = self.configs[TOP]
        self.corners = [corner["name"] for corner in top["corner"]]
        spec_dir = self.build / TOP / "spec"
        self.networks = {corner: plots.read_touchstone(spec_dir / "sp" / corner / "vband_pa.s2p")
                         for corner in self.corners}
        self.drive_sweeps = {corner: plots.read_table(spec_dir / "drive" / corner / "drive_points.csv",
                                                      DRIVE_COLUMNS)
                             for corner in self.corners}
        self.drive_figures = {}
        drive_dir = spec_dir / "drive"
        for folder in sorted(drive_dir.iterdir()) if drive_dir.is_dir() else []:
            corner, detail = folder_corner(folder.name, self.corners)
            if corner is not None and "sample" not in detail:
                self.drive_figures[(corner, detail)] = read_figures(folder / "post.log")
        for corner in self.corners:
            if (corner, "") not in self.drive_figures:
                raise RecordError(f"{drive_dir / corner / 'post.log'}: no such run")
            if self.drive_figures[(corner, "")].get("f_drive_ghz") != 60:
                raise RecordError(f"{drive_dir / corner / 'post.log'}: f_drive_ghz is not 60")
        self.bench_figures = bench_figures(top, spec_dir, BENCH_FIGURES)

        # the envelope model meets the transistors at typical only
        model_dir = spec_dir / "model" / "tt"
        missing = [name for name in ENVELOPE_FILES if not (model_dir / name).is_file()]
        if missing:
            raise RecordError(f"{model_dir}: no {', '.join(missing)}; the AM-AM and AM-PM plots need the "
                              "model testbench's run at tt")
        self.model_sweep = plots.read_table(model_dir / "model_sweep.csv", SWEEP_COLUMNS)
        self.transistor_sweep = plots.read_table(model_dir / "transistor_sweep.csv", SWEEP_COLUMNS)
        plots.read_table(model_dir / "sections.csv", ())


class Sheet:
    def __init__(self, inputs):
        self.inputs = inputs
        self.runs = {}
        self.kinds = {}
        self.core = netlist_kind(inputs.configs[TOP], "schematic")

    def ci(self, name):
        label = f"CI {name}"
        self.runs.setdefault(label, (f"signoff run signoff/{name}.toml", ".ci/run",
                                     display(self.inputs.build / name)))
        return label

    def made(self, run, record):
        label = f"{Path(record).stem} {run.line}"
        self.runs.setdefault(label, (run.command, "make corners", f"{display(record)}, line {run.line}"))
        return label

    def kind(self, description):
        if description == self.core:
            label = "extracted core"
        elif description == f"envelope model against {self.core}":
            label = "model against extracted core"
        else:
            label = description
        self.kinds.setdefault(label, description)
        return label

    def figure_kind(self, spec, config, word):
        bench, _, figure = spec["figure"].partition(".")
        if bench == "model":
            if "error" in figure:
                return self.kind(f"envelope model against {netlist_kind(config, word)}")
            return self.kind("envelope model")
        return self.kind(netlist_kind(config, word))

    def corners_fallback(self, row_name, corner):
        for run in self.inputs.corner_runs:
            if Path(run.config).stem != TOP:
                continue
            for row in run.rows:
                if row.name == row_name and row.value is not None and split_where(row.where)[0] == corner:
                    return row, run
        return None

    def spec_rows(self, name, specs, fallback=False):
        inputs = self.inputs
        config = inputs.configs[name]
        every = [corner["name"] for corner in config["corner"]]
        rows = []
        for spec in specs:
            pending = pending_reason(inputs.pending, config["name"], "spec", spec["name"])
            limit = escape(limit_text(spec.get("min"), spec.get("max"), spec.get("unit", "")))
            label = escape(f"{spec['name']}: {spec.get('about', '')}")
            for corner in spec.get("corners", every):
                found = [value for value in inputs.values[name]
                         if value.row == spec["name"] and value.corner == corner]
                for value in found:
                    rows.append([label, escape(value.where), limit, fmt(value.value),
                                 status(spec, value.value, pending),
                                 self.figure_kind(spec, config, value.netlist), self.ci(name)])
                    label = ""
                if found:
                    continue
                recorded = self.corners_fallback(spec["name"], corner) if fallback else None
                if recorded:
                    row, run = recorded
                    rows.append([label, escape(row.where), limit, fmt(row.value), status(spec, row.value, pending),
                                 self.kind(reported_kind(config, run.kind)), self.made(run, inputs.corner_record)])
                else:
                    rows.append([label, escape(corner), limit, "", "not measured" + (", pending" if pending else ""),
                                 "", self.ci(name)])
                label = ""
        return rows

    def mismatch_rows(self, name, specs):
        inputs = self.inputs
        config = inputs.configs[name]
        rows = []
        for spec in specs:
            found = [value for value in inputs.values[name] if value.row == spec["name"]]
            pending = pending_reason(inputs.pending, config["name"], "spec", spec["name"])
            limit = escape(limit_text(spec.get("min"), spec.get("max"), spec.get("unit", "")))
            samples = str(spec["samples"])
            if "statistic" in spec:
                samples += f", {spec['statistic']} about the mean"
            label = escape(f"{spec['name']}: {spec.get('about', '')}")
            if not found:
                rows.append([label, "", samples, limit, "", "", "not measured" + (", pending" if pending else ""),
                             "", self.ci(name)])
                continue
            corners = sorted({value.corner for value in found})
            numbers = [value.value for value in found]
            met = all(judge(number, spec.get("min"), spec.get("max")) for number in numbers)
            words = "met" if met else "missed" + (", pending" if pending else "")
            rows.append([label, escape(", ".join(corners)), samples, limit, fmt(min(numbers)), fmt(max(numbers)),
                         words, self.figure_kind(spec, config, found[0].netlist), self.ci(name)])
        return rows

    def disagreements(self):
        rows = []
        for run in self.inputs.corner_runs:
            for row in run.rows:
                if row.value is None:
                    continue
                same = [value for value in self.inputs.values[TOP]
                        if value.row == row.name and value.where == row.where]
                if len(same) == 1 and fmt(same[0].value) != fmt(row.value):
                    rows.append([literal(row.name), escape(row.where), fmt(same[0].value), fmt(row.value),
                                 self.made(run, self.inputs.corner_record)])
        return rows

    def crossing_rows(self, crossings):
        inputs = self.inputs
        benches = []
        for run in inputs.crossing_runs:
            bench = shlex.split(run.command)[3]
            if bench not in benches:
                benches.append(bench)
        record = display(inputs.crossing_record)
        rows = []
        for crossing in crossings:
            seen = set()
            for run in inputs.crossing_runs:
                corner = run.run if run.failure else folder_corner(run.run, crossings)[0]
                if corner != crossing:
                    continue
                label = self.made(run, inputs.crossing_record)
                bench = shlex.split(run.command)[3]
                seen.add(bench)
                if run.failure:
                    rows.append([literal(bench), escape(crossing), "", "", escape(run.failure), "", label])
                    continue
                config = inputs.crossing_configs[run.config]
                for row in run.rows:
                    verdict = row.status.split(" on the ")[0]
                    if row.value is None:
                        rows.append([literal(row.name), escape(crossing), "", "",
                                     escape(f"{verdict}: {row.text}"), "", label])
                    else:
                        rows.append([literal(row.name), escape(row.where),
                                     escape(f"{row.limit} {row.unit}".strip()), fmt(row.value), escape(verdict),
                                     self.kind(reported_kind(config, run.kind)), label])
            for bench in benches:
                if bench not in seen:
                    rows.append([literal(bench), escape(crossing), "", "", f"not recorded in {record}", "", ""])
        return rows

    def drive_table(self):
        inputs = self.inputs
        keys = sorted(inputs.drive_figures, key=lambda key: (inputs.corners.index(key[0]), key[1]))
        header = ["Figure", "Unit"] + [escape(f"{corner} {detail}".strip()) for corner, detail in keys]
        rows = []
        for figure, words, unit in DRIVE_FIGURES:
            cells = [escape(words), unit]
            for key in keys:
                figures = inputs.drive_figures[key]
                if figure not in figures:
                    raise RecordError(f"drive run {' '.join(key).strip()}: no figure {figure}")
                cells.append(fmt(figures[figure]))
            rows.append(cells)
        return list_table(header, rows)

    def bench_table(self, table=BENCH_FIGURES, found=None):
        inputs = self.inputs
        found = inputs.bench_figures if found is None else found
        header = ["Figure", "Testbench", "Unit"] + [escape(corner) for corner in inputs.corners]
        rows = []
        for bench, log, figure, words, unit in table:
            cells = [escape(words), literal(bench), unit]
            for corner in inputs.corners:
                figures = found.get((bench, corner, log))
                if figures is None:
                    cells.append("")
                elif figure in figures:
                    cells.append(fmt(figures[figure]))
                else:
                    raise RecordError(f"{bench} run at {corner}: no figure {figure} in {log}")
            rows.append(cells)
        return list_table(header, rows)

    def summary_rows(self):
        inputs = self.inputs
        config = inputs.configs[TOP]
        core = self.kind(self.core)
        rows = []
        for source, key, words, unit in SUMMARY:
            if source == "row":
                found = [value for value in inputs.values[TOP]
                         if value.row == key and value.where == TYPICAL and value.unit == unit]
                if len(found) != 1:
                    raise RecordError(f"{TOP} values.csv: row {key} at {TYPICAL} in {unit} found "
                                      f"{len(found)} times")
                rows.append([escape(words), fmt(found[0].value), unit,
                             self.kind(netlist_kind(config, found[0].netlist)), self.ci(TOP)])
                continue
            figures = (inputs.drive_figures.get((TYPICAL, "")) if source == "drive"
                       else inputs.bench_figures.get((source, TYPICAL, "post.log")))
            if not figures or key not in figures:
                raise RecordError(f"{source} run at {TYPICAL}: no figure {key}")
            rows.append([escape(words), fmt(figures[key]), unit, core, self.ci(TOP)])
        return rows

    def verdict_rows(self):
        rows = []
        for name in self.inputs.names:
            report = self.inputs.reports[name]
            checks = ", ".join(f"{check} {entry['status']}" for check, entry in report["checks"].items()
                               if entry["status"] != "n/a")
            rows.append([literal(name), report["verdict"], escape(checks), self.ci(name)])
        return rows

    def layout_rows(self):
        rows = []
        for name in self.inputs.names:
            checks = self.inputs.reports[name]["checks"]
            if "drc" not in checks:
                continue
            cells = []
            for check in ("drc", "lvs"):
                entry = checks.get(check)
                if entry is None:
                    raise RecordError(f"{name}: report holds no {check} check")
                text = "; ".join(item["text"] for item in entry["items"]) or entry["status"]
                cells.append(escape(f"{entry['status']}: {text}"))
            rows.append([literal(name)] + cells + [self.ci(name)])
        return rows

    def fault_rows(self):
        rows = []
        for name in self.inputs.names:
            entry = self.inputs.reports[name]["checks"].get("faults", {"status": "n/a", "items": []})
            for item in entry["items"]:
                rows.append([literal(name), literal(item["name"]), item["status"], escape(item["text"]),
                             self.ci(name)])
            declared = len(self.inputs.configs[name]["fault"])
            if declared and not entry["items"]:
                rows.append([literal(name), "", entry["status"], f"{declared} planted, none reported",
                             self.ci(name)])
        return rows

    def reach_rows(self):
        rows = []
        for name in self.inputs.names:
            for spec in self.inputs.configs[name]["spec"]:
                if not spec.get("out_of_reach"):
                    continue
                missed = [value for value in self.inputs.values[name] if value.row == spec["name"]
                          and not judge(value.value, spec.get("min"), spec.get("max"))]
                figures = ", ".join(f"{fmt(value.value)} at {value.where}" for value in missed) or "met in this run"
                limit = limit_text(spec.get("min"), spec.get("max"), spec.get("unit", ""))
                rows.append([literal(f"{name}:{spec['name']}"), escape(limit), escape(figures),
                             escape(", ".join(spec["out_of_reach"])), self.ci(name)])
        return rows


def status(spec, value, pending):
    met = judge(value, spec.get("min"), spec.get("max"))
    words = "met" if met else "missed"
    if spec.get("stretch"):
        words += " (stretch)"
    if not met and spec.get("out_of_reach"):
        words += ", out of reach"
    elif not met and pending:
        words += ", pending"
    return words


def corner_table(corners):
    rows = []
    for corner in corners:
        rows.append([literal(corner["name"]), corner.get("process", ""), corner.get("hbt", ""),
                     corner.get("res", ""), corner.get("cap", ""), f"{corner['vdd']:g}", f"{corner['temp']:g}"])
    return list_table(["Corner", "Process", "HBT", "Resistors", "Capacitors", "VCC, V", "Temperature, C"], rows)


def write_plots(sheet, doc):
    inputs = sheet.inputs
    networks = inputs.networks
    plots.sparameter_plot(networks, (1, 0), doc / "s21.png", 12, "S21", -20)
    plots.sparameter_plot(networks, (0, 0), doc / "s11.png", -7, "S11", -40)
    plots.sparameter_plot(networks, (1, 1), doc / "s22.png", -6, "S22", -40)
    plots.mu_plot(networks, doc / "mu.png")
    plots.drive_plot(inputs.drive_sweeps, "pout_dbm", "output power, dBm", doc / "drive_pout.png")
    plots.drive_plot(inputs.drive_sweeps, "gain_db", "transducer gain, dB", doc / "drive_gain.png")
    plots.drive_plot(inputs.drive_sweeps, "pae_pct", "PAE, %", doc / "drive_pae.png")
    plots.envelope_plot(inputs.model_sweep, inputs.transistor_sweep, "am-am", doc / "model_amam.png")
    plots.envelope_plot(inputs.model_sweep, inputs.transistor_sweep, "am-pm", doc / "model_ampm.png")

    run = sheet.ci(TOP)
    core = sheet.kind(sheet.core)
    model = sheet.kind(f"envelope model against {sheet.core}")
    sp = f"sp testbench at every corner, {run}, {core}"
    drive = f"drive testbench at 60 GHz at every corner, {run}, {core}"
    envelope = f"model testbench at tt, {run}, {model}"
    return [
        ("s21.png", f"S21 from 0.1 to 120 GHz, with the band shaded and the limit dashed ({sp})."),
        ("s11.png", f"S11 from 0.1 to 120 GHz ({sp})."),
        ("s22.png", f"S22 from 0.1 to 120 GHz ({sp})."),
        ("mu.png", f"Rollett mu from 0.1 to 120 GHz ({sp})."),
        ("drive_pout.png", f"Output power against available input power ({drive})."),
        ("drive_gain.png", f"Transducer gain against available input power ({drive})."),
        ("drive_pae.png", f"PAE against available input power ({drive})."),
        ("model_amam.png", f"AM-AM of the envelope model and the transistors ({envelope})."),
        ("model_ampm.png", f"AM-PM of the envelope model and the transistors ({envelope})."),
    ]


def tables(sheet, figures):
    inputs = sheet.inputs
    top = inputs.configs[TOP]
    body = []

    body += heading("Corners")
    body += ["Every row is held at these corners unless it names fewer.", ""]
    body += corner_table(top["corner"])

    body += heading("Figures at typical")
    body += list_table(["Figure", TYPICAL, "Unit", "Netlist", "Run"], sheet.summary_rows(), [46, 10, 8, 20, 16])

    def plain(specs):
        return [spec for spec in specs if not spec.get("stretch") and "samples" not in spec]

    locked = [spec for spec in top["spec"] if spec["_file"].endswith(".limits.toml")]
    own = [spec for spec in top["spec"] if not spec["_file"].endswith(".limits.toml")]
    body += heading("Specification rows")
    body += list_table(ROW_HEADER, sheet.spec_rows(TOP, plain(locked), fallback=True), ROW_WIDTHS)

    body += heading("Project rows")
    body += ["Rows that the project holds beside the specification's, on the testbenches and cells that the "
             "specification's rows rest on.", ""]
    project = sheet.spec_rows(TOP, plain(own), fallback=True)
    for name in inputs.names[1:]:
        project += sheet.spec_rows(name, plain(inputs.configs[name]["spec"]))
    body += list_table(ROW_HEADER, project, ROW_WIDTHS)

    body += heading("Stretch rows")
    body += ["Stretch rows are printed and gate nothing.", ""]
    stretch = [spec for spec in top["spec"] if spec.get("stretch")]
    body += list_table(ROW_HEADER, sheet.spec_rows(TOP, stretch, fallback=True), ROW_WIDTHS)

    body += heading("Mismatch rows")
    body += ["Mismatch runs use fixed seeds. Least and greatest are taken over every sample, or are the two "
             "bounds of the statistic where the row names one.", ""]
    sampled = [spec for spec in top["spec"] if "samples" in spec]
    body += list_table(["Row", "Corner", "Samples", "Limit", "Least", "Greatest", "Met", "Netlist", "Run"],
                       sheet.mismatch_rows(TOP, sampled), [28, 8, 10, 12, 8, 8, 8, 10, 8])

    body += heading("Testbench figures")
    body += [f"Figures that the testbenches print beside the rows' own, from the runs of {sheet.ci(TOP)} on "
             f"the {sheet.kind(sheet.core)}. The drive testbench runs at 60 GHz unless its column names another "
             "drive frequency. A testbench runs only at the corners where a row holds it, so its other cells "
             "are empty.", ""]
    body += sheet.drive_table()
    body += sheet.bench_table()

    body += heading("Modes")
    body += ["Shutdown, enable and stability over the reference current are held by the project rows above, "
             f"in the configuration {MODES}. Its testbenches print these figures beside the rows' own, from the "
             f"runs of {sheet.ci(MODES)} on the {sheet.kind(sheet.core)}.", ""]
    body += sheet.bench_table(MODE_FIGURES, inputs.mode_figures)
    body += ["The low-power mode and the RF enable come from make targets that CI never runs; each table is "
             "copied from its record, which names every command and netlist.", ""]
    body += target_tables(inputs.modes, inputs.mode_records)

    body += heading("Second channel")
    body += [f"Two channels on one die, in the configuration {DUAL}, whose rows stand with the project rows "
             f"above. Its testbenches print these figures beside the rows' own, from the runs of {sheet.ci(DUAL)} "
             f"on the {sheet.kind(sheet.core)}. The saturated testbench runs only at tt and fast_cold, each at its "
             "own saturation drive.", ""]
    body += sheet.bench_table(DUAL_FIGURES, inputs.dual_figures)
    body += ["The crosstalk against spacing and the run with both channels driven come from make targets that CI "
             "never runs; each table is copied from its record, which names every command and netlist.", ""]
    body += target_tables(inputs.duals, inputs.dual_records)

    body += heading("Crossings")
    known = {corner["name"] for corner in top["corner"]}
    crossing_corners = []
    for config in inputs.crossing_configs.values():
        crossing_corners += [corner for corner in config["corner"]
                             if corner["name"] not in known and corner not in crossing_corners]
    body += ["The crossings move the transistors, resistors and capacitors apart, or pair the ends of the "
             "ranges differently. make corners runs them, and CI never does. The verdict is the one that "
             "signoff printed in the run.", ""]
    body += corner_table(crossing_corners)
    body += list_table(["Row", "Where", "Limit", "Figure", "Verdict", "Netlist", "Run"],
                       sheet.crossing_rows([corner["name"] for corner in crossing_corners]),
                       [18, 20, 14, 8, 14, 12, 14])

    body += heading("Corner runs against CI")
    differing = sheet.disagreements()
    if differing:
        body += [f"These figures of {display(inputs.corner_record)} differ from CI's at the same corner "
                 "in the first four significant digits.", ""]
        body += list_table(["Row", "Where", "CI", "make corners", "Run"], differing)
    else:
        body += [f"Every figure of {display(inputs.corner_record)} agrees with CI's at the same corner "
                 "to four significant digits.", ""]

    body += heading("Sign-off verdicts")
    body += list_table(["Configuration", "Verdict", "Checks", "Run"], sheet.verdict_rows())
    layout = sheet.layout_rows()
    if layout:
        body += list_table(["Cell", "DRC", "LVS", "Run"], layout)
    faults = sheet.fault_rows()
    if faults:
        body += ["Each planted fault is a patch applied to a copy of the project, and it must make the named "
                 "check fail.", ""]
        body += list_table(["Configuration", "Fault", "Status", "Text", "Run"], faults, [14, 22, 8, 46, 10])

    reach = sheet.reach_rows()
    if reach:
        body += heading("Rows out of reach")
        body += ["These rows are printed as unmet with their best figure, and each names the records of its "
                 "three attempts.", ""]
        body += list_table(["Row", "Limit", "Best figure", "Attempts", "Run"], reach, [20, 12, 22, 36, 10])

    body += heading("Pending rows")
    body += ["The rows of signoff/pending. Each is still run and printed.", ""]
    body += list_table(["Key", "Reason"], [[literal(key), escape(reason)] for key, reason in inputs.pending.items()],
                       [24, 76])

    loadpull = inputs.loadpull
    table = loadpull["table"]
    body += heading("Load-pull choice")
    body += [f"From {display(inputs.loadpull_record)}, made by {literal(loadpull['command'])} on the "
             f"{loadpull['kind']} netlist.", ""]
    body += list_table([escape(cell) for cell in table[0]], [[escape(cell) for cell in row] for row in table[1:]])

    body += heading("Plots")
    for name, caption in figures:
        body += [f".. figure:: {name}", "", f"   {escape(caption)}", ""]

    head = [f".. Generated by {GENERATOR} (make datasheet) from the sign-off runs and the records in runs/. "
            "Do not edit it by hand.", ""]
    head += heading("Runs and netlists")
    head += ["Each figure names its run by a label. CI runs .ci/run on a clean clone, and .ci/run runs signoff "
             "run on each configuration. make corners writes one line a run into runs/corners.txt and "
             "runs/crossings.txt, and its label gives the line.", ""]
    legend = [[escape(label), literal(command), escape(by), escape(record)]
              for label, (command, by, record) in sheet.runs.items()]
    head += list_table(["Run", "Command", "Run by", "Record"], legend, [14, 56, 12, 18])
    head += ["The extracted cells come from their Magic layouts with capacitance only, and every other cell "
             "from its schematic.", ""]
    head += list_table(["Netlist", "Cells"], [[escape(label), escape(description)]
                                               for label, description in sheet.kinds.items()], [24, 76])
    return "\n".join(head + body).rstrip() + "\n"


def target_tables(records, paths):
    # each make target's record as its title and its table
    body = []
    for name, record in records.items():
        table = record["table"]
        body += [f"{escape(record['title'])} (from {display(paths[name])}, made by "
                 f"{literal(record['command'])}).", ""]
        body += list_table([escape(cell) for cell in table[0]], [[escape(cell) for cell in row] for row in table[1:]])
    return body


def check_references(datasheet, generated):
    if not datasheet.is_file():
        return
    for name in re.findall(r"^\.\. (?:figure|image):: (\S+)", datasheet.read_text(), re.MULTILINE):
        if name not in generated and not (datasheet.parent / name).is_file():
            raise RecordError(f"{datasheet}: figure {name} does not exist")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="datasheet tables and plots from the runs")
    parser.add_argument("--build", default="build/signoff", help="folder of the sign-off runs")
    parser.add_argument("--runs", default="runs", help="folder of the run records")
    parser.add_argument("--signoff", default="signoff", help="folder of the sign-off configurations")
    parser.add_argument("--doc", default="doc", help="folder that receives the tables and plots")
    options = parser.parse_args(argv)

    doc = Path(options.doc)
    try:
        sheet = Sheet(Inputs(options.build, options.runs, options.signoff))
        doc.mkdir(parents=True, exist_ok=True)
        figures = write_plots(sheet, doc)
        check_references(Path("doc") / "datasheet.rst", [name for name, _ in figures] + [TABLES])
        (doc / TABLES).write_text(tables(sheet, figures))
    except RecordError as error:
        sys.exit(f"datasheet: {error}")
    print(f"datasheet: wrote {doc / TABLES} and {len(figures)} plots")


if __name__ == "__main__":
    main()
