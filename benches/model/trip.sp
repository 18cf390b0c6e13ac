MEGRA model block: trip point of each comparator on the ladder

* supplies
vsupply_d supply_d 0 {vddd}
rsupply_d supply_d vddd 1
vsupply_a vdda 0 {vdd}
rload_a vdda 0 1meg

* references and ladder
vrefp_source refp_source 0 0.8
rrefp refp_source vrefp 5
vrefn_source refn_source 0 0.4
rrefn refn_source vrefn 5
xladder vrefp vrefn t7 t5 t3 t1 0 ladder

* One comparator for each level, each with its own input through 100 Ohm a
* side and the references that the stage gives it. PHI1D falls at 5.05 ns and
* 30.05 ns; the second decision is read.
vphi phi_source 0 pulse({vddd} 0 5n 100p 100p 13n 25n)
rphi phi_source phi1d 50
vinp3 inp3_source 0 dc 0.75
rinp3 inp3_source inp3 100
vinn3 inn3_source 0 dc 0.45
rinn3 inn3_source inn3 100
vinp2 inp2_source 0 dc 0.65
rinp2 inp2_source inp2 100
vinn2 inn2_source 0 dc 0.55
rinn2 inn2_source inn2 100
vinp1 inp1_source 0 dc 0.55
rinp1 inp1_source inp1 100
vinn1 inn1_source 0 dc 0.65
rinn1 inn1_source inn1 100
vinp0 inp0_source 0 dc 0.45
rinp0 inp0_source inp0 100
vinn0 inn0_source 0 dc 0.75
rinn0 inn0_source inn0 100
xc3 vddd 0 inp3 inn3 t7 t1 phi1d q3 done3 comparator
xc2 vddd 0 inp2 inn2 t5 t3 phi1d q2 done2 comparator
xc1 vddd 0 inp1 inn1 t3 t5 phi1d q1 done1 comparator
xc0 vddd 0 inp0 inn0 t1 t7 phi1d q0 done0 comparator

.control
save v(q3) v(q2) v(q1) v(q0) v(vddd)

* bisection of all four levels at once, 12 steps from +-50 mV around each tap
let low = vector(4)
let high = vector(4)
let nominal = vector(4)
let nominal[0] = -0.3
let nominal[1] = -0.1
let nominal[2] = 0.1
let nominal[3] = 0.3
let low = nominal - 0.05
let high = nominal + 0.05
repeat 12
  let middle = (low + high) / 2
  let plus = 0.6 + middle / 2
  let minus = 0.6 - middle / 2
  alter vinp0 dc = plus[0]
  alter vinn0 dc = minus[0]
  alter vinp1 dc = plus[1]
  alter vinn1 dc = minus[1]
  alter vinp2 dc = plus[2]
  alter vinn2 dc = minus[2]
  alter vinp3 dc = plus[3]
  alter vinn3 dc = minus[3]
  tran 10p 32n 0 10p
  meas tran q0_end find v(q0) at=31.9n
  meas tran q1_end find v(q1) at=31.9n
  meas tran q2_end find v(q2) at=31.9n
  meas tran q3_end find v(q3) at=31.9n
  meas tran supply find v(vddd) at=1n
  let ends = vector(4)
  let ends[0] = q0_end
  let ends[1] = q1_end
  let ends[2] = q2_end
  let ends[3] = q3_end
  let above = ends gt (supply / 2)
  let high = above * middle + (1 - above) * high
  let low = above * low + (1 - above) * middle
  destroy all
end
let trip = (low + high) / 2
echo "level trip" > trip.txt
let k = 0
while k < 4
  let value = trip[k]
  echo "$&k $&value" >> trip.txt
  let k = k + 1
end
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
