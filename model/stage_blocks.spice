* the stage's blocks in the stage's own order, so that under one seed each kit device here draws the
* same mismatch as in the stage; a run's other kit devices come after this file
xbias pd ready vcm ib_m0 ib_m1 ib_m2 ib_m3 ib_w ib_f0 ib_f1 ib_f2 ib_f3 ib_f4 vdd 0 bias
xdelay inp inn r0p r0n r1p r1n r2p r2n r3p r3n ld_a0 ld_a1 ld_a2 ld_a3 ld_b0 ld_b1 ld_b2 ld_b3 rd_a rd_b eq pd_line vdd 0
+ delay_line
xmatrix ib_m0 ib_m1 ib_m2 ib_m3 vcm r0p r0n r1p r1n r2p r2n r3p r3n a0p a0n a1rp a1rn a1ip a1in a2p a2n vdd 0 matrix
xweight ib_w a1rp a1rn sel0 sel1 sel2 sel3 awp awn vdd 0 weight_unit
xf0 ib_f0 a0p a0n x0p x0n vdd 0 follower
xf1r ib_f1 a1rp a1rn x1rp x1rn vdd 0 follower
xf1i ib_f2 a1ip a1in x1ip x1in vdd 0 follower
xf2 ib_f3 a2p a2n x2p x2n vdd 0 follower
xfw ib_f4 awp awn wp wn vdd 0 follower

* loads
cready ready 0 5f
cx0p x0p 0 200f
cx0n x0n 0 200f
cx1rp x1rp 0 200f
cx1rn x1rn 0 200f
cx1ip x1ip 0 200f
cx1in x1in 0 200f
cx2p x2p 0 200f
cx2n x2n 0 200f
cwp wp 0 200f
cwn wn 0 200f

* bench sources through 1 k, and the input through 500 ohm
vpd pdsrc 0 0
rpd pdsrc pd 1k
rpd_line s_pd_line pd_line 1k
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
rinp srcp inp 500
rinn srcn inn 500
rsel0 s_sel0 sel0 1k
rsel1 s_sel1 sel1 1k
rsel2 s_sel2 sel2 1k
rsel3 s_sel3 sel3 1k
