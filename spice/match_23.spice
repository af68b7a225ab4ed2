* match_23: driver collector to output-stage base, shunt l, series c, shunt l
* sizes from the load-pull choice and the matching steps, tuned in that order
.subckt match_23 A B VCC VB3 VSS lcollector=382p cseries=46.9u lbase=600p
* collector feed, resonates the driver output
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
* base feed from vb3
XLBASE B VB3 ind_q15 l={lbase}
* cold end, 2.2 pF
XCCOLDB VB3 VSS cap_cmim w=38u l=38u
* follower damping, 10 ohm and 2.4 pF
XRDAMPB VB3 dampb VSS rppd w=20u l=0.5u m=1 b=0
XCDAMPB dampb VSS cap_cmim w=40u l=40u
* damping of the output stage base below the band, 46 ohm behind a 60 GHz trap
* 150 pH (tank about 880 ohm) takes 3.9 % of the power at the base at 60 GHz and slow_hot, 100 pH took 6.3 %
XCTRAP B trapblock cap_cmim w=26u l=26u
XRTRAP trapblock trap VSS rppd w=4.3u l=0.5u m=1 b=0
XLTRAP trap VSS ind_q15 l=150p
XCTANK trap VSS cap_cmim w=5.4u l=5.4u
.ends match_23
