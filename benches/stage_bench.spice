* the stage testbench around the cell; each part adds its supply, pd and input stimulus
* reltol 1e-5: at 1e-4 each held sample carries about 0.05% of Newton error, which moved the
* constant frames apart and set bin isolation near 63 dB; trtol 100 keeps the truncation tolerance
* near the configuration's and took a third less time than trtol 20
.option klu trtol=100 reltol=1e-5

* clock rising at every 10 ns, inputs change on the falling edge
vclk clksrc 0 pulse(0 {vdd} 9.9n 0.2n 0.2n 4.8n 10n)
rclk clksrc clk 100
rpd pdsrc pd 1k
rcoef0 coefsrc0 coef0 1k
rcoef1 coefsrc1 coef1 1k
rcoef2 coefsrc2 coef2 1k
rinp srcp inp 500
rinn srcn inn 500

xdut inp inn clk pd coef0 coef1 coef2 x0p x0n x1rp x1rn x1ip x1in x2p x2n wp wn valid vdd 0 ansdft4

* output loads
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
cvalid valid 0 200f

.save v(x0p) v(x0n) v(x1rp) v(x1rn) v(x1ip) v(x1in) v(x2p) v(x2n) v(wp) v(wn) v(valid) v(xdut.eq) i(vsupply)
* the step is bounded to 0.05 ns: each hold is still moving when its switch opens, and at ss_cold a
* 0.1 ns bound left the constant frames 0.055% apart (0.0085% at 0.05 ns)
.tran 1n {stop_ns*1n} 0 0.05n

.control
run
let x0 = v(x0p) - v(x0n)
let x1r = v(x1rp) - v(x1rn)
let x1i = v(x1ip) - v(x1in)
let x2 = v(x2p) - v(x2n)
let w = v(wp) - v(wn)
let valid = v(valid)
let frame = v(xdut.eq)
let supply = i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata stage.txt x0 x1r x1i x2 w valid frame supply
.endc
.end
