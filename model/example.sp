vband_pa envelope model at one corner, gain at small drive
* any corner's file defines the card vband_pa_fit, its section gains and the level they were measured at
.include vband_pa_env_tt.inc
.param vdd=1.2 iref=0.5m pavs_dbm={pavs_first_dbm}
.csparam pavs_dbm={pavs_dbm}
.csparam section_sum_db={section1_gain_db+section2_gain_db+section3_gain_db}

VSUPPLY vcc 0 {vdd}
IREF 0 iref {iref}

* 50 ohm source and load on the in-phase and quadrature parts, driven in phase
VSOURCE open_i 0 {sqrt(8*50*1m)*10^(pavs_dbm/20)}
RSOURCEI open_i in_i 50
RSOURCEQ in_q 0 50
RLOADI out_i 0 50
RLOADQ out_q 0 50

NPA in_i in_q out_i out_q vcc iref 0 vband_pa_fit

.control
pre_osdi ../build/model/vband_pa_env.osdi
set num_threads=1
op
let gain_db = 10*log10((v(out_i)^2 + v(out_q)^2)/(2*50)/1m) - $&pavs_dbm
let phase_deg = 180/pi*cph(v(out_i) + j(v(out_q)))
let isup_ma = -1000*i(vsupply)
echo gain_db = $&gain_db
echo section_sum_db = $&section_sum_db
echo phase_deg = $&phase_deg
echo isup_ma = $&isup_ma
.endc
.end
