MEGRA trip point: the input bisected onto the +0.3 V comparator's level, each trial after a conversion at -0.6 V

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

* Bisection on the bench side. OFFSET holds the trial input's distance from +0.3 V
* in mV. In PHI1 of each -0.6 V conversion, while the comparator's SR latch still
* holds its trial decision, a 1 ns current window moves OFFSET by the next step:
* down when the comparator said 1, up when it said 0.
coffset offset 0 1p
roffset offset 0 1e12
vwindow window 0 pwl(0 0 1 0)
vstep step 0 pwl(0 0 1 0)
bmove 0 offset i = 1m * v(window) * v(step) * (v(xdut.xcore.a3) > 0.5 * {vddd} ? -1 : 1)

* stage input: BASE alone, or the trial input while GATE is high, through 100 Ohm per side
vbase base 0 pwl(0 0 1 0)
vgate gate 0 pwl(0 0 1 0)
btinp tinp_source 0 v = 0.6 + (v(base) + v(gate) * (0.3 + 1m * v(offset))) / 2
rtinp tinp_source tinp 100
btinn tinn_source 0 v = 0.6 - (v(base) + v(gate) * (0.3 + 1m * v(offset))) / 2
rtinn tinn_source tinn 100

xdut vdda vddd 0 tinp tinn voutp voutn vrefp vrefn vcm phi1 phi2 en d2 d1 d0 megra

* probes: first DAC select up
bselect select_any 0 v=max(max(max(v(xdut.xcore.sap), v(xdut.xcore.saz)), max(v(xdut.xcore.san), v(xdut.xcore.sbp))), max(v(xdut.xcore.sbz), v(xdut.xcore.sbn)))

.control
* warm-up of 200 ns, the time that the output common mode may take after enable
let warmup = 8
let trials = 12
let total = warmup + 2 * trials
let period = 25e-9
let first_step = 1

* conversion kinds: 0 warm-up at 0 V, 1 at -0.6 V, 2 trial
let kind = vector(total) * 0
let j = 0
while j < trials
  let kind[warmup + 2 * j] = 1
  let kind[warmup + 2 * j + 1] = 2
  let j = j + 1
end

* base and gate follow the kinds with 200 ps edges at the start of PHI1. Each
* window sits 2 to 3 ns into a -0.6 V conversion and carries the step that
* follows the trial before it, which halves from one trial to the next.
let base_wave = vector(4 * total)
let gate_wave = vector(4 * total)
let window_wave = vector(8 * total)
let step_wave = vector(4 * total)
let k = 0
let size = first_step
while k < total
  let start = k * period
  let base_level = 0
  let gate_level = 0
  let open = 0
  if kind[k] eq 1
    let base_level = -0.6
    if k > warmup
      let open = 1
    end
  end
  if kind[k] eq 2
    let gate_level = 1
  end
  let base_wave[4 * k] = start + 0.2e-9
  let base_wave[4 * k + 1] = base_level
  let base_wave[4 * k + 2] = start + period
  let base_wave[4 * k + 3] = base_level
  let gate_wave[4 * k] = start + 0.2e-9
  let gate_wave[4 * k + 1] = gate_level
  let gate_wave[4 * k + 2] = start + period
  let gate_wave[4 * k + 3] = gate_level
  let window_wave[8 * k] = start + 1.95e-9
  let window_wave[8 * k + 1] = 0
  let window_wave[8 * k + 2] = start + 2.05e-9
  let window_wave[8 * k + 3] = open
  let window_wave[8 * k + 4] = start + 2.95e-9
  let window_wave[8 * k + 5] = open
  let window_wave[8 * k + 6] = start + 3.05e-9
  let window_wave[8 * k + 7] = 0
  let step_wave[4 * k] = start + 0.5e-9
  let step_wave[4 * k + 1] = size
  let step_wave[4 * k + 2] = start + period
  let step_wave[4 * k + 3] = size
  if open > 0
    let size = size / 2
  end
  let k = k + 1
end
alter @vbase[pwl] = base_wave
alter @vgate[pwl] = gate_wave
alter @vwindow[pwl] = window_wave
alter @vstep[pwl] = step_wave

save v(voutp) v(voutn) v(d2) v(d1) v(d0) v(vddd) v(tinp) v(tinn) v(phi2) v(select_any)
save v(xdut.xcore.phi1d) v(xdut.xcore.k3) v(xdut.xcore.a3) v(xdut.xcore.rel) v(xdut.xcore.xsubadc.xrelease.bln)
let stop = total * period
tran 50p $&stop 0 250p
let residue_wave = v(voutp) - v(voutn)
let input_wave = v(tinp) - v(tinn)

* Every conversion from the first at -0.6 V. Times are from the start of the
* period. DONE of the +0.3 V comparator that stays low through PHI2 is written as
* decided = 0 with done = 0, and the bound is the fall of BLN in the release cell.
echo "k kind vin vres d2 d1 d0 vddd" > conversions.txt
echo "k clock decided done bound release select phase2 held final" > timing.txt
let k = warmup
while k < total
  let start = k * period
  let at = start + 24.4e-9
  let sampled = start + 11.9e-9
  let window = start + 11e-9
  let window_end = start + 24.4e-9
  meas tran vinv find input_wave at=$&sampled
  meas tran vres find residue_wave at=$&at
  meas tran d2v find v(d2) at=$&at
  meas tran d1v find v(d1) at=$&at
  meas tran d0v find v(d0) at=$&at
  meas tran vdddv find v(vddd) at=$&at
  let half = vdddv / 2
  meas tran clock_fall when v(xdut.xcore.phi1d)=$&half fall=1 from=$&window to=$&window_end
  meas tran bound_fall when v(xdut.xcore.xsubadc.xrelease.bln)=$&half fall=1 from=$&window to=$&window_end
  meas tran release_rise when v(xdut.xcore.rel)=$&half rise=1 from=$&window to=$&window_end
  meas tran select_rise when v(select_any)=$&half rise=1 from=$&window to=$&window_end
  meas tran phase2_rise when v(phi2)=$&half rise=1 from=$&window to=$&window_end
  meas tran final_bit find v(xdut.xcore.a3) at=$&at
  meas tran held_bit find v(xdut.xcore.a3) at=$&release_rise
  let done_rise = 1e9
  let decided = 0
  meas tran done_rise when v(xdut.xcore.k3)=$&half rise=1 from=$&window to=$&window_end
  let done_at = 0
  if done_rise < 1
    let decided = 1
    let done_at = done_rise - start
  end
  let kind_k = kind[k]
  let clock_at = clock_fall - start
  let bound_at = bound_fall - start
  let release_at = release_rise - start
  let select_at = select_rise - start
  let phase2_at = phase2_rise - start
  let held = held_bit / vdddv
  let final = final_bit / vdddv
  echo "$&k $&kind_k $&vinv $&vres $&d2v $&d1v $&d0v $&vdddv" >> conversions.txt
  echo "$&k $&clock_at $&decided $&done_at $&bound_at $&release_at $&select_at $&phase2_at $&held $&final" >> timing.txt
  let vinv = 1e9
  let vres = 1e9
  let d2v = 1e9
  let d1v = 1e9
  let d0v = 1e9
  let vdddv = 1e9
  let clock_fall = 1e9
  let bound_fall = 1e9
  let release_rise = 1e9
  let select_rise = 1e9
  let phase2_rise = 1e9
  let held_bit = 1e9
  let final_bit = 1e9
  let k = k + 1
end
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
