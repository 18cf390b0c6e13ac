MEGRA model block: decision path from PHI1D to the DAC selects

.include ../../spice/subadc.sp
.include ../../spice/logic.sp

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
ven en_source 0 pwl(0 0 5n 0 5.1n {vddd})
ren en_source en 50

* clocks through 50 Ohm as in the whole-stage benches
vphi1 phi1_source 0 pulse({vddd} 0 11.9n 100p 100p 13.0n 25n)
rphi1 phi1_source phi1 50
vphi2 phi2_source 0 pulse(0 {vddd} 12.5n 100p 100p 11.8n 25n)
rphi2 phi2_source phi2 50

* The amplifier is left out: the summing nodes sit on VCMI and the outputs on
* VCM through 5 Ohm, so the MDAC makes PHI1D and loads the selects as in the
* stage.
vcmi_source cmi_source 0 0.7
rcmi cmi_source vcmi 5
vsum_source sum_source 0 0.7
rsump sum_source sump 5
rsumn sum_source sumn 5
rvoutp cm_source voutp 5
rvoutn cm_source voutn 5

xladder vrefp vrefn t7 t5 t3 t1 0 ladder
xsubadc vddd 0 vinp vinn t7 t1 t5 t3 t3 t5 t1 t7 phi1d a3 a2 a1 a0 k3 k2 k1 k0 rel arm subadc
xlogic vddd 0 a3 a2 a1 a0 rel arm en phi1 sap saz san sbp sbz sbn d2 d1 d0 fast logic
xmdac vddd 0 vinp vinn vrefp vrefn vcm vcmi phi1 phi2 sap saz san sbp sbz sbn sump sumn voutp voutn phi1d mdac

bdone done_all 0 v=min(min(v(k3), v(k2)), min(v(k1), v(k0)))
bselect select_any 0 v=max(max(max(v(sap), v(saz)), max(v(san), v(sbp))), max(v(sbz), v(sbn)))

* The input comes from the model bench, which places it on the measured trip
* points.
