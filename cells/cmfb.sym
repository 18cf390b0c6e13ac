v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDDA dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=OUTP dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=OUTN dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VCM dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=VCTRL dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=CMC dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PHI1 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=PHI2 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=FAST dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=EN dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VBN dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=VBP dir=in}
T {VDDA} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 88 0 0 0.2 0.2 {hcenter=true}
T {OUTP} -75 -84 0 0 0.2 0.2 {}
T {OUTN} -75 -64 0 0 0.2 0.2 {}
T {VCM} -75 -44 0 0 0.2 0.2 {}
T {VCTRL} 75 -84 0 1 0.2 0.2 {}
T {CMC} 75 -64 0 1 0.2 0.2 {}
T {PHI1} -75 -24 0 0 0.2 0.2 {}
T {PHI2} -75 -4 0 0 0.2 0.2 {}
T {FAST} -75 16 0 0 0.2 0.2 {}
T {EN} -75 36 0 0 0.2 0.2 {}
T {VBN} -75 56 0 0 0.2 0.2 {}
T {VBP} -75 76 0 0 0.2 0.2 {}
T {@symname} -80 -122 0 0 0.25 0.25 {}
T {@name} 80 -120 0 1 0.2 0.2 {}
