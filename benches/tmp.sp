tmp logic check
.include ../spice/logic_test.sp
vd vddd 0 {vddd}
vdd vdda 0 {vdd}
va3 a3 0 0
va2 a2 0 pwl(0 0 5n 0 5.1n {vddd})
va1 a1 0 {vddd}
va0 a0 0 {vddd}
vk k 0 pwl(0 0 2n 0 2.1n {vddd})
ven en 0 pwl(0 0 1n 0 1.1n {vddd})
vphi phi1 0 pulse(0 {vddd} 3n 100p 100p 5n 10n)
x1 vddd 0 a3 a2 a1 a0 k k k k en phi1 sap saz san sbp sbz sbn d2 d1 d0 fast logic_wrap
.control
tran 10p 40n
meas tran fast_0p5 find v(fast) at=0.5n
echo "fast_0p5 = $&fast_0p5"
meas tran fast_2 find v(fast) at=2n
echo "fast_2 = $&fast_2"
meas tran fast_3p5 find v(fast) at=3.5n
echo "fast_3p5 = $&fast_3p5"
meas tran fast_4 find v(fast) at=4n
echo "fast_4 = $&fast_4"
meas tran fast_6 find v(fast) at=6n
echo "fast_6 = $&fast_6"
meas tran fast_12 find v(fast) at=12n
echo "fast_12 = $&fast_12"
meas tran fast_14 find v(fast) at=14n
echo "fast_14 = $&fast_14"
meas tran fast_24 find v(fast) at=24n
echo "fast_24 = $&fast_24"
meas tran fast_39 find v(fast) at=39n
echo "fast_39 = $&fast_39"
.endc
.end
