v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rppd ladder, eight equal units from VREFN to VREFP, taps at 1/8 3/8 5/8 7/8} -240 -520 0 0 0.3 0.3 {}
T {1 um x 33 um, 8.6 kOhm a unit: over 60 kOhm in all at the fast corner, so the drop in 5 Ohm stays under 0.05 mV} -240 -490 0 0 0.2 0.2 {}
T {wide units for matching, b=0 so every unit is one straight bar} -240 -465 0 0 0.2 0.2 {}
C {iopin.sym} -220 -400 0 0 {name=p1 lab=VREFP}
C {iopin.sym} -220 -370 0 0 {name=p2 lab=VREFN}
C {opin.sym} -160 -340 0 0 {name=p3 lab=T7}
C {opin.sym} -160 -310 0 0 {name=p4 lab=T5}
C {opin.sym} -160 -280 0 0 {name=p5 lab=T3}
C {opin.sym} -160 -250 0 0 {name=p6 lab=T1}
C {iopin.sym} -220 -220 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R8 w=1e-6 l=33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=VREFP}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=T7}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R7 w=1e-6 l=33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l3 lab=T7}
C {lab_pin.sym} 0 -270 0 0 {name=l4 lab=N6}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R6 w=1e-6 l=33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l5 lab=N6}
C {lab_pin.sym} 0 -170 0 0 {name=l6 lab=T5}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R5 w=1e-6 l=33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l7 lab=T5}
C {lab_pin.sym} 0 -70 0 0 {name=l8 lab=N4}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R4 w=1e-6 l=33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l9 lab=N4}
C {lab_pin.sym} 0 30 0 0 {name=l10 lab=T3}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R3 w=1e-6 l=33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l11 lab=T3}
C {lab_pin.sym} 0 130 0 0 {name=l12 lab=N2}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2 w=1e-6 l=33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l13 lab=N2}
C {lab_pin.sym} 0 230 0 0 {name=l14 lab=T1}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R1 w=1e-6 l=33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l15 lab=T1}
C {lab_pin.sym} 0 330 0 0 {name=l16 lab=VREFN}
