MEGRA power, 10 conversions at 40 MS/s after settling

.include ../spice/megra.sp
.include lib/stage.sp

* supplies through 1 Ohm
vsupply_a supply_a 0 {vdd}
rsupply_a supply_a vdda 1
vsupply_d supply_d 0 {vddd}
rsupply_d supply_d vddd 1

* enable, low for the first 5 ns so that the logic starts from reset
ven en_source 0 pwl(0 0 5n 0 5.1n {vddd})
ren en_source en 50

xdut vdda vddd 0 vinp vinn voutp voutn vrefp vrefn vcm phi1 phi2 en d2 d1 d0 megra

.control
* warm-up of 200 ns, the time that the output common mode may take after enable
let warmup = 8
* two rounds of the five codes: more rounds repeat the same average
let count = 10
let total = warmup + count
let period = 25e-9

* five inputs in turn, one in each code
let pattern = vector(5)
let pattern[0] = -0.5
let pattern[1] = -0.2
let pattern[2] = 0
let pattern[3] = 0.2
let pattern[4] = 0.5
let wave_p = vector(4 * total)
let wave_n = vector(4 * total)
let k = 0
while k < total
  let level = pattern[k - 5 * floor(k / 5)]
  let wave_p[4 * k] = k * period + 0.2e-9
  let wave_p[4 * k + 1] = 0.6 + level / 2
  let wave_p[4 * k + 2] = (k + 1) * period
  let wave_p[4 * k + 3] = 0.6 + level / 2
  let wave_n[4 * k] = k * period + 0.2e-9
  let wave_n[4 * k + 1] = 0.6 - level / 2
  let wave_n[4 * k + 2] = (k + 1) * period
  let wave_n[4 * k + 3] = 0.6 - level / 2
  let k = k + 1
end
alter @vinp[pwl] = wave_p
alter @vinn[pwl] = wave_n

save i(vsupply_a) i(vsupply_d) i(vrefp_source) i(vrefn_source) i(vcm_source)
save v(supply_a) v(supply_d) v(refp_source) v(refn_source) v(cm_source)
let stop = total * period
tran 50p $&stop 0 250p

* power delivered by each source, averaged over whole periods
let from = warmup * period
meas tran current_a avg i(vsupply_a) from=$&from to=$&stop
meas tran current_d avg i(vsupply_d) from=$&from to=$&stop
meas tran current_refp avg i(vrefp_source) from=$&from to=$&stop
meas tran current_refn avg i(vrefn_source) from=$&from to=$&stop
meas tran current_cm avg i(vcm_source) from=$&from to=$&stop
meas tran level_a avg v(supply_a) from=$&from to=$&stop
meas tran level_d avg v(supply_d) from=$&from to=$&stop
meas tran level_refp avg v(refp_source) from=$&from to=$&stop
meas tran level_refn avg v(refn_source) from=$&from to=$&stop
meas tran level_cm avg v(cm_source) from=$&from to=$&stop
let analog = -level_a * current_a * 1e3
let digital = -level_d * current_d * 1e3
let reference = -(level_refp * current_refp + level_refn * current_refn + level_cm * current_cm) * 1e3
let total_power = analog + digital + reference
echo "analog_mw = $&analog"
echo "digital_mw = $&digital"
echo "reference_mw = $&reference"
echo "total_mw = $&total_power"
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
