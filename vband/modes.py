"""Figures of the mode benches from their raw files.

shutdown: the reference current falls from nominal to zero; the channel's supply current is read 5 us
after the edge begins, with the time at which it fell under 1 uA for good, the 2 VBE node and each VBn.

enable: the reference current rises from zero to nominal and later falls back; each stage's collector
current is judged against its settled value from the operating point at nominal reference: the time
after the rising edge begins until it stays within 2 % of it, and the time after the falling edge
begins until it stays under 3 % of it.

Each edge is found on the reference source's own programmed current, i(@iref[current]), so the post
holds no copy of the deck's times.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from vband import raw

REFERENCE = "@iref[current]"
SHUTDOWN_READ_S = 5e-6
SHUTDOWN_LEVEL_A = 1e-6
ENABLE_BAND = 0.02
DISABLE_FRACTION = 0.03
STAGES = ("pre", "drv", "out")
NODES = {"iref": "v(iref)", "vb1": "v(xdut.vb1)", "vb2": "v(xdut.vb2)", "vb3": "v(xdut.vb3)"}
# an edge starts where the programmed current leaves its level by this share of the step
EDGE_SHARE = 1e-3


class ModeError(Exception):
    pass


def _real(plot, name):
    values = np.real(np.asarray(plot.get(name), dtype=complex))
    if not np.all(np.isfinite(values)):
        raise ModeError(f"vector {name} holds a value that is not finite")
    return values


def _transient(path):
    plot = raw.find(raw.read(path), "time", str(path))
    time = _real(plot, "time")
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise ModeError(f"{path}: time is not rising over at least three points")
    return plot, time


def edge(time, programmed, start=0, rising=True):
    """Time at which the programmed current leaves its level at or after index start."""
    level = programmed[start]
    span = float(np.max(np.abs(programmed)))
    if not span > 0:
        raise ModeError("the programmed reference current is zero throughout")
    moved = programmed[start:] > level + EDGE_SHARE * span if rising else \
        programmed[start:] < level - EDGE_SHARE * span
    if not moved.any():
        raise ModeError(f"no {'rising' if rising else 'falling'} edge of the reference current after "
                        f"{time[start]:g} s")
    index = start + int(np.argmax(moved))
    return index - 1


def _crossing(time, value, index, level):
    # time at which value passes level between samples index and index + 1
    v0, v1 = value[index], value[index + 1]
    if v1 == v0:
        return float(time[index + 1])
    share = min(max((level - v0) / (v1 - v0), 0.0), 1.0)
    return float(time[index] + share * (time[index + 1] - time[index]))


def settle_time(time, value, target, band, start, stop):
    """Time from start until value stays within band (a share of target) of target, up to stop."""
    if not target > 0:
        raise ModeError(f"settled value {target:g} is not positive")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise ModeError(f"too few points between {start:g} and {stop:g} s")
    error = np.abs(value / target - 1)
    window = np.flatnonzero(inside)
    outside = window[error[window] > band]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == window[-1]:
        raise ModeError(f"never within {100 * band:g} % of {target:g} between {start:g} and {stop:g} s "
                        f"(last {value[last]:g})")
    # the error falls through the band between last and last + 1
    level = target * (1 + band) if value[last] > target else target * (1 - band)
    return _crossing(time, value, last, level) - start


def fall_time(time, value, level, start, stop):
    """Time from start until value stays under level, up to stop; None if it never does."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise ModeError(f"too few points between {start:g} and {stop:g} s")
    window = np.flatnonzero(inside)
    above = window[value[window] >= level]
    if above.size == 0:
        return 0.0
    last = int(above[-1])
    if last == window[-1]:
        return None
    return _crossing(time, value, last, level) - start


def shutdown(path):
    plot, time = _transient(path)
    programmed = _real(plot, f"i({REFERENCE})")
    supply = _real(plot, "isupply")
    if not programmed[0] > 0:
        raise ModeError("the reference current does not start on")
    toff = time[edge(time, programmed, rising=False)]
    read = toff + SHUTDOWN_READ_S
    if time[-1] < read:
        raise ModeError(f"the run ends at {time[-1]:g} s, before the read at {read:g} s")
    out = {"i_on_ma": 1e3 * supply[0],
           "i_off_ua": 1e6 * float(np.interp(read, time, supply))}
    collapse = fall_time(time, supply, SHUTDOWN_LEVEL_A, toff, read)
    if collapse is not None:
        out["t_collapse_us"] = 1e6 * collapse
    for name, vector in NODES.items():
        out[f"v_{name}_off_mv"] = 1e3 * float(np.interp(read, time, _real(plot, vector)))
    return out, collapse


def enable(path, op_path):
    settled = {}
    op = raw.read(op_path)
    for stage in STAGES:
        settled[stage] = float(np.real(raw.find(op, f"i_{stage}", str(op_path)).get(f"i_{stage}"))[0])
        if not settled[stage] > 0:
            raise ModeError(f"settled {stage} current {settled[stage]:g} A is not positive")
    plot, time = _transient(path)
    programmed = _real(plot, f"i({REFERENCE})")
    if abs(programmed[0]) > EDGE_SHARE * np.max(np.abs(programmed)):
        raise ModeError("the reference current does not start at zero")
    rise = edge(time, programmed, rising=True)
    top = rise + int(np.argmax(programmed[rise:] >= (1 - EDGE_SHARE) * np.max(programmed)))
    fall = edge(time, programmed, start=top, rising=False)
    ton, toff, tend = time[rise], time[fall], time[-1]

    out = {}
    for stage in STAGES:
        current = _real(plot, f"i_{stage}")
        target = settled[stage]
        out[f"i_{stage}_ma"] = 1e3 * target
        out[f"t_on_{stage}_ns"] = 1e9 * settle_time(time, current, target, ENABLE_BAND, ton, toff)
        held = (time > ton) & (time <= toff)
        out[f"overshoot_{stage}_pct"] = 100 * (float(np.max(current[held])) / target - 1)
        out[f"hold_error_{stage}_pct"] = 100 * (float(np.interp(toff, time, current)) / target - 1)
        off = fall_time(time, current, DISABLE_FRACTION * target, toff, tend)
        if off is None:
            raise ModeError(f"{stage} current never stays under {100 * DISABLE_FRACTION:g} % of "
                            f"{target:g} A after the falling edge at {toff:g} s")
        out[f"t_off_{stage}_ns"] = 1e9 * off
    out["t_on_max_ns"] = max(out[f"t_on_{stage}_ns"] for stage in STAGES)
    out["t_off_max_ns"] = max(out[f"t_off_{stage}_ns"] for stage in STAGES)
    supply = _real(plot, "isupply")
    held = (time > ton) & (time <= toff)
    supply_settled = float(np.interp(toff, time, supply))
    out["supply_overshoot_pct"] = 100 * (float(np.max(supply[held])) / supply_settled - 1)
    return out


def main():
    parser = argparse.ArgumentParser(description="figures of the shutdown and enable benches")
    parser.add_argument("bench", choices=("shutdown", "enable"))
    bench = parser.parse_args().bench
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        sys.exit(f"{bench}: SIGNOFF_DIR is not set")
    try:
        if bench == "shutdown":
            values, collapse = shutdown(folder / "shutdown.raw")
        else:
            values, collapse = enable(folder / "enable.raw", folder / "enable_op.raw"), 0.0
    except (raw.RawError, ModeError, OSError) as error:
        sys.exit(f"{bench}: {error}")
    if collapse is None:
        print(f"shutdown: the supply current never stayed under {SHUTDOWN_LEVEL_A * 1e6:g} uA "
              f"before the read at {SHUTDOWN_READ_S * 1e6:g} us")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
