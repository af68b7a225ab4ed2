v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 0 -60 0 {}
L 4 0 -100 0 -80 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
L 4 0 80 0 100 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IREF dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=VCC dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=VB1 dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VB2 dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=VB3 dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -45 -10 0 0 0.25 0.25 {}
T {@name} 65 -100 0 0 0.2 0.2 {}
T {IREF} -55 -25 0 0 0.15 0.15 {}
T {VB1} 25 -50 0 0 0.15 0.15 {}
T {VB2} 25 -10 0 0 0.15 0.15 {}
T {VB3} 25 30 0 0 0.15 0.15 {}
