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

* estimated wire loads between blocks, as in the stage
cw_a0p a0p 0 15f
cw_a0n a0n 0 15f
cw_a1rp a1rp 0 25f
cw_a1rn a1rn 0 25f
cw_a1ip a1ip 0 15f
cw_a1in a1in 0 15f
cw_a2p a2p 0 15f
cw_a2n a2n 0 15f
cw_awp awp 0 15f
cw_awn awn 0 15f
cw_vcm vcm 0 40f
cw_sel0 sel0 0 20f
cw_sel1 sel1 0 20f
cw_sel2 sel2 0 20f
cw_sel3 sel3 0 20f

* bias and delay-line power-down from bench sources through 1 k, and the input through 500 ohm
vpd pdsrc 0 0
rpd pdsrc pd 1k
rpd_line s_pd_line pd_line 1k
rinp srcp inp 500
rinn srcn inn 500
