MEGRA amplifier loop gain in the amplify phase

.include ../spice/amp.sp

* supplies through 1 Ohm, clocks held in the amplify phase
vsupply_a supply_a 0 {vdd}
rsupply_a supply_a vdda 1
ven en 0 {vddd}
vphi1 phi1 0 0
vphi2 phi2 0 {vddd}
vfast fast 0 0
vcm_source cm_source 0 0.6
rcm cm_source vcm 5

* Differential loop: the amp with Cf = 200 fF per side and the 400 fF next-stage
* load. The test voltage sits between each OTA output and its Cf, where the output
* impedance is far below that of the feedback network. The bench's Cs is an ideal
* capacitor, so that the control block can set it for a feedback factor of 1/3
* from the capacitances it measures. A zero-volt source in series with each Cf
* gives the current that Cf drives into its summing node.
xamp vdda 0 en sumn sump outp outn vcm vcmi phi1 phi2 fast amp
vdm_p fbp outp dc 0 ac 0
vdm_n fbn outn dc 0 ac 0
vcf_p fbp cfp dc 0
vcf_n fbn cfn dc 0
xcf_p cfp sump cap_cmim w=11.5u l=11.5u
xcf_n cfn sumn cap_cmim w=11.5u l=11.5u
cs_p sump vcm 400f
cs_n sumn vcm 400f
xload_p outp vcm cap_cmim w=16.3u l=16.3u
xload_n outn vcm cap_cmim w=16.3u l=16.3u

* copy of the circuit's own Cs of 400 fF per side, driven alone from an ideal
* source, for the loop at the real feedback factor
xcs_copy cs_copy 0 cap_cmim w=16.3u l=16.3u
vcs_copy cs_copy 0 dc 0 ac 1

* Common-mode loop: the same three cells wired as in amp, broken at the OTA
* outputs. The break sits ahead of the CMFB sense and of Cf, because the input
* pair closes a second, positive CM path through Cf that must be inside the loop.
xota vdda 0 sumn_cm sump_cm outp_cm outn_cm cmc_cm vbn_cm vbp_cm vcasn_cm vcasp_cm phi1 ota
xcmfb vdda 0 senp senn vcm vctrl_cm cmc_cm phi1 phi2 fast en vbn_cm vbp_cm cmfb
xbias vdda 0 en vbn_cm vbp_cm vcasn_cm vcasp_cm vcmi_cm bias
vcm_p senp outp_cm dc 0 ac 0
vcm_n senn outn_cm dc 0 ac 0
xcf_pc senp sump_cm cap_cmim w=11.5u l=11.5u
xcf_nc senn sumn_cm cap_cmim w=11.5u l=11.5u
xcs_pc sump_cm vcm cap_cmim w=16.3u l=16.3u
xcs_nc sumn_cm vcm cap_cmim w=16.3u l=16.3u
xload_pc senp vcm cap_cmim w=16.3u l=16.3u
xload_nc senn vcm cap_cmim w=16.3u l=16.3u

* DC paths for nodes that only capacitors and gates touch, noiseless. Gate
* leakage of the input pair and of the CMFB switches reaches 1 nA at 27 C, so
* the resistors are only 10 MOhm and 1 MOhm. The refresh capacitors hold each
* sense capacitor at VCM - VCTRL, so CMC gets its DC level from each output
* shifted by that much, and its resistors carry the same CM signal as the
* sense capacitors.
rdc_sump sump vcmi 1e7 noisy=0
rdc_sumn sumn vcmi 1e7 noisy=0
rdc_sump_cm sump_cm vcmi_cm 1e7 noisy=0
rdc_sumn_cm sumn_cm vcmi_cm 1e7 noisy=0
eshift_p shift_p fbp xamp.vctrl vcm 1
eshift_n shift_n fbn xamp.vctrl vcm 1
rdc_cmc_p shift_p xamp.cmc 1e6 noisy=0
rdc_cmc_n shift_n xamp.cmc 1e6 noisy=0
eshift_pc shift_pc senp vctrl_cm vcm 1
eshift_nc shift_nc senn vctrl_cm vcm 1
rdc_cmc_pc shift_pc cmc_cm 1e6 noisy=0
rdc_cmc_nc shift_nc cmc_cm 1e6 noisy=0

* The copy's operating point needs a starting guess at 1.08 V and -40 C. The
* nodeset only seeds the solver; the solution is the circuit's own.
.nodeset v(vbn_cm)=0.43 v(vbp_cm)=0.49 v(vctrl_cm)=0.5 v(cmc_cm)=0.49 v(vcmi_cm)=0.78 v(vcasn_cm)=0.6 v(vcasp_cm)=0.4
* The amp gets the same guess. Every ac analysis solves the operating point
* again, and without a guess there the first ac's op failed at fast_1p32V_m40C
* with the Miller capacitors halved, after the explicit op had converged. With it every op of the deck, at each corner and with that fault
* too, converged by source stepping, without the transient fallback.
.nodeset v(xamp.vbn)=0.43 v(xamp.vbp)=0.49 v(xamp.vctrl)=0.5 v(xamp.cmc)=0.49 v(vcmi)=0.78 v(xamp.vcasn)=0.6 v(xamp.vcasp)=0.4

* At slow_1p08V_m40C the operating point of the amp in its loop fails to converge
* from any starting guess short of a settled transient. A 1 GOhm shunt from every
* node to ground lets it converge, also with a planted fault. At the other
* corners it lowers the CM phase margin by up to 2.4 degrees (slow_1p08V_85C),
* and moves the other loop figures by under 0.1 dB and 0.1 degree and the noise
* by under 0.2 uV.
.options rshunt=1e9
.control
set num_threads=1
save outp outn fbp fbn sump sumn vcm outp_cm outn_cm senp senn
save xamp.cmc xamp.vctrl i(vcf_p) i(vcf_n) i(vcs_copy)
op
let out_cm_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
let out_cm_mv_cm = ((v(outp_cm) + v(outn_cm)) / 2 - v(vcm)) * 1e3
echo "out_cm_mv = $&out_cm_mv"
echo "operating point: output CM of the CM-loop copy $&out_cm_mv_cm mV from VCM"
echo "cmc_v = $&v(xamp.cmc)"
echo "vctrl_v = $&v(xamp.vctrl)"

if abs(out_cm_mv) > 30
  echo "operating point off by more than 30 mV, no loop figures"
else

  * circuit's Cs, from its copy
  ac lin 1 1meg 1meg
  let cs_real = -imag(i(vcs_copy)) / (2 * pi * real(frequency))
  set cs_bench = "$&cs_real"

  * Differential loop, first at the circuit's own Cs and then at the Cs that
  * gives 1/3. Each pass measures Cf and the summing-node capacitance Cp at
  * 1 MHz from the antiphase drive: the current through Cf over the voltage
  * across it, and the same current over the summing-node voltage, which is
  * Cs + Cp. Cp includes the Miller part that the first stage's swing adds.
  * Every analysis opens a new plot, so values that outlive a pass are kept
  * in variables.
  alter vdm_p acmag=0.5
  alter vdm_n acmag=0.5
  alter vdm_n acphase=180
  set wr_singlescale
  set wr_vecnames
  set pass = 0
  set beta_error = 1
  repeat 4
    alter cs_p c = $cs_bench
    alter cs_n c = $cs_bench
    ac dec 40 1k 10g
    let omega = 2 * pi * real(frequency)
    let drive = i(vcf_p) - i(vcf_n)
    let sum_diff = v(sump) - v(sumn)
    let fb_diff = v(fbp) - v(fbn)
    let cf_wave = imag(drive / (fb_diff - sum_diff)) / omega
    let node_wave = imag(drive / sum_diff) / omega
    let divider = mag(sum_diff / fb_diff)
    meas ac pass_cf find cf_wave at=1meg
    meas ac pass_node find node_wave at=1meg
    meas ac pass_beta find divider at=1meg
    let cp = pass_node - $cs_bench
    let loop = -(v(outp) - v(outn)) / fb_diff
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    meas ac pass_crossing when loop_db=0
    meas ac pass_crossing_deg find loop_deg when loop_db=0
    let margin = pass_crossing_deg + 180
    if margin > 180
      let margin = margin - 360
    end
    let crossing_mhz = pass_crossing / 1e6

    * the first pass is the circuit's own feedback factor
    if $pass = 0
      let real_cs_ff = $cs_bench * 1e15
      echo "real_cs_ff = $&real_cs_ff"
      echo "real_beta = $&pass_beta"
      echo "real_ugf_mhz = $&crossing_mhz"
      echo "real_phase_margin_deg = $&margin"
    else
      let error = abs(3 * pass_beta - 1)
      set beta_error = "$&error"
      if error < 0.005
        break
      end
      if $pass = 3
        break
      end
    end
    let next_cs = 2 * pass_cf - cp
    if next_cs < 1e-15
      echo "beta: no Cs gives 1/3 with Cf $&pass_cf and Cp $&cp"
      set beta_error = 1
      break
    end
    set cs_bench = "$&next_cs"
    let next_pass = $pass + 1
    set pass = "$&next_pass"
  end

  let cs_used_ff = $cs_bench * 1e15
  let cf_ff = pass_cf * 1e15
  let cp_ff = cp * 1e15
  let beta_error_pct = $beta_error * 100
  echo "cs_used_ff = $&cs_used_ff"
  echo "cf_ff = $&cf_ff"
  echo "cp_ff = $&cp_ff"
  echo "loop_beta = $&pass_beta"
  echo "beta_error_pct = $&beta_error_pct"
  if $beta_error > 0.02
    echo "feedback factor $&pass_beta is more than 2 % from 1/3, no loop figures"
  else
    wrdata loop_gain.txt loop_db loop_deg
    let ota_db = db(v(outp) - v(outn)) - db(sum_diff)
    meas ac dc_gain find ota_db at=1k
    if pass_crossing > 0
      echo "dc_gain_db = $&dc_gain"
      echo "phase_margin_deg = $&margin"
      echo "ugf_mhz = $&crossing_mhz"
    else
      echo "differential loop: no crossing found"
    end
  end

  * common-mode loop
  alter vdm_p acmag=0
  alter vdm_n acmag=0
  alter vcm_p acmag=1
  alter vcm_n acmag=1
  ac dec 40 1k 10g
  let cm_loop = -(v(outp_cm) + v(outn_cm)) / (v(senp) + v(senn))
  let cm_loop_db = db(cm_loop)
  let cm_loop_deg = 180 / pi * cph(cm_loop)
  meas ac cm_crossing when cm_loop_db=0
  meas ac cm_crossing_deg find cm_loop_deg when cm_loop_db=0
  if cm_crossing > 0
    let cm_pm = cm_crossing_deg + 180
    if cm_pm > 180
      let cm_pm = cm_pm - 360
    end
    let cm_ugf_mhz = cm_crossing / 1e6
    echo "cm_phase_margin_deg = $&cm_pm"
    echo "cm_ugf_mhz = $&cm_ugf_mhz"
  else
    echo "common-mode loop: no crossing found"
  end
end
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
