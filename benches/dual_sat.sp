vband_pa_dual at saturation: channel A driven at 60 GHz from the operating point, channel B on or shut down, undriven or driven
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/cells/cells.spice
.include ../spice/vband_pa.spice
.include ../spice/vband_pa_dual.spice
* trapezoidal and klu as in the drive sweep, whose step this run keeps
.option reltol=1e-4 method=trap klu
.param vdd=1.2 iref=0.5m
* channel B's reference: nominal, or 0 to shut channel B down
.param iref_b={iref}
* facing edges of the two channels' strips; the bulk and mutual paths at their estimates
.param spacing=300u bulk=1 mutual=1
* available power at A's source: its own saturation drive at each corner, from its drive sweep
.param pavs_dbm=-5.74
* channel B's source: off (drive_b = 0), or driven at pavs_b_dbm with phase_b degrees on A's
.param drive_b=0 pavs_b_dbm={pavs_dbm} phase_b=0
* the phasors are read over the last 0.5 ns
.param fdrive=60g ramp=0.2n tend=3n tstep=0.25p
.csparam tend={tend}
.csparam tstep={tstep}
.csparam fdrive={fdrive}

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

* both envelopes rise as a raised cosine over ramp, 20 ps after the operating point
BENVELOPE envelope 0 V=0.5*(1 - cos(3.14159265*min(max(time - 20p, 0)/{ramp}, 1)))

* 50 ohm sources of available power pavs: open-circuit peak sqrt(8 x 50 x Pavs), each returned to its own
* channel's input ground pads; 50 ohm loads on the output ground pads
BSOURCEA open_a gin_a V={sqrt(400*1e-3*10**(pavs_dbm/10))}*v(envelope)*sin(6.283185307*{fdrive}*time)
RSOURCEA open_a rfin_a 50
BSOURCEB open_b gin_b V={drive_b*sqrt(400*1e-3*10**(pavs_b_dbm/10))}*v(envelope)
+ *sin(6.283185307*{fdrive}*time + {phase_b}*3.14159265/180)
RSOURCEB open_b rfin_b 50
RLOADA rfout_a gout_a 50
RLOADB rfout_b gout_b 50

.control
set num_threads=1
save v(open_a) v(rfin_a) v(gin_a) v(rfout_a) v(gout_a) v(open_b) v(rfin_b) v(gin_b) v(rfout_b) v(gout_b)
+ i(vsupplya) i(vsupplyb) v(xdut.vcc_a) v(xdut.vss_a) v(xdut.vcc_b) v(xdut.vss_b)
+ l.xdut.xcoupling.lgrounda#branch l.xdut.xcoupling.lgroundb#branch l.xdut.xcoupling.lstrap#branch
tran $&tstep $&tend 0 $&tstep
let out_a = v(rfout_a) - v(gout_a)
let out_b = v(rfout_b) - v(gout_b)
let src_a = v(open_a) - v(gin_a)
let in_a = v(rfin_a) - v(gin_a)
let src_b = v(open_b) - v(gin_b)
let in_b = v(rfin_b) - v(gin_b)
let isup_a = -i(vsupplya)
let isup_b = -i(vsupplyb)
let die_a = v(xdut.vcc_a) - v(xdut.vss_a)
let die_b = v(xdut.vcc_b) - v(xdut.vss_b)
let ilead_a = l.xdut.xcoupling.lgrounda#branch
let ilead_b = l.xdut.xcoupling.lgroundb#branch
let istrap = l.xdut.xcoupling.lstrap#branch
write dual_sat.raw out_a out_b src_a in_a src_b in_b isup_a isup_b die_a die_b ilead_a ilead_b istrap
rusage everything > dual_sat_rusage.txt
.endc
.end
