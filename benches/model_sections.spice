* vband_pa cut into the envelope model's three sections, wired as in spice/vband_pa.spice
* each network belongs to the stage before it, and match_in to the pre-driver

.subckt model_section1 RFIN B2 VCC VB1 VB2 VSS
LRFIN RFIN rfin_die 20p
XMIN rfin_die b1 VB1 VSS match_in
XPRE b1 c1 VCC pre_vss predriver
LRETPRE pre_vss VSS {lreturn_pre}
XM12 c1 B2 VCC VB2 VSS match_12
.ends model_section1

.subckt model_section2 B2 B3 VCC VB3 VSS
XDRV B2 c2 VCC drv_vss driver
LRETDRV drv_vss VSS {lreturn_drv}
XM23 c2 B3 VCC VB3 VSS match_23
.ends model_section2

.subckt model_section3 B3 RFOUT VCC VSS
XOUT B3 c3 VCC out_vss output_stage
LRETOUT out_vss VSS {lreturn_out}
XMOUT c3 rfout_die VCC VSS match_out
LRFOUT rfout_die RFOUT 20p
.ends model_section3
