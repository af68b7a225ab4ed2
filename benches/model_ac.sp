vband_pa envelope model, small-signal point at fdrive: gain, section impedances and quiescent currents
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/cells/cells.spice
.include ../spice/vband_pa.spice
.include model_sections.spice
.option reltol=1e-4
.param vdd=1.2 iref=0.5m fdrive=60g
.csparam fdrive={fdrive}
.csparam irefdc={iref}
* the reference is charged at the 3.3 V rail it must come from, not at its node voltage
.param vrail=3.3
.csparam vrail={vrail}

* four copies, each with its own supply, reference and bias cell, so that one ac run serves them all

* whole amplifier between 50 ohm ports
VSUPPLYW supplyw 0 {vdd}
LLEADW supplyw leadw 0.5n
RLEADW leadw vccw 0.5
IREFW 0 irefw {iref}
RIREFW irefw 0 1meg
XDUT rfinw rfoutw vccw irefw 0 vband_pa
VSRCW srcw 0 dc 0 ac 1
RSRCW srcw rfinw 50
RLOADW rfoutw 0 50

* the same amplifier from its three sections, sensed at the driver and output-stage inputs
VSUPPLYH supplyh 0 {vdd}
LLEADH supplyh leadh 0.5n
RLEADH leadh vcch 0.5
IREFH 0 irefh {iref}
RIREFH irefh 0 1meg
XBIASH irefh vcch vb1h vb2h vb3h 0 bias_mirror
XDECOUPLEH vcch 0 supply_decoupler
VSRCH srch 0 dc 0 ac 1
RSRCH srch rfinh 50
XS1H rfinh b2h vcch vb1h vb2h 0 model_section1
VIN2H b2h b2sh 0
XS2H b2sh b3h vcch vb3h 0 model_section2
VIN3H b3h b3sh 0
XS3H b3sh rfouth vcch 0 model_section3
RLOADH rfouth 0 50

* section 1 alone, open at the driver input, driven by a test current to find its output impedance
VSUPPLYA supplya 0 {vdd}
LLEADA supplya leada 0.5n
RLEADA leada vcca 0.5
IREFA 0 irefa {iref}
RIREFA irefa 0 1meg
XBIASA irefa vcca vb1a vb2a vb3a 0 bias_mirror
XDECOUPLEA vcca 0 supply_decoupler
RSRCA rfina 0 50
XS1A rfina b2a vcca vb1a vb2a 0 model_section1
ITESTA 0 b2a dc 0 ac 1

* sections 1 and 2, open at the output-stage input
VSUPPLYB supplyb 0 {vdd}
LLEADB supplyb leadb 0.5n
RLEADB leadb vccb 0.5
IREFB 0 irefb {iref}
RIREFB irefb 0 1meg
XBIASB irefb vccb vb1b vb2b vb3b 0 bias_mirror
XDECOUPLEB vccb 0 supply_decoupler
RSRCB rfinb 0 50
XS1B rfinb b2b vccb vb1b vb2b 0 model_section1
XS2B b2b b3b vccb vb3b 0 model_section2
ITESTB 0 b3b dc 0 ac 1

* output network alone on its load, for the first drive step as the drive sweep sets it
VNET neta 0 dc 0 ac 1
XNET neta netout 0 0 match_out
LNET netout netload 20p
RNET netload 0 50

.control
set num_threads=1
op
let isup = -i(vsupplyw)
let piref = $&vrail*$&irefdc
let ic1 = -i(l.xdut.xm12.xlfeed.lmain)
let ic2 = -i(l.xdut.xm23.xlfeed.lmain)
let ic3 = -i(l.xdut.xmout.xlfeed.lmain)
let ib1 = -i(l.xdut.xmin.xlshunt.lmain)
let ib2 = -i(l.xdut.xm12.xlbase.lmain)
let ib3 = -i(l.xdut.xm23.xlbase.lmain)
let iq_out = abs(i(l.xdut.xmout.xlcollector.lmain))
let vref = v(irefw)
let vsupply = v(supplyw)
ac lin 1 $&fdrive $&fdrive
let src = v(srcw)
let rfout = v(rfoutw)
let srch = v(srch)
let rfinh = v(rfinh)
let b2 = v(b2h)
let i2 = i(vin2h)
let b3 = v(b3h)
let i3 = i(vin3h)
let rfouth = v(rfouth)
let zout1 = v(b2a)
let zout2 = v(b3b)
let net_a = v(neta)
let net_i = -i(vnet)
let net_load = v(netload)
let isup = op1.isup
let piref = op1.piref
let ic1 = op1.ic1
let ic2 = op1.ic2
let ic3 = op1.ic3
let ib1 = op1.ib1
let ib2 = op1.ib2
let ib3 = op1.ib3
let iq_out = op1.iq_out
let vref = op1.vref
let vsupply = op1.vsupply
write model_ac.raw frequency src rfout srch rfinh b2 i2 b3 i3 rfouth zout1 zout2 net_a net_i net_load isup piref ic1 ic2 ic3 ib1 ib2 ib3 iq_out vref vsupply
.endc
.end
