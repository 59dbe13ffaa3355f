bias ready across a supply ramp with power-down low
.param vdd=1.8
.param tramp=1u

* supply ramps from 0 to the corner's vdd; pd is held low through 500 ohm
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vpd pdsrc 0 0
rpd pdsrc pd 500

xdut pd ready vcm ib_m0 ib_m1 ib_m2 ib_m3 ib_w ib_f0 ib_f1 ib_f2 ib_f3 ib_f4 vdd 0 bias

* the same loads as the start-up bench
.subckt vbn_load ib wg=1 lg=1
xdio ib ib 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xgate 0 ib 0 0 sky130_fd_pr__nfet_01v8 W={wg} L={lg} nf=1 ad={wg*0.29} as={wg*0.29} pd={2*(wg+0.29)} ps={2*(wg+0.29)} nrd={0.29/wg} nrs={0.29/wg}
.ends
xl_m0 ib_m0 vbn_load wg=35 lg=10
xl_m1 ib_m1 vbn_load wg=35 lg=10
xl_m2 ib_m2 vbn_load wg=35 lg=10
xl_m3 ib_m3 vbn_load wg=35 lg=10
xl_w ib_w vbn_load wg=64 lg=16
xl_f0 ib_f0 vbn_load wg=4.25 lg=10
xl_f1 ib_f1 vbn_load wg=4.25 lg=10
xl_f2 ib_f2 vbn_load wg=4.25 lg=10
xl_f3 ib_f3 vbn_load wg=4.25 lg=10
xl_f4 ib_f4 vbn_load wg=4.25 lg=10
xvcm_load 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=10 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725

* the sequencer's input cell ramps with the same supply
xrdy_n rdy_y ready 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446
xrdy_p rdy_y ready vdd vdd sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

.save v(ready) v(vdd) @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]

.control
* ready counts as high once it passes half of the supply that the sequencer sees
tran 0.5n 2u
let icore = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran ifast avg icore from=1.8u to=2u
let errfast = abs(icore/ifast - 1)
meas tran tbandfast when errfast=0.1 cross=1
let rdyfast = v(ready) - 0.5*v(vdd)
meas tran treadyfast when rdyfast=0 rise=1
let ramp1us_margin_ns = (treadyfast - tbandfast)*1e9
echo "ramp1us_margin_ns = $&ramp1us_margin_ns"

* the slow ramp may use a coarse step
alterparam tramp=1m
reset
tran 50n 1.2m 0 100n
let icore = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran islow avg icore from=1.15m to=1.2m
let errslow = abs(icore/islow - 1)
meas tran tbandslow when errslow=0.1 cross=1
let rdyslow = v(ready) - 0.5*v(vdd)
meas tran treadyslow when rdyslow=0 rise=1
let ramp1ms_margin_ns = (treadyslow - tbandslow)*1e9

echo "ramp1ms_margin_ns = $&ramp1ms_margin_ns"
.endc
.end
