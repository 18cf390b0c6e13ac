MEGRA bias start-up on a slow supply ramp

.include ../spice/amp.sp

* both supplies ramp over 10 us with EN tied high, PHI1 held high
.param ramp = 10u
vsupply_a supply_a 0 pwl(0 0 {ramp} {vdd})
rsupply_a supply_a vdda 1
vsupply_d supply_d 0 pwl(0 0 {ramp} {vddd})
rsupply_d supply_d vddd 1
ren vddd en 50
rphi1 vddd phi1 50
vphi2 phi2 0 0
vfast fast 0 0
vcm_source cm_source 0 pwl(0 0 {ramp} 0.6)
rcm cm_source vcm 5

* The amp's three cells with their output load, inputs on VCMI. The bias
* generator and the CMFB draw through their own ammeter.
xota vdda 0 vcmi vcmi outp outn cmc vbn vbp vcasn vcasp phi1 ota
xcmfb vdda_bias 0 outp outn vcm vctrl cmc phi1 phi2 fast en vbn vbp cmfb
xbias vdda_bias 0 en vbn vbp vcasn vcasp vcmi bias
vbias_current vdda vdda_bias 0
xload_p outp vcm cap_cmim w=16.3u l=16.3u
xload_n outn vcm cap_cmim w=16.3u l=16.3u

.control
set num_threads=1

* The reference current is read as the drop across the core resistor, whose
* value cancels in the ratio.
save xbias.nr vdda vbias_current#branch
tran 2n 14u
meas tran drop_at find v(xbias.nr) at=10.2u
meas tran drop_final avg v(xbias.nr) from=13.5u to=14u
meas tran bias_current avg vbias_current#branch from=13.5u to=14u
meas tran supply avg v(vdda) from=13.5u to=14u
if drop_final > 0.01
  let current_pct = 100 * drop_at / drop_final
  let drop_mv = drop_final * 1e3
  let bias_cmfb_uw = bias_current * supply * 1e6
  echo "current_pct = $&current_pct"
  echo "bias_cmfb_uw = $&bias_cmfb_uw"
  echo "final drop across the core resistor $&drop_mv mV"
else
  echo "bias did not start: final drop $&drop_final V"
end
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
