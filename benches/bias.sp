pulse-vband bias cell with the three stages attached, dc
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include spice/ind_q15.spice
.param vdd=1.2
.param iref_nom=0.5m
.param pre_fingers=2 drv_fingers=4 out_fingers=6
.csparam pre_fingers={pre_fingers}
.csparam drv_fingers={drv_fingers}
.csparam out_fingers={out_fingers}

* current per finger at 27 C, mA
.param i0_pre=1.46 i0_drv=1.46 i0_out=1.2

* temperature law, in mA, from the simulation temperature
blaw_pre law_pre 0 v={i0_pre}*(temper+273.15)/300.15
blaw_drv law_drv 0 v={i0_drv}*(temper+273.15)/300.15
blaw_out law_out 0 v={i0_out}*(temper+273.15)/300.15

* supply through the package lead
vsupply supply 0 {vdd}
llead supply lead 0.5n
rlead lead vcc 0.5

* reference current with its source resistance
iref 0 iref {iref_nom}
rref iref 0 1meg

* bias cell, its supply current measured apart
vbias_supply vcc vcc_bias 0
xbias iref vcc_bias vb1 vb2 vb3 0 bias_mirror

* pre-driver
xlb1 vb1 base1 ind_q15 l=150p
xpre base1 col1 vcc 0 predriver
vpre_supply vcc feed1 0
xlc1 feed1 col1 ind_q15 l=150p
xcb1 base1 term_base1 cap_cmim w=14e-6 l=14e-6 m=1
rb1 term_base1 0 50
xcc1 col1 term_col1 cap_cmim w=14e-6 l=14e-6 m=1
rc1 term_col1 0 50

* driver
xlb2 vb2 base2 ind_q15 l=150p
xdrv base2 col2 vcc 0 driver
vdrv_supply vcc feed2 0
xlc2 feed2 col2 ind_q15 l=100p
xcb2 base2 term_base2 cap_cmim w=14e-6 l=14e-6 m=1
rb2 term_base2 0 50
xcc2 col2 term_col2 cap_cmim w=14e-6 l=14e-6 m=1
rc2 term_col2 0 50

* output stage
xlb3 vb3 base3 ind_q15 l=150p
xout base3 col3 vcc 0 output_stage
vout_supply vcc feed3 0
xlc3 feed3 col3 ind_q15 l=60p
xcb3 base3 term_base3 cap_cmim w=14e-6 l=14e-6 m=1
rb3 term_base3 0 50
xcc3 col3 term_col3 cap_cmim w=14e-6 l=14e-6 m=1
rc3 term_col3 0 50

.control
set num_threads=1
save iref vcc_bias vb1 vb2 vb3 law_pre law_drv law_out
+ xbias.follower_supply xbias.ref_collector xbias.ref_e1 xbias.follower_emitter xbias.f1_emitter xbias.f2_emitter xbias.f3_emitter
+ vpre_supply#branch vdrv_supply#branch vout_supply#branch vbias_supply#branch
+ @q.xbias.xqfr1.qnpn13g2[ic] @q.xbias.xqfr1.qnpn13g2[ib] @q.xbias.xqf1_1.qnpn13g2[ic] @q.xbias.xqf1_1.qnpn13g2[ib]
+ @q.xbias.xqf2_1.qnpn13g2[ic] @q.xbias.xqf2_1.qnpn13g2[ib] @q.xbias.xqf3_1.qnpn13g2[ic] @q.xbias.xqf3_1.qnpn13g2[ib]
op

* stage current per finger against the law
let i_pre_ma = 1e3*i(vpre_supply)/pre_fingers
let i_drv_ma = 1e3*i(vdrv_supply)/drv_fingers
let i_out_ma = 1e3*i(vout_supply)/out_fingers
let i_pre_law_ma = v(law_pre)
let i_drv_law_ma = v(law_drv)
let i_out_law_ma = v(law_out)
let i_pre_dev_pct = 100*(i_pre_ma/i_pre_law_ma-1)
let i_drv_dev_pct = 100*(i_drv_ma/i_drv_law_ma-1)
let i_out_dev_pct = 100*(i_out_ma/i_out_law_ma-1)

* followers, first instance of each, collectors on the filtered follower supply
let beta_fr = @q.xbias.xqfr1.qnpn13g2[ic]/@q.xbias.xqfr1.qnpn13g2[ib]
let beta_f1 = @q.xbias.xqf1_1.qnpn13g2[ic]/@q.xbias.xqf1_1.qnpn13g2[ib]
let beta_f2 = @q.xbias.xqf2_1.qnpn13g2[ic]/@q.xbias.xqf2_1.qnpn13g2[ib]
let beta_f3 = @q.xbias.xqf3_1.qnpn13g2[ic]/@q.xbias.xqf3_1.qnpn13g2[ib]
let vbc_f = v(iref)-v(xbias.follower_supply)
let vbc_fr = vbc_f
let vbc_f1 = vbc_f
let vbc_f2 = vbc_f
let vbc_f3 = vbc_f

* largest vce of the bias transistors
let vce_max = v(xbias.ref_collector)-v(xbias.ref_e1)
let vce = v(xbias.follower_supply)-v(xbias.follower_emitter)
let vce_max = (vce gt vce_max)*vce + (vce le vce_max)*vce_max
let vce = v(xbias.follower_supply)-v(xbias.f1_emitter)
let vce_max = (vce gt vce_max)*vce + (vce le vce_max)*vce_max
let vce = v(xbias.follower_supply)-v(xbias.f2_emitter)
let vce_max = (vce gt vce_max)*vce + (vce le vce_max)*vce_max
let vce = v(xbias.follower_supply)-v(xbias.f3_emitter)
let vce_max = (vce gt vce_max)*vce + (vce le vce_max)*vce_max
let vce_bias_max_v = vce_max

let v_2vbe_v = v(iref)
let i_vcc_bias_ma = 1e3*i(vbias_supply)
print i_pre_ma i_drv_ma i_out_ma i_pre_law_ma i_drv_law_ma i_out_law_ma
print i_pre_dev_pct i_drv_dev_pct i_out_dev_pct
print beta_fr vbc_fr beta_f1 vbc_f1 beta_f2 vbc_f2 beta_f3 vbc_f3
print vce_bias_max_v v_2vbe_v i_vcc_bias_ma
.endc
.end
