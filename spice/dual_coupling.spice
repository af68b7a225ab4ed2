* dual_coupling: what the two channels of vband_pa_dual share on the die and in the package, each element
* an estimate from the floorplan's geometry. vband/dual_coupling.py holds the same equations, and
* tests/test_dual_coupling.py holds the two to one answer.
*
* Floorplan: each channel is a strip 250 um wide (north to south) with its signal path running west to
* east; the width is set by the ground-signal-ground pad groups at its input and output (three pads on a
* 100 um pitch). The facing edges of the two strips are `spacing` apart (300 um by default), and every
* element lies on its strip's centre line, beside its counterpart in the other channel: counterparts sit
* spacing + 250 um apart, centre to centre.

* magnetic constant (H/m), silicon's permittivity (F/m)
.param dual_mu0=1.25663706e-6 dual_pi=3.14159265 dual_eps_si={11.9*8.8541878e-12}
* bulk resistivity: 2 S/m in the kit's electromagnetic stackup (openEMS examples of the IHP open PDK), 50 ohm cm
.param dual_rho_sub=0.5
.param dual_strip=250u

.func dual_centres(spacing) {spacing + dual_strip}

* straight bar of rectangular section, length l, width w, thickness t: Grover, Inductance Calculations,
* the bar formula L = 2e-7 l (ln(2l / (w + t)) + 0.5 + 0.2235 (w + t) / l), in H with l in m
.func dual_bar_l(l, w, t) {2e-7*l*(ln(2*l/(w + t)) + 0.5 + 0.2235*(w + t)/l)}
* round wire of length l and radius r, and two parallel conductors of length l with centres d apart, low
* frequency (same source, the filament formula)
.func dual_wire_l(l, r) {2e-7*l*(ln(2*l/r) - 0.75)}
.func dual_pair_m(l, d) {2e-7*l*(ln(l/d + sqrt(1 + (l/d)**2)) - sqrt(1 + (d/l)**2) + d/l)}

* square spiral on TopMetal2, 6 um trace and 2 um gap, one turn up to 200 pH and two above: its mean
* diameter from the modified Wheeler expression L = K1 mu0 n^2 d / (1 + K2 rho), K1 = 2.34, K2 = 2.75 (Mohan,
* del Mar Hershenson, Boyd and Lee, Simple Accurate Expressions for Planar Spiral Inductances, section II-A),
* with fill rho = delta / d and delta = n w + (n - 1) g half the difference of outer and inner diameters
.func dual_turns(l) {l > 200p ? 2 : 1}
.func dual_delta(l) {dual_turns(l)*6u + (dual_turns(l) - 1)*2u}
.func dual_k1(l) {2.34*dual_mu0*dual_turns(l)**2}
.func dual_davg(l) {(l + sqrt(l**2 + 4*dual_k1(l)*l*2.75*dual_delta(l)))/(2*dual_k1(l))}
* the turns' summed area, n d^2, is the magnetic moment per ampere
.func dual_area(l) {dual_turns(l)*dual_davg(l)**2}
* ind_q15's main inductor, which carries l less its skin branch at 60 GHz
.func dual_lmain(l) {0.8*l/(0.8 + 0.2/(1 + (60/13.65)**2))}
* two coplanar loops side by side, far apart for their size: dipole field in the plane,
* M = mu0 A1 A2 / (4 pi D^3), opposite in sign to the loops' own flux; K = -M / lmain for counterparts
.func dual_k(l, spacing) {-dual_mu0*dual_area(l)**2/(4*dual_pi*dual_centres(spacing)**3)/dual_lmain(l)}

* spreading resistance between two disc contacts of radius a on a half-space of resistivity rho, D apart
* centre to centre: R = rho / (4 a) + rho / (4 a) - rho / (pi D) (each disc's own spreading, less the
* potential rho I / (2 pi D) that each raises at the other); the same field in a dielectric gives
* C = rho eps / R, so the path's corner 1 / (2 pi rho eps) = 3.0 GHz is far under the band, and at 60 GHz
* the bulk carries about 20 times more displacement than conduction current
* each disc is the drawn output stage, 93.1 by 33.8 um, as a disc of the same area
.param dual_core_a={sqrt(93.1u*33.8u/dual_pi)}
.func dual_rsub(spacing) {2*dual_rho_sub/(4*dual_core_a) - dual_rho_sub/(dual_pi*dual_centres(spacing))}
.func dual_csub(spacing) {dual_rho_sub*dual_eps_si/dual_rsub(spacing)}

* die-ground strap: five TopMetal2 bars (3 um thick, 3.03e7 S/m), 100 um wide on a 200 um pitch along the
* strips, across the gap, L = (5 Lbar + 2 (4 M(200 um) + 3 M(400 um) + 2 M(600 um) + M(800 um))) / 25 and
* R = Rbar / 5. One bar alone (140 pH at 300 um) resonated with the two backs' capacitance in series near
* 60 GHz, and the crosstalk rose again from 200 to 400 um; the five keep it above 80 GHz up to 400 um.
.func dual_strap_m(l) {4*dual_pair_m(l, 200u) + 3*dual_pair_m(l, 400u) + 2*dual_pair_m(l, 600u) + dual_pair_m(l, 800u)}
.func dual_strap_l(spacing) {(5*dual_bar_l(spacing, 100u, 3u) + 2*dual_strap_m(spacing))/25}
.func dual_strap_r(spacing) {spacing/(3.03e7*100u*3u)/5}

* package ground leads, each channel's own: four gold bond wires (25 um, 500 um long, 100 um apart in a
* row, 4.1e7 S/m) to the paddle, L = (4 L1 + 2 (3 M(100 um) + 2 M(200 um) + M(300 um))) / 16 and
* R = R1 / 4; they carry the channel's DC and its decoupler's return, never an RF port's return
.param dual_lwire={dual_wire_l(500u, 12.5u)}
.param dual_mwires={3*dual_pair_m(500u, 100u) + 2*dual_pair_m(500u, 200u) + dual_pair_m(500u, 300u)}
.param dual_lground={(4*dual_lwire + 2*dual_mwires)/16}
.param dual_rground={500u/(4.1e7*dual_pi*12.5u**2)/4}

* the die's back: each channel's strip, 250 by 1000 um, sits on the grounded paddle through the 280 um bulk
* of the kit's stackup, between its substrate ties and the die attach: R = rho t / A with C = eps A / t.
* Without it the die hangs on inductors alone, and a transient from the operating point stopped at its first
* femtoseconds in half the saturated runs (timestep too small), where the leads' companion conductance
* vanishes and only the 1 Mohm reference loads hold the die's potential.
.param dual_strip_length=1000u dual_bulk=280u
.param dual_rback={dual_rho_sub*dual_bulk/(dual_strip*dual_strip_length)}
.param dual_cback={dual_eps_si*dual_strip*dual_strip_length/dual_bulk}

* GA, GB: the channels' local grounds; SA, SB: the substrate under each channel's core; GND: the board
* bulk scales the bulk path's admittance, 1 in every row and 0 to read the crosstalk without it
.subckt dual_coupling GA GB SA SB GND spacing=300u bulk=1
* die-ground strap, the only metal path between the channels' local grounds
RSTRAP GA strap {dual_strap_r(spacing)}
LSTRAP strap GB {dual_strap_l(spacing)}
* package ground leads
LGROUNDA GA grounda {dual_lground}
RGROUNDA grounda GND {dual_rground}
LGROUNDB GB groundb {dual_lground}
RGROUNDB groundb GND {dual_rground}
* each channel's back to the paddle
RBACKA GA GND {dual_rback}
CBACKA GA GND {dual_cback}
RBACKB GB GND {dual_rback}
CBACKB GB GND {dual_cback}
* bulk between the two cores: spreading resistance with the displacement path of the same geometry
RSUB SA SB {dual_rsub(spacing)/max(bulk, 1e-9)}
CSUB SA SB {dual_csub(spacing)*max(bulk, 1e-9)}
.ends dual_coupling
