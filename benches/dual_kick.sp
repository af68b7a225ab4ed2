vband_pa_dual small-signal stability in time, 20 ps current kick into each channel's driver base at once
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/cells/cells.spice
.include ../spice/vband_pa.spice
.include ../spice/vband_pa_dual.spice
* klu as in the one-channel kick: the bias cells' rows of parallel followers
.option reltol=1e-4 method=gear klu
.param vdd=1.2 iref=0.5m
* facing edges of the two channels' strips; the bulk and mutual paths at their estimates
.param spacing=300u bulk=1 mutual=1

XDUT rfin_a gin_a rfout_a gout_a supply_a iref_a rfin_b gin_b rfout_b gout_b supply_b iref_b 0 vband_pa_dual
+ spacing={spacing} bulk={bulk}
.include ../spice/vband_pa_dual_mutual.spice

VSUPPLYA supply_a 0 {vdd}
VSUPPLYB supply_b 0 {vdd}

* references from the 3.3 V rail
IREFA 0 iref_a {iref}
RIREFA iref_a 0 1meg
IREFB 0 iref_b {iref}
RIREFB iref_b 0 1meg

* 50 ohm terminations on each port's own ground pads
RSOURCEA rfin_a gin_a 50
RLOADA rfout_a gout_a 50
RSOURCEB rfin_b gin_b 50
RLOADB rfout_b gout_b 50

* kick: 2 mA for 20 ps with 10 ps edges into both driver bases, each from its channel's local ground, so
* that each channel's ringing and any mode the two share are excited together
IKICKA xdut.vss_a xdut.xa.b2 PULSE(0 2m 0.2n 10p 10p 20p)
IKICKB xdut.vss_b xdut.xb.b2 PULSE(0 2m 0.2n 10p 10p 20p)

* ringing at each collector, early and late, read by vband.kick; a pole in the right half-plane grows instead
.tran 1p 4n 0 1p

.control
set num_threads=1
run
* collector voltages against each channel's local ground
let c3_a = v(xdut.xa.c3) - v(xdut.vss_a)
let c2_a = v(xdut.xa.c2) - v(xdut.vss_a)
let c3_b = v(xdut.xb.c3) - v(xdut.vss_b)
let c2_b = v(xdut.xb.c2) - v(xdut.vss_b)
write dual_kick.raw c3_a c2_a c3_b c2_b
.endc
.end
