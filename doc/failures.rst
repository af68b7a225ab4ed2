Design failures
===============

Each note gives the symptom, its cause and the fix. Figures come from the schematic netlist.

Collectors at 0 V in the first whole-amplifier run
--------------------------------------------------
Symptom: S21 of -41 dB at 60 GHz and no supply current at tt.
Cause: the collector feed inductors of match_12, match_23 and match_out ended on an inner cold-end node
that nothing joined to the VCC port.
Fix: each feed inductor's cold end is the network's VCC port, with its undamped cap_cmim and damping
branch on that node.

Gain peak below the band from the first interstage tuning
---------------------------------------------------------
Symptom: 37 dB of S21 at 45 GHz against 25 dB at 60 GHz, and mu of 0.35 at 40 GHz (tt).
Cause: the objective held only the band, so the networks traded flatness in band for a peak outside it.
Fix: the objective also holds mu from 0.1 to 120 GHz at four corners and the gain outside 50 to 70 GHz
below the gain in band.

Fixed-voltage bias in the tuning fixture
----------------------------------------
Symptom: S11 of -0.3 dB and S21 of 30 dB at fast_cold while tt looked matched.
Cause: the fixture held each VBn at the 0.858 V that gives 1.2 mA at 27 C, which leaves the stages nearly
off at -40 C with bcs models.
Fix: tuning runs with the bias cell itself, which holds the finger current over temperature.

Stage currents spread up to 11.5 % at slow_hot
----------------------------------------------
Symptom: the three stage followers set different stage currents at slow_hot.
Cause: the base currents that each follower carries depend on the HBT current gain, so followers of one
size with loads of 1, 4 and 6 fingers drop different voltages.
Fix: each stage follower has one emitter per stage finger, and a 1.4 kohm rppd between the reference
follower and the reference base tracks the same base-current drop.

Bias loop phase margin of 41.6 degrees
--------------------------------------
Symptom: bias_loop gave 41.6 degrees with 0.6 pF on the 2 VBE node.
Cause: the 1.4 kohm resistor at the reference base adds a pole inside the loop.
Fix: 2.4 pF on the 2 VBE node, which gives 60 degrees or more at every corner.

Output stage oscillating in load-pull
-------------------------------------
Symptom: with a 16 ohm base resistor a finger, the stage oscillated near 38 GHz at many loads at tt, and
with 78 ohm nearly every load oscillated at fast_cold.
Cause: K of the stage was about 0.6 at 60 GHz (0.86 at fast_cold with 78 ohm).
Fix: 120 ohm a finger (rsil 1 x 16 um), which gives K of about 1.1 at fast_cold. It costs about 4.5 dB of
stage gain at every corner, which is the main cause of the S21 shortfall at slow_hot.

Divide-by-two in the load-pull testbench
----------------------------------------
Symptom: at Gamma = -0.3 and tt, output power collapsed while the supply current jumped.
Cause: lossless tuners let the driven stage divide by two.
Fix: a 50 ohm trap at 30 GHz at the stage input stands for the driver's output conductance. The load-pull
records state it, and stability at f0/2 is left to the amplifier's testbenches.

Oscillation at 21 GHz after the output stage changed
----------------------------------------------------
Symptom: mu of 0.83 at 22 GHz and a 21 GHz oscillation in the drive testbench, with 31.5 mA of idle
supply current.
Cause: the networks had been tuned around the 8-finger output stage with 24 ohm base resistors, and the
6-finger stage with 120 ohm presents other impedances to match_23 and match_out.
Fix: all networks retuned in the specified order around the chosen stage and load.

Oscillation at 17 GHz with mu above 1 everywhere
------------------------------------------------
Symptom: the drive testbench at tt found its first step unsettled (Pout moved 2.8 dB between windows) and
the supply current rose from 14.5 to 19.9 mA within 3 ns, with 1.3 V of 17 GHz swing on the output
collectors. The sp testbench gave mu of at least 1.02 over 0.1 to 120 GHz at every corner.
Cause: a loop around the driver, whose base sees the 641 pH feed inductor and whose collector sees
match_23, oscillates inside the amplifier. Mu is built from the port S-parameters, so it does not show an
inner loop.
Fix: a 100 ohm rppd with 1 pF (cap_cmim) from the driver base to ground in match_12, which costs about
1 dB of S21. The kick testbench (project rows ``kick_c3`` and ``kick_c2``) now holds the ringing after a
20 ps current kick: the ratio of late to early ringing is 0.003 at tt, against 0.96 without the branch.

Supply lead resonance of 25 ohm
-------------------------------
Symptom: the coldend testbench found the VCC node peaking at 25.3 ohm near 1.74 GHz at tt, and the kick
testbench left 1 mV of slow ringing on every collector.
Cause: each damping branch (10 ohm and 2.4 pF) was about the size of the undamped cold-end capacitor beside
it, so at the lead resonance most of the current bypassed the resistor.
Fix: 14 ohm and 7.4 pF in each of the three VCC damping branches, which holds the peak to 7.7 ohm and the
slow ringing to a few microvolts.

Pre-driver overdriven past the end of the sweep
-----------------------------------------------
Symptom: 2.15 V of peak VCE and 19 mA of peak emitter current on the pre-driver at tt.
Cause: the staircase went on to +10 dBm available, 11 dB past the 6 dB compression point at tt, and the
figures were taken over the whole run.
Fix: the sweep ends at the first step compressed by 6 dB, and every figure is taken up to the end of that
step. The staircase now stops at +6 dBm, enough for 6 dB of compression at slow_hot (reached at +2 dBm).

Measures failing on their second print
--------------------------------------
Symptom: pdc_mw read "failed" in the quiescent testbench although its inputs were measured.
Cause: a ``run`` in the control block ran the transient a second time, after which the ``param`` measures
could no longer see the deck's parameters.
Fix: the deck leaves the run to batch mode and keeps only ``set num_threads=1`` in its control block.

Transient stall at fast_cold and 55 GHz
---------------------------------------
Symptom: "Timestep too small" at 96.6 ns in the reference follower of the bias cell, in the drive sweep at
fast_cold and 55 GHz.
Cause: the last step (+10 dBm available) drove the stages far past compression and the reference
follower's current towards zero, where its self-heating model stalls.
Fix: the staircase stops at +6 dBm, which still reaches 6 dB of compression at every corner.

DC loop gain of the bias loop
-----------------------------
Symptom: bias_loop prints a DC loop gain of about 52 dB with a phase of -180 degrees.
Cause: ngspice's small-signal model of HBT self-heating has the wrong sign below about 30 MHz (-36 uS in
AC against +45 uS from a DC sweep). The phase margin moves by only 0.3 degrees with self-heating off.
Fix: none yet. The DC loop gain is printed but is not a figure of any row, and the records say it is not
trustworthy.

Oscillation at 14.5 GHz with mu above 1
---------------------------------------
Symptom: after the output stage's base resistors were cut from 120 to about 40 ohm a finger, the kick
testbench rang with 3 to 4 V peak to peak at the output collector at every corner, while mu from the port
S-parameters stayed at 1.02 or more.
Cause: the output stage with inductive feeds at its base and collector forms a tuned-base, tuned-collector
oscillator through its base-collector capacitance near 15 GHz. S-parameters taken at an unstable operating
point do not show it.
Fix: a damping branch at the output stage's base (match_23) and collector (match_out), each a resistor
behind a 60 GHz parallel trap (100 pH with 70 fF) and a 1 pF block, so that it is resistive near 15 GHz and
open in the band. The same branch replaces the 100 ohm and 1 pF branch at the driver base.

Ringing read from the bias network's recovery
---------------------------------------------
Symptom: decay_c2 of 0.016 at tt and 0.05 at slow_hot against the tightened 0.01, with 40 uV left at the
driver collector 3 ns after the kick.
Cause: the peak-to-peak over each window also held the slow recovery of VB2 after the kick's charge; the
ring itself had fallen to 3 uV.
Fix: the kick post script fits a quadratic over each window and reads the peak-to-peak of the rest.

One supply node for three collector feeds
-----------------------------------------
Symptom: 0.11 V of 65 GHz signal on VCC at slow_hot, S12 about 6 dB above the value with separate cold
ends, and 2 dB of S21 that moved with the number of cold-end capacitors on VCC.
Cause: the three collector feed inductors ended on one VCC node, so each cold-end capacitor carried all three
stages' currents and coupled the output back into the pre-driver.
Fix: each collector feed ends on its own cold end (2.2 pF with its damping branch), fed from VCC through
100 pH, which isolates it at 60 GHz.

Networks tuned without the drawn core's wiring
----------------------------------------------
Symptom: S21 at tt fell by 2.2 dB from the schematic to the extracted core, and mu at fast_cold fell to 0.46
near 53 GHz.
Cause: the driver collector's 9 fF of wiring detuned match_23, and the extraction adds base-to-emitter and
collector-to-emitter capacitance in every finger.
Fix: the interstage networks and damping branches were tuned again on the extracted core's netlist, as
signoff simulates it, at tt, slow_hot, slow_cold, fast_cold and the fast-transistor crossing.

Substrate tie contacts too near the active edge
-----------------------------------------------
Symptom: 40 Cnt.c errors in the drawn stages' substrate ties.
Cause: in a 2.45 um tie, Magic's contact array left 0.065 um of active around the cuts, against 0.07 um.
Fix: a 2.3 um tie, which leaves 0.17 um.

Collector wiring load of the first drawing
------------------------------------------
Symptom: 12.1 fF from the driver collector to VSS and 2.2 fF to the emitters, costing 1.5 dB of driver gain
at tt.
Cause: long Metal1 runs and wide via stacks up to a collector bar placed above the row.
Fix: a 1.85 um via stack straight up from each collector contact to a 1.7 um TopMetal1 bar over the fingers,
which brings the load to 9.2 fF.

Drive testbench probes lost in the extracted core
-------------------------------------------------
Symptom: "no such device" in the drive testbench once the driver and output stage were extracted.
Cause: only the ports were labelled, so the extraction named the inner nets after the kit cell's own labels
and renumbered the transistors.
Fix: every finger's base and emitter net is labelled (b1, e1 and so on) in the top cell, which keeps the
schematic's net and device names in the extracted netlist.

Gain 0.2 dB under S21 at the first step
---------------------------------------
Symptom: 0.200 dB between the first step's gain and S21 at fast_cold, with gear integration at 0.25 ps.
Cause: gear's numerical damping, which grows with the 37 dB of gain.
Fix: trapezoidal integration in the drive deck, which gives 0.065 dB.

Drive sweep over its CPU budget
-------------------------------
Symptom: 574 CPU seconds for an 11-step sweep with fixed 10 ns holds at fast_cold.
Cause: about 1.1 ms a time point, with most steps held far longer than their settling needed.
Fix: each step holds at least 4 ns and then in 0.5 ns pieces until it has settled, and the sweep stops at
6 dB of compression.

Envelope ramp lost in a B-source
--------------------------------
Symptom: the envelope jumped in one time step instead of ramping.
Cause: ngspice misread a brace expression with a unit scale inside the B-source.
Fix: the ramp is written as a plain division by the ramp parameter.

Self-heating stall in the reference follower (fast and hot, 1.14 V)
-------------------------------------------------------------------
Symptom: "timestep too small" in the reference follower as the 55 GHz drive sweep stepped from +2 to
+4 dBm available, at ff, bcs, 1.14 V and 105 C.
Cause: the bias loop held steady (V(IREF) within 0.15 mV), but 26 mV of 55 GHz ripple on VCC drove the
follower's forward-biased base-collector junction to +-15 uA of RF base current against 0.27 uA DC, and the
VBIC self-heating model stalled. With self-heating off on that one transistor the sweep ran to +6 dBm.
Fix: every follower collector is fed from VCC through an RC filter of about 9 ohm and 4 pF.

Bias loop margin of 27.5 degrees with the temperature law
---------------------------------------------------------
Symptom: the first design of the temperature law left 27.5 degrees of phase margin.
Cause: the large resistor at the reference base (13.3 kohm) and the Miller load of the reference bases put
a pole near 200 MHz inside the loop.
Fix: 0.6 pF across that resistor, sized between an overshoot doublet (less) and a slow tail (more).

Pre-driver mismatch set by its own fingers
------------------------------------------
Symptom: about 17 % at three sigma in the pre-driver current, most of it with the bias cell's mismatch off.
Cause: self-heating cancels much of the ballast, so an area draw moves a finger's current by 0.8 to 0.9 of its
sigma, not the half that the budget assumed.
Fix: nine repeated instances in each bias group hold the total at 18.4 % against 20 %. A third pre-driver
finger would give more room and is not built.

Coincident pins joined by xschem
--------------------------------
Symptom: in a draft of the bias cell, two transistors of different groups shared a node.
Cause: xschem joins pins that sit at the same coordinates.
Fix: wider spacing, and each generated netlist is compared with the intended connections before use.

Driver gain at slow_hot held down by stability at fast_cold
-----------------------------------------------------------
Symptom: the driver's own row (at least 7 dB of power gain in place) reads 6.75 dB at slow_hot on the extracted
driver, and every change that reached 7 dB (22 % more driver current, or a lighter load through match_23)
brought the amplifier's mu at fast_cold under 1 near 49 to 50 GHz.
Cause: the driver's gain spreads by about 5 dB between slow_hot and fast_cold, and the gain at fast_cold is
already at the edge of stability. A steeper temperature law would move gain from the cold to the hot corner, but
the larger follower tap it needs drops more VBE at every temperature, and the followers are at their largest Nx.
Fix: none within the present bias cell. The row is recorded as out of reach (runs/driver_gain_1.txt to
runs/driver_gain_3.txt); the amplifier's own S21 row holds 13.0 dB at slow_hot.

Copied bias sizes do not break the quiescent power
--------------------------------------------------
Symptom: planted slips that copy a resistor size from another stage of the bias cell (RP3 sized as RP1 or
RBR, RFR sized as RS2 or RS3) left the quiescent power at 31 to 40 mW, under the 40 mW row.
Cause: the stage ballasts and the follower tap limit how far a stage current can move.
Fix: the planted quiescent fault ties RP3's lower pin to VCC, which gives 51.2 mW at tt.

Model sections short of the amplifier's gain
--------------------------------------------
Symptom: the section gains at small drive summed 0.34 to 0.5 dB under S21 at 60 GHz.
Cause: the stages couple at 60 GHz through the shared supply node and the 3 pH emitter return, which a
stage run without its neighbours leaves out. Section 1 also read 0.4 dB low when match_23 was closed by the
output stage's plain input impedance.
Fix: every stage run keeps all three stages on the shared supply and return, the others idle, and section 1's
termination is solved from three AC runs so that the driver sees its in-place input impedance.

Output stage oscillating in its model run at fast_cold
------------------------------------------------------
Symptom: the first step of section 3's sweep at fast_cold never settled (supply current moving by 15 %).
Cause: the testbench's 5 nH bias choke resonated with the output stage's input near 4.1 GHz.
Fix: 200 ohm beside the choke.

Model PAE low at slow_hot
-------------------------
Symptom: the model's peak PAE was 9.78 % at slow_hot while the transistors give 10.06 %, with Pout within
0.3 dB.
Cause: each section's supply current ran 2 to 3 % high (driver 0.5 mA, output stage 0.7 mA). A stage run saw
a series branch beside a 5 nH choke that presented the stage before it at 60 GHz only, so its harmonics and
its base feed met other impedances than in the amplifier. Part of the output stage's excess stays with any
passive source: driven by the real driver (read from section 2's sweep) it draws 14.5 mA at 0.2 dBm in,
against 15.1 mA behind a passive network, as the driver's waveform is not a clean sine.
Fix: sections 2 and 3 are driven through the real match_12 and match_23, base feed included, from a
collector network (r behind a dc block, in parallel with c) that makes them present the previous section's
output impedance. PAE at slow_hot is 10.02 % (runs/pae_model_1.txt to runs/pae_model_3.txt).

Driver section at slow_cold follows no Rapp curve
-------------------------------------------------
Symptom: the model testbench stopped at slow_cold on section 2's fit (0.40 dB rms against 0.3 dB).
Cause: at slow_cold the driver's gain fell by 1.3 dB, held over 8 dB of drive, then fell steeply (behind the
choke of that revision; 0.95 dB and 4 dB behind the real match_12, runs/model.txt): its
class-A current runs out first, then the rectified base current raises its bias. A Rapp curve has one knee.
Fix: the AM-AM law takes an early gain step (size and centre fitted, -6 to +3 dB) before its Rapp saturation,
and the gain at zero drive is fitted within 1 dB of the first step's. Section 2 at slow_cold fits to 0.04 dB
rms.

AM-AM fit that never finished at fast_cold
------------------------------------------
Symptom: with the early step, section 1's fit at fast_cold ended "did not converge from any start".
Cause: the pre-driver's sweep stops well short of its saturation, so saturated power and smoothness trade
against each other along a flat valley, and the search used up its default 500 evaluations creeping along
it (status: maximum number of function evaluations).
Fix: up to 5000 evaluations; the search then stops on its own tolerance after about 600. The residual gate is
unchanged.

Model sweeps one after another
------------------------------
Symptom: the model testbench took 11 to 19 minutes of CPU in its stage sweeps at one corner in CI, the
critical path of CI and of the model fault.
Cause: the sections were swept 3, 2, 1 in turn, each taking its end point from the sweeps after it.
Fix: every stage run keeps the stages after the swept one driven, up to a passive load, and ends when that
chain is compressed by 8 dB, so the three sweeps run at once. Section 1's chain ends at the driver, so its
sweep runs past the whole amplifier's end point, and its fit still stops there.

Model fault not judged
----------------------
Symptom: with the output stage drawn with three fingers, signoff found no catch on psat_model, since two of
its four runs gave no value, though slow_hot and slow_cold fell to 4.58 and 4.79 dBm.
Cause: at tt the model testbench's whole sweep runs the drive testbench's deck, whose probes name every
finger of the six-finger stage ("v(xdut.c3) - v(xdut.xout.e4)" invalid); at fast_cold the pre-driver's
supply current, fitted over a range that showed no knee, came out rising faster past its knee than below it,
and the fit refused it.
Fix: the drive deck keeps its finger probes behind a parameter, which the model testbench's whole sweep
turns off and reads the power figures only; the supply law's order past the knee is fitted as a share of
the order below it, so the law cannot rise faster past its knee. With the fault the model gives 4.72 dBm at
tt (model_psat 1.16 dB) and 7.02 dBm at fast_cold.

make corners failing on the model testbench
-------------------------------------------
Symptom: make corners ended in error: its model runs at slow_hot, slow_cold and fast_cold exited with 1.
Cause: signoff sim --corner holds every row at the corner it is given, so model_gain and model_psat, which
compare with the whole transistor sweep that the model testbench runs at tt alone, had no value there.
Every model row with a value was met.
Fix: make corners runs the model testbench at tt only, and says so in runs/corners.txt; CI's signoff run
holds the model at every corner (runs/model.txt).

Recovered singular matrix read as a failure
-------------------------------------------
Symptom: in a copy with the three-finger output stage, the model testbench stopped at slow_hot on
"Warning: singular matrix" in its driver-termination AC run.
Cause: the operating point's first Newton run met a singular matrix in the bias cell, and ngspice's dynamic
gmin stepping then completed; the log check took any singular matrix as an error.
Fix: a singular matrix followed by a completed gmin or source stepping counts as solved; any other one
still stops the testbench (tests/test_model.py).

Stage returns that the drawn bars could not give
------------------------------------------------
Symptom: with each stage on its own emitter return, mu where S21 is at least 0 dB fell to 0.34 at 59 GHz at
fast_cold with 10 pH on the pre-driver, and the driver's gain fell 11 dB with 12 pH (sp at fast_cold,
extracted driver and output stage). The top metal 2 bars of the drawn cells, 11.2 um over the substrate,
give 14 to 24 pH by the wide-microstrip estimate.
Cause: the bars have no ground under them, so their height over ground is the whole metal stack.
Fix: each bar lies over the top metal 1 ground sheet of the network before its stage (h = 2.8 um) and is tied
to it at its middle, which gives 1.58, 2.37 and 3.34 pH (spice/vband_pa.spice); the stability rows hold from
0 to twice these.

Decoupler resonating with its own stage's return
------------------------------------------------
Symptom: mu where S21 is at least 0 dB fell to 1.04 near 110 GHz at fast_cold once the pre-driver's return
passed about twice its estimate, and the driver's and output stage's decouplers did the same at 2 times.
Cause: each stage's CDEC runs from VCC to the stage's own VSS, so it returns through the emitter return
inductance and forms a series resonance near 100 GHz in the stage's ground.
Fix: RDEC, an rsil of about 12 ohm, in series with CDEC in every stage; mu where S21 is at least 0 dB is
then 1.48 at the estimate and 1.55 at twice it (scratch sp runs at fast_cold, extracted driver and output
stage).

Supply loop near 6 GHz after the retune
---------------------------------------
Symptom: kick_c3 read 0.17 at fast_cold (limit 0.01), with the output collector ringing at 6 GHz, while
mu stayed above 1.5 (signoff sim kick --schematic at fast_cold).
Cause: a larger series capacitor in match_12 (18.3 um in place of 7.71 um) passed more gain at 6 GHz round a
loop that closes through the 0.5 nH package lead. With an ideal supply the ringing vanishes. The
impedance at the output collector peaked at 273 ohm with a Q of 28.
Fix: a damped decoupler at the VCC pad (140 x 140 um cap_cmim with an rsil of about 1.4 ohm), which brings
the Q to 5.5 and kick_c3 to 0.0005 at fast_cold.

Peak collector voltage after the output load moved
--------------------------------------------------
Symptom: vce_peak_band read 2.017 V at 65 GHz and vce_peak 1.992 V at 60 GHz at fast_cold
(signoff sim drive --schematic at fast_cold), against 1.86 V before the retune.
Cause: the output network had been tuned to 21.7 ohm at the collector, and the output stage with 12 ohm base
resistors takes more drive, so its current-limited swing reached the knee.
Fix: the output network set for about 20.4 ohm (9.2 um, 127 pH), between the load-pull choice of 19.4 ohm
and the value that gave PAE margin at slow_hot.

Pre-driver gain in place short at slow_hot
------------------------------------------
Symptom: the pre-driver's own row (at least 7 dB in place at 60 GHz) read 4.15 dB at slow_hot, extracted.
Cause: the base resistors that hold S11 at fast_cold take most of the stage's gain, and the retuned match_12
loads the collector more lightly.
Fix: none within the specification. Halving the base resistance gives 6.39 dB and S11 of -4.2 dB at
fast_cold, and 12 % more current gives 0.17 dB (runs/predriver_gain_1.txt to _3.txt); the row stands out
of reach.

Schematic pre-driver reading a worse S11
----------------------------------------
Symptom: with every cell on its schematic, S11 at fast_cold read -5.95 dB, against -8.99 dB on the drawn
cells (signoff sim sp at fast_cold, with and without --schematic).
Cause: the schematic pre-driver has no wiring capacitance at its input, which the networks are tuned around.
Fix: none needed; the rows are judged on the drawn cells. Runs with --schematic are read for differences
only.

Stale layout pictures
---------------------
Symptom: the committed driver and output-stage pictures differed from their cells.
Cause: they were drawn from the first drawing, with longer base resistors, and not redrawn after it changed.
Fix: make layout-png redraws all three drawn cells from the present drawings.

Model test on the old IREF charge
---------------------------------
Symptom: tests/test_model.py failed its law test once the model testbench charged IREF at 3.3 V.
Cause: the test computed the expected DC power with IREF at 1.6 V.
Fix: the test charges IREF at the 3.3 V rail, as the testbench does.

Model corner file marked with uncommitted changes
-------------------------------------------------
Symptom: a model corner file's head named its revision "with uncommitted changes".
Cause: tracked files were edited while the model testbench ran, and the revision is read at the end of the run.
Fix: corner files are renewed with make model-params from a run of a clean tree.

Transients ten times slower with the new bias cell
--------------------------------------------------
Symptom: once the stage followers grew to 94 instances, the drive, model stage, kick and quiescent
testbenches took about ten times as long a time point.
Cause: the bias cell then held far more devices than the three stages, and ngspice's default sparse solver
reordered and factored the larger matrix at every time point.
Fix: ``klu`` in the ``.option`` line of every transient testbench. The drive sweep at tt takes about 460 CPU
seconds at 60 GHz (signoff sim drive --corner tt), still over the architecture's 4 minutes.

A stopped transient resumed for ever
------------------------------------
Symptom: a drive sweep that met "timestep too small" ran on until signoff's time-out.
Cause: the control loop resumed the transient after each hold, and a stopped transient returned at once with
its time unchanged, so the loop never ended.
Fix: the drive and model stage loops compare the time reached with the time before the resume and end the
run when it has not moved; the post then fails on the missing steps.

Model sections without the supply decoupler
-------------------------------------------
Symptom: the model testbench stopped on its check that the sections give the amplifier's S21, once the
supply decoupler was added to vband_pa.
Cause: the testbenches that repeat the top level from its sections had no decoupler at VCC.
Fix: the decoupler is a cell of its own (supply_decoupler), instanced in vband_pa and in every testbench
that repeats the top level.

Bias followers too weak for the drive
-------------------------------------
Symptom: a bias cell with the stage followers at a third of their current met every bias row but gave PAE of
9.66 % and Psat of 6.43 dBm at slow_hot (runs/bias_efficiency.txt, attempt 1).
Cause: the larger taps and weaker followers let VB3 sag by 51 mV under the rectified base current at
saturation.
Fix: the stage followers and their pull-downs stay as they were, and only the reference followers are cut
(0.33 mA).

Divider taps crossing at the slow_hbt_fast_rc crossing
------------------------------------------------------
Symptom: with the taps moved to the follower bases, the pre-driver and driver currents fell by 9.7 and 10.7 %
at the slow_hbt_fast_rc crossing (runs/bias_efficiency.txt, attempt 2).
Cause: the followers' base current is then a larger share of their current, while RBR and the dividers follow
the resistor corner.
Fix: the taps stay at the follower emitters.

Idle choke too conductive for the driver's output at fast_cold
--------------------------------------------------------------
Symptom: the model testbench stopped at fast_cold with "-10.34-49.77j ohm has no positive real part" in CI.
Cause: section 1's sweep presents the driver's output impedance to the idle output stage by a series branch in
parallel with the 5 nH choke and its 200 ohm damping resistor. At fast_cold the driver's output conductance at
60 GHz is only about 1 mS, less than the 200 ohm resistor's 5 mS, so the branch would need a negative
resistance.
Fix: 2 nH in series with the damping resistor, which cuts its conductance at 60 GHz and keeps it at 4 GHz,
where the choke resonates with the stage input.

Driver collector active at fast_cold
------------------------------------
Symptom: with the choke mended, the model testbench stopped at fast_cold with "match_23 presents
2.837-53.24j ohm only from -1.636-30.69j ohm" (before the base trap of the next note).
Cause: at fast_cold the driver's collector has a negative output resistance at 60 GHz with 50 ohm at the
amplifier input. The amplifier is stable with the output stage on it (mu where S21 is at least 0 dB 1.23),
but no passive source behind match_23 presents the driver's output impedance to section 3.
Fix: the source behind match_12 and match_23 keeps at least 1 ohm of resistance with its reactance. At
fast_cold section 3 is then driven from 8.7-52.0j ohm in place of 1.4-53.6j ohm (signoff sim model
--corner fast_cold on e442fd5), and the testbench says so in its log.

Trap losses at the output stage's base
--------------------------------------
Symptom: the model's peak PAE at slow_hot was 10.48 % against the 10.5 % of its own row (CI run of 0c6a2ef).
Cause: the 60 GHz trap of match_23 (100 pH with Q = 15, about 550 ohm, in series with 46 ohm) took 6.3 % of
the power that reaches the output stage's base, so the driver compressed earlier.
Fix: 150 pH with a 5.4 um cap_cmim (about 880 ohm), which takes 3.9 % and gives 10.79 % on the model at
slow_hot. A 400 pH output trap gave 0.1 point more and brought mu where S21 is at least 0 dB to 1.15 to 1.20 at
fast_cold, so it is not built.

Model fault unjudged at fast_cold
---------------------------------
Symptom: in CI's run of 4bf75c7 the three-finger fault took the model's Psat to 4.79 dBm at slow_hot, but
signoff found no catch, because the faulty model stopped at fast_cold with "section 2 fit is poor:
pout_rms_db 0.3591 over 0.3".
Cause: driving the lighter three-finger stage, the driver's gain at fast_cold rises by 2.7 dB before it
saturates, as its rectified base current raises its bias, and the AM-AM law's early step stopped at +3 dB.
The unfaulted driver at fast_cold already sat on that bound.
Fix: the early step may take -6 to +6 dB. Refitted from that run's sweeps, section 2 then fits to 0.18 dB rms;
the fits at tt, slow_hot and slow_cold are unchanged (tests/test_envelope.py holds a 4 dB rise).

Corner files off their section gains
------------------------------------
Symptom: make model-params refused the files of CI's run of dc5fb6a: the model's gain in model/example.sp
was 0.106, 0.148 and 0.260 dB from the section gains at slow_hot, slow_cold and fast_cold (0.1 dB allowed).
Cause: two things. The example drove the model at -50 dBm, while the section gains are measured at the
stage sweeps' first step, up to 0.1 dB into compression. And at fast_cold the driver's gain falls by 0.4 dB
and then rises by 1 dB before it saturates, which one gain step cannot follow, so its fit sat 0.21 dB under
the first step.
Fix: every corner file carries the available power of the first step (pavs_first_dbm), at which the example
drives the model, and the AM-AM law takes a second gain step, fitted from a fall and a rise at each pair of
drive levels wherever one step leaves more than 0.02 dB rms. Refitted from that run's sweeps, the four files
come within 0.016 to 0.065 dB, and every section fits within 0.11 dB rms.

Shutdown bench stopped before its first point
---------------------------------------------
Symptom: the first run of the shutdown testbench stopped with "TSTOP is invalid, must be greater than
zero" and wrote no raw file (tt).
Cause: the deck's tran line in the control section held a brace expression, ``{toff+5.02u}``, which ngspice
evaluates only on netlist lines.
Fix: the stop time is a ``.csparam`` of the netlist and the control section reads it as ``$&tstop``, as the
drive testbench does.

RF enable post read a rising Pout as settled
--------------------------------------------
Symptom: on a test case whose Pout rises with a 20 ns time constant, so that it is within 0.5 dB only
58 ns after the rising edge and after the falling edge at 50 ns, the post printed a settling time and
exited 0 (tests/test_rf_enable.py).
Cause: the settled value is the mean over the last 5 ns before the falling edge, which moved with the
rising Pout, and the post only asked that the last point outside 0.5 dB lie before that window.
Fix: Pout may move at most 0.1 dB about that mean inside the window, or the post fails with "never
settled".

The envelope model's fault slowed by a third fault beside it
------------------------------------------------------------
Symptom: in CI's run of 534cef8 the faults check of vband_pa.toml took 879 s against 535 to 553 s before, and
the whole run 2254 s, over the 30-minute aim.
Cause: the shutdown fault joined the two faults of that configuration, and each of the three faults was
given two of the eight cores. The model's four corner runs under the three-finger fault then went two at a
time, while the shutdown and quiescent faults ended in 8 s and left their cores idle.
Fix: the modes' testbenches, rows and fault have a configuration of their own, signoff/vband_pa_modes.toml,
with the specification's corners and the same extracted stages; run alone it takes about 10 s.

CI over its 30 minutes with cores idle
--------------------------------------
Symptom: CI's run of d7b018f took 32.0 minutes (spec check 1309 s), while the same testbenches had taken 28.9
minutes on 975eb1e; its drive runs each took about 15 % longer than then.
Cause: signoff ran one testbench run a core. The four model runs, each keeping up to four ngspice processes
busy, and the four drive runs held all eight places from the start, so the two band-edge drive runs waited
745 s for a place and ran on to 1307 s, the last 470 s alone with six cores idle.
Fix: make test gives signoff run a quarter more runs than cores (-j 10 on 8), which starts the band-edge runs
131 s in; the spec check took 1026 s and the whole run 27.8 minutes (CI's run of db490e2).

Mutual inductance of the dual die not accepted inside its subcircuit
--------------------------------------------------------------------
Symptom: a K element in vband_pa_dual naming the two channels' inductors (l.xa.xmout.xlcollector.lmain)
stopped ngspice with "coupling to non-existent inductor l.xd.l.xa.x1.lmain".
Cause: ngspice resolves a K element inside a subcircuit only against inductors of that subcircuit's own
level, and prefixes the name it is given with the instance path.
Fix: the thirteen K elements stand in spice/vband_pa_dual_mutual.spice, which every dual testbench includes
at the top level after its instance XDUT; tests/test_dual_coupling.py holds their inductor values to the
networks' own.

Saturated dual runs stopped in their first femtoseconds
-------------------------------------------------------
Symptom: the saturated crosstalk transient stopped with "timestep too small" between 1e-17 and 6e-15 s
after the operating point, in channel A's reference (ref_collector or its follower), in 7 of 16 test decks
and in one to three of the four signoff runs a corner; moving the drive's start, the integration method,
klu, itl4 or rshunt only moved the failures between decks.
Cause: the die hung on inductors alone. At femtosecond steps the supply and ground leads' companion
conductance vanishes, and only the two 1 Mohm reference loads held the potential of the whole die against
the board, so Newton could not settle that near-floating mode.
Fix: each channel's back to the grounded paddle through the 280 um bulk (560 ohm with 94 fF, an estimate in
dual_coupling.spice). With it every one of the 16 decks starts, with joins of 1 mohm or 1 ohm and with gear
or trapezoidal integration.

Crosstalk rose with spacing
---------------------------
Symptom: with the backs in place, make dual-spacing gave -57.8, -59.9, -59.3 and -56.5 dB at 100, 200, 300
and 400 um, where the crosstalk must fall with spacing.
Cause: the single 100 um die-ground strap (140 pH at 300 um, 209 pH at 400 um) resonated with the two backs'
capacitance in series (47 fF) at 64 and 50 GHz, in the band, and the ground loop's current grew as the strap
lengthened.
Fix: five strap bars on a 200 um pitch (49 pH at 300 um, 78 pH at 400 um) put that resonance at 105 and 83 GHz;
the crosstalk is -57.9, -60.5, -61.6 and -61.9 dB (make dual-spacing, tt).

Drive runs past signoff's 30 minutes on a slower machine
--------------------------------------------------------
Symptom: CI's run of 30b3288 ended its vband_pa spec check in ERROR after 2077 s: the drive runs at 60 GHz at
slow_cold and fast_cold had not finished after 30 minutes, and the other four took 1556 to 1785 s.
Cause: the machine was slower than those of the earlier CI runs (pytest 130 s against 46 to 55 s; signoff sim
of the drive bench at tt with no other simulation running, 935 s against 786 s in CI's run of 0e2a207), and
ten runs shared eight cores, so drive runs of 698 to 895 s there left no margin under the bench's default
time-out.
Fix: the drive bench is given 60 minutes (minutes = 60 in signoff/vband_pa.toml), as the model bench already
was; no row, deck or drive step changed.
