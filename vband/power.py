import numpy as np
from scipy.interpolate import CubicSpline


class PowerError(Exception):
    pass


SAMPLES_PER_PERIOD = 128


def _window(time, signal, start, stop):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise PowerError("time and signal must be 1-D arrays of one length")
    if not start < stop:
        raise PowerError("empty measurement window")
    slack = 1e-6 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise PowerError(f"window {start * 1e9:.4f} to {stop * 1e9:.4f} ns is outside the data "
                         f"({time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns)")

    # a few points either side so the spline is not pinned at the window edges
    first = max(int(np.searchsorted(time, start, "right")) - 4, 0)
    last = min(int(np.searchsorted(time, stop, "left")) + 4, time.size)
    time, signal = time[first:last], signal[first:last]

    # ngspice repeats a time point at some breakpoints
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, signal = time[keep], signal[keep]
    if np.any(~np.isfinite(signal)):
        raise PowerError("signal holds NaN or infinity inside the window")
    return time, signal


def phasor(time, signal, f0, t_end, periods, harmonic=1, samples_per_period=SAMPLES_PER_PERIOD):
    if periods < 1 or abs(periods - round(periods)) > 1e-9:
        raise PowerError(f"periods must be a whole number, not {periods}")
    if samples_per_period < 64:
        raise PowerError("at least 64 samples a period")
    periods = int(round(periods))
    start = t_end - periods / f0
    time, signal = _window(time, signal, start, t_end)
    count = periods * samples_per_period
    grid = start + np.arange(count) / (count * f0 / periods)
    resampled = CubicSpline(time, signal)(grid) if time.size > 3 else np.interp(grid, time, signal)
    return 2 / count * np.sum(resampled * np.exp(-2j * np.pi * harmonic * f0 * grid))


def average(time, signal, t_end, duration):
    start = t_end - duration
    time, signal = _window(time, signal, start, t_end)
    inner = (time > start) & (time < t_end)
    edges = np.interp([start, t_end], time, signal)
    grid = np.concatenate(([start], time[inner], [t_end]))
    values = np.concatenate(([edges[0]], signal[inner], [edges[1]]))
    return float(np.trapezoid(values, grid) / duration)


def power(v_phasor, i_phasor):
    return float(0.5 * np.real(v_phasor * np.conj(i_phasor)))


def dbm(watts):
    watts = np.asarray(watts, dtype=float)
    if np.any(~(watts > 0)):
        raise PowerError(f"power must be positive for dBm, got {watts}")
    result = 10 * np.log10(watts / 1e-3)
    return float(result) if result.ndim == 0 else result


def pae(pout, pin, pdc):
    if not pdc > 0:
        raise PowerError(f"DC power must be positive, got {pdc}")
    return 100 * (pout - pin) / pdc
