import numpy as np
import skrf

from vband import raw
from vband.band import EDGE, select, worst

BAND = (55e9, 65e9)
STABILITY = (0.1e9, 120e9)
F0 = 60e9


class SparamError(Exception):
    pass


def network(path, z0=50.0, ports=2):
    # the sweep comes as several plots (log grid below 10 GHz, linear above), joined here
    plots = [plot for plot in raw.read(path) if plot.has("s_1_1")]
    if not plots:
        raise raw.RawError(f"{path}: no plot holds vector 's_1_1'")
    freq = np.concatenate([np.real(plot.get("frequency")) for plot in plots])
    s = np.empty((len(freq), ports, ports), dtype=complex)
    for row in range(1, ports + 1):
        for column in range(1, ports + 1):
            s[:, row - 1, column - 1] = np.concatenate([plot.get(f"s_{row}_{column}") for plot in plots])
    if np.any(~np.isfinite(s)):
        raise SparamError(f"{path}: S-parameters hold NaN or infinity")
    if np.any(np.diff(freq) <= 0):
        raise SparamError(f"{path}: frequencies do not rise")
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=z0)


def two_port(net, input_port, output_port):
    # ports counted from 1; the other ports stay terminated in their reference impedance
    index = [input_port - 1, output_port - 1]
    return skrf.Network(frequency=net.frequency, s=net.s[:, index][:, :, index], z0=net.z0[:, index])


def mu(s):
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def db(s):
    # a floor keeps a perfect match finite
    return 20 * np.log10(np.maximum(np.abs(s), 1e-15))


def figures(net):
    freq = net.f
    s = net.s
    out = {}
    out["s21_min_db"], out["f_s21_min_ghz"] = worst(freq, db(s[:, 1, 0]), *BAND, "min")
    out["s11_max_db"], out["f_s11_max_ghz"] = worst(freq, db(s[:, 0, 0]), *BAND, "max")
    out["s22_max_db"], out["f_s22_max_ghz"] = worst(freq, db(s[:, 1, 1]), *BAND, "max")
    out["mu_min"], out["f_mu_min_ghz"] = worst(freq, mu(s), *STABILITY, "min")

    s21 = db(s[:, 1, 0])
    out["s21_60g_db"] = float(np.interp(F0, freq, s21))
    for key in list(out):
        if key.startswith("f_"):
            out[key] /= 1e9
    return out


def gain_figures(net):
    # mu where the amplifier has gain: below about 25 GHz the high-pass networks hold S21 far under 0 dB,
    # and there mu is only 1/|S22| of the passive output network
    freq = net.f
    s = net.s
    s21 = db(s[:, 1, 0])
    active = s21 >= 0
    if not active.any():
        raise SparamError("S21 is under 0 dB at every frequency, so mu has no active region")
    out = {}
    values = mu(s)[active]
    index = int(np.argmin(values))
    out["mu_active_min"] = float(values[index])
    out["f_mu_active_min_ghz"] = float(freq[active][index]) / 1e9

    _, band = select(freq, s21, *BAND)
    below = freq < BAND[0] * (1 - EDGE)
    if not below.any():
        raise SparamError(f"no point below {BAND[0] / 1e9:g} GHz")
    out["s21_ripple_db"] = float(band.max() - band.min())
    out["s21_band_over_below_db"] = float(band.max() - s21[below].max())
    return out
