MEGRA ramp, 32 conversions across +-0.6 V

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
let count = 32
let total = warmup + count
let period = 25e-9

* input staircase, one level a conversion, 0 V while warming up
let vin = vector(total) * 0
let k = warmup
while k < total
  let vin[k] = -0.6 + 1.2 * (k - warmup) / (count - 1)
  let k = k + 1
end
let wave_p = vector(4 * total)
let wave_n = vector(4 * total)
let k = 0
while k < total
  let wave_p[4 * k] = k * period + 0.2e-9
  let wave_p[4 * k + 1] = 0.6 + vin[k] / 2
  let wave_p[4 * k + 2] = (k + 1) * period
  let wave_p[4 * k + 3] = 0.6 + vin[k] / 2
  let wave_n[4 * k] = k * period + 0.2e-9
  let wave_n[4 * k + 1] = 0.6 - vin[k] / 2
  let wave_n[4 * k + 2] = (k + 1) * period
  let wave_n[4 * k + 3] = 0.6 - vin[k] / 2
  let k = k + 1
end
alter @vinp[pwl] = wave_p
alter @vinn[pwl] = wave_n

save v(voutp) v(voutn) v(d2) v(d1) v(d0) v(vddd)
let stop = total * period
tran 50p $&stop 0 250p
let residue_wave = v(voutp) - v(voutn)

* residue and code at the end of each amplify phase
echo "k vin vres d2 d1 d0 vddd" > conversions.txt
let k = warmup
while k < total
  let at = k * period + 24.4e-9
  meas tran vres find residue_wave at=$&at
  meas tran d2v find v(d2) at=$&at
  meas tran d1v find v(d1) at=$&at
  meas tran d0v find v(d0) at=$&at
  meas tran vdddv find v(vddd) at=$&at
  let level = vin[k]
  echo "$&k $&level $&vres $&d2v $&d1v $&d0v $&vdddv" >> conversions.txt
  let vres = 1e9
  let d2v = 1e9
  let d1v = 1e9
  let d0v = 1e9
  let vdddv = 1e9
  let k = k + 1
end
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
