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
corners. The reference, the reference follower and each stage follower are nine repeated instances, so that
their mismatch draws average. The driver and the output stage are drawn in Magic (`layout/`) and every
locked row is judged on their extracted netlists. IREF enters the bias cell's 2 VBE node, which sits at 1.5 to 1.76 V, so
it must come from a source with at least 2.1 V of compliance (the SoC's 3.3 V I/O rail).

## Ports

| Port | Function |
|---|---|
| RFIN | 50 ohm input, AC coupled |
| RFOUT | 50 ohm output, DC grounded through the output network's shunt inductor |
| VCC | 1.2 V supply |
| IREF | 0.5 mA reference current into the bias cell, 2.1 V of compliance |
| VSS | ground |

## Results

The driver and the output stage are drawn and simulated from their extracted netlists (capacitance only);
the bias cell, the pre-driver and the networks are simulated from their schematic and SPICE netlists, with
hand estimates for the core's emitter return and the port leads. The envelope model is not built yet. The
figures come from `signoff run signoff/vband_pa.toml`, run by `.ci/run` on a clean clone of this revision, at
the corner named in each column. Rows that are not met stand in `signoff/pending` with their reasons.

| Figure | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| S21 least, 55 to 65 GHz (sp) | at least 12 dB | 20.8 dB | 13.0 dB | 18.4 dB | 28.3 dB |
| S11 greatest, 55 to 65 GHz (sp) | at most -7 dB | -18.3 dB | -11.5 dB | -20.2 dB | -10.5 dB |
| S22 greatest, 55 to 65 GHz (sp) | at most -6 dB | -13.1 dB | -11.6 dB | -12.5 dB | -14.1 dB |
| Rollett mu least, 0.1 to 120 GHz (sp) | at least 1 | 1.023 | 1.023 | 1.023 | 1.023 |
| Transient gain at 60 GHz, small drive (drive) | at least 12 dB | 23.2 dB | 15.1 dB | 20.9 dB | 31.3 dB |
| Peak VCE of any HBT up to 6 dB compression, 60 GHz (drive) | at most 2.0 V | 1.74 V | 1.68 V | 1.68 V | 1.86 V |
| Saturated output power at 60 GHz (drive) | at least 5 dBm at tt | 9.3 dBm | | | |
| Peak PAE at 60 GHz (drive) | at least 10 % at tt | 14.2 % | | | |
| Quiescent DC power (quiescent) | at most 40 mW at tt | 23.7 mW | | | |
| Bias loop phase margin (bias_loop) | at least 45 deg | 85 deg | 86 deg | 85 deg | 85 deg |

Over 10 mismatch samples the least S21 is 19.5 dB at tt and 12.0 dB at slow_hot, and over 20 samples the
quiescent power is at most 24.7 mW. Over 20 samples at tt the stage currents spread by 18.4 % (pre-driver),
16.3 % (driver) and 14.6 % (output stage) at three sigma, against 20 %. At fast_cold the peak VCE is 1.78 V
at 55 GHz and 1.88 V at 65 GHz. The project's own rows also hold at every corner: the kick ringing decays to
0.0004 or less, every cold end stays under 1.6 ohm over the band, each stage current lies within 6.3 % of
its temperature law, no bias HBT exceeds 1.19 V of VCE, and the first drive step's gain lies within 0.061 dB
of S21. Psat and PAE are binding on transistors at tt only, and at the other corners on the envelope model.
The stretch rows stand at 20.8 dB of S21 (met) and 14.2 % of PAE (missed, 18 % asked), both at tt. The
drawn cells pass DRC and LVS; the output stage's own row and its planted layout fault pass, and the
driver's own row (in-place power gain of at least 7 dB) is missed at slow_hot with 6.75 dB and stands in
`signoff/pending`.

The load-pull contours of the output stage at 3, 6 and 8 fingers are in `doc/loadpull_N.png`, and the
choice of 6 fingers and a 19.4 ohm load is explained in `runs/loadpull_choice.txt`.

## Use

`signoff` is a tool the project needs: it is the sign-off, and only a last line of SIGNOFF PASS is signed
off. The project's own testbenches, circuits and scripts are judged by it; the project writes no check of its
own for what it judges.

| Command | What it does |
|---|---|
| `make typ` | builds the netlists from xschem and runs the sp and drive testbenches at tt in ngspice on the schematic, printing S21 over the band and the drive sweep's figures |
| `make test` | the test command: pytest on the Python product code, then `signoff run` on each configuration in `signoff/` |
| `make loadpull FINGERS=6` | load-pull of the output stage at 60 GHz over a Smith-chart grid at tt, slow_hot and fast_cold |
| `make layout` | draws the driver and output stage with Magic into `build/layout/`; `make layout-png` redraws `doc/*_layout.png` |
| `make pex` | extracts the drawn cells to `build/extracted/` through `signoff extract` |
| `make corners` | every testbench at the four corners, and sp, kick, bias, quiescent and drive at the four crossings, into `runs/corners.txt` and `runs/crossings.txt` |
| `make long-hold` | the drive sweep at tt with the deck's hold and with five times it, and their difference in Pout and peak PAE, into `runs/long_hold.txt` |

`make datasheet` is not built yet and stops with a message. CI runs `.ci/run`, which installs the Python
packages (numpy, scipy, scikit-rf, pytest, matplotlib), checks for ngspice, xschem, Magic, signoff and the
klayout Python module, builds from source and runs `make test`.

The tools used are ngspice, xschem, Magic, KLayout's Python module, signoff and Python 3 with the packages
above. The PDK is found under `$PDK_ROOT/ihp-sg13g2`.
