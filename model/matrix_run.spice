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
