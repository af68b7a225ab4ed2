import numpy as np


class BandError(Exception):
    pass


# edges are matched to 1e-9 relative, since sweep grids land a hair off a round frequency
EDGE = 1e-9


def select(freq_hz, values, lo_hz, hi_hz):
    freq = np.asarray(freq_hz, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.shape != values.shape:
        raise BandError("frequency and values must be 1-D arrays of one length")
    if not lo_hz < hi_hz:
        raise BandError(f"band edges out of order: {lo_hz:g} to {hi_hz:g} Hz")
    if freq.size == 0 or np.any(~np.isfinite(freq)):
        raise BandError("frequency data empty or not finite")
    low = lo_hz * (1 - EDGE)
    high = hi_hz * (1 + EDGE)
    if freq.min() > lo_hz * (1 + EDGE) or freq.max() < hi_hz * (1 - EDGE):
        raise BandError(f"band {lo_hz / 1e9:g} to {hi_hz / 1e9:g} GHz is not inside the data "
                        f"({freq.min() / 1e9:g} to {freq.max() / 1e9:g} GHz)")
    inside = (freq >= low) & (freq <= high)
    if not inside.any():
        raise BandError(f"no point between {lo_hz / 1e9:g} and {hi_hz / 1e9:g} GHz")
    if np.any(np.isnan(values[inside])):
        raise BandError(f"NaN between {lo_hz / 1e9:g} and {hi_hz / 1e9:g} GHz")
    return freq[inside], values[inside]


def worst(freq_hz, values, lo_hz, hi_hz, pick):
    if pick not in ("min", "max"):
        raise BandError(f"pick must be 'min' or 'max', not {pick!r}")
    freq, values = select(freq_hz, values, lo_hz, hi_hz)
    if np.iscomplexobj(values):
        raise BandError("worst needs real values")
    index = int(np.argmin(values) if pick == "min" else np.argmax(values))
    return float(values[index]), float(freq[index])
