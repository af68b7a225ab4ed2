vband_pa quiescent power, supply and reference ramped up from zero
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/cells/cells.spice
.include ../spice/vband_pa.spice
* klu: with the bias cell's rows of parallel followers the default sparse solver spent ten times longer
* factoring each transient point
.option reltol=1e-4 method=gear klu
.param vdd=1.2 iref=0.5m
* the reference is charged at the 3.3 V rail it must come from, not at its node voltage
.param vrail=3.3

XDUT rfin rfout vcc iref 0 vband_pa

* supply through the package lead, 10 ns ramp
VSUPPLY supply 0 PWL(0 0 10n {vdd})
LLEAD supply lead 0.5n
RLEAD lead vcc 0.5

* reference from the 3.3 V rail, same ramp
IREF 0 iref PWL(0 0 10n {iref})
RIREF iref 0 1meg

* idle 50 ohm terminations
RSOURCE rfin 0 50
RLOAD rfout 0 50

* idle figures after the thermal tail (4.9 ns), 30 ns past the ramp
.tran 10p 45n 0 20p
.meas tran isupply_ma avg par('-i(VSUPPLY)*1e3') from=40n to=45n
.meas tran vref_v avg v(iref) from=40n to=45n
.meas tran isupply_early_ma avg par('-i(VSUPPLY)*1e3') from=30n to=35n
.meas tran pdc_mw param='vdd*isupply_ma + vrail*iref*1e3'
.meas tran drift_pct param='100*(isupply_ma-isupply_early_ma)/isupply_ma'

.control
set num_threads=1
.endc
.end
