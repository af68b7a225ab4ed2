v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=IN}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VCC}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 -30 0 0 {name=lq1c lab=OUT}
C {lab_pin.sym} 380 0 0 0 {name=lq1b lab=b1}
C {lab_pin.sym} 420 30 0 0 {name=lq1e lab=e1}
C {lab_pin.sym} 420 0 0 0 {name=lq1s lab=VSS}
C {sg13g2_pr/rsil.sym} 500 100 0 0 {name=RE1 w=1.33e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 70 0 0 {name=lre1p lab=e1}
C {lab_pin.sym} 500 130 0 0 {name=lre1m lab=VSS}
C {sg13g2_pr/rsil.sym} 300 100 0 0 {name=RB1 w=1e-6 l=8.24e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 70 0 0 {name=lrb1p lab=IN}
C {lab_pin.sym} 300 130 0 0 {name=lrb1m lab=b1}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 820 -30 0 0 {name=lq2c lab=OUT}
C {lab_pin.sym} 780 0 0 0 {name=lq2b lab=b2}
C {lab_pin.sym} 820 30 0 0 {name=lq2e lab=e2}
C {lab_pin.sym} 820 0 0 0 {name=lq2s lab=VSS}
C {sg13g2_pr/rsil.sym} 900 100 0 0 {name=RE2 w=1.33e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 70 0 0 {name=lre2p lab=e2}
C {lab_pin.sym} 900 130 0 0 {name=lre2m lab=VSS}
C {sg13g2_pr/rsil.sym} 700 100 0 0 {name=RB2 w=1e-6 l=8.24e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 70 0 0 {name=lrb2p lab=IN}
C {lab_pin.sym} 700 130 0 0 {name=lrb2m lab=b2}
T {same finger as Q1, RE1, RB1} 680 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 300 0 0 {name=CDEC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 270 0 0 {name=lcd1 lab=VCC}
C {lab_pin.sym} -100 330 0 0 {name=lcd2 lab=dec}
C {sg13g2_pr/rsil.sym} -100 450 0 0 {name=RDEC w=1e-6 l=1.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 420 0 0 {name=lrd1 lab=dec}
C {lab_pin.sym} -100 480 0 0 {name=lrd2 lab=VSS}
T {RDEC: rsil 1 x 1.2 um, about 12 ohm under CDEC. CDEC returns through the stage's own emitter return, and undamped the pair resonates near 100 GHz, where it took mu under 1.1 at fast_cold} -140 520 0 0 0.2 0.2 {}
T {Q1, Q2: two Nx=2 fingers at 1.2 mA each, the same finger as every stage; two fingers so that no stage current hangs on one area draw} 360 -90 0 0 0.2 0.2 {}
T {RE1, RE2: rsil 1.33 x 0.5 um, half as much again as the other stages' ballast. With two fingers the pre-driver's current hangs most on their own area draws, and 6 ohm gave 6.0 % of sigma over 100 samples at tt against 5.1 % with this} 460 160 0 0 0.2 0.2 {}
T {RB1, RB2: rsil 1 x 8.24 um, about 65 ohm a finger. Less raises the gain but takes S11 over -9 dB at fast_cold, where the pre-driver's input falls furthest} 260 160 0 0 0.2 0.2 {}
T {CDEC: 20 x 20 um, about 0.6 pF of local VCC decoupling} -140 360 0 0 0.2 0.2 {}
