v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias generator for the OTA and CMFB, gated by EN} -400 -600 0 0 0.3 0.3 {}
T {as and ad are left unset, so the PDK model estimates junction areas from w and ng} -400 -575 0 0 0.3 0.3 {}
C {iopin.sym} -360 -480 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -360 -450 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -420 0 0 {name=p3 lab=EN}
C {opin.sym} -360 -390 0 0 {name=p4 lab=VBN}
C {opin.sym} -360 -360 0 0 {name=p5 lab=VBP}
C {opin.sym} -360 -330 0 0 {name=p6 lab=VCASN}
C {opin.sym} -360 -300 0 0 {name=p7 lab=VCASP}
C {opin.sym} -360 -270 0 0 {name=p8 lab=VCMI}
T {constant-gm core, 25 uA a branch: MN2 is four times MN1 and the 3.9 kOhm rppd sets gm. It drives only small gates, so it settles in a few ns} -60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MN1 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=NC}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=NC}
C {lab_pin.sym} 20 -270 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MN2 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l5 sig_type=std_logic lab=PC}
C {lab_pin.sym} 180 -300 0 0 {name=l6 sig_type=std_logic lab=NC}
C {lab_pin.sym} 220 -270 0 0 {name=l7 sig_type=std_logic lab=NR}
C {lab_pin.sym} 220 -300 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=RB w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l9 sig_type=std_logic lab=NR}
C {lab_pin.sym} 400 -270 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MP1 l=0.5u w=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l11 sig_type=std_logic lab=NC}
C {lab_pin.sym} 580 -300 0 0 {name=l12 sig_type=std_logic lab=PC}
C {lab_pin.sym} 620 -270 0 0 {name=l13 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 -300 0 0 {name=l14 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP2 l=0.5u w=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l15 sig_type=std_logic lab=PC}
C {lab_pin.sym} 780 -300 0 0 {name=l16 sig_type=std_logic lab=PC}
C {lab_pin.sym} 820 -270 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 -300 0 0 {name=l18 sig_type=std_logic lab=VDDA}
T {start-up: MS1, 0.3/2 so that it cannot drain PC hard, pulls PC down until NC turns MS3 on. MS2 0.3/2 lets MS3 trip below the operating point, so the core overshoots by 20 % at most} -60 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MS1 l=2.0u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l19 sig_type=std_logic lab=PC}
C {lab_pin.sym} -20 120 0 0 {name=l20 sig_type=std_logic lab=STU}
C {lab_pin.sym} 20 150 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 120 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MS2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l23 sig_type=std_logic lab=STU}
C {lab_pin.sym} 180 120 0 0 {name=l24 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 150 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 120 0 0 {name=l26 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=MS3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l27 sig_type=std_logic lab=STU}
C {lab_pin.sym} 380 120 0 0 {name=l28 sig_type=std_logic lab=NC}
C {lab_pin.sym} 420 150 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 120 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l31 sig_type=std_logic lab=STU}
C {lab_pin.sym} 580 120 0 0 {name=l32 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 620 150 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 120 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {OTA lines at the old density, 25 uA each: VBN from a 5/1 diode, VBP from a 6.6/0.5 diode. MO1 and MO3 copy MP1 and MN2 with their drain voltages} -60 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MO1 l=0.5u w=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l35 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 540 0 0 {name=l36 sig_type=std_logic lab=PC}
C {lab_pin.sym} 20 570 0 0 {name=l37 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 540 0 0 {name=l38 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=MO2 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l39 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 180 540 0 0 {name=l40 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 570 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 540 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 540 0 0 {name=MO3 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 510 0 0 {name=l43 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 380 540 0 0 {name=l44 sig_type=std_logic lab=NC}
C {lab_pin.sym} 420 570 0 0 {name=l45 sig_type=std_logic lab=NRO}
C {lab_pin.sym} 420 540 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 540 0 0 {name=RBO w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 510 0 0 {name=l47 sig_type=std_logic lab=NRO}
C {lab_pin.sym} 600 570 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 540 0 0 {name=MO4 l=0.5u w=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 510 0 0 {name=l49 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 780 540 0 0 {name=l50 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 570 0 0 {name=l51 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 540 0 0 {name=l52 sig_type=std_logic lab=VDDA}
T {boost after EN rises: 7 more copies of the VBN line's feed and diode and 11 of the VBP line's, switched in their drains so each line keeps its density and only charges faster. Each copy's channel charge jumps when its drain opens, so all but 2 copies of each line open about 85 ns after EN (1.08 V, -40 C) and the last 2 about twice as late, while the lines are still held by the rest. Every drain switch in the cell is 2/0.13 and 4/0.13, as wider ones left the AC operating point unsolvable at 1.08 V and -40 C} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MB1 l=0.5u w=33.0u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l53 sig_type=std_logic lab=BX1}
C {lab_pin.sym} -20 960 0 0 {name=l54 sig_type=std_logic lab=PC}
C {lab_pin.sym} 20 990 0 0 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 960 0 0 {name=l56 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 960 0 0 {name=SB1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l57 sig_type=std_logic lab=BX1}
C {lab_pin.sym} 180 960 0 0 {name=l58 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 220 990 0 0 {name=l59 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 960 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 960 0 0 {name=SB1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l61 sig_type=std_logic lab=BX1}
C {lab_pin.sym} 380 960 0 0 {name=l62 sig_type=std_logic lab=BOOSTB}
C {lab_pin.sym} 420 990 0 0 {name=l63 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 960 0 0 {name=l64 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 960 0 0 {name=MB2 l=1u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l65 sig_type=std_logic lab=BX2}
C {lab_pin.sym} 580 960 0 0 {name=l66 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 990 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 960 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 960 0 0 {name=SB2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l69 sig_type=std_logic lab=BX2}
C {lab_pin.sym} 780 960 0 0 {name=l70 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 820 990 0 0 {name=l71 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 960 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 960 0 0 {name=SB2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 930 0 0 {name=l73 sig_type=std_logic lab=BX2}
C {lab_pin.sym} 980 960 0 0 {name=l74 sig_type=std_logic lab=BOOSTB}
C {lab_pin.sym} 1020 990 0 0 {name=l75 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 960 0 0 {name=l76 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=MB3 l=1u w=45u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l77 sig_type=std_logic lab=BX3}
C {lab_pin.sym} 1180 960 0 0 {name=l78 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 990 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 960 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 960 0 0 {name=SB3N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 930 0 0 {name=l81 sig_type=std_logic lab=BX3}
C {lab_pin.sym} 1380 960 0 0 {name=l82 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1420 990 0 0 {name=l83 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1420 960 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 960 0 0 {name=SB3P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l85 sig_type=std_logic lab=BX3}
C {lab_pin.sym} 1580 960 0 0 {name=l86 sig_type=std_logic lab=BOOSTB}
C {lab_pin.sym} 1620 990 0 0 {name=l87 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1620 960 0 0 {name=l88 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 960 0 0 {name=MB4 l=0.5u w=59.4u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l89 sig_type=std_logic lab=BX4}
C {lab_pin.sym} 1780 960 0 0 {name=l90 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1820 990 0 0 {name=l91 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 960 0 0 {name=l92 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 960 0 0 {name=SB4N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l93 sig_type=std_logic lab=BX4}
C {lab_pin.sym} 1980 960 0 0 {name=l94 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 2020 990 0 0 {name=l95 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2020 960 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 960 0 0 {name=SB4P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 930 0 0 {name=l97 sig_type=std_logic lab=BX4}
C {lab_pin.sym} 2180 960 0 0 {name=l98 sig_type=std_logic lab=BOOSTB}
C {lab_pin.sym} 2220 990 0 0 {name=l99 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2220 960 0 0 {name=l100 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 960 0 0 {name=MB1L l=0.5u w=13.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l101 sig_type=std_logic lab=BX1L}
C {lab_pin.sym} 2380 960 0 0 {name=l102 sig_type=std_logic lab=PC}
C {lab_pin.sym} 2420 990 0 0 {name=l103 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2420 960 0 0 {name=l104 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 960 0 0 {name=SB1LN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 930 0 0 {name=l105 sig_type=std_logic lab=BX1L}
C {lab_pin.sym} 2580 960 0 0 {name=l106 sig_type=std_logic lab=LATE}
C {lab_pin.sym} 2620 990 0 0 {name=l107 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2620 960 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 960 0 0 {name=SB1LP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 0 {name=l109 sig_type=std_logic lab=BX1L}
C {lab_pin.sym} 2780 960 0 0 {name=l110 sig_type=std_logic lab=LATEB}
C {lab_pin.sym} 2820 990 0 0 {name=l111 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2820 960 0 0 {name=l112 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 960 0 0 {name=MB2L l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 930 0 0 {name=l113 sig_type=std_logic lab=BX2L}
C {lab_pin.sym} 2980 960 0 0 {name=l114 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3020 990 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 960 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 960 0 0 {name=SB2LN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 930 0 0 {name=l117 sig_type=std_logic lab=BX2L}
C {lab_pin.sym} 3180 960 0 0 {name=l118 sig_type=std_logic lab=LATE}
C {lab_pin.sym} 3220 990 0 0 {name=l119 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3220 960 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 960 0 0 {name=SB2LP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 930 0 0 {name=l121 sig_type=std_logic lab=BX2L}
C {lab_pin.sym} 3380 960 0 0 {name=l122 sig_type=std_logic lab=LATEB}
C {lab_pin.sym} 3420 990 0 0 {name=l123 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3420 960 0 0 {name=l124 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 960 0 0 {name=MB3L l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 930 0 0 {name=l125 sig_type=std_logic lab=BX3L}
C {lab_pin.sym} 3580 960 0 0 {name=l126 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3620 990 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 960 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 960 0 0 {name=SB3LN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 930 0 0 {name=l129 sig_type=std_logic lab=BX3L}
C {lab_pin.sym} 3780 960 0 0 {name=l130 sig_type=std_logic lab=LATE}
C {lab_pin.sym} 3820 990 0 0 {name=l131 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3820 960 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 960 0 0 {name=SB3LP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 930 0 0 {name=l133 sig_type=std_logic lab=BX3L}
C {lab_pin.sym} 3980 960 0 0 {name=l134 sig_type=std_logic lab=LATEB}
C {lab_pin.sym} 4020 990 0 0 {name=l135 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 4020 960 0 0 {name=l136 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 960 0 0 {name=MB4L l=0.5u w=13.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 930 0 0 {name=l137 sig_type=std_logic lab=BX4L}
C {lab_pin.sym} 4180 960 0 0 {name=l138 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 4220 990 0 0 {name=l139 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4220 960 0 0 {name=l140 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 960 0 0 {name=SB4LN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 930 0 0 {name=l141 sig_type=std_logic lab=BX4L}
C {lab_pin.sym} 4380 960 0 0 {name=l142 sig_type=std_logic lab=LATE}
C {lab_pin.sym} 4420 990 0 0 {name=l143 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 4420 960 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 960 0 0 {name=SB4LP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 930 0 0 {name=l145 sig_type=std_logic lab=BX4L}
C {lab_pin.sym} 4580 960 0 0 {name=l146 sig_type=std_logic lab=LATEB}
C {lab_pin.sym} 4620 990 0 0 {name=l147 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 4620 960 0 0 {name=l148 sig_type=std_logic lab=VDDA}
T {VCASP, about 6 uA: MPB copies the OTA cascode density in one 3.7 um finger, MPA in triode adds about 0.23 V for the folding sources; 15 boost copies. MC1 is 2/2 rather than 1/1, because the narrow device fed 0.13 of MO2's current at slow and -40 C but 0.18 at fast and 85 C, which moved VCASP against the folding sources. MPA is no narrower because at fast, 85 C and 1.08 V the folding sources and cascodes share only the 0.43 V between VDDA and M7's gate} -60 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1380 0 0 {name=MC1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 0 {name=l149 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} -20 1380 0 0 {name=l150 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 1410 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1380 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1380 0 0 {name=MPA l=1u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1350 0 0 {name=l153 sig_type=std_logic lab=XP}
C {lab_pin.sym} 180 1380 0 0 {name=l154 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 220 1410 0 0 {name=l155 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 1380 0 0 {name=l156 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1380 0 0 {name=MPB l=0.5u w=3.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1350 0 0 {name=l157 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 380 1380 0 0 {name=l158 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 420 1410 0 0 {name=l159 sig_type=std_logic lab=XP}
C {lab_pin.sym} 420 1380 0 0 {name=l160 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1380 0 0 {name=MB5 l=2u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1350 0 0 {name=l161 sig_type=std_logic lab=BX5}
C {lab_pin.sym} 580 1380 0 0 {name=l162 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 1410 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1380 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1380 0 0 {name=SB5N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1350 0 0 {name=l165 sig_type=std_logic lab=BX5}
C {lab_pin.sym} 780 1380 0 0 {name=l166 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 820 1410 0 0 {name=l167 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 820 1380 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1380 0 0 {name=SB5P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1350 0 0 {name=l169 sig_type=std_logic lab=BX5}
C {lab_pin.sym} 980 1380 0 0 {name=l170 sig_type=std_logic lab=BOOSTB}
C {lab_pin.sym} 1020 1410 0 0 {name=l171 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1020 1380 0 0 {name=l172 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1380 0 0 {name=MPAB l=1u w=22.5u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1350 0 0 {name=l173 sig_type=std_logic lab=XPB}
C {lab_pin.sym} 1180 1380 0 0 {name=l174 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1220 1410 0 0 {name=l175 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 1380 0 0 {name=l176 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1380 0 0 {name=MPBB l=0.5u w=55.5u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1350 0 0 {name=l177 sig_type=std_logic lab=BX6}
C {lab_pin.sym} 1380 1380 0 0 {name=l178 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1420 1410 0 0 {name=l179 sig_type=std_logic lab=XPB}
C {lab_pin.sym} 1420 1380 0 0 {name=l180 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1380 0 0 {name=SB6N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1350 0 0 {name=l181 sig_type=std_logic lab=BX6}
C {lab_pin.sym} 1580 1380 0 0 {name=l182 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1620 1410 0 0 {name=l183 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1620 1380 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1380 0 0 {name=SB6P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1350 0 0 {name=l185 sig_type=std_logic lab=BX6}
C {lab_pin.sym} 1780 1380 0 0 {name=l186 sig_type=std_logic lab=BOOSTB}
C {lab_pin.sym} 1820 1410 0 0 {name=l187 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1820 1380 0 0 {name=l188 sig_type=std_logic lab=VDDA}
T {VCASN, 5 uA: MNB copies the OTA cascode density, MNA in triode gives the sinks about 0.3 V; 15 boost copies} -60 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MC2 l=0.5u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l189 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} -20 1800 0 0 {name=l190 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 1830 0 0 {name=l191 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1800 0 0 {name=l192 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MNA l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l193 sig_type=std_logic lab=YN}
C {lab_pin.sym} 180 1800 0 0 {name=l194 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 220 1830 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1800 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MNB l=1u w=1.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l197 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 380 1800 0 0 {name=l198 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 420 1830 0 0 {name=l199 sig_type=std_logic lab=YN}
C {lab_pin.sym} 420 1800 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=MB7 l=0.5u w=19.5u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l201 sig_type=std_logic lab=BX7}
C {lab_pin.sym} 580 1800 0 0 {name=l202 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 1830 0 0 {name=l203 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 1800 0 0 {name=l204 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=SB7N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l205 sig_type=std_logic lab=BX7}
C {lab_pin.sym} 780 1800 0 0 {name=l206 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 820 1830 0 0 {name=l207 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 820 1800 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=SB7P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 0 {name=l209 sig_type=std_logic lab=BX7}
C {lab_pin.sym} 980 1800 0 0 {name=l210 sig_type=std_logic lab=BOOSTB}
C {lab_pin.sym} 1020 1830 0 0 {name=l211 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 1020 1800 0 0 {name=l212 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MNAB l=2u w=6.0u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l213 sig_type=std_logic lab=YNB}
C {lab_pin.sym} 1180 1800 0 0 {name=l214 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 1220 1830 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1800 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1800 0 0 {name=MNBB l=1u w=27.75u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 0 {name=l217 sig_type=std_logic lab=BX8}
C {lab_pin.sym} 1380 1800 0 0 {name=l218 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 1420 1830 0 0 {name=l219 sig_type=std_logic lab=YNB}
C {lab_pin.sym} 1420 1800 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=SB8N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l221 sig_type=std_logic lab=BX8}
C {lab_pin.sym} 1580 1800 0 0 {name=l222 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1620 1830 0 0 {name=l223 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 1620 1800 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=SB8P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l225 sig_type=std_logic lab=BX8}
C {lab_pin.sym} 1780 1800 0 0 {name=l226 sig_type=std_logic lab=BOOSTB}
C {lab_pin.sym} 1820 1830 0 0 {name=l227 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 1820 1800 0 0 {name=l228 sig_type=std_logic lab=VDDA}
T {VCMI, 12.5 uA: MR1 copies the input-pair density in one 4 um finger, MRT adds the tail headroom; 11 boost copies. MRT runs at about half the tail's density so that its drop grows with the tail's saturation voltage when hot. At 20/1 um MRT left the tail in triode at 85 C, where the input pair's common-mode path through Cf took the CM loop's phase margin} -60 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2220 0 0 {name=MC4 l=0.5u w=3.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2190 0 0 {name=l229 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} -20 2220 0 0 {name=l230 sig_type=std_logic lab=PC}
C {lab_pin.sym} 20 2250 0 0 {name=l231 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 2220 0 0 {name=l232 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2220 0 0 {name=MR1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2190 0 0 {name=l233 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 180 2220 0 0 {name=l234 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 220 2250 0 0 {name=l235 sig_type=std_logic lab=RT}
C {lab_pin.sym} 220 2220 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2220 0 0 {name=MRT l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2190 0 0 {name=l237 sig_type=std_logic lab=RT}
C {lab_pin.sym} 380 2220 0 0 {name=l238 sig_type=std_logic lab=RT}
C {lab_pin.sym} 420 2250 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2220 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 2220 0 0 {name=CCM model=cap_cmim w=20.0e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2190 0 0 {name=l241 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 600 2250 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2220 0 0 {name=MB9 l=0.5u w=36.3u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2190 0 0 {name=l243 sig_type=std_logic lab=BX9}
C {lab_pin.sym} 780 2220 0 0 {name=l244 sig_type=std_logic lab=PC}
C {lab_pin.sym} 820 2250 0 0 {name=l245 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 2220 0 0 {name=l246 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2220 0 0 {name=SB9N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2190 0 0 {name=l247 sig_type=std_logic lab=BX9}
C {lab_pin.sym} 980 2220 0 0 {name=l248 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1020 2250 0 0 {name=l249 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1020 2220 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2220 0 0 {name=SB9P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2190 0 0 {name=l251 sig_type=std_logic lab=BX9}
C {lab_pin.sym} 1180 2220 0 0 {name=l252 sig_type=std_logic lab=BOOSTB}
C {lab_pin.sym} 1220 2250 0 0 {name=l253 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1220 2220 0 0 {name=l254 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2220 0 0 {name=MR1B l=0.3u w=44u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2190 0 0 {name=l255 sig_type=std_logic lab=BX10}
C {lab_pin.sym} 1380 2220 0 0 {name=l256 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1420 2250 0 0 {name=l257 sig_type=std_logic lab=RTB}
C {lab_pin.sym} 1420 2220 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2220 0 0 {name=SB10N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2190 0 0 {name=l259 sig_type=std_logic lab=BX10}
C {lab_pin.sym} 1580 2220 0 0 {name=l260 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1620 2250 0 0 {name=l261 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1620 2220 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2220 0 0 {name=SB10P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2190 0 0 {name=l263 sig_type=std_logic lab=BX10}
C {lab_pin.sym} 1780 2220 0 0 {name=l264 sig_type=std_logic lab=BOOSTB}
C {lab_pin.sym} 1820 2250 0 0 {name=l265 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1820 2220 0 0 {name=l266 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2220 0 0 {name=MRTB l=1u w=55u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2190 0 0 {name=l267 sig_type=std_logic lab=RTB}
C {lab_pin.sym} 1980 2220 0 0 {name=l268 sig_type=std_logic lab=RTB}
C {lab_pin.sym} 2020 2250 0 0 {name=l269 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 2220 0 0 {name=l270 sig_type=std_logic lab=VSS}
T {enable: EN low pulls every NMOS bias to VSS and every PMOS bias to VDDA; local inverters} -60 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 0 {name=l271 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 2640 0 0 {name=l272 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 2670 0 0 {name=l273 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2640 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2640 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2610 0 0 {name=l275 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 180 2640 0 0 {name=l276 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 2670 0 0 {name=l277 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 2640 0 0 {name=l278 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2640 0 0 {name=MEN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2610 0 0 {name=l279 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 380 2640 0 0 {name=l280 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 2670 0 0 {name=l281 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2640 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2640 0 0 {name=MEP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2610 0 0 {name=l283 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 580 2640 0 0 {name=l284 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 620 2670 0 0 {name=l285 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 2640 0 0 {name=l286 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2640 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2610 0 0 {name=l287 sig_type=std_logic lab=NC}
C {lab_pin.sym} 780 2640 0 0 {name=l288 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 2670 0 0 {name=l289 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2640 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2640 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2610 0 0 {name=l291 sig_type=std_logic lab=PC}
C {lab_pin.sym} 980 2640 0 0 {name=l292 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1020 2670 0 0 {name=l293 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 2640 0 0 {name=l294 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2640 0 0 {name=MD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2610 0 0 {name=l295 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1180 2640 0 0 {name=l296 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 2670 0 0 {name=l297 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2640 0 0 {name=l298 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2640 0 0 {name=MD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2610 0 0 {name=l299 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1380 2640 0 0 {name=l300 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1420 2670 0 0 {name=l301 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 2640 0 0 {name=l302 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2640 0 0 {name=MD5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2610 0 0 {name=l303 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 1580 2640 0 0 {name=l304 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1620 2670 0 0 {name=l305 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1620 2640 0 0 {name=l306 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2640 0 0 {name=MD6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2610 0 0 {name=l307 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 1780 2640 0 0 {name=l308 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1820 2670 0 0 {name=l309 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 2640 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2640 0 0 {name=MD7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2610 0 0 {name=l311 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1980 2640 0 0 {name=l312 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 2670 0 0 {name=l313 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 2640 0 0 {name=l314 sig_type=std_logic lab=VSS}
T {boost timers: ENI charges CD through RD and CL through RL, and BOOST and LATE stay high until ED and EL cross the inverter threshold. MEDN and MELN empty the capacitors while EN is low} -60 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3060 0 0 {name=RD w=0.5e-6 l=170.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3030 0 0 {name=l315 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 0 3090 0 0 {name=l316 sig_type=std_logic lab=ED}
C {sg13g2_pr/cap_cmim.sym} 200 3060 0 0 {name=CD model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 3030 0 0 {name=l317 sig_type=std_logic lab=ED}
C {lab_pin.sym} 200 3090 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3060 0 0 {name=MEDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3030 0 0 {name=l319 sig_type=std_logic lab=ED}
C {lab_pin.sym} 380 3060 0 0 {name=l320 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 3090 0 0 {name=l321 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 3060 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 3060 0 0 {name=RL w=0.5e-6 l=220.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 3030 0 0 {name=l323 sig_type=std_logic lab=ENI}
C {lab_pin.sym} 600 3090 0 0 {name=l324 sig_type=std_logic lab=EL}
C {sg13g2_pr/cap_cmim.sym} 800 3060 0 0 {name=CL model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 3030 0 0 {name=l325 sig_type=std_logic lab=EL}
C {lab_pin.sym} 800 3090 0 0 {name=l326 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3060 0 0 {name=MELN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3030 0 0 {name=l327 sig_type=std_logic lab=EL}
C {lab_pin.sym} 980 3060 0 0 {name=l328 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 3090 0 0 {name=l329 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 3060 0 0 {name=l330 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3060 0 0 {name=MBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3030 0 0 {name=l331 sig_type=std_logic lab=EDB}
C {lab_pin.sym} 1180 3060 0 0 {name=l332 sig_type=std_logic lab=ED}
C {lab_pin.sym} 1220 3090 0 0 {name=l333 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 3060 0 0 {name=l334 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3060 0 0 {name=MBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3030 0 0 {name=l335 sig_type=std_logic lab=EDB}
C {lab_pin.sym} 1380 3060 0 0 {name=l336 sig_type=std_logic lab=ED}
C {lab_pin.sym} 1420 3090 0 0 {name=l337 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 3060 0 0 {name=l338 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3060 0 0 {name=MBN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3030 0 0 {name=l339 sig_type=std_logic lab=EDD}
C {lab_pin.sym} 1580 3060 0 0 {name=l340 sig_type=std_logic lab=EDB}
C {lab_pin.sym} 1620 3090 0 0 {name=l341 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 3060 0 0 {name=l342 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3060 0 0 {name=MBP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3030 0 0 {name=l343 sig_type=std_logic lab=EDD}
C {lab_pin.sym} 1780 3060 0 0 {name=l344 sig_type=std_logic lab=EDB}
C {lab_pin.sym} 1820 3090 0 0 {name=l345 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 3060 0 0 {name=l346 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3060 0 0 {name=MBN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3030 0 0 {name=l347 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1980 3060 0 0 {name=l348 sig_type=std_logic lab=EDD}
C {lab_pin.sym} 2020 3090 0 0 {name=l349 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 3060 0 0 {name=l350 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 3060 0 0 {name=MBP3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 3030 0 0 {name=l351 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 2180 3060 0 0 {name=l352 sig_type=std_logic lab=EDD}
C {lab_pin.sym} 2220 3090 0 0 {name=l353 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2220 3060 0 0 {name=l354 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3060 0 0 {name=MBN4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3030 0 0 {name=l355 sig_type=std_logic lab=BOOSTB}
C {lab_pin.sym} 2380 3060 0 0 {name=l356 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 2420 3090 0 0 {name=l357 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 3060 0 0 {name=l358 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 3060 0 0 {name=MBP4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 3030 0 0 {name=l359 sig_type=std_logic lab=BOOSTB}
C {lab_pin.sym} 2580 3060 0 0 {name=l360 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 2620 3090 0 0 {name=l361 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2620 3060 0 0 {name=l362 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3060 0 0 {name=MBN1L l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 3030 0 0 {name=l363 sig_type=std_logic lab=ELB}
C {lab_pin.sym} 2780 3060 0 0 {name=l364 sig_type=std_logic lab=EL}
C {lab_pin.sym} 2820 3090 0 0 {name=l365 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 3060 0 0 {name=l366 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 3060 0 0 {name=MBP1L l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 3030 0 0 {name=l367 sig_type=std_logic lab=ELB}
C {lab_pin.sym} 2980 3060 0 0 {name=l368 sig_type=std_logic lab=EL}
C {lab_pin.sym} 3020 3090 0 0 {name=l369 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3020 3060 0 0 {name=l370 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 3060 0 0 {name=MBN2L l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 3030 0 0 {name=l371 sig_type=std_logic lab=ELD}
C {lab_pin.sym} 3180 3060 0 0 {name=l372 sig_type=std_logic lab=ELB}
C {lab_pin.sym} 3220 3090 0 0 {name=l373 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 3060 0 0 {name=l374 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 3060 0 0 {name=MBP2L l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 3030 0 0 {name=l375 sig_type=std_logic lab=ELD}
C {lab_pin.sym} 3380 3060 0 0 {name=l376 sig_type=std_logic lab=ELB}
C {lab_pin.sym} 3420 3090 0 0 {name=l377 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3420 3060 0 0 {name=l378 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 3060 0 0 {name=MBN3L l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 3030 0 0 {name=l379 sig_type=std_logic lab=LATE}
C {lab_pin.sym} 3580 3060 0 0 {name=l380 sig_type=std_logic lab=ELD}
C {lab_pin.sym} 3620 3090 0 0 {name=l381 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 3060 0 0 {name=l382 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 3060 0 0 {name=MBP3L l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 3030 0 0 {name=l383 sig_type=std_logic lab=LATE}
C {lab_pin.sym} 3780 3060 0 0 {name=l384 sig_type=std_logic lab=ELD}
C {lab_pin.sym} 3820 3090 0 0 {name=l385 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3820 3060 0 0 {name=l386 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 3060 0 0 {name=MBN4L l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 3030 0 0 {name=l387 sig_type=std_logic lab=LATEB}
C {lab_pin.sym} 3980 3060 0 0 {name=l388 sig_type=std_logic lab=LATE}
C {lab_pin.sym} 4020 3090 0 0 {name=l389 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 3060 0 0 {name=l390 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 3060 0 0 {name=MBP4L l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 3030 0 0 {name=l391 sig_type=std_logic lab=LATEB}
C {lab_pin.sym} 4180 3060 0 0 {name=l392 sig_type=std_logic lab=LATE}
C {lab_pin.sym} 4220 3090 0 0 {name=l393 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4220 3060 0 0 {name=l394 sig_type=std_logic lab=VDDA}
