* ota, extracted: devices renumbered, nets of the inner nodes in lower case
.subckt ota VDDA VSS INP INN OUTP OUTN CMC VBN VBP VCASN VCASP PHI1
X15 fp INP tail VSS sg13_lv_nmos w=6e-05 l=0.25u ng=6 m=1 pre_layout=0
X62 fn INN tail VSS sg13_lv_nmos w=6e-05 l=0.25u ng=6 m=1 pre_layout=0
X6 VSS VBN tail VSS sg13_lv_nmos w=0.00022 l=1u ng=44 m=1 pre_layout=0
X7 VDDA VBP fp VDDA sg13_lv_pmos w=0.00035892 l=1u ng=72 m=1 pre_layout=0
X3 fp VCASP n1p VDDA sg13_lv_pmos w=0.00036815 l=0.25u ng=74 m=1 pre_layout=0
X2 n1n VCASP fn VDDA sg13_lv_pmos w=0.00036815 l=0.25u ng=74 m=1 pre_layout=0
X167 VDDA vbpc fp VDDA sg13_lv_pmos w=1.9995e-05 l=0.25u ng=3 m=1 pre_layout=0
X48 VSS CMC vbpc VSS sg13_lv_nmos w=5.4e-06 l=0.5u ng=1 m=1 pre_layout=0
X1 n1p VCASN sp VSS sg13_lv_nmos w=0.00014308 l=1u ng=28 m=1 pre_layout=0
X36 VSS VBN sp VSS sg13_lv_nmos w=7.777e-05 l=1u ng=14 m=1 pre_layout=0
X10 OUTP n1p VDDA VDDA sg13_lv_pmos w=0.000144 l=0.2u ng=32 m=1 pre_layout=0
X283 VSS vbn2 vbn2 VSS sg13_lv_nmos w=4e-06 l=1u ng=1 m=1 pre_layout=0
X252 n1n PHI1 n1p VSS sg13_lv_nmos w=1e-05 l=0.5u ng=2 m=1 pre_layout=0
X85 n1p zp cap_cmim l=26.6u w=26.6u
X103 OUTP zp VSS rppd l=2.5u w=2u
X108 VSS VSS VSS VSS sg13_lv_nmos w=2e-05 l=0.25u ng=2 m=1 pre_layout=0
Cw12 INN INP 8.75798e-15
Rfloat0 net_0_87_515 0 1e15
.ends

.subckt cmfb VDDA VSS OUTP OUTN VCM VCTRL CMC PHI1 PHI2 FAST EN VBN VBP
X15 da OUTP tea VSS sg13_lv_nmos w=4e-06 l=0.5u ng=1 m=1 pre_layout=0
.ends

.subckt mdac VDDD VSS VINP VINN VREFP VREFN VCM VCMI PHI1 PHI2 SUMP SUMN VOUTP VOUTN
XM2 VCMI PHI1_N SUMP VDDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1
XM5 FEEDBACK_P PHI2_BUF VOUTP VSS sg13_lv_nmos w=240u l=0.13u ng=48 m=1
XM25 PLATE_A_P A_ZERO VCM VSS sg13_lv_nmos w=160u l=0.13u ng=32 m=1
XM15 PLATE_A_P SAMPLE VINP VSS sg13_lv_nmos w=160u l=0.13u ng=32 m=1
XC5 SUMP FEEDBACK_P cap_cmim w=11.49u l=11.49u m=1
.ends
