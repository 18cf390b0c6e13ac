MEGRA model block: MDAC and amplifier with the DAC driven by the bench

.include ../../spice/amp.sp
.include ../lib/nextload.sp

* supplies through 1 Ohm, references through 5 Ohm
vsupply_a supply_a 0 {vdd}
rsupply_a supply_a vdda 1
vsupply_d supply_d 0 {vddd}
rsupply_d supply_d vddd 1
vrefp_source refp_source 0 0.8
rrefp refp_source vrefp 5
vrefn_source refn_source 0 0.4
rrefn refn_source vrefn 5
vcm_source cm_source 0 0.6
rcm cm_source vcm 5
vcmnext_source cmnext_source 0 0.6
rcmnext cmnext_source vcmnext 5
ven en_source 0 pwl(0 0 5n 0 5.1n {vddd})
ren en_source en 50

xmdac vddd 0 vinp vinn vrefp vrefn vcm vcmi phi1 phi2 sap saz san sbp sbz sbn sump sumn voutp voutn phi1d mdac
xamp vdda 0 en sumn sump voutp voutn vcm vcmi phi1 phi2 fast amp
xloadp vddd 0 voutp vrefp vrefn vcmnext phi2 levp levn far nextload
xloadn vddd 0 voutn vrefp vrefn vcmnext phi2 levn levp far nextload

* as in the whole-stage benches, for the operating point of the extracted core
.options rshunt=1e9

* Clocks, input, DAC selects and the next stage's levels come from the model
* bench, which writes them with the measurements, because the step
* conversions have a longer PHI2 and the selects follow the decision path's
* measured timing.
