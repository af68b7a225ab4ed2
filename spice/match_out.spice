* match_out: output collector to 50 ohm, shunt l, series c, shunt l
.subckt match_out A RFOUT VCC VSS lcollector=411p cseries=8.53u lshunt=115p
* collector feed, resonates the output capacitance
XLCOLLECTOR A VCC ind_q15 l={lcollector}
XCCOLD VCC VSS cap_cmim w=38u l=38u
XRDAMP VCC damp VSS rppd w=20u l=0.5u m=1 b=0
XCDAMP damp VSS cap_cmim w=40u l=40u
* series dc block
XCSERIES A RFOUT cap_cmim w={cseries} l={cseries}
* shunt l to ground, brings 50 ohm down to the load-pull optimum
XLSHUNT RFOUT VSS ind_q15 l={lshunt}
.ends match_out
