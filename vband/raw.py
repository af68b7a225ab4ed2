import re
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


REQUIRED = ("plotname", "flags", "no. variables", "no. points")


def _aliases(name):
    name = name.strip().lower()
    keys = {name}
    match = re.fullmatch(r"v\((.+)\)", name)
    if match:
        keys.add(match.group(1))
    match = re.fullmatch(r"i\((.+)\)", name)
    if match:
        keys.add(match.group(1) + "#branch")
        # ngspice names a let vector of current type i(name)
        keys.add(match.group(1))
    match = re.fullmatch(r"(.+)#branch", name)
    if match:
        keys.add(f"i({match.group(1)})")
    if "(" not in name and "#" not in name:
        keys.add(f"v({name})")
    return keys


class Plot:
    def __init__(self, header, names, kinds, data, source):
        self.title = header.get("title", "")
        self.plotname = header["plotname"]
        self.flags = header["flags"]
        self.names = names
        self.kinds = kinds
        self.source = source
        self._data = data
        self._index = {}
        for number, name in enumerate(names):
            for key in _aliases(name):
                self._index.setdefault(key, number)

    @property
    def points(self):
        return len(self._data[0])

    def has(self, name):
        return any(key in self._index for key in _aliases(name))

    def get(self, name):
        for key in [name.strip().lower(), *sorted(_aliases(name))]:
            if key in self._index:
                return self._data[self._index[key]]
        raise RawError(f"{self.source}: plot '{self.plotname}' has no vector '{name}' "
                       f"(has {', '.join(self.names)})")

    def __repr__(self):
        return f"Plot({self.plotname!r}, {len(self.names)} vectors, {self.points} points)"


def _header(blob, start, source):
    header = {}
    names, kinds = [], []
    position = start
    in_variables = False
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{source}: header cut off before its data")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        stripped = line.strip()
        if stripped in ("Binary:", "Values:"):
            return header, names, kinds, stripped[:-1].lower(), position
        if in_variables and line[:1] in ("\t", " ") and stripped:
            fields = stripped.split()
            if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
                raise RawError(f"{source}: bad variable line '{stripped}'")
            names.append(fields[1])
            kinds.append(fields[2])
            continue
        if ":" not in line:
            if not stripped:
                continue
            raise RawError(f"{source}: cannot parse header line '{stripped[:60]}'")
        key, value = line.split(":", 1)
        key = key.strip().lower()
        if not key or len(key) > 40 or not key[0].isalpha():
            raise RawError(f"{source}: cannot parse header line '{stripped[:60]}'")
        in_variables = key == "variables"
        if not in_variables:
            header[key] = value.strip()


def _counts(header, names, source):
    for key in REQUIRED:
        if key not in header:
            raise RawError(f"{source}: header lacks '{key}'")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise RawError(f"{source}: bad variable or point count") from None
    if count != len(names) or count == 0:
        raise RawError(f"{source}: header gives {count} variables, lists {len(names)}")
    if points <= 0:
        raise RawError(f"{source}: plot '{header['plotname']}' holds no points")
    return count, points


def _binary(blob, position, count, points, complex_data, source, plotname):
    width = 16 if complex_data else 8
    size = count * points * width
    if len(blob) - position < size:
        have = (len(blob) - position) // (count * width)
        raise RawError(f"{source}: plot '{plotname}' truncated: {have} of {points} points")
    values = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=position)
    if complex_data:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count).T.copy(), position + size


def _ascii(blob, position, count, points, complex_data, source, plotname):
    next_plot = blob.find(b"\nTitle:", position)
    end = len(blob) if next_plot < 0 else next_plot + 1
    text = blob[position:end].decode("latin-1")
    tokens = text.split()
    per_point = count + 1
    if len(tokens) < per_point * points:
        have = len(tokens) // per_point
        raise RawError(f"{source}: plot '{plotname}' truncated: {have} of {points} points")
    if len(tokens) > per_point * points:
        raise RawError(f"{source}: plot '{plotname}' has more values than its header says")
    if not text.endswith("\n"):
        raise RawError(f"{source}: plot '{plotname}' truncated in its last value")
    table = np.array(tokens, dtype=object).reshape(points, per_point)
    try:
        if np.any(table[:, 0].astype(int) != np.arange(points)):
            raise RawError(f"{source}: plot '{plotname}' has its points out of order")
        cells = table[:, 1:].T
        if complex_data:
            pairs = [cell.split(",") for cell in cells.ravel()]
            if any(len(pair) != 2 for pair in pairs):
                raise ValueError("a complex value is not a pair")
            pairs = np.array(pairs, dtype=float)
            values = (pairs[:, 0] + 1j * pairs[:, 1]).reshape(count, points)
        else:
            values = cells.astype(float)
    except ValueError as error:
        raise RawError(f"{source}: plot '{plotname}' has a garbled value ({error})") from None
    return values, end


def read(path):
    path = Path(path)
    source = str(path)
    if not path.is_file():
        raise RawError(f"{source}: no such raw file")
    blob = path.read_bytes()
    if not blob.strip():
        raise RawError(f"{source}: empty raw file")

    plots = []
    position = 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        header, names, kinds, form, position = _header(blob, position, source)
        count, points = _counts(header, names, source)
        flags = header["flags"].lower().split()
        complex_data = "complex" in flags
        if not complex_data and "real" not in flags:
            raise RawError(f"{source}: unknown flags '{header['flags']}'")
        reader = _binary if form == "binary" else _ascii
        data, position = reader(blob, position, count, points, complex_data, source,
                                header["plotname"])

        # the scale of a complex plot is real
        if complex_data and not np.any(data[0].imag):
            data = list(data)
            data[0] = data[0].real.copy()
        plots.append(Plot(header, names, kinds, list(data), source))

        rest = blob[position:].lstrip()
        if rest and not rest.startswith(b"Title:"):
            raise RawError(f"{source}: unexpected data after plot '{header['plotname']}'")
        position = len(blob) - len(rest)
    return plots


def find(plots, vector, source="raw file"):
    for plot in plots:
        if plot.has(vector):
            return plot
    raise RawError(f"{source}: no plot holds vector '{vector}'")
