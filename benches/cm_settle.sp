MEGRA output common mode after enable

.include ../spice/megra.sp
.include lib/stage.sp

* supplies through 1 Ohm
vsupply_a supply_a 0 {vdd}
rsupply_a supply_a vdda 1
vsupply_d supply_d 0 {vddd}
rsupply_d supply_d vddd 1

* enable low for 1 us with the clocks running
.param enable_at = 1u
ven en_source 0 pwl(0 0 {enable_at} 0 {enable_at + 0.1n} {vddd})
ren en_source en 50

xdut vdda vddd 0 vinp vinn voutp voutn vrefp vrefn vcm phi1 phi2 en d2 d1 d0 megra

.control
let period = 25e-9
let enable_at = 1e-6
let after = 16

* held input, 100 mV from the nearest decision level
alter @vinp[pwl] = [ 0 0.7 1 0.7 ]
alter @vinn[pwl] = [ 0 0.5 1 0.5 ]

save v(voutp) v(voutn) v(vcm)
let stop = enable_at + after * period
tran 50p $&stop 0 250p

* common mode at the end of every phase after enable
echo "time cm target phase" > common_mode.txt
let k = 0
while k < 2 * after
  let odd = k - 2 * floor(k / 2)
  let at = enable_at + floor(k / 2) * period + 11.85e-9 + odd * 12.55e-9
  meas tran cm_p find v(voutp) at=$&at
  meas tran cm_n find v(voutn) at=$&at
  meas tran target find v(vcm) at=$&at
  let cm = (cm_p + cm_n) / 2
  let phase = 1 + odd
  let since = at - enable_at
  echo "$&since $&cm $&target $&phase" >> common_mode.txt
  let cm_p = 1e9
  let cm_n = 1e9
  let target = 1e9
  let k = k + 1
end
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
