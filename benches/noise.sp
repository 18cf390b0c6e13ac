MEGRA noise, amplify phase, with the summing-node capacitances of the sampling phase

.include ../spice/megra.sp

* supplies through 1 Ohm
vsupply_a supply_a 0 {vdd}
rsupply_a supply_a vdda 1
vsupply_d supply_d 0 {vddd}
rsupply_d supply_d vddd 1

* references through 5 Ohm
vrefp_source refp_source 0 0.8
rrefp refp_source vrefp 5
vrefn_source refn_source 0 0.4
rrefn refn_source vrefn 5
* VCM carries no AC signal in the capacitance and feedback-factor measurements: a
* 1 V common-mode drive there, turned into a differential one by the extracted
* core's small asymmetries, swamped the feedback-factor measurement. VCM gets its
* AC magnitude of 1 just before the noise command, which names it as its input.
vcm_source cm_source 0 dc 0.6 ac 0
rcm cm_source vcm 5

* Amplify phase held: PHI2 and both zero selects high, so every bottom plate
* sits on VCM and Cf closes the loop. The control block swaps PHI1 and PHI2
* for the sampling phase.
vphi1 phi1 0 0
vphi2 phi2 0 {vddd}
ven en 0 {vddd}
vfast fast 0 0
vsap sap 0 0
vsaz saz 0 {vddd}
vsan san 0 0
vsbp sbp 0 0
vsbz sbz 0 {vddd}
vsbn sbn 0 0
vinp vinp 0 dc 0.6 ac 0
vinn vinn 0 dc 0.6 ac 0
xmdac vddd 0 vinp vinn vrefp vrefn vcm vcmi phi1 phi2 sap saz san sbp sbz sbn sump sumn voutp voutn phi1d mdac
xamp vdda 0 en sumn sump amp_outp amp_outn vcm vcmi phi1 phi2 fast amp

* loop test sources between the OTA with its load and the MDAC, shorts except
* in the feedback-factor measurement
vloop_p voutp amp_outp dc 0 ac 0
vloop_n voutn amp_outn dc 0 ac 0

* next stage sampling, far plate on its virtual ground
xloadp amp_outp vcm cap_cmim w=16.3u l=16.3u
xloadn amp_outn vcm cap_cmim w=16.3u l=16.3u

* test currents for the capacitance and feedback-factor measurements
isum_p 0 sump dc 0 ac 0
isum_n 0 sumn dc 0 ac 0
ifb_p 0 xmdac.feedback_p dc 0 ac 0
ifb_n 0 xmdac.feedback_n dc 0 ac 0

* DC paths for nodes that only capacitors and gates touch, noiseless. The
* summing nodes float while amplifying, so their path is a 1 GH inductor, which
* resonates near 6 Hz. A 10 MOhm resistor would set the noise gain below about
* 20 kHz and multiply the OTA's 1/f noise. The refresh capacitors hold each CMFB
* sense capacitor at VCM - VCTRL, so the control node gets its DC level from
* each output shifted by that much.
lsum_p sump vcmi 1e9
lsum_n sumn vcmi 1e9
eshift_p shift_p voutp xamp.vctrl vcm 1
eshift_n shift_n voutn xamp.vctrl vcm 1
rdc_cmc_p shift_p xamp.cmc 1e6 noisy=0
rdc_cmc_n shift_n xamp.cmc 1e6 noisy=0

* The operating point of the amp in its loop fails to converge from any starting
* guess short of a settled transient, at slow_1p08V_m40C and, since the CMFB's
* error amplifier reads the output CM through CMS, at typ_1p20V_27C too. A
* 300 MOhm shunt from every node to ground lets it converge at every corner.
* The shunts' own noise raises the input noise by 0.7 to 1.7 uV against the
* 1 GOhm that the other benches use (commit 848eee0 and the CMFB after it), so
* the figure errs high.
.options rshunt=3e8

* With the extracted core the operating point needs a starting guess. The CMFB's
* error amplifier ties VCTRL to the output CM through CMS, and from the guess of
* ota_ac (VCTRL and CMC at 0.5 V) the solver failed at typ_1p20V_27C and
* slow_1p08V_m40C. The nodeset only seeds the solver.
.nodeset v(xamp.vbn)=0.43 v(xamp.vbp)=0.49 v(xamp.vctrl)=0.58 v(xamp.cmc)=0.58 v(xamp.xcmfb.cms)=0.6 v(vcmi)=0.78 v(xamp.vcasn)=0.6 v(xamp.vcasp)=0.4
.control
op
let high = v(phi2)
set high = "$&high"
let out_cm_mv = ((v(voutp) + v(voutn)) / 2 - v(vcm)) * 1e3
echo "out_cm_mv = $&out_cm_mv"
if abs(out_cm_mv) > 30
  echo "operating point off: output common mode $&out_cm_mv mV from VCM"
else

  * sampling phase
  alter vphi1 dc = $high
  alter vphi2 dc = 0
  op

  * Antiphase currents into the summing nodes, because a current into one node
  * alone lets the tail follow and reads about half the pair's gate capacitance.
  * At 1 MHz the on switch to VCMI is a conductance, so the imaginary part of the
  * admittance is the node capacitance.
  alter isum_p acmag = 1
  alter isum_n acmag = 1
  alter isum_n acphase = 180
  ac lin 1 1meg 1meg
  let omega = 2 * pi * real(frequency)
  let admittance_p = 1 / v(sump)
  let admittance_n = -1 / v(sumn)
  let node_c = (imag(admittance_p) + imag(admittance_n)) / 2 / omega
  let node_g = (real(admittance_p) + real(admittance_n)) / 2
  set node_c = "$&node_c"
  set node_g = "$&node_g"
  alter isum_p acmag = 0
  alter isum_n acmag = 0

  * Cs from the input through the input switches: the summing-node voltage times
  * the node admittance is the current that Cs drives into a grounded node.
  alter vinp acmag = 1
  alter vinn acmag = 1
  alter vinn acphase = 180
  ac lin 1 1meg 1meg
  let omega = 2 * pi * real(frequency)
  let admittance = $node_g + j($node_c * omega)
  let cs_p = imag(v(sump) * admittance / v(vinp)) / omega
  let cs_n = imag(v(sumn) * admittance / v(vinn)) / omega
  let cs = (cs_p + cs_n) / 2
  set cs = "$&cs"
  alter vinp acmag = 0
  alter vinn acmag = 0

  * Cf the same way, from its far plate, which PHI1 holds on VCM
  alter ifb_p acmag = 1
  alter ifb_n acmag = 1
  alter ifb_n acphase = 180
  ac lin 1 1meg 1meg
  let omega = 2 * pi * real(frequency)
  let admittance = $node_g + j($node_c * omega)
  let cf_p = imag(v(sump) * admittance / v(xmdac.feedback_p)) / omega
  let cf_n = imag(v(sumn) * admittance / v(xmdac.feedback_n)) / omega
  let cf = (cf_p + cf_n) / 2
  set cf = "$&cf"
  alter ifb_p acmag = 0
  alter ifb_n acmag = 0

  * amplify phase
  alter vphi1 dc = 0
  alter vphi2 dc = $high
  op

  * Feedback factor as the divider from the outputs to the summing nodes, with
  * the loop closed and the OTA input biased as it is while amplifying. The test
  * voltage sits between the loaded OTA and Cf, as in ota_ac, so the OTA drives
  * its load as it does while amplifying. A test current into the outputs would
  * have to be sunk by the second stage, and the large first-stage swing that
  * needs reaches the input pair's drains through the cascodes and adds about
  * 90 fF of Miller capacitance per side.
  alter vloop_p acmag = 0.5
  alter vloop_n acmag = 0.5
  alter vloop_n acphase = 180
  ac dec 20 1k 10g
  let beta_wave = real((v(sump) - v(sumn)) / (v(voutp) - v(voutn)))
  meas ac beta find beta_wave at=1meg
  set beta = "$&beta"

  * The same sweep gives the loop at the circuit's own feedback factor, for
  * the model: the OTA's DC gain, the crossing and the phase margin.
  let loop = -(v(amp_outp) - v(amp_outn)) / (v(voutp) - v(voutn))
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let ota_gain_wave = mag((v(amp_outp) - v(amp_outn)) / (v(sump) - v(sumn)))
  meas ac gain_dc find ota_gain_wave at=1k
  meas ac crossing when loop_db=0
  meas ac crossing_deg find loop_deg when loop_db=0
  let margin = crossing_deg + 180
  if margin > 180
    let margin = margin - 360
  end
  let loop_crossing_mhz = crossing / 1e6
  echo "loop_crossing_mhz = $&loop_crossing_mhz"
  echo "loop_margin_deg = $&margin"
  echo "gain_dc crossing_mhz margin_deg" > loop.txt
  echo "$&gain_dc $&loop_crossing_mhz $&margin" >> loop.txt
  alter vloop_p acmag = 0
  alter vloop_n acmag = 0

  let cp = $node_c - $cs - $cf
  echo "cs cf cp beta" > capacitance.txt
  echo "$cs $cf $&cp $beta" >> capacitance.txt

  * Every device's output density goes to the record, and the script sums it by
  * group. The off top-plate switches leak into a node that PHI1 resets every
  * 25 ns, so their 1/f^2 density is integrated only from 1/(2 pi^2 25 ns), about
  * 2 MHz, which gives the variance of 25 ns of integrated shot noise. Every
  * other device, the OTA's 1/f noise included, counts from 1 kHz.
  alter vcm_source acmag = 1
  noise v(voutp,voutn) vcm_source dec 20 1k 20g 1
  let output_rms = onoise_total
  echo "output_rms" > noise.txt
  echo "$&output_rms" >> noise.txt
  setplot previous
  set filetype = ascii
  write noise_density.raw
end
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
