ansdft4 weight unit gain against Re X(1), codes 0 to 7
.param vdd=1.8

vdd vdd 0 {vdd}

* bias
vpd pdsrc 0 0
rpd pdsrc pd 1k
xbias pd ready vcm ib_m0 ib_m1 ib_m2 ib_m3 ib_w ib_f0 ib_f1 ib_f2 ib_f3 ib_f4 vdd 0 bias
cready ready 0 5f

* read lines: r0 carries +a, r2 carries -a, so Re X(1) = r0 - r2 = 2a
vr0p r0p_src 0 pwl(
+ 0n 0.9000 100n 0.9000 100.2n 0.9050 140n 0.9050 140.2n 0.8950 180n 0.8950 180.2n 0.9370
+ 220n 0.9370 220.2n 0.8630 260n 0.8630 260.2n 0.9050 300n 0.9050 300.2n 0.8950 340n 0.8950
+ 340.2n 0.9370 380n 0.9370 380.2n 0.8630 420n 0.8630 420.2n 0.9050 460n 0.9050 460.2n 0.8950
+ 500n 0.8950 500.2n 0.9370 540n 0.9370 540.2n 0.8630 580n 0.8630 580.2n 0.9050 620n 0.9050
+ 620.2n 0.8950 660n 0.8950 660.2n 0.9370 700n 0.9370 700.2n 0.8630 740n 0.8630 740.2n 0.9050
+ 780n 0.9050 780.2n 0.8950 820n 0.8950 820.2n 0.9370 860n 0.9370 860.2n 0.8630 900n 0.8630
+ 900.2n 0.9050 940n 0.9050 940.2n 0.8950 980n 0.8950 980.2n 0.9370 1020n 0.9370 1020.2n 0.8630
+ 1060n 0.8630 1060.2n 0.9050 1100n 0.9050 1100.2n 0.8950 1140n 0.8950 1140.2n 0.9370 1180n 0.9370
+ 1180.2n 0.8630 1220n 0.8630 1220.2n 0.9050 1260n 0.9050 1260.2n 0.8950 1300n 0.8950 1300.2n 0.9370
+ 1340n 0.9370 1340.2n 0.8630)
vr0n r0n_src 0 pwl(
+ 0n 0.9000 100n 0.9000 100.2n 0.8950 140n 0.8950 140.2n 0.9050 180n 0.9050 180.2n 0.8630
+ 220n 0.8630 220.2n 0.9370 260n 0.9370 260.2n 0.8950 300n 0.8950 300.2n 0.9050 340n 0.9050
+ 340.2n 0.8630 380n 0.8630 380.2n 0.9370 420n 0.9370 420.2n 0.8950 460n 0.8950 460.2n 0.9050
+ 500n 0.9050 500.2n 0.8630 540n 0.8630 540.2n 0.9370 580n 0.9370 580.2n 0.8950 620n 0.8950
+ 620.2n 0.9050 660n 0.9050 660.2n 0.8630 700n 0.8630 700.2n 0.9370 740n 0.9370 740.2n 0.8950
+ 780n 0.8950 780.2n 0.9050 820n 0.9050 820.2n 0.8630 860n 0.8630 860.2n 0.9370 900n 0.9370
+ 900.2n 0.8950 940n 0.8950 940.2n 0.9050 980n 0.9050 980.2n 0.8630 1020n 0.8630 1020.2n 0.9370
+ 1060n 0.9370 1060.2n 0.8950 1100n 0.8950 1100.2n 0.9050 1140n 0.9050 1140.2n 0.8630 1180n 0.8630
+ 1180.2n 0.9370 1220n 0.9370 1220.2n 0.8950 1260n 0.8950 1260.2n 0.9050 1300n 0.9050 1300.2n 0.8630
+ 1340n 0.8630 1340.2n 0.9370)
vr2p r2p_src 0 pwl(
+ 0n 0.9000 100n 0.9000 100.2n 0.8950 140n 0.8950 140.2n 0.9050 180n 0.9050 180.2n 0.8630
+ 220n 0.8630 220.2n 0.9370 260n 0.9370 260.2n 0.8950 300n 0.8950 300.2n 0.9050 340n 0.9050
+ 340.2n 0.8630 380n 0.8630 380.2n 0.9370 420n 0.9370 420.2n 0.8950 460n 0.8950 460.2n 0.9050
+ 500n 0.9050 500.2n 0.8630 540n 0.8630 540.2n 0.9370 580n 0.9370 580.2n 0.8950 620n 0.8950
+ 620.2n 0.9050 660n 0.9050 660.2n 0.8630 700n 0.8630 700.2n 0.9370 740n 0.9370 740.2n 0.8950
+ 780n 0.8950 780.2n 0.9050 820n 0.9050 820.2n 0.8630 860n 0.8630 860.2n 0.9370 900n 0.9370
+ 900.2n 0.8950 940n 0.8950 940.2n 0.9050 980n 0.9050 980.2n 0.8630 1020n 0.8630 1020.2n 0.9370
+ 1060n 0.9370 1060.2n 0.8950 1100n 0.8950 1100.2n 0.9050 1140n 0.9050 1140.2n 0.8630 1180n 0.8630
+ 1180.2n 0.9370 1220n 0.9370 1220.2n 0.8950 1260n 0.8950 1260.2n 0.9050 1300n 0.9050 1300.2n 0.8630
+ 1340n 0.8630 1340.2n 0.9370)
vr2n r2n_src 0 pwl(
+ 0n 0.9000 100n 0.9000 100.2n 0.9050 140n 0.9050 140.2n 0.8950 180n 0.8950 180.2n 0.9370
+ 220n 0.9370 220.2n 0.8630 260n 0.8630 260.2n 0.9050 300n 0.9050 300.2n 0.8950 340n 0.8950
+ 340.2n 0.9370 380n 0.9370 380.2n 0.8630 420n 0.8630 420.2n 0.9050 460n 0.9050 460.2n 0.8950
+ 500n 0.8950 500.2n 0.9370 540n 0.9370 540.2n 0.8630 580n 0.8630 580.2n 0.9050 620n 0.9050
+ 620.2n 0.8950 660n 0.8950 660.2n 0.9370 700n 0.9370 700.2n 0.8630 740n 0.8630 740.2n 0.9050
+ 780n 0.9050 780.2n 0.8950 820n 0.8950 820.2n 0.9370 860n 0.9370 860.2n 0.8630 900n 0.8630
+ 900.2n 0.9050 940n 0.9050 940.2n 0.8950 980n 0.8950 980.2n 0.9370 1020n 0.9370 1020.2n 0.8630
+ 1060n 0.8630 1060.2n 0.9050 1100n 0.9050 1100.2n 0.8950 1140n 0.8950 1140.2n 0.9370 1180n 0.9370
+ 1180.2n 0.8630 1220n 0.8630 1220.2n 0.9050 1260n 0.9050 1260.2n 0.8950 1300n 0.8950 1300.2n 0.9370
+ 1340n 0.9370 1340.2n 0.8630)
vsel0 sel0_src 0 pwl(
+ 0n 0 255n 0 255.2n {vdd})
vsel1 sel1_src 0 pwl(
+ 0n 0 415n 0 415.2n {vdd})
vsel2 sel2_src 0 pwl(
+ 0n 0 575n 0 575.2n {vdd})
vsel3 sel3_src 0 pwl(
+ 0n 0 735n 0 735.2n {vdd})

rr0p r0p_src r0p 500
rr0n r0n_src r0n 500
rr2p r2p_src r2p 500
rr2n r2n_src r2n 500
* r1 and r3 held at the common mode
vline line_src 0 0.9
rr1p line_src r1p 500
rr1n line_src r1n 500
rr3p line_src r3p 500
rr3n line_src r3n 500
* read switches and bank wiring on every line
cr0p r0p 0 0.2p
cr0n r0n 0 0.2p
cr1p r1p 0 0.2p
cr1n r1n 0 0.2p
cr2p r2p 0 0.2p
cr2n r2n 0 0.2p
cr3p r3p 0 0.2p
cr3n r3n 0 0.2p

rsel0 sel0_src sel0 1k
rsel1 sel1_src sel1 1k
rsel2 sel2_src sel2 1k
rsel3 sel3_src sel3 1k

* re x(1) path through the matrix, and w path
xmatrix ib_m0 ib_m1 ib_m2 ib_m3 vcm r0p r0n r1p r1n r2p r2n r3p r3n a0p a0n x1rp x1rn a1ip a1in a2p a2n vdd 0 matrix
xweight ib_w x1rp x1rn sel0 sel1 sel2 sel3 wp wn vdd 0 weight_unit
xfx ib_f1 x1rp x1rn xp xn vdd 0 follower
xfw ib_f4 wp wn yp yn vdd 0 follower
cxp xp 0 200f
cxn xn 0 200f
cyp yp 0 200f
cyn yn 0 200f

* the other lanes into their followers
xf0 ib_f0 a0p a0n f0p f0n vdd 0 follower
xf2 ib_f2 a1ip a1in f2p f2n vdd 0 follower
xf3 ib_f3 a2p a2n f3p f3n vdd 0 follower
cf0p f0p 0 200f
cf0n f0n 0 200f
cf2p f2p 0 200f
cf2n f2n 0 200f
cf3p f3p 0 200f
cf3n f3n 0 200f

* KLU, reltol 1e-5 and trtol 100, as in the stage testbench
.option klu reltol=1e-5 trtol=100
.save v(xp) v(xn) v(yp) v(yn)
.control
tran 1n 1380n
linearize
let x1 = v(xp) - v(xn)
let w = v(yp) - v(yn)
set wr_singlescale
set wr_vecnames
wrdata weight.txt x1 w
.endc
.end
