* run at tt, 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
.include cells.spice
.subckt amp VDDA VSS EN INP INN OUTP OUTN VCM VCMI PHI1 PHI2 FAST
xota VDDA VSS INP INN OUTP OUTN CMC VBN VBP VCASN VCASP PHI1 ota
xcmfb VDDA VSS OUTP OUTN VCM VCTRL CMC PHI1 PHI2 FAST EN VBN VBP cmfb
.ends amp
vsupply_a supply_a 0 {vdd}
rsupply_a supply_a vdda 1
xmdac vddd 0 vinp vinn vrefp vrefn vcm vcmi phi1 phi2 sump sumn voutp voutn mdac
xamp vdda 0 en sumn sump amp_outp amp_outn vcm vcmi phi1 phi2 fast amp
xloadp amp_outp vcm cap_cmim
+ w=16.3u l=16.3u
.control
* a control block names no devices
set num_threads=1
xbogus a b c
.endc
.end
