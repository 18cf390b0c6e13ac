* Sources and loads shared by the whole-stage benches

.include nextload.sp

* With the extracted OTA core the operating point at slow_1p08V_m40C fails to
* converge through gmin and source stepping. A 1 GOhm shunt from every node lets
* it converge. At typical it moved no residue by more than 5 uV.
.options rshunt=1e9

* references through 5 Ohm
vrefp_source refp_source 0 0.8
rrefp refp_source vrefp 5
vrefn_source refn_source 0 0.4
rrefn refn_source vrefn 5
vcm_source cm_source 0 0.6
rcm cm_source vcm 5
vcmnext_source cmnext_source 0 0.6
rcmnext cmnext_source vcmnext 5

* clocks through 50 Ohm, 11.9 ns high at 50 % and 0.6 ns gaps. PHI1 and the
* load's switches start high, so every plate has a DC path at the operating point.
* A deck that sets phase2_extra after this file lengthens PHI2 and the period.
.param phase2_extra = 0
.param period = {25n + phase2_extra}
.csparam phase2_extra = {phase2_extra}
vphi1 phi1_source 0 pulse({vddd} 0 11.9n 100p 100p {13.0n + phase2_extra} {period})
rphi1 phi1_source phi1 50
vphi2 phi2_source 0 pulse(0 {vddd} 12.5n 100p 100p {11.8n + phase2_extra} {period})
rphi2 phi2_source phi2 50

* stage input through 100 Ohm per side, steps written by each deck with alter
vinp inp_source 0 pwl(0 0.6 1n 0.6)
rinp inp_source vinp 100
vinn inn_source 0 pwl(0 0.6 1n 0.6)
rinn inn_source vinn 100

* next stage: DAC level alternates between conversions, far plate opens at PHI2 fall
vlevp levp_source 0 pulse({vddd} 0 11.9n 100p 100p {38.0n + 2 * phase2_extra} {2 * period})
rlevp levp_source levp 50
vlevn levn_source 0 pulse(0 {vddd} {period} 100p 100p 11.8n {2 * period})
rlevn levn_source levn 50
vfar far_source 0 pulse({vddd} 0 {24.4n + phase2_extra} 100p 100p 0.7n {period})
rfar far_source far 50
vchargep voutp loadp 0
vchargen voutn loadn 0
xloadp vddd 0 loadp vrefp vrefn vcmnext phi2 levp levn far nextload
xloadn vddd 0 loadn vrefp vrefn vcmnext phi2 levn levp far nextload
