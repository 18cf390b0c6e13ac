v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 80 -70 100 -70 {}
L 4 80 -50 100 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDDA dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=INP dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=INN dir=in}
B 5 97.5 -72.5 102.5 -67.5 {name=OUTP dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=OUTN dir=out}
B 5 -102.5 -32.5 -97.5 -27.5 {name=CMC dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VBN dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=VBP dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=VCASN dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=VCASP dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=PHI1 dir=in}
T {VDDA} 0 -85 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 78 0 0 0.2 0.2 {hcenter=true}
T {INP} -75 -74 0 0 0.2 0.2 {}
T {INN} -75 -54 0 0 0.2 0.2 {}
T {OUTP} 75 -74 0 1 0.2 0.2 {}
T {OUTN} 75 -54 0 1 0.2 0.2 {}
T {CMC} -75 -34 0 0 0.2 0.2 {}
T {VBN} -75 -14 0 0 0.2 0.2 {}
T {VBP} -75 6 0 0 0.2 0.2 {}
T {VCASN} -75 26 0 0 0.2 0.2 {}
T {VCASP} -75 46 0 0 0.2 0.2 {}
T {PHI1} -75 66 0 0 0.2 0.2 {}
T {@symname} -80 -112 0 0 0.25 0.25 {}
T {@name} 80 -110 0 1 0.2 0.2 {}
