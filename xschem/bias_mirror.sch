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
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 -30 0 0 {name=lqrc lab=ref_collector}
C {lab_pin.sym} 380 0 0 0 {name=lqrb lab=ref_base}
C {lab_pin.sym} 420 30 0 0 {name=lqre lab=ref_emitter}
C {lab_pin.sym} 420 0 0 0 {name=lqrs lab=VSS}
T {reference finger, the stage finger with its own ballast, at 0.5 mA from IREF} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 200 0 0 {name=RER w=2e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=lrerp lab=ref_emitter}
C {lab_pin.sym} 400 230 0 0 {name=lrerm lab=VSS}
T {ballast as in every stage finger (about 6 ohm)} 440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=RC w=0.5e-6 l=2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=lrcp lab=IREF}
C {lab_pin.sym} 400 -270 0 0 {name=lrcm lab=ref_collector}
T {1.16 k drops IREF by 0.57 V, so the reference VCE stays near VCC and under 1.6 V at -40 C} 440 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=RBR w=0.5e-6 l=2.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 170 0 0 {name=lrbrp lab=follower_emitter}
C {lab_pin.sym} 100 230 0 0 {name=lrbrm lab=ref_base}
T {1.4 k base resistor: its drop from the reference base current moves with beta as the stage followers' base loads do, and cancels them} 140 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=QFR model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1320 -30 0 0 {name=lqfrc lab=VCC}
C {lab_pin.sym} 1280 0 0 0 {name=lqfrb lab=IREF}
C {lab_pin.sym} 1320 30 0 0 {name=lqfre lab=follower_emitter}
C {lab_pin.sym} 1320 0 0 0 {name=lqfrs lab=VSS}
T {reference follower, 0.31 mA on two emitters} 1340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 200 0 0 {name=RFR w=0.5e-6 l=5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 170 0 0 {name=lrfrp lab=follower_emitter}
C {lab_pin.sym} 1300 230 0 0 {name=lrfrm lab=VSS}
T {2.7 k sets the reference follower current, the density every stage follower is scaled against} 1340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=C2VBE model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=lc2vbep lab=IREF}
C {lab_pin.sym} 1000 230 0 0 {name=lc2vbem lab=VSS}
T {2.4 pF dominant pole of the reference loop (at least 0.5 pF needed), 60 deg margin or more} 1040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2200 0 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 -30 0 0 {name=lqf1c lab=VCC}
C {lab_pin.sym} 2180 0 0 0 {name=lqf1b lab=IREF}
C {lab_pin.sym} 2220 30 0 0 {name=lqf1e lab=VB1}
C {lab_pin.sym} 2220 0 0 0 {name=lqf1s lab=VSS}
T {one emitter per pre-driver finger, so each follower carries the same share of base current} 2240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 200 0 0 {name=RP1 w=0.5e-6 l=39.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 170 0 0 {name=lrp1p lab=VB1}
C {lab_pin.sym} 2200 230 0 0 {name=lrp1m lab=VSS}
T {20.7 k sets the pre-driver finger current: 1 % more length gives about 0.5 % more current} 2240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 450 0 0 {name=CB1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 420 0 0 {name=lcb1p lab=VB1}
C {lab_pin.sym} 2200 480 0 0 {name=lcb1m lab=VSS}
T {2 pF decoupler on VB1} 2240 430 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3100 0 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 3120 -30 0 0 {name=lqf2c lab=VCC}
C {lab_pin.sym} 3080 0 0 0 {name=lqf2b lab=IREF}
C {lab_pin.sym} 3120 30 0 0 {name=lqf2e lab=VB2}
C {lab_pin.sym} 3120 0 0 0 {name=lqf2s lab=VSS}
T {one emitter per driver finger} 3140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3100 200 0 0 {name=RP2 w=0.5e-6 l=9.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 170 0 0 {name=lrp2p lab=VB2}
C {lab_pin.sym} 3100 230 0 0 {name=lrp2m lab=VSS}
T {5.2 k sets the driver finger current: 1 % more length gives about 0.5 % more current} 3140 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3100 450 0 0 {name=CB2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3100 420 0 0 {name=lcb2p lab=VB2}
C {lab_pin.sym} 3100 480 0 0 {name=lcb2m lab=VSS}
T {2 pF decoupler on VB2} 3140 430 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4000 0 0 0 {name=QF3 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 4020 -30 0 0 {name=lqf3c lab=VCC}
C {lab_pin.sym} 3980 0 0 0 {name=lqf3b lab=IREF}
C {lab_pin.sym} 4020 30 0 0 {name=lqf3e lab=VB3}
C {lab_pin.sym} 4020 0 0 0 {name=lqf3s lab=VSS}
T {one emitter per output finger; for 8 fingers take Nx=8 and RP3 l=4.78e-6, the same current per emitter} 4040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 200 0 0 {name=RP3 w=0.5e-6 l=6.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 170 0 0 {name=lrp3p lab=VB3}
C {lab_pin.sym} 4000 230 0 0 {name=lrp3m lab=VSS}
T {3.4 k sets the output finger current: 1 % more length gives about 0.5 % more current} 4040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 450 0 0 {name=CB3 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 420 0 0 {name=lcb3p lab=VB3}
C {lab_pin.sym} 4000 480 0 0 {name=lcb3m lab=VSS}
T {2 pF decoupler on VB3} 4040 430 0 0 0.2 0.2 {}
