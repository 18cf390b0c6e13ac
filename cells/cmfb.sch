v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switched-capacitor CMFB with fast start, refreshed at the end of PHI2 from an error amplifier on the resistive average of the outputs} -400 -600 0 0 0.3 0.3 {}
T {as and ad are left unset, so the PDK model estimates junction areas from w and ng} -400 -575 0 0 0.3 0.3 {}
C {iopin.sym} -360 -480 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -360 -450 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -420 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -360 -390 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -360 -360 0 0 {name=p5 lab=VCM}
C {opin.sym} -360 -330 0 0 {name=p6 lab=VCTRL}
C {opin.sym} -360 -300 0 0 {name=p7 lab=CMC}
C {ipin.sym} -360 -270 0 0 {name=p8 lab=PHI1}
C {ipin.sym} -360 -240 0 0 {name=p9 lab=PHI2}
C {ipin.sym} -360 -210 0 0 {name=p10 lab=FAST}
C {ipin.sym} -360 -180 0 0 {name=p11 lab=EN}
C {ipin.sym} -360 -150 0 0 {name=p12 lab=VBN}
C {ipin.sym} -360 -120 0 0 {name=p13 lab=VBP}
T {sense 50 fF and refresh 26 fF: small next to the 0.6 pF output load, refresh at half the sense. RSP and RSN (0.5/190 rppd, about 100 kOhm each) form CMS, the output CM at any differential swing} -60 -410 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rppd.sym} 800 -300 0 0 {name=RSP w=0.5e-6 l=190e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -330 0 0 {name=l401 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 800 -270 0 0 {name=l402 sig_type=std_logic lab=CMS}
C {sg13g2_pr/rppd.sym} 1000 -300 0 0 {name=RSN w=0.5e-6 l=190e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -330 0 0 {name=l403 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1000 -270 0 0 {name=l404 sig_type=std_logic lab=CMS}
T {refresh in PHI2 to VCM and VCTRL, so the refresh capacitors leave PHI2 holding VCM - VCTRL as it stands when the next stage samples. 1/0.5 and 2/0.5 gates, L=0.5 for the lower threshold near mid-supply at -40 C} -60 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=S1N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l9 sig_type=std_logic lab=AP}
C {lab_pin.sym} -20 120 0 0 {name=l10 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 20 150 0 0 {name=l11 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 120 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=S1P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l13 sig_type=std_logic lab=AP}
C {lab_pin.sym} 180 120 0 0 {name=l14 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 220 150 0 0 {name=l15 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 220 120 0 0 {name=l16 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=S2N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l17 sig_type=std_logic lab=BP}
C {lab_pin.sym} 380 120 0 0 {name=l18 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 420 150 0 0 {name=l19 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 420 120 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 120 0 0 {name=S2P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l21 sig_type=std_logic lab=BP}
C {lab_pin.sym} 580 120 0 0 {name=l22 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 620 150 0 0 {name=l23 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 620 120 0 0 {name=l24 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=S3N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 90 0 0 {name=l25 sig_type=std_logic lab=AN}
C {lab_pin.sym} 780 120 0 0 {name=l26 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 820 150 0 0 {name=l27 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 820 120 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 120 0 0 {name=S3P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 90 0 0 {name=l29 sig_type=std_logic lab=AN}
C {lab_pin.sym} 980 120 0 0 {name=l30 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 1020 150 0 0 {name=l31 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1020 120 0 0 {name=l32 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=S4N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 90 0 0 {name=l33 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1180 120 0 0 {name=l34 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 1220 150 0 0 {name=l35 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1220 120 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 120 0 0 {name=S4P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 90 0 0 {name=l37 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1380 120 0 0 {name=l38 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 1420 150 0 0 {name=l39 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1420 120 0 0 {name=l40 sig_type=std_logic lab=VDDA}
T {refresh capacitors across the sense capacitors in PHI1, while the outputs are reset. The CMC side (S6, S8) opens with PHI1 and the output side (S5, S7) with PHI2 0.6 ns later, so that the output side's charge stays on the floating refresh capacitor and never reaches CMC. 1/0.5 and 2/0.5 on both sides} -60 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=S5N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l41 sig_type=std_logic lab=AP}
C {lab_pin.sym} -20 540 0 0 {name=l42 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 20 570 0 0 {name=l43 sig_type=std_logic lab=SP}
C {lab_pin.sym} 20 540 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 540 0 0 {name=S5P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l45 sig_type=std_logic lab=AP}
C {lab_pin.sym} 180 540 0 0 {name=l46 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 220 570 0 0 {name=l47 sig_type=std_logic lab=SP}
C {lab_pin.sym} 220 540 0 0 {name=l48 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 540 0 0 {name=S6N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 510 0 0 {name=l49 sig_type=std_logic lab=BP}
C {lab_pin.sym} 380 540 0 0 {name=l50 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 420 570 0 0 {name=l51 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 420 540 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 540 0 0 {name=S6P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=l53 sig_type=std_logic lab=BP}
C {lab_pin.sym} 580 540 0 0 {name=l54 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 620 570 0 0 {name=l55 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 620 540 0 0 {name=l56 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 540 0 0 {name=S7N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 510 0 0 {name=l57 sig_type=std_logic lab=AN}
C {lab_pin.sym} 780 540 0 0 {name=l58 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 820 570 0 0 {name=l59 sig_type=std_logic lab=SN}
C {lab_pin.sym} 820 540 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 540 0 0 {name=S7P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 510 0 0 {name=l61 sig_type=std_logic lab=AN}
C {lab_pin.sym} 980 540 0 0 {name=l62 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 1020 570 0 0 {name=l63 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1020 540 0 0 {name=l64 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 540 0 0 {name=S8N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 510 0 0 {name=l65 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1180 540 0 0 {name=l66 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1220 570 0 0 {name=l67 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1220 540 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 540 0 0 {name=S8P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 510 0 0 {name=l69 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1380 540 0 0 {name=l70 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1420 570 0 0 {name=l71 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1420 540 0 0 {name=l72 sig_type=std_logic lab=VDDA}
T {fast start: the sense capacitors are charged to VCM - VCTRL and cut off from the outputs, 1/0.5 and 2/0.5. The error amplifier's tails are off meanwhile (S14N, MTD), so VCTRL settles at MFR's current into MCR alone. With the tails on, CMC tied to VCTRL closed a continuous CM loop through the amplifier, which swung the outputs by 0.8 V over 100 ns at both slow corners} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=S9N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l73 sig_type=std_logic lab=SP}
C {lab_pin.sym} -20 960 0 0 {name=l74 sig_type=std_logic lab=FS}
C {lab_pin.sym} 20 990 0 0 {name=l75 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 960 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 960 0 0 {name=S9P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l77 sig_type=std_logic lab=SP}
C {lab_pin.sym} 180 960 0 0 {name=l78 sig_type=std_logic lab=FSB}
C {lab_pin.sym} 220 990 0 0 {name=l79 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 220 960 0 0 {name=l80 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=S10N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l81 sig_type=std_logic lab=SN}
C {lab_pin.sym} 380 960 0 0 {name=l82 sig_type=std_logic lab=FS}
C {lab_pin.sym} 420 990 0 0 {name=l83 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 420 960 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 960 0 0 {name=S10P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l85 sig_type=std_logic lab=SN}
C {lab_pin.sym} 580 960 0 0 {name=l86 sig_type=std_logic lab=FSB}
C {lab_pin.sym} 620 990 0 0 {name=l87 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 620 960 0 0 {name=l88 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 960 0 0 {name=S11N l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l89 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 780 960 0 0 {name=l90 sig_type=std_logic lab=FS}
C {lab_pin.sym} 820 990 0 0 {name=l91 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 820 960 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 960 0 0 {name=S11P l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 930 0 0 {name=l93 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 980 960 0 0 {name=l94 sig_type=std_logic lab=FSB}
C {lab_pin.sym} 1020 990 0 0 {name=l95 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1020 960 0 0 {name=l96 sig_type=std_logic lab=VDDA}
T {output switches 3/0.5 and 6/0.5, in the CM loop, open during the fast start} -60 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1380 0 0 {name=S12N l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 0 {name=l97 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 1380 0 0 {name=l98 sig_type=std_logic lab=FSB}
C {lab_pin.sym} 20 1410 0 0 {name=l99 sig_type=std_logic lab=SP}
C {lab_pin.sym} 20 1380 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1380 0 0 {name=S12P l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1350 0 0 {name=l101 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 180 1380 0 0 {name=l102 sig_type=std_logic lab=FS}
C {lab_pin.sym} 220 1410 0 0 {name=l103 sig_type=std_logic lab=SP}
C {lab_pin.sym} 220 1380 0 0 {name=l104 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1380 0 0 {name=S13N l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1350 0 0 {name=l105 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 1380 0 0 {name=l106 sig_type=std_logic lab=FSB}
C {lab_pin.sym} 420 1410 0 0 {name=l107 sig_type=std_logic lab=SN}
C {lab_pin.sym} 420 1380 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1380 0 0 {name=S13P l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1350 0 0 {name=l109 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 580 1380 0 0 {name=l110 sig_type=std_logic lab=FS}
C {lab_pin.sym} 620 1410 0 0 {name=l111 sig_type=std_logic lab=SN}
C {lab_pin.sym} 620 1380 0 0 {name=l112 sig_type=std_logic lab=VDDA}
T {CM error amplifier, two pairs of 4 uA tails from VBT (0.8/1 each), CMS against VCM, 4/0.5 each for weak inversion and 0.15 V of tail headroom at 1.08 V and -40 C. A pair on each output, OUTP or OUTN against VCM, loses its gain beyond about 60 mV of swing per side and so could not see the CM at the end of PHI2} -60 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=META l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l113 sig_type=std_logic lab=TEA}
C {lab_pin.sym} -20 1800 0 0 {name=l114 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 20 1830 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1800 0 0 {name=METB l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 0 {name=l301 sig_type=std_logic lab=TEB}
C {lab_pin.sym} 1380 1800 0 0 {name=l302 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 1420 1830 0 0 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1800 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MEA1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l117 sig_type=std_logic lab=DA}
C {lab_pin.sym} 180 1800 0 0 {name=l118 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 220 1830 0 0 {name=l119 sig_type=std_logic lab=TEA}
C {lab_pin.sym} 220 1800 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MEA2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l121 sig_type=std_logic lab=DA}
C {lab_pin.sym} 380 1800 0 0 {name=l122 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 420 1830 0 0 {name=l123 sig_type=std_logic lab=TEB}
C {lab_pin.sym} 420 1800 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MEB1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l125 sig_type=std_logic lab=DB}
C {lab_pin.sym} 580 1800 0 0 {name=l126 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 620 1830 0 0 {name=l127 sig_type=std_logic lab=TEA}
C {lab_pin.sym} 620 1800 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MEB2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l129 sig_type=std_logic lab=DB}
C {lab_pin.sym} 780 1800 0 0 {name=l130 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 820 1830 0 0 {name=l131 sig_type=std_logic lab=TEB}
C {lab_pin.sym} 820 1800 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=MLA l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 0 {name=l133 sig_type=std_logic lab=DA}
C {lab_pin.sym} 980 1800 0 0 {name=l134 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1020 1830 0 0 {name=l135 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 1800 0 0 {name=l136 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MLB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l137 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1180 1800 0 0 {name=l138 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1220 1830 0 0 {name=l139 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 1800 0 0 {name=l140 sig_type=std_logic lab=VDDA}
T {VCTRL: about 7 uA into a 0.6/1 diode stands for MCM in the OTA, plus 1.5 times the amplifier's side A less side B, so VCTRL rises about 2 mV for every mV of output CM error. With refresh at a third of the charge, that corrects most of an error in one clock without ringing. MDV holds VCTRL at VSS while EN is low} -60 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2220 0 0 {name=MFR l=0.5u w=1.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2190 0 0 {name=l141 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} -20 2220 0 0 {name=l142 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 2250 0 0 {name=l143 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 2220 0 0 {name=l144 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2220 0 0 {name=MCR l=1u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2190 0 0 {name=l145 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 180 2220 0 0 {name=l146 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 220 2250 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2220 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2220 0 0 {name=MMA l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2190 0 0 {name=l149 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 380 2220 0 0 {name=l150 sig_type=std_logic lab=DA}
C {lab_pin.sym} 420 2250 0 0 {name=l151 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 2220 0 0 {name=l152 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2220 0 0 {name=MMB l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2190 0 0 {name=l153 sig_type=std_logic lab=DC}
C {lab_pin.sym} 580 2220 0 0 {name=l154 sig_type=std_logic lab=DB}
C {lab_pin.sym} 620 2250 0 0 {name=l155 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 2220 0 0 {name=l156 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2220 0 0 {name=MNC1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2190 0 0 {name=l157 sig_type=std_logic lab=DC}
C {lab_pin.sym} 780 2220 0 0 {name=l158 sig_type=std_logic lab=DC}
C {lab_pin.sym} 820 2250 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2220 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2220 0 0 {name=MNC2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2190 0 0 {name=l161 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 980 2220 0 0 {name=l162 sig_type=std_logic lab=DC}
C {lab_pin.sym} 1020 2250 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2220 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2220 0 0 {name=MDV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2190 0 0 {name=l165 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1180 2220 0 0 {name=l166 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 2250 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2220 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {fast-start drivers, and the error amplifier's tail line VBT, held at VSS during the fast start} -60 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=MF4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 0 {name=l169 sig_type=std_logic lab=FSB}
C {lab_pin.sym} -20 2640 0 0 {name=l170 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 20 2670 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2640 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2640 0 0 {name=MF4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2610 0 0 {name=l173 sig_type=std_logic lab=FSB}
C {lab_pin.sym} 180 2640 0 0 {name=l174 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 220 2670 0 0 {name=l175 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 2640 0 0 {name=l176 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2640 0 0 {name=MF5N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2610 0 0 {name=l177 sig_type=std_logic lab=FS}
C {lab_pin.sym} 380 2640 0 0 {name=l178 sig_type=std_logic lab=FSB}
C {lab_pin.sym} 420 2670 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2640 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2640 0 0 {name=MF5P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2610 0 0 {name=l181 sig_type=std_logic lab=FS}
C {lab_pin.sym} 580 2640 0 0 {name=l182 sig_type=std_logic lab=FSB}
C {lab_pin.sym} 620 2670 0 0 {name=l183 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 2640 0 0 {name=l184 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2640 0 0 {name=S14N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2610 0 0 {name=l405 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 780 2640 0 0 {name=l406 sig_type=std_logic lab=FSB}
C {lab_pin.sym} 820 2670 0 0 {name=l407 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 2640 0 0 {name=l408 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2640 0 0 {name=MTD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2610 0 0 {name=l409 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 980 2640 0 0 {name=l410 sig_type=std_logic lab=FS}
C {lab_pin.sym} 1020 2670 0 0 {name=l411 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2640 0 0 {name=l412 sig_type=std_logic lab=VSS}
T {local inverters} -60 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3060 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 0 {name=l185 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} -20 3060 0 0 {name=l186 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 20 3090 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3060 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3060 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3030 0 0 {name=l189 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 180 3060 0 0 {name=l190 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 220 3090 0 0 {name=l191 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 3060 0 0 {name=l192 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3060 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3030 0 0 {name=l193 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 380 3060 0 0 {name=l194 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 420 3090 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 3060 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3060 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3030 0 0 {name=l197 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 580 3060 0 0 {name=l198 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 620 3090 0 0 {name=l199 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 3060 0 0 {name=l200 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3060 0 0 {name=MI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3030 0 0 {name=l201 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 780 3060 0 0 {name=l202 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 3090 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3060 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3060 0 0 {name=MI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3030 0 0 {name=l205 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 980 3060 0 0 {name=l206 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1020 3090 0 0 {name=l207 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 3060 0 0 {name=l208 sig_type=std_logic lab=VDDA}
