vband_pa envelope model, driver input impedance in section 1's sweep at fdrive, three terminations
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/cells/cells.spice
.include ../spice/vband_pa.spice
.include model_sections.spice
.option reltol=1e-4
.param vdd=1.2 iref=0.5m fdrive=60g lchoke=5n rchoke=200 ldamp=2n
.param ridle=70 lidle=1p cidle=0.08p
* three terminations after match_23, as series r, l, c
.param rterm1=15 lterm1=1p cterm1=0.13p
.param rterm2=25 lterm2=1p cterm2=0.13p
.param rterm3=15 lterm3=30p cterm3=0.13p
.csparam fdrive={fdrive}
.csparam rterm2={rterm2}
.csparam lterm2={lterm2}
.csparam cterm2={cterm2}
.csparam rterm3={rterm3}
.csparam lterm3={lterm3}
.csparam cterm3={cterm3}

* section 1's sweep as benches/model_stage.sp wires it, at small signal
XBIAS iref vcc vb1 vb2 vb3 0 bias_mirror
XDECOUPLE vcc 0 supply_decoupler
VSUPPLY supply 0 {vdd}
LLEAD supply lead 0.5n
RLEAD lead vcc 0.5
IREF 0 iref {iref}
RIREF iref 0 1meg
VAC open 0 dc 0 ac 1
RSOURCE open in 50
XS1 in out vcc vb1 vb2 0 model_section1
VOUT out out_next 0
XS2 out_next b3 vcc vb3 0 model_section2
RTERM b3 term_l {rterm1}
LTERM term_l term_c {lterm1}
CTERM term_c 0 {cterm1}
RIDLE idle_r 0 {ridle}
LIDLE idle_r idle_l {lidle}
CIDLE idle_l idle {cidle}
LIDLECHOKE vb3 idle {lchoke}
RIDLECHOKE vb3 idle_damp {rchoke}
LIDLEDAMP idle_damp idle {ldamp}
XS3 idle rfout vcc 0 model_section3
RLOAD rfout 0 50

.control
set num_threads=1
ac lin 1 $&fdrive $&fdrive
let zin = v(out)/i(vout)
alter rterm = $&rterm2
alter lterm = $&lterm2
alter cterm = $&cterm2
ac lin 1 $&fdrive $&fdrive
let zin = v(out)/i(vout)
alter rterm = $&rterm3
alter lterm = $&lterm3
alter cterm = $&cterm3
ac lin 1 $&fdrive $&fdrive
let zin3 = v(out)/i(vout)
let zin1 = ac1.zin
let zin2 = ac2.zin
write model_load.raw frequency zin1 zin2 zin3
.endc
.end
