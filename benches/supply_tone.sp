MEGRA supply tone, 20 mV at 3.125 MHz on VDDA

.include ../spice/megra.sp
.include lib/stage.sp

* tone starts after the warm-up and ten quiet conversions
.param tone_start = 450n
vsupply_a supply_a 0 sin({vdd} 0.02 3.125meg {tone_start})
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
let quiet = 10
let total = warmup + quiet + 80
let period = 25e-9

* held input, 100 mV from the nearest decision level
alter @vinp[pwl] = [ 0 0.7 1 0.7 ]
alter @vinn[pwl] = [ 0 0.5 1 0.5 ]

save v(voutp) v(voutn) v(d2) v(d1) v(d0) v(vddd)
let stop = total * period
tran 50p $&stop 0 250p
let residue_wave = v(voutp) - v(voutn)

echo "k vin vres d2 d1 d0 vddd tone" > conversions.txt
let k = warmup
while k < total
  let at = k * period + 24.4e-9
  meas tran vres find residue_wave at=$&at
  meas tran d2v find v(d2) at=$&at
  meas tran d1v find v(d1) at=$&at
  meas tran d0v find v(d0) at=$&at
  meas tran vdddv find v(vddd) at=$&at
  let tone = k >= warmup + quiet
  echo "$&k 0.2 $&vres $&d2v $&d1v $&d0v $&vdddv $&tone" >> conversions.txt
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
