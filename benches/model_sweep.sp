vband_pa envelope model, drive sweep of the compiled model at fdrive
.param vdd=1.2 iref=0.5m fdrive=60g
.param pavs_first=-40 pavs_last=5 pavs_step=0.25
* a linear filter ahead of the model, for band-wide records: S21 at the frequency over S21 at fdrive
.param filter_db=0 filter_deg=0
.param ibias=1m viref=1.6
* the reference is charged at the 3.3 V rail it must come from, not at its node voltage
.param vrail=3.3
.csparam vrail={vrail}
.param gain_db1=7 psat_dbm1=10 smoothness1=2 early_db1=0 pearly_dbm1=0 second_db1=0 psecond_dbm1=0 phase_deg1=0 alpha1=0 beta1=0 iq1=3m idrive1=0 pknee_dbm1=0 order_low1=1 order_high1=0.5
.param gain_db2=9 psat_dbm2=10 smoothness2=2 early_db2=0 pearly_dbm2=0 second_db2=0 psecond_dbm2=0 phase_deg2=0 alpha2=0 beta2=0 iq2=6m idrive2=0 pknee_dbm2=0 order_low2=1 order_high2=0.5
.param gain_db3=8 psat_dbm3=10 smoothness3=2 early_db3=0 pearly_dbm3=0 second_db3=0 psecond_dbm3=0 phase_deg3=0 alpha3=0 beta3=0 iq3=7m idrive3=0 pknee_dbm3=0 order_low3=1 order_high3=0.5
.csparam irefdc={iref}
.csparam pavs_first={pavs_first}
.csparam pavs_last={pavs_last}
.csparam pavs_step={pavs_step}

* a tight tolerance, since each point starts from the last one and the default leaves 0.1 % in the source
.option reltol=1e-7 vntol=1e-12 abstol=1e-15

* supply and reference as in the drive sweep; the model's current does not depend on its supply voltage
VSUPPLY supply 0 {vdd}
RLEAD supply vcc 0.5
IREF 0 iref {iref}

* 50 ohm source, its open-circuit amplitude set by the available power in dBm, swept as a dc level
VLEVEL level 0 dc 0
BSOURCEI open_i 0 V=sqrt(8*50*1m)*10^((v(level)+{filter_db})/20)*cos({filter_deg}*pi/180)
BSOURCEQ open_q 0 V=sqrt(8*50*1m)*10^((v(level)+{filter_db})/20)*sin({filter_deg}*pi/180)
RSOURCEI open_i in_i 50
RSOURCEQ open_q in_q 50
RLOADI out_i 0 50
RLOADQ out_q 0 50

NPA in_i in_q out_i out_q vcc iref 0 envelope
.model envelope vband_pa_env
+ gain_db1={gain_db1} psat_dbm1={psat_dbm1} smoothness1={smoothness1} early_db1={early_db1} pearly_dbm1={pearly_dbm1}
+ second_db1={second_db1} psecond_dbm1={psecond_dbm1}
+ phase_deg1={phase_deg1}
+ alpha1={alpha1} beta1={beta1} iq1={iq1} idrive1={idrive1} pknee_dbm1={pknee_dbm1} order_low1={order_low1} order_high1={order_high1}
+ gain_db2={gain_db2} psat_dbm2={psat_dbm2} smoothness2={smoothness2} early_db2={early_db2} pearly_dbm2={pearly_dbm2}
+ second_db2={second_db2} psecond_dbm2={psecond_dbm2}
+ phase_deg2={phase_deg2}
+ alpha2={alpha2} beta2={beta2} iq2={iq2} idrive2={idrive2} pknee_dbm2={pknee_dbm2} order_low2={order_low2} order_high2={order_high2}
+ gain_db3={gain_db3} psat_dbm3={psat_dbm3} smoothness3={smoothness3} early_db3={early_db3} pearly_dbm3={pearly_dbm3}
+ second_db3={second_db3} psecond_dbm3={psecond_dbm3}
+ phase_deg3={phase_deg3}
+ alpha3={alpha3} beta3={beta3} iq3={iq3} idrive3={idrive3} pknee_dbm3={pknee_dbm3} order_low3={order_low3} order_high3={order_high3}
+ ibias={ibias} viref={viref}

.control
pre_osdi ../build/model/vband_pa_env.osdi
set num_threads=1
dc vlevel $&pavs_first $&pavs_last $&pavs_step
let isup = -i(vsupply)
let pdc = v(supply)*isup + $&vrail*$&irefdc
write model_sweep.raw level in_i in_q out_i out_q isup pdc
.endc
.end
