vband_pa driver and output stage, power gain of each stage in place at 60 GHz
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/cells/cells.spice
.include ../spice/vband_pa.spice
.option reltol=1e-4 method=gear
.param vdd=1.2 iref=0.5m

* the signal path of vband_pa, with a sense source at each port of the two drawn stages
XBIAS iref vcc vb1 vb2 vb3 0 bias_mirror
LRFIN rfin rfin_die 20p
XMIN rfin_die b1 vb1 0 match_in
XPRE b1 c1 vcc 0 predriver
XM12 c1 b2 vcc vb2 0 match_12
VDRVIN b2 b2_stage 0
XDRV b2_stage c2_stage vcc core_vss driver
VDRVOUT c2_stage c2 0
XM23 c2 b3 vcc vb3 0 match_23
VOUTIN b3 b3_stage 0
XOUT b3_stage c3_stage vcc core_vss output_stage
VOUTOUT c3_stage c3 0
XMOUT c3 rfout_die vcc 0 match_out
LRFOUT rfout_die rfout 20p
LRETURN core_vss 0 3p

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
let drv_pin = 0.5 * (real(v(b2)) * real(i(vdrvin)) + imag(v(b2)) * imag(i(vdrvin)))
let drv_pload = 0.5 * (real(v(c2)) * real(i(vdrvout)) + imag(v(c2)) * imag(i(vdrvout)))
let out_pin = 0.5 * (real(v(b3)) * real(i(voutin)) + imag(v(b3)) * imag(i(voutin)))
let out_pload = 0.5 * (real(v(c3)) * real(i(voutout)) + imag(v(c3)) * imag(i(voutout)))
let drv_gp_db = 10 * log10(drv_pload / drv_pin)
let out_gp_db = 10 * log10(out_pload / out_pin)
echo "drv_gp_db = $&drv_gp_db"
echo "out_gp_db = $&out_gp_db"
.endc
.end
