"""Figures of the RF enable run from its raw file.

The reference current steps on and later off while the input is driven at fdrive. Pout is read as the
fundamental's power in windows of 30 periods, one ending every 0.25 ns; its settled value is the mean over
the 5 ns before the falling edge, inside which Pout may move at most 0.1 dB. Printed: the time after the
rising edge begins until Pout stays within 0.5 dB of that value, the supply current's overshoot over its
settled value (both in 0.5 ns windows), and each stage's peak collector-emitter voltage through the whole run.

The drive frequency comes from SIGNOFF_FDRIVE, which make rf-enable sets with --at fdrive=...
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from vband import raw
from vband.modes import ModeError, edge
from vband.power import PowerError, average, dbm, phasor

REFERENCE = "i(@iref[current])"
PERIODS = 30
STEP_S = 0.25e-9
SETTLED_S = 5e-9
WITHIN_DB = 0.5
# Pout may move at most this much inside the settled window, or the run ended before it settled
SPREAD_DB = 0.1
STAGES = ("pre", "drv", "out")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class RfEnableError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p)?(?:hz)?", text.strip().lower())
    if not match:
        raise RfEnableError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIX[match.group(2) or ""]


def envelope(time, rfout, supply, f0, start, stop):
    """Pout in W and supply current in A, in windows of PERIODS periods ending every STEP_S."""
    width = PERIODS / f0
    ends = np.arange(start + width, stop + STEP_S / 2, STEP_S)
    if ends.size < 4:
        raise RfEnableError(f"too short a run for windows of {width * 1e9:g} ns")
    pout = np.array([abs(phasor(time, rfout, f0, end, PERIODS)) ** 2 / 100 for end in ends])
    isup = np.array([average(time, supply, end, width) for end in ends])
    return ends, pout, isup


def analyse(path, f0):
    plot = raw.find(raw.read(path), "time", str(path))
    time = np.real(plot.get("time"))
    if len(time) < 3 or np.any(np.diff(time) < 0):
        raise RfEnableError(f"{path}: time is not rising")
    programmed = np.real(plot.get(REFERENCE))
    rise = edge(time, programmed, rising=True)
    top = rise + int(np.argmax(programmed[rise:] >= (1 - 1e-3) * np.max(programmed)))
    fall = edge(time, programmed, start=top, rising=False)
    ton, toff = time[rise], time[fall]
    rfout = np.real(plot.get("v(rfout)"))
    supply = np.real(plot.get("isupply"))
    if not (np.all(np.isfinite(rfout)) and np.all(np.isfinite(supply))):
        raise RfEnableError(f"{path}: Pout or the supply current holds a value that is not finite")

    ends, pout, isup = envelope(time, rfout, supply, f0, time[0], time[-1])
    settled = (ends > toff - SETTLED_S) & (ends <= toff)
    on = (ends > ton) & (ends <= toff)
    if np.count_nonzero(settled) < 4:
        raise RfEnableError("too few windows before the falling edge for the settled value")
    pout_settled = float(np.mean(pout[settled]))
    isup_settled = float(np.mean(isup[settled]))
    if not pout_settled > 0 or not isup_settled > 0:
        raise RfEnableError("settled Pout or supply current is not positive")
    error_db = np.abs(10 * np.log10(np.maximum(pout, 1e-30) / pout_settled))
    outside = ends[on & (error_db > WITHIN_DB)]
    if outside.size and outside[-1] > toff - SETTLED_S:
        raise RfEnableError(f"Pout never within {WITHIN_DB:g} dB of its settled value before the falling edge")
    drift_db = float(np.max(error_db[settled]))
    if drift_db > SPREAD_DB:
        raise RfEnableError(f"Pout never settled before the falling edge: it moves {drift_db:.3f} dB about its "
                            f"mean over the last {SETTLED_S * 1e9:g} ns (at most {SPREAD_DB:g} dB)")

    out = {
        "pout_settled_dbm": dbm(pout_settled),
        "t_pout_ns": 1e9 * (float(outside[-1]) - ton if outside.size else 0.0),
        "pout_settled_spread_db": drift_db,
        "isupply_settled_ma": 1e3 * isup_settled,
        "supply_overshoot_pct": 100 * (float(np.max(isup[on])) / isup_settled - 1),
        "pout_end_dbm": dbm(max(float(pout[-1]), 1e-30)),
    }
    peaks = {}
    for stage in STAGES:
        names = [name for name in plot.names if re.fullmatch(rf"(v\()?vce_{stage}\d+\)?", name)]
        if not names:
            raise RfEnableError(f"no vce_{stage} vector in the run")
        peaks[stage] = max(float(np.max(np.real(plot.get(name)))) for name in names)
        out[f"vce_{stage}_peak_v"] = peaks[stage]
    out["vce_peak_v"] = max(peaks.values())
    curves = {"time_ns": 1e9 * ends, "pout_dbm": 10 * np.log10(np.maximum(pout, 1e-30) / 1e-3),
              "isupply_ma": 1e3 * isup}
    for stage in STAGES:
        current = np.real(plot.get(f"i_{stage}"))
        curves[f"i_{stage}_ma"] = 1e3 * np.array([average(time, current, end, PERIODS / f0) for end in ends])
    return out, curves, (ton, toff)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        f0 = spice_number(os.environ["SIGNOFF_FDRIVE"])
    except KeyError as missing:
        sys.exit(f"rf_enable: {missing} is not set (make rf-enable passes --at fdrive=...)")
    except RfEnableError as error:
        sys.exit(f"rf_enable: SIGNOFF_FDRIVE: {error}")
    try:
        values, curves, _ = analyse(folder / "rf_enable.raw", f0)
    except (raw.RawError, ModeError, PowerError, RfEnableError, OSError) as error:
        sys.exit(f"rf_enable: {error}")
    # the envelope, for the plot that make rf-enable draws; a few hundred rows, not the waveform
    header = ",".join(curves)
    np.savetxt(folder / "rf_enable_envelope.csv", np.column_stack(list(curves.values())), delimiter=",",
               header=header, comments="", fmt="%.6g")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
