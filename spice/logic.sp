* Decode and switch-control logic, co-simulated in Icarus through d_cosim
.subckt logic VDDD VSS A3 A2 A1 A0 REL ARM EN PHI1 SAP SAZ SAN SBP SBZ SBN D2 D1 D0 FAST

* One threshold at VDDD/2, so a slow edge never passes through the unknown state.
* A 0 -> X -> 1 input would clock the fast-start counter twice.
abridge_in [A0 A1 A2 A3 REL ARM EN PHI1] [l_a0 l_a1 l_a2 l_a3 l_rel l_arm l_en l_phi1] bridge_in
.model bridge_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=300p fall_delay=300p

* d_cosim maps each vector most significant bit first
alogic [l_phi1 l_en l_arm l_rel l_a3 l_a2 l_a1 l_a0] [l_fast l_d2 l_d1 l_d0 l_sbn l_sbz l_sbp l_san l_saz l_sap] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/megra_logic.vvp"] delay=400p

abridge_out [l_sap l_saz l_san l_sbp l_sbz l_sbn l_d0 l_d1 l_d2 l_fast] [SAP SAZ SAN SBP SBZ SBN D0 D1 D2 FAST] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
.ends logic
