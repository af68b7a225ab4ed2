"""Post of the dual_sat bench: crosstalk at saturation, and what it does to two channels driven at once.

Channel A is driven at 60 GHz from the operating point. Every figure is read over the last 30 periods.
The coupling phasor c is B's output voltage over A's. Two identical channels driven at once, B's drive at
relative phase phi on A's, give B the output B0 (1 + |c| e^(j (arg c - phi))) in the linear view of the
coupling, so the worst change of either channel's Pout at any phase is -20 log10(1 - |c|), at
phi = arg c + 180 degrees for channel B. With both channels driven (drive_b = 1), the same post prints each
channel's Pout, which make dual-both compares with each channel alone.
"""
import os
import sys
from pathlib import Path

import numpy as np

from vband import raw
from vband.power import PowerError, average, phasor

F0 = 60e9
PERIODS = 30
R0 = 50.0


class SatError(Exception):
    pass


def dbm(voltage_peak):
    return 10 * np.log10(abs(voltage_peak) ** 2 / (2 * R0) / 1e-3)


def worst_change_db(c):
    # a ratio within rounding of 1 is no crosstalk either
    magnitude = abs(c)
    if not magnitude < 1 - 1e-6:
        raise SatError(f"coupling phasor magnitude {magnitude:g} is not under 1")
    return float(-20 * np.log10(1 - magnitude))


def worst_phase_deg(c):
    # channel B's drive phase on A's at which the coupled wave opposes B's own output
    return float(np.degrees(np.angle(c)) + 180) % 360


def analyse(path, f0=F0, periods=PERIODS):
    plot = raw.find(raw.read(path), "out_b", str(path))
    time = np.real(plot.get("time"))
    t_end = time[-1]
    window = periods / f0

    def wave(name):
        return phasor(time, np.real(plot.get(name)), f0, t_end, periods)

    def mean(name):
        return average(time, np.real(plot.get(name)), t_end, window)

    out_a, out_b = wave("out_a"), wave("out_b")
    src_a, in_a = wave("src_a"), wave("in_a")
    if not abs(out_a) > 0:
        raise SatError(f"{path}: no output at channel A")
    earlier = phasor(time, np.real(plot.get("out_a")), f0, t_end - window, periods)
    c = out_b / out_a
    out = {
        "pout_a_dbm": dbm(out_a),
        "pout_b_dbm": dbm(out_b),
        "pout_a_drift_db": float(20 * np.log10(abs(out_a) / abs(earlier))),
        "pin_a_dbm": float(10 * np.log10(np.real(in_a * np.conj(src_a - in_a)) / (2 * R0) / 1e-3)),
        "xtalk_db": float(20 * np.log10(abs(c))),
        "xtalk_phase_deg": float(np.degrees(np.angle(c))),
        "pout_change_worst_db": worst_change_db(c),
        "phase_b_worst_deg": worst_phase_deg(c),
    }
    for channel in ("a", "b"):
        out[f"isup_{channel}_ma"] = mean(f"isup_{channel}") * 1e3
        out[f"vdie_{channel}_v"] = mean(f"die_{channel}")
        out[f"ilead_{channel}_ma"] = mean(f"ilead_{channel}") * 1e3
    out["istrap_ma"] = mean("istrap") * 1e3
    return out


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        sys.exit("dual_sat: SIGNOFF_DIR is not set")
    try:
        values = analyse(folder / "dual_sat.raw")
    except (raw.RawError, PowerError, SatError, OSError) as error:
        sys.exit(f"dual_sat: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
