vband_pa small-signal s-parameters from 0.1 to 120 GHz
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/cells/cells.spice
.include ../spice/vband_pa.spice
.option reltol=1e-4 method=gear
.param vdd=1.2 iref=0.5m
* every emitter return scaled by kreturn, for the stability rows at zero and twice the estimates
.param kreturn=1

XDUT rfin rfout vcc iref 0 vband_pa kreturn={kreturn}

* supply through the package lead
VSUPPLY supply 0 {vdd}
LLEAD supply lead 0.5n
RLEAD lead vcc 0.5

* reference from the 3.3 V rail
IREF 0 iref {iref}
RIREF iref 0 1meg

* 50 ohm ports
VPORT1 rfin 0 dc 0 ac 1 portnum 1 z0 50
VPORT2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
sp dec 100 0.1g 10g
write sp.raw s_1_1 s_1_2 s_2_1 s_2_2
set appendwrite
sp lin 440 10.25g 120g
write sp.raw s_1_1 s_1_2 s_2_1 s_2_2

* stage voltage gains at 60 GHz, base to collector, port 1 driven
alter VPORT2 acmag=0
ac lin 1 60g 60g
let gv_pre_db = db(v(xdut.c1)/v(xdut.b1))
let gv_drv_db = db(v(xdut.c2)/v(xdut.b2))
let gv_out_db = db(v(xdut.c3)/v(xdut.b3))
print gv_pre_db gv_drv_db gv_out_db
.endc
.end
