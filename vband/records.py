import csv
import fnmatch
import json
import math
import re
import shlex
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class RecordError(Exception):
    pass


VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^([A-Za-z0-9_]+)(?:,? (.+))?$")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) *= *([-+0-9.eE]+)(?: .*)?$")
ROW_LINE = re.compile(r"^    row ([a-z0-9_]+), ([^:]+): (.*)$")
ROW_FIGURE = re.compile(r"^(?P<value>[-+0-9.eE]+)(?: (?P<unit>[^\s(]+))? \((?P<limit>[^)]*)\) "
                        r"at (?P<where>[^;]+)(?:; (?P<extra>.*))?$")
SCHEMATIC_OF = re.compile(r"^Schematic of (.+)$")


@dataclass
class Value:
    row: str
    where: str
    corner: str
    detail: str
    value: float
    unit: str
    netlist: str


@dataclass
class RowLine:
    name: str
    status: str
    text: str
    value: float | None = None
    unit: str = ""
    limit: str = ""
    where: str = ""


@dataclass
class Run:
    command: str
    run: str = ""
    kind: str = ""
    figures: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    failure: str = ""
    line: int = 0

    @property
    def config(self):
        return command_config(self.command)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text!r} is not a finite number")
    return value


def split_where(where):
    match = WHERE.match(where.strip())
    if not match:
        raise RecordError(f"cannot read the corner from {where!r}")
    return match.group(1), match.group(2) or ""


def read_values(path):
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise RecordError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = []
    for number_of_line, cells in enumerate(lines[1:], start=2):
        if len(cells) != len(VALUES_HEADER) or not cells[0]:
            raise RecordError(f"{path}:{number_of_line}: expected {len(VALUES_HEADER)} fields")
        row, where, text, unit, netlist = cells
        corner, detail = split_where(where)
        values.append(Value(row, where, corner, detail, number(text, f"{path}:{number_of_line}"),
                            unit, netlist))
    if not values:
        raise RecordError(f"{path}: no figures")
    return values


def _text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None


def read_figures(path):
    path = Path(path)
    text = _text(path)
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = number(match.group(2), f"{path}: {match.group(1)}")
    return figures


def read_pending(path):
    path = Path(path)
    text = _text(path)
    pending = {}
    for number_of_line, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise RecordError(f"{path}:{number_of_line}: a pending row needs a key and a reason")
        pending[parts[0]] = parts[1].strip()
    return pending


def pending_reason(pending, config, check, item):
    key = f"{config}:{check}:{item}"
    for pattern, reason in pending.items():
        if fnmatch.fnmatchcase(key, pattern):
            return reason
    return None


def read_config(path, root="."):
    root = Path(root)
    merged = {"corner": [], "spec": [], "bench": [], "cell": [], "fault": [], "library": {}, "files": []}
    seen = set()

    def load(relative):
        file = (root / relative).resolve()
        if file in seen:
            raise RecordError(f"{relative}: included twice")
        seen.add(file)
        try:
            data = tomllib.loads(file.read_text())
        except OSError as error:
            raise RecordError(f"{relative}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise RecordError(f"{relative}: {error}") from None
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            load(include)
        merged["files"].append(str(relative))
        for key in ("corner", "bench", "cell", "fault"):
            merged[key].extend(data.get(key, []))
        merged["spec"].extend(dict(spec, _file=str(relative)) for spec in data.get("spec", []))
        merged["library"].update(data.get("library", {}))
        for key in ("name", "kind"):
            if key in data:
                merged[key] = data[key]

    load(path)
    merged.setdefault("name", Path(path).stem)
    return merged


def layout_cells(config):
    library = config["library"]
    cells = list(library.get("cells", []))
    if "layout" in library:
        return cells
    drawn = [cell["name"] for cell in config["cell"] if "layout" in cell]
    missing = [name for name in drawn if name not in cells]
    if missing:
        raise RecordError(f"[[cell]] {', '.join(missing)} not in [library] cells")
    return drawn


def schematic_cells(config):
    drawn = layout_cells(config)
    return [cell for cell in config["library"].get("cells", []) if cell not in drawn]


def netlist_kind(config, word):
    drawn = layout_cells(config)
    rest = schematic_cells(config)
    if word == "layout" and drawn:
        kind = f"extracted {', '.join(drawn)}"
    elif word == "schematic" and drawn:
        # signoff names the mixed netlist after its schematic part, so the kind comes from the layout keys
        kind = f"extracted {', '.join(drawn)}"
    elif word == "schematic":
        return "schematic"
    else:
        raise RecordError(f"{config['name']}: netlist {word!r} cannot be stated")
    return f"{kind}; {', '.join(rest)} schematic" if rest else kind


def reported_kind(config, text):
    match = SCHEMATIC_OF.match(text)
    if not match:
        raise RecordError(f"netlist kind {text!r} is not one that signoff prints")
    named = sorted(cell.strip() for cell in match.group(1).split(","))
    if named == sorted(schematic_cells(config)):
        return netlist_kind(config, "schematic")
    if named == sorted(config["library"].get("cells", [])):
        return "schematic"
    raise RecordError(f"netlist kind {text!r} does not follow the layout keys of {config['name']}")


def command_config(command):
    words = shlex.split(command)
    if words[:2] != ["signoff", "sim"] or len(words) < 4:
        raise RecordError(f"{command!r} is not a signoff sim command")
    return words[2]


def parse_row_line(line):
    match = ROW_LINE.match(line)
    if not match:
        raise RecordError(f"cannot read the row line {line!r}")
    name, status, text = match.groups()
    row = RowLine(name, status.strip(), text.strip())
    if row.status.startswith(("met", "missed")):
        figure = ROW_FIGURE.match(row.text)
        if not figure:
            raise RecordError(f"cannot read the figure of row {name}: {text!r}")
        row.value = number(figure.group("value"), f"row {name}")
        row.unit = figure.group("unit") or ""
        row.limit = figure.group("limit")
        row.where = figure.group("where").strip()
    return row


def parse_run_line(line):
    fields = line.split(" | ")
    command = fields[0].strip()
    command_config(command)
    if len(fields) >= 3 and fields[2].startswith("failed with exit"):
        return Run(command, run=fields[1].strip(), failure=" | ".join(fields[2:]).strip())
    if len(fields) != 4:
        raise RecordError(f"expected 'command | run | netlist | figures' in {line!r}")
    run = Run(command, run=fields[1].strip(), kind=fields[2].strip())
    if fields[3].strip() != "no figures":
        for pair in fields[3].split():
            name, _, text = pair.partition("=")
            if not name or not text:
                raise RecordError(f"cannot read the figure {pair!r} in {line!r}")
            run.figures[name] = number(text, f"{run.run}: {name}")
    return run


def read_corner_records(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("Benches at the"):
        raise RecordError(f"{path}: first line is not a make corners title")
    runs = []
    for number_of_line, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            if line.startswith("    row "):
                if not runs:
                    raise RecordError("a row line before any run")
                runs[-1].rows.append(parse_row_line(line))
            elif line.startswith("signoff sim "):
                run = parse_run_line(line)
                run.line = number_of_line
                runs.append(run)
            else:
                raise RecordError(f"unexpected line {line!r}")
        except RecordError as error:
            raise RecordError(f"{path}:{number_of_line}: {error}") from None
    if not runs:
        raise RecordError(f"{path}: no runs")

    # the run folders of one command (drive at several frequencies) share the command's first line
    first = {}
    for run in runs:
        run.line = first.setdefault(run.command, run.line)
    return runs


def read_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: {error}") from None
    for key in ("verdict", "checks", "not_run"):
        if key not in report:
            raise RecordError(f"{path}: no {key!r}")
    if report["verdict"] == "PARTIAL" or report["not_run"]:
        raise RecordError(f"{path}: not a whole sign-off run (verdict {report['verdict']}, "
                          f"not run: {', '.join(report['not_run']) or 'none'})")
    if "spec" not in report["checks"]:
        raise RecordError(f"{path}: no spec check")
    return report


def judge(value, minimum=None, maximum=None):
    if minimum is None and maximum is None:
        raise RecordError("a row needs min, max or both")
    if not math.isfinite(value):
        return False
    if minimum is not None and value < minimum:
        return False
    if maximum is not None and value > maximum:
        return False
    return True


def limit_text(minimum=None, maximum=None, unit=""):
    parts = []
    if minimum is not None:
        parts.append(f"at least {minimum:g}")
    if maximum is not None:
        parts.append(f"at most {maximum:g}")
    if not parts:
        raise RecordError("a row needs min, max or both")
    text = ", ".join(parts)
    return f"{text} {unit}".strip()


def markdown_tables(text):
    tables, current = [], []
    for line in text.splitlines() + [""]:
        stripped = line.strip()
        if stripped.startswith("|") and stripped.endswith("|"):
            cells = [cell.strip() for cell in stripped[1:-1].split("|")]
            if not all(re.fullmatch(r":?-+:?", cell) for cell in cells):
                current.append(cells)
        elif current:
            if len({len(cells) for cells in current}) != 1:
                raise RecordError(f"table {current[0]} has rows of unequal length")
            tables.append(current)
            current = []
    return tables
