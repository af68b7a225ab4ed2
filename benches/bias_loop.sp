pulse-vband reference loop gain, Tian two-injection ac, stages attached
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include spice/ind_q15.spice
.param vdd=1.2
.param iref_nom=0.5m

* supply through the package lead
vsupply supply 0 {vdd}
llead supply lead 0.5n
rlead lead vcc 0.5

* reference current with its source resistance
iref 0 iref dc {iref_nom}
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

* loop injection at the reference follower emitter
* the cell holds no probe source, so the voltage injection is a current across the
* reference base resistor RBR and its bypass CBR (their norton form). a replica of the
* pair gives the series impedance that turns the measured voltages into the injected
* voltage and current, so it must follow RBR and CBR in the cell.
iinject_series xbias.follower_emitter xbias.ref_base dc 0 ac 1
iinject_shunt 0 xbias.follower_emitter dc 0 ac 0
xreplica replica 0 0 rppd w=0.5e-6 l=2.741e-05 m=1 b=0
xcreplica replica 0 cap_cmim w=20e-6 l=20e-6 m=1
ireplica 0 replica dc 0 ac 1

.control
set num_threads=1
save xbias.follower_emitter xbias.ref_base replica
op
ac dec 20 1e3 1e11
alter @iinject_shunt[acmag]=1
alter @iinject_series[acmag]=0
ac dec 20 1e3 1e11

* voltage injection, driver side x and load side y
let z_base = ac1.v(replica)
let t_voltage = -ac1.v(xbias.follower_emitter)/(ac1.v(xbias.follower_emitter)+z_base)

* current injection, share into the reference base
let i_load = (ac2.v(xbias.follower_emitter)-ac2.v(xbias.ref_base))/z_base
let t_current = (1-i_load)/i_load

let loop_gain = (t_voltage*t_current-1)/(t_voltage+t_current+2)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*ph(loop_gain)
meas ac f_unity when loop_db=0
meas ac phase_unity find loop_phase when loop_db=0

* phase taken in (-360, 0]
let pm_deg = 180+phase_unity-360*(phase_unity gt 0)
let f_unity_ghz = f_unity/1e9

* ngspice linearises the HBT self-heating with the wrong sign below about 30 MHz
* (dc and transient agree with each other), so this low-frequency figure is not physical.
let loop_gain_dc_db = loop_db[0]
print pm_deg f_unity_ghz loop_gain_dc_db
.endc
.end
