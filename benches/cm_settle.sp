MEGRA output common mode after enable, under alternating full-scale residues

.include ../spice/megra.sp
.include lib/stage.sp

* supplies through 1 Ohm
vsupply_a supply_a 0 {vdd}
rsupply_a supply_a vdda 1
vsupply_d supply_d 0 {vddd}
rsupply_d supply_d vddd 1

* EN is low for two clocks only. The operating point already has the bias off,
* and the fast start holds the sense capacitors at VCM and CMC at VCTRL = 0 from
* the first clock, so a longer EN low ends in the same state (a 1 us EN low was
* checked against it with a held input). EN rises with PHI1, at the start of the
* third conversion.
.param enable_at = 50n
ven en_source 0 pwl(0 0 {enable_at} 0 {enable_at + 0.1n} {vddd})
ren en_source en 50

xdut vdda vddd 0 vinp vinn voutp voutn vrefp vrefn vcm phi1 phi2 en d2 d1 d0 megra

.control
let period = 25e-9
let enable_at = 50e-9
let after = 16

* Zero input while EN is low, then -0.6 V and +0.6 V in turn from the conversion
* that EN starts. The next stage's DAC levels alternate in step, so its kick
* opposes every residue, as in the residue bench.
let first = enable_at / period
let total = first + after
let wave_p = vector(4 * total)
let wave_n = vector(4 * total)
let k = 0
while k < total
  let vin = 0
  if k >= first
    let vin = -0.6 + 1.2 * (k - first - 2 * floor((k - first) / 2))
  end
  let wave_p[4 * k] = k * period + 0.2e-9
  let wave_p[4 * k + 1] = 0.6 + vin / 2
  let wave_p[4 * k + 2] = (k + 1) * period
  let wave_p[4 * k + 3] = 0.6 + vin / 2
  let wave_n[4 * k] = k * period + 0.2e-9
  let wave_n[4 * k + 1] = 0.6 - vin / 2
  let wave_n[4 * k + 2] = (k + 1) * period
  let wave_n[4 * k + 3] = 0.6 - vin / 2
  let k = k + 1
end
alter @vinp[pwl] = wave_p
alter @vinn[pwl] = wave_n

save v(voutp) v(voutn) v(vcm) v(xdut.xcore.xamp.cmc) v(xdut.xcore.xamp.vctrl)
save v(xdut.xcore.xamp.xbias.nr) v(xdut.xcore.xamp.vbn) v(xdut.xcore.xamp.vbp) v(vdda)
let stop = total * period
tran 50p $&stop 0 250p
let common = (v(voutp) + v(voutn)) / 2 - v(vcm)

* Common mode and the CMFB levels at the end of every phase after enable, where
* the next stage samples, and the extremes of the CM error inside that phase.
* PHI1 ends at 11.9 ns and PHI2 at 24.4 ns of each period.
echo "time cm target phase cmc vctrl high low" > common_mode.txt
let k = 0
while k < 2 * after
  let odd = k - 2 * floor(k / 2)
  let start = enable_at + floor(k / 2) * period + odd * 12.6e-9
  let at = enable_at + floor(k / 2) * period + 11.85e-9 + odd * 12.55e-9
  meas tran cm_p find v(voutp) at=$&at
  meas tran cm_n find v(voutn) at=$&at
  meas tran target find v(vcm) at=$&at
  meas tran cmc find v(xdut.xcore.xamp.cmc) at=$&at
  meas tran vctrl find v(xdut.xcore.xamp.vctrl) at=$&at
  meas tran high max common from=$&start to=$&at
  meas tran low min common from=$&start to=$&at
  let cm = (cm_p + cm_n) / 2
  let phase = 1 + odd
  let since = at - enable_at
  echo "$&since $&cm $&target $&phase $&cmc $&vctrl $&high $&low" >> common_mode.txt
  let cm_p = 1e9
  let cm_n = 1e9
  let target = 1e9
  let cmc = 1e9
  let vctrl = 1e9
  let high = 1e9
  let low = 1e9
  let k = k + 1
end

* Core current and the VBN and VBP lines every nanosecond. The extracted core
* renumbers its devices, so the core current is read as the drop on RB and the
* lines as their voltages (VBP from VDDA).
echo "time reference vbn_line vbp_line" > bias.txt
let k = 0
while k < after * period / 1e-9
  let at = enable_at + k * 1e-9
  meas tran reference find v(xdut.xcore.xamp.xbias.nr) at=$&at
  meas tran vbn_line find v(xdut.xcore.xamp.vbn) at=$&at
  meas tran vbp_drop find v(xdut.xcore.xamp.vbp) at=$&at
  meas tran vdda_at find v(vdda) at=$&at
  let vbp_line = vdda_at - vbp_drop
  let since = k * 1e-9
  echo "$&since $&reference $&vbn_line $&vbp_line" >> bias.txt
  let reference = 1e9
  let vbn_line = 1e9
  let vbp_line = 1e9
  let k = k + 1
end
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
