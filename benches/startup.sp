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

* the amp with its output load, inputs on its own VCMI
xamp vdda 0 en vcmi vcmi outp outn vcm vcmi phi1 phi2 fast amp
xload_p outp vcm cap_cmim w=16.3u l=16.3u
xload_n outn vcm cap_cmim w=16.3u l=16.3u

.control
set num_threads=1

* The reference current is read as the drop across the core resistor, whose
* value cancels in the ratio.
save xamp.xbias.nr
tran 2n 14u
meas tran drop_at find v(xamp.xbias.nr) at=10.2u
meas tran drop_final avg v(xamp.xbias.nr) from=13.5u to=14u
if drop_final > 0.01
  let current_pct = 100 * drop_at / drop_final
  let drop_mv = drop_final * 1e3
  echo "current_pct = $&current_pct"
  echo "final drop across the core resistor $&drop_mv mV"
else
  echo "bias did not start: final drop $&drop_final V"
end
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
