v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switched-capacitor CMFB with fast start} -400 -600 0 0 0.3 0.3 {}
T {as and ad are left unset, so the PDK model estimates junction areas from w and ng} -400 -575 0 0 0.3 0.3 {}
T {CW capacitors are wire-load estimates} -400 -550 0 0 0.3 0.3 {}
C {iopin.sym} -360 -480 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -360 -450 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -420 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -360 -390 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -360 -360 0 0 {name=p5 lab=VCM}
C {ipin.sym} -360 -330 0 0 {name=p6 lab=VCTRL}
C {opin.sym} -360 -300 0 0 {name=p7 lab=CMC}
C {ipin.sym} -360 -270 0 0 {name=p8 lab=PHI1}
C {ipin.sym} -360 -240 0 0 {name=p9 lab=PHI2}
C {ipin.sym} -360 -210 0 0 {name=p10 lab=FAST}
T {sense 50 fF and refresh 26 fF: small next to the 0.6 pF output load, refresh at half the sense} -60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CSP model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=SP}
C {lab_pin.sym} 0 -270 0 0 {name=l2 sig_type=std_logic lab=CMC}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=CSN model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=l3 sig_type=std_logic lab=SN}
C {lab_pin.sym} 200 -270 0 0 {name=l4 sig_type=std_logic lab=CMC}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=CRP model=cap_cmim w=4.1e-6 l=4.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l5 sig_type=std_logic lab=AP}
C {lab_pin.sym} 400 -270 0 0 {name=l6 sig_type=std_logic lab=BP}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=CRN model=cap_cmim w=4.1e-6 l=4.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l7 sig_type=std_logic lab=AN}
C {lab_pin.sym} 600 -270 0 0 {name=l8 sig_type=std_logic lab=BN}
T {refresh in PHI1: 1/0.5 and 2/0.5 gates, L=0.5 for the lower threshold near mid-supply at -40 C} 640 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=S1N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l9 sig_type=std_logic lab=AP}
C {lab_pin.sym} 680 -300 0 0 {name=l10 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 720 -270 0 0 {name=l11 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 720 -300 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=S1P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l13 sig_type=std_logic lab=AP}
C {lab_pin.sym} 880 -300 0 0 {name=l14 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 920 -270 0 0 {name=l15 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 920 -300 0 0 {name=l16 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=S2N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l17 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1080 -300 0 0 {name=l18 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1120 -270 0 0 {name=l19 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1120 -300 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=S2P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l21 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1280 -300 0 0 {name=l22 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1320 -270 0 0 {name=l23 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1320 -300 0 0 {name=l24 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=S3N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l25 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1380 -300 0 0 {name=l26 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1420 -270 0 0 {name=l27 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1420 -300 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=S3P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l29 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1580 -300 0 0 {name=l30 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1620 -270 0 0 {name=l31 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1620 -300 0 0 {name=l32 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=S4N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l33 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1780 -300 0 0 {name=l34 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1820 -270 0 0 {name=l35 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1820 -300 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=S4P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l37 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1980 -300 0 0 {name=l38 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 2020 -270 0 0 {name=l39 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 2020 -300 0 0 {name=l40 sig_type=std_logic lab=VDDA}
T {refresh capacitors across the sense capacitors in PHI2: 3/0.5 and 6/0.5 on the output side, in the CM loop, but 1/0.5 and 2/0.5 on CMC, whose charge injection shifts the output CM} -60 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=S5N l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l41 sig_type=std_logic lab=AP}
C {lab_pin.sym} -20 120 0 0 {name=l42 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 20 150 0 0 {name=l43 sig_type=std_logic lab=SP}
C {lab_pin.sym} 20 120 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=S5P l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l45 sig_type=std_logic lab=AP}
C {lab_pin.sym} 180 120 0 0 {name=l46 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 220 150 0 0 {name=l47 sig_type=std_logic lab=SP}
C {lab_pin.sym} 220 120 0 0 {name=l48 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=S6N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l49 sig_type=std_logic lab=BP}
C {lab_pin.sym} 380 120 0 0 {name=l50 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 420 150 0 0 {name=l51 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 420 120 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 120 0 0 {name=S6P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l53 sig_type=std_logic lab=BP}
C {lab_pin.sym} 580 120 0 0 {name=l54 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 620 150 0 0 {name=l55 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 620 120 0 0 {name=l56 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=S7N l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 90 0 0 {name=l57 sig_type=std_logic lab=AN}
C {lab_pin.sym} 680 120 0 0 {name=l58 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 720 150 0 0 {name=l59 sig_type=std_logic lab=SN}
C {lab_pin.sym} 720 120 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 120 0 0 {name=S7P l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 0 {name=l61 sig_type=std_logic lab=AN}
C {lab_pin.sym} 880 120 0 0 {name=l62 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 920 150 0 0 {name=l63 sig_type=std_logic lab=SN}
C {lab_pin.sym} 920 120 0 0 {name=l64 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 120 0 0 {name=S8N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 90 0 0 {name=l65 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1080 120 0 0 {name=l66 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 1120 150 0 0 {name=l67 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1120 120 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 120 0 0 {name=S8P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 90 0 0 {name=l69 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1280 120 0 0 {name=l70 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 1320 150 0 0 {name=l71 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1320 120 0 0 {name=l72 sig_type=std_logic lab=VDDA}
T {fast start: sense capacitors to VCM and VCTRL, and cut off from the outputs, while FAST is high} 1340 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=S9N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 90 0 0 {name=l73 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1380 120 0 0 {name=l74 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 1420 150 0 0 {name=l75 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1420 120 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 120 0 0 {name=S9P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 90 0 0 {name=l77 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1580 120 0 0 {name=l78 sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 1620 150 0 0 {name=l79 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1620 120 0 0 {name=l80 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 120 0 0 {name=S10N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 90 0 0 {name=l81 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1780 120 0 0 {name=l82 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 1820 150 0 0 {name=l83 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1820 120 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 120 0 0 {name=S10P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 90 0 0 {name=l85 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1980 120 0 0 {name=l86 sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 2020 150 0 0 {name=l87 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2020 120 0 0 {name=l88 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=S11N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l89 sig_type=std_logic lab=CMC}
C {lab_pin.sym} -20 540 0 0 {name=l90 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 20 570 0 0 {name=l91 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 20 540 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 540 0 0 {name=S11P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l93 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 180 540 0 0 {name=l94 sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 220 570 0 0 {name=l95 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 220 540 0 0 {name=l96 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 540 0 0 {name=S12N l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 510 0 0 {name=l97 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 540 0 0 {name=l98 sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 420 570 0 0 {name=l99 sig_type=std_logic lab=SP}
C {lab_pin.sym} 420 540 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 540 0 0 {name=S12P l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=l101 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 540 0 0 {name=l102 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 620 570 0 0 {name=l103 sig_type=std_logic lab=SP}
C {lab_pin.sym} 620 540 0 0 {name=l104 sig_type=std_logic lab=VDDA}
T {output switches 3/0.5 and 6/0.5, in the CM loop like the PHI2 switches} 640 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 540 0 0 {name=S13N l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 510 0 0 {name=l105 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 680 540 0 0 {name=l106 sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 720 570 0 0 {name=l107 sig_type=std_logic lab=SN}
C {lab_pin.sym} 720 540 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 540 0 0 {name=S13P l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 510 0 0 {name=l109 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 880 540 0 0 {name=l110 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 920 570 0 0 {name=l111 sig_type=std_logic lab=SN}
C {lab_pin.sym} 920 540 0 0 {name=l112 sig_type=std_logic lab=VDDA}
T {local clock inverters} 1340 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 540 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 510 0 0 {name=l113 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1380 540 0 0 {name=l114 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1420 570 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 540 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 540 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 510 0 0 {name=l117 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 540 0 0 {name=l118 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1620 570 0 0 {name=l119 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1620 540 0 0 {name=l120 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 540 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 510 0 0 {name=l121 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 1780 540 0 0 {name=l122 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 1820 570 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 540 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 540 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 510 0 0 {name=l125 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1980 540 0 0 {name=l126 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 2020 570 0 0 {name=l127 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 2020 540 0 0 {name=l128 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 540 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 510 0 0 {name=l129 sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 2180 540 0 0 {name=l130 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 2220 570 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 540 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 540 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 510 0 0 {name=l133 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2380 540 0 0 {name=l134 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 2420 570 0 0 {name=l135 sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 2420 540 0 0 {name=l136 sig_type=std_logic lab=VDDA}
T {wire-load estimates} -60 850 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 960 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 930 0 0 {name=l137 sig_type=std_logic lab=SP}
C {lab_pin.sym} 0 990 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 200 960 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 930 0 0 {name=l139 sig_type=std_logic lab=SN}
C {lab_pin.sym} 200 990 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 400 960 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 930 0 0 {name=l141 sig_type=std_logic lab=AP}
C {lab_pin.sym} 400 990 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 600 960 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 930 0 0 {name=l143 sig_type=std_logic lab=BP}
C {lab_pin.sym} 600 990 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 800 960 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 930 0 0 {name=l145 sig_type=std_logic lab=AN}
C {lab_pin.sym} 800 990 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1000 960 0 0 {name=CW6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 930 0 0 {name=l147 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1000 990 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1200 960 0 0 {name=CW7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 930 0 0 {name=l149 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1200 990 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1400 960 0 0 {name=CW8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 930 0 0 {name=l151 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 1400 990 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1600 960 0 0 {name=CW9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 930 0 0 {name=l153 sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 1600 990 0 0 {name=l154 sig_type=std_logic lab=VSS}
