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

* supply and base feed at ac ground, as the bias cell's followers and cold ends hold them at fdrive
VCC vcc 0 {vdd}
VB vb 0 0.9

* each network with each trial impedance, driven by 1 A at its base end
RT121 0 t121l {rtrial1}
LT121 t121l t121c {ltrial1}
CT121 t121c a121 {ctrial1}
XM121 a121 b121 vcc vb 0 match_12
I121 0 b121 dc 0 ac 1
RT122 0 t122l {rtrial2}
LT122 t122l t122c {ltrial2}
CT122 t122c a122 {ctrial2}
XM122 a122 b122 vcc vb 0 match_12
I122 0 b122 dc 0 ac 1
RT123 0 t123l {rtrial3}
LT123 t123l t123c {ltrial3}
CT123 t123c a123 {ctrial3}
XM123 a123 b123 vcc vb 0 match_12
I123 0 b123 dc 0 ac 1
RT231 0 t231l {rtrial1}
LT231 t231l t231c {ltrial1}
CT231 t231c a231 {ctrial1}
XM231 a231 b231 vcc vb 0 match_23
I231 0 b231 dc 0 ac 1
RT232 0 t232l {rtrial2}
LT232 t232l t232c {ltrial2}
CT232 t232c a232 {ctrial2}
XM232 a232 b232 vcc vb 0 match_23
I232 0 b232 dc 0 ac 1
RT233 0 t233l {rtrial3}
LT233 t233l t233c {ltrial3}
CT233 t233c a233 {ctrial3}
XM233 a233 b233 vcc vb 0 match_23
I233 0 b233 dc 0 ac 1

.control
set num_threads=1
ac lin 1 $&fdrive $&fdrive
let z121 = v(b121)
let z122 = v(b122)
let z123 = v(b123)
let z231 = v(b231)
let z232 = v(b232)
let z233 = v(b233)
write model_source.raw frequency z121 z122 z123 z231 z232 z233
.endc
.end
