Design review
=============

The plan was reviewed against the specification before design work started. Its findings rest on
calculations from the npn13G2 card, and no simulation was run for them. The table keeps every finding,
the fix taken into the architecture, and the test or run that shows whether the fix holds. The state
column says what has been run so far. Its figures come from the extracted driver and output stage, with
the rest of the amplifier on its schematic, from ``signoff sim`` at the corner named, unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 24 24 12

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - DR-1
     - serious
     - 8 to 10 single-emitter fingers into 55 ohm are knee-limited to 3.1 to 4.7 dBm at
       slow_hot, and more fingers at 55 ohm reach 2.0 V of peak VCE at fast_cold.
     - A finger is npn13G2 Nx=2 with its own rsil ballast. The output stage has 6 to 8 fingers
       into 25 to 40 ohm, its load chosen from load-pull contours.
     - ``make loadpull FINGERS=3``, ``6`` and ``8`` (records in ``runs/``), and the drive bench
       printing Psat, peak VCE and each emitter's peak current.
     - Load-pull run at 3, 6 and 8 fingers; 6 fingers and 19.4 ohm (``runs/loadpull_choice.txt``).
       Peak VCE is met at every corner on the extracted core (1.86 V at fast_cold, 60 GHz). Open on
       current: the drive testbench gives up to 12.4 mA of peak emitter current a finger at fast_cold
       (about 6 mA an emitter), above the 2.5 mA an emitter of the budget and the card's 3 mA.
   * - DR-2
     - serious
     - slow_hot costs 2 to 3 dB a stage and the capacitor spread moves the networks' centre, so
       S21 at 65 GHz falls to 9.6 to 12 dB.
     - Budget of 24 dB at typical, networks centred and widened for the spread, flatness tuned at
       slow_hot and fast_cold.
     - sp at slow_hot, slow_cold and fast_cold with stage gains (``runs/sp_corners.txt``), locked
       rows ``s21`` and ``function`` at every corner.
     - Met on the extracted core: S21 least 13.0 dB at slow_hot and 18.4 dB at slow_cold, transient gain
       15.1 dB at slow_hot (RV-1, make corners, runs/corners.txt).
   * - DR-3
     - serious
     - One VBn for ballasted and bare stages runs bare fingers at up to twice their current, and a
       ratio set by degeneration drifts by -15 to +20 % over temperature.
     - The same finger and ballast in every stage and in the reference. Other densities come from
       follower density ratios.
     - Bias bench at all four corners with the project's rows ``bias_pre``, ``bias_drv``,
       ``bias_out`` (within 10 % of 1.2 mA). Crossings and 20 mismatch samples not run yet.
     - Superseded by RV-9 and RV-13: the rows now hold each stage within 10 % of a current that rises
       with absolute temperature, and a 3-sigma mismatch row holds 20 % (``runs/bias_corners.txt``,
       ``runs/bias_mismatch.txt``).
   * - DR-4
     - serious
     - With the VBn decouplers on the reference loop's output, the loop crosses near 2 GHz with
       20 to 35 degrees of margin.
     - The reference follower drives only the reference base. The stage followers and decouplers
       hang outside the loop, and 2.4 pF on the 2 VBE node is the dominant pole.
     - Locked row ``bias_loop`` at every corner, and the IREF and VCC step transient
       (``runs/bias_step_tt.txt``).
     - Met: 60 degrees or more at every corner.
   * - DR-5
     - serious
     - A damping resistor in series with a cold-end capacitor drops the base inductor's Q from 15
       to 4 and costs about 4.5 dB of S21.
     - An undamped cap_cmim at every cold end, damping in a separate rppd and cap_cmim branch.
     - Bench ``coldend``: each cold end's impedance over the band and the VCC peak near the lead
       resonance.
     - Met: each collector feed now has its own cold end, held by the rows coldend_c1 to coldend_c3
       (about 1.4 ohm at tt), and coldend_vb1 to coldend_vb3 (about 0.7 ohm). The VCC node peaks at 6.5
       ohm near 1.3 GHz at tt.
   * - DR-6
     - serious
     - ind_q15 as L in series with wL/15 keeps 2.5 to 5.7 ohm at DC, about 70 mV off a collector.
     - DC resistance of the metal (0.5 ohm per 100 pH) and a skin branch that sets Q = 15 at
       60 GHz, Q rising above.
     - ``tests/test_ind_q15.py`` from an AC run: Q at 60 GHz within 15 +/- 0.5, Q at 120 GHz at
       least 15, DC resistance as estimated.
     - Met.
   * - DR-7
     - serious
     - Two 10-cycle windows see 3.4 % of a 4.9 ns thermal tail, and a failed measure reads as
       settled.
     - One transient from the converged operating point, windows at least 2.5 ns apart on Pout
       and supply current, any failed measure or a sweep short of 6 dB fails the run.
     - ``tests/test_settle.py`` and ``tests/test_drive.py`` (a 1 dB tail of 4.9 ns judged
       unsettled, a missing window fails). ``make long-hold`` reruns the tt sweep at five times the
       hold.
     - Met. At tt the long hold moves Pout by 0.023 dB at most, Psat by 0.016 dB and peak PAE by
       0.006 points (runs/long_hold.txt).
   * - DR-8
     - serious
     - Sections fitted between their real networks count two networks twice, or drive a 300 ohm
       port from 50 ohm, so model_gain fails.
     - Each network in exactly one section, each stage run through a passive network with the
       previous section's output impedance.
     - Model bench prints the sum of section gains; rows ``model_gain`` and ``model_psat``, and the
       project row ``model_sections`` (at most 0.2 dB).
     - Met. Sections 2 and 3 are driven through the real match_12 and match_23 from a collector
       network that makes each present the previous section's output impedance at 60 GHz; the
       section sums miss S21 by 0.048 / 0.0004 / 0.013 / 0.145 dB at tt / slow_hot / slow_cold /
       fast_cold (``signoff sim signoff/vband_pa.toml model --corner C --samples 0``, extracted
       driver and output stage), and the datasheet's tables give the CI run's.
   * - DR-9
     - serious
     - With the whole sweep run twice per corner, the critical path is 29 to 43 min, not 12.
     - Budget by critical path, the whole sweep inside the model bench at tt only, faults aimed at
       short benches.
     - ``.ci/run`` timed on a clean clone, each step's wall time recorded in ``runs/ci_timing.txt``.
     - Met: 1062 s on a clean clone of 931ff53 (spec 661 s, faults 355 s), runs/ci_timing.txt.
       The model fault is aimed at psat_model, which runs the model bench at four corners, not at
       a short bench; the stage sweeps run at once, so its critical path is one corner's model
       bench. Each drive and stage sweep is still over its CPU budget under the check's load.
   * - DR-10
     - minor
     - The reference HBT's VCE of 1.57 to 1.75 V is above the card's 1.6 V.
     - An rppd between the 2 VBE node and the reference collector.
     - Bias bench prints the largest DC VCE of any bias HBT; project row ``bias_vce``.
     - Met at every corner (runs/bias_corners.txt).
   * - DR-11
     - minor
     - The followers run with their base-collector junction forward biased by up to 0.72 V,
       outside the card's fitted range.
     - None within the topology. The extrapolation is stated.
     - Bias bench prints each follower's current gain and base-collector voltage.
     - Printed at every corner by the bias testbench (runs/bias_corners.txt).
   * - DR-12
     - minor
     - Drawn stages had no VCC port for their own decoupling, and an sp grid of 20 points a decade
       can step over a lead resonance.
     - Stage cells have VCC. The sp grid is 100 points a decade up to 10 GHz.
     - LVS of the drawn cells with VCC, ``mu_min`` on the dense grid.
     - Met: the driver and output stage pass LVS with VCC and their decoupling capacitor.
   * - DR-13
     - minor
     - A stage input near 7 - j30 ohm costs 1.1 dB to resonate, above the 1.0 dB budget of
       match_in.
     - Network losses budgeted at 1.1, 1.4, 1.4 and 0.8 dB.
     - The stage_gain testbench prints each network's loss between the real impedances around it.
     - Met at tt, slow_hot and fast_cold: match_in 0.70 / 0.64 / 1.00 dB, match_12 1.33 / 1.37 /
       1.29 dB, match_23 0.51 / 0.50 / 0.63 dB, match_out 0.52 / 0.52 / 0.53 dB (``signoff sim
       signoff/output_stage.toml stage_gain --corner C --samples 0``).
   * - DR-14
     - minor
     - A model error printed with its sign passes a 1 dB maximum when the model is 3 dB low.
     - Print the absolute error.
     - ``tests/test_compare.py`` and ``tests/test_model.py`` feed -3 and +3 dB, and both must fail.
     - Met. The model bench prints ``gain_error_db`` and ``psat_error_db`` as absolute values.
   * - DR-15
     - minor
     - A memoryless 60 GHz model is flat while the amplifier droops 2 dB at the band edges.
     - Band-wide records add the corner's S21 as a linear filter.
     - Model against transistors at 55 and 65 GHz at tt, ``make model-band``.
     - Recorded in runs/model_band.txt (make model-band, tt, extracted core against the present
       model): gain error 0.08 / 0.04 dB and Psat error 0.70 / 0.38 dB at 55 / 65 GHz.
   * - SR-1
     - serious
     - Peak VCE was held only at 60 GHz. A collector load that peaks near a band edge can swing
       further there (a driver at 9.5 mA into 80 ohm reaches 2.02 V at 64 GHz, fast_cold).
     - The drive bench takes its frequency as a parameter, and a project row holds the peak VCE
       of every HBT at 55 and 65 GHz.
     - Project row ``vce_peak_band`` (drive bench at 55 and 65 GHz, fast_cold).
     - Met on the extracted core at fast_cold: 1.78 V at 55 GHz and 1.88 V at 65 GHz (make corners,
       runs/corners.txt).

Review of the first cut
-----------------------

The first cut was run at the four corners, at the four crossings and over 20 mismatch samples, and read
against the revised budgets. Unless a row says otherwise, the figures below come from the extracted driver
and output stage with the rest of the amplifier on its schematic, from ``signoff sim`` at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 24 24 12

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - RV-1
     - serious
     - S21 of 8.6 dB at 65 GHz and slow_hot. The output stage's 120 ohm base resistors cost about
       4.5 dB and the driver base's 100 ohm and 1 pF branch 1.0 dB.
     - Output base resistors of 29 ohm a finger. Every damping branch (driver base, output base,
       output collector) sits behind a 60 GHz trap, so it is resistive near 15 GHz and open in the band.
       Each collector feed has its own cold end. Pre-driver and driver at 1.46 mA a finger.
     - Locked rows ``s21`` and ``function`` at every corner, sp stage gains, kick and mu at fast_cold
       and the crossings. Attempts in ``runs/s21_slow_hot.txt``.
     - Met: S21 13.0 dB at slow_hot, transient gain 15.1 dB there (make corners). S21 at 60 GHz and tt is 23.4 dB,
       short of the 25 dB asked for; the stability at fast_cold and the fast-transistor crossing set
       the limit.
   * - RV-2
     - serious
     - Every stage reached its knee at the end of the fast_cold sweep, and the pre-driver reached
       2.14 V at the Pout maximum.
     - The sweep ends at 6 dB of compression with 1 dB steps from 2 dB. The drive bench prints each
       stage's lowest and highest VCE at the last step.
     - Locked ``vce_peak``, own ``vce_peak_band``, drive bench per-stage VCE at fast_cold.
     - Met at fast_cold (make corners, runs/corners.txt): peak VCE 1.86 V at 60 GHz (output stage),
       pre-driver at most 1.71 V and driver 1.59 V, and 1.88 V at 65 GHz (output stage, pre-driver
       1.81 V).
   * - RV-3
     - serious
     - Fast transistors with slow passives: mu 0.91 near 16 GHz, S22 of -1.8 dB, 0.29 V of ringing
       after a kick, 2.20 V of peak VCE at 65 GHz.
     - The loop near 15 GHz is damped at its cause by the trapped branches of RV-1. The crossing is
       one of the corners the networks were tuned at.
     - ``make corners`` crossing records; sp, kick and drive at the crossing.
     - At fast_hbt_slow_rc on the extracted core: mu 1.023, S22 -14.0 dB, kick decay 0.0001 or less
       and 1.87 V of peak VCE at 60 GHz (``runs/crossings.txt``).
   * - RV-4
     - serious
     - Fast and hot at 1.14 V: the drive sweep at 55 GHz stopped with "timestep too small" in the
       reference follower.
     - The bias loop was not at fault: it held V(IREF) within 0.15 mV, while
       26 mV of 55 GHz ripple on VCC drove the follower's forward-biased base-collector junction
       and its self-heating model stalled. Every follower collector is now fed through an RC
       filter (about 9 ohm and 4 pF).
     - Drive at the crossing at 55, 60 and 65 GHz.
     - Met on the schematic: the drive sweeps at fast_hot_lv run to 6 dB of compression at 55, 60 and 65
       GHz with 1.58, 1.61 and 1.66 V of peak VCE (runs/bias_rv4.txt); on the extracted core 1.62 V at 60 GHz (runs/crossings.txt). Each sweep took about 500 CPU
       seconds on a shared machine, against the 4-minute budget.
   * - RV-5
     - serious
     - Stage currents spread -15 to +38 % over 20 mismatch samples at tt.
     - Reference, reference follower and every stage follower built from repeated identical
       instances. Every stage has at least two fingers.
     - Bias bench over 20 samples (own row, 3 sigma within 20 %), S21 over 10 samples at slow_hot
       (own row), locked ``s21_mismatch`` and ``pdc_mismatch``.
     - Met at tt over the 20 fixed seeds: 3 sigma of 18.4 % (pre-driver), 16.3 % (driver) and 14.6 %
       (output stage), and S21 of 12.0 dB or more over 10 samples at slow_hot. The pre-driver's own two
       fingers set most of its spread (runs/bias_mismatch.txt).
   * - RV-6
     - minor
     - A pending reason blamed the pre-driver alone where the waveforms showed every stage at its knee.
     - Every reason in ``signoff/pending`` states what the runs show.
     - Reading of ``signoff/pending``.
     - Done for this revision.
   * - RV-7
     - minor
     - A 554-line load-pull harness sits in ``benches/``.
     - The harness moves into ``vband/`` with tests.
     - Tree layout.
     - Done. The harness is ``vband/loadpull_run.py`` (``make loadpull``), with its load grid, tuner
       synthesis, stage netlist and oscillation judgement under ``tests/test_loadpull_run.py``.
   * - RV-8
     - minor
     - The kick rows accepted a ring that only halves in 2.5 ns.
     - Kick rows at a decay of 0.01. The post script fits out the bias network's slow recovery, which
       is not ringing.
     - ``kick_c3``, ``kick_c2`` at every corner; ``tests/test_kick.py``.
     - Met at fast_cold with 0.0007 (both collectors).
   * - RV-9
     - serious
     - The output stage is potentially unstable at 60 GHz at fast_cold, so its stabilisation has an
       in-band cost.
     - Stage currents rise with absolute temperature from the same IREF. The output stage's loss is
       what mu of 1 at fast_cold and the fast crossing asks for.
     - sp at fast_cold and the crossings, the bias bench against the law, s21 at slow_hot.
     - mu 1.023 least at every corner, set by the networks at 0.1 GHz, and 1.047 at 48.25 GHz, the least
       near the band, at fast_cold (CI's sp run). Each
       stage current lies within 6.3 % of I0 T / 300.15 K at every corner (runs/bias_corners.txt).
   * - RV-10
     - serious
     - 1.95 V at fast_cold allows about 4.2 dBm into the output stage, which leaves 4.6 dBm at slow_hot.
     - The drive into the output stage at saturation lower at fast_cold than at slow_hot.
     - Drive bench printing ``pin_out_sat_dbm`` at slow_hot and fast_cold.
     - Not met as stated: 4.99 dBm at fast_cold against 3.09 dBm at slow_hot. What it guards is met:
       the output stage peaks at 1.86 V at fast_cold and Psat is 7.1 dBm at slow_hot.
   * - RV-11
     - serious
     - One staircase for every corner needs 22 steps and about 36 minutes of CI.
     - Each corner sets its staircase from its own AC gain inside the one run, with adaptive holds.
     - ``runs/drive_staircase.txt``, ``runs/ci_timing.txt``.
     - Open on CPU time: 153 to 207 CPU seconds a sweep with the first cut's bias cell, and about 500 s at
       fast_hot_lv on a shared machine with the bias cell of 45 HBTs, and 371 to 534 s at the four
       corners under the load of CI's spec check, over the 4-minute budget. CI ran in 1062 s on
       931ff53 (runs/ci_timing.txt).
   * - RV-12
     - serious
     - The first step at fast_cold was past class A, so gain_ss read 0.9 dB under S21.
     - The first step is 10 dB below the output stage's class-A limit.
     - Own row ``gain_minus_s21`` (at most 0.2 dB) at every corner.
     - Met: 0.054 dB at fast_cold, 0.063 dB at slow_hot.
   * - RV-13
     - minor
     - Two instances in a mirror path give about 21 % at three sigma.
     - Repeated instances in the reference, the reference follower and each follower; a mismatch row
       with statistic 3sigma at 20 %.
     - Bias bench over 20 samples.
     - Met: nine repeated instances in each of the reference, the reference follower and every stage
       follower; the 3-sigma rows hold at tt (runs/bias_mismatch.txt). At fast_cold, outside the rows,
       the pre-driver reaches 22.4 %.
Review of the drawn core
------------------------

The landing with the drawn driver and output stage, the envelope model and the datasheet was run on a clean
clone and read as netlists, raw files and extracted netlists, with further S-parameter runs at fast_cold
under the kit's mismatch libraries and with the emitter-return estimate varied. RV-21 comes from the review
of the plan's section on stability and margin. The state column gives the figures of CI's run of 975eb1e
(``.ci/run`` on a clean clone, every gain stage extracted, the bias cell on its schematic) unless it names
another run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 24 24 12

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - RV-14
     - serious
     - S21 peaks below the band at every corner (26.0 dB at 51 GHz at tt, 35.2 dB at 53 GHz at
       fast_cold) and falls 4.5 dB from 55 to 65 GHz.
     - Networks retuned, interstage first and the outer networks after, around a return for each stage.
     - Own rows ``s21_ripple`` (at most 2 dB at tt) and ``s21_peak_in_band`` (at least 0 dB at every
       corner) on the sp testbench.
     - Met: 0.99 dB of ripple at tt; the in-band peak exceeds the greatest S21 below 55 GHz by 0.155 dB at
       slow_hot, the least margin, and by 0.29 to 0.81 dB elsewhere.
   * - RV-15
     - serious
     - The mu row's least value is 1/|S22| of the output network at 0.1 GHz, blind to the active
       minimum, which the mismatch libraries take to 0.979 at 47.75 GHz at fast_cold.
     - mu judged where S21 is at least 0 dB.
     - Own rows ``mu_active`` (at least 1.1 at every corner) and ``mu_active_mismatch`` (at least 1 in 20
       samples at fast_cold).
     - Met: 1.231 at fast_cold, the least corner, near 30 GHz; 1.225 in the worst of 20 samples.
   * - RV-16
     - serious
     - The driver and the output stage share one 3 pH return estimate, and 3.5 pH takes mu to 0.82 at
       fast_cold.
     - Each stage returns to the ground of the network before it through its own bar over that network's
       ground sheet: 1.58, 2.37 and 3.34 pH, estimated beside the inductors in ``spice/vband_pa.spice``.
       Each stage's decoupler carries a series rsil against the resonance with its return.
     - Own rows ``mu_return`` and ``mu_active_return``: the sp testbench at fast_cold with every return
       at 0 and at 2 times its estimate (``kreturn``).
     - Met: mu where S21 is at least 0 dB is 1.165 with the returns at zero and 1.291 at twice the
       estimate; mu over the whole sweep is 1.026 in both.
   * - RV-17
     - serious
     - S21 at slow_hot over 10 mismatch samples reaches 11.8 dB at three sigma.
     - RV-14's retune and RV-18's base trap.
     - Own row ``s21_3sigma_slow_hot`` (at least 12 dB, 3 sigma about the mean of 20 samples).
     - Met: 12.95 dB at three sigma; the every-sample row reads 13.17 dB in the worst of its 10 samples.
   * - RV-18
     - serious
     - Peak PAE at slow_hot is 9.86 % on the transistors and 9.83 % on the model with IREF charged at
       3.3 V.
     - IREF charged at 3.3 V in every testbench; the reference followers cut from 2.3 to 0.33 mA
       (``runs/bias_efficiency.txt``); the base trap of match_23 on 150 pH, which loses 3.9 % of the
       power at the output stage's base in place of 6.3 % (``runs/pae_slow_hot_traps.txt``).
     - Own row ``pae_model_slow_hot`` (at least 10.5 %).
     - Met: 10.84 % on the model and 11.04 % on the transistors at slow_hot.
   * - RV-19
     - minor
     - At saturation an output finger peaks at 12.8 mA at fast_cold, against the card's fitted 3 mA per
       emitter (6 mA a finger).
     - The drive testbench prints each stage's largest per-finger average and peak emitter current at the
       last step; the datasheet states the peak against the card's range.
     - Own row ``ie_avg`` (at most 6 mA at every corner).
     - Met: 5.38 mA at fast_cold, the most. The peaks stay outside the fitted range: 11.8 mA for an output
       finger and 13.2 mA for a driver finger at fast_cold (14.5 mA at 65 GHz), stated in the datasheet.
   * - RV-20
     - minor
     - The IREF node sits at 1.5 to 1.76 V, above VCC at the cold corners.
     - Stated in the datasheet: IREF comes from the 3.3 V rail with 2.1 V of compliance.
     - Datasheet, operating conditions.
     - Stated; a reference node under 1.14 V is not built.
   * - RV-21
     - serious
     - A margin row on mu above 1 GHz fails at every corner before any design work, because up to about
       15 GHz mu is 1/|S22| of match_out's shunt inductor.
     - The margin judged where S21 is at least 0 dB; the locked row keeps 0.1 to 120 GHz.
     - RV-15's rows.
     - Met with RV-15.
   * - RV-28
     - minor
     - RFIN and RFOUT read as pads, though every row is judged without pad capacitance.
     - Condition stated; the README names RF ports.
     - Datasheet, operating conditions.
     - Stated; no row covers an RF pad's capacitance.

Review of the modes
-------------------

RV-25 to RV-27 come from the review of the plan's section on modes. The state column gives the figures of
CI's run of db490e2 (``.ci/run`` on a clean clone, every gain stage extracted, the bias cell on its schematic)
unless it names another run. RV-22 to RV-24 belong to the second channel and stand in its own section below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 24 24 12

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - RV-25
     - serious
     - A 60 GHz enable and disable of 210 to 250 ns costs 1800 to 2100 CPU s a corner, and CI would reach
       36 to 40 minutes.
     - In CI: the shutdown and enable testbenches without RF (about 4 s a corner) and the sp testbench over
       the reference current. The RF enable is a make target, never in CI.
     - CI timing record (``runs/ci_timing.txt``); ``make rf-enable`` (``runs/rf_enable.txt``).
     - Done: CI took 27.8 minutes on db490e2, and 27.7 minutes on 0e2a207 with the dual die's saturated
       runs of 3 ns from the operating point (66 to 73 s each); the RF enable of 172 ns took 1303 s at tt and 1483 s at fast_cold, each on one
       thread with up to five other runs on the machine (its rusage files in ``build/rf_enable``).
   * - RV-26
     - minor
     - With IREF at zero the 2 VBE node drains through the reference followers' base current, so the supply
       current stays above 1 uA for microseconds and a read at 100 ns sees milliamperes.
     - The shutdown current read at 5 us after the edge, from the settled on state, with its collapse time
       printed; the disable judged on the stage currents; the 120 kohm bleed on the 2 VBE node, counted in
       the bias rows and the quiescent power.
     - Own rows ``shutdown_current`` (at most 1 uA), ``enable_settle`` and ``disable_fall`` (at most 100 ns
       each) at every corner; the planted fault with the bleed tied to VCC, caught by ``shutdown_current``.
     - Met: 0.016 uA at slow_cold, the most, under 1 uA from 0.65 to 0.85 us after the edge (3.5 to 4.8 us
       without the bleed, ``runs/shutdown_bleed.txt``); enable 59.1 ns at slow_cold, disable 27.6 ns at
       slow_hot.
   * - RV-27
     - minor
     - Driven at tt's saturation drive, fast_cold sits near 13 dB of compression during the RF enable,
       where no peak-VCE row is judged.
     - Each corner driven at the available power where its own drive sweep gives Psat; each stage's peak
       VCE through the transient printed.
     - ``make rf-enable`` at tt and fast_cold, with the rows ``rf_enable_pout_settle`` (at most 100 ns)
       and ``rf_enable_vce`` (at most 2.0 V) of its own configuration.
     - Met: -5.74 and -11.40 dBm available; Pout within 0.5 dB in 21.5 and 20.2 ns; peak VCE 1.74 and
       1.94 V (``runs/rf_enable.txt``).

Review of the second channel
----------------------------

RV-22 to RV-24 come from the review of the plan's section on the second channel. The state column gives the
figures of CI's run of 0e2a207 (``.ci/run`` on a clean clone, every gain stage extracted, the bias cells on
their schematic) unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 24 24 12

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - RV-22
     - serious
     - One ground lead shared by both channels' RF returns gives crosstalk of (wL/100)^2, -28.5 dB for 10 pH,
       with B off, and B amplifies the bounce when on; channel A's own loop through it passes the emitter
       return's cliff.
     - Every RF port on its own ground pads at its channel's ground sheet; the package ground leads carry DC
       and the decouplers' return only; the die-ground strap is the shared element, with its estimate and
       the DC drop of both channels counted.
     - Own rows ``dual_s21``, ``dual_s11``, ``dual_s22``, ``dual_mu``, ``dual_mu_active``, ``dual_kick_c3``
       and ``dual_kick_c2`` at tt and fast_cold; the crosstalk rows; the planted fault with both output
       ground pads bonded to the package ground, caught by ``dual_xtalk``; ``make dual-both`` for the DC drop.
     - Met: every channel row holds inside the die (S21 20.57 and 27.41 dB, mu where S21 is at least 0 dB
       1.31 and 1.23, kick decay 0.0054 at most); the fault reads -5.87 to -5.65 dB; each ground lead drops
       0.29 mV at tt and 0.33 mV at fast_cold with both channels at saturation (``runs/dual_both.txt``).
   * - RV-23
     - serious
     - The substrate taken as a resistance alone misses the displacement current that dominates at 60 GHz,
       and a resistivity over the spacing makes crosstalk rise with spacing.
     - Spreading resistance over the output stages' footprints and their distance, in parallel with the
       capacitance of the same geometry, in series with each core's collector-substrate junctions, with the
       kit model's substrate network as the ties to each local ground.
     - ``make dual-spacing`` at 100, 200, 300 and 400 um, tt (``runs/dual_spacing.txt``).
     - Met: -57.88, -60.48, -61.62 and -61.94 dB. A single strap bar first resonated in the band with the
       die's back and the crosstalk rose from 200 to 400 um; five bars fixed it (``doc/failures.rst``).
   * - RV-24
     - serious
     - A -30 dB crosstalk limit lets Pout move 0.27 dB with both channels driven, and in-phase and antiphase
       drive alone can miss the worst phase.
     - Crosstalk at most -35 dB at small drive and at saturation, with B on and shut down; the worst change
       of Pout at any relative phase computed from the saturated run's coupling phasor; one run of both
       channels at that phase recorded.
     - Own rows ``dual_xtalk`` and ``dual_xtalk_b_off`` at every corner, ``dual_xtalk_sat_*`` and
       ``dual_both_driven_*`` at tt and fast_cold; ``make dual-both``.
     - Met: at most -60.49 dB at small drive (slow_hot, B on), -61.04 to -67.85 dB at saturation, worst
       change 0.0077 dB; driven together at that phase both channels moved by under 0.02 dB.
