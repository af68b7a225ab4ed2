vband_pa RF enable: the reference current stepped on and off with 1 ns edges while the input is driven at 60 GHz
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/cells/cells.spice
.include ../spice/vband_pa.spice
* trapezoidal and klu as in the drive sweep, whose step this run keeps
.option reltol=1e-4 method=trap klu
.param vdd=1.2 iref=0.5m
* available power at the source: each corner's own saturation drive, given by make rf-enable
.param pavs_dbm=-5.7
* the reference rises at ton and falls at toff with 1 ns edges; 120 ns on, 50 ns off
.param fdrive=60g ton=2n toff=122n tend=172n tstep=0.25p
.csparam tend={tend}
.csparam tstep={tstep}

XDUT rfin rfout vcc iref 0 vband_pa

* supply through the package lead
VSUPPLY supply 0 {vdd}
LLEAD supply lead 0.5n
RLEAD lead vcc 0.5

* the amplifier starts off with the drive already applied
IREF 0 iref PWL(0 0 {ton} 0 {ton+1n} {iref} {toff} {iref} {toff+1n} 0)
RIREF iref 0 1meg

* 50 ohm source of available power pavs_dbm: open-circuit peak sqrt(8 x 50 x Pavs)
VSOURCE open 0 SIN(0 {sqrt(400*1e-3*10^(pavs_dbm/10))} {fdrive} 0 0 0)
RSOURCE open rfin 50
RLOAD rfout 0 50

.control
set num_threads=1
save @iref[current] i(vsupply) v(rfout)
+ l.xdut.xm12.xlcollector.lmain#branch l.xdut.xm23.xlcollector.lmain#branch l.xdut.xmout.xlcollector.lmain#branch
+ v(xdut.c1) v(xdut.xpre.e1) v(xdut.xpre.e2)
+ v(xdut.c2) v(xdut.xdrv.e1) v(xdut.xdrv.e2) v(xdut.xdrv.e3) v(xdut.xdrv.e4)
+ v(xdut.c3) v(xdut.xout.e1) v(xdut.xout.e2) v(xdut.xout.e3) v(xdut.xout.e4) v(xdut.xout.e5) v(xdut.xout.e6)
tran $&tstep $&tend 0 $&tstep
let isupply = -i(vsupply)
let i_pre = -l.xdut.xm12.xlcollector.lmain#branch
let i_drv = -l.xdut.xm23.xlcollector.lmain#branch
let i_out = -l.xdut.xmout.xlcollector.lmain#branch
let vce_pre1 = v(xdut.c1) - v(xdut.xpre.e1)
let vce_pre2 = v(xdut.c1) - v(xdut.xpre.e2)
let vce_drv1 = v(xdut.c2) - v(xdut.xdrv.e1)
let vce_drv2 = v(xdut.c2) - v(xdut.xdrv.e2)
let vce_drv3 = v(xdut.c2) - v(xdut.xdrv.e3)
let vce_drv4 = v(xdut.c2) - v(xdut.xdrv.e4)
let vce_out1 = v(xdut.c3) - v(xdut.xout.e1)
let vce_out2 = v(xdut.c3) - v(xdut.xout.e2)
let vce_out3 = v(xdut.c3) - v(xdut.xout.e3)
let vce_out4 = v(xdut.c3) - v(xdut.xout.e4)
let vce_out5 = v(xdut.c3) - v(xdut.xout.e5)
let vce_out6 = v(xdut.c3) - v(xdut.xout.e6)
write rf_enable.raw @iref[current] isupply v(rfout) i_pre i_drv i_out vce_pre1 vce_pre2 vce_drv1 vce_drv2 vce_drv3 vce_drv4 vce_out1 vce_out2 vce_out3 vce_out4 vce_out5 vce_out6
rusage everything > rf_enable_rusage.txt
.endc
.end
