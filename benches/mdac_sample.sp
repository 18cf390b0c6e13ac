mdac sampling, phi1d, DAC settling and driver power

* supplies and references
vdda vdda 0 {vdd}
rdda vdda 0 1meg
vd vddd_source 0 {vddd}
rd vddd_source vddd 1
vrp vrefp_source 0 0.8
rrp vrefp_source vrefp 5
vrn vrefn_source 0 0.4
rrn vrefn_source vrefn 5
vcm vcm_source 0 0.6
rcm vcm_source vcm 5
vcmi vcmi_source 0 0.7
rcmi vcmi_source vcmi 5

* clocks, 40 MHz, 11.9 ns high, 0.6 ns gaps; phi1 starts high so that the operating point has no floating plate
vp1 phi1_source 0 pulse({vddd} 0 12.9n 100p 100p 13n 25n)
rp1 phi1_source phi1 50
vp2 phi2_source 0 pulse(0 {vddd} 13.5n 100p 100p 11.8n 25n)
rp2 phi2_source phi2 50

* input and selects
vip vinp_source 0 pwl(0 0.6 20n 0.6 20.2n 0.3 45n 0.3 45.2n 0.9 70n 0.9 70.2n 0.55 95n 0.55 95.2n 0.45 120n 0.45 120.2n 0.65 145n 0.65 145.2n 0.75 170n 0.75 170.2n 0.6)
vin vinn_source 0 pwl(0 0.6 20n 0.6 20.2n 0.9 45n 0.9 45.2n 0.3 70n 0.3 70.2n 0.65 95n 0.65 95.2n 0.75 120n 0.75 120.2n 0.55 145n 0.55 145.2n 0.45 170n 0.45 170.2n 0.6)
rip vinp_source vinp 100
rin vinn_source vinn 100
vsap sap_source 0 pwl(0 0 64.5n 0 64.6n {vddd} 76.5n {vddd} 76.6n 0 139.5n 0 139.6n {vddd} 151.5n {vddd} 151.6n 0 164.5n 0 164.6n {vddd} 176.5n {vddd} 176.6n 0)
rsap sap_source sap 50
vsaz saz_source 0 pwl(0 0 14.5n 0 14.6n {vddd} 26.5n {vddd} 26.6n 0 89.5n 0 89.6n {vddd} 101.5n {vddd} 101.6n 0 114.5n 0 114.6n {vddd} 126.5n {vddd} 126.6n 0 189.5n 0 189.6n {vddd} 201.5n {vddd} 201.6n 0)
rsaz saz_source saz 50
vsan san_source 0 pwl(0 0 39.5n 0 39.6n {vddd} 51.5n {vddd} 51.6n 0)
rsan san_source san 50
vsbp sbp_source 0 pwl(0 0 64.5n 0 64.6n {vddd} 76.5n {vddd} 76.6n 0)
rsbp sbp_source sbp 50
vsbz sbz_source 0 pwl(0 0 14.5n 0 14.6n {vddd} 26.5n {vddd} 26.6n 0 139.5n 0 139.6n {vddd} 151.5n {vddd} 151.6n 0 164.5n 0 164.6n {vddd} 176.5n {vddd} 176.6n 0 189.5n 0 189.6n {vddd} 201.5n {vddd} 201.6n 0)
rsbz sbz_source sbz 50
vsbn sbn_source 0 pwl(0 0 39.5n 0 39.6n {vddd} 51.5n {vddd} 51.6n 0 89.5n 0 89.6n {vddd} 101.5n {vddd} 101.6n 0 114.5n 0 114.6n {vddd} 126.5n {vddd} 126.6n 0)
rsbn sbn_source sbn 50

x1 vddd 0 vinp vinn vrefp vrefn vcm vcmi phi1 phi2 sap saz san sbp sbz sbn sump sumn voutp voutn phi1d mdac

* four comparator clock inputs and their wire
cphi1d phi1d 0 50f

* outputs loaded as by the next stage, loop left open: the residue bench closes it with the real OTA
rop voutp vcm_source 1meg
ron voutn vcm_source 1meg
cloadp voutp vcm_source 400f
cloadn voutn vcm_source 400f

* second copy with held summing nodes: the plate steps from 0.3 V to VREFP
vd2 vddd2_source 0 {vddd}
rd2 vddd2_source vddd2 1
vp12 phi1_source2 0 pulse({vddd} 0 12.9n 100p 100p 13n 25n)
rp12 phi1_source2 phi1b 50
vp22 phi2_source2 0 pulse(0 {vddd} 13.5n 100p 100p 11.8n 25n)
rp22 phi2_source2 phi2b 50
rip2 vinp_source2 vinp2 100
rin2 vinn_source2 vinn2 100
vip2 vinp_source2 0 0.3
vin2 vinn_source2 0 0.9
vsel2 select2_source 0 pwl(0 0 14.5n 0 14.6n {vddd} 26.5n {vddd} 26.6n 0 39.5n 0 39.6n {vddd} 51.5n {vddd} 51.6n 0 64.5n 0 64.6n {vddd} 76.5n {vddd} 76.6n 0 89.5n 0 89.6n {vddd} 101.5n {vddd} 101.6n 0 114.5n 0 114.6n {vddd} 126.5n {vddd} 126.6n 0 139.5n 0 139.6n {vddd} 151.5n {vddd} 151.6n 0 164.5n 0 164.6n {vddd} 176.5n {vddd} 176.6n 0 189.5n 0 189.6n {vddd} 201.5n {vddd} 201.6n 0)
rsel2 select2_source select2 50
x2 vddd2 0 vinp2 vinn2 vrefp vrefn vcm vcmi phi1b phi2b select2 0 0 0 0 select2 sump2 sumn2 voutp2 voutn2 phi1d2 mdac
cphi1d2 phi1d2 0 50f
rhp sump2 vcmi 10
rhn sumn2 vcmi 10
rop2 voutp2 vcm_source 1meg
ron2 voutn2 vcm_source 1meg
cop2 voutp2 vcm_source 400f
con2 voutn2 vcm_source 400f

.save v(phi1) v(phi1d) v(vddd_source) i(vd) v(voutp) v(voutn)
+ v(x1.plate_a_p) v(x1.plate_b_p) v(x1.plate_a_n) v(x1.plate_b_n) v(sump) v(vcmi)
+ v(x2.plate_a_p) v(vrefp) v(select2)

.control
tran 5p 201n

let supply = 0
meas tran supply find v(vddd_source) at=1n
if supply = 0
  echo "supply level not found"
  quit 1
end
let half = supply/2
compose input_plan values 0.60 0.30 0.90 0.55 0.45 0.65 0.75 0.60

* phi1d delay, both edges of the fourth period
let phi1d_rise = -1
let phi1d_fall = -1
meas tran phi1d_rise trig v(phi1) val=$&half rise=4 targ v(phi1d) val=$&half rise=4
meas tran phi1d_fall trig v(phi1) val=$&half fall=4 targ v(phi1d) val=$&half fall=4
let rise_ps = phi1d_rise*1e12
let fall_ps = phi1d_fall*1e12
if phi1d_rise > 0 & phi1d_fall > 0
  echo "phi1d_rise_ps = $&rise_ps"
  echo "phi1d_fall_ps = $&fall_ps"
  let worst = max(rise_ps, fall_ps)
  let least = min(rise_ps, fall_ps)
  echo "phi1d_delay_ps = $&worst"
  echo "phi1d_delay_min_ps = $&least"
end

* sampling time constant from the 10 % and 1 % points of each plate step
let tau_worst = 0
let tau_count = 0
let k = 1
while k < 8
  let t_start = k*25e-9 + 1.05e-9
  let t_end = k*25e-9 + 12.95e-9
  let target_p = input_plan[k]
  let target_n = 1.2 - input_plan[k]
  let index = 0
  foreach plate plate_a_p plate_b_p plate_a_n plate_b_n
    let index = index + 1
    let target = target_p
    if index > 2
      let target = target_n
    end
    let start = -10
    meas tran start find v(x1.$plate) at=$&t_start
    let step = start - target
    if start > -10 & abs(step) > 0.1
      let settle = (v(x1.$plate) - target)/step
      let t10 = -1
      let t01 = -1
      meas tran t10 when settle=0.1 from=$&t_start to=$&t_end
      meas tran t01 when settle=0.01 from=$&t_start to=$&t_end
      if t10 > 0 & t01 > t10
        let tau = (t01 - t10)/ln(10)
        let tau_count = tau_count + 1
        if tau > tau_worst
          let tau_worst = tau
        end
      end
    end
  end
  let k = k + 1
end
let tau_ns = tau_worst*1e9
if tau_count > 0
  echo "sample_tau_ns = $&tau_ns"
  echo "sample_steps = $&tau_count"
end

* summing node at the end of phi1
let sum_offset = v(sump) - v(vcmi)
let sum_worst = 0
let checked = 0
let k = 1
while k < 8
  let t_hold = k*25e-9 + 12.9e-9
  let sum_error = -10
  meas tran sum_error find sum_offset at=$&t_hold
  if sum_error > -10
    if abs(sum_error) > sum_worst
      let sum_worst = abs(sum_error)
    end
    let checked = checked + 1
  end
  let k = k + 1
end
let sum_uv = sum_worst*1e6
if checked = 7
  echo "sum_node_error_uv = $&sum_uv"
end

* DAC settling of the held copy, 0.3 V to VREFP in the second phi2
let plate_error = v(vrefp) - v(x2.plate_a_p)
let t_select = -1
let t_settled = -1
meas tran t_select when v(select2)=$&half rise=2
meas tran t_settled when plate_error=1e-4 cross=last from=38n to=50.4n
if t_select > 0 & t_settled > t_select
  let settle_ns = (t_settled - t_select)*1e9
  echo "dac_settle_ns = $&settle_ns"
end

* driver and delay chain power over one period
let supply_current = 1
meas tran supply_current avg i(vd) from=151.05n to=176.05n
if supply_current < 1
  let power = -supply_current*supply*1e6
  echo "power_uw = $&power"
end
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
