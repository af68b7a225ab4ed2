* supply_decoupler: damped decoupling at the VCC pad
* the package lead closes a loop through the three stages near 6 GHz, which rang with a Q near 28 at
* fast_cold once match_12 passed more low-frequency gain; about 29 pF with 1.4 ohm brings it under 6
.subckt supply_decoupler VCC VSS
XCSUPPLY VCC damp cap_cmim w=140u l=140u
XRSUPPLY damp VSS VSS rsil w=10u l=1u m=1 b=0
.ends supply_decoupler
