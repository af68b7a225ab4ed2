* match_out: output collector to 50 ohm, shunt l, series c, shunt l
* sizes from the load-pull choice and the matching steps, tuned in that order
.subckt match_out A RFOUT VCC VSS lcollector=411p cseries=9.2u lshunt=127p
* collector feed, resonates the output capacitance
XLCOLLECTOR A cold ind_q15 l={lcollector}
* cold end, 2.2 pF, under 2 ohm over the band at 0.9 cap
XCCOLD cold VSS cap_cmim w=38u l=38u
* lead damping, 14 ohm and 7.4 pF
XRDAMP cold damp VSS rppd w=14u l=0.5u m=1 b=0
XCDAMP damp VSS cap_cmim w=70u l=70u
* supply feed: 100 pH keeps each collector's cold end apart from the others at 60 GHz
XLFEED cold VCC ind_q15 l=100p
* series dc block
XCSERIES A RFOUT cap_cmim w={cseries} l={cseries}
* shunt l to ground, brings 50 ohm down to the load-pull optimum
XLSHUNT RFOUT VSS ind_q15 l={lshunt}
* damping of the output collector below the band, 8 ohm behind a 60 GHz trap
* it also loads the second harmonic, where the tank is capacitive
* the tank's 200 pH with 35 fF gives about 1.1 kohm in the band, half the output power that 100 pH took
XCTRAP A trapblock cap_cmim w=26u l=26u
XRTRAP trapblock trap VSS rppd w=24.7u l=0.5u m=1 b=0
XLTRAP trap VSS ind_q15 l=200p
XCTANK trap VSS cap_cmim w=4.6u l=4.6u
.ends match_out
