pulse-vband bias cell step response, 10 % IREF step then a VCC step, stages attached
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include spice/ind_q15.spice
.param vdd=1.2
.param iref_nom=0.5m
.param vdd_step=1.26

* supply through the package lead
vsupply supply 0 pwl(0 {vdd} 100n {vdd} 101n {vdd_step})
llead supply lead 0.5n
rlead lead vcc 0.5

* reference current with its source resistance
iref 0 iref pwl(0 {iref_nom} 20n {iref_nom} 21n {1.1*iref_nom})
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
save vb1 vb2 vb3
tran 10p 200n

* the band is 0.2 mV, about a tenth of the VBn move for the IREF step
let band = 0.2m
foreach node vb1 vb2 vb3
  meas tran {$node}_v0 find v($node) at=19n
  meas tran {$node}_v1 find v($node) at=99n
  meas tran {$node}_v2 find v($node) at=199n
  meas tran {$node}_peak1 max v($node) from=20n to=99n
  meas tran {$node}_peak2 max v($node) from=100n to=199n
  let step1 = {$node}_v1-{$node}_v0
  let {$node}_iref_step_mv = 1e3*step1
  let {$node}_iref_overshoot_pct = 100*({$node}_peak1-{$node}_v1)/step1
  let {$node}_vcc_step_mv = 1e3*({$node}_v2-{$node}_v1)
  let {$node}_vcc_overshoot_mv = 1e3*({$node}_peak2-{$node}_v2)

  * settling: last exit from the band around the settled value
  let error1 = abs(v($node)-{$node}_v1)
  meas tran {$node}_exit1 when error1=band cross=last from=20n to=99n
  let {$node}_iref_settle_ns = 1e9*({$node}_exit1-20n)
  let error2 = abs(v($node)-{$node}_v2)
  meas tran {$node}_error2_max max error2 from=100n to=199n
  let error2_peak = {$node}_error2_max
  if error2_peak gt band
    meas tran {$node}_exit2 when error2=band cross=last from=100n to=199n
    let {$node}_vcc_settle_ns = 1e9*({$node}_exit2-100n)
  else
    let {$node}_vcc_settle_ns = 0
  end
  print {$node}_iref_step_mv {$node}_iref_overshoot_pct {$node}_iref_settle_ns
  print {$node}_vcc_step_mv {$node}_vcc_overshoot_mv {$node}_vcc_settle_ns
end
.endc
.end
