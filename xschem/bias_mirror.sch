v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=IREF}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VCC}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VB1}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VB2}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VB3}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=lqr1c lab=ref_collector}
C {lab_pin.sym} 380 0 0 0 {name=lqr1b lab=ref_base}
C {lab_pin.sym} 420 30 0 0 {name=lqr1e lab=ref_e1}
C {lab_pin.sym} 420 0 0 0 {name=lqr1s lab=VSS}
C {sg13g2_pr/rsil.sym} 460 200 0 0 {name=RER1 w=1e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 170 0 0 {name=lrer1p lab=ref_e1}
C {lab_pin.sym} 460 230 0 0 {name=lrer1m lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=lqr2c lab=ref_collector}
C {lab_pin.sym} 580 0 0 0 {name=lqr2b lab=ref_base}
C {lab_pin.sym} 620 30 0 0 {name=lqr2e lab=ref_e2}
C {lab_pin.sym} 620 0 0 0 {name=lqr2s lab=VSS}
C {sg13g2_pr/rsil.sym} 660 200 0 0 {name=RER2 w=1e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 170 0 0 {name=lrer2p lab=ref_e2}
C {lab_pin.sym} 660 230 0 0 {name=lrer2m lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 0 {name=lqr3c lab=ref_collector}
C {lab_pin.sym} 780 0 0 0 {name=lqr3b lab=ref_base}
C {lab_pin.sym} 820 30 0 0 {name=lqr3e lab=ref_e3}
C {lab_pin.sym} 820 0 0 0 {name=lqr3s lab=VSS}
C {sg13g2_pr/rsil.sym} 860 200 0 0 {name=RER3 w=1e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 170 0 0 {name=lrer3p lab=ref_e3}
C {lab_pin.sym} 860 230 0 0 {name=lrer3m lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QR4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 0 {name=lqr4c lab=ref_collector}
C {lab_pin.sym} 980 0 0 0 {name=lqr4b lab=ref_base}
C {lab_pin.sym} 1020 30 0 0 {name=lqr4e lab=ref_e4}
C {lab_pin.sym} 1020 0 0 0 {name=lqr4s lab=VSS}
C {sg13g2_pr/rsil.sym} 1060 200 0 0 {name=RER4 w=1e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 170 0 0 {name=lrer4p lab=ref_e4}
C {lab_pin.sym} 1060 230 0 0 {name=lrer4m lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QR5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=lqr5c lab=ref_collector}
C {lab_pin.sym} 1180 0 0 0 {name=lqr5b lab=ref_base}
C {lab_pin.sym} 1220 30 0 0 {name=lqr5e lab=ref_e5}
C {lab_pin.sym} 1220 0 0 0 {name=lqr5s lab=VSS}
C {sg13g2_pr/rsil.sym} 1260 200 0 0 {name=RER5 w=1e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 170 0 0 {name=lrer5p lab=ref_e5}
C {lab_pin.sym} 1260 230 0 0 {name=lrer5m lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QR6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -30 0 0 {name=lqr6c lab=ref_collector}
C {lab_pin.sym} 1380 0 0 0 {name=lqr6b lab=ref_base}
C {lab_pin.sym} 1420 30 0 0 {name=lqr6e lab=ref_e6}
C {lab_pin.sym} 1420 0 0 0 {name=lqr6s lab=VSS}
C {sg13g2_pr/rsil.sym} 1460 200 0 0 {name=RER6 w=1e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 170 0 0 {name=lrer6p lab=ref_e6}
C {lab_pin.sym} 1460 230 0 0 {name=lrer6m lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=QR7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 0 {name=lqr7c lab=ref_collector}
C {lab_pin.sym} 1580 0 0 0 {name=lqr7b lab=ref_base}
C {lab_pin.sym} 1620 30 0 0 {name=lqr7e lab=ref_e7}
C {lab_pin.sym} 1620 0 0 0 {name=lqr7s lab=VSS}
C {sg13g2_pr/rsil.sym} 1660 200 0 0 {name=RER7 w=1e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 170 0 0 {name=lrer7p lab=ref_e7}
C {lab_pin.sym} 1660 230 0 0 {name=lrer7m lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QR8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 0 {name=lqr8c lab=ref_collector}
C {lab_pin.sym} 1780 0 0 0 {name=lqr8b lab=ref_base}
C {lab_pin.sym} 1820 30 0 0 {name=lqr8e lab=ref_e8}
C {lab_pin.sym} 1820 0 0 0 {name=lqr8s lab=VSS}
C {sg13g2_pr/rsil.sym} 1860 200 0 0 {name=RER8 w=1e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1860 170 0 0 {name=lrer8p lab=ref_e8}
C {lab_pin.sym} 1860 230 0 0 {name=lrer8m lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=QR9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -30 0 0 {name=lqr9c lab=ref_collector}
C {lab_pin.sym} 1980 0 0 0 {name=lqr9b lab=ref_base}
C {lab_pin.sym} 2020 30 0 0 {name=lqr9e lab=ref_e9}
C {lab_pin.sym} 2020 0 0 0 {name=lqr9s lab=VSS}
C {sg13g2_pr/rsil.sym} 2060 200 0 0 {name=RER9 w=1e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2060 170 0 0 {name=lrer9p lab=ref_e9}
C {lab_pin.sym} 2060 230 0 0 {name=lrer9m lab=VSS}
T {QR1 to QR9: nine Nx=1 reference fingers sharing IREF less the bleed (54 uA each at 27 C), nine so that their area draws average} 400 -90 0 0 0.2 0.2 {}
T {RER1 to RER9: rsil 1 x 0.5 um, about 12 ohm, twice the stage ballast for half the stage finger's emitters} 400 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=RC w=0.5e-6 l=1.99e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=lrcp lab=IREF}
C {lab_pin.sym} 400 -270 0 0 {name=lrcm lab=ref_collector}
T {RC: 1.16 k drops IREF by 0.58 V, so the reference VCE stays near VCC and under 1.6 V at -40 C} 440 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2200 -300 0 0 {name=RF w=4e-6 l=4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -330 0 0 {name=lrfp lab=VCC}
C {lab_pin.sym} 2200 -270 0 0 {name=lrfm lab=follower_supply}
T {RF: rsil 4 x 4 um, about 9 ohm, with CF feeds every follower collector. It keeps the VCC ripple of a driven amplifier off the followers, whose base-collector junctions are forward biased. It drops 8 mV at 27 C} 2240 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 -300 0 0 {name=CF model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -330 0 0 {name=lcfp lab=follower_supply}
C {lab_pin.sym} 2500 -270 0 0 {name=lcfm lab=VSS}
T {CF: 52 x 52 um, about 4 pF, 11 dB under the 9 ohm at 55 GHz} 2540 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 200 0 0 {name=RBR w=0.5e-6 l=2.741e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 170 0 0 {name=lrbrp lab=follower_emitter}
C {lab_pin.sym} 2500 230 0 0 {name=lrbrm lab=ref_base}
T {RBR: 14.1 k carries the reference base current (0.6 uA at 27 C, 1.9 uA at slow_hot), whose drop rises as beta falls. It balances the stage base current in RS1 to RS3 and the stage re spread, which move the other way at the hbt corners. More RBR lengthens the start-up tail that CBR leaves} 2540 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 450 0 0 {name=CBR model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 420 0 0 {name=lcbrp lab=follower_emitter}
C {lab_pin.sym} 2500 480 0 0 {name=lcbrm lab=ref_base}
T {CBR: 20 x 20 um, about 0.6 pF, bypasses RBR and the Miller load of the reference bases at the loop crossover. Without it the loop has 33 deg of margin, even with C2VBE at 10 pF. Less leaves a doublet that overshoots an IREF step by half, more a slow tail} 2540 500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 0 0 0 {name=QFR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 -30 0 0 {name=lqfr1c lab=follower_supply}
C {lab_pin.sym} 2780 0 0 0 {name=lqfr1b lab=IREF}
C {lab_pin.sym} 2820 30 0 0 {name=lqfr1e lab=follower_emitter}
C {lab_pin.sym} 2820 0 0 0 {name=lqfr1s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=QFR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 -30 0 0 {name=lqfr2c lab=follower_supply}
C {lab_pin.sym} 2980 0 0 0 {name=lqfr2b lab=IREF}
C {lab_pin.sym} 3020 30 0 0 {name=lqfr2e lab=follower_emitter}
C {lab_pin.sym} 3020 0 0 0 {name=lqfr2s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3200 0 0 0 {name=QFR3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 -30 0 0 {name=lqfr3c lab=follower_supply}
C {lab_pin.sym} 3180 0 0 0 {name=lqfr3b lab=IREF}
C {lab_pin.sym} 3220 30 0 0 {name=lqfr3e lab=follower_emitter}
C {lab_pin.sym} 3220 0 0 0 {name=lqfr3s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3400 0 0 0 {name=QFR4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 -30 0 0 {name=lqfr4c lab=follower_supply}
C {lab_pin.sym} 3380 0 0 0 {name=lqfr4b lab=IREF}
C {lab_pin.sym} 3420 30 0 0 {name=lqfr4e lab=follower_emitter}
C {lab_pin.sym} 3420 0 0 0 {name=lqfr4s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3600 0 0 0 {name=QFR5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 -30 0 0 {name=lqfr5c lab=follower_supply}
C {lab_pin.sym} 3580 0 0 0 {name=lqfr5b lab=IREF}
C {lab_pin.sym} 3620 30 0 0 {name=lqfr5e lab=follower_emitter}
C {lab_pin.sym} 3620 0 0 0 {name=lqfr5s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3800 0 0 0 {name=QFR6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3820 -30 0 0 {name=lqfr6c lab=follower_supply}
C {lab_pin.sym} 3780 0 0 0 {name=lqfr6b lab=IREF}
C {lab_pin.sym} 3820 30 0 0 {name=lqfr6e lab=follower_emitter}
C {lab_pin.sym} 3820 0 0 0 {name=lqfr6s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4000 0 0 0 {name=QFR7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 -30 0 0 {name=lqfr7c lab=follower_supply}
C {lab_pin.sym} 3980 0 0 0 {name=lqfr7b lab=IREF}
C {lab_pin.sym} 4020 30 0 0 {name=lqfr7e lab=follower_emitter}
C {lab_pin.sym} 4020 0 0 0 {name=lqfr7s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4200 0 0 0 {name=QFR8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4220 -30 0 0 {name=lqfr8c lab=follower_supply}
C {lab_pin.sym} 4180 0 0 0 {name=lqfr8b lab=IREF}
C {lab_pin.sym} 4220 30 0 0 {name=lqfr8e lab=follower_emitter}
C {lab_pin.sym} 4220 0 0 0 {name=lqfr8s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4400 0 0 0 {name=QFR9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4420 -30 0 0 {name=lqfr9c lab=follower_supply}
C {lab_pin.sym} 4380 0 0 0 {name=lqfr9b lab=IREF}
C {lab_pin.sym} 4420 30 0 0 {name=lqfr9e lab=follower_emitter}
C {lab_pin.sym} 4420 0 0 0 {name=lqfr9s lab=VSS}
T {QFR1 to QFR9: nine Nx=1 reference followers at 37 uA each (0.33 mA), the density that the stage followers are scaled against. No RF path uses this current, so it is as low as the stage followers' emitter count allows. At 0.26 mA each their self-heating took about 3 % off the stage currents at fast_cold, and the taps are now trimmed without it} 2800 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 200 0 0 {name=RFR w=2e-06 l=1.799e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 170 0 0 {name=lrfrp lab=follower_emitter}
C {lab_pin.sym} 2800 230 0 0 {name=lrfrm lab=VSS}
T {RFR: 2.36 k (w 2 um against mismatch) sets 0.33 mA in the reference followers at 27 C. It trims every stage together: 2 % longer gives about 1 % less stage current} 2840 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4900 200 0 0 {name=C2VBE model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4900 170 0 0 {name=lc2vbep lab=IREF}
C {lab_pin.sym} 4900 230 0 0 {name=lc2vbem lab=VSS}
T {C2VBE: 2.4 pF, the dominant pole of the reference loop (at least 0.5 pF needed), 81 to 84 deg of margin} 4940 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 5300 200 0 0 {name=RBLEED w=0.5e-6 l=3.7e-05 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5300 170 0 0 {name=lrbleedp lab=IREF}
C {lab_pin.sym} 5300 230 0 0 {name=lrbleedm lab=VSS}
T {RBLEED: rhigh 0.5 x 37 um, 120 k, a discharge path for the 2 VBE node. It takes 13 uA of IREF at 27 C, which the bias rows count. After IREF falls to zero the supply current stays under 1 uA from 0.64 to 0.85 us on (shutdown bench, four corners), against 3.5 to 4.8 us without it, when the reference followers' base current alone drains the node (0.8 uA left at 5 us at slow_hot)} 5340 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 6400 0 0 0 {name=QF1_1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 6420 -30 0 0 {name=lqf1_1c lab=follower_supply}
C {lab_pin.sym} 6380 0 0 0 {name=lqf1_1b lab=IREF}
C {lab_pin.sym} 6420 30 0 0 {name=lqf1_1e lab=f1_emitter}
C {lab_pin.sym} 6420 0 0 0 {name=lqf1_1s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6600 0 0 0 {name=QF1_2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 6620 -30 0 0 {name=lqf1_2c lab=follower_supply}
C {lab_pin.sym} 6580 0 0 0 {name=lqf1_2b lab=IREF}
C {lab_pin.sym} 6620 30 0 0 {name=lqf1_2e lab=f1_emitter}
C {lab_pin.sym} 6620 0 0 0 {name=lqf1_2s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6800 0 0 0 {name=QF1_3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 6820 -30 0 0 {name=lqf1_3c lab=follower_supply}
C {lab_pin.sym} 6780 0 0 0 {name=lqf1_3b lab=IREF}
C {lab_pin.sym} 6820 30 0 0 {name=lqf1_3e lab=f1_emitter}
C {lab_pin.sym} 6820 0 0 0 {name=lqf1_3s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7000 0 0 0 {name=QF1_4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 7020 -30 0 0 {name=lqf1_4c lab=follower_supply}
C {lab_pin.sym} 6980 0 0 0 {name=lqf1_4b lab=IREF}
C {lab_pin.sym} 7020 30 0 0 {name=lqf1_4e lab=f1_emitter}
C {lab_pin.sym} 7020 0 0 0 {name=lqf1_4s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7200 0 0 0 {name=QF1_5 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 7220 -30 0 0 {name=lqf1_5c lab=follower_supply}
C {lab_pin.sym} 7180 0 0 0 {name=lqf1_5b lab=IREF}
C {lab_pin.sym} 7220 30 0 0 {name=lqf1_5e lab=f1_emitter}
C {lab_pin.sym} 7220 0 0 0 {name=lqf1_5s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7400 0 0 0 {name=QF1_6 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 7420 -30 0 0 {name=lqf1_6c lab=follower_supply}
C {lab_pin.sym} 7380 0 0 0 {name=lqf1_6b lab=IREF}
C {lab_pin.sym} 7420 30 0 0 {name=lqf1_6e lab=f1_emitter}
C {lab_pin.sym} 7420 0 0 0 {name=lqf1_6s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7600 0 0 0 {name=QF1_7 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 7620 -30 0 0 {name=lqf1_7c lab=follower_supply}
C {lab_pin.sym} 7580 0 0 0 {name=lqf1_7b lab=IREF}
C {lab_pin.sym} 7620 30 0 0 {name=lqf1_7e lab=f1_emitter}
C {lab_pin.sym} 7620 0 0 0 {name=lqf1_7s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7800 0 0 0 {name=QF1_8 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 7820 -30 0 0 {name=lqf1_8c lab=follower_supply}
C {lab_pin.sym} 7780 0 0 0 {name=lqf1_8b lab=IREF}
C {lab_pin.sym} 7820 30 0 0 {name=lqf1_8e lab=f1_emitter}
C {lab_pin.sym} 7820 0 0 0 {name=lqf1_8s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 8000 0 0 0 {name=QF1_9 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 8020 -30 0 0 {name=lqf1_9c lab=follower_supply}
C {lab_pin.sym} 7980 0 0 0 {name=lqf1_9b lab=IREF}
C {lab_pin.sym} 8020 30 0 0 {name=lqf1_9e lab=f1_emitter}
C {lab_pin.sym} 8020 0 0 0 {name=lqf1_9s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6400 600 0 0 {name=QF1_10 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 6420 570 0 0 {name=lqf1_10c lab=follower_supply}
C {lab_pin.sym} 6380 600 0 0 {name=lqf1_10b lab=IREF}
C {lab_pin.sym} 6420 630 0 0 {name=lqf1_10e lab=f1_emitter}
C {lab_pin.sym} 6420 600 0 0 {name=lqf1_10s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6600 600 0 0 {name=QF1_11 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 6620 570 0 0 {name=lqf1_11c lab=follower_supply}
C {lab_pin.sym} 6580 600 0 0 {name=lqf1_11b lab=IREF}
C {lab_pin.sym} 6620 630 0 0 {name=lqf1_11e lab=f1_emitter}
C {lab_pin.sym} 6620 600 0 0 {name=lqf1_11s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6800 600 0 0 {name=QF1_12 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 6820 570 0 0 {name=lqf1_12c lab=follower_supply}
C {lab_pin.sym} 6780 600 0 0 {name=lqf1_12b lab=IREF}
C {lab_pin.sym} 6820 630 0 0 {name=lqf1_12e lab=f1_emitter}
C {lab_pin.sym} 6820 600 0 0 {name=lqf1_12s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7000 600 0 0 {name=QF1_13 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 7020 570 0 0 {name=lqf1_13c lab=follower_supply}
C {lab_pin.sym} 6980 600 0 0 {name=lqf1_13b lab=IREF}
C {lab_pin.sym} 7020 630 0 0 {name=lqf1_13e lab=f1_emitter}
C {lab_pin.sym} 7020 600 0 0 {name=lqf1_13s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7200 600 0 0 {name=QF1_14 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 7220 570 0 0 {name=lqf1_14c lab=follower_supply}
C {lab_pin.sym} 7180 600 0 0 {name=lqf1_14b lab=IREF}
C {lab_pin.sym} 7220 630 0 0 {name=lqf1_14e lab=f1_emitter}
C {lab_pin.sym} 7220 600 0 0 {name=lqf1_14s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7400 600 0 0 {name=QF1_15 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 7420 570 0 0 {name=lqf1_15c lab=follower_supply}
C {lab_pin.sym} 7380 600 0 0 {name=lqf1_15b lab=IREF}
C {lab_pin.sym} 7420 630 0 0 {name=lqf1_15e lab=f1_emitter}
C {lab_pin.sym} 7420 600 0 0 {name=lqf1_15s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7600 600 0 0 {name=QF1_16 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 7620 570 0 0 {name=lqf1_16c lab=follower_supply}
C {lab_pin.sym} 7580 600 0 0 {name=lqf1_16b lab=IREF}
C {lab_pin.sym} 7620 630 0 0 {name=lqf1_16e lab=f1_emitter}
C {lab_pin.sym} 7620 600 0 0 {name=lqf1_16s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7800 600 0 0 {name=QF1_17 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 7820 570 0 0 {name=lqf1_17c lab=follower_supply}
C {lab_pin.sym} 7780 600 0 0 {name=lqf1_17b lab=IREF}
C {lab_pin.sym} 7820 630 0 0 {name=lqf1_17e lab=f1_emitter}
C {lab_pin.sym} 7820 600 0 0 {name=lqf1_17s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 8000 600 0 0 {name=QF1_18 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 8020 570 0 0 {name=lqf1_18c lab=follower_supply}
C {lab_pin.sym} 7980 600 0 0 {name=lqf1_18b lab=IREF}
C {lab_pin.sym} 8020 630 0 0 {name=lqf1_18e lab=f1_emitter}
C {lab_pin.sym} 8020 600 0 0 {name=lqf1_18s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6400 1000 0 0 {name=QF1_19 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 6420 970 0 0 {name=lqf1_19c lab=follower_supply}
C {lab_pin.sym} 6380 1000 0 0 {name=lqf1_19b lab=IREF}
C {lab_pin.sym} 6420 1030 0 0 {name=lqf1_19e lab=f1_emitter}
C {lab_pin.sym} 6420 1000 0 0 {name=lqf1_19s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6600 1000 0 0 {name=QF1_20 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 6620 970 0 0 {name=lqf1_20c lab=follower_supply}
C {lab_pin.sym} 6580 1000 0 0 {name=lqf1_20b lab=IREF}
C {lab_pin.sym} 6620 1030 0 0 {name=lqf1_20e lab=f1_emitter}
C {lab_pin.sym} 6620 1000 0 0 {name=lqf1_20s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6800 1000 0 0 {name=QF1_21 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 6820 970 0 0 {name=lqf1_21c lab=follower_supply}
C {lab_pin.sym} 6780 1000 0 0 {name=lqf1_21b lab=IREF}
C {lab_pin.sym} 6820 1030 0 0 {name=lqf1_21e lab=f1_emitter}
C {lab_pin.sym} 6820 1000 0 0 {name=lqf1_21s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7000 1000 0 0 {name=QF1_22 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 7020 970 0 0 {name=lqf1_22c lab=follower_supply}
C {lab_pin.sym} 6980 1000 0 0 {name=lqf1_22b lab=IREF}
C {lab_pin.sym} 7020 1030 0 0 {name=lqf1_22e lab=f1_emitter}
C {lab_pin.sym} 7020 1000 0 0 {name=lqf1_22s lab=VSS}
C {sg13g2_pr/rppd.sym} 6400 200 0 0 {name=RS1 w=4e-06 l=4.79e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6400 170 0 0 {name=lrs1p lab=f1_emitter}
C {lab_pin.sym} 6400 230 0 0 {name=lrs1m lab=VB1}
C {sg13g2_pr/rppd.sym} 6700 200 0 0 {name=RP1 w=2e-06 l=7.95e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6700 170 0 0 {name=lrp1p lab=VB1}
C {lab_pin.sym} 6700 230 0 0 {name=lrp1m lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 7000 200 0 0 {name=CB1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7000 170 0 0 {name=lcb1p lab=VB1}
C {lab_pin.sym} 7000 230 0 0 {name=lcb1m lab=VSS}
T {QF1_1 to QF1_22: two rows of nine and one of four Nx=10 followers at 4.0 uA each, which sets the pre-driver current at 1.46 mA a finger. The four beyond eighteen make up for the pre-driver's larger ballast. Nx=10 is the card's largest, so the count of instances carries the density. Trim with RP1 (2 % longer, 1.7 % more current)} 6400 -90 0 0 0.2 0.2 {}
T {RS1 (w 4 um) over RP1 (w 2 um): 328 ohm over 10.3 k, a 3.1 % tap of the follower output. It takes a fixed share of a VBE off VB1, which turns the follower offset into the law that rises with absolute temperature. It sets the slope of the law: RS1 10 % longer gives 4.4 % less current at 27 C. Wide resistors hold the tap ratio under mismatch. RP1 keeps its 85 uA, because the follower must stay stiff against the base current that the drive rectifies} 6400 280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 9000 0 0 0 {name=QF2_1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 9020 -30 0 0 {name=lqf2_1c lab=follower_supply}
C {lab_pin.sym} 8980 0 0 0 {name=lqf2_1b lab=IREF}
C {lab_pin.sym} 9020 30 0 0 {name=lqf2_1e lab=f2_emitter}
C {lab_pin.sym} 9020 0 0 0 {name=lqf2_1s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 9200 0 0 0 {name=QF2_2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 9220 -30 0 0 {name=lqf2_2c lab=follower_supply}
C {lab_pin.sym} 9180 0 0 0 {name=lqf2_2b lab=IREF}
C {lab_pin.sym} 9220 30 0 0 {name=lqf2_2e lab=f2_emitter}
C {lab_pin.sym} 9220 0 0 0 {name=lqf2_2s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 9400 0 0 0 {name=QF2_3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 9420 -30 0 0 {name=lqf2_3c lab=follower_supply}
C {lab_pin.sym} 9380 0 0 0 {name=lqf2_3b lab=IREF}
C {lab_pin.sym} 9420 30 0 0 {name=lqf2_3e lab=f2_emitter}
C {lab_pin.sym} 9420 0 0 0 {name=lqf2_3s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 9600 0 0 0 {name=QF2_4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 9620 -30 0 0 {name=lqf2_4c lab=follower_supply}
C {lab_pin.sym} 9580 0 0 0 {name=lqf2_4b lab=IREF}
C {lab_pin.sym} 9620 30 0 0 {name=lqf2_4e lab=f2_emitter}
C {lab_pin.sym} 9620 0 0 0 {name=lqf2_4s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 9800 0 0 0 {name=QF2_5 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 9820 -30 0 0 {name=lqf2_5c lab=follower_supply}
C {lab_pin.sym} 9780 0 0 0 {name=lqf2_5b lab=IREF}
C {lab_pin.sym} 9820 30 0 0 {name=lqf2_5e lab=f2_emitter}
C {lab_pin.sym} 9820 0 0 0 {name=lqf2_5s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 10000 0 0 0 {name=QF2_6 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 10020 -30 0 0 {name=lqf2_6c lab=follower_supply}
C {lab_pin.sym} 9980 0 0 0 {name=lqf2_6b lab=IREF}
C {lab_pin.sym} 10020 30 0 0 {name=lqf2_6e lab=f2_emitter}
C {lab_pin.sym} 10020 0 0 0 {name=lqf2_6s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 10200 0 0 0 {name=QF2_7 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 10220 -30 0 0 {name=lqf2_7c lab=follower_supply}
C {lab_pin.sym} 10180 0 0 0 {name=lqf2_7b lab=IREF}
C {lab_pin.sym} 10220 30 0 0 {name=lqf2_7e lab=f2_emitter}
C {lab_pin.sym} 10220 0 0 0 {name=lqf2_7s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 10400 0 0 0 {name=QF2_8 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 10420 -30 0 0 {name=lqf2_8c lab=follower_supply}
C {lab_pin.sym} 10380 0 0 0 {name=lqf2_8b lab=IREF}
C {lab_pin.sym} 10420 30 0 0 {name=lqf2_8e lab=f2_emitter}
C {lab_pin.sym} 10420 0 0 0 {name=lqf2_8s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 10600 0 0 0 {name=QF2_9 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 10620 -30 0 0 {name=lqf2_9c lab=follower_supply}
C {lab_pin.sym} 10580 0 0 0 {name=lqf2_9b lab=IREF}
C {lab_pin.sym} 10620 30 0 0 {name=lqf2_9e lab=f2_emitter}
C {lab_pin.sym} 10620 0 0 0 {name=lqf2_9s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 9000 600 0 0 {name=QF2_10 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 9020 570 0 0 {name=lqf2_10c lab=follower_supply}
C {lab_pin.sym} 8980 600 0 0 {name=lqf2_10b lab=IREF}
C {lab_pin.sym} 9020 630 0 0 {name=lqf2_10e lab=f2_emitter}
C {lab_pin.sym} 9020 600 0 0 {name=lqf2_10s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 9200 600 0 0 {name=QF2_11 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 9220 570 0 0 {name=lqf2_11c lab=follower_supply}
C {lab_pin.sym} 9180 600 0 0 {name=lqf2_11b lab=IREF}
C {lab_pin.sym} 9220 630 0 0 {name=lqf2_11e lab=f2_emitter}
C {lab_pin.sym} 9220 600 0 0 {name=lqf2_11s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 9400 600 0 0 {name=QF2_12 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 9420 570 0 0 {name=lqf2_12c lab=follower_supply}
C {lab_pin.sym} 9380 600 0 0 {name=lqf2_12b lab=IREF}
C {lab_pin.sym} 9420 630 0 0 {name=lqf2_12e lab=f2_emitter}
C {lab_pin.sym} 9420 600 0 0 {name=lqf2_12s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 9600 600 0 0 {name=QF2_13 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 9620 570 0 0 {name=lqf2_13c lab=follower_supply}
C {lab_pin.sym} 9580 600 0 0 {name=lqf2_13b lab=IREF}
C {lab_pin.sym} 9620 630 0 0 {name=lqf2_13e lab=f2_emitter}
C {lab_pin.sym} 9620 600 0 0 {name=lqf2_13s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 9800 600 0 0 {name=QF2_14 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 9820 570 0 0 {name=lqf2_14c lab=follower_supply}
C {lab_pin.sym} 9780 600 0 0 {name=lqf2_14b lab=IREF}
C {lab_pin.sym} 9820 630 0 0 {name=lqf2_14e lab=f2_emitter}
C {lab_pin.sym} 9820 600 0 0 {name=lqf2_14s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 10000 600 0 0 {name=QF2_15 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 10020 570 0 0 {name=lqf2_15c lab=follower_supply}
C {lab_pin.sym} 9980 600 0 0 {name=lqf2_15b lab=IREF}
C {lab_pin.sym} 10020 630 0 0 {name=lqf2_15e lab=f2_emitter}
C {lab_pin.sym} 10020 600 0 0 {name=lqf2_15s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 10200 600 0 0 {name=QF2_16 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 10220 570 0 0 {name=lqf2_16c lab=follower_supply}
C {lab_pin.sym} 10180 600 0 0 {name=lqf2_16b lab=IREF}
C {lab_pin.sym} 10220 630 0 0 {name=lqf2_16e lab=f2_emitter}
C {lab_pin.sym} 10220 600 0 0 {name=lqf2_16s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 10400 600 0 0 {name=QF2_17 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 10420 570 0 0 {name=lqf2_17c lab=follower_supply}
C {lab_pin.sym} 10380 600 0 0 {name=lqf2_17b lab=IREF}
C {lab_pin.sym} 10420 630 0 0 {name=lqf2_17e lab=f2_emitter}
C {lab_pin.sym} 10420 600 0 0 {name=lqf2_17s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 10600 600 0 0 {name=QF2_18 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 10620 570 0 0 {name=lqf2_18c lab=follower_supply}
C {lab_pin.sym} 10580 600 0 0 {name=lqf2_18b lab=IREF}
C {lab_pin.sym} 10620 630 0 0 {name=lqf2_18e lab=f2_emitter}
C {lab_pin.sym} 10620 600 0 0 {name=lqf2_18s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 9000 1000 0 0 {name=QF2_19 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 9020 970 0 0 {name=lqf2_19c lab=follower_supply}
C {lab_pin.sym} 8980 1000 0 0 {name=lqf2_19b lab=IREF}
C {lab_pin.sym} 9020 1030 0 0 {name=lqf2_19e lab=f2_emitter}
C {lab_pin.sym} 9020 1000 0 0 {name=lqf2_19s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 9200 1000 0 0 {name=QF2_20 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 9220 970 0 0 {name=lqf2_20c lab=follower_supply}
C {lab_pin.sym} 9180 1000 0 0 {name=lqf2_20b lab=IREF}
C {lab_pin.sym} 9220 1030 0 0 {name=lqf2_20e lab=f2_emitter}
C {lab_pin.sym} 9220 1000 0 0 {name=lqf2_20s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 9400 1000 0 0 {name=QF2_21 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 9420 970 0 0 {name=lqf2_21c lab=follower_supply}
C {lab_pin.sym} 9380 1000 0 0 {name=lqf2_21b lab=IREF}
C {lab_pin.sym} 9420 1030 0 0 {name=lqf2_21e lab=f2_emitter}
C {lab_pin.sym} 9420 1000 0 0 {name=lqf2_21s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 9600 1000 0 0 {name=QF2_22 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 9620 970 0 0 {name=lqf2_22c lab=follower_supply}
C {lab_pin.sym} 9580 1000 0 0 {name=lqf2_22b lab=IREF}
C {lab_pin.sym} 9620 1030 0 0 {name=lqf2_22e lab=f2_emitter}
C {lab_pin.sym} 9620 1000 0 0 {name=lqf2_22s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 9800 1000 0 0 {name=QF2_23 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 9820 970 0 0 {name=lqf2_23c lab=follower_supply}
C {lab_pin.sym} 9780 1000 0 0 {name=lqf2_23b lab=IREF}
C {lab_pin.sym} 9820 1030 0 0 {name=lqf2_23e lab=f2_emitter}
C {lab_pin.sym} 9820 1000 0 0 {name=lqf2_23s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 10000 1000 0 0 {name=QF2_24 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 10020 970 0 0 {name=lqf2_24c lab=follower_supply}
C {lab_pin.sym} 9980 1000 0 0 {name=lqf2_24b lab=IREF}
C {lab_pin.sym} 10020 1030 0 0 {name=lqf2_24e lab=f2_emitter}
C {lab_pin.sym} 10020 1000 0 0 {name=lqf2_24s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 10200 1000 0 0 {name=QF2_25 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 10220 970 0 0 {name=lqf2_25c lab=follower_supply}
C {lab_pin.sym} 10180 1000 0 0 {name=lqf2_25b lab=IREF}
C {lab_pin.sym} 10220 1030 0 0 {name=lqf2_25e lab=f2_emitter}
C {lab_pin.sym} 10220 1000 0 0 {name=lqf2_25s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 10400 1000 0 0 {name=QF2_26 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 10420 970 0 0 {name=lqf2_26c lab=follower_supply}
C {lab_pin.sym} 10380 1000 0 0 {name=lqf2_26b lab=IREF}
C {lab_pin.sym} 10420 1030 0 0 {name=lqf2_26e lab=f2_emitter}
C {lab_pin.sym} 10420 1000 0 0 {name=lqf2_26s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 10600 1000 0 0 {name=QF2_27 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 10620 970 0 0 {name=lqf2_27c lab=follower_supply}
C {lab_pin.sym} 10580 1000 0 0 {name=lqf2_27b lab=IREF}
C {lab_pin.sym} 10620 1030 0 0 {name=lqf2_27e lab=f2_emitter}
C {lab_pin.sym} 10620 1000 0 0 {name=lqf2_27s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 9000 1400 0 0 {name=QF2_28 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 9020 1370 0 0 {name=lqf2_28c lab=follower_supply}
C {lab_pin.sym} 8980 1400 0 0 {name=lqf2_28b lab=IREF}
C {lab_pin.sym} 9020 1430 0 0 {name=lqf2_28e lab=f2_emitter}
C {lab_pin.sym} 9020 1400 0 0 {name=lqf2_28s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 9200 1400 0 0 {name=QF2_29 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 9220 1370 0 0 {name=lqf2_29c lab=follower_supply}
C {lab_pin.sym} 9180 1400 0 0 {name=lqf2_29b lab=IREF}
C {lab_pin.sym} 9220 1430 0 0 {name=lqf2_29e lab=f2_emitter}
C {lab_pin.sym} 9220 1400 0 0 {name=lqf2_29s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 9400 1400 0 0 {name=QF2_30 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 9420 1370 0 0 {name=lqf2_30c lab=follower_supply}
C {lab_pin.sym} 9380 1400 0 0 {name=lqf2_30b lab=IREF}
C {lab_pin.sym} 9420 1430 0 0 {name=lqf2_30e lab=f2_emitter}
C {lab_pin.sym} 9420 1400 0 0 {name=lqf2_30s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 9600 1400 0 0 {name=QF2_31 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 9620 1370 0 0 {name=lqf2_31c lab=follower_supply}
C {lab_pin.sym} 9580 1400 0 0 {name=lqf2_31b lab=IREF}
C {lab_pin.sym} 9620 1430 0 0 {name=lqf2_31e lab=f2_emitter}
C {lab_pin.sym} 9620 1400 0 0 {name=lqf2_31s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 9800 1400 0 0 {name=QF2_32 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 9820 1370 0 0 {name=lqf2_32c lab=follower_supply}
C {lab_pin.sym} 9780 1400 0 0 {name=lqf2_32b lab=IREF}
C {lab_pin.sym} 9820 1430 0 0 {name=lqf2_32e lab=f2_emitter}
C {lab_pin.sym} 9820 1400 0 0 {name=lqf2_32s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 10000 1400 0 0 {name=QF2_33 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 10020 1370 0 0 {name=lqf2_33c lab=follower_supply}
C {lab_pin.sym} 9980 1400 0 0 {name=lqf2_33b lab=IREF}
C {lab_pin.sym} 10020 1430 0 0 {name=lqf2_33e lab=f2_emitter}
C {lab_pin.sym} 10020 1400 0 0 {name=lqf2_33s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 10200 1400 0 0 {name=QF2_34 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 10220 1370 0 0 {name=lqf2_34c lab=follower_supply}
C {lab_pin.sym} 10180 1400 0 0 {name=lqf2_34b lab=IREF}
C {lab_pin.sym} 10220 1430 0 0 {name=lqf2_34e lab=f2_emitter}
C {lab_pin.sym} 10220 1400 0 0 {name=lqf2_34s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 10400 1400 0 0 {name=QF2_35 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 10420 1370 0 0 {name=lqf2_35c lab=follower_supply}
C {lab_pin.sym} 10380 1400 0 0 {name=lqf2_35b lab=IREF}
C {lab_pin.sym} 10420 1430 0 0 {name=lqf2_35e lab=f2_emitter}
C {lab_pin.sym} 10420 1400 0 0 {name=lqf2_35s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 10600 1400 0 0 {name=QF2_36 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 10620 1370 0 0 {name=lqf2_36c lab=follower_supply}
C {lab_pin.sym} 10580 1400 0 0 {name=lqf2_36b lab=IREF}
C {lab_pin.sym} 10620 1430 0 0 {name=lqf2_36e lab=f2_emitter}
C {lab_pin.sym} 10620 1400 0 0 {name=lqf2_36s lab=VSS}
C {sg13g2_pr/rppd.sym} 9000 200 0 0 {name=RS2 w=4e-06 l=2.26e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 9000 170 0 0 {name=lrs2p lab=f2_emitter}
C {lab_pin.sym} 9000 230 0 0 {name=lrs2m lab=VB2}
C {sg13g2_pr/rppd.sym} 9300 200 0 0 {name=RP2 w=2e-06 l=3.96e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 9300 170 0 0 {name=lrp2p lab=VB2}
C {lab_pin.sym} 9300 230 0 0 {name=lrp2m lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 9600 200 0 0 {name=CB2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 9600 170 0 0 {name=lcb2p lab=VB2}
C {lab_pin.sym} 9600 230 0 0 {name=lcb2m lab=VSS}
T {QF2_1 to QF2_36: four rows of nine Nx=10 followers, the pre-driver's density for twice the fingers, 1.46 mA a finger} 9000 -90 0 0 0.2 0.2 {}
T {RS2, RP2: 164 ohm over 5.15 k, the same 3.1 % tap at half the pre-driver's resistance, for twice the fingers} 9000 280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 11600 0 0 0 {name=QF3_1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 11620 -30 0 0 {name=lqf3_1c lab=follower_supply}
C {lab_pin.sym} 11580 0 0 0 {name=lqf3_1b lab=IREF}
C {lab_pin.sym} 11620 30 0 0 {name=lqf3_1e lab=f3_emitter}
C {lab_pin.sym} 11620 0 0 0 {name=lqf3_1s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 11800 0 0 0 {name=QF3_2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 11820 -30 0 0 {name=lqf3_2c lab=follower_supply}
C {lab_pin.sym} 11780 0 0 0 {name=lqf3_2b lab=IREF}
C {lab_pin.sym} 11820 30 0 0 {name=lqf3_2e lab=f3_emitter}
C {lab_pin.sym} 11820 0 0 0 {name=lqf3_2s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12000 0 0 0 {name=QF3_3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 12020 -30 0 0 {name=lqf3_3c lab=follower_supply}
C {lab_pin.sym} 11980 0 0 0 {name=lqf3_3b lab=IREF}
C {lab_pin.sym} 12020 30 0 0 {name=lqf3_3e lab=f3_emitter}
C {lab_pin.sym} 12020 0 0 0 {name=lqf3_3s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12200 0 0 0 {name=QF3_4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 12220 -30 0 0 {name=lqf3_4c lab=follower_supply}
C {lab_pin.sym} 12180 0 0 0 {name=lqf3_4b lab=IREF}
C {lab_pin.sym} 12220 30 0 0 {name=lqf3_4e lab=f3_emitter}
C {lab_pin.sym} 12220 0 0 0 {name=lqf3_4s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12400 0 0 0 {name=QF3_5 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 12420 -30 0 0 {name=lqf3_5c lab=follower_supply}
C {lab_pin.sym} 12380 0 0 0 {name=lqf3_5b lab=IREF}
C {lab_pin.sym} 12420 30 0 0 {name=lqf3_5e lab=f3_emitter}
C {lab_pin.sym} 12420 0 0 0 {name=lqf3_5s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12600 0 0 0 {name=QF3_6 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 12620 -30 0 0 {name=lqf3_6c lab=follower_supply}
C {lab_pin.sym} 12580 0 0 0 {name=lqf3_6b lab=IREF}
C {lab_pin.sym} 12620 30 0 0 {name=lqf3_6e lab=f3_emitter}
C {lab_pin.sym} 12620 0 0 0 {name=lqf3_6s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12800 0 0 0 {name=QF3_7 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 12820 -30 0 0 {name=lqf3_7c lab=follower_supply}
C {lab_pin.sym} 12780 0 0 0 {name=lqf3_7b lab=IREF}
C {lab_pin.sym} 12820 30 0 0 {name=lqf3_7e lab=f3_emitter}
C {lab_pin.sym} 12820 0 0 0 {name=lqf3_7s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 13000 0 0 0 {name=QF3_8 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 13020 -30 0 0 {name=lqf3_8c lab=follower_supply}
C {lab_pin.sym} 12980 0 0 0 {name=lqf3_8b lab=IREF}
C {lab_pin.sym} 13020 30 0 0 {name=lqf3_8e lab=f3_emitter}
C {lab_pin.sym} 13020 0 0 0 {name=lqf3_8s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 13200 0 0 0 {name=QF3_9 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 13220 -30 0 0 {name=lqf3_9c lab=follower_supply}
C {lab_pin.sym} 13180 0 0 0 {name=lqf3_9b lab=IREF}
C {lab_pin.sym} 13220 30 0 0 {name=lqf3_9e lab=f3_emitter}
C {lab_pin.sym} 13220 0 0 0 {name=lqf3_9s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 11600 600 0 0 {name=QF3_10 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 11620 570 0 0 {name=lqf3_10c lab=follower_supply}
C {lab_pin.sym} 11580 600 0 0 {name=lqf3_10b lab=IREF}
C {lab_pin.sym} 11620 630 0 0 {name=lqf3_10e lab=f3_emitter}
C {lab_pin.sym} 11620 600 0 0 {name=lqf3_10s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 11800 600 0 0 {name=QF3_11 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 11820 570 0 0 {name=lqf3_11c lab=follower_supply}
C {lab_pin.sym} 11780 600 0 0 {name=lqf3_11b lab=IREF}
C {lab_pin.sym} 11820 630 0 0 {name=lqf3_11e lab=f3_emitter}
C {lab_pin.sym} 11820 600 0 0 {name=lqf3_11s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12000 600 0 0 {name=QF3_12 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 12020 570 0 0 {name=lqf3_12c lab=follower_supply}
C {lab_pin.sym} 11980 600 0 0 {name=lqf3_12b lab=IREF}
C {lab_pin.sym} 12020 630 0 0 {name=lqf3_12e lab=f3_emitter}
C {lab_pin.sym} 12020 600 0 0 {name=lqf3_12s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12200 600 0 0 {name=QF3_13 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 12220 570 0 0 {name=lqf3_13c lab=follower_supply}
C {lab_pin.sym} 12180 600 0 0 {name=lqf3_13b lab=IREF}
C {lab_pin.sym} 12220 630 0 0 {name=lqf3_13e lab=f3_emitter}
C {lab_pin.sym} 12220 600 0 0 {name=lqf3_13s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12400 600 0 0 {name=QF3_14 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 12420 570 0 0 {name=lqf3_14c lab=follower_supply}
C {lab_pin.sym} 12380 600 0 0 {name=lqf3_14b lab=IREF}
C {lab_pin.sym} 12420 630 0 0 {name=lqf3_14e lab=f3_emitter}
C {lab_pin.sym} 12420 600 0 0 {name=lqf3_14s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12600 600 0 0 {name=QF3_15 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 12620 570 0 0 {name=lqf3_15c lab=follower_supply}
C {lab_pin.sym} 12580 600 0 0 {name=lqf3_15b lab=IREF}
C {lab_pin.sym} 12620 630 0 0 {name=lqf3_15e lab=f3_emitter}
C {lab_pin.sym} 12620 600 0 0 {name=lqf3_15s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12800 600 0 0 {name=QF3_16 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 12820 570 0 0 {name=lqf3_16c lab=follower_supply}
C {lab_pin.sym} 12780 600 0 0 {name=lqf3_16b lab=IREF}
C {lab_pin.sym} 12820 630 0 0 {name=lqf3_16e lab=f3_emitter}
C {lab_pin.sym} 12820 600 0 0 {name=lqf3_16s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 13000 600 0 0 {name=QF3_17 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 13020 570 0 0 {name=lqf3_17c lab=follower_supply}
C {lab_pin.sym} 12980 600 0 0 {name=lqf3_17b lab=IREF}
C {lab_pin.sym} 13020 630 0 0 {name=lqf3_17e lab=f3_emitter}
C {lab_pin.sym} 13020 600 0 0 {name=lqf3_17s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 13200 600 0 0 {name=QF3_18 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 13220 570 0 0 {name=lqf3_18c lab=follower_supply}
C {lab_pin.sym} 13180 600 0 0 {name=lqf3_18b lab=IREF}
C {lab_pin.sym} 13220 630 0 0 {name=lqf3_18e lab=f3_emitter}
C {lab_pin.sym} 13220 600 0 0 {name=lqf3_18s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 11600 1000 0 0 {name=QF3_19 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 11620 970 0 0 {name=lqf3_19c lab=follower_supply}
C {lab_pin.sym} 11580 1000 0 0 {name=lqf3_19b lab=IREF}
C {lab_pin.sym} 11620 1030 0 0 {name=lqf3_19e lab=f3_emitter}
C {lab_pin.sym} 11620 1000 0 0 {name=lqf3_19s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 11800 1000 0 0 {name=QF3_20 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 11820 970 0 0 {name=lqf3_20c lab=follower_supply}
C {lab_pin.sym} 11780 1000 0 0 {name=lqf3_20b lab=IREF}
C {lab_pin.sym} 11820 1030 0 0 {name=lqf3_20e lab=f3_emitter}
C {lab_pin.sym} 11820 1000 0 0 {name=lqf3_20s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12000 1000 0 0 {name=QF3_21 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 12020 970 0 0 {name=lqf3_21c lab=follower_supply}
C {lab_pin.sym} 11980 1000 0 0 {name=lqf3_21b lab=IREF}
C {lab_pin.sym} 12020 1030 0 0 {name=lqf3_21e lab=f3_emitter}
C {lab_pin.sym} 12020 1000 0 0 {name=lqf3_21s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12200 1000 0 0 {name=QF3_22 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 12220 970 0 0 {name=lqf3_22c lab=follower_supply}
C {lab_pin.sym} 12180 1000 0 0 {name=lqf3_22b lab=IREF}
C {lab_pin.sym} 12220 1030 0 0 {name=lqf3_22e lab=f3_emitter}
C {lab_pin.sym} 12220 1000 0 0 {name=lqf3_22s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12400 1000 0 0 {name=QF3_23 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 12420 970 0 0 {name=lqf3_23c lab=follower_supply}
C {lab_pin.sym} 12380 1000 0 0 {name=lqf3_23b lab=IREF}
C {lab_pin.sym} 12420 1030 0 0 {name=lqf3_23e lab=f3_emitter}
C {lab_pin.sym} 12420 1000 0 0 {name=lqf3_23s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12600 1000 0 0 {name=QF3_24 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 12620 970 0 0 {name=lqf3_24c lab=follower_supply}
C {lab_pin.sym} 12580 1000 0 0 {name=lqf3_24b lab=IREF}
C {lab_pin.sym} 12620 1030 0 0 {name=lqf3_24e lab=f3_emitter}
C {lab_pin.sym} 12620 1000 0 0 {name=lqf3_24s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12800 1000 0 0 {name=QF3_25 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 12820 970 0 0 {name=lqf3_25c lab=follower_supply}
C {lab_pin.sym} 12780 1000 0 0 {name=lqf3_25b lab=IREF}
C {lab_pin.sym} 12820 1030 0 0 {name=lqf3_25e lab=f3_emitter}
C {lab_pin.sym} 12820 1000 0 0 {name=lqf3_25s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 13000 1000 0 0 {name=QF3_26 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 13020 970 0 0 {name=lqf3_26c lab=follower_supply}
C {lab_pin.sym} 12980 1000 0 0 {name=lqf3_26b lab=IREF}
C {lab_pin.sym} 13020 1030 0 0 {name=lqf3_26e lab=f3_emitter}
C {lab_pin.sym} 13020 1000 0 0 {name=lqf3_26s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 13200 1000 0 0 {name=QF3_27 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 13220 970 0 0 {name=lqf3_27c lab=follower_supply}
C {lab_pin.sym} 13180 1000 0 0 {name=lqf3_27b lab=IREF}
C {lab_pin.sym} 13220 1030 0 0 {name=lqf3_27e lab=f3_emitter}
C {lab_pin.sym} 13220 1000 0 0 {name=lqf3_27s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 11600 1400 0 0 {name=QF3_28 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 11620 1370 0 0 {name=lqf3_28c lab=follower_supply}
C {lab_pin.sym} 11580 1400 0 0 {name=lqf3_28b lab=IREF}
C {lab_pin.sym} 11620 1430 0 0 {name=lqf3_28e lab=f3_emitter}
C {lab_pin.sym} 11620 1400 0 0 {name=lqf3_28s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 11800 1400 0 0 {name=QF3_29 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 11820 1370 0 0 {name=lqf3_29c lab=follower_supply}
C {lab_pin.sym} 11780 1400 0 0 {name=lqf3_29b lab=IREF}
C {lab_pin.sym} 11820 1430 0 0 {name=lqf3_29e lab=f3_emitter}
C {lab_pin.sym} 11820 1400 0 0 {name=lqf3_29s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12000 1400 0 0 {name=QF3_30 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 12020 1370 0 0 {name=lqf3_30c lab=follower_supply}
C {lab_pin.sym} 11980 1400 0 0 {name=lqf3_30b lab=IREF}
C {lab_pin.sym} 12020 1430 0 0 {name=lqf3_30e lab=f3_emitter}
C {lab_pin.sym} 12020 1400 0 0 {name=lqf3_30s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12200 1400 0 0 {name=QF3_31 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 12220 1370 0 0 {name=lqf3_31c lab=follower_supply}
C {lab_pin.sym} 12180 1400 0 0 {name=lqf3_31b lab=IREF}
C {lab_pin.sym} 12220 1430 0 0 {name=lqf3_31e lab=f3_emitter}
C {lab_pin.sym} 12220 1400 0 0 {name=lqf3_31s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12400 1400 0 0 {name=QF3_32 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 12420 1370 0 0 {name=lqf3_32c lab=follower_supply}
C {lab_pin.sym} 12380 1400 0 0 {name=lqf3_32b lab=IREF}
C {lab_pin.sym} 12420 1430 0 0 {name=lqf3_32e lab=f3_emitter}
C {lab_pin.sym} 12420 1400 0 0 {name=lqf3_32s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12600 1400 0 0 {name=QF3_33 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 12620 1370 0 0 {name=lqf3_33c lab=follower_supply}
C {lab_pin.sym} 12580 1400 0 0 {name=lqf3_33b lab=IREF}
C {lab_pin.sym} 12620 1430 0 0 {name=lqf3_33e lab=f3_emitter}
C {lab_pin.sym} 12620 1400 0 0 {name=lqf3_33s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12800 1400 0 0 {name=QF3_34 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 12820 1370 0 0 {name=lqf3_34c lab=follower_supply}
C {lab_pin.sym} 12780 1400 0 0 {name=lqf3_34b lab=IREF}
C {lab_pin.sym} 12820 1430 0 0 {name=lqf3_34e lab=f3_emitter}
C {lab_pin.sym} 12820 1400 0 0 {name=lqf3_34s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 13000 1400 0 0 {name=QF3_35 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 13020 1370 0 0 {name=lqf3_35c lab=follower_supply}
C {lab_pin.sym} 12980 1400 0 0 {name=lqf3_35b lab=IREF}
C {lab_pin.sym} 13020 1430 0 0 {name=lqf3_35e lab=f3_emitter}
C {lab_pin.sym} 13020 1400 0 0 {name=lqf3_35s lab=VSS}
C {sg13g2_pr/npn13G2.sym} 13200 1400 0 0 {name=QF3_36 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 13220 1370 0 0 {name=lqf3_36c lab=follower_supply}
C {lab_pin.sym} 13180 1400 0 0 {name=lqf3_36b lab=IREF}
C {lab_pin.sym} 13220 1430 0 0 {name=lqf3_36e lab=f3_emitter}
C {lab_pin.sym} 13220 1400 0 0 {name=lqf3_36s lab=VSS}
C {sg13g2_pr/rppd.sym} 11600 200 0 0 {name=RS3 w=4e-06 l=1.41e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 11600 170 0 0 {name=lrs3p lab=f3_emitter}
C {lab_pin.sym} 11600 230 0 0 {name=lrs3m lab=VB3}
C {sg13g2_pr/rppd.sym} 11900 200 0 0 {name=RP3 w=2e-06 l=2.59e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 11900 170 0 0 {name=lrp3p lab=VB3}
C {lab_pin.sym} 11900 230 0 0 {name=lrp3m lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 12200 200 0 0 {name=CB3 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 12200 170 0 0 {name=lcb3p lab=VB3}
C {lab_pin.sym} 12200 230 0 0 {name=lcb3m lab=VSS}
T {QF3_1 to QF3_36: four rows of nine Nx=10 followers at 7.3 uA each, 1.2 mA an output finger} 11600 -90 0 0 0.2 0.2 {}
T {RS3, RP3: 109 ohm over 3.38 k, a 3.1 % tap at a third of the pre-driver's resistance, for three times the fingers} 11600 280 0 0 0.2 0.2 {}
