import math
from dataclasses import dataclass


class SettleError(Exception):
    pass


SEPARATION_S = 2.5e-9
POUT_DB = 0.05
SUPPLY_RELATIVE = 0.005


@dataclass
class Window:
    t_end: float
    pout_w: float
    isup_a: float


@dataclass
class Judgement:
    settled: bool
    pout_change_db: float
    supply_change: float


def _finite(value):
    try:
        return math.isfinite(float(value))
    except (TypeError, ValueError):
        return False


def judge(early, late):
    if early is None or late is None:
        raise SettleError("a measurement window is missing")
    for window in (early, late):
        values = (window.t_end, window.pout_w, window.isup_a)
        if not all(_finite(value) for value in values):
            raise SettleError(f"window ending at {window.t_end} holds a failed measure: {window}")
        if window.pout_w <= 0:
            raise SettleError(f"output power {window.pout_w} W is not positive")
        if window.isup_a <= 0:
            raise SettleError(f"supply current {window.isup_a} A is not positive")
    gap = late.t_end - early.t_end
    if gap < SEPARATION_S * (1 - 1e-9):
        raise SettleError(f"windows {gap * 1e9:.3f} ns apart, at least "
                          f"{SEPARATION_S * 1e9:g} ns needed (the later one second)")
    pout_change = abs(10 * math.log10(late.pout_w / early.pout_w))
    supply_change = abs(late.isup_a - early.isup_a) / late.isup_a
    settled = pout_change < POUT_DB and supply_change < SUPPLY_RELATIVE
    return Judgement(settled, pout_change, supply_change)
