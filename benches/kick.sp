vband_pa small-signal stability in time, 20 ps current kick into the driver base
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/cells/cells.spice
.include ../spice/vband_pa.spice
* klu: with the bias cell's rows of parallel followers the default sparse solver spent ten times longer
* factoring each transient point
.option reltol=1e-4 method=gear klu
.param vdd=1.2 iref=0.5m

XDUT rfin rfout vcc iref 0 vband_pa

* supply through the package lead
VSUPPLY supply 0 {vdd}
LLEAD supply lead 0.5n
RLEAD lead vcc 0.5

* reference from the 3.3 V rail
IREF 0 iref {iref}
RIREF iref 0 1meg

* 50 ohm terminations
RSOURCE rfin 0 50
RLOAD rfout 0 50

* kick: 2 mA for 20 ps with 10 ps edges
IKICK 0 xdut.b2 PULSE(0 2m 0.2n 10p 10p 20p)

* ringing at each collector, early and late, read by vband.kick; a pole in the right half-plane grows instead
.tran 1p 4n 0 1p

.control
set num_threads=1
run
write kick.raw v(xdut.c3) v(xdut.c2)
.endc
.end
