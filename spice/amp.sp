* amplifier: OTA with its switched-capacitor CMFB and bias generator

.subckt amp VDDA VSS EN INP INN OUTP OUTN VCM VCMI PHI1 PHI2 FAST
xota VDDA VSS INP INN OUTP OUTN CMC VBN VBP VCASN VCASP PHI1 ota
xcmfb VDDA VSS OUTP OUTN VCM VCTRL CMC PHI1 PHI2 FAST EN VBN VBP cmfb
xbias VDDA VSS EN VBN VBP VCASN VCASP VCMI bias
.ends amp
