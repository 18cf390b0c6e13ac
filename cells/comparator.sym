v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=REFP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=REFN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=PHI1D dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=Q dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=DONE dir=out}
T {VDDD} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 48 0 0 0.2 0.2 {hcenter=true}
T {INP} -75 -44 0 0 0.2 0.2 {}
T {INN} -75 -24 0 0 0.2 0.2 {}
T {REFP} -75 -4 0 0 0.2 0.2 {}
T {REFN} -75 16 0 0 0.2 0.2 {}
T {PHI1D} -75 36 0 0 0.2 0.2 {}
T {Q} 75 -44 0 1 0.2 0.2 {}
T {DONE} 75 -24 0 1 0.2 0.2 {}
T {@symname} -80 -82 0 0 0.25 0.25 {}
T {@name} 80 -80 0 1 0.2 0.2 {}
