vband_pa_dual four-port s-parameters from 0.1 to 120 GHz, channel B on or shut down
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/cells/cells.spice
.include ../spice/vband_pa.spice
.include ../spice/vband_pa_dual.spice
.option reltol=1e-4 method=gear
.param vdd=1.2 iref=0.5m
* channel B's reference: nominal, or 0 to shut channel B down
.param iref_b={iref}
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
IREFB 0 iref_b {iref_b}
RIREFB iref_b 0 1meg

* 50 ohm ports, each returned to its own ground pads
VPORT1 rfin_a gin_a dc 0 ac 1 portnum 1 z0 50
VPORT2 rfout_a gout_a dc 0 ac 1 portnum 2 z0 50
VPORT3 rfin_b gin_b dc 0 ac 1 portnum 3 z0 50
VPORT4 rfout_b gout_b dc 0 ac 1 portnum 4 z0 50

.control
set num_threads=1
* the twelve output-stage HBTs whose substrate nodes the die joins must exist: a missing one would leave
* its join dangling without a word from ngspice, so vband.dual_sp requires every collector current
op
let ic_a1 = @q.xdut.xa.xout.xq1.qnpn13g2[ic]
let ic_a2 = @q.xdut.xa.xout.xq2.qnpn13g2[ic]
let ic_a3 = @q.xdut.xa.xout.xq3.qnpn13g2[ic]
let ic_a4 = @q.xdut.xa.xout.xq4.qnpn13g2[ic]
let ic_a5 = @q.xdut.xa.xout.xq5.qnpn13g2[ic]
let ic_a6 = @q.xdut.xa.xout.xq6.qnpn13g2[ic]
let ic_b1 = @q.xdut.xb.xout.xq1.qnpn13g2[ic]
let ic_b2 = @q.xdut.xb.xout.xq2.qnpn13g2[ic]
let ic_b3 = @q.xdut.xb.xout.xq3.qnpn13g2[ic]
let ic_b4 = @q.xdut.xb.xout.xq4.qnpn13g2[ic]
let ic_b5 = @q.xdut.xb.xout.xq5.qnpn13g2[ic]
let ic_b6 = @q.xdut.xb.xout.xq6.qnpn13g2[ic]
write dual_op.raw ic_a1 ic_a2 ic_a3 ic_a4 ic_a5 ic_a6 ic_b1 ic_b2 ic_b3 ic_b4 ic_b5 ic_b6
sp dec 100 0.1g 10g
write dual_sp.raw s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
set appendwrite
sp lin 440 10.25g 120g
write dual_sp.raw s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
