* Decode and switch-control logic, co-simulated in Icarus through d_cosim
.subckt logic VDDD VSS A3 A2 A1 A0 REL ARM EN PHI1 SAP SAZ SAN SBP SBZ SBN D2 D1 D0 FAST

* One threshold at VDDD/2, so a slow edge never passes through the unknown state.
* A 0 -> X -> 1 input would clock the fast-start counter twice.
*
* Delays from the routed logic at the slow corner (make flow, 6_bridge_paths.rpt):
*   din[0] to the D pin of select[5], code bit to register     0.45 ns
*   rel to the clock pin of select[4], release to register     0.75 ns
*   rel to dout[4], release to the zero select of half B       1.21 ns
*   phi1 to dout[9], PHI1 to FAST                              1.72 ns
*   phi1 to the reset pins of the select register               0.81 ns (6_paths_slow.rpt)
* The code bits and REL enter with their own path to the register, and d_cosim
* carries the rest of the release path, 1.21 - 0.75 - 0.05 ns, where the last 50 ps
* are the output ramp up to mid-supply. PHI1 and EN carry the path to the
* select register's reset pins, 0.81 ns, because the clear must end before REL
* reaches that register at every corner. FAST then leaves the logic about 0.45 ns
* earlier than the routed logic gives, which is nothing against its 100 ns.
*
* ARM is bridged but drives nothing in the logic. The select register is cleared in
* PHI1, so no select pulse of the previous code exists to be dropped here.
abridge_code [A0 A1 A2 A3] [l_a0 l_a1 l_a2 l_a3] bridge_code
.model bridge_code adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=450p fall_delay=450p
abridge_release [REL ARM] [l_rel l_arm] bridge_release
.model bridge_release adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=750p fall_delay=750p
abridge_clock [EN PHI1] [l_en l_phi1] bridge_clock
.model bridge_clock adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=810p fall_delay=810p

* d_cosim maps each vector most significant bit first. Its delay stays below the
* shortest output pulse, about 11 ns of select.
alogic [l_phi1 l_en l_arm l_rel l_a3 l_a2 l_a1 l_a0] [l_fast l_d2 l_d1 l_d0 l_sbn l_sbz l_sbp l_san l_saz l_sap] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/megra_logic.vvp"] delay=410p

abridge_out [l_sap l_saz l_san l_sbp l_sbz l_sbn l_d0 l_d1 l_d2 l_fast] [SAP SAZ SAN SBP SBZ SBN D0 D1 D2 FAST] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
.ends logic
