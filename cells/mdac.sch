v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MDAC of the residue stage: bottom-plate sampling on 2 x 200 fF, 200 fF feedback, phi2-gated DAC} -600 -1000 0 0 0.3 0.3 {}
T {as/ad/ps/pd left unset: the kit model estimates the junctions from w and ng (pre-layout)} -600 -960 0 0 0.2 0.2 {}
T {CW capacitors are wire-load estimates} -600 -935 0 0 0.2 0.2 {}
C {iopin.sym} -560 -880 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -560 -850 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -820 0 0 {name=p3 lab=VINP}
C {ipin.sym} -560 -790 0 0 {name=p4 lab=VINN}
C {iopin.sym} -560 -760 0 0 {name=p5 lab=VREFP}
C {iopin.sym} -560 -730 0 0 {name=p6 lab=VREFN}
C {iopin.sym} -560 -700 0 0 {name=p7 lab=VCM}
C {iopin.sym} -560 -670 0 0 {name=p8 lab=VCMI}
C {ipin.sym} -560 -640 0 0 {name=p9 lab=PHI1}
C {ipin.sym} -560 -610 0 0 {name=p10 lab=PHI2}
C {ipin.sym} -560 -580 0 0 {name=p11 lab=SAP}
C {ipin.sym} -560 -550 0 0 {name=p12 lab=SAZ}
C {ipin.sym} -560 -520 0 0 {name=p13 lab=SAN}
C {ipin.sym} -560 -490 0 0 {name=p14 lab=SBP}
C {ipin.sym} -560 -460 0 0 {name=p15 lab=SBZ}
C {ipin.sym} -560 -430 0 0 {name=p16 lab=SBN}
C {iopin.sym} -560 -400 0 0 {name=p17 lab=SUMP}
C {iopin.sym} -560 -370 0 0 {name=p18 lab=SUMN}
C {iopin.sym} -560 -340 0 0 {name=p19 lab=VOUTP}
C {iopin.sym} -560 -310 0 0 {name=p20 lab=VOUTN}
C {opin.sym} -560 -280 0 0 {name=p21 lab=PHI1D}
T {Cs halves A and B, then Cf: 11.49 um square cmim for 200 fF each, top plate (c0) on the summing node} -320 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -820 0 0 {name=C1 model=cap_cmim w=11.49u l=11.49u m=1 spiceprefix=X}
C {lab_pin.sym} -300 -850 0 0 {name=l1 lab=SUMP}
C {lab_pin.sym} -300 -790 0 0 {name=l2 lab=PLATE_A_P}
C {sg13g2_pr/cap_cmim.sym} -200 -820 0 0 {name=C2 model=cap_cmim w=11.49u l=11.49u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -850 0 0 {name=l3 lab=SUMP}
C {lab_pin.sym} -200 -790 0 0 {name=l4 lab=PLATE_B_P}
C {sg13g2_pr/cap_cmim.sym} -100 -820 0 0 {name=C3 model=cap_cmim w=11.49u l=11.49u m=1 spiceprefix=X}
C {lab_pin.sym} -100 -850 0 0 {name=l5 lab=SUMN}
C {lab_pin.sym} -100 -790 0 0 {name=l6 lab=PLATE_A_N}
C {sg13g2_pr/cap_cmim.sym} 0 -820 0 0 {name=C4 model=cap_cmim w=11.49u l=11.49u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -850 0 0 {name=l7 lab=SUMN}
C {lab_pin.sym} 0 -790 0 0 {name=l8 lab=PLATE_B_N}
C {sg13g2_pr/cap_cmim.sym} 100 -820 0 0 {name=C5 model=cap_cmim w=11.49u l=11.49u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -850 0 0 {name=l9 lab=SUMP}
C {lab_pin.sym} 100 -790 0 0 {name=l10 lab=FEEDBACK_P}
C {sg13g2_pr/cap_cmim.sym} 200 -820 0 0 {name=C6 model=cap_cmim w=11.49u l=11.49u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -850 0 0 {name=l11 lab=SUMN}
C {lab_pin.sym} 200 -790 0 0 {name=l12 lab=FEEDBACK_N}
T {summing node to VCMI in phi1, 20u pmos: at 0.7 V and -40 C the nmos is nearly off. Adds about 0.3 ns to the} -320 -720 0 0 0.2 0.2 {}
T {sampling time constant through 400 fF there; wider adds injection and summing-node capacitance} -320 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -640 0 0 {name=M1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -670 0 0 {name=l13 lab=SUMP}
C {lab_pin.sym} -20 -610 0 0 {name=l14 lab=VCMI}
C {lab_pin.sym} -60 -640 0 0 {name=l15 lab=PHI1_BUF}
C {lab_pin.sym} -20 -640 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -640 0 0 {name=M2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -670 0 0 {name=l17 lab=SUMP}
C {lab_pin.sym} 100 -610 0 0 {name=l18 lab=VCMI}
C {lab_pin.sym} 60 -640 0 0 {name=l19 lab=PHI1_N}
C {lab_pin.sym} 100 -640 0 0 {name=l20 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -640 0 0 {name=M3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -670 0 0 {name=l21 lab=SUMN}
C {lab_pin.sym} 240 -610 0 0 {name=l22 lab=VCMI}
C {lab_pin.sym} 200 -640 0 0 {name=l23 lab=PHI1_BUF}
C {lab_pin.sym} 240 -640 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -640 0 0 {name=M4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -670 0 0 {name=l25 lab=SUMN}
C {lab_pin.sym} 360 -610 0 0 {name=l26 lab=VCMI}
C {lab_pin.sym} 320 -640 0 0 {name=l27 lab=PHI1_N}
C {lab_pin.sym} 360 -640 0 0 {name=l28 lab=VDDD}
T {Cf to the output in phi2, 240u each: their thermal noise reaches the output above the loop crossover} -320 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -460 0 0 {name=M5 l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -490 0 0 {name=l29 lab=FEEDBACK_P}
C {lab_pin.sym} -280 -430 0 0 {name=l30 lab=VOUTP}
C {lab_pin.sym} -320 -460 0 0 {name=l31 lab=PHI2_BUF}
C {lab_pin.sym} -280 -460 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -460 0 0 {name=M6 l=0.13u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -490 0 0 {name=l33 lab=FEEDBACK_P}
C {lab_pin.sym} -160 -430 0 0 {name=l34 lab=VOUTP}
C {lab_pin.sym} -200 -460 0 0 {name=l35 lab=PHI2_N}
C {lab_pin.sym} -160 -460 0 0 {name=l36 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -460 0 0 {name=M7 l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -490 0 0 {name=l37 lab=FEEDBACK_N}
C {lab_pin.sym} -20 -430 0 0 {name=l38 lab=VOUTN}
C {lab_pin.sym} -60 -460 0 0 {name=l39 lab=PHI2_BUF}
C {lab_pin.sym} -20 -460 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -460 0 0 {name=M8 l=0.13u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -490 0 0 {name=l41 lab=FEEDBACK_N}
C {lab_pin.sym} 100 -430 0 0 {name=l42 lab=VOUTN}
C {lab_pin.sym} 60 -460 0 0 {name=l43 lab=PHI2_N}
C {lab_pin.sym} 100 -460 0 0 {name=l44 lab=VDDD}
T {Cf plate to VCM, 40u each so it is reset well within phi1 at slow cold, and output short; both open with the plates} -320 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=M9 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l45 lab=FEEDBACK_P}
C {lab_pin.sym} -280 -270 0 0 {name=l46 lab=VCM}
C {lab_pin.sym} -320 -300 0 0 {name=l47 lab=SAMPLE}
C {lab_pin.sym} -280 -300 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -300 0 0 {name=M10 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -330 0 0 {name=l49 lab=FEEDBACK_P}
C {lab_pin.sym} -160 -270 0 0 {name=l50 lab=VCM}
C {lab_pin.sym} -200 -300 0 0 {name=l51 lab=SAMPLE_N}
C {lab_pin.sym} -160 -300 0 0 {name=l52 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -300 0 0 {name=M11 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -330 0 0 {name=l53 lab=FEEDBACK_N}
C {lab_pin.sym} -20 -270 0 0 {name=l54 lab=VCM}
C {lab_pin.sym} -60 -300 0 0 {name=l55 lab=SAMPLE}
C {lab_pin.sym} -20 -300 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -300 0 0 {name=M12 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -330 0 0 {name=l57 lab=FEEDBACK_N}
C {lab_pin.sym} 100 -270 0 0 {name=l58 lab=VCM}
C {lab_pin.sym} 60 -300 0 0 {name=l59 lab=SAMPLE_N}
C {lab_pin.sym} 100 -300 0 0 {name=l60 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -300 0 0 {name=M13 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -330 0 0 {name=l61 lab=VOUTP}
C {lab_pin.sym} 240 -270 0 0 {name=l62 lab=VOUTN}
C {lab_pin.sym} 200 -300 0 0 {name=l63 lab=SAMPLE}
C {lab_pin.sym} 240 -300 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -300 0 0 {name=M14 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -330 0 0 {name=l65 lab=VOUTP}
C {lab_pin.sym} 360 -270 0 0 {name=l66 lab=VOUTN}
C {lab_pin.sym} 320 -300 0 0 {name=l67 lab=SAMPLE_N}
C {lab_pin.sym} 360 -300 0 0 {name=l68 lab=VDDD}
T {input switches, 160u each: both devices are subthreshold near 0.55 V at 1.08 V and -40 C. The low and nearly equal} -320 -200 0 0 0.2 0.2 {}
T {resistance on both sides also keeps the split of the top-plate injection independent of the input} -320 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -120 0 0 {name=M15 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -150 0 0 {name=l69 lab=PLATE_A_P}
C {lab_pin.sym} -280 -90 0 0 {name=l70 lab=VINP}
C {lab_pin.sym} -320 -120 0 0 {name=l71 lab=SAMPLE}
C {lab_pin.sym} -280 -120 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -120 0 0 {name=M16 l=0.13u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -150 0 0 {name=l73 lab=PLATE_A_P}
C {lab_pin.sym} -160 -90 0 0 {name=l74 lab=VINP}
C {lab_pin.sym} -200 -120 0 0 {name=l75 lab=SAMPLE_N}
C {lab_pin.sym} -160 -120 0 0 {name=l76 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -120 0 0 {name=M17 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l77 lab=PLATE_B_P}
C {lab_pin.sym} -20 -90 0 0 {name=l78 lab=VINP}
C {lab_pin.sym} -60 -120 0 0 {name=l79 lab=SAMPLE}
C {lab_pin.sym} -20 -120 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -120 0 0 {name=M18 l=0.13u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -150 0 0 {name=l81 lab=PLATE_B_P}
C {lab_pin.sym} 100 -90 0 0 {name=l82 lab=VINP}
C {lab_pin.sym} 60 -120 0 0 {name=l83 lab=SAMPLE_N}
C {lab_pin.sym} 100 -120 0 0 {name=l84 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -120 0 0 {name=M19 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -150 0 0 {name=l85 lab=PLATE_A_N}
C {lab_pin.sym} 240 -90 0 0 {name=l86 lab=VINN}
C {lab_pin.sym} 200 -120 0 0 {name=l87 lab=SAMPLE}
C {lab_pin.sym} 240 -120 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -120 0 0 {name=M20 l=0.13u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -150 0 0 {name=l89 lab=PLATE_A_N}
C {lab_pin.sym} 360 -90 0 0 {name=l90 lab=VINN}
C {lab_pin.sym} 320 -120 0 0 {name=l91 lab=SAMPLE_N}
C {lab_pin.sym} 360 -120 0 0 {name=l92 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -120 0 0 {name=M21 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -150 0 0 {name=l93 lab=PLATE_B_N}
C {lab_pin.sym} 500 -90 0 0 {name=l94 lab=VINN}
C {lab_pin.sym} 460 -120 0 0 {name=l95 lab=SAMPLE}
C {lab_pin.sym} 500 -120 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=M22 l=0.13u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 0 {name=l97 lab=PLATE_B_N}
C {lab_pin.sym} 620 -90 0 0 {name=l98 lab=VINN}
C {lab_pin.sym} 580 -120 0 0 {name=l99 lab=SAMPLE_N}
C {lab_pin.sym} 620 -120 0 0 {name=l100 lab=VDDD}
T {DAC: 20u pmos to VREFP and 20u nmos to VREFN, each with at least 0.68 V of drive; TG to VCM 160u each,} -320 0 0 0 0.2 0.2 {}
T {because VCM is mid-rail and both halves are weak there. Their resistance in series with Cs is amplify-phase noise} -320 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 80 0 0 {name=M23 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 50 0 0 {name=l101 lab=VREFP}
C {lab_pin.sym} -280 110 0 0 {name=l102 lab=PLATE_A_P}
C {lab_pin.sym} -320 80 0 0 {name=l103 lab=A_PLUS_N}
C {lab_pin.sym} -280 80 0 0 {name=l104 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=M24 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 0 {name=l105 lab=PLATE_A_P}
C {lab_pin.sym} -280 230 0 0 {name=l106 lab=VREFN}
C {lab_pin.sym} -320 200 0 0 {name=l107 lab=A_MINUS}
C {lab_pin.sym} -280 200 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 320 0 0 {name=M25 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 290 0 0 {name=l109 lab=PLATE_A_P}
C {lab_pin.sym} -280 350 0 0 {name=l110 lab=VCM}
C {lab_pin.sym} -320 320 0 0 {name=l111 lab=A_ZERO}
C {lab_pin.sym} -280 320 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 320 0 0 {name=M26 l=0.13u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 290 0 0 {name=l113 lab=PLATE_A_P}
C {lab_pin.sym} -160 350 0 0 {name=l114 lab=VCM}
C {lab_pin.sym} -200 320 0 0 {name=l115 lab=A_ZERO_N}
C {lab_pin.sym} -160 320 0 0 {name=l116 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 80 0 0 {name=M27 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 50 0 0 {name=l117 lab=VREFP}
C {lab_pin.sym} 80 110 0 0 {name=l118 lab=PLATE_B_P}
C {lab_pin.sym} 40 80 0 0 {name=l119 lab=B_PLUS_N}
C {lab_pin.sym} 80 80 0 0 {name=l120 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 200 0 0 {name=M28 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 170 0 0 {name=l121 lab=PLATE_B_P}
C {lab_pin.sym} 80 230 0 0 {name=l122 lab=VREFN}
C {lab_pin.sym} 40 200 0 0 {name=l123 lab=B_MINUS}
C {lab_pin.sym} 80 200 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 320 0 0 {name=M29 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 290 0 0 {name=l125 lab=PLATE_B_P}
C {lab_pin.sym} 80 350 0 0 {name=l126 lab=VCM}
C {lab_pin.sym} 40 320 0 0 {name=l127 lab=B_ZERO}
C {lab_pin.sym} 80 320 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 320 0 0 {name=M30 l=0.13u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 290 0 0 {name=l129 lab=PLATE_B_P}
C {lab_pin.sym} 200 350 0 0 {name=l130 lab=VCM}
C {lab_pin.sym} 160 320 0 0 {name=l131 lab=B_ZERO_N}
C {lab_pin.sym} 200 320 0 0 {name=l132 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 80 0 0 {name=M31 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 50 0 0 {name=l133 lab=VREFP}
C {lab_pin.sym} 440 110 0 0 {name=l134 lab=PLATE_A_N}
C {lab_pin.sym} 400 80 0 0 {name=l135 lab=A_MINUS_N}
C {lab_pin.sym} 440 80 0 0 {name=l136 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=M32 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l137 lab=PLATE_A_N}
C {lab_pin.sym} 440 230 0 0 {name=l138 lab=VREFN}
C {lab_pin.sym} 400 200 0 0 {name=l139 lab=A_PLUS}
C {lab_pin.sym} 440 200 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 320 0 0 {name=M33 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=l141 lab=PLATE_A_N}
C {lab_pin.sym} 440 350 0 0 {name=l142 lab=VCM}
C {lab_pin.sym} 400 320 0 0 {name=l143 lab=A_ZERO}
C {lab_pin.sym} 440 320 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 320 0 0 {name=M34 l=0.13u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 290 0 0 {name=l145 lab=PLATE_A_N}
C {lab_pin.sym} 560 350 0 0 {name=l146 lab=VCM}
C {lab_pin.sym} 520 320 0 0 {name=l147 lab=A_ZERO_N}
C {lab_pin.sym} 560 320 0 0 {name=l148 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 80 0 0 {name=M35 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 50 0 0 {name=l149 lab=VREFP}
C {lab_pin.sym} 800 110 0 0 {name=l150 lab=PLATE_B_N}
C {lab_pin.sym} 760 80 0 0 {name=l151 lab=B_MINUS_N}
C {lab_pin.sym} 800 80 0 0 {name=l152 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=M36 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l153 lab=PLATE_B_N}
C {lab_pin.sym} 800 230 0 0 {name=l154 lab=VREFN}
C {lab_pin.sym} 760 200 0 0 {name=l155 lab=B_PLUS}
C {lab_pin.sym} 800 200 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 320 0 0 {name=M37 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l157 lab=PLATE_B_N}
C {lab_pin.sym} 800 350 0 0 {name=l158 lab=VCM}
C {lab_pin.sym} 760 320 0 0 {name=l159 lab=B_ZERO}
C {lab_pin.sym} 800 320 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 320 0 0 {name=M38 l=0.13u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 0 {name=l161 lab=PLATE_B_N}
C {lab_pin.sym} 920 350 0 0 {name=l162 lab=VCM}
C {lab_pin.sym} 880 320 0 0 {name=l163 lab=B_ZERO_N}
C {lab_pin.sym} 920 320 0 0 {name=l164 lab=VDDD}
T {phi1 buffer for the summing-node switches: the shortest path, so they open 90 ps after phi1, before the plates} 1280 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -900 0 0 {name=M39 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -930 0 0 {name=l165 lab=VDDD}
C {lab_pin.sym} 1320 -870 0 0 {name=l166 lab=PHI1_N}
C {lab_pin.sym} 1280 -900 0 0 {name=l167 lab=PHI1}
C {lab_pin.sym} 1320 -900 0 0 {name=l168 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -800 0 0 {name=M40 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -830 0 0 {name=l169 lab=PHI1_N}
C {lab_pin.sym} 1320 -770 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 1280 -800 0 0 {name=l171 lab=PHI1}
C {lab_pin.sym} 1320 -800 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -900 0 0 {name=M41 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -930 0 0 {name=l173 lab=VDDD}
C {lab_pin.sym} 1480 -870 0 0 {name=l174 lab=PHI1_BUF}
C {lab_pin.sym} 1440 -900 0 0 {name=l175 lab=PHI1_N}
C {lab_pin.sym} 1480 -900 0 0 {name=l176 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -800 0 0 {name=M42 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -830 0 0 {name=l177 lab=PHI1_BUF}
C {lab_pin.sym} 1480 -770 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 1440 -800 0 0 {name=l179 lab=PHI1_N}
C {lab_pin.sym} 1480 -800 0 0 {name=l180 lab=VSS}
T {phi1d chain, fan-out 2 up to the 50 fF of comparator clocks and wire: 165 ps at typical, 115 ps fast} 1280 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -640 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -670 0 0 {name=l181 lab=VDDD}
C {lab_pin.sym} 1320 -610 0 0 {name=l182 lab=DELAY1}
C {lab_pin.sym} 1280 -640 0 0 {name=l183 lab=PHI1}
C {lab_pin.sym} 1320 -640 0 0 {name=l184 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -540 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -570 0 0 {name=l185 lab=DELAY1}
C {lab_pin.sym} 1320 -510 0 0 {name=l186 lab=VSS}
C {lab_pin.sym} 1280 -540 0 0 {name=l187 lab=PHI1}
C {lab_pin.sym} 1320 -540 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -640 0 0 {name=M45 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -670 0 0 {name=l189 lab=VDDD}
C {lab_pin.sym} 1480 -610 0 0 {name=l190 lab=DELAY2}
C {lab_pin.sym} 1440 -640 0 0 {name=l191 lab=DELAY1}
C {lab_pin.sym} 1480 -640 0 0 {name=l192 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -540 0 0 {name=M46 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -570 0 0 {name=l193 lab=DELAY2}
C {lab_pin.sym} 1480 -510 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} 1440 -540 0 0 {name=l195 lab=DELAY1}
C {lab_pin.sym} 1480 -540 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -640 0 0 {name=M47 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -670 0 0 {name=l197 lab=VDDD}
C {lab_pin.sym} 1640 -610 0 0 {name=l198 lab=DELAY3}
C {lab_pin.sym} 1600 -640 0 0 {name=l199 lab=DELAY2}
C {lab_pin.sym} 1640 -640 0 0 {name=l200 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -540 0 0 {name=M48 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -570 0 0 {name=l201 lab=DELAY3}
C {lab_pin.sym} 1640 -510 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 1600 -540 0 0 {name=l203 lab=DELAY2}
C {lab_pin.sym} 1640 -540 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -640 0 0 {name=M49 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -670 0 0 {name=l205 lab=VDDD}
C {lab_pin.sym} 1800 -610 0 0 {name=l206 lab=PHI1D}
C {lab_pin.sym} 1760 -640 0 0 {name=l207 lab=DELAY3}
C {lab_pin.sym} 1800 -640 0 0 {name=l208 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -540 0 0 {name=M50 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -570 0 0 {name=l209 lab=PHI1D}
C {lab_pin.sym} 1800 -510 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 1760 -540 0 0 {name=l211 lab=DELAY3}
C {lab_pin.sym} 1800 -540 0 0 {name=l212 lab=VSS}
T {bottom-plate drivers, fan-out 3 to 4 into 640u of switch gates each: plates open 0.55 ns after phi1 at slow cold} 1280 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -380 0 0 {name=M51 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -410 0 0 {name=l213 lab=VDDD}
C {lab_pin.sym} 1320 -350 0 0 {name=l214 lab=SAMPLE_PRE}
C {lab_pin.sym} 1280 -380 0 0 {name=l215 lab=PHI1D}
C {lab_pin.sym} 1320 -380 0 0 {name=l216 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -280 0 0 {name=M52 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -310 0 0 {name=l217 lab=SAMPLE_PRE}
C {lab_pin.sym} 1320 -250 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 1280 -280 0 0 {name=l219 lab=PHI1D}
C {lab_pin.sym} 1320 -280 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -380 0 0 {name=M53 l=0.13u w=32u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -410 0 0 {name=l221 lab=VDDD}
C {lab_pin.sym} 1480 -350 0 0 {name=l222 lab=SAMPLE_MID}
C {lab_pin.sym} 1440 -380 0 0 {name=l223 lab=SAMPLE_PRE}
C {lab_pin.sym} 1480 -380 0 0 {name=l224 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -280 0 0 {name=M54 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -310 0 0 {name=l225 lab=SAMPLE_MID}
C {lab_pin.sym} 1480 -250 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} 1440 -280 0 0 {name=l227 lab=SAMPLE_PRE}
C {lab_pin.sym} 1480 -280 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -380 0 0 {name=M55 l=0.13u w=96u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -410 0 0 {name=l229 lab=VDDD}
C {lab_pin.sym} 1640 -350 0 0 {name=l230 lab=SAMPLE_N}
C {lab_pin.sym} 1600 -380 0 0 {name=l231 lab=SAMPLE_MID}
C {lab_pin.sym} 1640 -380 0 0 {name=l232 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -280 0 0 {name=M56 l=0.13u w=48u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -310 0 0 {name=l233 lab=SAMPLE_N}
C {lab_pin.sym} 1640 -250 0 0 {name=l234 lab=VSS}
C {lab_pin.sym} 1600 -280 0 0 {name=l235 lab=SAMPLE_MID}
C {lab_pin.sym} 1640 -280 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -380 0 0 {name=M57 l=0.13u w=128u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -410 0 0 {name=l237 lab=VDDD}
C {lab_pin.sym} 1800 -350 0 0 {name=l238 lab=SAMPLE}
C {lab_pin.sym} 1760 -380 0 0 {name=l239 lab=SAMPLE_N}
C {lab_pin.sym} 1800 -380 0 0 {name=l240 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -280 0 0 {name=M58 l=0.13u w=64u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -310 0 0 {name=l241 lab=SAMPLE}
C {lab_pin.sym} 1800 -250 0 0 {name=l242 lab=VSS}
C {lab_pin.sym} 1760 -280 0 0 {name=l243 lab=SAMPLE_N}
C {lab_pin.sym} 1800 -280 0 0 {name=l244 lab=VSS}
T {phi2 buffer, 36u and 72u pmos, for 480u of Cf switch gates on each rail and the six nands} 1280 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -120 0 0 {name=M59 l=0.13u w=36u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -150 0 0 {name=l245 lab=VDDD}
C {lab_pin.sym} 1320 -90 0 0 {name=l246 lab=PHI2_N}
C {lab_pin.sym} 1280 -120 0 0 {name=l247 lab=PHI2}
C {lab_pin.sym} 1320 -120 0 0 {name=l248 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -20 0 0 {name=M60 l=0.13u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -50 0 0 {name=l249 lab=PHI2_N}
C {lab_pin.sym} 1320 10 0 0 {name=l250 lab=VSS}
C {lab_pin.sym} 1280 -20 0 0 {name=l251 lab=PHI2}
C {lab_pin.sym} 1320 -20 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -120 0 0 {name=M61 l=0.13u w=72u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -150 0 0 {name=l253 lab=VDDD}
C {lab_pin.sym} 1480 -90 0 0 {name=l254 lab=PHI2_BUF}
C {lab_pin.sym} 1440 -120 0 0 {name=l255 lab=PHI2_N}
C {lab_pin.sym} 1480 -120 0 0 {name=l256 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -20 0 0 {name=M62 l=0.13u w=36u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -50 0 0 {name=l257 lab=PHI2_BUF}
C {lab_pin.sym} 1480 10 0 0 {name=l258 lab=VSS}
C {lab_pin.sym} 1440 -20 0 0 {name=l259 lab=PHI2_N}
C {lab_pin.sym} 1480 -20 0 0 {name=l260 lab=VSS}
T {phi2 and select, 4u nand and 8u inverter (16u and 32u for the zero selects, which drive the 160u TGs): the nand drives the pmos gates, its inverter the nmos gates} 1280 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 120 0 0 {name=M63 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 90 0 0 {name=l261 lab=VDDD}
C {lab_pin.sym} 1320 150 0 0 {name=l262 lab=A_PLUS_N}
C {lab_pin.sym} 1280 120 0 0 {name=l263 lab=SAP}
C {lab_pin.sym} 1320 120 0 0 {name=l264 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 120 0 0 {name=M64 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 90 0 0 {name=l265 lab=VDDD}
C {lab_pin.sym} 1440 150 0 0 {name=l266 lab=A_PLUS_N}
C {lab_pin.sym} 1400 120 0 0 {name=l267 lab=PHI2_BUF}
C {lab_pin.sym} 1440 120 0 0 {name=l268 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=M65 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=l269 lab=A_PLUS_N}
C {lab_pin.sym} 1320 250 0 0 {name=l270 lab=A_PLUS_STACK}
C {lab_pin.sym} 1280 220 0 0 {name=l271 lab=SAP}
C {lab_pin.sym} 1320 220 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 320 0 0 {name=M66 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 290 0 0 {name=l273 lab=A_PLUS_STACK}
C {lab_pin.sym} 1320 350 0 0 {name=l274 lab=VSS}
C {lab_pin.sym} 1280 320 0 0 {name=l275 lab=PHI2_BUF}
C {lab_pin.sym} 1320 320 0 0 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 120 0 0 {name=M67 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 90 0 0 {name=l277 lab=VDDD}
C {lab_pin.sym} 1580 150 0 0 {name=l278 lab=A_PLUS}
C {lab_pin.sym} 1540 120 0 0 {name=l279 lab=A_PLUS_N}
C {lab_pin.sym} 1580 120 0 0 {name=l280 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 220 0 0 {name=M68 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 0 {name=l281 lab=A_PLUS}
C {lab_pin.sym} 1580 250 0 0 {name=l282 lab=VSS}
C {lab_pin.sym} 1540 220 0 0 {name=l283 lab=A_PLUS_N}
C {lab_pin.sym} 1580 220 0 0 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 120 0 0 {name=M69 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 90 0 0 {name=l285 lab=VDDD}
C {lab_pin.sym} 1720 150 0 0 {name=l286 lab=A_ZERO_N}
C {lab_pin.sym} 1680 120 0 0 {name=l287 lab=SAZ}
C {lab_pin.sym} 1720 120 0 0 {name=l288 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 120 0 0 {name=M70 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 90 0 0 {name=l289 lab=VDDD}
C {lab_pin.sym} 1840 150 0 0 {name=l290 lab=A_ZERO_N}
C {lab_pin.sym} 1800 120 0 0 {name=l291 lab=PHI2_BUF}
C {lab_pin.sym} 1840 120 0 0 {name=l292 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 220 0 0 {name=M71 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 190 0 0 {name=l293 lab=A_ZERO_N}
C {lab_pin.sym} 1720 250 0 0 {name=l294 lab=A_ZERO_STACK}
C {lab_pin.sym} 1680 220 0 0 {name=l295 lab=SAZ}
C {lab_pin.sym} 1720 220 0 0 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 320 0 0 {name=M72 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 290 0 0 {name=l297 lab=A_ZERO_STACK}
C {lab_pin.sym} 1720 350 0 0 {name=l298 lab=VSS}
C {lab_pin.sym} 1680 320 0 0 {name=l299 lab=PHI2_BUF}
C {lab_pin.sym} 1720 320 0 0 {name=l300 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 120 0 0 {name=M73 l=0.13u w=32u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 90 0 0 {name=l301 lab=VDDD}
C {lab_pin.sym} 1980 150 0 0 {name=l302 lab=A_ZERO}
C {lab_pin.sym} 1940 120 0 0 {name=l303 lab=A_ZERO_N}
C {lab_pin.sym} 1980 120 0 0 {name=l304 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 220 0 0 {name=M74 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 190 0 0 {name=l305 lab=A_ZERO}
C {lab_pin.sym} 1980 250 0 0 {name=l306 lab=VSS}
C {lab_pin.sym} 1940 220 0 0 {name=l307 lab=A_ZERO_N}
C {lab_pin.sym} 1980 220 0 0 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 120 0 0 {name=M75 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 90 0 0 {name=l309 lab=VDDD}
C {lab_pin.sym} 2120 150 0 0 {name=l310 lab=A_MINUS_N}
C {lab_pin.sym} 2080 120 0 0 {name=l311 lab=SAN}
C {lab_pin.sym} 2120 120 0 0 {name=l312 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 120 0 0 {name=M76 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 90 0 0 {name=l313 lab=VDDD}
C {lab_pin.sym} 2240 150 0 0 {name=l314 lab=A_MINUS_N}
C {lab_pin.sym} 2200 120 0 0 {name=l315 lab=PHI2_BUF}
C {lab_pin.sym} 2240 120 0 0 {name=l316 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 220 0 0 {name=M77 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 190 0 0 {name=l317 lab=A_MINUS_N}
C {lab_pin.sym} 2120 250 0 0 {name=l318 lab=A_MINUS_STACK}
C {lab_pin.sym} 2080 220 0 0 {name=l319 lab=SAN}
C {lab_pin.sym} 2120 220 0 0 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 320 0 0 {name=M78 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 290 0 0 {name=l321 lab=A_MINUS_STACK}
C {lab_pin.sym} 2120 350 0 0 {name=l322 lab=VSS}
C {lab_pin.sym} 2080 320 0 0 {name=l323 lab=PHI2_BUF}
C {lab_pin.sym} 2120 320 0 0 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 120 0 0 {name=M79 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 90 0 0 {name=l325 lab=VDDD}
C {lab_pin.sym} 2380 150 0 0 {name=l326 lab=A_MINUS}
C {lab_pin.sym} 2340 120 0 0 {name=l327 lab=A_MINUS_N}
C {lab_pin.sym} 2380 120 0 0 {name=l328 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 220 0 0 {name=M80 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 190 0 0 {name=l329 lab=A_MINUS}
C {lab_pin.sym} 2380 250 0 0 {name=l330 lab=VSS}
C {lab_pin.sym} 2340 220 0 0 {name=l331 lab=A_MINUS_N}
C {lab_pin.sym} 2380 220 0 0 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 540 0 0 {name=M81 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 510 0 0 {name=l333 lab=VDDD}
C {lab_pin.sym} 1320 570 0 0 {name=l334 lab=B_PLUS_N}
C {lab_pin.sym} 1280 540 0 0 {name=l335 lab=SBP}
C {lab_pin.sym} 1320 540 0 0 {name=l336 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 540 0 0 {name=M82 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 510 0 0 {name=l337 lab=VDDD}
C {lab_pin.sym} 1440 570 0 0 {name=l338 lab=B_PLUS_N}
C {lab_pin.sym} 1400 540 0 0 {name=l339 lab=PHI2_BUF}
C {lab_pin.sym} 1440 540 0 0 {name=l340 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 640 0 0 {name=M83 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 610 0 0 {name=l341 lab=B_PLUS_N}
C {lab_pin.sym} 1320 670 0 0 {name=l342 lab=B_PLUS_STACK}
C {lab_pin.sym} 1280 640 0 0 {name=l343 lab=SBP}
C {lab_pin.sym} 1320 640 0 0 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 740 0 0 {name=M84 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 710 0 0 {name=l345 lab=B_PLUS_STACK}
C {lab_pin.sym} 1320 770 0 0 {name=l346 lab=VSS}
C {lab_pin.sym} 1280 740 0 0 {name=l347 lab=PHI2_BUF}
C {lab_pin.sym} 1320 740 0 0 {name=l348 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 540 0 0 {name=M85 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 510 0 0 {name=l349 lab=VDDD}
C {lab_pin.sym} 1580 570 0 0 {name=l350 lab=B_PLUS}
C {lab_pin.sym} 1540 540 0 0 {name=l351 lab=B_PLUS_N}
C {lab_pin.sym} 1580 540 0 0 {name=l352 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 640 0 0 {name=M86 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 610 0 0 {name=l353 lab=B_PLUS}
C {lab_pin.sym} 1580 670 0 0 {name=l354 lab=VSS}
C {lab_pin.sym} 1540 640 0 0 {name=l355 lab=B_PLUS_N}
C {lab_pin.sym} 1580 640 0 0 {name=l356 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 540 0 0 {name=M87 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 510 0 0 {name=l357 lab=VDDD}
C {lab_pin.sym} 1720 570 0 0 {name=l358 lab=B_ZERO_N}
C {lab_pin.sym} 1680 540 0 0 {name=l359 lab=SBZ}
C {lab_pin.sym} 1720 540 0 0 {name=l360 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 540 0 0 {name=M88 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 510 0 0 {name=l361 lab=VDDD}
C {lab_pin.sym} 1840 570 0 0 {name=l362 lab=B_ZERO_N}
C {lab_pin.sym} 1800 540 0 0 {name=l363 lab=PHI2_BUF}
C {lab_pin.sym} 1840 540 0 0 {name=l364 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 640 0 0 {name=M89 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 610 0 0 {name=l365 lab=B_ZERO_N}
C {lab_pin.sym} 1720 670 0 0 {name=l366 lab=B_ZERO_STACK}
C {lab_pin.sym} 1680 640 0 0 {name=l367 lab=SBZ}
C {lab_pin.sym} 1720 640 0 0 {name=l368 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 740 0 0 {name=M90 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 710 0 0 {name=l369 lab=B_ZERO_STACK}
C {lab_pin.sym} 1720 770 0 0 {name=l370 lab=VSS}
C {lab_pin.sym} 1680 740 0 0 {name=l371 lab=PHI2_BUF}
C {lab_pin.sym} 1720 740 0 0 {name=l372 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 540 0 0 {name=M91 l=0.13u w=32u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 510 0 0 {name=l373 lab=VDDD}
C {lab_pin.sym} 1980 570 0 0 {name=l374 lab=B_ZERO}
C {lab_pin.sym} 1940 540 0 0 {name=l375 lab=B_ZERO_N}
C {lab_pin.sym} 1980 540 0 0 {name=l376 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 640 0 0 {name=M92 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 610 0 0 {name=l377 lab=B_ZERO}
C {lab_pin.sym} 1980 670 0 0 {name=l378 lab=VSS}
C {lab_pin.sym} 1940 640 0 0 {name=l379 lab=B_ZERO_N}
C {lab_pin.sym} 1980 640 0 0 {name=l380 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 540 0 0 {name=M93 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 510 0 0 {name=l381 lab=VDDD}
C {lab_pin.sym} 2120 570 0 0 {name=l382 lab=B_MINUS_N}
C {lab_pin.sym} 2080 540 0 0 {name=l383 lab=SBN}
C {lab_pin.sym} 2120 540 0 0 {name=l384 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 540 0 0 {name=M94 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 510 0 0 {name=l385 lab=VDDD}
C {lab_pin.sym} 2240 570 0 0 {name=l386 lab=B_MINUS_N}
C {lab_pin.sym} 2200 540 0 0 {name=l387 lab=PHI2_BUF}
C {lab_pin.sym} 2240 540 0 0 {name=l388 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=M95 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 610 0 0 {name=l389 lab=B_MINUS_N}
C {lab_pin.sym} 2120 670 0 0 {name=l390 lab=B_MINUS_STACK}
C {lab_pin.sym} 2080 640 0 0 {name=l391 lab=SBN}
C {lab_pin.sym} 2120 640 0 0 {name=l392 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 740 0 0 {name=M96 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 710 0 0 {name=l393 lab=B_MINUS_STACK}
C {lab_pin.sym} 2120 770 0 0 {name=l394 lab=VSS}
C {lab_pin.sym} 2080 740 0 0 {name=l395 lab=PHI2_BUF}
C {lab_pin.sym} 2120 740 0 0 {name=l396 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 540 0 0 {name=M97 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 510 0 0 {name=l397 lab=VDDD}
C {lab_pin.sym} 2380 570 0 0 {name=l398 lab=B_MINUS}
C {lab_pin.sym} 2340 540 0 0 {name=l399 lab=B_MINUS_N}
C {lab_pin.sym} 2380 540 0 0 {name=l400 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 640 0 0 {name=M98 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 610 0 0 {name=l401 lab=B_MINUS}
C {lab_pin.sym} 2380 670 0 0 {name=l402 lab=VSS}
C {lab_pin.sym} 2340 640 0 0 {name=l403 lab=B_MINUS_N}
C {lab_pin.sym} 2380 640 0 0 {name=l404 lab=VSS}
T {wire-load estimates} 2680 -960 0 0 0.2 0.2 {}
C {capa.sym} 2700 -900 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 2700 -930 0 0 {name=l405 lab=SUMP}
C {lab_pin.sym} 2700 -870 0 0 {name=l406 lab=VSS}
C {capa.sym} 2800 -900 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 2800 -930 0 0 {name=l407 lab=SUMN}
C {lab_pin.sym} 2800 -870 0 0 {name=l408 lab=VSS}
C {capa.sym} 2900 -900 0 0 {name=CW3 m=1 value=3f}
C {lab_pin.sym} 2900 -930 0 0 {name=l409 lab=FEEDBACK_P}
C {lab_pin.sym} 2900 -870 0 0 {name=l410 lab=VSS}
C {capa.sym} 3000 -900 0 0 {name=CW4 m=1 value=3f}
C {lab_pin.sym} 3000 -930 0 0 {name=l411 lab=FEEDBACK_N}
C {lab_pin.sym} 3000 -870 0 0 {name=l412 lab=VSS}
C {capa.sym} 3100 -900 0 0 {name=CW5 m=1 value=5f}
C {lab_pin.sym} 3100 -930 0 0 {name=l413 lab=PLATE_A_P}
C {lab_pin.sym} 3100 -870 0 0 {name=l414 lab=VSS}
C {capa.sym} 3200 -900 0 0 {name=CW6 m=1 value=5f}
C {lab_pin.sym} 3200 -930 0 0 {name=l415 lab=PLATE_B_P}
C {lab_pin.sym} 3200 -870 0 0 {name=l416 lab=VSS}
C {capa.sym} 3300 -900 0 0 {name=CW7 m=1 value=5f}
C {lab_pin.sym} 3300 -930 0 0 {name=l417 lab=PLATE_A_N}
C {lab_pin.sym} 3300 -870 0 0 {name=l418 lab=VSS}
C {capa.sym} 3400 -900 0 0 {name=CW8 m=1 value=5f}
C {lab_pin.sym} 3400 -930 0 0 {name=l419 lab=PLATE_B_N}
C {lab_pin.sym} 3400 -870 0 0 {name=l420 lab=VSS}
C {capa.sym} 2700 -780 0 0 {name=CW9 m=1 value=3f}
C {lab_pin.sym} 2700 -810 0 0 {name=l421 lab=PHI1_N}
C {lab_pin.sym} 2700 -750 0 0 {name=l422 lab=VSS}
C {capa.sym} 2800 -780 0 0 {name=CW10 m=1 value=3f}
C {lab_pin.sym} 2800 -810 0 0 {name=l423 lab=PHI1_BUF}
C {lab_pin.sym} 2800 -750 0 0 {name=l424 lab=VSS}
C {capa.sym} 2900 -780 0 0 {name=CW11 m=1 value=1f}
C {lab_pin.sym} 2900 -810 0 0 {name=l425 lab=DELAY1}
C {lab_pin.sym} 2900 -750 0 0 {name=l426 lab=VSS}
C {capa.sym} 3000 -780 0 0 {name=CW12 m=1 value=1f}
C {lab_pin.sym} 3000 -810 0 0 {name=l427 lab=DELAY2}
C {lab_pin.sym} 3000 -750 0 0 {name=l428 lab=VSS}
C {capa.sym} 3100 -780 0 0 {name=CW13 m=1 value=1f}
C {lab_pin.sym} 3100 -810 0 0 {name=l429 lab=DELAY3}
C {lab_pin.sym} 3100 -750 0 0 {name=l430 lab=VSS}
C {capa.sym} 3200 -780 0 0 {name=CW14 m=1 value=3f}
C {lab_pin.sym} 3200 -810 0 0 {name=l431 lab=PHI1D}
C {lab_pin.sym} 3200 -750 0 0 {name=l432 lab=VSS}
C {capa.sym} 3300 -780 0 0 {name=CW15 m=1 value=2f}
C {lab_pin.sym} 3300 -810 0 0 {name=l433 lab=SAMPLE_PRE}
C {lab_pin.sym} 3300 -750 0 0 {name=l434 lab=VSS}
C {capa.sym} 3400 -780 0 0 {name=CW16 m=1 value=3f}
C {lab_pin.sym} 3400 -810 0 0 {name=l435 lab=SAMPLE_MID}
C {lab_pin.sym} 3400 -750 0 0 {name=l436 lab=VSS}
C {capa.sym} 2700 -660 0 0 {name=CW17 m=1 value=10f}
C {lab_pin.sym} 2700 -690 0 0 {name=l437 lab=SAMPLE_N}
C {lab_pin.sym} 2700 -630 0 0 {name=l438 lab=VSS}
C {capa.sym} 2800 -660 0 0 {name=CW18 m=1 value=10f}
C {lab_pin.sym} 2800 -690 0 0 {name=l439 lab=SAMPLE}
C {lab_pin.sym} 2800 -630 0 0 {name=l440 lab=VSS}
C {capa.sym} 2900 -660 0 0 {name=CW19 m=1 value=5f}
C {lab_pin.sym} 2900 -690 0 0 {name=l441 lab=PHI2_N}
C {lab_pin.sym} 2900 -630 0 0 {name=l442 lab=VSS}
C {capa.sym} 3000 -660 0 0 {name=CW20 m=1 value=8f}
C {lab_pin.sym} 3000 -690 0 0 {name=l443 lab=PHI2_BUF}
C {lab_pin.sym} 3000 -630 0 0 {name=l444 lab=VSS}
C {capa.sym} 3100 -660 0 0 {name=CW21 m=1 value=3f}
C {lab_pin.sym} 3100 -690 0 0 {name=l445 lab=A_PLUS_N}
C {lab_pin.sym} 3100 -630 0 0 {name=l446 lab=VSS}
C {capa.sym} 3200 -660 0 0 {name=CW22 m=1 value=3f}
C {lab_pin.sym} 3200 -690 0 0 {name=l447 lab=A_PLUS}
C {lab_pin.sym} 3200 -630 0 0 {name=l448 lab=VSS}
C {capa.sym} 3300 -660 0 0 {name=CW23 m=1 value=3f}
C {lab_pin.sym} 3300 -690 0 0 {name=l449 lab=A_ZERO_N}
C {lab_pin.sym} 3300 -630 0 0 {name=l450 lab=VSS}
C {capa.sym} 3400 -660 0 0 {name=CW24 m=1 value=3f}
C {lab_pin.sym} 3400 -690 0 0 {name=l451 lab=A_ZERO}
C {lab_pin.sym} 3400 -630 0 0 {name=l452 lab=VSS}
C {capa.sym} 2700 -540 0 0 {name=CW25 m=1 value=3f}
C {lab_pin.sym} 2700 -570 0 0 {name=l453 lab=A_MINUS_N}
C {lab_pin.sym} 2700 -510 0 0 {name=l454 lab=VSS}
C {capa.sym} 2800 -540 0 0 {name=CW26 m=1 value=3f}
C {lab_pin.sym} 2800 -570 0 0 {name=l455 lab=A_MINUS}
C {lab_pin.sym} 2800 -510 0 0 {name=l456 lab=VSS}
C {capa.sym} 2900 -540 0 0 {name=CW27 m=1 value=3f}
C {lab_pin.sym} 2900 -570 0 0 {name=l457 lab=B_PLUS_N}
C {lab_pin.sym} 2900 -510 0 0 {name=l458 lab=VSS}
C {capa.sym} 3000 -540 0 0 {name=CW28 m=1 value=3f}
C {lab_pin.sym} 3000 -570 0 0 {name=l459 lab=B_PLUS}
C {lab_pin.sym} 3000 -510 0 0 {name=l460 lab=VSS}
C {capa.sym} 3100 -540 0 0 {name=CW29 m=1 value=3f}
C {lab_pin.sym} 3100 -570 0 0 {name=l461 lab=B_ZERO_N}
C {lab_pin.sym} 3100 -510 0 0 {name=l462 lab=VSS}
C {capa.sym} 3200 -540 0 0 {name=CW30 m=1 value=3f}
C {lab_pin.sym} 3200 -570 0 0 {name=l463 lab=B_ZERO}
C {lab_pin.sym} 3200 -510 0 0 {name=l464 lab=VSS}
C {capa.sym} 3300 -540 0 0 {name=CW31 m=1 value=3f}
C {lab_pin.sym} 3300 -570 0 0 {name=l465 lab=B_MINUS_N}
C {lab_pin.sym} 3300 -510 0 0 {name=l466 lab=VSS}
C {capa.sym} 3400 -540 0 0 {name=CW32 m=1 value=3f}
C {lab_pin.sym} 3400 -570 0 0 {name=l467 lab=B_MINUS}
C {lab_pin.sym} 3400 -510 0 0 {name=l468 lab=VSS}
