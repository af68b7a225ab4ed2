"""The coupling elements between the two channels of vband_pa_dual, from the floorplan's geometry.

The same equations, with the same inputs, stand in spice/dual_coupling.spice, where the spacing is a deck
parameter; tests/test_dual_coupling.py holds the two to one answer. Lengths are in metres, inductances in
henries, resistances in ohms and capacitances in farads.

    python3 -m vband.dual_coupling [SPACING_UM ...]     the elements at each spacing (default 100 to 400 um)
"""
import argparse
import math
import sys

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12

# floorplan: channel strips 250 um wide, facing edges `spacing` apart, every element on its strip's centre
# line beside its counterpart
STRIP = 250e-6
SPACING = 300e-6

# bulk: 2 S/m and relative permittivity 11.9 in the kit's electromagnetic stackup
RHO_SUB = 0.5
EPS_SI = 11.9 * EPS0

# the die's back: each channel's strip over the bulk of the kit's stackup to the grounded paddle
STRIP_LENGTH, BULK = 1000e-6, 280e-6

# the drawn output stage, the core whose HBTs' substrate nodes the die joins
CORE = (93.1e-6, 33.8e-6)

# spirals on TopMetal2: 6 um trace, 2 um gap; one turn up to 200 pH, two above
TRACE, GAP, ONE_TURN_MAX = 6e-6, 2e-6, 200e-12
WHEELER_K1, WHEELER_K2 = 2.34, 2.75
# ind_q15: a fifth of l in an RL skin branch with its corner at 13.65 GHz, l seen at 60 GHz
SKIN_SHARE, SKIN_CORNER, F0 = 0.2, 13.65e9, 60e9

# die-ground strap: five TopMetal2 bars, 3 um thick, 3.03e7 S/m, 100 um wide on a 200 um pitch
STRAP_BARS, STRAP_PITCH = 5, 200e-6
STRAP_WIDTH, STRAP_THICKNESS, STRAP_SIGMA = 100e-6, 3e-6, 3.03e7

# package ground leads, each channel's own: gold bond wires in a row
WIRES, WIRE_LENGTH, WIRE_RADIUS, WIRE_PITCH, GOLD_SIGMA = 4, 500e-6, 12.5e-6, 100e-6, 4.1e7

# each channel's inductors (network, inductor, l), the networks' own values
INDUCTORS = (
    ("match_in", "lshunt", 120e-12),
    ("match_12", "lcollector", 64.5e-12),
    ("match_12", "lfeed", 100e-12),
    ("match_12", "lbase", 529e-12),
    ("match_12", "ltrap", 100e-12),
    ("match_23", "lcollector", 382e-12),
    ("match_23", "lfeed", 100e-12),
    ("match_23", "lbase", 600e-12),
    ("match_23", "ltrap", 150e-12),
    ("match_out", "lcollector", 411e-12),
    ("match_out", "lfeed", 100e-12),
    ("match_out", "lshunt", 127e-12),
    ("match_out", "ltrap", 200e-12),
)


def centres(spacing):
    """Centre-to-centre distance of counterparts."""
    return spacing + STRIP


def bar_inductance(length, width, thickness):
    """Straight bar of rectangular section (Grover, Inductance Calculations)."""
    side = width + thickness
    return 2e-7 * length * (math.log(2 * length / side) + 0.5 + 0.2235 * side / length)


def wire_inductance(length, radius):
    """Straight round wire, low frequency (Grover)."""
    return 2e-7 * length * (math.log(2 * length / radius) - 0.75)


def pair_mutual(length, distance):
    """Two parallel conductors of equal length with centres a distance apart (Grover, filament formula)."""
    ratio = length / distance
    return 2e-7 * length * (math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def row_inductance(count, self_inductance, length, pitch):
    """Conductors in a row carrying one current: L = (n L1 + 2 sum of M over pairs) / n^2."""
    pairs = sum(pair_mutual(length, abs(i - j) * pitch) for i in range(count) for j in range(i + 1, count))
    return (count * self_inductance + 2 * pairs) / count ** 2


def ground_lead():
    """A channel's ground wires in a row, R = R1 / n."""
    inductance = row_inductance(WIRES, wire_inductance(WIRE_LENGTH, WIRE_RADIUS), WIRE_LENGTH, WIRE_PITCH)
    resistance = WIRE_LENGTH / (GOLD_SIGMA * math.pi * WIRE_RADIUS ** 2) / WIRES
    return inductance, resistance


def turns(l):
    return 2 if l > ONE_TURN_MAX else 1


def mean_diameter(l):
    """Mean diameter of a square spiral of inductance l, modified Wheeler L = K1 mu0 n^2 d / (1 + K2 delta / d)."""
    n = turns(l)
    delta = n * TRACE + (n - 1) * GAP
    k1 = WHEELER_K1 * MU0 * n ** 2
    return (l + math.sqrt(l ** 2 + 4 * k1 * l * WHEELER_K2 * delta)) / (2 * k1)


def wheeler(l_mean_diameter, n):
    """Inductance of a square spiral of mean diameter d and n turns (the forward expression)."""
    delta = n * TRACE + (n - 1) * GAP
    return WHEELER_K1 * MU0 * n ** 2 * l_mean_diameter / (1 + WHEELER_K2 * delta / l_mean_diameter)


def loop_area(l):
    """Summed area of the turns, the magnetic moment per ampere."""
    return turns(l) * mean_diameter(l) ** 2


def main_inductance(l):
    """ind_q15's main inductor, l less its skin branch at 60 GHz."""
    total = l / (1 - SKIN_SHARE + SKIN_SHARE / (1 + (F0 / SKIN_CORNER) ** 2))
    return (1 - SKIN_SHARE) * total


def mutual(l, spacing):
    """Coplanar loops side by side, far apart for their size: M = mu0 A^2 / (4 pi D^3)."""
    return MU0 * loop_area(l) ** 2 / (4 * math.pi * centres(spacing) ** 3)


def coupling(l, spacing):
    """K between an inductor and its counterpart, negative: the dipole field beside a loop opposes its own."""
    return -mutual(l, spacing) / main_inductance(l)


def disc_radius(width, height):
    return math.sqrt(width * height / math.pi)


def substrate_resistance(spacing, rho=RHO_SUB):
    """Spreading between two equal disc contacts on a half-space: rho / (4a) twice, less rho / (pi D)."""
    a = disc_radius(*CORE)
    return 2 * rho / (4 * a) - rho / (math.pi * centres(spacing))


def substrate_capacitance(spacing, rho=RHO_SUB, eps=EPS_SI):
    """The same field in a dielectric: C = rho eps / R."""
    return rho * eps / substrate_resistance(spacing, rho)


def substrate_impedance(spacing, frequency=F0):
    """Magnitude of the bulk path's impedance, its resistance in parallel with its capacitance."""
    admittance = 1 / substrate_resistance(spacing) + 2j * math.pi * frequency * substrate_capacitance(spacing)
    return abs(1 / admittance)


def strap(spacing):
    """The strap's bars in a row across the gap, as long as the spacing."""
    bar = bar_inductance(spacing, STRAP_WIDTH, STRAP_THICKNESS)
    inductance = row_inductance(STRAP_BARS, bar, spacing, STRAP_PITCH)
    resistance = spacing / (STRAP_SIGMA * STRAP_WIDTH * STRAP_THICKNESS) / STRAP_BARS
    return inductance, resistance


def back():
    """A channel's strip through the bulk to the paddle: R = rho t / A in parallel with C = eps A / t."""
    area = STRIP * STRIP_LENGTH
    return RHO_SUB * BULK / area, EPS_SI * area / BULK


def elements(spacing):
    """Every element of the coupling network at one spacing, by the names of dual_coupling.spice."""
    lstrap, rstrap = strap(spacing)
    lground, rground = ground_lead()
    out = {"rstrap": rstrap, "lstrap": lstrap, "lground": lground, "rground": rground,
           "rsub": substrate_resistance(spacing), "csub": substrate_capacitance(spacing)}
    out["rback"], out["cback"] = back()
    for network, name, l in INDUCTORS:
        out[f"k_{network}_{name}"] = coupling(l, spacing)
    return out


def table(spacings_um):
    lines = []
    lground, rground = ground_lead()
    lines.append(f"ground leads, each channel: {lground * 1e12:.1f} pH, {rground * 1e3:.2f} mohm")
    rback, cback = back()
    lines.append(f"back to the paddle, each channel: {rback:.0f} ohm, {cback * 1e15:.1f} fF")
    lines.append("spacing (um) | strap (pH, mohm) | bulk (ohm, fF, |Z| at 60 GHz in ohm) | largest |K|")
    for spacing_um in spacings_um:
        spacing = spacing_um * 1e-6
        lstrap, rstrap = strap(spacing)
        r, c = substrate_resistance(spacing), substrate_capacitance(spacing)
        z = substrate_impedance(spacing)
        k = max(abs(coupling(l, spacing)) for _, _, l in INDUCTORS)
        lines.append(f"{spacing_um:g} | {lstrap * 1e12:.1f}, {rstrap * 1e3:.1f} | {r:.0f}, {c * 1e15:.2f}, {z:.0f}"
                     f" | {k:.3g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vband.dual_coupling", description=__doc__.splitlines()[0])
    parser.add_argument("spacing_um", nargs="*", type=float, default=[100, 200, 300, 400])
    args = parser.parse_args(argv)
    if any(not value > 0 for value in args.spacing_um):
        parser.error("every spacing must be above 0 um")
    print(table(args.spacing_um))


if __name__ == "__main__":
    sys.exit(main())
