MEGRA noise, amplify phase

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
vcm_source cm_source 0 dc 0.6 ac 1
rcm cm_source vcm 5

* Amplify phase held: PHI2 and both zero selects high, so every bottom plate
* sits on VCM and Cf closes the loop.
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
vinp vinp 0 0.6
vinn vinn 0 0.6
xmdac vddd 0 vinp vinn vrefp vrefn vcm vcmi phi1 phi2 sap saz san sbp sbz sbn sump sumn voutp voutn phi1d mdac
xamp vdda 0 en sumn sump voutp voutn vcm vcmi phi1 phi2 fast amp

* next stage sampling, far plate on its virtual ground
xloadp voutp vcm cap_cmim w=16.3u l=16.3u
xloadn voutn vcm cap_cmim w=16.3u l=16.3u

* DC paths for nodes that only capacitors and gates touch, noiseless. Gate
* leakage reaches 1 nA, so the summing nodes get 10 MOhm. The refresh capacitors
* hold each CMFB sense capacitor at VCM - VCTRL, so the control node gets its DC
* level from each output shifted by that much.
rdc_sump sump vcmi 1e7 noisy=0
rdc_sumn sumn vcmi 1e7 noisy=0
eshift_p shift_p voutp xamp.vctrl vcm 1
eshift_n shift_n voutn xamp.vctrl vcm 1
rdc_cmc_p shift_p xamp.cmc 1e6 noisy=0
rdc_cmc_n shift_n xamp.cmc 1e6 noisy=0

.control
op
let out_cm = (v(voutp) + v(voutn)) / 2 - v(vcm)
let out_cm_mv = out_cm * 1e3
echo "out_cm_mv = $&out_cm_mv"
let offset_mv = abs(out_cm_mv)
if offset_mv > 30
  echo "operating point off: output common mode $&out_cm_mv mV from VCM"
else
  noise v(voutp,voutn) vcm_source dec 20 1k 20g
  setplot noise2
  let output_rms = onoise_total
  echo "output_rms" > noise.txt
  echo "$&output_rms" >> noise.txt
end
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
