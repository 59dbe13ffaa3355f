ansdft4 offset: input-referred offset of every lane at block level
.param vdd=1.8
.include ../spice/delay_line.spice

vsupply vdd 0 {vdd}
vpd pdsrc 0 0
rpd pdsrc pd 1k

* bank A loads zero and bank B the pattern (1, -0.5, -0.25, 0.5) of full range, in alternate frames from 600 ns
* frames 640 to 720 ns are read at code 4, 720 to 800 ns at code 1, 800 to 880 ns at code 2, 880 to 960 ns at code 3
vinp srcp 0 pwl(0 0.9 644.9n 0.9 645.1n 0.95 654.9n 0.95 655.1n 0.875 664.9n 0.875 665.1n 0.8875 674.9n 0.8875 675.1n 0.925 684.9n 0.925 685.1n 0.9 724.9n 0.9 725.1n 0.95 734.9n 0.95 735.1n 0.875 744.9n 0.875 745.1n 0.8875 754.9n 0.8875 755.1n 0.925 764.9n 0.925 765.1n 0.9 804.9n 0.9 805.1n 0.95 814.9n 0.95 815.1n 0.875 824.9n 0.875 825.1n 0.8875 834.9n 0.8875 835.1n 0.925 844.9n 0.925 845.1n 0.9 884.9n 0.9 885.1n 0.95 894.9n 0.95 895.1n 0.875 904.9n 0.875 905.1n 0.8875 914.9n 0.8875 915.1n 0.925 924.9n 0.925 925.1n 0.9)
vinn srcn 0 pwl(0 0.9 644.9n 0.9 645.1n 0.85 654.9n 0.85 655.1n 0.925 664.9n 0.925 665.1n 0.9125 674.9n 0.9125 675.1n 0.875 684.9n 0.875 685.1n 0.9 724.9n 0.9 725.1n 0.85 734.9n 0.85 735.1n 0.925 744.9n 0.925 745.1n 0.9125 754.9n 0.9125 755.1n 0.875 764.9n 0.875 765.1n 0.9 804.9n 0.9 805.1n 0.85 814.9n 0.85 815.1n 0.925 824.9n 0.925 825.1n 0.9125 834.9n 0.9125 835.1n 0.875 844.9n 0.875 845.1n 0.9 884.9n 0.9 885.1n 0.85 894.9n 0.85 895.1n 0.925 904.9n 0.925 905.1n 0.9125 914.9n 0.9125 915.1n 0.875 924.9n 0.875 925.1n 0.9)
rinp srcp inp 500
rinn srcn inn 500

* phases as the sequencer gives them, through a kit-like source impedance
vld_a0 s_ld_a0 0 pulse(0 {vdd} 604.9n 0.2n 0.2n 4.8n 80n)
vld_a1 s_ld_a1 0 pulse(0 {vdd} 614.9n 0.2n 0.2n 4.8n 80n)
vld_a2 s_ld_a2 0 pulse(0 {vdd} 624.9n 0.2n 0.2n 4.8n 80n)
vld_a3 s_ld_a3 0 pulse(0 {vdd} 634.9n 0.2n 0.2n 4.8n 80n)
vld_b0 s_ld_b0 0 pulse(0 {vdd} 644.9n 0.2n 0.2n 4.8n 80n)
vld_b1 s_ld_b1 0 pulse(0 {vdd} 654.9n 0.2n 0.2n 4.8n 80n)
vld_b2 s_ld_b2 0 pulse(0 {vdd} 664.9n 0.2n 0.2n 4.8n 80n)
vld_b3 s_ld_b3 0 pulse(0 {vdd} 674.9n 0.2n 0.2n 4.8n 80n)
vrd_a s_rd_a 0 pwl(0 0 559.9n 0 560.1n {vdd} 604.9n {vdd} 605.1n 0 644.9n 0 645.1n {vdd} 684.9n {vdd} 685.1n 0 724.9n 0 725.1n {vdd} 764.9n {vdd} 765.1n 0 804.9n 0 805.1n {vdd} 844.9n {vdd} 845.1n 0 884.9n 0 885.1n {vdd} 924.9n {vdd} 925.1n 0)
vrd_b s_rd_b 0 pwl(0 0 604.9n 0 605.1n {vdd} 644.9n {vdd} 645.1n 0 684.9n 0 685.1n {vdd} 724.9n {vdd} 725.1n 0 764.9n 0 765.1n {vdd} 804.9n {vdd} 805.1n 0 844.9n 0 845.1n {vdd} 884.9n {vdd} 885.1n 0 924.9n 0 925.1n {vdd} 964.9n {vdd} 965.1n 0)
veq s_eq 0 pwl(0 0 599.9n 0 600.1n {vdd} 604.9n {vdd} 605.1n 0 639.9n 0 640.1n {vdd} 644.9n {vdd} 645.1n 0 679.9n 0 680.1n {vdd} 684.9n {vdd} 685.1n 0 719.9n 0 720.1n {vdd} 724.9n {vdd} 725.1n 0 759.9n 0 760.1n {vdd} 764.9n {vdd} 765.1n 0 799.9n 0 800.1n {vdd} 804.9n {vdd} 805.1n 0 839.9n 0 840.1n {vdd} 844.9n {vdd} 845.1n 0 879.9n 0 880.1n {vdd} 884.9n {vdd} 885.1n 0 919.9n 0 920.1n {vdd} 924.9n {vdd} 925.1n 0)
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
* segments of 9, 8, 5 and 2 units: code 4 up to 720 ns, then codes 1, 2 and 3 for 80 ns each
vsel0 ssel0 0 {vdd}
vsel1 ssel1 0 pwl(0 {vdd} 719.9n {vdd} 720.1n 0 799.9n 0 800.1n {vdd})
vsel2 ssel2 0 pwl(0 {vdd} 719.9n {vdd} 720.1n 0 879.9n 0 880.1n {vdd})
vsel3 ssel3 0 pwl(0 {vdd} 719.9n {vdd} 720.1n 0)
rsel0 ssel0 sel0 1k
rsel1 ssel1 sel1 1k
rsel2 ssel2 sel2 1k
rsel3 ssel3 sel3 1k

xbias pd ready vcm ib_m0 ib_m1 ib_m2 ib_m3 ib_w ib_f0 ib_f1 ib_f2 ib_f3 ib_f4 vdd 0 bias
cready ready 0 5f
xdelay inp inn r0p r0n r1p r1n r2p r2n r3p r3n ld_a0 ld_a1 ld_a2 ld_a3 ld_b0 ld_b1 ld_b2 ld_b3 rd_a rd_b eq pd vdd 0 delay_line
xmatrix ib_m0 ib_m1 ib_m2 ib_m3 vcm r0p r0n r1p r1n r2p r2n r3p r3n a0p a0n a1rp a1rn a1ip a1in a2p a2n vdd 0 matrix
xweight ib_w a1rp a1rn sel0 sel1 sel2 sel3 awp awn vdd 0 weight_unit
xf0 ib_f0 a0p a0n x0p x0n vdd 0 follower
xf1r ib_f1 a1rp a1rn x1rp x1rn vdd 0 follower
xf1i ib_f2 a1ip a1in x1ip x1in vdd 0 follower
xf2 ib_f3 a2p a2n x2p x2n vdd 0 follower
xfw ib_f4 awp awn wp wn vdd 0 follower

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

.save v(x0p) v(x0n) v(x1rp) v(x1rn) v(x1ip) v(x1in) v(x2p) v(x2n) v(wp) v(wn)
.save v(r0p) v(r0n) v(r1p) v(r1n) v(r2p) v(r2n) v(r3p) v(r3n)
.save v(xdelay.xb0.holdp) v(xdelay.xb0.holdn) v(xdelay.xb1.holdp) v(xdelay.xb1.holdn)
.save v(xdelay.xb2.holdp) v(xdelay.xb2.holdn) v(xdelay.xb3.holdp) v(xdelay.xb3.holdn)
* KLU, and reltol 1e-5 with trtol 100 as in the stage testbench: against the default solver at reltol 1e-4
* the nominal offsets moved by under 0.05 uV and the gains by under 0.03%, and the run took 40% less time
.option klu reltol=1e-5 trtol=100
.tran 1n 960n

.control
run
let x0 = v(x0p) - v(x0n)
let x1r = v(x1rp) - v(x1rn)
let x1i = v(x1ip) - v(x1in)
let x2 = v(x2p) - v(x2n)
let w = v(wp) - v(wn)

* zero frame read at 675 ns, pattern frame at 715 ns
meas tran x0_zero find x0 at=675n
meas tran x1r_zero find x1r at=675n
meas tran x1i_zero find x1i at=675n
meas tran x2_zero find x2 at=675n
meas tran w_zero find w at=675n
meas tran x0_step find x0 at=715n
meas tran x1r_step find x1r at=715n
meas tran x1i_step find x1i at=715n
meas tran x2_step find x2 at=715n
meas tran w_step find w at=715n

* one sample's gain is half the transform's; the pattern's half transform is 37.5, 62.5, 50, 37.5 and 62.5 mV
let x0_gain = (x0_step - x0_zero) / 0.0375 / 2
let x1r_gain = (x1r_step - x1r_zero) / 0.0625 / 2
let x1i_gain = (x1i_step - x1i_zero) / 0.05 / 2
let x2_gain = (x2_step - x2_zero) / 0.0375 / 2
let w_gain = (w_step - w_zero) / 0.0625 / 2
print x0_gain x1r_gain x1i_gain x2_gain w_gain
let x0_mv = 1e3 * x0_zero / x0_gain
let x1r_mv = 1e3 * x1r_zero / x1r_gain
let x1i_mv = 1e3 * x1i_zero / x1i_gain
let x2_mv = 1e3 * x2_zero / x2_gain
let w_mv = 1e3 * w_zero / w_gain
print x0_mv x1r_mv x1i_mv x2_mv w_mv

* w at codes 1 to 3 from the later frame pairs, each referred to its own gain
meas tran w1_zero find w at=755n
meas tran w1_step find w at=795n
meas tran w2_zero find w at=835n
meas tran w2_step find w at=875n
meas tran w3_zero find w at=915n
meas tran w3_step find w at=955n
let w1_gain = (w1_step - w1_zero) / 0.0625 / 2
let w2_gain = (w2_step - w2_zero) / 0.0625 / 2
let w3_gain = (w3_step - w3_zero) / 0.0625 / 2
let w1_mv = 1e3 * w1_zero / w1_gain
let w2_mv = 1e3 * w2_zero / w2_gain
let w3_mv = 1e3 * w3_zero / w3_gain
let w4_mv = w_mv
print w1_gain w2_gain w3_gain
print w1_mv w2_mv w3_mv w4_mv

* charge sharing of each read line: bank B holds before their read, then the lines once shared
let hold0 = v(xdelay.xb0.holdp) - v(xdelay.xb0.holdn)
let hold1 = v(xdelay.xb1.holdp) - v(xdelay.xb1.holdn)
let hold2 = v(xdelay.xb2.holdp) - v(xdelay.xb2.holdn)
let hold3 = v(xdelay.xb3.holdp) - v(xdelay.xb3.holdn)
let line0 = v(r0p) - v(r0n)
let line1 = v(r1p) - v(r1n)
let line2 = v(r2p) - v(r2n)
let line3 = v(r3p) - v(r3n)
meas tran held0 find hold0 at=683n
meas tran held1 find hold1 at=683n
meas tran held2 find hold2 at=683n
meas tran held3 find hold3 at=683n
meas tran shared0 find line0 at=715n
meas tran shared1 find line1 at=715n
meas tran shared2 find line2 at=715n
meas tran shared3 find line3 at=715n
let r0 = held0 / shared0 - 1
let r1 = held1 / shared1 - 1
let r2 = held2 / shared2 - 1
let r3 = held3 / shared3 - 1
print r0 r1 r2 r3
.endc
.end
