vband_pa envelope model, source networks of sections 2 and 3 at fdrive: match_12 and match_23 behind three trial impedances
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/cells/cells.spice
.include ../spice/vband_pa.spice
.option reltol=1e-4
.param vdd=1.2 fdrive=60g
* three trial impedances at the collector end, as series r, l, c
.param rtrial1=50 ltrial1=1p ctrial1=1p
.param rtrial2=100 ltrial2=1p ctrial2=1p
.param rtrial3=50 ltrial3=150p ctrial3=1p
.csparam fdrive={fdrive}
.csparam rtrial2={rtrial2}
.csparam ltrial2={ltrial2}
.csparam ctrial2={ctrial2}
.csparam rtrial3={rtrial3}
.csparam ltrial3={ltrial3}
.csparam ctrial3={ctrial3}

* supply and base feed at ac ground, as the bias cell's followers and cold ends hold them at fdrive
VCC vcc 0 {vdd}
VB vb 0 0.9

* each network behind the trial impedance, driven by 1 A at its base end; the trials follow by alter
RT12 0 t12l {rtrial1}
LT12 t12l t12c {ltrial1}
CT12 t12c a12 {ctrial1}
XM12 a12 b12 vcc vb 0 match_12
I12 0 b12 dc 0 ac 1
RT23 0 t23l {rtrial1}
LT23 t23l t23c {ltrial1}
CT23 t23c a23 {ctrial1}
XM23 a23 b23 vcc vb 0 match_23
I23 0 b23 dc 0 ac 1

.control
set num_threads=1
ac lin 1 $&fdrive $&fdrive
alter rt12 = $&rtrial2
alter lt12 = $&ltrial2
alter ct12 = $&ctrial2
alter rt23 = $&rtrial2
alter lt23 = $&ltrial2
alter ct23 = $&ctrial2
ac lin 1 $&fdrive $&fdrive
alter rt12 = $&rtrial3
alter lt12 = $&ltrial3
alter ct12 = $&ctrial3
alter rt23 = $&rtrial3
alter lt23 = $&ltrial3
alter ct23 = $&ctrial3
ac lin 1 $&fdrive $&fdrive
let z121 = ac1.v(b12)
let z122 = ac2.v(b12)
let z123 = ac3.v(b12)
let z231 = ac1.v(b23)
let z232 = ac2.v(b23)
let z233 = ac3.v(b23)
write model_source.raw frequency z121 z122 z123 z231 z232 z233
.endc
.end
