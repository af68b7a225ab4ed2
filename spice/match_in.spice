* match_in: 50 ohm to the pre-driver base, high-pass l-section
* sizes from the load-pull choice and the matching steps, tuned in that order
.subckt match_in RFIN B VB1 VSS cseries=4.71u lshunt=120p
* series dc block, sets the match with lshunt
XCSERIES RFIN B cap_cmim w={cseries} l={cseries}
* shunt match, feeds the base from vb1
XLSHUNT B VB1 ind_q15 l={lshunt}
* cold end, 2.2 pF, under 2 ohm over the band at 0.9 cap
XCCOLD VB1 VSS cap_cmim w=38u l=38u
* follower damping, 10 ohm and 2.4 pF
XRDAMP VB1 damp VSS rppd w=20u l=0.5u m=1 b=0
XCDAMP damp VSS cap_cmim w=40u l=40u
.ends match_in
