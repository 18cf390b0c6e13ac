v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {folded-cascode OTA with PMOS second stage and Miller compensation} -400 -600 0 0 0.3 0.3 {}
T {CMC acts on the folding sources through MCM and MCD: an NMOS gate on the folding or sink side would give positive CM feedback through the inverting second stage} -400 -575 0 0 0.3 0.3 {}
T {as and ad are left unset, so the PDK model estimates junction areas from w and ng} -400 -550 0 0 0.3 0.3 {}
C {iopin.sym} -360 -480 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -360 -450 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -420 0 0 {name=p3 lab=INP}
C {ipin.sym} -360 -390 0 0 {name=p4 lab=INN}
C {opin.sym} -360 -360 0 0 {name=p5 lab=OUTP}
C {opin.sym} -360 -330 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -360 -300 0 0 {name=p7 lab=CMC}
C {ipin.sym} -360 -270 0 0 {name=p8 lab=VBN}
C {ipin.sym} -360 -240 0 0 {name=p9 lab=VBP}
C {ipin.sym} -360 -210 0 0 {name=p10 lab=VCASN}
C {ipin.sym} -360 -180 0 0 {name=p11 lab=VCASP}
C {ipin.sym} -360 -150 0 0 {name=p12 lab=PHI1}
T {input pair 60/0.25 in 6 fingers: about 160 fF per side with overlaps and Miller, offset sigma 1.4 mV (WL = 15 um2).
A smaller pair gives a better feedback factor but more offset at the residue, and the noise estimate stays within 1 %} -60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1P l=0.25u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=FP}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -270 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M1N l=0.25u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l5 sig_type=std_logic lab=FN}
C {lab_pin.sym} 180 -300 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 -270 0 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 -300 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {tail 220/1 on VBN: 1 mA, L=1 for output resistance (the input common mode feeds the CM loop through it).
The width sets the current the CMFB sources must make up, so it centres CMC on the bias VCTRL} 640 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MT l=1u w=220u ng=44 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 680 -300 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 -270 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -300 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {fixed folding sources 358.8/1 on VBP, 72 fingers of the former 299/1 density: they carry the tail's half and the wider sinks' current, and
the finger count sets where CMC sits against the CM replica: 72 leave the settled PHI2 CM error between -1 mV (fast -40 C) and 31 mV
(fast 1.08 V 85 C), and 76 centred it but slowed cm_settle at slow -40 C past 200 ns. L=1 for lower 1/f noise, which .noise integrates from 1 kHz} 1340 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M3P l=1u w=358.8u ng=72 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l13 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1380 -300 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1420 -270 0 0 {name=l15 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1420 -300 0 0 {name=l16 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M3N l=1u w=358.8u ng=72 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 -300 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1620 -270 0 0 {name=l19 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1620 -300 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {CMFB-controlled folding sources 20/0.25, about 130 uA each, mirrored 2:1 from MCD so the CM loop gets one inversion.
They carry a sixth of the folding current so the CM loop keeps its range at -40 C, where the L=1 fixed sources
drift from the L=0.5 bias diode. MCM 5.4/0.5 sinks about 75 uA} -60 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M3CP l=0.25u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l21 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 120 0 0 {name=l22 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 150 0 0 {name=l23 sig_type=std_logic lab=FP}
C {lab_pin.sym} 20 120 0 0 {name=l24 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=M3CN l=0.25u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 120 0 0 {name=l26 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 220 150 0 0 {name=l27 sig_type=std_logic lab=FN}
C {lab_pin.sym} 220 120 0 0 {name=l28 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=MCD l=0.25u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 380 120 0 0 {name=l30 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 420 150 0 0 {name=l31 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 420 120 0 0 {name=l32 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MCM l=0.5u w=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l33 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 580 120 0 0 {name=l34 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 620 150 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 120 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {PMOS cascodes 368/0.25, 250 uA: short and wide for a low Vsg, which lowers FP so that M3 stays saturated
(0.30 V across it at slow 85 C, 0.18 V at slow -40 C). In triode M3 is the largest noise source and shunts signal current} 640 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 120 0 0 {name=M4P l=0.25u w=368u ng=74 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 90 0 0 {name=l37 sig_type=std_logic lab=FP}
C {lab_pin.sym} 680 120 0 0 {name=l38 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 720 150 0 0 {name=l39 sig_type=std_logic lab=N1P}
C {lab_pin.sym} 720 120 0 0 {name=l40 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 120 0 0 {name=M4N l=0.25u w=368u ng=74 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 0 {name=l41 sig_type=std_logic lab=FN}
C {lab_pin.sym} 880 120 0 0 {name=l42 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 920 150 0 0 {name=l43 sig_type=std_logic lab=N1N}
C {lab_pin.sym} 920 120 0 0 {name=l44 sig_type=std_logic lab=VDDA}
T {NMOS cascodes 143.11/1 and sinks 77.78/1 on VBN, 1.56 times the former 50/1 sinks' 250 uA per branch, L=1 for output resistance.
The sink current limits the slew current into Cc. With 50/1 sinks (0.23 of the tail) a full-scale step drove one folding node
from 0.92 V to 0.60 V at slow -40 C, cut its cascode off, and the recovery left 2.7 mV of residue error; at 0.35 of the tail the node
stays above 0.81 V. The sinks' noise rises with their current (about 6 uV at the input, slow 85 C)} 1340 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=M5P l=1u w=143.11u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 90 0 0 {name=l45 sig_type=std_logic lab=N1P}
C {lab_pin.sym} 1380 120 0 0 {name=l46 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 1420 150 0 0 {name=l47 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1420 120 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=M5N l=1u w=143.11u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 90 0 0 {name=l49 sig_type=std_logic lab=N1N}
C {lab_pin.sym} 1580 120 0 0 {name=l50 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 1620 150 0 0 {name=l51 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1620 120 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 120 0 0 {name=M6P l=1u w=77.78u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 90 0 0 {name=l53 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1780 120 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1820 150 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 120 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 120 0 0 {name=M6N l=1u w=77.78u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 90 0 0 {name=l57 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1980 120 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2020 150 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 120 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {second stage 144/0.2, about 380 uA: gm2 near 4.6 mS puts the output pole well above the loop crossover.
Its noise goes as kT over the output load, so more gm2 alone does not lower it} -60 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=M7P l=0.2u w=144u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l61 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 540 0 0 {name=l62 sig_type=std_logic lab=N1P}
C {lab_pin.sym} 20 570 0 0 {name=l63 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 540 0 0 {name=l64 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 540 0 0 {name=M7N l=0.2u w=144u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l65 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 180 540 0 0 {name=l66 sig_type=std_logic lab=N1N}
C {lab_pin.sym} 220 570 0 0 {name=l67 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 220 540 0 0 {name=l68 sig_type=std_logic lab=VDDA}
T {output sinks 72/1 on a local VBN2, so output CM swings cannot reach the first-stage bias through Cgd.
MB1 5.2/0.5 copies about 21 uA from VBP into the MB2 4/1 diode, which M8 mirrors 18:1} 640 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 540 0 0 {name=M8P l=1u w=72u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 510 0 0 {name=l69 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 680 540 0 0 {name=l70 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} 720 570 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 540 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 540 0 0 {name=M8N l=1u w=72u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 510 0 0 {name=l73 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 880 540 0 0 {name=l74 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} 920 570 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 540 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 540 0 0 {name=MB1 l=0.5u w=5.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 510 0 0 {name=l77 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1080 540 0 0 {name=l78 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1120 570 0 0 {name=l79 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} 1120 540 0 0 {name=l80 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 540 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 510 0 0 {name=l81 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} 1280 540 0 0 {name=l82 sig_type=std_logic lab=VBN2}
C {lab_pin.sym} 1320 570 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 540 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {Miller Cc 1.06 pF, the largest that keeps the loop crossover at 150 MHz or more at beta 0.27 in both slow corners
(slow -40 C is about 4 % lower than slow 85 C). The first-stage noise goes as 1/Cc.
Rz about 360 Ohm puts the zero in the left half plane} 1340 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 540 0 0 {name=CCP model=cap_cmim w=26.6e-6 l=26.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 510 0 0 {name=l85 sig_type=std_logic lab=N1P}
C {lab_pin.sym} 1400 570 0 0 {name=l86 sig_type=std_logic lab=ZP}
C {sg13g2_pr/cap_cmim.sym} 1600 540 0 0 {name=CCN model=cap_cmim w=26.6e-6 l=26.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 510 0 0 {name=l87 sig_type=std_logic lab=N1N}
C {lab_pin.sym} 1600 570 0 0 {name=l88 sig_type=std_logic lab=ZN}
C {sg13g2_pr/rppd.sym} 1800 540 0 0 {name=RZP w=2e-6 l=2.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 510 0 0 {name=l89 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 1800 570 0 0 {name=l90 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/rppd.sym} 2000 540 0 0 {name=RZN w=2e-6 l=2.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 510 0 0 {name=l91 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 2000 570 0 0 {name=l92 sig_type=std_logic lab=OUTN}
T {PHI1 reset of the first-stage outputs, L=0.5 for the lower threshold at 1.08 V and -40 C.
MIN and MIP make PHI1B locally at minimum length, as they only drive the MRP gate} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MRN l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l93 sig_type=std_logic lab=N1P}
C {lab_pin.sym} -20 960 0 0 {name=l94 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 20 990 0 0 {name=l95 sig_type=std_logic lab=N1N}
C {lab_pin.sym} 20 960 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 960 0 0 {name=MRP l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l97 sig_type=std_logic lab=N1P}
C {lab_pin.sym} 180 960 0 0 {name=l98 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 220 990 0 0 {name=l99 sig_type=std_logic lab=N1N}
C {lab_pin.sym} 220 960 0 0 {name=l100 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l101 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 380 960 0 0 {name=l102 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 420 990 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 960 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 960 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l105 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 960 0 0 {name=l106 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 620 990 0 0 {name=l107 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 620 960 0 0 {name=l108 sig_type=std_logic lab=VDDA}
T {bias line decoupling, 0.5 pF each: without it the CM loop peaks near 1 MHz through the bias generator} 640 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 960 0 0 {name=CDN model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 930 0 0 {name=l109 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 700 990 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 960 0 0 {name=CDP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 930 0 0 {name=l111 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 900 990 0 0 {name=l112 sig_type=std_logic lab=VBP}
C {sg13g2_pr/cap_cmim.sym} 1100 960 0 0 {name=CDCP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 930 0 0 {name=l113 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1100 990 0 0 {name=l114 sig_type=std_logic lab=VCASP}
C {sg13g2_pr/cap_cmim.sym} 1300 960 0 0 {name=CDCN model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 930 0 0 {name=l115 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 1300 990 0 0 {name=l116 sig_type=std_logic lab=VSS}
