v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {../../../cells/comparator.sym} 0 0 0 0 {name=xcomparator}
C {iopin.sym} 0 -80 0 0 {name=p1 lab=comparator_VDDD}
C {iopin.sym} 0 80 0 0 {name=p2 lab=comparator_VSS}
C {ipin.sym} -100 -40 0 0 {name=p3 lab=comparator_INP}
C {ipin.sym} -100 -20 0 0 {name=p4 lab=comparator_INN}
C {ipin.sym} -100 0 0 0 {name=p5 lab=comparator_REFP}
C {ipin.sym} -100 20 0 0 {name=p6 lab=comparator_REFN}
C {ipin.sym} -100 40 0 0 {name=p7 lab=comparator_PHI1D}
C {opin.sym} 100 -40 0 0 {name=p8 lab=comparator_Q}
C {opin.sym} 100 -20 0 0 {name=p9 lab=comparator_DONE}
C {../../../cells/ladder.sym} 500 0 0 0 {name=xladder}
C {iopin.sym} 400 -30 0 0 {name=p10 lab=ladder_VREFP}
C {iopin.sym} 400 -10 0 0 {name=p11 lab=ladder_VREFN}
C {opin.sym} 600 -30 0 0 {name=p12 lab=ladder_T7}
C {opin.sym} 600 -10 0 0 {name=p13 lab=ladder_T5}
C {opin.sym} 600 10 0 0 {name=p14 lab=ladder_T3}
C {opin.sym} 600 30 0 0 {name=p15 lab=ladder_T1}
C {iopin.sym} 500 70 0 0 {name=p16 lab=ladder_VSS}
C {../../../cells/release.sym} 1000 0 0 0 {name=xrelease}
C {iopin.sym} 1000 -80 0 0 {name=p17 lab=release_VDDD}
C {iopin.sym} 1000 80 0 0 {name=p18 lab=release_VSS}
C {ipin.sym} 900 -40 0 0 {name=p19 lab=release_K3}
C {ipin.sym} 900 -20 0 0 {name=p20 lab=release_K2}
C {ipin.sym} 900 0 0 0 {name=p21 lab=release_K1}
C {ipin.sym} 900 20 0 0 {name=p22 lab=release_K0}
C {ipin.sym} 900 40 0 0 {name=p23 lab=release_BDONE}
C {opin.sym} 1100 -40 0 0 {name=p24 lab=release_OVP}
C {opin.sym} 1100 -20 0 0 {name=p25 lab=release_OVN}
C {opin.sym} 1100 0 0 0 {name=p26 lab=release_REL}
C {opin.sym} 1100 20 0 0 {name=p27 lab=release_ARM}
C {../../../cells/mdac.sym} 1500 0 0 0 {name=xmdac}
C {iopin.sym} 1500 -170 0 0 {name=p28 lab=mdac_VDDD}
C {iopin.sym} 1500 170 0 0 {name=p29 lab=mdac_VSS}
C {ipin.sym} 1400 -130 0 0 {name=p30 lab=mdac_VINP}
C {ipin.sym} 1400 -110 0 0 {name=p31 lab=mdac_VINN}
C {iopin.sym} 1400 -90 0 0 {name=p32 lab=mdac_VREFP}
C {iopin.sym} 1400 -70 0 0 {name=p33 lab=mdac_VREFN}
C {iopin.sym} 1400 -50 0 0 {name=p34 lab=mdac_VCM}
C {iopin.sym} 1400 -30 0 0 {name=p35 lab=mdac_VCMI}
C {ipin.sym} 1400 -10 0 0 {name=p36 lab=mdac_PHI1}
C {ipin.sym} 1400 10 0 0 {name=p37 lab=mdac_PHI2}
C {ipin.sym} 1400 30 0 0 {name=p38 lab=mdac_SAP}
C {ipin.sym} 1400 50 0 0 {name=p39 lab=mdac_SAZ}
C {ipin.sym} 1400 70 0 0 {name=p40 lab=mdac_SAN}
C {ipin.sym} 1400 90 0 0 {name=p41 lab=mdac_SBP}
C {ipin.sym} 1400 110 0 0 {name=p42 lab=mdac_SBZ}
C {ipin.sym} 1400 130 0 0 {name=p43 lab=mdac_SBN}
C {iopin.sym} 1600 -130 0 0 {name=p44 lab=mdac_SUMP}
C {iopin.sym} 1600 -110 0 0 {name=p45 lab=mdac_SUMN}
C {iopin.sym} 1600 -90 0 0 {name=p46 lab=mdac_VOUTP}
C {iopin.sym} 1600 -70 0 0 {name=p47 lab=mdac_VOUTN}
C {opin.sym} 1600 -50 0 0 {name=p48 lab=mdac_PHI1D}
C {../../../cells/ota.sym} 0 600 0 0 {name=xota}
C {iopin.sym} 0 490 0 0 {name=p49 lab=ota_VDDA}
C {iopin.sym} 0 710 0 0 {name=p50 lab=ota_VSS}
C {ipin.sym} -100 530 0 0 {name=p51 lab=ota_INP}
C {ipin.sym} -100 550 0 0 {name=p52 lab=ota_INN}
C {opin.sym} 100 530 0 0 {name=p53 lab=ota_OUTP}
C {opin.sym} 100 550 0 0 {name=p54 lab=ota_OUTN}
C {ipin.sym} -100 570 0 0 {name=p55 lab=ota_CMC}
C {ipin.sym} -100 590 0 0 {name=p56 lab=ota_VBN}
C {ipin.sym} -100 610 0 0 {name=p57 lab=ota_VBP}
C {ipin.sym} -100 630 0 0 {name=p58 lab=ota_VCASN}
C {ipin.sym} -100 650 0 0 {name=p59 lab=ota_VCASP}
C {ipin.sym} -100 670 0 0 {name=p60 lab=ota_PHI1}
C {../../../cells/cmfb.sym} 500 600 0 0 {name=xcmfb}
C {iopin.sym} 500 480 0 0 {name=p61 lab=cmfb_VDDA}
C {iopin.sym} 500 720 0 0 {name=p62 lab=cmfb_VSS}
C {ipin.sym} 400 520 0 0 {name=p63 lab=cmfb_OUTP}
C {ipin.sym} 400 540 0 0 {name=p64 lab=cmfb_OUTN}
C {ipin.sym} 400 560 0 0 {name=p65 lab=cmfb_VCM}
C {opin.sym} 600 520 0 0 {name=p66 lab=cmfb_VCTRL}
C {opin.sym} 600 540 0 0 {name=p67 lab=cmfb_CMC}
C {ipin.sym} 400 580 0 0 {name=p68 lab=cmfb_PHI1}
C {ipin.sym} 400 600 0 0 {name=p69 lab=cmfb_PHI2}
C {ipin.sym} 400 620 0 0 {name=p70 lab=cmfb_FAST}
C {ipin.sym} 400 640 0 0 {name=p71 lab=cmfb_EN}
C {ipin.sym} 400 660 0 0 {name=p72 lab=cmfb_VBN}
C {ipin.sym} 400 680 0 0 {name=p73 lab=cmfb_VBP}
C {../../../cells/bias.sym} 1000 600 0 0 {name=xbias}
C {iopin.sym} 1000 520 0 0 {name=p74 lab=bias_VDDA}
C {iopin.sym} 1000 680 0 0 {name=p75 lab=bias_VSS}
C {ipin.sym} 900 560 0 0 {name=p76 lab=bias_EN}
C {opin.sym} 1100 560 0 0 {name=p77 lab=bias_VBN}
C {opin.sym} 1100 580 0 0 {name=p78 lab=bias_VBP}
C {opin.sym} 1100 600 0 0 {name=p79 lab=bias_VCASN}
C {opin.sym} 1100 620 0 0 {name=p80 lab=bias_VCASP}
C {opin.sym} 1100 640 0 0 {name=p81 lab=bias_VCMI}
C {../../../cells/megra.sym} 1500 600 0 0 {name=xmegra}
C {iopin.sym} 1480 490 0 0 {name=p82 lab=megra_VDDA}
C {iopin.sym} 1520 490 0 0 {name=p83 lab=megra_VDDD}
C {iopin.sym} 1500 710 0 0 {name=p84 lab=megra_VSS}
C {ipin.sym} 1380 530 0 0 {name=p85 lab=megra_VINP}
C {ipin.sym} 1380 550 0 0 {name=p86 lab=megra_VINN}
C {opin.sym} 1620 530 0 0 {name=p87 lab=megra_VOUTP}
C {opin.sym} 1620 550 0 0 {name=p88 lab=megra_VOUTN}
C {ipin.sym} 1380 570 0 0 {name=p89 lab=megra_VREFP}
C {ipin.sym} 1380 590 0 0 {name=p90 lab=megra_VREFN}
C {ipin.sym} 1380 610 0 0 {name=p91 lab=megra_VCM}
C {ipin.sym} 1380 630 0 0 {name=p92 lab=megra_PHI1}
C {ipin.sym} 1380 650 0 0 {name=p93 lab=megra_PHI2}
C {ipin.sym} 1380 670 0 0 {name=p94 lab=megra_EN}
C {opin.sym} 1620 570 0 0 {name=p95 lab=megra_D2}
C {opin.sym} 1620 590 0 0 {name=p96 lab=megra_D1}
C {opin.sym} 1620 610 0 0 {name=p97 lab=megra_D0}
