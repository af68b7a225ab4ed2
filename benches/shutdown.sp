vband_pa shutdown: the reference current taken to zero from the settled on state, VCC held, no RF
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/cells/cells.spice
.include ../spice/vband_pa.spice
* klu: with the bias cell's rows of parallel followers the default sparse solver spent ten times longer
* factoring each transient point
.option reltol=1e-4 method=gear klu
.param vdd=1.2 iref=0.5m
* the reference falls at toff with a 1 ns edge; the off current is read 5 us after the edge begins
.param toff=10n
.csparam toff={toff}
.csparam tstop={toff+5.02u}

XDUT rfin rfout vcc iref 0 vband_pa

* supply through the package lead
VSUPPLY supply 0 {vdd}
LLEAD supply lead 0.5n
RLEAD lead vcc 0.5

* reference at its nominal value at time zero, so the transient starts from the settled on state
IREF 0 iref PWL(0 {iref} {toff} {iref} {toff+1n} 0)
RIREF iref 0 1meg

* idle 50 ohm terminations
RSOURCE rfin 0 50
RLOAD rfout 0 50

.control
set num_threads=1
save @iref[current] i(vsupply) v(iref) v(xdut.vb1) v(xdut.vb2) v(xdut.vb3)
+ l.xdut.xm12.xlcollector.lmain#branch l.xdut.xm23.xlcollector.lmain#branch l.xdut.xmout.xlcollector.lmain#branch
* 20 ns at most between points: the collapse time is printed to that resolution, the current at 5 us is static
tran 0.1n $&tstop 0 20n
let isupply = -i(vsupply)
let i_pre = l.xdut.xm12.xlcollector.lmain#branch
let i_drv = l.xdut.xm23.xlcollector.lmain#branch
let i_out = l.xdut.xmout.xlcollector.lmain#branch
write shutdown.raw @iref[current] isupply v(iref) v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) i_pre i_drv i_out
.endc
.end
