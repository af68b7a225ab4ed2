# pulse-vband

pulse-vband is a 55 to 65 GHz power amplifier for a 60 GHz presence and gesture radar sensor, built on
IHP SG13G2 from npn13G2 heterojunction bipolar transistors and run from one 1.2 V supply (1.14 to 1.26 V,
-40 to 105 C). Three common-emitter stages, sized up one after another, are joined by lumped networks of
cap_cmim capacitors and Q = 15 inductors. A bias cell sets every stage from one reference current. The
output load and finger count come from load-pull at 60 GHz.

```
                 VCC (package lead 0.5 nH + 0.5 ohm in every RF testbench)
              |                      |                      |
RFIN --[match_in]--[predriver 1f]--[match_12]--[driver 4f]--[match_23]--[output_stage 6f]--[match_out]-- RFOUT
          |                      |                      |
         VB1                    VB2                    VB3
          +----------------------+----------------------+---- bias_mirror <-- IREF (0.5 mA)
```

A finger is one npn13G2 with Nx=2 and its own rsil emitter ballast. Every stage and the bias reference use
this finger, as separate instances. IREF enters the bias cell's 2 VBE node, which sits at 1.5 to 1.76 V, so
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

The amplifier is a first cut on the schematic netlist: xschem leaf cells and SPICE networks, with estimated
wire loads on the nets that the core will draw. Nothing is drawn or extracted yet, and the envelope model is
not built. The figures come from `signoff run signoff/vband_pa.toml`, run by `.ci/run` on a clean clone, on the
schematic netlist at the corner named in each column. Rows that are not met stand in `signoff/pending` with their reasons.

| Figure | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| S21 least, 55 to 65 GHz (sp) | at least 12 dB | 18.7 dB | 8.6 dB (missed) | 16.8 dB | 29.1 dB |
| S11 greatest, 55 to 65 GHz (sp) | at most -7 dB | -15.9 dB | -12.0 dB | -17.6 dB | -7.8 dB |
| S22 greatest, 55 to 65 GHz (sp) | at most -6 dB | -10.8 dB | -10.2 dB | -6.5 dB | -7.0 dB |
| Rollett mu least, 0.1 to 120 GHz (sp) | at least 1 | 1.02 | 1.02 | 1.02 | 1.02 |
| Transient gain at 60 GHz, small drive (drive) | at least 12 dB | 20.6 dB | 10.5 dB (missed) | 19.9 dB | 31.2 dB |
| Saturated output power at 60 GHz (drive) | at least 5 dBm at tt | 9.1 dBm | 5.3 dBm | 8.1 dBm | 10.9 dBm |
| Peak PAE at 60 GHz (drive) | at least 10 % at tt | 16.1 % | 7.3 % | 15.1 % | 19.2 % |
| Peak VCE of any HBT up to 6 dB compression (drive) | at most 2.0 V | 1.90 V | 1.77 V | 1.74 V | 2.02 V (missed) |
| Quiescent DC power (quiescent) | at most 40 mW at tt | 17.9 mW | | | |
| Bias loop phase margin (bias_loop) | at least 45 deg | 66 deg | 71 deg | 60 deg | 61 deg |

Over 10 mismatch samples at tt the least S21 is 17.9 dB, and over 20 samples the quiescent power is at most
21.7 mW. At fast_cold the drive sweep at 55 and 65 GHz gives 1.99 V of peak VCE at both ends of the band.
The project's own rows also hold: the ringing after a 20 ps current kick decays (kick), every inductor's cold
end stays under 0.8 ohm over the band (coldend), and each stage runs within 6.3 % of 1.2 mA a finger with
no bias HBT above 1.21 V of VCE (bias). Psat and PAE are binding on transistors at tt only, and at the other corners on the envelope model,
which is not built yet. The slow_hot and fast_cold figures of Psat and PAE are printed for information.
The stretch rows stand at 18.6 dB of S21 (met) and 16.1 % of PAE (missed, 18 % asked), both at tt.

The load-pull contours of the output stage at 3, 6 and 8 fingers are in `doc/loadpull_N.png`, and the
choice of 6 fingers and a 19.4 ohm load is explained in `runs/loadpull_choice.txt`.

## Use

`signoff` is a tool the project needs: it is the sign-off, and only a last line of SIGNOFF PASS is signed
off. The project's own testbenches, circuits and scripts are judged by it; the project writes no check of its
own for what it judges.

| Command | What it does |
|---|---|
| `make typ` | builds the netlists from xschem and runs the sp and drive testbenches at tt in ngspice, printing S21 over the band and the drive sweep's figures |
| `make test` | the test command: pytest on the Python product code, then `signoff run` on each configuration in `signoff/` |
| `make loadpull FINGERS=6` | load-pull of the output stage at 60 GHz over a Smith-chart grid at tt, slow_hot and fast_cold |

`make corners`, `make layout`, `make pex` and `make datasheet` are not built yet and stop with a message.
CI runs `.ci/run`, which installs the Python packages (numpy, scipy, scikit-rf, pytest, matplotlib), builds
from source and runs `make test`.

The tools used are ngspice, xschem, signoff and Python 3 with the packages above. The PDK is found under
`$PDK_ROOT/ihp-sg13g2`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: bias_mirror, predriver, driver, output_stage |
| `spice/` | vband_pa, the four matching networks and ind_q15 |
| `benches/` | ngspice testbenches and the load-pull runner |
| `vband/` | raw-file reader, S-parameters and mu, power and PAE, settle judgement, load-pull contours |
| `tests/` | pytest; `tests/cases/` holds the decks that the tests run |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, failure notes and plots |
| `runs/` | records of runs: command, corner, netlist kind and figures |
