* input stream through 500 ohm a side
rinp srcp inp 500
rinn srcn inn 500

* phases from bench sources through 1 k
rld_a0 s_ld_a0 ld_a0 1k
rld_a1 s_ld_a1 ld_a1 1k
rld_a2 s_ld_a2 ld_a2 1k
rld_a3 s_ld_a3 ld_a3 1k
rld_b0 s_ld_b0 ld_b0 1k
rld_b1 s_ld_b1 ld_b1 1k
rld_b2 s_ld_b2 ld_b2 1k
rld_b3 s_ld_b3 ld_b3 1k
rrd_a s_rd_a rd_a 1k
rrd_b s_rd_b rd_b 1k
req s_eq eq 1k

* bias
vpd pdsrc 0 0
rpd pdsrc pd 1k
xbias pd ready vcm ib_m0 ib_m1 ib_m2 ib_m3 ib_w ib_f0 ib_f1 ib_f2 ib_f3 ib_f4 vdd 0 bias
cready ready 0 5f

* the delay line, its read lines loaded by the matrix, the matrix by its followers
xdelay inp inn r0p r0n r1p r1n r2p r2n r3p r3n ld_a0 ld_a1 ld_a2 ld_a3 ld_b0 ld_b1 ld_b2 ld_b3 rd_a rd_b eq pd vdd 0
+ delay_line
xmatrix ib_m0 ib_m1 ib_m2 ib_m3 vcm r0p r0n r1p r1n r2p r2n r3p r3n a0p a0n a1rp a1rn a1ip a1in a2p a2n vdd 0 matrix
xf0 ib_f0 a0p a0n x0p x0n vdd 0 follower
xf1r ib_f1 a1rp a1rn x1rp x1rn vdd 0 follower
xf1i ib_f2 a1ip a1in x1ip x1in vdd 0 follower
xf2 ib_f3 a2p a2n x2p x2n vdd 0 follower
cx0p x0p 0 200f
cx0n x0n 0 200f
cx1rp x1rp 0 200f
cx1rn x1rn 0 200f
cx1ip x1ip 0 200f
cx1in x1in 0 200f
cx2p x2p 0 200f
cx2n x2n 0 200f

.save v(xdelay.xa0.holdp) v(xdelay.xa0.holdn) v(xdelay.xa1.holdp) v(xdelay.xa1.holdn)
+ v(xdelay.xa2.holdp) v(xdelay.xa2.holdn) v(xdelay.xa3.holdp) v(xdelay.xa3.holdn)
+ v(xdelay.xb0.holdp) v(xdelay.xb0.holdn) v(xdelay.xb1.holdp) v(xdelay.xb1.holdn)
+ v(xdelay.xb2.holdp) v(xdelay.xb2.holdn) v(xdelay.xb3.holdp) v(xdelay.xb3.holdn)
+ v(r0p) v(r0n) v(r1p) v(r1n) v(r2p) v(r2n) v(r3p) v(r3n)

* the step stays bounded to 0.1 ns, because a 0.5 ns bound moved the held samples by 0.1 to 0.2%;
* the Newton and truncation tolerances are the stage testbench's
.option klu reltol=1e-5 trtol=100
.tran 0.1n {stop_time} 0 0.1n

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
set wr_singlescale
set wr_vecnames
wrdata delay_line.txt ha0 ha1 ha2 ha3 hb0 hb1 hb2 hb3 l0 l1 l2 l3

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
