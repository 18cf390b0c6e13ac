v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias generator for the OTA and CMFB, gated by EN} -400 -600 0 0 0.3 0.3 {}
T {as and ad are left unset, so the PDK model estimates junction areas from w and ng} -400 -575 0 0 0.3 0.3 {}
T {CW capacitors are wire-load estimates} -400 -550 0 0 0.3 0.3 {}
C {iopin.sym} -360 -480 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -360 -450 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -420 0 0 {name=p3 lab=EN}
C {opin.sym} -360 -390 0 0 {name=p4 lab=VBN}
C {opin.sym} -360 -360 0 0 {name=p5 lab=VBP}
C {opin.sym} -360 -330 0 0 {name=p6 lab=VCASN}
C {opin.sym} -360 -300 0 0 {name=p7 lab=VCASP}
C {opin.sym} -360 -270 0 0 {name=p8 lab=VCMI}
C {opin.sym} -360 -240 0 0 {name=p9 lab=VCTRL}
T {constant-gm core, 25 uA a branch: MN2 is four times MN1, and the 4 kOhm rppd sets gm} -60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MN1 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 -270 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MN2 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 180 -300 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 -270 0 0 {name=l7 sig_type=std_logic lab=NR}
C {lab_pin.sym} 220 -300 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=RB w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l9 sig_type=std_logic lab=NR}
C {lab_pin.sym} 400 -270 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MP1 l=0.5u w=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 -300 0 0 {name=l12 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 -270 0 0 {name=l13 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 -300 0 0 {name=l14 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP2 l=0.5u w=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 780 -300 0 0 {name=l16 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 -270 0 0 {name=l17 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 -300 0 0 {name=l18 sig_type=std_logic lab=VDDA}
T {start-up: MS1 pulls VBP down until VBN turns MS3 on, MS2 is a weak 0.3/10 pull-up} 640 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l19 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 680 -300 0 0 {name=l20 sig_type=std_logic lab=STU}
C {lab_pin.sym} 720 -270 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -300 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MS2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 -300 0 0 {name=l24 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 920 -270 0 0 {name=l25 sig_type=std_logic lab=STU}
C {lab_pin.sym} 920 -300 0 0 {name=l26 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MS3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l27 sig_type=std_logic lab=STU}
C {lab_pin.sym} 1080 -300 0 0 {name=l28 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1120 -270 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -300 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l31 sig_type=std_logic lab=STU}
C {lab_pin.sym} 1280 -300 0 0 {name=l32 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1320 -270 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -300 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {enable: EN low pulls every NMOS bias to VSS and every PMOS bias to VDDA} 1340 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l35 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1380 -300 0 0 {name=l36 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1420 -270 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -300 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 -300 0 0 {name=l40 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1620 -270 0 0 {name=l41 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1620 -300 0 0 {name=l42 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l43 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1780 -300 0 0 {name=l44 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1820 -270 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -300 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1980 -300 0 0 {name=l48 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2020 -270 0 0 {name=l49 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2020 -300 0 0 {name=l50 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=MD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 0 {name=l51 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2180 -300 0 0 {name=l52 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2220 -270 0 0 {name=l53 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 2220 -300 0 0 {name=l54 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -300 0 0 {name=MD4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l55 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 2380 -300 0 0 {name=l56 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2420 -270 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -300 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -300 0 0 {name=MD5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 0 {name=l59 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 2580 -300 0 0 {name=l60 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2620 -270 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 -300 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -300 0 0 {name=MD6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 0 {name=l63 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 2780 -300 0 0 {name=l64 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2820 -270 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -300 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {VCASP, 10 uA: MPB copies the OTA cascode density, MPA in triode adds the 0.27 V the folding sources need} -60 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MC1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l67 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} -20 120 0 0 {name=l68 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 150 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 120 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MPA l=1u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l71 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 120 0 0 {name=l72 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 220 150 0 0 {name=l73 sig_type=std_logic lab=XP}
C {lab_pin.sym} 220 120 0 0 {name=l74 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=MPB l=0.5u w=7.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l75 sig_type=std_logic lab=XP}
C {lab_pin.sym} 380 120 0 0 {name=l76 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 420 150 0 0 {name=l77 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 420 120 0 0 {name=l78 sig_type=std_logic lab=VDDA}
T {VCASN, 10 uA: MNB copies the OTA cascode density, MNA in triode gives the sinks about 0.3 V} 640 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 120 0 0 {name=MC2 l=0.5u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 90 0 0 {name=l79 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 120 0 0 {name=l80 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 720 150 0 0 {name=l81 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 720 120 0 0 {name=l82 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=MNA l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 0 {name=l83 sig_type=std_logic lab=YN}
C {lab_pin.sym} 880 120 0 0 {name=l84 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 920 150 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 120 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 120 0 0 {name=MNB l=1u w=3.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 90 0 0 {name=l87 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 1080 120 0 0 {name=l88 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 1120 150 0 0 {name=l89 sig_type=std_logic lab=YN}
C {lab_pin.sym} 1120 120 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {VCTRL, 10 uA into a 1/0.5 diode: MCM in the OTA (5.4/0.5) then carries what the folding nodes need} 1340 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 120 0 0 {name=MC3 l=0.5u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 90 0 0 {name=l91 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1380 120 0 0 {name=l92 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1420 150 0 0 {name=l93 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1420 120 0 0 {name=l94 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=MCR l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 90 0 0 {name=l95 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1580 120 0 0 {name=l96 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1620 150 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 120 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 120 0 0 {name=CCT model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 90 0 0 {name=l99 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1800 150 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {VCMI, 25 uA: MR1 copies the input-pair density, MRT adds the tail headroom and tracks its threshold} -60 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MC4 l=0.5u w=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l101 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 540 0 0 {name=l102 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 570 0 0 {name=l103 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 20 540 0 0 {name=l104 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=MR1 l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l105 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 180 540 0 0 {name=l106 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 220 570 0 0 {name=l107 sig_type=std_logic lab=RT}
C {lab_pin.sym} 220 540 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 540 0 0 {name=MRT l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 510 0 0 {name=l109 sig_type=std_logic lab=RT}
C {lab_pin.sym} 380 540 0 0 {name=l110 sig_type=std_logic lab=RT}
C {lab_pin.sym} 420 570 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 540 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 540 0 0 {name=CCM model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 510 0 0 {name=l113 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 600 570 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {wire-load estimates} 640 430 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 540 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 510 0 0 {name=l115 sig_type=std_logic lab=STU}
C {lab_pin.sym} 700 570 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 900 540 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 510 0 0 {name=l117 sig_type=std_logic lab=NR}
C {lab_pin.sym} 900 570 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1100 540 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 510 0 0 {name=l119 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1100 570 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1300 540 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 510 0 0 {name=l121 sig_type=std_logic lab=YN}
C {lab_pin.sym} 1300 570 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1500 540 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 510 0 0 {name=l123 sig_type=std_logic lab=RT}
C {lab_pin.sym} 1500 570 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1700 540 0 0 {name=CW6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 510 0 0 {name=l125 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1700 570 0 0 {name=l126 sig_type=std_logic lab=VSS}
