vband_pa pre-driver, driver and output stage, power gain of each stage and loss of each network in place at 60 GHz
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/cells/cells.spice
.include ../spice/vband_pa.spice
.option reltol=1e-4 method=gear
.param vdd=1.2 iref=0.5m

* the signal path of vband_pa, with a sense source at each stage port
XBIAS iref vcc vb1 vb2 vb3 0 bias_mirror
XDECOUPLE vcc 0 supply_decoupler
LRFIN rfin rfin_die 20p
VINSENSE rfin_die rfin_net 0
XMIN rfin_net b1 vb1 0 match_in
VPREIN b1 b1_stage 0
XPRE b1_stage c1_stage vcc pre_vss predriver
VPREOUT c1_stage c1 0
XM12 c1 b2 vcc vb2 0 match_12
VDRVIN b2 b2_stage 0
XDRV b2_stage c2_stage vcc drv_vss driver
VDRVOUT c2_stage c2 0
XM23 c2 b3 vcc vb3 0 match_23
VOUTIN b3 b3_stage 0
XOUT b3_stage c3_stage vcc out_vss output_stage
VOUTOUT c3_stage c3 0
XMOUT c3 rfout_net vcc 0 match_out
VOUTSENSE rfout_net rfout_die 0
LRFOUT rfout_die rfout 20p
LRETPRE pre_vss 0 {lreturn_pre}
LRETDRV drv_vss 0 {lreturn_drv}
LRETOUT out_vss 0 {lreturn_out}

* supply through the package lead
VSUPPLY supply 0 {vdd}
LLEAD supply lead 0.5n
RLEAD lead vcc 0.5

* reference from the 3.3 V rail
IREF 0 iref {iref}
RIREF iref 0 1meg

* 50 ohm ports
VPORT1 rfin 0 dc 0 ac 1 portnum 1 z0 50
VPORT2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
ac lin 1 60g 60g

* power into the next network over power into the stage, each from its port voltage and sense current
let pre_pin = 0.5 * (real(v(b1)) * real(i(vprein)) + imag(v(b1)) * imag(i(vprein)))
let pre_pload = 0.5 * (real(v(c1)) * real(i(vpreout)) + imag(v(c1)) * imag(i(vpreout)))
let drv_pin = 0.5 * (real(v(b2)) * real(i(vdrvin)) + imag(v(b2)) * imag(i(vdrvin)))
let drv_pload = 0.5 * (real(v(c2)) * real(i(vdrvout)) + imag(v(c2)) * imag(i(vdrvout)))
let out_pin = 0.5 * (real(v(b3)) * real(i(voutin)) + imag(v(b3)) * imag(i(voutin)))
let out_pload = 0.5 * (real(v(c3)) * real(i(voutout)) + imag(v(c3)) * imag(i(voutout)))
let pre_gp_db = 10 * log10(pre_pload / pre_pin)
let drv_gp_db = 10 * log10(drv_pload / drv_pin)
let out_gp_db = 10 * log10(out_pload / out_pin)
echo "pre_gp_db = $&pre_gp_db"
echo "drv_gp_db = $&drv_gp_db"
echo "out_gp_db = $&out_gp_db"

* each network's loss between the real impedances around it
let min_in = 0.5 * (real(v(rfin_die)) * real(i(vinsense)) + imag(v(rfin_die)) * imag(i(vinsense)))
let mout_out = 0.5 * (real(v(rfout_net)) * real(i(voutsense)) + imag(v(rfout_net)) * imag(i(voutsense)))
let match_in_loss_db = 10 * log10(min_in / pre_pin)
let match_12_loss_db = 10 * log10(pre_pload / drv_pin)
let match_23_loss_db = 10 * log10(drv_pload / out_pin)
let match_out_loss_db = 10 * log10(out_pload / mout_out)
echo "match_in_loss_db = $&match_in_loss_db"
echo "match_12_loss_db = $&match_12_loss_db"
echo "match_23_loss_db = $&match_23_loss_db"
echo "match_out_loss_db = $&match_out_loss_db"
.endc
.end
