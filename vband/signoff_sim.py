"""signoff sim for the project's make targets that CI never runs: one command, its log beside its folder,
the netlist kind that signoff reports, the row verdicts it prints, and the one run folder of each bench.

signoff sim exits 1 where a row misses (a stretch row too, and the specification's rows where a target
moves the reference current), and the callers record every verdict; a run that gave no value is a failure.
"""
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path


class SimError(Exception):
    pass


@dataclass
class Sim:
    command: str
    kind: str
    rows: list
    runs: dict


def sim(config, benches, corner, extra, folder):
    folder = Path(folder)
    command = ["signoff", "sim", config, *benches, "--corner", corner, "--samples", "0", "-j", "1", *extra,
               "--out", str(folder)]
    log = Path(f"{folder}.log")
    with open(log, "w") as handle:
        code = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    kind = re.search(r"^Not a sign-off\. (.*); runs in ", text, re.MULTILINE)
    broken = [line for line in text.splitlines() if "gave no value" in line or "exited with" in line]
    if code not in (0, 1) or kind is None or broken:
        raise SimError(f"{' '.join(command)} failed with exit {code}: "
                       f"{(broken or text.strip().splitlines())[-1:]}")
    runs = {}
    for bench in benches:
        found = sorted((folder / "spec" / bench).glob("*/"))
        if len(found) != 1:
            raise SimError(f"{folder}: {len(found)} run folders of {bench}, one expected")
        runs[bench] = found[0]
    rows = [line for line in text.splitlines() if line.startswith("row ")]
    return Sim(" ".join(command), kind.group(1), rows, runs)
