pulse-vband
===========

pulse-vband is a three-stage common-emitter power amplifier for 55 to 65 GHz on IHP SG13G2, built for the
transmitter of a 60 GHz presence and gesture radar sensor. It is made of npn13G2 heterojunction bipolar
transistors and runs from one 1.2 V supply. A pre-driver of two fingers, a driver of four and an output stage
of six are joined by lumped networks of cap_cmim capacitors and inductors with a Q of 15 at 60 GHz. A finger
is one npn13G2 with Nx=2 and its own rsil emitter ballast, and every stage and the bias reference use this
same finger as separate instances.

A bias cell sets the current of every stage from one reference current. Each stage is fed by an emitter
follower, so its base sees a low DC impedance through the shunt inductor of the network before it. The stage
currents rise in proportion to absolute temperature, which holds a finger's transconductance and narrows the
gain spread between the corners. The reference, the reference follower and each stage follower are built
from repeated identical instances, so their mismatch draws average.

The pre-driver, the driver and the output stage with their own resistors and damped decoupling capacitors are
the drawn stages. The matching networks, the inductors, the supply decoupler and the bias cell are placed
outside them. Each stage's emitter return and each port lead carry an estimated series inductance in the
top-level netlist, because the extraction holds capacitance only.

The networks place the passband in the band. At typical, S21 varies by less than 2 dB from 55 to 65 GHz, and
at every corner the greatest S21 below 55 GHz stays under the greatest S21 in the band.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - RFIN
     - input
     - 50 ohm RF input, AC coupled through the series capacitor of match_in
   * - RFOUT
     - output
     - 50 ohm RF output, DC grounded through the shunt inductor of match_out
   * - VCC
     - supply
     - supply of every stage and of the bias cell, each collector fed through its own feed and cold end
   * - IREF
     - input
     - reference current into the bias cell's 2 VBE node
   * - VSS
     - ground
     - ground and emitter return

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - supply VCC
     - 1.14 to 1.26 V, 1.2 V nominal
   * - junction temperature
     - -40 to 105 C
   * - reference current IREF
     - 0.5 mA, from a source with at least 2.1 V of compliance
   * - source and load
     - 50 ohm, at RFIN and RFOUT with no pad capacitance. No row covers an RF pad's capacitance.

IREF enters the 2 VBE node of the bias cell, which sits above VCC at the cold corners (the 2 VBE node
voltage in the testbench figures below). The reference must therefore come from a source that is fed from the
SoC's 3.3 V I/O rail and holds 2.1 V of compliance. A current source fed from VCC cannot reach that node.

The testbenches drive RFIN from a 50 ohm source, load RFOUT with 50 ohm, and feed VCC through an estimate of
the package lead. The quiescent power and PAE count VCC and the reference current charged at the 3.3 V rail
it comes from (1.65 mW), not at its node voltage.

Results
-------

Every figure below is generated from the sign-off runs by ``make datasheet``, and each names its run and
its netlist kind. Psat and PAE are held on the transistors at typical and on the envelope model at every
corner. The rows that CI holds are run at the four corners of the specification. The crossings come from
``make corners`` and are never run by CI. The tables were generated in a clean clone of revision 0e2a207,
after its ``.ci/run``, whose figures on the rows held before equal those of 975eb1e, the revision that the
figures in the text below name; the circuits are the same. ``make corners JOBS=6`` ran in a clean clone of dc5fb6a, which has the same circuits
and testbenches, and its model testbench at tt was run again on 975eb1e, whose model law differs. ``make corners`` runs the model testbench at tt
only, since signoff sim holds its tt-only rows at whatever corner it is given; CI's run gives the model at
every corner.

.. include:: datasheet_tables.rst

Stability
---------

The amplifier is unconditionally stable when Rollett mu is at least 1 from 0.1 to 120 GHz at every corner.
The least value over that sweep sits at its low end, where the amplifier has no gain and mu is only 1/|S22|
of the passive output network, so it says nothing of the active margin. The margin is therefore judged
where S21 is at least 0 dB (row ``mu_active``, at least 1.1 at every corner), in each of 20 mismatch samples
at fast_cold, where the gain is highest (``mu_active_mismatch``, at least 1), and with every emitter return
at zero and at twice its estimate (``mu_return`` and ``mu_active_return``, the sp testbench's ``kreturn``).

Each stage returns its emitter current to the ground of the network before it. Its top metal 2 bar, 5 um
wide, lies 2.8 um over that network's top metal 1 ground sheet and is tied down at its middle, where the
cell's VSS port sits. As a wide microstrip (mu0 h / w per unit length, over the length that carries the whole
current) this gives 1.58 pH for the pre-driver, 2.37 pH for the driver and 3.34 pH for the output stage. Each
stage's decoupler returns through the same inductance, so it carries a series rsil of about 12 ohm, which
damps a resonance near 100 GHz. A damped decoupler at the VCC pad (about 29 pF with 1.4 ohm) damps a loop near
6 GHz that closes through the package lead and that the port S-parameters do not show.

Port S-parameters can read as stable while a loop inside the amplifier rings, so the kick testbench injects
a short current pulse into the driver base and measures how far the ringing at the driver and output
collectors has decayed a few nanoseconds later (rows ``kick_c2`` and ``kick_c3``). The loop below the band
that the first cut showed at fast_cold is damped at its cause. Every damping branch (driver base, output base
and output collector) sits behind a 60 GHz trap, so it is resistive below the band and open in it.

The bias cell holds one feedback loop, from the reference finger through the 2 VBE node and the reference
follower back to the reference base. The reference follower drives only the reference base, and a cap_cmim on
the 2 VBE node sets the loop's dominant pole. The stage followers and their decouplers hang outside the loop.
Its phase margin is the row ``bias_loop``. A 120 kohm bleed from the 2 VBE node to ground discharges that node
when IREF is removed, and the bias rows count the 13 uA it takes from IREF. The bias cell is fed by the
reference current and holds no self-biased loop, so it has no start-up row.

Modes
-----

The amplifier is enabled and shut down by its reference current. It has no enable pin and no logic. The
figures of this section come from CI's run of db490e2 unless they name another run, with the three stages
extracted and the bias cell on its schematic; the tables are in the Modes part of the generated tables.

Shutdown. With IREF at zero and VCC held, the channel draws at most 0.016 uA (slow_cold) 5 us after IREF
falls from nominal (row ``shutdown_current``, at most 1 uA at every corner; the shutdown testbench starts from
the settled on state, never from an operating point at zero reference). The supply current stays under 1 uA
from 0.65 to 0.85 us after the edge. The 120 kohm bleed on the 2 VBE node sets that time: without it the node
drains only through the reference followers' base current, the collapse takes 3.5 to 4.8 us, and 0.8 uA is
left at 5 us at slow_hot (``runs/shutdown_bleed.txt``). The bleed's 13 uA of IREF is counted in the bias rows
and the quiescent power.

Enable and disable. IREF steps from zero to nominal and back with 1 ns edges, without RF. Every stage's
collector current comes within 2 % of its settled value (the operating point at nominal IREF) 37 to 59 ns
after the rising edge, slow_cold the slowest (row ``enable_settle``, at most 100 ns), and falls under 3 % of it
10 to 28 ns after the falling edge (row ``disable_fall``). The stages start about 10 ns after the edge, while
IREF charges the 2 VBE node, and the output stage's current then overshoots its settled value by 11 % at tt
and 25 % at fast_cold for a few nanoseconds (testbench figures).

Stable on the way. mu where S21 is at least 0 dB stays at least 1.22 at fast_cold with IREF at 50, 125, 250
and 625 uA, 10 to 125 % of nominal (row ``mu_active_bias``, at least 1).

RF enable. ``make rf-enable`` (run in the working tree that became 534cef8, with the circuits and testbenches
of db490e2) steps IREF on and off under a 60 GHz drive at tt and fast_cold, each at the
available power where its own drive sweep reaches Psat (-5.74 dBm at tt, -11.40 dBm at fast_cold, where tt's
drive would be 5.7 dB more). Pout comes within 0.5 dB of its settled value 21.5 ns
(tt) and 20.2 ns (fast_cold) after IREF steps on, against 100 ns; the settled Pout is within 0.02 dB of the
drive sweep's Psat. The peak VCE of any HBT through the transient is 1.74 V at tt and 1.94 V at fast_cold,
against 2.0 V, and the supply current overshoots by 2 % at most (``runs/rf_enable.txt``, plot below). With the
drive still applied after IREF falls, the pre-driver keeps conducting on its own rectified base current
(1.15 mA 50 ns after the edge at tt, still falling, and 0.02 mA at fast_cold), so the 1 uA shutdown holds without RF, as the shutdown row
states it. This target takes 22 to 25 minutes of one core a corner for the RF run after its drive sweep, and CI does
not run it.

Low power. With IREF at 0.25 mA, half of nominal, the quiescent power at tt falls from 22.3 to 14.4 mW, S21
from 20.6 to 16.9 dB least in the band, and Psat and peak PAE at 60 GHz stay at 9.9 dBm and 15.9 % on the
transistors. At slow_hot S21 falls to 10.2 dB, under the specification's 12 dB, which holds at nominal IREF
only; mu where S21 is at least 0 dB stays at least 1.22 at every corner (``make low-power`` in the same working
tree, ``runs/low_power.txt``). The mode has no row of its own.

.. figure:: rf_enable.png

   Pout at 60 GHz and each stage's collector current, both in 0.5 ns windows, while IREF steps on at 2 ns and
   off at 122 ns under each corner's saturation drive (``make rf-enable``, tt and fast_cold, three stages
   extracted, bias cell on its schematic; ``runs/rf_enable.txt``).

Two channels on one die
-----------------------

``vband_pa_dual`` places two channels, A and B, on one die for a radar with two transmitters. Each channel is
a whole vband_pa with its own RF pads, supply lead, reference pin and bias cell, so either is enabled alone by
its reference current. The figures of this section come from CI's run of 0e2a207, with the stages extracted
and the bias cells on their schematic, unless they name a make target; the tables are in the Second channel
part of the generated tables.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - RFIN_A, RFIN_B
     - input
     - 50 ohm RF input of each channel
   * - GIN_A, GIN_B
     - ground
     - ground pads beside each input pad, on that channel's own ground sheet
   * - RFOUT_A, RFOUT_B
     - output
     - 50 ohm RF output of each channel
   * - GOUT_A, GOUT_B
     - ground
     - ground pads beside each output pad, on that channel's own ground sheet
   * - SUPPLY_A, SUPPLY_B
     - supply
     - each channel's supply at the board end of its own lead (0.5 nH, 0.5 ohm)
   * - IREF_A, IREF_B
     - input
     - each channel's reference current; zero shuts that channel down
   * - GND
     - ground
     - board ground, reached by each channel's package ground leads and by the die's back

Every RF port returns through its own ground pads to its channel's ground sheet, so no RF current passes a
lead or the strap. The package ground leads carry each channel's DC and its decoupler's return.

The floorplan places each channel in a strip 250 um wide, set by its ground-signal-ground pad groups, with its
signal path running along it. The facing edges of the two strips are 300 um apart, and every element lies on
its strip's centre line beside its counterpart. The coupling elements are estimates from that geometry,
written beside each element in ``spice/dual_coupling.spice``; ``vband/dual_coupling.py`` holds the same
equations and prints them (``python3 -m vband.dual_coupling``). The bulk has 2 S/m and a relative
permittivity of 11.9 over 280 um, from the kit's electromagnetic stackup.

.. list-table::
   :header-rows: 1
   :widths: 24 50 26

   * - Path
     - Estimate
     - At 300 um
   * - mutual inductance
     - each spiral and its counterpart as coplanar dipoles, M = mu0 A^2 / (4 pi D^3), the diameter from the
       modified Wheeler expression (one turn up to 200 pH, two above)
     - coupling factor 1.1e-5 to 1.4e-4
   * - die-ground strap
     - five TopMetal2 bars, 100 um wide on a 200 um pitch, across the gap (Grover's bar and filament
       formulas)
     - 49.2 pH, 6.6 mohm
   * - package ground leads
     - four gold bond wires a channel, 500 um long, 100 um apart
     - 180 pH, 6.2 mohm each
   * - back to the paddle
     - each strip through the bulk to the grounded paddle, rho t / A with eps A / t
     - 560 ohm with 94 fF each
   * - bulk between the cores
     - spreading between the two output stages as discs on a half-space, rho / (4 a) twice less
       rho / (pi D), with the capacitance rho eps / R of the same field
     - 7.61 kohm with 6.92 fF, 383 ohm at 60 GHz

Each output stage's six HBTs have their substrate nodes joined into that core's bulk node, so the core's
substrate capacitance is the HBTs' own collector-substrate junction and its ties to the local ground are the
kit model's substrate network. The bulk path lies between these two nodes.

Crosstalk is the power at B's output over the power at A's output with one source driving A and B's ports in
50 ohm. At small drive it is at most -60.49 dB over 55 to 65 GHz at every corner with B on (slow_hot the
worst) and at most -62.59 dB with B shut down (rows ``dual_xtalk`` and ``dual_xtalk_b_off``, at most -35 dB).
At A's own saturation drive (-5.74 dBm available at tt, -11.40 dBm at fast_cold) it is -61.13 and -61.04 dB
with B on, and -65.61 and -67.85 dB with B shut down (rows ``dual_xtalk_sat_*``). The coupling phasor of the
saturated run sets the worst change of either channel's Pout with both driven at any relative phase,
-20 log10(1 - |c|): 0.0076 dB at tt and 0.0077 dB at fast_cold, against 0.2 dB (rows ``dual_both_driven_*``).

The bulk path carries most of the coupling. At 300 um and tt the crosstalk is -61.62 dB with every path,
-74.32 dB without the bulk path and -63.49 dB without the mutual inductance (``make dual-spacing``,
``runs/dual_spacing.txt``). It falls with spacing, from -57.88 dB at 100 um to -61.94 dB at 400 um, but only
slowly beyond 200 um, because the spreading resistance near each core outweighs the path between them.

.. figure:: dual_spacing.png

   Crosstalk from A to B at 100, 200, 300 and 400 um, small drive, tt, channel B on (``make dual-spacing``,
   stages extracted, bias cells on their schematic; ``runs/dual_spacing.txt``).

Driven together at saturation with B's drive at the phase where its coupled wave opposes its own output,
A's Pout rises by 0.013 dB and B's by 0.008 dB at tt, and by 0.011 and 0.007 dB at fast_cold, against
+0.006 and -0.008 dB from the phasor (``make dual-both``, ``runs/dual_both.txt``). Both channels move by less
than 0.02 dB. The common rise that the phasor does not predict is not traced further. Each channel then draws
45.7 mA at tt and 52.7 mA at fast_cold, its die supply is 1.179 and 1.234 V after its 0.5 ohm supply lead, and
each ground lead drops 0.29 and 0.33 mV. The strap carries no DC when both channels are driven alike; with B
undriven it carries 12.3 mA at tt (saturated testbench figures).

Each channel's own sp, mu and kick rows hold inside the die at tt and fast_cold (rows ``dual_s21`` to
``dual_kick_c2``). S21, S11, S22 and mu agree with the one-channel testbenches to 0.011 dB and 0.0003. The late
ringing after a kick into both driver bases is about four times larger than in the one-channel kick testbench
(0.0054 against 0.0014 at the driver collector at tt, limit 0.01), because the package ground leads join the
supply lead's loop through the VCC decoupler. With the ground leads shorted, the dual die's figures equal the
one-channel ones (ngspice by hand on a copy of ``benches/dual_kick.sp`` with every stage on its schematic, tt:
0.00134 against 0.00137).

The planted fault bonds both channels' output ground pads to the package ground, so each output's return
shares the ground leads and the strap. It raises the small-drive crosstalk to between -5.87 and -5.65 dB at
the four corners, and ``dual_xtalk`` catches it.

The estimates leave out the RF pads' own capacitance, mutual inductance between an inductor and the neighbours
of its counterpart (at 300 um they are 1 to 10 % farther away, so of the same order), the driver's substrate
nodes, coupling between the pads and lines of the two channels, and any path through the board other than the
ground leads. The bulk is taken as a half-space for the spreading path, although the back to the paddle lies
280 um below.

Envelope model
--------------

``model/vband_pa_env.va`` is a memoryless complex-envelope model at 60 GHz, compiled by OpenVAF. Its ports
carry the in-phase and quadrature parts of the input and output voltage on 50 ohm, and it draws its supply
current from VCC and the reference current at the fitted IREF voltage. Three sections are cascaded, each one
stage with the network after it (match_in joins the pre-driver), so every network is counted once. A section
has a Rapp power gain (gain at zero drive, saturated power, smoothness) whose gain first takes two steps
(each with its size and the input power at its middle), a Saleh phase term, and a supply current that rises
from its quiescent value with the power it is driven with. The steps follow a stage whose class-A current
runs out before it saturates, after which the rectified base current raises its bias. The driver at
slow_cold loses 0.95 dB by -7 dBm in, holds within 0.02 dB up to -3 dBm and then saturates (section 2's sweep
in the model testbench at slow_cold, extracted driver, CI, runs/model.txt), which one Rapp knee cannot
follow. At fast_cold the driver loses 0.4 dB and then gains 1 dB before it saturates (section 2's sweep in
CI's run of dc5fb6a), which needs both steps.

The model testbench (``signoff sim signoff/vband_pa.toml model --corner C``) fits every section at the corner
from a drive sweep of its own stage on the extracted core, the three sweeps at once. The pre-driver is driven
from 50 ohm through match_in. The driver and the output stage are driven through the network before them
(match_12 or match_23, with its base feed from the bias cell), behind a collector network (a resistor behind
a dc block, in parallel with a capacitor) sized so that the network presents the previous section's output
impedance at 60 GHz. Each stage is loaded by the next stage, biased and driven on to a passive load, with the
other stages idle on the shared supply and emitter return, and its sweep ends when that chain is compressed
by 8 dB. The section gains at small drive must add up to S21 at 60 GHz within 0.2 dB (row
``model_sections``) before the model is compiled and swept. At tt the whole transistor amplifier's drive
sweep runs beside it, and the errors of gain and Psat are printed as absolute values. ``make model-band``
compares model and transistors at 55 and 65 GHz with S21 applied ahead of the model as a linear filter
(``runs/model_band.txt``).

At fast_cold the driver's collector has a negative output resistance at 60 GHz, so no passive source behind
match_23 presents the driver's output impedance to the output stage. The source then keeps 1 ohm with the
driver's reactance, and section 3 is driven from 8.7-52.0j ohm in place of 1.4-53.6j ohm (model testbench at
fast_cold on the extracted core, CI's run of 975eb1e), which the testbench prints in its log. The amplifier
itself is stable there (mu where S21 is at least 0 dB is 1.23, sp testbench at fast_cold in the same run).

Driven by the real driver, the output stage draws less current at the same input power than driven by a
clean sine through a passive network (``runs/pae_model_2.txt``), and no passive source removes that
difference. The model's peak PAE at slow_hot is therefore 0.2 points under the transistors', 10.84 % against
11.04 % in CI's run of 975eb1e.

Using the model in ngspice
~~~~~~~~~~~~~~~~~~~~~~~~~~

The model testbench writes the fitted parameters of its corner into its run folder as an ngspice include,
``vband_pa_env_CORNER.inc``. Every corner's file defines the same model card, ``vband_pa_fit``, so a deck
takes any corner by changing one line. The file also sets the three section gains at the stage sweeps' first
step (``section1_gain_db`` to ``section3_gain_db``) and that step's available power (``pavs_first_dbm``) as
parameters, and its head names the corner with its supply
and temperature, the command and run folder, the revision and the netlist kind. ``make model-params``
copies the four corners' files of the last sign-off run (``build/signoff/vband_pa/spec/model/CORNER/``)
into ``model/``. It checks every file first, and copies none when a corner's file is missing, cannot be
read or fails the gain check below.

A deck loads the compiled model (``build/model/vband_pa_env.osdi`` from ``make model``) and one corner's
file, as ``model/example.sp`` does:

.. code-block:: text

   .include vband_pa_env_tt.inc
   NPA in_i in_q out_i out_q vcc iref 0 vband_pa_fit
   .control
   pre_osdi ../build/model/vband_pa_env.osdi
   op
   .endc

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Terminal
     - Function
   * - in_i, in_q
     - in-phase and quadrature parts of the input voltage, loaded by 50 ohm
   * - out_i, out_q
     - in-phase and quadrature parts of the output voltage, driven through 50 ohm
   * - vcc
     - supply current of the three sections and the bias cell, which does not depend on the voltage
   * - iref
     - reference input, held at the fitted IREF node voltage (``viref``)
   * - vss
     - ground

The power at a port is the sum of the squared in-phase and quadrature voltages over 100 ohm, and the carrier
is 60 GHz. ``ngspice -b model/example.sp`` drives the model at ``pavs_first_dbm`` from a 50 ohm source, so
each section sees the drive at which its gain was measured, and prints its gain, the sum of the file's section gains, the phase and the supply current. The gain
must match the sum of the section gains within 0.1 dB. ``make model-params`` holds every corner to this
before it copies, and ``tests/test_model_card.py`` holds a tt file and its garbled copies. The four files in
``model/`` come from CI's run of 975eb1e, and each names that run in its head.

Load-pull and output stage
--------------------------

The output stage's finger count and load come from load-pull at 60 GHz. The stage was swept over a
Smith-chart grid at 3, 6 and 8 fingers, Pout and PAE were drawn at tt and slow_hot, and the peak VCE at
fast_cold. The load-pull choice table gives the rule and the figures of the chosen six fingers. No load at
any finger count met the whole rule on the first cut, because its stabilising base resistors left too little
gain at slow_hot and too much swing at fast_cold. Six fingers kept output power in hand for the later
changes, without the quiescent current of eight fingers and their oscillation at many loads at fast_cold.

.. figure:: loadpull_6.png

   Pout and PAE contours of the six-finger output stage at 60 GHz at tt and slow_hot, and its peak VCE at
   fast_cold (``make loadpull FINGERS=6``, schematic).

The contours at 3 and 8 fingers are in ``doc/loadpull_3.png`` and ``doc/loadpull_8.png``. The final
match_out presents the load in the testbench figures (load at the output collector through match_out). The
peak VCE at fast_cold is now held below the limit by the drive, not by the load. The output base resistors
were cut and the damping moved into branches behind 60 GHz traps, and the temperature law of the bias
lowers the gain and the drive at the cold corners.

The load-pull was run on the first cut's output stage, with 120 ohm base resistors, and was not rerun on
the stage as built. A short check of the harness on the present six-finger stage (tt, a coarse grid of
nine loads) judged seven loads as oscillating, because its lossless tuners take away the damping that the
networks now carry at the base. The contours are therefore a record of the first cut's choice, and the
present load is judged by the amplifier's own sp and drive testbenches.

Layout of the stages
--------------------

The pre-driver, the driver and the output stage are drawn by short Magic scripts that share one finger
row (``layout/finger_row.tcl``). The fingers stand in one row at a fixed pitch with the kit's npn13G2 cell,
each with an identical rsil ballast in the same orientation. A common
emitter bar on the widest available metal runs to the ground return, and the base and collector bars are fed
from the middle, so every finger sees the same path. The cell's decoupling capacitor and stabilising
resistors are placed beside the row, and the cell has its own VCC port for them. The capacitor's bottom
plate returns to the emitter bar through a 1 x 1.2 um rsil (RDEC), drawn under the bar's end, which damps
the capacitor against the stage's emitter return.

.. figure:: predriver_layout.png

   The pre-driver, two fingers with 8.24 um base resistors (``make layout-png``).

.. figure:: driver_layout.png

   The driver, four fingers (``make layout-png``).

.. figure:: output_stage_layout.png

   The output stage, six fingers (``make layout-png``).

Each drawn cell passes DRC and LVS in its own configuration, and the sign-off verdicts table gives the
result. The output stage carries a planted layout fault, a shorted ballast, which LVS must catch. Every
locked row is judged with the three stages taken from their extracted layouts, with capacitance only.

Limits not met
--------------

The rows that are not met are marked in the tables, and each stands in the pending rows with its reason.

The driver's own row, its power gain in place at slow_hot, is out of reach. Three attempts are recorded in
``runs/driver_gain_1.txt`` to ``runs/driver_gain_3.txt``. More driver current and a lighter load through
match_23 each raised the gain to the limit but brought mu at fast_cold under 1 below the band. The row is
the project's own budget for one stage. The amplifier's S21 at slow_hot, which the budget serves, is met.
With the present networks the extracted driver misses the row at tt, slow_hot and slow_cold, with 6.77 dB at
tt and 5.15 dB at slow_hot (CI's run of 975eb1e).

The pre-driver's own row, its power gain in place at slow_hot, is out of reach as well. On the extracted cell
it gives 7.50 dB at tt and 3.99 dB at slow_hot against 7 dB (CI's run of 975eb1e), so the stage starts 2.5 dB
under its 10 dB budget at typical and loses 3.5 dB where the budget allows 3 dB. Its base resistors, which
S11 at fast_cold needs, hold the gain; three attempts are recorded in ``runs/predriver_gain_1.txt`` to
``runs/predriver_gain_3.txt``.

The stretch row on PAE at typical is not met. PAE, Psat and the gain at slow_hot pull against each other
through the current density, and the output stage's stabilisation costs in-band gain at every corner.

S21 at slow_hot was the row with the least margin through the design. Its four attempts are in
``runs/s21_slow_hot.txt``. The first cut missed the limit, the second was rejected for stability on the
extracted core, and the third and fourth met it.

The envelope model's rows are met at every corner. Its peak PAE at slow_hot is 10.84 % against the
specification's 10 % and the project's own 10.5 % (CI's run of 975eb1e). The model testbench reached 10.02 %
with IREF charged at its node voltage in three attempts (``runs/pae_model_1.txt`` to
``runs/pae_model_3.txt``). Charged at 3.3 V it read 9.83 %, and the reference followers' current and the
base trap of match_23 recovered the rest (``runs/bias_efficiency.txt``, ``runs/pae_slow_hot_traps.txt``).
The planted fault on the model, the output stage drawn with three fingers, is caught by CI's faults check on
the model's Psat (``runs/ci_timing.txt``).

The transistor card is used outside its fitted range in two places. The npn13G2 card is fitted up to 3 mA an
emitter, 6 mA for a finger of Nx=2. Averaged over the last drive step, the worst finger of any stage stays
within that range at every corner (row ``ie_avg``, 5.38 mA at fast_cold, the most). Its peak over the RF cycle
does not: in class AB an output finger peaks at 11.8 mA and a driver finger at 13.2 mA at fast_cold (14.5 mA at
65 GHz), and at tt 9.7 and 11.5 mA (drive testbench, CI's run of 975eb1e), so the card is extrapolated over
part of each cycle. The bias followers also run with their base-collector junctions forward biased (follower
base-collector voltage in the testbench figures). No npn follower fed from VCC avoids that.

Comparison
----------

The nearest published design is the wide-band amplifier of Gomha and Langat, "Design and Performance
Optimization of a Wide Band Millimeter-wave Power Amplifier in 130 nm SiGe BiCMOS Technology" (International
Journal of Engineering Research and Technology, 2019). It is also a three-stage common-emitter amplifier
with six emitter fingers a stage and lumped matching, tuned interstage first and outer networks second, from a
1.2 V supply, in the same foundry's 130 nm SiGe BiCMOS technology. Its figures are simulated at one nominal
condition.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - Ideal lumped networks (Section III, Table 3, case 3)
     - Foundry capacitors and transmission lines (Section IV)
     - Comparable with this amplifier
   * - band
     - 50 to 65 GHz
     - 50 to 65 GHz
     - yes, it contains 55 to 65 GHz
   * - S21 across the band
     - 20 dB
     - not stated
     - yes, against the least S21 over 55 to 65 GHz at tt
   * - gain
     - 21 dB
     - 14.4 dB
     - yes, against the transducer gain at 60 GHz and tt
   * - S11 and S22
     - -12.5 dB
     - return loss above 10 dB (Section V)
     - yes, against the greatest over 55 to 65 GHz at tt
   * - saturated output power
     - 7.7 dBm
     - 6.5 dBm
     - yes, against Psat at tt
   * - output power at 1 dB compression
     - 5.2 dBm
     - 4.5 dBm
     - yes, against the drive testbench at tt
   * - PAE
     - 32 %
     - 20.7 %
     - in part

This amplifier's figures are in the table of figures at typical. The reference's band contains this one and
its supply is the same, so gain, matching and output power compare directly. The ideal lumped case is an upper bound, since its networks are lossless, while
this amplifier's inductors have a Q of 15 and its core is extracted. The transmission-line design is the
closer peer. The PAE figures compare only in part. The reference biases its bases from a fixed 0.85 V with
no bias cell, while this amplifier's PAE counts the bias cell and the reference current in its DC power and
is held across the corners, where the output stage's stabilisation and the gain at slow_hot set the current
density. The reference reports no corners, temperature range, mismatch or quiescent power, so none of those
is compared.
