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
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDA dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=EN dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=VBN dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=VBP dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=VCASN dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VCASP dir=out}
B 5 97.5 37.5 102.5 42.5 {name=VCMI dir=out}
T {VDDA} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 48 0 0 0.2 0.2 {hcenter=true}
T {EN} -75 -44 0 0 0.2 0.2 {}
T {VBN} 75 -44 0 1 0.2 0.2 {}
T {VBP} 75 -24 0 1 0.2 0.2 {}
T {VCASN} 75 -4 0 1 0.2 0.2 {}
T {VCASP} 75 16 0 1 0.2 0.2 {}
T {VCMI} 75 36 0 1 0.2 0.2 {}
T {@symname} -80 -82 0 0 0.25 0.25 {}
T {@name} 80 -80 0 1 0.2 0.2 {}
