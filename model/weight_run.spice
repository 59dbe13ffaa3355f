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
