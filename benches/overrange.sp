MEGRA overrange, every decision level moved by +60 mV and by -60 mV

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

* Each comparator gets its own pair of shift sources, +30 mV on its REFP and
* -30 mV on its REFN, so its level moves by 60 mV while the pair keeps its common
* mode. The sign flips after the first set of conversions.
xladder vrefp vrefn t7 t5 t3 t1 0 ladder
vshift3p r3p t7 pwl(0 0.03 1)
vshift3n r3n t1 pwl(0 -0.03 1)
vshift2p r2p t5 pwl(0 0.03 1)
vshift2n r2n t3 pwl(0 -0.03 1)
vshift1p r1p t3 pwl(0 0.03 1)
vshift1n r1n t5 pwl(0 -0.03 1)
vshift0p r0p t1 pwl(0 0.03 1)
vshift0n r0n t7 pwl(0 -0.03 1)
xdut vdda vddd 0 vinp vinn voutp voutn vrefp vrefn vcm phi1 phi2 en d2 d1 d0
+ r3p r3n r2p r2n r1p r1n r0p r0n megra_core

.control
* warm-up of 200 ns, the time that the output common mode may take after enable
let warmup = 8
let count = 11
let between = 2
let total = warmup + count + between + count
let period = 25e-9

* inputs: both ends, zero, and 10 mV either side of each moved level
let shift = vector(total) * 0 + 0.06
let vin = vector(total) * 0
let levels = vector(4)
let levels[0] = -0.3
let levels[1] = -0.1
let levels[2] = 0.1
let levels[3] = 0.3
let half = 0
while half < 2
  let first = warmup + half * (count + between)
  let moved = 0.06 * (1 - 2 * half)
  let vin[first] = -0.6
  let vin[first + 1] = 0.6
  let vin[first + 2] = 0
  let j = 0
  while j < 4
    let vin[first + 3 + 2 * j] = levels[j] + moved - 0.01
    let vin[first + 4 + 2 * j] = levels[j] + moved + 0.01
    let j = j + 1
  end
  let j = 0
  while j < count
    let shift[first + j] = moved
    let j = j + 1
  end
  let half = half + 1
end
let turn = (warmup + count) * period
let turned = turn + 1e-9
alter @vshift3p[pwl] = [ 0 0.03 $&turn 0.03 $&turned -0.03 ]
alter @vshift2p[pwl] = [ 0 0.03 $&turn 0.03 $&turned -0.03 ]
alter @vshift1p[pwl] = [ 0 0.03 $&turn 0.03 $&turned -0.03 ]
alter @vshift0p[pwl] = [ 0 0.03 $&turn 0.03 $&turned -0.03 ]
alter @vshift3n[pwl] = [ 0 -0.03 $&turn -0.03 $&turned 0.03 ]
alter @vshift2n[pwl] = [ 0 -0.03 $&turn -0.03 $&turned 0.03 ]
alter @vshift1n[pwl] = [ 0 -0.03 $&turn -0.03 $&turned 0.03 ]
alter @vshift0n[pwl] = [ 0 -0.03 $&turn -0.03 $&turned 0.03 ]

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

* residue and code at the end of each amplify phase, with the level shift in force
echo "k vin vres d2 d1 d0 vddd shift" > conversions.txt
let k = warmup
while k < total
  if k < warmup + count or k >= warmup + count + between
    let at = k * period + 24.4e-9
    meas tran vres find residue_wave at=$&at
    meas tran d2v find v(d2) at=$&at
    meas tran d1v find v(d1) at=$&at
    meas tran d0v find v(d0) at=$&at
    meas tran vdddv find v(vddd) at=$&at
    let level = vin[k]
    let moved = shift[k]
    echo "$&k $&level $&vres $&d2v $&d1v $&d0v $&vdddv $&moved" >> conversions.txt
    let vres = 1e9
    let d2v = 1e9
    let d1v = 1e9
    let d0v = 1e9
    let vdddv = 1e9
  end
  let k = k + 1
end
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
