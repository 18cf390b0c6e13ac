* MEGRA (1+1)-bit residue stage
.include subadc.sp
.include logic.sp
.include amp.sp

* core with the eight comparator reference inputs brought out
.subckt megra_core VDDA VDDD VSS VINP VINN VOUTP VOUTN VREFP VREFN VCM PHI1 PHI2 EN D2 D1 D0
+ R3P R3N R2P R2N R1P R1N R0P R0N
xsubadc VDDD VSS VINP VINN R3P R3N R2P R2N R1P R1N R0P R0N PHI1D A3 A2 A1 A0 K3 K2 K1 K0 REL ARM subadc
xlogic VDDD VSS A3 A2 A1 A0 REL ARM EN PHI1 SAP SAZ SAN SBP SBZ SBN D2 D1 D0 FAST logic
xmdac VDDD VSS VINP VINN VREFP VREFN VCM VCMI PHI1 PHI2 SAP SAZ SAN SBP SBZ SBN SUMP SUMN VOUTP VOUTN PHI1D mdac

* SUMP carries the P-side Cf, so it goes to the inverting input
xamp VDDA VSS EN SUMN SUMP VOUTP VOUTN VCM VCMI PHI1 PHI2 FAST amp
.ends megra_core

* stage with its reference ladder
.subckt megra VDDA VDDD VSS VINP VINN VOUTP VOUTN VREFP VREFN VCM PHI1 PHI2 EN D2 D1 D0
xladder VREFP VREFN T7 T5 T3 T1 VSS ladder
xcore VDDA VDDD VSS VINP VINN VOUTP VOUTN VREFP VREFN VCM PHI1 PHI2 EN D2 D1 D0
+ T7 T1 T5 T3 T3 T5 T1 T7 megra_core
.ends megra
