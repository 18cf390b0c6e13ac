v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path [lindex [lsearch -inline -index 1 -glob [xschem symbols] *megra.sym] 1]]]/../spice/megra.sp])"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 -100 90 100 90 {}
L 4 -100 -90 -100 90 {}
L 4 100 -90 100 90 {}
L 4 -20 -110 -20 -90 {}
L 4 20 -110 20 -90 {}
L 4 0 90 0 110 {}
L 4 -120 -70 -100 -70 {}
L 4 -120 -50 -100 -50 {}
L 4 100 -70 120 -70 {}
L 4 100 -50 120 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 -120 70 -100 70 {}
L 4 100 -30 120 -30 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
B 5 -22.5 -112.5 -17.5 -107.5 {name=VDDA dir=inout}
B 5 17.5 -112.5 22.5 -107.5 {name=VDDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
B 5 -122.5 -72.5 -117.5 -67.5 {name=VINP dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=VINN dir=in}
B 5 117.5 -72.5 122.5 -67.5 {name=VOUTP dir=out}
B 5 117.5 -52.5 122.5 -47.5 {name=VOUTN dir=out}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VREFP dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=VREFN dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=VCM dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=PHI1 dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=PHI2 dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=EN dir=in}
B 5 117.5 -32.5 122.5 -27.5 {name=D2 dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=D1 dir=out}
B 5 117.5 7.5 122.5 12.5 {name=D0 dir=out}
T {VDDA} -20 -85 0 0 0.2 0.2 {hcenter=true}
T {VDDD} 20 -85 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 78 0 0 0.2 0.2 {hcenter=true}
T {VINP} -95 -74 0 0 0.2 0.2 {}
T {VINN} -95 -54 0 0 0.2 0.2 {}
T {VOUTP} 95 -74 0 1 0.2 0.2 {}
T {VOUTN} 95 -54 0 1 0.2 0.2 {}
T {VREFP} -95 -34 0 0 0.2 0.2 {}
T {VREFN} -95 -14 0 0 0.2 0.2 {}
T {VCM} -95 6 0 0 0.2 0.2 {}
T {PHI1} -95 26 0 0 0.2 0.2 {}
T {PHI2} -95 46 0 0 0.2 0.2 {}
T {EN} -95 66 0 0 0.2 0.2 {}
T {D2} 95 -34 0 1 0.2 0.2 {}
T {D1} 95 -14 0 1 0.2 0.2 {}
T {D0} 95 6 0 1 0.2 0.2 {}
T {@symname} -100 -112 0 0 0.25 0.25 {}
T {@name} 100 -110 0 1 0.2 0.2 {}
