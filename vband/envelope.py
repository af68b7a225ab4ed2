import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.optimize import least_squares

R0 = 50.0

# a fit fails past these residuals
POUT_RMS_DB = 0.3
POUT_MAX_DB = 0.75
PHASE_RMS_DEG = 3.0
PHASE_MAX_DEG = 6.0
SUPPLY_RMS = 0.02
SUPPLY_MAX = 0.05


class FitError(Exception):
    pass


def amplitude_squared(power_w):
    return 2 * R0 * np.asarray(power_w, dtype=float)


def early(pin_w, early_db, pearly_dbm):
    # gain step of early_db, half done at pearly_dbm in, that a stage takes well before it saturates: the
    # class-A current running out, then the rectified base current raising the bias
    ratio = np.asarray(pin_w, dtype=float) / (1e-3 * 10 ** (pearly_dbm / 10))
    return 1 + (10 ** (early_db / 10) - 1) * ratio / (1 + ratio)


def rapp(pin_w, gain_db, psat_dbm, smoothness, early_db=0.0, pearly_dbm=0.0, second_db=0.0, psecond_dbm=0.0):
    # Rapp saturation of the linear output, whose gain takes the two steps first
    gain = 10 ** (gain_db / 10) * early(pin_w, early_db, pearly_dbm) * early(pin_w, second_db, psecond_dbm)
    psat = 1e-3 * 10 ** (psat_dbm / 10)
    linear = gain * np.asarray(pin_w, dtype=float)
    return linear / (1 + (linear / psat) ** smoothness) ** (1 / smoothness)


def saleh(pin_w, phase_deg, alpha, beta):
    square = amplitude_squared(pin_w)
    return phase_deg + np.degrees(alpha * square / (1 + beta * square))


def supply(pin_w, iq, idrive, pknee_dbm, order_low, order_high):
    # rises as the input power to order_low below the knee and to order_high past it
    ratio = np.asarray(pin_w, dtype=float) / (1e-3 * 10 ** (pknee_dbm / 10))
    return iq + idrive * ratio ** order_low / (1 + ratio ** order_low) ** (1 - order_high / order_low)


@dataclass
class Section:
    gain_db: float
    psat_dbm: float
    smoothness: float
    early_db: float
    pearly_dbm: float
    second_db: float
    psecond_dbm: float
    phase_deg: float
    alpha: float
    beta: float
    iq: float
    idrive: float
    pknee_dbm: float
    order_low: float
    order_high: float

    def pout(self, pin_w):
        return rapp(pin_w, self.gain_db, self.psat_dbm, self.smoothness, self.early_db, self.pearly_dbm,
                    self.second_db, self.psecond_dbm)

    def phase(self, pin_w):
        return saleh(pin_w, self.phase_deg, self.alpha, self.beta)

    def current(self, pin_w):
        return supply(pin_w, self.iq, self.idrive, self.pknee_dbm, self.order_low, self.order_high)


@dataclass
class Residuals:
    pout_rms_db: float
    pout_max_db: float
    phase_rms_deg: float
    phase_max_deg: float
    supply_rms: float
    supply_max: float

    def failures(self):
        limits = {"pout_rms_db": POUT_RMS_DB, "pout_max_db": POUT_MAX_DB, "phase_rms_deg": PHASE_RMS_DEG,
                  "phase_max_deg": PHASE_MAX_DEG, "supply_rms": SUPPLY_RMS, "supply_max": SUPPLY_MAX}
        return [f"{name} {getattr(self, name):.4g} over {limit:g}" for name, limit in limits.items()
                if not getattr(self, name) <= limit]


def _checked(pin_w, pout_w, phase_deg, current_a):
    arrays = [np.asarray(values, dtype=float) for values in (pin_w, pout_w, phase_deg, current_a)]
    if len({values.shape for values in arrays}) != 1 or arrays[0].ndim != 1:
        raise FitError("input power, output power, phase and current must be 1-D arrays of one length")
    if arrays[0].size < 4:
        raise FitError(f"{arrays[0].size} drive steps, at least 4 needed for a fit")
    if any(np.any(~np.isfinite(values)) for values in arrays):
        raise FitError("the sweep holds NaN or infinity")
    if np.any(arrays[0] <= 0) or np.any(arrays[1] <= 0) or np.any(arrays[3] <= 0):
        raise FitError("powers and supply currents must be positive")
    order = np.argsort(arrays[0])
    if np.any(np.diff(arrays[0][order]) <= 0):
        raise FitError("two steps at the same input power")
    return [values[order] for values in arrays]


PAIRS_RMS_DB = 0.02


def fit_amam(pin_w, pout_w):
    # gain at zero drive, saturation, smoothness and two gain steps are fitted: the gain within 1 dB of the
    # first step's, the smoothness no softer than 1, since below it the compiled model's gain has an
    # unbounded slope at zero drive, and each step within -6 to +6 dB. A class-AB driver at the fast corner
    # first loses gain as its class-A current runs out and then gains more as its rectified base current
    # raises its bias, which one step cannot follow. The fit starts from a plain Rapp curve, from one step
    # centred on each drive level, and from a fall and a later rise at each pair of levels, and keeps the
    # best; where the sweep stops short of saturation the saturation is ill-defined and the search creeps,
    # hence the evaluations
    measured_dbm = 10 * np.log10(pout_w / 1e-3)
    pin_dbm = 10 * np.log10(pin_w / 1e-3)
    first_db = measured_dbm[0] - pin_dbm[0]
    middle = float(np.median(pin_dbm))

    def residual(parameters):
        return 10 * np.log10(rapp(pin_w, *parameters) / 1e-3) - measured_dbm

    def one_step(parameters):
        return residual([*parameters, 0.0, middle])

    lower = [first_db - 1, -40, 1, -6, pin_dbm.min() - 10, -6, pin_dbm.min() - 10]
    upper = [first_db + 1, 40, 20, 6, pin_dbm.max() + 10, 6, pin_dbm.max() + 10]
    scale = [0.1, 1, 0.5, 0.5, 3, 0.5, 3]
    top = measured_dbm.max() + 1.0
    single = [[first_db, top, 2.0, 0.0, middle]]
    single += [[first_db, top, 2.0, step, level] for level in pin_dbm for step in (-1.0, 0.5)]
    pairs = [[first_db, top, 2.0, -0.5, fall, 1.0, rise]
             for number, fall in enumerate(pin_dbm) for rise in pin_dbm[number + 1:]]

    # one step first, as a five-parameter fit; the pairs of levels, which cost most of the fit, only where
    # one step leaves more than PAIRS_RMS_DB
    best = None
    for start in single:
        result = least_squares(one_step, start, bounds=(lower[:5], upper[:5]), x_scale=scale[:5], max_nfev=5000)
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is not None:
        best.x = np.array([*best.x, 0.0, middle])
    if best is None or np.sqrt(np.mean(best.fun ** 2)) > PAIRS_RMS_DB:
        for start in pairs:
            result = least_squares(residual, start, bounds=(lower, upper), x_scale=scale, max_nfev=5000)
            if result.success and (best is None or result.cost < best.cost):
                best = result
    if best is None:
        raise FitError("AM-AM fit did not converge from any start")
    return best.x, best.fun


def fit_ampm(pin_w, phase_deg, phase0_deg):
    # the small-signal phase is the first step's; alpha and beta are fitted on the amplitude squared in
    # units of the sweep's largest, where both are of order one
    scale = amplitude_squared(pin_w).max()

    def residual(parameters):
        alpha, beta = parameters
        return saleh(pin_w, phase0_deg, alpha / scale, beta / scale) - phase_deg

    start = [math.radians(phase_deg[-1] - phase0_deg), 0.0]
    result = least_squares(residual, start, bounds=([-50, 0], [50, 1e3]))
    if not result.success:
        raise FitError(f"AM-PM fit did not converge: {result.message}")
    alpha, beta = result.x
    return (alpha / scale, beta / scale), result.fun


def fit_supply(pin_w, current_a, iq):
    # the quiescent current is the operating point's; the rise with drive is fitted, its order past the knee
    # a share of the order below it, so that it never rises faster past its knee, even where the sweep
    # shows no knee and the knee lies above it
    top = current_a.max()
    pin_dbm = 10 * np.log10(pin_w / 1e-3)

    def law(parameters):
        idrive, pknee_dbm, order_low, share = parameters
        return idrive, pknee_dbm, order_low, share * order_low

    def residual(parameters):
        return (supply(pin_w, iq, *law(parameters)) - current_a) / top

    rise = max(current_a[-1] - iq, 1e-6 * top)
    start = [rise, float(np.median(pin_dbm)), 1.0, 0.5]
    result = least_squares(residual, start, bounds=([0, -60, 1, 0], [100 * top, 40, 4, 1]), max_nfev=5000)
    if not result.success:
        raise FitError(f"supply current fit did not converge: {result.message}")
    return np.array(law(result.x)), result.fun


def fit(pin_w, pout_w, phase_deg, current_a, iq):
    pin_w, pout_w, phase_deg, current_a = _checked(pin_w, pout_w, phase_deg, current_a)
    if not iq > 0:
        raise FitError(f"quiescent current {iq} A is not positive")
    phase_deg = np.degrees(np.unwrap(np.radians(phase_deg)))
    amam, pout_error = fit_amam(pin_w, pout_w)
    ampm, phase_error = fit_ampm(pin_w, phase_deg, phase_deg[0])
    law, supply_error = fit_supply(pin_w, current_a, iq)
    section = Section(*amam, phase_deg[0], *ampm, iq, *law)
    residuals = Residuals(float(np.sqrt(np.mean(pout_error ** 2))), float(np.abs(pout_error).max()),
                          float(np.sqrt(np.mean(phase_error ** 2))), float(np.abs(phase_error).max()),
                          float(np.sqrt(np.mean(supply_error ** 2))), float(np.abs(supply_error).max()))
    return section, residuals


def cascade(sections, pavs_w):
    power = np.asarray(pavs_w, dtype=float)
    phase = np.zeros_like(power)
    current = np.zeros_like(power)
    for section in sections:
        phase = phase + section.phase(power)
        current = current + section.current(power)
        power = section.pout(power)
    return power, phase, current


def names():
    return [field.name for field in fields(Section)]
