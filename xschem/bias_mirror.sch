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
T {QR1 to QR9: nine Nx=1 reference fingers sharing IREF (55 uA each), nine so that their area draws average} 400 -90 0 0 0.2 0.2 {}
T {RER1 to RER9: rsil 1 x 0.5 um, about 12 ohm, twice the stage ballast for half the stage finger's emitters} 400 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=RC w=0.5e-6 l=1.99e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=lrcp lab=IREF}
C {lab_pin.sym} 400 -270 0 0 {name=lrcm lab=ref_collector}
T {RC: 1.16 k drops IREF by 0.58 V, so the reference VCE stays near VCC and under 1.6 V at -40 C} 440 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2200 -300 0 0 {name=RF w=4e-6 l=4e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -330 0 0 {name=lrfp lab=VCC}
C {lab_pin.sym} 2200 -270 0 0 {name=lrfm lab=follower_supply}
T {RF: rsil 4 x 4 um, about 9 ohm, with CF feeds every follower collector. It keeps the VCC ripple of a driven amplifier off the followers, whose base-collector junctions are forward biased. It drops 26 mV at 27 C} 2240 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 -300 0 0 {name=CF model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -330 0 0 {name=lcfp lab=follower_supply}
C {lab_pin.sym} 2500 -270 0 0 {name=lcfm lab=VSS}
T {CF: 52 x 52 um, about 4 pF, 11 dB under the 9 ohm at 55 GHz} 2540 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 200 0 0 {name=RBR w=0.5e-6 l=2.56e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 170 0 0 {name=lrbrp lab=follower_emitter}
C {lab_pin.sym} 2500 230 0 0 {name=lrbrm lab=ref_base}
T {RBR: 13.3 k carries the reference base current (0.6 uA at 27 C), whose drop rises as beta falls. It balances the stage base current in RS1 to RS3 and the stage re spread, which move the other way at the hbt corners} 2540 260 0 0 0.2 0.2 {}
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
T {QFR1 to QFR9: nine Nx=1 reference followers at 0.26 mA each, the density that the stage followers are scaled against} 2800 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 200 0 0 {name=RFR w=2e-06 l=2.32e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 170 0 0 {name=lrfrp lab=follower_emitter}
C {lab_pin.sym} 2800 230 0 0 {name=lrfrm lab=VSS}
T {RFR: 335 ohm (w 2 um against mismatch) sets 2.3 mA in the reference followers at 27 C} 2840 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4900 200 0 0 {name=C2VBE model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4900 170 0 0 {name=lc2vbep lab=IREF}
C {lab_pin.sym} 4900 230 0 0 {name=lc2vbem lab=VSS}
T {C2VBE: 2.4 pF, the dominant pole of the reference loop (at least 0.5 pF needed), about 85 deg of margin} 4940 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 6400 0 0 0 {name=QF1a model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 6420 -30 0 0 {name=lqf1ac lab=follower_supply}
C {lab_pin.sym} 6380 0 0 0 {name=lqf1ab lab=IREF}
C {lab_pin.sym} 6420 30 0 0 {name=lqf1ae lab=f1_emitter}
C {lab_pin.sym} 6420 0 0 0 {name=lqf1as lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6600 0 0 0 {name=QF1b model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 6620 -30 0 0 {name=lqf1bc lab=follower_supply}
C {lab_pin.sym} 6580 0 0 0 {name=lqf1bb lab=IREF}
C {lab_pin.sym} 6620 30 0 0 {name=lqf1be lab=f1_emitter}
C {lab_pin.sym} 6620 0 0 0 {name=lqf1bs lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6800 0 0 0 {name=QF1c model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 6820 -30 0 0 {name=lqf1cc lab=follower_supply}
C {lab_pin.sym} 6780 0 0 0 {name=lqf1cb lab=IREF}
C {lab_pin.sym} 6820 30 0 0 {name=lqf1ce lab=f1_emitter}
C {lab_pin.sym} 6820 0 0 0 {name=lqf1cs lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7000 0 0 0 {name=QF1d model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 7020 -30 0 0 {name=lqf1dc lab=follower_supply}
C {lab_pin.sym} 6980 0 0 0 {name=lqf1db lab=IREF}
C {lab_pin.sym} 7020 30 0 0 {name=lqf1de lab=f1_emitter}
C {lab_pin.sym} 7020 0 0 0 {name=lqf1ds lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7200 0 0 0 {name=QF1e model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 7220 -30 0 0 {name=lqf1ec lab=follower_supply}
C {lab_pin.sym} 7180 0 0 0 {name=lqf1eb lab=IREF}
C {lab_pin.sym} 7220 30 0 0 {name=lqf1ee lab=f1_emitter}
C {lab_pin.sym} 7220 0 0 0 {name=lqf1es lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7400 0 0 0 {name=QF1f model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 7420 -30 0 0 {name=lqf1fc lab=follower_supply}
C {lab_pin.sym} 7380 0 0 0 {name=lqf1fb lab=IREF}
C {lab_pin.sym} 7420 30 0 0 {name=lqf1fe lab=f1_emitter}
C {lab_pin.sym} 7420 0 0 0 {name=lqf1fs lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7600 0 0 0 {name=QF1g model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 7620 -30 0 0 {name=lqf1gc lab=follower_supply}
C {lab_pin.sym} 7580 0 0 0 {name=lqf1gb lab=IREF}
C {lab_pin.sym} 7620 30 0 0 {name=lqf1ge lab=f1_emitter}
C {lab_pin.sym} 7620 0 0 0 {name=lqf1gs lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7800 0 0 0 {name=QF1h model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 7820 -30 0 0 {name=lqf1hc lab=follower_supply}
C {lab_pin.sym} 7780 0 0 0 {name=lqf1hb lab=IREF}
C {lab_pin.sym} 7820 30 0 0 {name=lqf1he lab=f1_emitter}
C {lab_pin.sym} 7820 0 0 0 {name=lqf1hs lab=VSS}
C {sg13g2_pr/npn13G2.sym} 8000 0 0 0 {name=QF1i model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 8020 -30 0 0 {name=lqf1ic lab=follower_supply}
C {lab_pin.sym} 7980 0 0 0 {name=lqf1ib lab=IREF}
C {lab_pin.sym} 8020 30 0 0 {name=lqf1ie lab=f1_emitter}
C {lab_pin.sym} 8020 0 0 0 {name=lqf1is lab=VSS}
C {sg13g2_pr/rppd.sym} 6400 200 0 0 {name=RS1 w=4e-06 l=6.33e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6400 170 0 0 {name=lrs1p lab=f1_emitter}
C {lab_pin.sym} 6400 230 0 0 {name=lrs1m lab=VB1}
C {sg13g2_pr/rppd.sym} 6700 200 0 0 {name=RP1 w=2e-06 l=7.95e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6700 170 0 0 {name=lrp1p lab=VB1}
C {lab_pin.sym} 6700 230 0 0 {name=lrp1m lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 7000 200 0 0 {name=CB1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7000 170 0 0 {name=lcb1p lab=VB1}
C {lab_pin.sym} 7000 230 0 0 {name=lcb1m lab=VSS}
T {QF1a to QF1i: nine Nx=3 followers at 10 uA each. Their density against QFR sets the pre-driver current at 1.46 mA a finger, for gain at slow_hot. I0 knob: Nx of all nine, 2 gives 1.2 mA a finger, 3 gives 1.46 mA, 4 gives about 1.64 mA with the hot corners about 8 % under the law. Trim with RP1 (2 % longer, 2 % more current)} 6400 -90 0 0 0.2 0.2 {}
T {RS1 (w 4 um) over RP1 (w 2 um): a 4.2 % tap of VB1 dropped from the follower output. It takes a fixed share of a VBE off VB1, which turns the follower offset into the law that rises with absolute temperature. Wide resistors hold the tap ratio under mismatch} 6400 280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 9000 0 0 0 {name=QF2a model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 9020 -30 0 0 {name=lqf2ac lab=follower_supply}
C {lab_pin.sym} 8980 0 0 0 {name=lqf2ab lab=IREF}
C {lab_pin.sym} 9020 30 0 0 {name=lqf2ae lab=f2_emitter}
C {lab_pin.sym} 9020 0 0 0 {name=lqf2as lab=VSS}
C {sg13g2_pr/npn13G2.sym} 9200 0 0 0 {name=QF2b model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 9220 -30 0 0 {name=lqf2bc lab=follower_supply}
C {lab_pin.sym} 9180 0 0 0 {name=lqf2bb lab=IREF}
C {lab_pin.sym} 9220 30 0 0 {name=lqf2be lab=f2_emitter}
C {lab_pin.sym} 9220 0 0 0 {name=lqf2bs lab=VSS}
C {sg13g2_pr/npn13G2.sym} 9400 0 0 0 {name=QF2c model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 9420 -30 0 0 {name=lqf2cc lab=follower_supply}
C {lab_pin.sym} 9380 0 0 0 {name=lqf2cb lab=IREF}
C {lab_pin.sym} 9420 30 0 0 {name=lqf2ce lab=f2_emitter}
C {lab_pin.sym} 9420 0 0 0 {name=lqf2cs lab=VSS}
C {sg13g2_pr/npn13G2.sym} 9600 0 0 0 {name=QF2d model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 9620 -30 0 0 {name=lqf2dc lab=follower_supply}
C {lab_pin.sym} 9580 0 0 0 {name=lqf2db lab=IREF}
C {lab_pin.sym} 9620 30 0 0 {name=lqf2de lab=f2_emitter}
C {lab_pin.sym} 9620 0 0 0 {name=lqf2ds lab=VSS}
C {sg13g2_pr/npn13G2.sym} 9800 0 0 0 {name=QF2e model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 9820 -30 0 0 {name=lqf2ec lab=follower_supply}
C {lab_pin.sym} 9780 0 0 0 {name=lqf2eb lab=IREF}
C {lab_pin.sym} 9820 30 0 0 {name=lqf2ee lab=f2_emitter}
C {lab_pin.sym} 9820 0 0 0 {name=lqf2es lab=VSS}
C {sg13g2_pr/npn13G2.sym} 10000 0 0 0 {name=QF2f model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 10020 -30 0 0 {name=lqf2fc lab=follower_supply}
C {lab_pin.sym} 9980 0 0 0 {name=lqf2fb lab=IREF}
C {lab_pin.sym} 10020 30 0 0 {name=lqf2fe lab=f2_emitter}
C {lab_pin.sym} 10020 0 0 0 {name=lqf2fs lab=VSS}
C {sg13g2_pr/npn13G2.sym} 10200 0 0 0 {name=QF2g model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 10220 -30 0 0 {name=lqf2gc lab=follower_supply}
C {lab_pin.sym} 10180 0 0 0 {name=lqf2gb lab=IREF}
C {lab_pin.sym} 10220 30 0 0 {name=lqf2ge lab=f2_emitter}
C {lab_pin.sym} 10220 0 0 0 {name=lqf2gs lab=VSS}
C {sg13g2_pr/npn13G2.sym} 10400 0 0 0 {name=QF2h model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 10420 -30 0 0 {name=lqf2hc lab=follower_supply}
C {lab_pin.sym} 10380 0 0 0 {name=lqf2hb lab=IREF}
C {lab_pin.sym} 10420 30 0 0 {name=lqf2he lab=f2_emitter}
C {lab_pin.sym} 10420 0 0 0 {name=lqf2hs lab=VSS}
C {sg13g2_pr/npn13G2.sym} 10600 0 0 0 {name=QF2i model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 10620 -30 0 0 {name=lqf2ic lab=follower_supply}
C {lab_pin.sym} 10580 0 0 0 {name=lqf2ib lab=IREF}
C {lab_pin.sym} 10620 30 0 0 {name=lqf2ie lab=f2_emitter}
C {lab_pin.sym} 10620 0 0 0 {name=lqf2is lab=VSS}
C {sg13g2_pr/rppd.sym} 9000 200 0 0 {name=RS2 w=4e-06 l=3.03e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 9000 170 0 0 {name=lrs2p lab=f2_emitter}
C {lab_pin.sym} 9000 230 0 0 {name=lrs2m lab=VB2}
C {sg13g2_pr/rppd.sym} 9300 200 0 0 {name=RP2 w=2e-06 l=3.96e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 9300 170 0 0 {name=lrp2p lab=VB2}
C {lab_pin.sym} 9300 230 0 0 {name=lrp2m lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 9600 200 0 0 {name=CB2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 9600 170 0 0 {name=lcb2p lab=VB2}
C {lab_pin.sym} 9600 230 0 0 {name=lcb2m lab=VSS}
T {QF2a to QF2i: nine Nx=6 followers, the pre-driver's density for twice the fingers, 1.46 mA a finger. I0 knob: Nx of all nine, 4 gives 1.2 mA a finger, 6 gives 1.46 mA, 8 gives about 1.64 mA} 9000 -90 0 0 0.2 0.2 {}
T {RS2, RP2: the same 4.2 % tap at half the pre-driver's resistance, for twice the fingers} 9000 280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 11600 0 0 0 {name=QF3a model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 11620 -30 0 0 {name=lqf3ac lab=follower_supply}
C {lab_pin.sym} 11580 0 0 0 {name=lqf3ab lab=IREF}
C {lab_pin.sym} 11620 30 0 0 {name=lqf3ae lab=f3_emitter}
C {lab_pin.sym} 11620 0 0 0 {name=lqf3as lab=VSS}
C {sg13g2_pr/npn13G2.sym} 11800 0 0 0 {name=QF3b model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 11820 -30 0 0 {name=lqf3bc lab=follower_supply}
C {lab_pin.sym} 11780 0 0 0 {name=lqf3bb lab=IREF}
C {lab_pin.sym} 11820 30 0 0 {name=lqf3be lab=f3_emitter}
C {lab_pin.sym} 11820 0 0 0 {name=lqf3bs lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12000 0 0 0 {name=QF3c model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 12020 -30 0 0 {name=lqf3cc lab=follower_supply}
C {lab_pin.sym} 11980 0 0 0 {name=lqf3cb lab=IREF}
C {lab_pin.sym} 12020 30 0 0 {name=lqf3ce lab=f3_emitter}
C {lab_pin.sym} 12020 0 0 0 {name=lqf3cs lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12200 0 0 0 {name=QF3d model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 12220 -30 0 0 {name=lqf3dc lab=follower_supply}
C {lab_pin.sym} 12180 0 0 0 {name=lqf3db lab=IREF}
C {lab_pin.sym} 12220 30 0 0 {name=lqf3de lab=f3_emitter}
C {lab_pin.sym} 12220 0 0 0 {name=lqf3ds lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12400 0 0 0 {name=QF3e model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 12420 -30 0 0 {name=lqf3ec lab=follower_supply}
C {lab_pin.sym} 12380 0 0 0 {name=lqf3eb lab=IREF}
C {lab_pin.sym} 12420 30 0 0 {name=lqf3ee lab=f3_emitter}
C {lab_pin.sym} 12420 0 0 0 {name=lqf3es lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12600 0 0 0 {name=QF3f model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 12620 -30 0 0 {name=lqf3fc lab=follower_supply}
C {lab_pin.sym} 12580 0 0 0 {name=lqf3fb lab=IREF}
C {lab_pin.sym} 12620 30 0 0 {name=lqf3fe lab=f3_emitter}
C {lab_pin.sym} 12620 0 0 0 {name=lqf3fs lab=VSS}
C {sg13g2_pr/npn13G2.sym} 12800 0 0 0 {name=QF3g model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 12820 -30 0 0 {name=lqf3gc lab=follower_supply}
C {lab_pin.sym} 12780 0 0 0 {name=lqf3gb lab=IREF}
C {lab_pin.sym} 12820 30 0 0 {name=lqf3ge lab=f3_emitter}
C {lab_pin.sym} 12820 0 0 0 {name=lqf3gs lab=VSS}
C {sg13g2_pr/npn13G2.sym} 13000 0 0 0 {name=QF3h model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 13020 -30 0 0 {name=lqf3hc lab=follower_supply}
C {lab_pin.sym} 12980 0 0 0 {name=lqf3hb lab=IREF}
C {lab_pin.sym} 13020 30 0 0 {name=lqf3he lab=f3_emitter}
C {lab_pin.sym} 13020 0 0 0 {name=lqf3hs lab=VSS}
C {sg13g2_pr/npn13G2.sym} 13200 0 0 0 {name=QF3i model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 13220 -30 0 0 {name=lqf3ic lab=follower_supply}
C {lab_pin.sym} 13180 0 0 0 {name=lqf3ib lab=IREF}
C {lab_pin.sym} 13220 30 0 0 {name=lqf3ie lab=f3_emitter}
C {lab_pin.sym} 13220 0 0 0 {name=lqf3is lab=VSS}
C {sg13g2_pr/rppd.sym} 11600 200 0 0 {name=RS3 w=4e-06 l=1.93e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 11600 170 0 0 {name=lrs3p lab=f3_emitter}
C {lab_pin.sym} 11600 230 0 0 {name=lrs3m lab=VB3}
C {sg13g2_pr/rppd.sym} 11900 200 0 0 {name=RP3 w=2e-06 l=2.59e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 11900 170 0 0 {name=lrp3p lab=VB3}
C {lab_pin.sym} 11900 230 0 0 {name=lrp3m lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 12200 200 0 0 {name=CB3 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 12200 170 0 0 {name=lcb3p lab=VB3}
C {lab_pin.sym} 12200 230 0 0 {name=lcb3m lab=VSS}
T {QF3a to QF3i: nine Nx=6 followers at 29 uA each, 1.2 mA an output finger. I0 knob: Nx of all nine, 6 gives 1.2 mA a finger, 9 gives about 1.46 mA, 10 gives about 1.53 mA} 11600 -90 0 0 0.2 0.2 {}
T {RS3, RP3: the same 4.2 % tap at a third of the pre-driver's resistance, for three times the fingers} 11600 280 0 0 0.2 0.2 {}
