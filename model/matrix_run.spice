* bias
vpd pdsrc 0 0
rpd pdsrc pd 1k
xbias pd ready vcm ib_m0 ib_m1 ib_m2 ib_m3 ib_w ib_f0 ib_f1 ib_f2 ib_f3 ib_f4 vdd 0 bias
cready ready 0 5f

* read lines, each side through 500 ohm, a 1.17 pF hold and a read switch of about 300 ohm
xrs0p r0p_src h0p 0 sky130_fd_pr__res_high_po W=1.5 L=1.2
xch0p h0p 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
xrw0p h0p r0p 0 sky130_fd_pr__res_high_po W=2.5 L=1.2
xrs0n r0n_src h0n 0 sky130_fd_pr__res_high_po W=1.5 L=1.2
xch0n h0n 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
xrw0n h0n r0n 0 sky130_fd_pr__res_high_po W=2.5 L=1.2
xrs1p r1p_src h1p 0 sky130_fd_pr__res_high_po W=1.5 L=1.2
xch1p h1p 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
xrw1p h1p r1p 0 sky130_fd_pr__res_high_po W=2.5 L=1.2
xrs1n r1n_src h1n 0 sky130_fd_pr__res_high_po W=1.5 L=1.2
xch1n h1n 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
xrw1n h1n r1n 0 sky130_fd_pr__res_high_po W=2.5 L=1.2
xrs2p r2p_src h2p 0 sky130_fd_pr__res_high_po W=1.5 L=1.2
xch2p h2p 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
xrw2p h2p r2p 0 sky130_fd_pr__res_high_po W=2.5 L=1.2
xrs2n r2n_src h2n 0 sky130_fd_pr__res_high_po W=1.5 L=1.2
xch2n h2n 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
xrw2n h2n r2n 0 sky130_fd_pr__res_high_po W=2.5 L=1.2
xrs3p r3p_src h3p 0 sky130_fd_pr__res_high_po W=1.5 L=1.2
xch3p h3p 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
xrw3p h3p r3p 0 sky130_fd_pr__res_high_po W=2.5 L=1.2
xrs3n r3n_src h3n 0 sky130_fd_pr__res_high_po W=1.5 L=1.2
xch3n h3n 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
xrw3n h3n r3n 0 sky130_fd_pr__res_high_po W=2.5 L=1.2

* wire and switch loads that the delay line puts on each line
cl0p r0p 0 30f
cl0n r0n 0 30f
cl1p r1p 0 30f
cl1n r1n 0 30f
cl2p r2p 0 30f
cl2n r2n 0 30f
cl3p r3p 0 30f
cl3n r3n 0 30f

* matrix, the weight unit at code 4 and the five followers into 200 fF
xmatrix ib_m0 ib_m1 ib_m2 ib_m3 vcm r0p r0n r1p r1n r2p r2n r3p r3n a0p a0n a1rp a1rn a1ip a1in a2p a2n vdd 0 matrix
xweight ib_w a1rp a1rn vdd vdd vdd vdd awp awn vdd 0 weight_unit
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

.save v(r0p) v(r0n) v(r1p) v(r1n) v(r2p) v(r2n) v(r3p) v(r3n)
+ v(a0p) v(a0n) v(a1rp) v(a1rn) v(a1ip) v(a1in) v(a2p) v(a2n)
+ v(x0p) v(x0n) v(x1rp) v(x1rn) v(x1ip) v(x1in) v(x2p) v(x2n)
.option klu
.tran 1n {stop_time}

.control
run
let l0 = v(r0p) - v(r0n)
let l1 = v(r1p) - v(r1n)
let l2 = v(r2p) - v(r2n)
let l3 = v(r3p) - v(r3n)
let a0 = v(a0p) - v(a0n)
let a1r = v(a1rp) - v(a1rn)
let a1i = v(a1ip) - v(a1in)
let a2 = v(a2p) - v(a2n)
let a1c = (v(a1rp) + v(a1rn)) / 2
let x0 = v(x0p) - v(x0n)
let x1r = v(x1rp) - v(x1rn)
let x1i = v(x1ip) - v(x1in)
let x2 = v(x2p) - v(x2n)
set wr_singlescale
set wr_vecnames
wrdata lanes.txt l0 l1 l2 l3 a0 a1r a1i a2 a1c x0 x1r x1i x2
.endc
