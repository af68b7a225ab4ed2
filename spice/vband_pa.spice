* vband_pa: three-stage 60 GHz power amplifier with its matching
.include ind_q15.spice
.include match_in.spice
.include match_12.spice
.include match_23.spice
.include match_out.spice
.include supply_decoupler.spice

* emitter returns, one a stage, to the ground of the network before it
* each stage's top metal 2 bar (5 um wide) lies h = 2.8 um over the top metal 1 ground sheet of that
* network and is tied down to it by a via array at its middle, where its VSS port sits. l_eff is the bar
* length that carries the whole emitter current, sum of segment length times (segment current / I)^2 with
* the fingers at a 9 um pitch, and L = mu0 h / w l_eff: pre-driver 2.25 um, driver 3.375 um, output
* stage 4.75 um. the via array is left out; the stability rows hold from 0 to 2 times (kreturn).
.param lreturn_pre=1.58p lreturn_drv=2.37p lreturn_out=3.34p

.subckt vband_pa RFIN RFOUT VCC IREF VSS kreturn=1
XBIAS IREF VCC VB1 VB2 VB3 VSS bias_mirror
XDECOUPLE VCC VSS supply_decoupler

* signal path
XMIN rfin_die b1 VB1 VSS match_in
XPRE b1 c1 VCC pre_vss predriver
XM12 c1 b2 VCC VB2 VSS match_12
XDRV b2 c2 VCC drv_vss driver
XM23 c2 b3 VCC VB3 VSS match_23
XOUT b3 c3 VCC out_vss output_stage
XMOUT c3 rfout_die VCC VSS match_out

* emitter returns; ngspice needs a nonzero inductance, so zero is 1e-18 H
LRETPRE pre_vss VSS {max(kreturn*lreturn_pre, 1e-18)}
LRETDRV drv_vss VSS {max(kreturn*lreturn_drv, 1e-18)}
LRETOUT out_vss VSS {max(kreturn*lreturn_out, 1e-18)}

* wiring estimates, pad to network
LRFIN RFIN rfin_die 20p
LRFOUT rfout_die RFOUT 20p
.ends vband_pa
