MEGRA output common mode after enable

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
* checked against it). EN rises on a PHI1 edge.
.param enable_at = 50n
ven en_source 0 pwl(0 0 {enable_at} 0 {enable_at + 0.1n} {vddd})
ren en_source en 50

xdut vdda vddd 0 vinp vinn voutp voutn vrefp vrefn vcm phi1 phi2 en d2 d1 d0 megra

.control
let period = 25e-9
let enable_at = 50e-9
* 12 clocks: the CM settles within about 150 ns, and the rest shows it settled
let after = 12

* held input, 100 mV from the nearest decision level
alter @vinp[pwl] = [ 0 0.7 1 0.7 ]
alter @vinn[pwl] = [ 0 0.5 1 0.5 ]

save v(voutp) v(voutn) v(vcm) v(xdut.xcore.xamp.cmc) v(xdut.xcore.xamp.vctrl)
save v(xdut.xcore.xamp.xbias.nr) v(xdut.xcore.xamp.vbn) v(xdut.xcore.xamp.vbp) v(vdda)
let stop = enable_at + after * period
tran 50p $&stop 0 250p

* common mode and the CMFB levels at the end of every phase after enable
echo "time cm target phase cmc vctrl" > common_mode.txt
let k = 0
while k < 2 * after
  let odd = k - 2 * floor(k / 2)
  let at = enable_at + floor(k / 2) * period + 11.85e-9 + odd * 12.55e-9
  meas tran cm_p find v(voutp) at=$&at
  meas tran cm_n find v(voutn) at=$&at
  meas tran target find v(vcm) at=$&at
  meas tran cmc find v(xdut.xcore.xamp.cmc) at=$&at
  meas tran vctrl find v(xdut.xcore.xamp.vctrl) at=$&at
  let cm = (cm_p + cm_n) / 2
  let phase = 1 + odd
  let since = at - enable_at
  echo "$&since $&cm $&target $&phase $&cmc $&vctrl" >> common_mode.txt
  let cm_p = 1e9
  let cm_n = 1e9
  let target = 1e9
  let cmc = 1e9
  let vctrl = 1e9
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
