v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -150 80 -150 {}
L 4 -80 150 80 150 {}
L 4 -80 -150 -80 150 {}
L 4 80 -150 80 150 {}
L 4 0 -170 0 -150 {}
L 4 0 150 0 170 {}
L 4 -100 -130 -80 -130 {}
L 4 -100 -110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
L 4 -100 110 -80 110 {}
L 4 -100 130 -80 130 {}
L 4 80 -130 100 -130 {}
L 4 80 -110 100 -110 {}
L 4 80 -90 100 -90 {}
L 4 80 -70 100 -70 {}
L 4 80 -50 100 -50 {}
B 5 -2.5 -172.5 2.5 -167.5 {name=VDDD dir=inout}
B 5 -2.5 167.5 2.5 172.5 {name=VSS dir=inout}
B 5 -102.5 -132.5 -97.5 -127.5 {name=VINP dir=in}
B 5 -102.5 -112.5 -97.5 -107.5 {name=VINN dir=in}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VREFP dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VREFN dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VCM dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VCMI dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=PHI1 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=PHI2 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=SAP dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=SAZ dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=SAN dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=SBP dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=SBZ dir=in}
B 5 -102.5 127.5 -97.5 132.5 {name=SBN dir=in}
B 5 97.5 -132.5 102.5 -127.5 {name=SUMP dir=inout}
B 5 97.5 -112.5 102.5 -107.5 {name=SUMN dir=inout}
B 5 97.5 -92.5 102.5 -87.5 {name=VOUTP dir=inout}
B 5 97.5 -72.5 102.5 -67.5 {name=VOUTN dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=PHI1D dir=out}
T {VDDD} 0 -145 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 138 0 0 0.2 0.2 {hcenter=true}
T {VINP} -75 -134 0 0 0.2 0.2 {}
T {VINN} -75 -114 0 0 0.2 0.2 {}
T {VREFP} -75 -94 0 0 0.2 0.2 {}
T {VREFN} -75 -74 0 0 0.2 0.2 {}
T {VCM} -75 -54 0 0 0.2 0.2 {}
T {VCMI} -75 -34 0 0 0.2 0.2 {}
T {PHI1} -75 -14 0 0 0.2 0.2 {}
T {PHI2} -75 6 0 0 0.2 0.2 {}
T {SAP} -75 26 0 0 0.2 0.2 {}
T {SAZ} -75 46 0 0 0.2 0.2 {}
T {SAN} -75 66 0 0 0.2 0.2 {}
T {SBP} -75 86 0 0 0.2 0.2 {}
T {SBZ} -75 106 0 0 0.2 0.2 {}
T {SBN} -75 126 0 0 0.2 0.2 {}
T {SUMP} 75 -134 0 1 0.2 0.2 {}
T {SUMN} 75 -114 0 1 0.2 0.2 {}
T {VOUTP} 75 -94 0 1 0.2 0.2 {}
T {VOUTN} 75 -74 0 1 0.2 0.2 {}
T {PHI1D} 75 -54 0 1 0.2 0.2 {}
T {@symname} -80 -172 0 0 0.25 0.25 {}
T {@name} 80 -170 0 1 0.2 0.2 {}
