* bias
vpd pdsrc 0 0
rpd pdsrc pd 1k
xbias pd ready vcm ib_m0 ib_m1 ib_m2 ib_m3 ib_w ib_f0 ib_f1 ib_f2 ib_f3 ib_f4 vdd 0 bias
cready ready 0 5f

* re x(1) as the adder gives it: its common mode and swing through the adder's own load device
xrxp x1p_src a1rp 0 sky130_fd_pr__res_high_po W=8 L=50
xrxn x1n_src a1rn 0 sky130_fd_pr__res_high_po W=8 L=50
xcx a1rp a1rn sky130_fd_pr__cap_mim_m3_1 W=10.0 L=10.0 MF=1

* segment selects through 1 k
rsel0 s_sel0 sel0 1k
rsel1 s_sel1 sel1 1k
rsel2 s_sel2 sel2 1k
rsel3 s_sel3 sel3 1k

* weight unit and its follower, with the re x(1) follower also on the adder output
xweight ib_w a1rp a1rn sel0 sel1 sel2 sel3 awp awn vdd 0 weight_unit
xfw ib_f4 awp awn wp wn vdd 0 follower
xf1r ib_f1 a1rp a1rn x1rp x1rn vdd 0 follower
cwp wp 0 200f
cwn wn 0 200f
cx1rp x1rp 0 200f
cx1rn x1rn 0 200f

.save v(a1rp) v(a1rn) v(awp) v(awn) v(wp) v(wn)
.option klu
.tran 1n {stop_time}

.control
run
let a1r = v(a1rp) - v(a1rn)
let aw = v(awp) - v(awn)
let w = v(wp) - v(wn)
set wr_singlescale
set wr_vecnames
wrdata weight.txt a1r aw w
.endc
