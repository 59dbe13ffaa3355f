* ansdft4: one radix-4 stage of a sampled-analog FFT

.subckt ansdft4 inp inn clk pd coef0 coef1 coef2 x0p x0n x1rp x1rn x1ip x1in x2p x2n wp wn valid vdd vss

xbias pd ready vcm ib_m0 ib_m1 ib_m2 ib_m3 ib_w ib_f0 ib_f1 ib_f2 ib_f3 ib_f4 vdd vss bias

xdelay inp inn r0p r0n r1p r1n r2p r2n r3p r3n ld_a0 ld_a1 ld_a2 ld_a3 ld_b0 ld_b1 ld_b2 ld_b3
+ rd_a rd_b eq pd vdd vss delay_line

xmatrix ib_m0 ib_m1 ib_m2 ib_m3 vcm r0p r0n r1p r1n r2p r2n r3p r3n
+ a0p a0n a1rp a1rn a1ip a1in a2p a2n vdd vss matrix

xweight ib_w a1rp a1rn sel0 sel1 sel2 sel3 awp awn vdd vss weight_unit

* followers
xf0 ib_f0 a0p a0n x0p x0n vdd vss follower
xf1r ib_f1 a1rp a1rn x1rp x1rn vdd vss follower
xf1i ib_f2 a1ip a1in x1ip x1in vdd vss follower
xf2 ib_f3 a2p a2n x2p x2n vdd vss follower
xfw ib_f4 awp awn wp wn vdd vss follower

* the logic comes after every analog block, so a mismatch sample draws the same values for the
* analog devices whether the sequencer is simulated as kit cells or co-simulated
xsequencer clk pd ready coef0 coef1 coef2 ld_a0 ld_a1 ld_a2 ld_a3 ld_b0 ld_b1 ld_b2 ld_b3
+ rd_a rd_b eq sel0 sel1 sel2 sel3 valid vdd vss sequencer

* estimated wire loads between blocks
cw_a0p a0p vss 15f
cw_a0n a0n vss 15f
cw_a1rp a1rp vss 25f
cw_a1rn a1rn vss 25f
cw_a1ip a1ip vss 15f
cw_a1in a1in vss 15f
cw_a2p a2p vss 15f
cw_a2n a2n vss 15f
cw_awp awp vss 15f
cw_awn awn vss 15f
cw_vcm vcm vss 40f
cw_ready ready vss 10f
cw_sel0 sel0 vss 20f
cw_sel1 sel1 vss 20f
cw_sel2 sel2 vss 20f
cw_sel3 sel3 vss 20f

.ends ansdft4
