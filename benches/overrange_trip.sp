MEGRA overrange trip point: every level moved by +60 mV, then by -60 mV, and the input bisected onto the moved +0.3 V level after -0.6 V conversions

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

* level shift as in the overrange bench: half of MOVED on each comparator's REFP,
* the other half off its REFN, so every level moves by MOVED at a fixed common mode
vmoved moved 0 pwl(0 0.06 1 0.06)
xladder vrefp vrefn t7 t5 t3 t1 0 ladder
bshift3p r3p t7 v = v(moved) / 2
bshift3n r3n t1 v = -v(moved) / 2
bshift2p r2p t5 v = v(moved) / 2
bshift2n r2n t3 v = -v(moved) / 2
bshift1p r1p t3 v = v(moved) / 2
bshift1n r1n t5 v = -v(moved) / 2
bshift0p r0p t1 v = v(moved) / 2
bshift0n r0n t7 v = -v(moved) / 2

* Bisection as in the trip bench, on the moved +0.3 V level. OFFSET holds the
* trial input's distance from 0.3 V + MOVED in mV, and a 1 ns current window in
* PHI1 of each -0.6 V conversion moves it by the next step: down when the
* comparator said 1, up when it said 0.
coffset offset 0 1p
roffset offset 0 1e12
vwindow window 0 pwl(0 0 1 0)
vstep step 0 pwl(0 0 1 0)
bmove 0 offset i = 1m * v(window) * v(step) * (v(xdut.a3) > 0.5 * {vddd} ? -1 : 1)

* stage input: BASE alone, or the trial input while GATE is high, through 100 Ohm per side
vbase base 0 pwl(0 0 1 0)
vgate gate 0 pwl(0 0 1 0)
btinp tinp_source 0 v = 0.6 + (v(base) + v(gate) * (0.3 + v(moved) + 1m * v(offset))) / 2
rtinp tinp_source tinp 100
btinn tinn_source 0 v = 0.6 - (v(base) + v(gate) * (0.3 + v(moved) + 1m * v(offset))) / 2
rtinn tinn_source tinn 100

xdut vdda vddd 0 tinp tinn voutp voutn vrefp vrefn vcm phi1 phi2 en d2 d1 d0
+ r3p r3n r2p r2n r1p r1n r0p r0n megra_core

* probes: first DAC select up
bselect select_any 0 v=max(max(max(v(xdut.sap), v(xdut.saz)), max(v(xdut.san), v(xdut.sbp))), max(v(xdut.sbz), v(xdut.sbn)))

.control
* warm-up of 200 ns, the time that the output common mode may take after enable
let warmup = 8
let trials = 16
let total = warmup + 4 * trials
let period = 25e-9
let first_step = 2

* conversion kinds: 0 warm-up at 0 V, 1 at -0.6 V, 2 trial
let kind = vector(total) * 0
let j = 0
while j < 2 * trials
  let kind[warmup + 2 * j] = 1
  let kind[warmup + 2 * j + 1] = 2
  let j = j + 1
end

* The levels move down at the start of the second half's first conversion. The
* first window of each half stays shut and the step starts again from its first
* size, so each half makes its own bisection from where the last one ended.
let second = warmup + 2 * trials
let turn = second * period
let turned = turn + 1e-9
alter @vmoved[pwl] = [ 0 0.06 $&turn 0.06 $&turned -0.06 ]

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
  if k eq second
    let size = first_step
  end
  if kind[k] eq 1
    let base_level = -0.6
    if k > warmup
      if k ne second
        let open = 1
      end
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

save v(voutp) v(voutn) v(d2) v(d1) v(d0) v(vddd) v(tinp) v(tinn) v(phi2) v(select_any) v(moved)
save v(xdut.phi1d) v(xdut.k3) v(xdut.a3) v(xdut.rel) v(xdut.xsubadc.xrelease.bln) v(xdut.xsubadc.xrelease.nk)
let stop = total * period
tran 50p $&stop 0 250p
let residue_wave = v(voutp) - v(voutn)
let input_wave = v(tinp) - v(tinn)

* Every conversion from the first at -0.6 V, times from the start of the period.
* DONE of the +0.3 V comparator that stays low through PHI2 is written as
* decided = 0 with done = 0, and the fall of NK (all four DONE) that never comes
* as finished = 0 with all_done = 0. The bound is the fall of BLN.
echo "k kind vin vres d2 d1 d0 vddd shift" > conversions.txt
echo "k clock decided done finished all_done bound release select phase2 held final" > timing.txt
let k = warmup
while k < total
  let start = k * period
  let at = start + 24.4e-9
  let sampled = start + 11.9e-9
  let window = start + 11e-9
  let window_end = start + 24.4e-9
  meas tran vinv find input_wave at=$&sampled
  meas tran shiftv find v(moved) at=$&sampled
  meas tran vres find residue_wave at=$&at
  meas tran d2v find v(d2) at=$&at
  meas tran d1v find v(d1) at=$&at
  meas tran d0v find v(d0) at=$&at
  meas tran vdddv find v(vddd) at=$&at
  let half = vdddv / 2
  meas tran clock_fall when v(xdut.phi1d)=$&half fall=1 from=$&window to=$&window_end
  meas tran bound_fall when v(xdut.xsubadc.xrelease.bln)=$&half fall=1 from=$&window to=$&window_end
  meas tran release_rise when v(xdut.rel)=$&half rise=1 from=$&window to=$&window_end
  meas tran select_rise when v(select_any)=$&half rise=1 from=$&window to=$&window_end
  meas tran phase2_rise when v(phi2)=$&half rise=1 from=$&window to=$&window_end
  meas tran final_bit find v(xdut.a3) at=$&at
  meas tran held_bit find v(xdut.a3) at=$&release_rise
  let done_rise = 1e9
  let decided = 0
  meas tran done_rise when v(xdut.k3)=$&half rise=1 from=$&window to=$&window_end
  let done_at = 0
  if done_rise < 1
    let decided = 1
    let done_at = done_rise - start
  end
  let all_fall = 1e9
  let finished = 0
  meas tran all_fall when v(xdut.xsubadc.xrelease.nk)=$&half fall=1 from=$&window to=$&window_end
  let all_done_at = 0
  if all_fall < 1
    let finished = 1
    let all_done_at = all_fall - start
  end
  let kind_k = kind[k]
  let clock_at = clock_fall - start
  let bound_at = bound_fall - start
  let release_at = release_rise - start
  let select_at = select_rise - start
  let phase2_at = phase2_rise - start
  let held = held_bit / vdddv
  let final = final_bit / vdddv
  echo "$&k $&kind_k $&vinv $&vres $&d2v $&d1v $&d0v $&vdddv $&shiftv" >> conversions.txt
  echo "$&k $&clock_at $&decided $&done_at $&finished $&all_done_at $&bound_at $&release_at $&select_at $&phase2_at $&held $&final" >> timing.txt
  let vinv = 1e9
  let shiftv = 1e9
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
