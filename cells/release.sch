v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Release of the DAC code: REL rises when all four comparators are done or when the bound fires, ARM follows REL} -400 -1000 0 0 0.3 0.3 {}
T {as/ad/ps/pd left unset, the kit model estimates the junctions from w and ng} -400 -970 0 0 0.2 0.2 {}
C {iopin.sym} -360 -900 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -360 -870 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -840 0 0 {name=p3 lab=K3}
C {ipin.sym} -360 -810 0 0 {name=p4 lab=K2}
C {ipin.sym} -360 -780 0 0 {name=p5 lab=K1}
C {ipin.sym} -360 -750 0 0 {name=p6 lab=K0}
C {ipin.sym} -360 -720 0 0 {name=p7 lab=BDONE}
C {opin.sym} -360 -690 0 0 {name=p8 lab=OVP}
C {opin.sym} -360 -660 0 0 {name=p9 lab=OVN}
C {opin.sym} -360 -630 0 0 {name=p10 lab=REL}
C {opin.sym} -360 -600 0 0 {name=p11 lab=ARM}
T {overdrive for the bound replica: OVP - OVN = VDDD / 48, 25 mV at 1.2 V, six sigma of the comparator offset so the replica} -100 -980 0 0 0.2 0.2 {}
T {always decides; 240 kOhm from VDDD draws 5 uA. The cmim capacitors hold the nodes against the replica's kickback} -100 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -880 0 0 {name=RO1 w=0.5e-6 l=228e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -910 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} 0 -850 0 0 {name=l2 lab=OVP}
C {sg13g2_pr/rppd.sym} 200 -880 0 0 {name=RO2 w=0.5e-6 l=9.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -910 0 0 {name=l3 lab=OVP}
C {lab_pin.sym} 200 -850 0 0 {name=l4 lab=OVN}
C {sg13g2_pr/rppd.sym} 400 -880 0 0 {name=RO3 w=0.5e-6 l=228e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -910 0 0 {name=l5 lab=OVN}
C {lab_pin.sym} 400 -850 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 -880 0 0 {name=CO1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -910 0 0 {name=l7 lab=OVP}
C {lab_pin.sym} 600 -850 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 -880 0 0 {name=CO2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -910 0 0 {name=l9 lab=OVN}
C {lab_pin.sym} 800 -850 0 0 {name=l10 lab=VSS}
T {bound delay: 5 loaded inverters after the replica's DONE (BLN falls), so the bound lands after a 0.1 mV decision at every corner;} -100 -760 0 0 0.2 0.2 {}
T {gate delays track the latch's regeneration over process, supply and temperature. Each load is a 2u/0.5u gate} -100 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -660 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l11 lab=B1}
C {lab_pin.sym} -20 -660 0 0 {name=l12 lab=BDONE}
C {lab_pin.sym} 20 -690 0 0 {name=l13 lab=VDDD}
C {lab_pin.sym} 20 -660 0 0 {name=l14 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -660 0 0 {name=MB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -690 0 0 {name=l15 lab=B1}
C {lab_pin.sym} 180 -660 0 0 {name=l16 lab=BDONE}
C {lab_pin.sym} 220 -630 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 220 -660 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -660 0 0 {name=MC1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -690 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 380 -660 0 0 {name=l20 lab=B1}
C {lab_pin.sym} 420 -630 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 420 -660 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -660 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l23 lab=B2}
C {lab_pin.sym} 580 -660 0 0 {name=l24 lab=B1}
C {lab_pin.sym} 620 -690 0 0 {name=l25 lab=VDDD}
C {lab_pin.sym} 620 -660 0 0 {name=l26 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -660 0 0 {name=MB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -690 0 0 {name=l27 lab=B2}
C {lab_pin.sym} 780 -660 0 0 {name=l28 lab=B1}
C {lab_pin.sym} 820 -630 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 820 -660 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -660 0 0 {name=MC2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -690 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 980 -660 0 0 {name=l32 lab=B2}
C {lab_pin.sym} 1020 -630 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1020 -660 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -660 0 0 {name=MB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l35 lab=B3}
C {lab_pin.sym} 1180 -660 0 0 {name=l36 lab=B2}
C {lab_pin.sym} 1220 -690 0 0 {name=l37 lab=VDDD}
C {lab_pin.sym} 1220 -660 0 0 {name=l38 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -660 0 0 {name=MB6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -690 0 0 {name=l39 lab=B3}
C {lab_pin.sym} 1380 -660 0 0 {name=l40 lab=B2}
C {lab_pin.sym} 1420 -630 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1420 -660 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -660 0 0 {name=MC3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -690 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1580 -660 0 0 {name=l44 lab=B3}
C {lab_pin.sym} 1620 -630 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1620 -660 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=MB7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l47 lab=B4}
C {lab_pin.sym} -20 -560 0 0 {name=l48 lab=B3}
C {lab_pin.sym} 20 -590 0 0 {name=l49 lab=VDDD}
C {lab_pin.sym} 20 -560 0 0 {name=l50 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -560 0 0 {name=MB8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -590 0 0 {name=l51 lab=B4}
C {lab_pin.sym} 180 -560 0 0 {name=l52 lab=B3}
C {lab_pin.sym} 220 -530 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 220 -560 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -560 0 0 {name=MC4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -590 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 380 -560 0 0 {name=l56 lab=B4}
C {lab_pin.sym} 420 -530 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 420 -560 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -560 0 0 {name=MB9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 0 {name=l59 lab=BLN}
C {lab_pin.sym} 580 -560 0 0 {name=l60 lab=B4}
C {lab_pin.sym} 620 -590 0 0 {name=l61 lab=VDDD}
C {lab_pin.sym} 620 -560 0 0 {name=l62 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -560 0 0 {name=MB10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -590 0 0 {name=l63 lab=BLN}
C {lab_pin.sym} 780 -560 0 0 {name=l64 lab=B4}
C {lab_pin.sym} 820 -530 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 820 -560 0 0 {name=l66 lab=VSS}
T {NK = nand(K3, K2, K1, K0) with a 4 um stack, then REL = nand(NK, BLN): REL rises through one parallel PMOS on either input} -100 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MG1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l67 lab=NK}
C {lab_pin.sym} -20 -400 0 0 {name=l68 lab=K3}
C {lab_pin.sym} 20 -370 0 0 {name=l69 lab=NA1}
C {lab_pin.sym} 20 -400 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=MG2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l71 lab=NA1}
C {lab_pin.sym} 180 -400 0 0 {name=l72 lab=K2}
C {lab_pin.sym} 220 -370 0 0 {name=l73 lab=NA2}
C {lab_pin.sym} 220 -400 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=MG3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l75 lab=NA2}
C {lab_pin.sym} 380 -400 0 0 {name=l76 lab=K1}
C {lab_pin.sym} 420 -370 0 0 {name=l77 lab=NA3}
C {lab_pin.sym} 420 -400 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=MG4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l79 lab=NA3}
C {lab_pin.sym} 580 -400 0 0 {name=l80 lab=K0}
C {lab_pin.sym} 620 -370 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 620 -400 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MG5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l83 lab=NK}
C {lab_pin.sym} -20 -300 0 0 {name=l84 lab=K3}
C {lab_pin.sym} 20 -330 0 0 {name=l85 lab=VDDD}
C {lab_pin.sym} 20 -300 0 0 {name=l86 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MG6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 0 {name=l87 lab=NK}
C {lab_pin.sym} 180 -300 0 0 {name=l88 lab=K2}
C {lab_pin.sym} 220 -330 0 0 {name=l89 lab=VDDD}
C {lab_pin.sym} 220 -300 0 0 {name=l90 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MG7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 0 {name=l91 lab=NK}
C {lab_pin.sym} 380 -300 0 0 {name=l92 lab=K1}
C {lab_pin.sym} 420 -330 0 0 {name=l93 lab=VDDD}
C {lab_pin.sym} 420 -300 0 0 {name=l94 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MG8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 0 {name=l95 lab=NK}
C {lab_pin.sym} 580 -300 0 0 {name=l96 lab=K0}
C {lab_pin.sym} 620 -330 0 0 {name=l97 lab=VDDD}
C {lab_pin.sym} 620 -300 0 0 {name=l98 lab=VDDD}
T {REL drives the logic's register clock and the ARM delay} -100 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MR1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 0 {name=l99 lab=REL}
C {lab_pin.sym} -20 -140 0 0 {name=l100 lab=NK}
C {lab_pin.sym} 20 -170 0 0 {name=l101 lab=VDDD}
C {lab_pin.sym} 20 -140 0 0 {name=l102 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -140 0 0 {name=MR2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -110 0 0 {name=l103 lab=REL}
C {lab_pin.sym} 180 -140 0 0 {name=l104 lab=BLN}
C {lab_pin.sym} 220 -170 0 0 {name=l105 lab=VDDD}
C {lab_pin.sym} 220 -140 0 0 {name=l106 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -140 0 0 {name=MR3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 0 {name=l107 lab=REL}
C {lab_pin.sym} 380 -140 0 0 {name=l108 lab=NK}
C {lab_pin.sym} 420 -110 0 0 {name=l109 lab=NR}
C {lab_pin.sym} 420 -140 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -140 0 0 {name=MR4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 0 {name=l111 lab=NR}
C {lab_pin.sym} 580 -140 0 0 {name=l112 lab=BLN}
C {lab_pin.sym} 620 -110 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 620 -140 0 0 {name=l114 lab=VSS}
T {ARM, two inverters after REL. The logic does not use it: its select register is cleared in PHI1 instead} -100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 20 0 0 {name=MA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l115 lab=RA}
C {lab_pin.sym} -20 20 0 0 {name=l116 lab=REL}
C {lab_pin.sym} 20 -10 0 0 {name=l117 lab=VDDD}
C {lab_pin.sym} 20 20 0 0 {name=l118 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 0 0 {name=MA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -10 0 0 {name=l119 lab=RA}
C {lab_pin.sym} 180 20 0 0 {name=l120 lab=REL}
C {lab_pin.sym} 220 50 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 220 20 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 20 0 0 {name=MA3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 50 0 0 {name=l123 lab=ARM}
C {lab_pin.sym} 380 20 0 0 {name=l124 lab=RA}
C {lab_pin.sym} 420 -10 0 0 {name=l125 lab=VDDD}
C {lab_pin.sym} 420 20 0 0 {name=l126 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 20 0 0 {name=MA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -10 0 0 {name=l127 lab=ARM}
C {lab_pin.sym} 580 20 0 0 {name=l128 lab=RA}
C {lab_pin.sym} 620 50 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 620 20 0 0 {name=l130 lab=VSS}
T {wire-load estimates} -100 100 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 180 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 150 0 0 {name=l131 lab=NK}
C {lab_pin.sym} 0 210 0 0 {name=l132 lab=VSS}
C {devices/capa.sym} 200 180 0 0 {name=CW2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 150 0 0 {name=l133 lab=REL}
C {lab_pin.sym} 200 210 0 0 {name=l134 lab=VSS}
C {devices/capa.sym} 400 180 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 150 0 0 {name=l135 lab=RA}
C {lab_pin.sym} 400 210 0 0 {name=l136 lab=VSS}
C {devices/capa.sym} 600 180 0 0 {name=CW4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 150 0 0 {name=l137 lab=ARM}
C {lab_pin.sym} 600 210 0 0 {name=l138 lab=VSS}
C {devices/capa.sym} 800 180 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 150 0 0 {name=l139 lab=BLN}
C {lab_pin.sym} 800 210 0 0 {name=l140 lab=VSS}
