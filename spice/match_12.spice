* match_12: pre-driver collector to driver base, shunt l, series c, shunt l
.subckt match_12 A B VCC VB2 VSS lcollector=123p cseries=5.58u lbase=790p
* collector feed, resonates the pre-driver output
XLCOLLECTOR A VCC ind_q15 l={lcollector}
XCCOLDC VCC VSS cap_cmim w=38u l=38u
XRDAMPC VCC dampc VSS rppd w=20u l=0.5u m=1 b=0
XCDAMPC dampc VSS cap_cmim w=40u l=40u
* series coupling
XCSERIES A B cap_cmim w={cseries} l={cseries}
* base feed from vb2
XLBASE B VB2 ind_q15 l={lbase}
XCCOLDB VB2 VSS cap_cmim w=38u l=38u
XRDAMPB VB2 dampb VSS rppd w=20u l=0.5u m=1 b=0
XCDAMPB dampb VSS cap_cmim w=40u l=40u
* damping of the driver base below the band, 100 ohm and 1 pF
XRSTAB B stab VSS rppd w=2u l=0.5u m=1 b=0
XCSTAB stab VSS cap_cmim w=26u l=26u
.ends match_12
