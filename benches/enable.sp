vband_pa enable and disable: the reference current stepped from zero to nominal and back with 1 ns edges, VCC held, no RF
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/cells/cells.spice
.include ../spice/vband_pa.spice
* klu: with the bias cell's rows of parallel followers the default sparse solver spent ten times longer
* factoring each transient point
.option reltol=1e-4 method=gear klu
.param vdd=1.2 iref=0.5m
* the reference rises at ton and falls at toff, each with a 1 ns edge; 200 ns on, 200 ns off
.param ton=10n toff=210n tend=410n
.csparam tend={tend}

XDUT rfin rfout vcc iref 0 vband_pa

* supply through the package lead
VSUPPLY supply 0 {vdd}
LLEAD supply lead 0.5n
RLEAD lead vcc 0.5

* the dc value gives the settled on state of the operating point; the transient starts from zero
IREF 0 iref dc {iref} PWL(0 0 {ton} 0 {ton+1n} {iref} {toff} {iref} {toff+1n} 0)
RIREF iref 0 1meg

* idle 50 ohm terminations
RSOURCE rfin 0 50
RLOAD rfout 0 50

.control
set num_threads=1
* settled on state: each stage's collector current, from its collector feed
op
let i_pre = -l.xdut.xm12.xlcollector.lmain#branch
let i_drv = -l.xdut.xm23.xlcollector.lmain#branch
let i_out = -l.xdut.xmout.xlcollector.lmain#branch
let isupply = -i(vsupply)
write enable_op.raw i_pre i_drv i_out isupply

save @iref[current] i(vsupply) v(iref) v(xdut.vb1) v(xdut.vb2) v(xdut.vb3)
+ l.xdut.xm12.xlcollector.lmain#branch l.xdut.xm23.xlcollector.lmain#branch l.xdut.xmout.xlcollector.lmain#branch
* 1 ns at most between points, for settling times read to a fraction of a nanosecond
tran 0.05n $&tend 0 1n
let i_pre = -l.xdut.xm12.xlcollector.lmain#branch
let i_drv = -l.xdut.xm23.xlcollector.lmain#branch
let i_out = -l.xdut.xmout.xlcollector.lmain#branch
let isupply = -i(vsupply)
write enable.raw @iref[current] isupply v(iref) v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) i_pre i_drv i_out
.endc
.end
