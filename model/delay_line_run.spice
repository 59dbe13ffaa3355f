.save v(xdelay.xa0.holdp) v(xdelay.xa0.holdn) v(xdelay.xa1.holdp) v(xdelay.xa1.holdn)
+ v(xdelay.xa2.holdp) v(xdelay.xa2.holdn) v(xdelay.xa3.holdp) v(xdelay.xa3.holdn)
+ v(xdelay.xb0.holdp) v(xdelay.xb0.holdn) v(xdelay.xb1.holdp) v(xdelay.xb1.holdn)
+ v(xdelay.xb2.holdp) v(xdelay.xb2.holdn) v(xdelay.xb3.holdp) v(xdelay.xb3.holdn)
+ v(r0p) v(r0n) v(r1p) v(r1n) v(r2p) v(r2n) v(r3p) v(r3n)
+ v(a0p) v(a0n) v(a1rp) v(a1rn) v(a1ip) v(a1in) v(a2p) v(a2n) v(eq)

* Newton tolerance of the stage testbench, and the step bounded to 0.2 ns. With the co-simulated logic
* ngspice takes xtrtol in place of trtol, and the phase drivers' edges set most of the time points. At tt
* the hold gains lie within 0.026% of a run at xtrtol 10 (2.7 times the time), against 0.040% at xtrtol
* 100 (1.25 times); a 0.4 ns bound moves them by 0.07%, and xtrtol 1000 or reltol 1e-4 by 0.8%.
.option klu reltol=1e-5 trtol=300 xtrtol=300
.tran 0.2n {stop_time} 0 0.2n

.control
run
let ha0 = v(xdelay.xa0.holdp) - v(xdelay.xa0.holdn)
let ha1 = v(xdelay.xa1.holdp) - v(xdelay.xa1.holdn)
let ha2 = v(xdelay.xa2.holdp) - v(xdelay.xa2.holdn)
let ha3 = v(xdelay.xa3.holdp) - v(xdelay.xa3.holdn)
let hb0 = v(xdelay.xb0.holdp) - v(xdelay.xb0.holdn)
let hb1 = v(xdelay.xb1.holdp) - v(xdelay.xb1.holdn)
let hb2 = v(xdelay.xb2.holdp) - v(xdelay.xb2.holdn)
let hb3 = v(xdelay.xb3.holdp) - v(xdelay.xb3.holdn)
let l0 = v(r0p) - v(r0n)
let l1 = v(r1p) - v(r1n)
let l2 = v(r2p) - v(r2n)
let l3 = v(r3p) - v(r3n)
let a0 = v(a0p) - v(a0n)
let a1r = v(a1rp) - v(a1rn)
let a1i = v(a1ip) - v(a1in)
let a2 = v(a2p) - v(a2n)
set wr_singlescale
set wr_vecnames
* eq is an operator in ngspice expressions, so its node is named in quotes
let frame = v("eq")
wrdata delay_line.txt ha0 ha1 ha2 ha3 hb0 hb1 hb2 hb3 l0 l1 l2 l3 a0 a1r a1i a2 frame

* hold capacitors of this run, each side
let cap_a0p = @c.xdelay.xa0.xcp.c1[capacitance]
echo "cap_a0p = $&cap_a0p"
let cap_a0n = @c.xdelay.xa0.xcn.c1[capacitance]
echo "cap_a0n = $&cap_a0n"
let cap_a1p = @c.xdelay.xa1.xcp.c1[capacitance]
echo "cap_a1p = $&cap_a1p"
let cap_a1n = @c.xdelay.xa1.xcn.c1[capacitance]
echo "cap_a1n = $&cap_a1n"
let cap_a2p = @c.xdelay.xa2.xcp.c1[capacitance]
echo "cap_a2p = $&cap_a2p"
let cap_a2n = @c.xdelay.xa2.xcn.c1[capacitance]
echo "cap_a2n = $&cap_a2n"
let cap_a3p = @c.xdelay.xa3.xcp.c1[capacitance]
echo "cap_a3p = $&cap_a3p"
let cap_a3n = @c.xdelay.xa3.xcn.c1[capacitance]
echo "cap_a3n = $&cap_a3n"
let cap_b0p = @c.xdelay.xb0.xcp.c1[capacitance]
echo "cap_b0p = $&cap_b0p"
let cap_b0n = @c.xdelay.xb0.xcn.c1[capacitance]
echo "cap_b0n = $&cap_b0n"
let cap_b1p = @c.xdelay.xb1.xcp.c1[capacitance]
echo "cap_b1p = $&cap_b1p"
let cap_b1n = @c.xdelay.xb1.xcn.c1[capacitance]
echo "cap_b1n = $&cap_b1n"
let cap_b2p = @c.xdelay.xb2.xcp.c1[capacitance]
echo "cap_b2p = $&cap_b2p"
let cap_b2n = @c.xdelay.xb2.xcn.c1[capacitance]
echo "cap_b2n = $&cap_b2n"
let cap_b3p = @c.xdelay.xb3.xcp.c1[capacitance]
echo "cap_b3p = $&cap_b3p"
let cap_b3n = @c.xdelay.xb3.xcn.c1[capacitance]
echo "cap_b3n = $&cap_b3n"
.endc
