# pulse-vband

pulse-vband is a 55 to 65 GHz power amplifier for a 60 GHz presence and gesture radar sensor, built on
IHP SG13G2 from npn13G2 heterojunction bipolar transistors and run from one 1.2 V supply (1.14 to 1.26 V,
-40 to 105 C). Three common-emitter stages, sized up one after another, are joined by lumped networks of
cap_cmim capacitors and Q = 15 inductors. A bias cell sets every stage from one reference current. The
output load and finger count come from load-pull at 60 GHz.

```
                 VCC (package lead 0.5 nH + 0.5 ohm in every RF testbench)
              |                      |                      |
RFIN --[match_in]--[predriver 2f]--[match_12]--[driver 4f]--[match_23]--[output_stage 6f]--[match_out]-- RFOUT
          |                      |                      |
         VB1                    VB2                    VB3
          +----------------------+----------------------+---- bias_mirror <-- IREF (0.5 mA)
```

A finger is one npn13G2 with Nx=2 and its own rsil emitter ballast, and every stage uses this finger as
separate instances. The stage currents rise in proportion to absolute temperature, from 1.46 mA a finger in
the pre-driver and driver and 1.2 mA in the output stage at 27 C, which narrows the gain spread between the
corners. The reference and the reference follower are nine repeated instances and each stage follower two or
four rows of nine, so that their mismatch draws average. The three gain stages are drawn in Magic (`layout/`)
and every locked row is judged on their extracted netlists. IREF enters the bias cell's 2 VBE node, which sits
at 1.4 to 1.7 V, so it must come from a source with at least 2.1 V of compliance (the SoC's 3.3 V I/O rail).

Two channels share one die in `vband_pa_dual` (`spice/vband_pa_dual.spice`), each a whole vband_pa with its
own RF ports, supply lead, reference and bias cell:

```
         SUPPLY_A (0.5 nH + 0.5 ohm)                      SUPPLY_B (0.5 nH + 0.5 ohm)
                |                                                |
RFIN_A, GIN_A --[vband_pa A]-- RFOUT_A, GOUT_A   RFIN_B, GIN_B --[vband_pa B]-- RFOUT_B, GOUT_B
                |  IREF_A                                        |  IREF_B
ground sheet A -+------ die-ground strap, five bars, 49 pH ------+- ground sheet B
   |          |                                           |          |
 ground     back, 560 ohm with 94 fF         back, 560 ohm with 94 fF    ground
 leads        |                                           |          leads
 180 pH       |                                           |          180 pH
   +----------+------------------- GND -------------------+----------+

output stage bulk A ------- 7.6 kohm with 6.9 fF ------- output stage bulk B
each inductor of A -- mutual inductance, K up to 1.4e-4 -- its counterpart in B
```

## Results

Every row of the specification at every corner, with its netlist kind and the run that made it, is in the
datasheet (`doc/datasheet.rst` and its generated tables). The figures below come from `signoff run
signoff/vband_pa.toml`, run by `.ci/run` on a clean clone of revision db490e2 (every figure equal to that of 975eb1e, whose
circuits it keeps). The pre-driver, the driver and
the output stage are simulated there from their extracted netlists (capacitance only), and the bias cell and
the networks from their schematic and SPICE netlists. Psat and PAE are held on the transistors at tt and on
the envelope model at every corner.

| Figure | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| S21 least, 55 to 65 GHz | at least 12 dB | 20.6 dB | 13.5 dB | 18.5 dB | 27.4 dB |
| S11 greatest, 55 to 65 GHz | at most -7 dB | -11.1 dB | -9.8 dB | -13.7 dB | -8.1 dB |
| S22 greatest, 55 to 65 GHz | at most -6 dB | -9.5 dB | -9.1 dB | -9.1 dB | -9.6 dB |
| Rollett mu least, 0.1 to 120 GHz | at least 1 | 1.026 | 1.026 | 1.026 | 1.026 |
| Rollett mu least where S21 is at least 0 dB (own row) | at least 1.1 | 1.31 | 1.49 | 1.31 | 1.23 |
| Transient gain at 60 GHz, small drive | at least 12 dB | 21.4 dB | 14.4 dB | 19.6 dB | 28.5 dB |
| Peak VCE of any HBT up to 6 dB compression, 60 GHz | at most 2.0 V | 1.74 V | 1.56 V | 1.62 V | 1.93 V |
| Saturated output power, transistors | at least 5 dBm at tt | 9.6 dBm |  |  |  |
| Peak PAE, transistors | at least 10 % at tt | 15.8 % |  |  |  |
| Saturated output power, envelope model | at least 5 dBm | 9.8 dBm | 7.5 dBm | 8.6 dBm | 11.1 dBm |
| Peak PAE, envelope model | at least 10 % | 16.4 % | 10.8 % | 14.5 % | 19.1 % |
| Model gain and Psat against the transistors, tt | at most 1 dB each | 0.02 dB, 0.20 dB | | | |
| Quiescent DC power, IREF charged at 3.3 V | at most 40 mW at tt | 22.3 mW |  |  |  |
| Bias loop phase margin | at least 45 deg | 82 deg | 84 deg | 83 deg | 81 deg |

The project's own rows hold the margins that the next blocks need. S21 varies by 0.99 dB over the band at tt,
and at every corner it peaks in the band. mu where S21 is at least 0 dB holds 1.23 in the worst of 20 mismatch
samples at fast_cold and 1.16 with every emitter return at zero. S21 at slow_hot holds 12.9 dB at three
sigma over 20 samples, and the model's PAE at slow_hot 10.8 % against the own row's 10.5 %. The worst finger's
average emitter current at saturation is 5.4 mA at fast_cold, within the card's 6 mA a finger, while its peak
over the cycle reaches 11.8 mA (the datasheet states both). The driver's and the pre-driver's own rows (at
least 7 dB of power gain in place) are out of reach after three attempts each: 5.15 dB and 3.99 dB at slow_hot
on their extracted cells. The CI run of 0e2a207, with the dual die's configuration, took 27.7 minutes on 8
cores, inside the 30-minute aim, with signoff running a quarter more testbench runs than cores; with one run
a core the testbenches of db490e2 took 32.0 minutes (`runs/ci_timing.txt`).

## Modes

The reference current is the amplifier's only control (CI's run of db490e2 unless a make target is named):

- Shutdown: IREF at zero with VCC held. The channel draws at most 0.016 uA 5 us after IREF falls (own row,
  at most 1 uA at every corner), and under 1 uA from 0.65 to 0.85 us on.
- Enable and disable: IREF stepped with 1 ns edges, no RF. Every stage's current is within 2 % of its settled
  value 37 to 59 ns after the rising edge and under 3 % of it 10 to 28 ns after the falling edge (own rows, at
  most 100 ns each), and mu where S21 is at least 0 dB stays at least 1.22 at fast_cold with IREF from 10 to
  125 % of nominal.
- RF enable (`make rf-enable`, tt and fast_cold at their own saturation drive): Pout within 0.5 dB 21.5 and
  20.2 ns after IREF steps on, peak VCE 1.74 and 1.94 V through the transient.
- Low power (`make low-power`): IREF at 0.25 mA, 14.4 mW quiescent, 16.9 dB of S21 and 9.9 dBm of Psat at tt;
  S21 at slow_hot is 10.2 dB, so the specification's rows hold at nominal IREF only.

## Two channels

Two channels on one die, 300 um apart (CI's run of 0e2a207 unless a make target is named; own rows in
`signoff/vband_pa_dual.toml`):

- Crosstalk, B's output power over A's with one source on A: at most -60.5 dB over 55 to 65 GHz at every
  corner with B on and -62.6 dB with B shut down; at A's saturation drive at tt and fast_cold -61.0 dB with B
  on and under -65.6 dB with B shut down (own rows, at most -35 dB each).
- Both channels driven at saturation: the coupling phasor gives at most 0.0077 dB of change in either Pout at
  any relative phase (own row, at most 0.2 dB); driven together at that phase, both moved by less than
  0.02 dB (`make dual-both`, `runs/dual_both.txt`).
- Against spacing at tt: -57.9, -60.5, -61.6 and -61.9 dB at 100, 200, 300 and 400 um; the bulk path between
  the output stages carries most of it (`make dual-spacing`, `runs/dual_spacing.txt`).
- Each channel's sp, mu and kick rows hold inside the die at tt and fast_cold.

## Sign-off

`signoff` is a tool the project needs. It is the sign-off, and only a last line of SIGNOFF PASS is signed
off. The project's testbenches, circuits and scripts are judged by it, and the project writes no check of
its own for what it judges. Rows not met yet stand in `signoff/pending` with their reasons, and CI prints
that list. The amplifier has no logic, so there is no logic testbench, no flow run and no logic fault. Its
planted faults are four in circuits and one in the layout. The output-stage follower pull-down tied to VCC
is caught by the quiescent power row, the 2 VBE node's bleed tied to VCC by the shutdown current row (402 uA
at fast_cold, in `signoff/vband_pa_modes.toml`, the modes' own configuration), the output stage drawn with
three fingers by the model's saturated power row (4.82 dBm at slow_hot against 5 dBm; both in CI's run of
db490e2), both output ground pads of the dual die bonded to the package ground by its small-drive crosstalk
row (-5.9 to -5.7 dB, in `signoff/vband_pa_dual.toml`, CI's run of 0e2a207), and the shorted output ballast
by LVS.

## Ports

| Port | Function |
|---|---|
| RFIN | 50 ohm input, AC coupled |
| RFOUT | 50 ohm output, DC grounded through the output network's shunt inductor |
| VCC | 1.2 V supply |
| IREF | 0.5 mA reference current into the bias cell, 2.1 V of compliance; zero shuts the amplifier down, 0.25 mA is the low-power mode |
| VSS | ground |

The dual die has these pins once a channel (RFIN_A, RFIN_B and so on), with VCC as SUPPLY_x at the board end
of its lead, the ground pads beside each RF pad as GIN_x and GOUT_x, and GND for the board; the datasheet
lists them.

## Use

| Command | What it does |
|---|---|
| `make typ` | builds the netlists from xschem and runs the sp and drive testbenches at tt in ngspice on the schematic, printing S21 over the band and the drive sweep's figures |
| `make pydeps` | installs the Python packages of `pyproject.toml` that are missing |
| `make test` | the test command: pytest on the Python product code, then `signoff run` on each configuration in `signoff/` (the fragments in `signoff/common/` are included by them, never run alone), with a quarter more testbench runs than cores |
| `make loadpull FINGERS=6` | load-pull of the output stage at 60 GHz over a Smith-chart grid at tt, slow_hot and fast_cold |
| `make layout` | draws the pre-driver, driver and output stage with Magic into `build/layout/`; `make layout-png` redraws `doc/*_layout.png` |
| `make pex` | extracts the drawn cells to `build/extracted/` through `signoff extract` |
| `make corners` | every testbench at the four corners (the model testbench at tt only), and sp, kick, bias, quiescent and drive at the four crossings, into `runs/corners.txt` and `runs/crossings.txt` |
| `make model` | compiles the envelope model `model/vband_pa_env.va` with OpenVAF into `build/model/` |
| `make model-band` | the model against the transistors at 55 and 65 GHz at tt, into `runs/model_band.txt` |
| `make model-params` | copies the envelope model's four corner files (`vband_pa_env_CORNER.inc`) of the last sign-off run into `model/`, after checking each with `model/example.sp` |
| `make datasheet` | the datasheet's tables and plots from the runs that CI and `make corners` leave in `build/` |
| `make low-power` | sp, quiescent and the 60 GHz drive sweep with IREF at 0.25 mA at the four corners, into `runs/low_power.txt` |
| `make rf-enable` | IREF stepped on and off under a 60 GHz drive at tt and fast_cold, each at its own drive sweep's saturation drive, into `runs/rf_enable.txt` and `doc/rf_enable.png` |
| `make dual-spacing` | the dual die's small-drive crosstalk at tt at 100, 200, 300 and 400 um, and at 300 um without the bulk path and without the mutual inductance, into `runs/dual_spacing.txt` and `doc/dual_spacing.png` |
| `make dual-both` | both channels of the dual die driven at saturation at the worst relative phase, tt and fast_cold, into `runs/dual_both.txt` |
| `make long-hold` | the drive sweep at tt with the deck's hold and with five times it, and their difference in Pout and peak PAE, into `runs/long_hold.txt` |

The Python packages (numpy, scipy, scikit-rf and matplotlib, and pytest for the tests) are declared in
`pyproject.toml`. Every make target that runs Python first installs those that are missing (`make pydeps`),
so `make typ` and `make test` set a fresh machine up by themselves once the tools and the PDK are present.
CI runs `.ci/run`, which installs the same packages through `make pydeps`, checks for ngspice, OpenVAF, xschem,
Magic, signoff and the klayout Python module, builds from source and runs `make test`. `make datasheet` runs
after `.ci/run` and `make corners` in the same tree.

The tools used are ngspice, OpenVAF, xschem, Magic, KLayout's Python module, signoff and Python 3 with the packages
above. The PDK is found under `$PDK_ROOT/ihp-sg13g2`.
