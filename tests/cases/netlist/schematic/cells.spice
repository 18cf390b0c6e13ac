** ota, from the schematic
.subckt ota VDDA VSS INP INN OUTP OUTN CMC VBN VBP VCASN VCASP PHI1
XM1P FP INP TAIL VSS sg13_lv_nmos w=60u l=0.25u ng=6 m=1
XM1N FN INN TAIL VSS sg13_lv_nmos w=60u l=0.25u ng=6 m=1
XMT TAIL VBN VSS VSS sg13_lv_nmos w=220u l=1u ng=44 m=1
XM3P FP VBP VDDA VDDA sg13_lv_pmos w=358.8u l=1u ng=72 m=1
XM4P N1P VCASP FP VDDA sg13_lv_pmos w=368u l=0.25u ng=74 m=1
XM4N N1N VCASP FN VDDA sg13_lv_pmos w=368u l=0.25u ng=74 m=1
XM3CP FP VBPC VDDA VDDA sg13_lv_pmos w=20u l=0.25u ng=3 m=1
XMCM VBPC CMC VSS VSS sg13_lv_nmos w=5.4u l=0.5u ng=1 m=1
XM5P N1P VCASN SP VSS sg13_lv_nmos w=143.11u l=1u ng=28 m=1
XM6P SP VBN VSS VSS sg13_lv_nmos w=77.78u l=1u ng=14 m=1
XM7P OUTP N1P VDDA VDDA sg13_lv_pmos w=144u l=0.2u ng=32 m=1
XMB2 VBN2 VBN2 VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XMRN N1P PHI1 N1N VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XCCP N1P ZP cap_cmim w=26.6e-6 l=26.6e-6 m=1
XRZP ZP OUTP VSS rppd w=2e-6 l=2.5e-6 m=1 b=0
.ends

.subckt cmfb VDDA VSS OUTP OUTN VCM VCTRL CMC PHI1 PHI2 FAST EN VBN VBP
XM15 DA OUTP TEA VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
.ends

.subckt mdac VDDD VSS VINP VINN VREFP VREFN VCM VCMI PHI1 PHI2 SUMP SUMN VOUTP VOUTN
XM2 VCMI PHI1_N SUMP VDDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1
XM5 FEEDBACK_P PHI2_BUF VOUTP VSS sg13_lv_nmos w=240u l=0.13u ng=48 m=1
XM25 PLATE_A_P A_ZERO VCM VSS sg13_lv_nmos w=160u l=0.13u ng=32 m=1
XM15 PLATE_A_P SAMPLE VINP VSS sg13_lv_nmos w=160u l=0.13u ng=32 m=1
XC5 SUMP FEEDBACK_P cap_cmim w=11.49u l=11.49u m=1
.ends
