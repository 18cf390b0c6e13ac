comparator on the ladder: trip point, decision time, memory, common-mode shift, bound, power

* supplies
vsup vsup 0 {vddd}
rsup vsup vddd 1
vana vdda 0 {vdd}
rana vdda 0 1meg

* references and ladder, +0.3 V level
vrefp vrp 0 0.8
rrefp vrp vrefp 5
vrefn vrn 0 0.4
rrefn vrn vrefn 5
xlad vrefp vrefn t7 t5 t3 t1 0 ladder

* input through 100 Ohm a side, plus a stepped part for the previous decision and the power run
vinp vip0 0 dc 0.75
vtogp vip vip0 pulse(0 0 17.9n 200p 200p 100n 200n)
rinp vip inp 100
vinn vin0 0 dc 0.45
vtogn vin vin0 pulse(0 0 17.9n 200p 200p 100n 200n)
rinn vin inn 100

* PHI1D starts in reset and falls at 5.05 ns and 30.05 ns (50 %)
vphi vph 0 pulse({vddd} 0 5n 100p 100p 13n 25n)
rphi vph phi1d 50

xdut vddd 0 inp inn t7 t1 phi1d q done comparator

* bound replica and release cell on their own supply; the other three DONE inputs are held high
vsupb vsupb 0 {vddd}
rsupb vsupb vdddb 1
xrep vdddb 0 ovp ovn ovn ovn phi1d bq bdone comparator
xrel vdddb 0 done vdddb vdddb vdddb bdone ovp ovn rel arm release

.control
set num_threads=1
save v(q) v(done) v(phi1d) v(inp) v(vsup) i(vsup) i(vsupb) v(rel) v(arm) v(xrel.bln)

* trip point by bisection over the second decision, at three input common modes
set ok = 1
let cms = vector(3)
let cms[0] = 0.6
let cms[1] = 0.57
let cms[2] = 0.63
foreach n 0 1 2
  let vcm = cms[$n]
  set vcm = "$&vcm"
  set lo = 0.25
  set hi = 0.35
  repeat 14
    let mid = ($lo + $hi) / 2
    let vp = $vcm + mid / 2
    let vn = $vcm - mid / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 2p 32n
    let qend = -1
    meas tran qend find v(q) at=31.9n
    meas tran vsupply find v(vsup) at=1n
    if qend < -0.5
      set ok = 0
    end
    if qend > vsupply / 2
      set hi = "$&mid"
    else
      set lo = "$&mid"
    end
    destroy all
  end
  let trip = ($lo + $hi) / 2
  set trip$n = "$&trip"
end
* memory of the last decision: a bisection within 0.2 mV of the level with the
* first decision 10 mV above and then 10 mV below it
foreach side 1 2
  let pre = (3 - 2 * $side) * 10m
  let pren = -pre
  let lo_start = $trip0 - 0.2m
  let hi_start = $trip0 + 0.2m
  set lo = "$&lo_start"
  set hi = "$&hi_start"
  repeat 10
    let mid = ($lo + $hi) / 2
    let vp = 0.6 + mid / 2
    let vn = 0.6 - mid / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    alter @vtogp[pulse] = [ $&pre 0 17.9n 200p 200p 100n 200n ]
    alter @vtogn[pulse] = [ $&pren 0 17.9n 200p 200p 100n 200n ]
    tran 2p 32n
    let qend = -1
    meas tran qend find v(q) at=31.9n
    meas tran vsupply find v(vsup) at=1n
    if qend < -0.5
      set ok = 0
    end
    if qend > vsupply / 2
      set hi = "$&mid"
    else
      set lo = "$&mid"
    end
    destroy all
  end
  let trip = ($lo + $hi) / 2
  set memory$side = "$&trip"
end
let memory_uv = abs($memory1 - $memory2) * 1e6
echo "memory_uv = $&memory_uv"
alter @vtogp[pulse] = [ 0 0 17.9n 200p 200p 100n 200n ]
alter @vtogn[pulse] = [ 0 0 17.9n 200p 200p 100n 200n ]

let level_mv = ($trip0 - 0.3) * 1000
let shift_lo = abs($trip1 - $trip0)
let shift_hi = abs($trip2 - $trip0)
let level_shift_mv = 1000 * shift_lo
if shift_hi > shift_lo
  let level_shift_mv = 1000 * shift_hi
end
let level_low_mv = ($trip1 - 0.3) * 1000
let level_high_mv = ($trip2 - 0.3) * 1000
echo "level_mv = $&level_mv"
echo "level_cm570_mv = $&level_low_mv"
echo "level_cm630_mv = $&level_high_mv"
echo "level_shift_mv = $&level_shift_mv"

* decision time and kickback at 0.1 mV either side of the trip point. The first
* decision goes the other way, so Q must change and DONE can be timed against it.
set worst = 0
set kick = 0
set margin = 1
set bound = 0
set slack = 1
foreach sign 1 -1
  let vid = $trip0 + $sign * 0.1m
  let vp = 0.6 + vid / 2
  let vn = 0.6 - vid / 2
  let pre = -$sign * 10m
  let pren = $sign * 10m
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  alter @vtogp[pulse] = [ $&pre 0 17.9n 200p 200p 100n 200n ]
  alter @vtogn[pulse] = [ $&pren 0 17.9n 200p 200p 100n 200n ]
  tran 2p 32n
  meas tran vsupply find v(vsup) at=1n
  let half = vsupply / 2
  let tdone = -1
  let tphi = -1
  let tq = -1
  meas tran tdone when v(done)=$&half rise=2
  meas tran tphi when v(phi1d)=$&half fall=2
  meas tran tq when v(q)=$&half cross=last
  let tbound = -1
  meas tran tbound when v(xrel.bln)=$&half fall=2
  meas tran inpmax max v(inp) from=29n to=32n
  meas tran inpmin min v(inp) from=29n to=32n
  if tdone > tphi and tphi > 0 and tq > tphi
    let tdn = (tdone - tphi) * 1e9
    if tdn > $worst
      set worst = "$&tdn"
    end
    let mrg = (tdone - tq) * 1e9
    if mrg < $margin
      set margin = "$&mrg"
    end
    let tbn = (tbound - tphi) * 1e9
    if tbn > $bound
      set bound = "$&tbn"
    end
    let slk = tbn - tdn
    if slk < $slack
      set slack = "$&slk"
    end
    if tbound < tphi
      set ok = 0
    end
  else
    set ok = 0
  end
  let kk = abs(inpmax - vp)
  if abs(inpmin - vp) > kk
    let kk = abs(inpmin - vp)
  end
  if kk > $kick
    set kick = "$&kk"
  end
  destroy all
end
if $ok > 0
  let decision_ns = $worst
  let done_margin_ns = $margin
  echo "decision_ns = $&decision_ns"
  echo "done_margin_ns = $&done_margin_ns"
  let bound_ns = $bound
  let bound_margin_ns = $slack
  echo "bound_ns = $&bound_ns"
  echo "bound_margin_ns = $&bound_margin_ns"
else
  echo "a decision or a trip step did not complete"
end
let kickback_mv = $kick * 1000
echo "kickback_mv = $&kickback_mv"

* power over four periods, the decision alternating 10 mV about the trip point
let vp = 0.6 + $trip0 / 2
let vn = 0.6 - $trip0 / 2
alter vinp dc = $&vp
alter vinn dc = $&vn
alter @vtogp[pulse] = [ 5m -5m 17.9n 200p 200p 12.3n 25n ]
alter @vtogn[pulse] = [ -5m 5m 17.9n 200p 200p 12.3n 25n ]
tran 2p 110n
let iavg = 0
meas tran iavg avg i(vsup) from=8.05n to=108.05n
meas tran vsupply find v(vsup) at=1n
let power_uw = -iavg * vsupply * 1e6
echo "power_uw = $&power_uw"
meas tran iboundavg avg i(vsupb) from=8.05n to=108.05n
let bound_power_uw = -iboundavg * vsupply * 1e6
echo "bound_power_uw = $&bound_power_uw"
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
