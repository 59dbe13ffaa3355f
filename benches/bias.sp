bias start-up from power-down with the real load on every pin
.param vdd=1.8

* supply and power-down input, released at 100 ns with a 200 ps edge through 500 ohm,
* then pulses of 5, 20 and 100 ns from settled operation
vsup vdd 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 100n {vdd} 100.2n 0
+ 1600n 0 1600.2n {vdd} 1605n {vdd} 1605.2n 0
+ 2600n 0 2600.2n {vdd} 2620n {vdd} 2620.2n 0
+ 3600n 0 3600.2n {vdd} 3700n {vdd} 3700.2n 0)
rpd pdsrc pd 500

xdut pd ready vcm ib_m0 ib_m1 ib_m2 ib_m3 ib_w ib_f0 ib_f1 ib_f2 ib_f3 ib_f4 vdd 0 bias

* each block's local diode (10 uA, about 0.7 V) and the tail and sink gates on its vbn,
* as inverted nfet_01v8 area: 2.5 pF per adder, 0.3 pF per follower
.subckt vbn_load ib wg=1 lg=1
xdio ib ib 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xgate 0 ib 0 0 sky130_fd_pr__nfet_01v8 W={wg} L={lg} nf=1 ad={wg*0.29} as={wg*0.29} pd={2*(wg+0.29)} ps={2*(wg+0.29)} nrd={0.29/wg} nrs={0.29/wg}
.ends
xl_m0 ib_m0 vbn_load wg=35 lg=10
xl_m1 ib_m1 vbn_load wg=35 lg=10
xl_m2 ib_m2 vbn_load wg=35 lg=10
xl_m3 ib_m3 vbn_load wg=35 lg=10
vmeas_w ib_w ib_w_load 0

* the weight unit itself, at code 4, its inputs at the X1r adder's output common mode
vwin win_src 0 {vdd-0.36}
rwinp win_src winp 2k
rwinn win_src winn 2k
rwsel vdd wsel 1k
xw ib_w_load winp winn wsel wsel wsel wsel woutp woutn vdd 0 weight_unit
cwoutp woutp 0 0.3p
cwoutn woutn 0 0.3p
xl_f0 ib_f0 vbn_load wg=4.25 lg=10
xl_f1 ib_f1 vbn_load wg=4.25 lg=10
xl_f2 ib_f2 vbn_load wg=4.25 lg=10
xl_f3 ib_f3 vbn_load wg=4.25 lg=10
xl_f4 ib_f4 vbn_load wg=4.25 lg=10

* vcm: 3 pF of nfet_01v8_lvt gates
xvcm_load 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=10 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725

* ready: one sky130_fd_sc_hd__inv_1 input, on its own supply so that it stays out of the power figure
vlogic vlog 0 {vdd}
xrdy_n rdy_y ready 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446
xrdy_p rdy_y ready vlog vlog sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

.save v(ready) v(vdd) v(vcm) i(vsup) i(vmeas_w) @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xw.xma.msky130_fd_pr__nfet_01v8_lvt[id]

.control
tran 0.5n 4.6u
let trel = 100.1e-9
let icore = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
* a dead bias must not pass on its own end value: unless the current crosses half of its
* 20 uA design value within 1 us of the release, start_ns reads that bound and nothing else prints
meas tran imax max icore from=100n to=1.1u
if imax lt 10e-6
  echo "start_ns = 1000"
else
  meas tran ifinal avg icore from=1.3u to=1.5u
  meas tran iout avg i(vmeas_w) from=1.3u to=1.5u
  meas tran vcmfinal avg v(vcm) from=1.3u to=1.5u
  let psupply = -i(vsup)*v(vdd)
  meas tran psup avg psupply from=1.0u to=1.5u
  meas tran isleep avg i(vsup) from=20n to=95n

  let err = abs(icore/ifinal - 1)
  meas tran tsettle when err=0.05 cross=last from=100n to=1.5u
  meas tran tband when err=0.1 cross=1
  let rdy = v(ready) - 0.5*v(vdd)
  meas tran tready when rdy=0 rise=1

  * short pulses: ready must fall, and rise again only once the current is back within 10%
  meas tran tband5 when err=0.1 fall=last from=1.6u to=2.6u
  meas tran tready5 when rdy=0 rise=1 from=1.6u to=2.6u
  meas tran tband20 when err=0.1 fall=last from=2.6u to=3.6u
  meas tran tready20 when rdy=0 rise=1 from=2.6u to=3.6u
  meas tran tband100 when err=0.1 fall=last from=3.6u to=4.6u
  meas tran tready100 when rdy=0 rise=1 from=3.6u to=4.6u

  let start_ns = (tsettle - trel)*1e9

  * the weight unit's own loop, a self-biased block too
  let iloop = @m.xw.xma.msky130_fd_pr__nfet_01v8_lvt[id]
  meas tran iloopfinal avg iloop from=1.3u to=1.5u
  meas tran iloopmax max iloop from=100n to=1.1u
  let weight_loop_ua = iloopfinal*1e6
  let ready_ns = (tready - trel)*1e9
  let ready_margin_ns = (tready - tband)*1e9
  let pulse5_margin_ns = (tready5 - tband5)*1e9
  let pulse20_margin_ns = (tready20 - tband20)*1e9
  let pulse100_margin_ns = (tready100 - tband100)*1e9
  let i_core_ua = ifinal*1e6
  let i_out_ua = iout*1e6
  let vcm_mv = vcmfinal*1e3
  let power_uw = psup*1e6
  let idd_pd_ua = -isleep*1e6
  echo "start_ns = $&start_ns"
  if iloopmax lt 8e-6
    echo "weight_start_ns = 1000"
  else
    let errloop = abs(iloop/iloopfinal - 1)
    meas tran tloop when errloop=0.05 cross=last from=100n to=1.5u
    let weight_start_ns = (tloop - trel)*1e9
    echo "weight_start_ns = $&weight_start_ns"
  end
  echo "weight_loop_ua = $&weight_loop_ua"
  echo "i_core_ua = $&i_core_ua"
  echo "i_out_ua = $&i_out_ua"
  echo "vcm_mv = $&vcm_mv"
  echo "ready_ns = $&ready_ns"
  echo "ready_margin_ns = $&ready_margin_ns"
  echo "pulse5_margin_ns = $&pulse5_margin_ns"
  echo "pulse20_margin_ns = $&pulse20_margin_ns"
  echo "pulse100_margin_ns = $&pulse100_margin_ns"
  echo "power_uw = $&power_uw"
  echo "idd_pd_ua = $&idd_pd_ua"
end
.endc
.end
