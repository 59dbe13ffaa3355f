* the stage testbench around the cell; each part adds its supply, pd and input stimulus, and its
* deck the tolerances and the run

* clock rising at every 10 ns, inputs change on the falling edge. The 0.2 ns ramp is two 0.1 ns
* ramps in series, so every crossing of half the supply is a breakpoint: the co-simulated logic reads
* its clock only at the solver's time points, and a crossing between them came late by up to a step.
vclka clksrc clkmid pulse(0 {vdd/2} 9.9n 0.1n 0.1n 4.9n 10n)
vclkb clkmid 0 pulse(0 {vdd/2} 10n 0.1n 0.1n 4.9n 10n)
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
