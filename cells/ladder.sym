v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 0 50 0 70 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VREFP dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VREFN dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=T7 dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=T5 dir=out}
B 5 97.5 7.5 102.5 12.5 {name=T3 dir=out}
B 5 97.5 27.5 102.5 32.5 {name=T1 dir=out}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {VREFP} -75 -34 0 0 0.2 0.2 {}
T {VREFN} -75 -14 0 0 0.2 0.2 {}
T {T7} 75 -34 0 1 0.2 0.2 {}
T {T5} 75 -14 0 1 0.2 0.2 {}
T {T3} 75 6 0 1 0.2 0.2 {}
T {T1} 75 26 0 1 0.2 0.2 {}
T {VSS} 0 38 0 0 0.2 0.2 {hcenter=true}
T {@symname} -80 -72 0 0 0.25 0.25 {}
T {@name} 80 -70 0 1 0.2 0.2 {}
