* vband_pa: three-stage 60 GHz power amplifier with its matching
.include ind_q15.spice
.include match_in.spice
.include match_12.spice
.include match_23.spice
.include match_out.spice

.subckt vband_pa RFIN RFOUT VCC IREF VSS
XBIAS IREF VCC VB1 VB2 VB3 VSS bias_mirror

* signal path
XMIN rfin_die b1 VB1 VSS match_in
XPRE b1 c1 VCC VSS predriver
XM12 c1 b2 VCC VB2 VSS match_12
XDRV b2 c2 VCC core_vss driver
XM23 c2 b3 VCC VB3 VSS match_23
XOUT b3 c3 VCC core_vss output_stage
XMOUT c3 rfout_die VCC VSS match_out

* wiring estimates: pad to network, and the core's emitter return
LRFIN RFIN rfin_die 20p
LRFOUT rfout_die RFOUT 20p
LRETURN core_vss VSS 3p
.ends vband_pa
