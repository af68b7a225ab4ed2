import os
import sys
from pathlib import Path

import numpy as np

from vband import raw

EARLY = (0.5e-9, 1.5e-9)
LATE = (3e-9, 4e-9)
NODES = {"c3": "v(xdut.c3)", "c2": "v(xdut.c2)"}
# the dual die: both channels kicked at once, each collector against its own local ground
DUAL_NODES = {"c3_a": "c3_a", "c2_a": "c2_a", "c3_b": "c3_b", "c2_b": "c2_b"}
BENCHES = {"kick": ("kick.raw", NODES), "dual_kick": ("dual_kick.raw", DUAL_NODES)}


class KickError(Exception):
    pass


def ring(time, value, window):
    # the bias network's slow recovery after the kick is no ringing: a quadratic
    # fit over the window takes it out before the peak-to-peak is read
    start, stop = window
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 20 or time[0] > start or time[-1] < stop:
        raise KickError(f"too few points between {start:g} and {stop:g} s")
    t, v = time[inside], value[inside]
    scale = (t - t.mean()) / (stop - start)
    residue = v - np.polyval(np.polyfit(scale, v, 2), scale)
    return float(residue.max() - residue.min())


def analyse(path, nodes=NODES):
    plot = raw.find(raw.read(path), "time", str(path))
    time = np.real(plot.get("time"))
    out = {}
    for name, vector in nodes.items():
        value = np.real(plot.get(vector))
        early, late = ring(time, value, EARLY), ring(time, value, LATE)
        if not early > 0:
            raise KickError(f"{vector}: no ringing after the kick")
        out[f"ring_{name}_early_v"] = early
        out[f"ring_{name}_late_v"] = late
        out[f"decay_{name}"] = late / early
    return out


def worst_channel(values):
    # the worse channel of the dual die, for the rows that each channel must hold
    out = {}
    for stage in ("c3", "c2"):
        out[f"decay_{stage}"] = max(values[f"decay_{stage}_a"], values[f"decay_{stage}_b"])
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    bench = argv[0] if argv else "kick"
    if bench not in BENCHES or len(argv) > 1:
        sys.exit(f"kick: usage: python3 -m vband.kick [{' | '.join(BENCHES)}]")
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        sys.exit("kick: SIGNOFF_DIR is not set")
    name, nodes = BENCHES[bench]
    try:
        values = analyse(folder / name, nodes)
        if bench == "dual_kick":
            values.update(worst_channel(values))
    except (raw.RawError, KickError, OSError) as error:
        sys.exit(f"kick: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
