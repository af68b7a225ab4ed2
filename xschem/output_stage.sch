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
C {sg13g2_pr/rsil.sym} 500 100 0 0 {name=RE1 w=2e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 70 0 0 {name=lre1p lab=e1}
C {lab_pin.sym} 500 130 0 0 {name=lre1m lab=VSS}
C {sg13g2_pr/rsil.sym} 300 100 0 0 {name=RB1 w=1e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 70 0 0 {name=lrb1p lab=IN}
C {lab_pin.sym} 300 130 0 0 {name=lrb1m lab=b1}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 820 -30 0 0 {name=lq2c lab=OUT}
C {lab_pin.sym} 780 0 0 0 {name=lq2b lab=b2}
C {lab_pin.sym} 820 30 0 0 {name=lq2e lab=e2}
C {lab_pin.sym} 820 0 0 0 {name=lq2s lab=VSS}
C {sg13g2_pr/rsil.sym} 900 100 0 0 {name=RE2 w=2e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 70 0 0 {name=lre2p lab=e2}
C {lab_pin.sym} 900 130 0 0 {name=lre2m lab=VSS}
C {sg13g2_pr/rsil.sym} 700 100 0 0 {name=RB2 w=1e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 70 0 0 {name=lrb2p lab=IN}
C {lab_pin.sym} 700 130 0 0 {name=lrb2m lab=b2}
T {same finger as Q1, RE1, RB1} 680 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1220 -30 0 0 {name=lq3c lab=OUT}
C {lab_pin.sym} 1180 0 0 0 {name=lq3b lab=b3}
C {lab_pin.sym} 1220 30 0 0 {name=lq3e lab=e3}
C {lab_pin.sym} 1220 0 0 0 {name=lq3s lab=VSS}
C {sg13g2_pr/rsil.sym} 1300 100 0 0 {name=RE3 w=2e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 70 0 0 {name=lre3p lab=e3}
C {lab_pin.sym} 1300 130 0 0 {name=lre3m lab=VSS}
C {sg13g2_pr/rsil.sym} 1100 100 0 0 {name=RB3 w=1e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 70 0 0 {name=lrb3p lab=IN}
C {lab_pin.sym} 1100 130 0 0 {name=lrb3m lab=b3}
T {same finger as Q1, RE1, RB1} 1080 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1620 -30 0 0 {name=lq4c lab=OUT}
C {lab_pin.sym} 1580 0 0 0 {name=lq4b lab=b4}
C {lab_pin.sym} 1620 30 0 0 {name=lq4e lab=e4}
C {lab_pin.sym} 1620 0 0 0 {name=lq4s lab=VSS}
C {sg13g2_pr/rsil.sym} 1700 100 0 0 {name=RE4 w=2e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 70 0 0 {name=lre4p lab=e4}
C {lab_pin.sym} 1700 130 0 0 {name=lre4m lab=VSS}
C {sg13g2_pr/rsil.sym} 1500 100 0 0 {name=RB4 w=1e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 70 0 0 {name=lrb4p lab=IN}
C {lab_pin.sym} 1500 130 0 0 {name=lrb4m lab=b4}
T {same finger as Q1, RE1, RB1} 1480 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2020 -30 0 0 {name=lq5c lab=OUT}
C {lab_pin.sym} 1980 0 0 0 {name=lq5b lab=b5}
C {lab_pin.sym} 2020 30 0 0 {name=lq5e lab=e5}
C {lab_pin.sym} 2020 0 0 0 {name=lq5s lab=VSS}
C {sg13g2_pr/rsil.sym} 2100 100 0 0 {name=RE5 w=2e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 70 0 0 {name=lre5p lab=e5}
C {lab_pin.sym} 2100 130 0 0 {name=lre5m lab=VSS}
C {sg13g2_pr/rsil.sym} 1900 100 0 0 {name=RB5 w=1e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 70 0 0 {name=lrb5p lab=IN}
C {lab_pin.sym} 1900 130 0 0 {name=lrb5m lab=b5}
T {same finger as Q1, RE1, RB1} 1880 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2420 -30 0 0 {name=lq6c lab=OUT}
C {lab_pin.sym} 2380 0 0 0 {name=lq6b lab=b6}
C {lab_pin.sym} 2420 30 0 0 {name=lq6e lab=e6}
C {lab_pin.sym} 2420 0 0 0 {name=lq6s lab=VSS}
C {sg13g2_pr/rsil.sym} 2500 100 0 0 {name=RE6 w=2e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 70 0 0 {name=lre6p lab=e6}
C {lab_pin.sym} 2500 130 0 0 {name=lre6m lab=VSS}
C {sg13g2_pr/rsil.sym} 2300 100 0 0 {name=RB6 w=1e-6 l=0.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 70 0 0 {name=lrb6p lab=IN}
C {lab_pin.sym} 2300 130 0 0 {name=lrb6m lab=b6}
T {same finger as Q1, RE1, RB1} 2280 160 0 0 0.2 0.2 {}
T {Q1 to Q6: 6 fingers of Nx=2 from the 60 GHz load-pull.
They give 9.2 dBm of Psat at slow_hot into 19 ohm,
well above the 6.3 dBm needed, and 8 fingers add only
quiescent current. Nx=2 halves each finger's series
resistance against Nx=1, which was knee-limited.} 380 -260 0 0 0.2 0.2 {}
T {RE1: rsil 2 x 0.5 um, about 6 ohm of ballast,
so the fingers share current as they heat.} 480 160 0 0 0.2 0.2 {}
T {RB1 to RB6: rsil 1 x 0.5 um, about 12 ohm a finger.
Once each stage had its own emitter return, 29 ohm bought
no stability that the trapped damping branches at the base
(match_23) and the collector (match_out) did not already give.} 260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 300 0 0 {name=CDEC model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 270 0 0 {name=lcd1 lab=VCC}
C {lab_pin.sym} -100 330 0 0 {name=lcd2 lab=dec}
C {sg13g2_pr/rsil.sym} -100 450 0 0 {name=RDEC w=1e-6 l=1.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 420 0 0 {name=lrd1 lab=dec}
C {lab_pin.sym} -100 480 0 0 {name=lrd2 lab=VSS}
T {RDEC: rsil 1 x 1.2 um, about 12 ohm under CDEC. CDEC returns through the stage's own emitter return, and undamped the pair resonates near 100 GHz, where it took mu under 1.1 at fast_cold} -140 520 0 0 0.2 0.2 {}
T {CDEC: 30 x 30 um, about 1.4 pF,
2 ohm at 60 GHz on the local VCC.} -200 360 0 0 0.2 0.2 {}
