vband_pa drive sweep at 60 GHz (fdrive), available power stepped from -30 dBm in one transient
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/cells/cells.spice
.include ../spice/vband_pa.spice
.option reltol=1e-4 method=gear
.param vdd=1.2 iref=0.5m
.param fdrive=60g start=0.5n hold=10n ramp=0.1n steps=11
.param tstop={start+steps*hold}
.csparam tstop={tstop}
.csparam irefdc={iref}
.csparam fdrive={fdrive}

XDUT rfin rfout vcc iref 0 vband_pa

* supply through the package lead
VSUPPLY supply 0 {vdd}
LLEAD supply lead 0.5n
RLEAD lead vcc 0.5

* reference from the 3.3 V rail
IREF 0 iref {iref}
RIREF iref 0 1meg

* source at fdrive, 50 ohm, open-circuit peak amplitude env in a staircase from -30 to +6 dBm available
VENV env 0 PWL(
+ 0 0
+ {start} 0
+ {start+0*hold+ramp} {0.6325*10**(-30/20)}
+ {start+1*hold} {0.6325*10**(-30/20)}
+ {start+1*hold+ramp} {0.6325*10**(-20/20)}
+ {start+2*hold} {0.6325*10**(-20/20)}
+ {start+2*hold+ramp} {0.6325*10**(-15/20)}
+ {start+3*hold} {0.6325*10**(-15/20)}
+ {start+3*hold+ramp} {0.6325*10**(-10/20)}
+ {start+4*hold} {0.6325*10**(-10/20)}
+ {start+4*hold+ramp} {0.6325*10**(-7/20)}
+ {start+5*hold} {0.6325*10**(-7/20)}
+ {start+5*hold+ramp} {0.6325*10**(-4/20)}
+ {start+6*hold} {0.6325*10**(-4/20)}
+ {start+6*hold+ramp} {0.6325*10**(-2/20)}
+ {start+7*hold} {0.6325*10**(-2/20)}
+ {start+7*hold+ramp} {0.6325*10**(0/20)}
+ {start+8*hold} {0.6325*10**(0/20)}
+ {start+8*hold+ramp} {0.6325*10**(2/20)}
+ {start+9*hold} {0.6325*10**(2/20)}
+ {start+9*hold+ramp} {0.6325*10**(4/20)}
+ {start+10*hold} {0.6325*10**(4/20)}
+ {start+10*hold+ramp} {0.6325*10**(6/20)}
+ {start+11*hold} {0.6325*10**(6/20)}
+ )
BSOURCE open 0 V=v(env)*sin(6.283185307*{fdrive}*time)
* zero in the transient, the 1 V stimulus of the ac point at fdrive
VAC open src dc 0 ac 1
RSOURCE src rfin 50
RLOAD rfout 0 50

.control
set num_threads=1
ac lin 1 $&fdrive $&fdrive
let src = v(src)
let rfout = v(rfout)
write drive_ac.raw src rfout
save v(env) v(src) v(rfin) v(rfout) v(supply) i(vsupply) v(iref)
save v(xdut.c1) v(xdut.xpre.e1) @q.xdut.xpre.xq1.qnpn13g2[ie] v(xdut.c2) v(xdut.xdrv.e1) @q.xdut.xdrv.xq1.qnpn13g2[ie]
save v(xdut.xdrv.e2) @q.xdut.xdrv.xq2.qnpn13g2[ie] v(xdut.xdrv.e3) @q.xdut.xdrv.xq3.qnpn13g2[ie] v(xdut.xdrv.e4) @q.xdut.xdrv.xq4.qnpn13g2[ie]
save v(xdut.c3) v(xdut.xout.e1) @q.xdut.xout.xq1.qnpn13g2[ie] v(xdut.xout.e2) @q.xdut.xout.xq2.qnpn13g2[ie] v(xdut.xout.e3)
save @q.xdut.xout.xq3.qnpn13g2[ie] v(xdut.xout.e4) @q.xdut.xout.xq4.qnpn13g2[ie] v(xdut.xout.e5) @q.xdut.xout.xq5.qnpn13g2[ie] v(xdut.xout.e6)
save @q.xdut.xout.xq6.qnpn13g2[ie]
tran 0.25p $&tstop 0 0.25p

* figures for the post script
let isup = -i(vsupply)
let pdc = v(supply)*isup + v(iref)*$&irefdc
let vce_pre1 = v(xdut.c1) - v(xdut.xpre.e1)
let ie_pre1 = -@q.xdut.xpre.xq1.qnpn13g2[ie]
let vce_drv1 = v(xdut.c2) - v(xdut.xdrv.e1)
let ie_drv1 = -@q.xdut.xdrv.xq1.qnpn13g2[ie]
let vce_drv2 = v(xdut.c2) - v(xdut.xdrv.e2)
let ie_drv2 = -@q.xdut.xdrv.xq2.qnpn13g2[ie]
let vce_drv3 = v(xdut.c2) - v(xdut.xdrv.e3)
let ie_drv3 = -@q.xdut.xdrv.xq3.qnpn13g2[ie]
let vce_drv4 = v(xdut.c2) - v(xdut.xdrv.e4)
let ie_drv4 = -@q.xdut.xdrv.xq4.qnpn13g2[ie]
let vce_out1 = v(xdut.c3) - v(xdut.xout.e1)
let ie_out1 = -@q.xdut.xout.xq1.qnpn13g2[ie]
let vce_out2 = v(xdut.c3) - v(xdut.xout.e2)
let ie_out2 = -@q.xdut.xout.xq2.qnpn13g2[ie]
let vce_out3 = v(xdut.c3) - v(xdut.xout.e3)
let ie_out3 = -@q.xdut.xout.xq3.qnpn13g2[ie]
let vce_out4 = v(xdut.c3) - v(xdut.xout.e4)
let ie_out4 = -@q.xdut.xout.xq4.qnpn13g2[ie]
let vce_out5 = v(xdut.c3) - v(xdut.xout.e5)
let ie_out5 = -@q.xdut.xout.xq5.qnpn13g2[ie]
let vce_out6 = v(xdut.c3) - v(xdut.xout.e6)
let ie_out6 = -@q.xdut.xout.xq6.qnpn13g2[ie]
write drive.raw env src rfin rfout isup pdc vce_pre1 ie_pre1 vce_drv1 ie_drv1 vce_drv2 ie_drv2 vce_drv3 ie_drv3 vce_drv4 ie_drv4 vce_out1 ie_out1 vce_out2 ie_out2 vce_out3 ie_out3 vce_out4 ie_out4 vce_out5 ie_out5 vce_out6 ie_out6
.endc
.end
