ansdft4 sleep: supply current in power-down with the clock running
.param vdd=1.8
.include ../spice/ansdft4.spice
.include ../spice/delay_line.spice
.include ../build/sequencer.spice

vsupply vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 9.9n 0.2n 0.2n 4.8n 10n)
rclk clksrc clk 100
vpd pdsrc 0 {vdd}
rpd pdsrc pd 1k
vcoef0 coefsrc0 0 {vdd}
rcoef0 coefsrc0 coef0 1k
rcoef1 0 coef1 1k
vcoef2 coefsrc2 0 {vdd}
rcoef2 coefsrc2 coef2 1k
vinp srcp 0 pulse(0.85 0.95 10n 0.2n 0.2n 19.8n 40n)
vinn srcn 0 pulse(0.95 0.85 10n 0.2n 0.2n 19.8n 40n)
rinp srcp inp 500
rinn srcn inn 500

xdut inp inn clk pd coef0 coef1 coef2 x0p x0n x1rp x1rn x1ip x1in x2p x2n wp wn valid vdd 0 ansdft4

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

.save i(vsupply)
.tran 1n 400n

.control
run
meas tran supply_avg avg i(vsupply) from=200n to=400n
let idd_ua = -supply_avg * 1e6
print idd_ua
.endc
.end
