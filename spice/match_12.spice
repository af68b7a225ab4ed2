* match_12: pre-driver collector to driver base, shunt l, series c, shunt l
* sizes from the load-pull choice and the matching steps, tuned in that order
.subckt match_12 A B VCC VB2 VSS lcollector=64.5p cseries=18.3u lbase=529p
* collector feed, resonates the pre-driver output
XLCOLLECTOR A coldc ind_q15 l={lcollector}
* cold end, 2.2 pF, under 2 ohm over the band at 0.9 cap
XCCOLDC coldc VSS cap_cmim w=38u l=38u
* lead damping, 14 ohm and 7.4 pF
XRDAMPC coldc dampc VSS rppd w=14u l=0.5u m=1 b=0
XCDAMPC dampc VSS cap_cmim w=70u l=70u
* supply feed: 100 pH keeps each collector's cold end apart from the others at 60 GHz
XLFEED coldc VCC ind_q15 l=100p
* series coupling
XCSERIES A B cap_cmim w={cseries} l={cseries}
* base feed from vb2
XLBASE B VB2 ind_q15 l={lbase}
* cold end, 2.2 pF
XCCOLDB VB2 VSS cap_cmim w=38u l=38u
* follower damping, 10 ohm and 2.4 pF
XRDAMPB VB2 dampb VSS rppd w=20u l=0.5u m=1 b=0
XCDAMPB dampb VSS cap_cmim w=40u l=40u
* damping of the driver base below the band, 19 ohm behind a 60 GHz trap
* the trap (100 pH with 70 fF) is open in the band, so the branch costs no gain there
XCTRAP B trapblock cap_cmim w=26u l=26u
XRTRAP trapblock trap VSS rppd w=10.1u l=0.5u m=1 b=0
XLTRAP trap VSS ind_q15 l=100p
XCTANK trap VSS cap_cmim w=6.8u l=6.8u
.ends match_12
