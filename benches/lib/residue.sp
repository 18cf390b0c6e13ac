* Whole-stage residue run: 33 held inputs, then -0.6 V and +0.3 V
.include ../../spice/megra.sp
.include stage.sp

* supplies through 1 Ohm
vsupply_a supply_a 0 {vdd}
rsupply_a supply_a vdda 1
vsupply_d supply_d 0 {vddd}
rsupply_d supply_d vddd 1

* enable, low for the first 5 ns so that the logic starts from reset
ven en_source 0 pwl(0 0 5n 0 5.1n {vddd})
ren en_source en 50

xdut vdda vddd 0 vinp vinn voutp voutn vrefp vrefn vcm phi1 phi2 en d2 d1 d0 megra

* probes: last comparator done, first DAC select up
bdone done_all 0 v=min(min(v(xdut.xcore.k3), v(xdut.xcore.k2)), min(v(xdut.xcore.k1), v(xdut.xcore.k0)))
bselect select_any 0 v=max(max(max(v(xdut.xcore.sap), v(xdut.xcore.saz)), max(v(xdut.xcore.san), v(xdut.xcore.sbp))), max(v(xdut.xcore.sbz), v(xdut.xcore.sbn)))

.control
* warm-up of 200 ns, the time that the output common mode may take after enable
let warmup = 8
let count = 35
let total = warmup + count
let period = 25e-9 + phase2_extra

* The 33 levels alternate from the two ends (-0.6, +0.6, -0.5625, ...) so that
* large residues of opposite sign follow each other. Two more conversions jump
* from -0.6 V to +0.3 V, an exact decision level after a full-scale change.
let vin = vector(total) * 0
let j = 0
while j < 33
  let step = floor(j / 2)
  let odd = j - 2 * step
  let vin[warmup + j] = (-0.6 + 0.0375 * step) * (1 - odd) + (0.6 - 0.0375 * step) * odd
  let j = j + 1
end
let vin[warmup + 33] = -0.6
let vin[warmup + 34] = 0.3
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

save v(voutp) v(voutn) v(vcm) v(d2) v(d1) v(d0) v(vddd) v(vrefp) v(vrefn) i(vchargep) i(vchargen)
save v(xdut.xcore.phi1d) v(done_all) v(select_any)

* Cascode currents. The cascodes are found by their nets in the netlist that this
* run simulates, because the extracted core numbers its devices anew. The deck is
* run.sp under signoff and residue.sp in the model bench. The list goes through a
* file, because ngspice expands variables inside backquotes before the shell does.
shell python3 $ROOT/benches/post/residue.py cascodes cascode_probes.txt run.sp residue.sp
set cascodes = ( `cat cascode_probes.txt` )
echo "cascode probes: $cascodes"
save $cascodes

let stop = total * period
tran 50p $&stop 0 250p
let residue_wave = v(voutp) - v(voutn)
let reference_wave = v(vrefp) - v(vrefn)
let common_wave = (v(voutp) + v(voutn)) / 2 - v(vcm)

* smallest drain current of any cascode at each instant
let cascode_wave = 1
foreach name $cascodes
  let flow = abs($name)
  let cascode_wave = (cascode_wave + flow - abs(cascode_wave - flow)) / 2
end

* residue, code, reference, load charge and timing of every conversion
echo "k vin vres d2 d1 d0 vddd" > conversions.txt
echo "k vref cm charge_p charge_n clock done select" > details.txt
echo "k low end" > cascodes.txt
let k = warmup
while k < total
  let start = k * period
  let at = start + 24.4e-9 + phase2_extra
  let phase2 = start + 12.5e-9
  let phase2_end = start + 24.45e-9 + phase2_extra
  let window = start + 11e-9
  let window_end = start + 20e-9
  meas tran vres find residue_wave at=$&at
  meas tran d2v find v(d2) at=$&at
  meas tran d1v find v(d1) at=$&at
  meas tran d0v find v(d0) at=$&at
  meas tran vdddv find v(vddd) at=$&at
  meas tran vrefv find reference_wave at=$&at
  meas tran cmv find common_wave at=$&at
  meas tran charge_p integ i(vchargep) from=$&phase2 to=$&phase2_end
  meas tran charge_n integ i(vchargen) from=$&phase2 to=$&phase2_end
  let half = vdddv / 2
  meas tran clock_fall when v(xdut.xcore.phi1d)=$&half fall=1 from=$&window to=$&window_end
  meas tran done_rise when v(done_all)=$&half rise=1 from=$&window to=$&window_end
  meas tran select_rise when v(select_any)=$&half rise=1 from=$&window to=$&window_end
  let clock_at = clock_fall - start
  let done_at = done_rise - start
  let select_at = select_rise - start
  let level = vin[k]
  echo "$&k $&level $&vres $&d2v $&d1v $&d0v $&vdddv" >> conversions.txt
  echo "$&k $&vrefv $&cmv $&charge_p $&charge_n $&clock_at $&done_at $&select_at" >> details.txt
  meas tran cascode_low min cascode_wave from=$&phase2 to=$&phase2_end
  meas tran cascode_end find cascode_wave at=$&at
  echo "$&k $&cascode_low $&cascode_end" >> cascodes.txt
  let cascode_low = 1e9
  let cascode_end = 1e9
  let vres = 1e9
  let d2v = 1e9
  let d1v = 1e9
  let d0v = 1e9
  let vdddv = 1e9
  let vrefv = 1e9
  let cmv = 1e9
  let charge_p = 1e9
  let charge_n = 1e9
  let clock_fall = 1e9
  let done_rise = 1e9
  let select_rise = 1e9
  let k = k + 1
end
shell sh $ROOT/tools/cpu_seconds.sh
.endc
