"""Post of the dual_sp bench: each channel's own figures inside the dual die, and the crosstalk.

Ports: 1 and 2 are channel A's input and output, 3 and 4 channel B's, each on its own ground pads. Each
channel's two-port keeps the other channel's ports terminated in 50 ohm. Crosstalk, as in the dual-channel
amplifier of Nikandish, Staszewski and Zhu (A Fully Integrated GaN Dual-Channel Power Amplifier With
Crosstalk Suppression for 5G Massive MIMO Transmitters, section IV-B), is the power at B's output over the
power at A's output with one source driving A: |S41|^2 / |S21|^2, its greatest value over 55 to 65 GHz.
Channel B's own figures are printed only when B is on, judged by its output stage's current.
"""
import os
import sys
from pathlib import Path

import numpy as np

from vband import raw
from vband.band import BandError, worst
from vband.sparams import BAND, SparamError, db, figures, gain_figures, network, two_port

HBTS = 6
# channel B counts as on when its output stage carries at least a tenth of A's quiescent current
ON_SHARE = 0.1


class DualError(Exception):
    pass


def output_stage_currents(path):
    # the twelve HBTs whose substrate nodes the die joins: every one must be in the operating point
    plot = raw.find(raw.read(path), "ic_a1", str(path))
    currents = {}
    for channel in ("a", "b"):
        values = [float(np.real(plot.get(f"ic_{channel}{index}"))[0]) for index in range(1, HBTS + 1)]
        if not all(np.isfinite(values)):
            raise DualError(f"{path}: channel {channel.upper()}'s output-stage current is not finite")
        currents[channel] = sum(values)
    if not currents["a"] > 0:
        raise DualError(f"{path}: channel A's output stage carries no current ({currents['a']:g} A)")
    return currents


def crosstalk_db(s, driven=(1, 2), victim=(3, 4)):
    # power at the victim's output over power at the driven channel's output, one source on the driven input
    (d_in, d_out), (_, v_out) = driven, victim
    return db(s[:, v_out - 1, d_in - 1]) - db(s[:, d_out - 1, d_in - 1])


def suffixed(values, suffix):
    return {f"{name}_{suffix}": value for name, value in values.items()}


def channel_figures(net, ports):
    pair = two_port(net, *ports)
    out = figures(pair)
    out.update(gain_figures(pair))
    return out


def analyse(sp_path, op_path):
    currents = output_stage_currents(op_path)
    b_on = currents["b"] >= ON_SHARE * currents["a"]
    net = network(sp_path, ports=4)
    freq = net.f
    out = {"iout_a_ma": currents["a"] * 1e3, "iout_b_ma": currents["b"] * 1e3, "channel_b_on": float(b_on)}

    a = channel_figures(net, (1, 2))
    out.update(suffixed(a, "a"))
    value, at = worst(freq, crosstalk_db(net.s), *BAND, "max")
    out["xtalk_max_db"], out["f_xtalk_max_ghz"] = value, at / 1e9

    if b_on:
        b = channel_figures(net, (3, 4))
        out.update(suffixed(b, "b"))
        value, at = worst(freq, crosstalk_db(net.s, (3, 4), (1, 2)), *BAND, "max")
        out["xtalk_ba_max_db"], out["f_xtalk_ba_max_ghz"] = value, at / 1e9
        # the worse channel, for the rows that each channel must hold
        for name in ("s21_min_db", "mu_min", "mu_active_min"):
            out[name] = min(a[name], b[name])
        for name in ("s11_max_db", "s22_max_db"):
            out[name] = max(a[name], b[name])
    return net, out


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        sys.exit("dual_sp: SIGNOFF_DIR is not set")
    try:
        net, values = analyse(folder / "dual_sp.raw", folder / "dual_op.raw")
        net.write_touchstone(str(folder / "vband_pa_dual.s4p"))
    except (raw.RawError, BandError, SparamError, DualError, OSError) as error:
        sys.exit(f"dual_sp: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
