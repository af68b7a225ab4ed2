* vband_pa_dual: two vband_pa channels, A and B, on one die, each with its own RF, supply and reference
* pins, supply lead and bias cell, so that each is enabled alone
* The facing inductors' mutual inductance cannot be written here: ngspice resolves a K element inside a
* subcircuit only against that subcircuit's own inductors, so a bench that instantiates this die as XDUT
* includes vband_pa_dual_mutual.spice after it.
.include dual_coupling.spice

* pins, board side: RFIN_x and RFOUT_x are the signal pads, GIN_x and GOUT_x the ground pads beside them,
* SUPPLY_x the supply at the board end of its lead, IREF_x the reference, GND the board ground
.subckt vband_pa_dual RFIN_A GIN_A RFOUT_A GOUT_A SUPPLY_A IREF_A RFIN_B GIN_B RFOUT_B GOUT_B SUPPLY_B IREF_B GND
+ spacing=300u bulk=1
XA RFIN_A RFOUT_A vcc_a IREF_A vss_a vband_pa
XB RFIN_B RFOUT_B vcc_b IREF_B vss_b vband_pa

* supply leads, one a channel, the estimate of every RF bench
LSUPPLYA SUPPLY_A supply_lead_a 0.5n
RSUPPLYA supply_lead_a vcc_a 0.5
LSUPPLYB SUPPLY_B supply_lead_b 0.5n
RSUPPLYB supply_lead_b vcc_b 0.5

* each RF port's ground pads sit on its own channel's ground sheet, tied down by via arrays (5 mohm), so an
* RF port's return never passes a lead or the strap
RGINA GIN_A vss_a 5m
RGOUTA GOUT_A vss_a 5m
RGINB GIN_B vss_b 5m
RGOUTB GOUT_B vss_b 5m

* the substrate under each core: the six output-stage HBTs' own substrate nodes (behind each one's
* collector-substrate junction, and tied to the local ground through the kit model's substrate resistance
* and capacitance) joined as one node; the six fingers share collector, base feed and emitter return, so
* their nodes sit at one potential and the joins carry only what the bulk takes. Each join is 1 ohm, small
* beside the kit model's 500 ohm to the ties and the bulk's 380 ohm at 60 GHz. The benches check that the
* twelve HBTs exist (vband.dual_sp).
RSUBA1 xa.xout.xq1.s1 sub_a 1
RSUBA2 xa.xout.xq2.s1 sub_a 1
RSUBA3 xa.xout.xq3.s1 sub_a 1
RSUBA4 xa.xout.xq4.s1 sub_a 1
RSUBA5 xa.xout.xq5.s1 sub_a 1
RSUBA6 xa.xout.xq6.s1 sub_a 1
RSUBB1 xb.xout.xq1.s1 sub_b 1
RSUBB2 xb.xout.xq2.s1 sub_b 1
RSUBB3 xb.xout.xq3.s1 sub_b 1
RSUBB4 xb.xout.xq4.s1 sub_b 1
RSUBB5 xb.xout.xq5.s1 sub_b 1
RSUBB6 xb.xout.xq6.s1 sub_b 1

* strap, ground leads, backs and bulk between the channels
XCOUPLING vss_a vss_b sub_a sub_b GND dual_coupling spacing={spacing} bulk={bulk}
.ends vband_pa_dual
