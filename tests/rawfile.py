import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def write(path, plotname, vectors, binary=True):
    names = list(vectors)
    data = [np.asarray(vectors[name]) for name in names]
    complex_data = any(np.iscomplexobj(values) for values in data)
    points = len(data[0])
    kinds = {"time": "time", "frequency": "frequency"}
    lines = ["Title: synthetic", "Date: none", f"Plotname: {plotname}",
             f"Flags: {'complex' if complex_data else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{number}\t{name}\t{kinds.get(name, 'voltage')}" for number, name in enumerate(names)]
    table = np.column_stack(data)
    with open(path, "ab") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            if complex_data:
                table = np.stack([table.real, table.imag], axis=-1)
            handle.write(np.ascontiguousarray(table, dtype="<f8").tobytes())
        else:
            text = "\n".join(lines) + "\nValues:\n"
            for point, row in enumerate(table):
                cells = [f"{value.real:.15e},{value.imag:.15e}" if complex_data else f"{value:.15e}"
                         for value in row]
                text += f" {point}\t" + "\n\t".join(cells) + "\n\n"
            handle.write(text.encode())


def ngspice(deck, folder):
    # no skip: a missing ngspice must fail the test
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result


def module(name, folder, *arguments, env=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if env:
        environment.update(env)
    return subprocess.run([sys.executable, "-m", name, *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300, env=environment)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=", 1)
            values[name.strip()] = float(value)
    return values
