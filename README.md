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

## Results

Every row of the specification at every corner, with its netlist kind and the run that made it, is in the
datasheet (`doc/datasheet.rst` and its generated tables). The figures below come from `signoff run
signoff/vband_pa.toml`, run by `.ci/run` on a clean clone of revision 92024c9, before the pre-driver was
drawn. The driver and the output stage are simulated there from their extracted netlists (capacitance only),
and the bias cell, the pre-driver and the networks from their schematic and SPICE netlists. With the
pre-driver extracted as well, S21 at tt falls by 0.44 dB to 20.35 dB at 65 GHz and S11 rises to -16.4 dB
(runs/predriver_extracted.txt). Psat and PAE are held on the transistors at tt and on the
envelope model at every corner.

| Figure | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| S21 least, 55 to 65 GHz | at least 12 dB | 20.8 dB | 13.0 dB | 18.4 dB | 28.3 dB |
| S11 greatest, 55 to 65 GHz | at most -7 dB | -18.3 dB | -11.5 dB | -20.2 dB | -10.5 dB |
| S22 greatest, 55 to 65 GHz | at most -6 dB | -13.1 dB | -11.6 dB | -12.5 dB | -14.1 dB |
| Rollett mu least, 0.1 to 120 GHz | at least 1 | 1.023 | 1.023 | 1.023 | 1.023 |
| Transient gain at 60 GHz, small drive | at least 12 dB | 23.2 dB | 15.1 dB | 20.9 dB | 31.3 dB |
| Peak VCE of any HBT up to 6 dB compression, 60 GHz | at most 2.0 V | 1.74 V | 1.68 V | 1.68 V | 1.86 V |
| Saturated output power, transistors | at least 5 dBm at tt | 9.3 dBm |  |  |  |
| Peak PAE, transistors | at least 10 % at tt | 14.2 % |  |  |  |
| Saturated output power, envelope model | at least 5 dBm | 9.6 dBm | 7.2 dBm | 8.4 dBm | 10.7 dBm |
| Peak PAE, envelope model | at least 10 % | 14.9 % | 10.02 % | 13.4 % | 17.4 % |
| Model gain and Psat against the transistors, tt | at most 1 dB each | 0.06 dB, 0.31 dB | | | |
| Quiescent DC power | at most 40 mW at tt | 23.7 mW |  |  |  |
| Bias loop phase margin | at least 45 deg | 85 deg | 86 deg | 85 deg | 85 deg |

The envelope model's figures come from the model testbench's own output at each corner. Its PAE at
slow_hot, 10.02 % against the transistors' 10.06 %, is the model row with the least margin: the model's
output stage draws about 0.65 mA more than in the amplifier, since a passive source feeds it a clean sine
where the driver does not (runs/pae_model_1.txt to runs/pae_model_3.txt). The driver's own row (at least
7 dB of power gain in place) is recorded as out of reach after three attempts, the best of which gave 6.75 dB
at slow_hot. With the present networks it misses at tt, slow_hot and slow_cold (5.07 dB at slow_hot on its
extracted cell, runs/layout.txt). The pre-driver's own row of the same kind misses at slow_hot with 4.15 dB
on its extracted cell and is pending (runs/layout.txt). Over 20 mismatch samples the quiescent power is at
most 24.7 mW.

## Sign-off

`signoff` is a tool the project needs. It is the sign-off, and only a last line of SIGNOFF PASS is signed
off. The project's testbenches, circuits and scripts are judged by it, and the project writes no check of
its own for what it judges. Rows not met yet stand in `signoff/pending` with their reasons, and CI prints
that list. The amplifier has no logic, so there is no logic testbench, no flow run and no logic fault. Its
planted faults are two in circuits and one in the layout. The output-stage follower pull-down tied to VCC
is caught by the quiescent power row, the output stage drawn with three fingers by the model's saturated
power row (4.58 dBm at slow_hot against 5 dBm), and the shorted output ballast by LVS.

## Ports

| Port | Function |
|---|---|
| RFIN | 50 ohm input, AC coupled |
| RFOUT | 50 ohm output, DC grounded through the output network's shunt inductor |
| VCC | 1.2 V supply |
| IREF | 0.5 mA reference current into the bias cell, 2.1 V of compliance |
| VSS | ground |

## Use

| Command | What it does |
|---|---|
| `make typ` | builds the netlists from xschem and runs the sp and drive testbenches at tt in ngspice on the schematic, printing S21 over the band and the drive sweep's figures |
| `make pydeps` | installs the Python packages of `pyproject.toml` that are missing |
| `make test` | the test command: pytest on the Python product code, then `signoff run` on each configuration in `signoff/` |
| `make loadpull FINGERS=6` | load-pull of the output stage at 60 GHz over a Smith-chart grid at tt, slow_hot and fast_cold |
| `make layout` | draws the pre-driver, driver and output stage with Magic into `build/layout/`; `make layout-png` redraws `doc/*_layout.png` |
| `make pex` | extracts the drawn cells to `build/extracted/` through `signoff extract` |
| `make corners` | every testbench at the four corners (the model testbench at tt only), and sp, kick, bias, quiescent and drive at the four crossings, into `runs/corners.txt` and `runs/crossings.txt` |
| `make model` | compiles the envelope model `model/vband_pa_env.va` with OpenVAF into `build/model/` |
| `make model-band` | the model against the transistors at 55 and 65 GHz at tt, into `runs/model_band.txt` |
| `make model-params` | copies the envelope model's four corner files (`vband_pa_env_CORNER.inc`) of the last sign-off run into `model/`, after checking each with `model/example.sp` |
| `make datasheet` | the datasheet's tables and plots from the runs that CI and `make corners` leave in `build/` |
| `make long-hold` | the drive sweep at tt with the deck's hold and with five times it, and their difference in Pout and peak PAE, into `runs/long_hold.txt` |

The Python packages (numpy, scipy, scikit-rf and matplotlib, and pytest for the tests) are declared in
`pyproject.toml`. Every make target that runs Python first installs those that are missing (`make pydeps`),
so `make typ` and `make test` set a fresh machine up by themselves once the tools and the PDK are present.
CI runs `.ci/run`, which installs the same packages through `make pydeps`, checks for ngspice, OpenVAF, xschem,
Magic, signoff and the klayout Python module, builds from source and runs `make test`. `make datasheet` runs
after `.ci/run` and `make corners` in the same tree.

The tools used are ngspice, OpenVAF, xschem, Magic, KLayout's Python module, signoff and Python 3 with the packages
above. The PDK is found under `$PDK_ROOT/ihp-sg13g2`.
