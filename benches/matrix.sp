ansdft4 drawn matrix: lane leakage and full-range compression through the read-line impedance
.param vdd=1.8
.param cm=0.9 full=0.074 small=0.010
.param a={full/2} b={small/2}

vdd vdd 0 {vdd}

* bias
* a long poly resistor feeds each adder's diode about 10 uA, and vcm comes through 1 k
xrb0 vdd ib_m0 0 sky130_fd_pr__res_high_po W=1 L=310
xrb1 vdd ib_m1 0 sky130_fd_pr__res_high_po W=1 L=310
xrb2 vdd ib_m2 0 sky130_fd_pr__res_high_po W=1 L=310
xrb3 vdd ib_m3 0 sky130_fd_pr__res_high_po W=1 L=310
vcm vcmsrc 0 {cm}
xrcm vcmsrc vcm 0 sky130_fd_pr__res_high_po W=1 L=2

* read lines
* the tone at 0, 90, 180 and 270 degrees, then all lines alike and alternating, at full range
* and again at 10 mV, one 40 ns read each from 400 ns
vr0p r0p_src 0 pwl(
+ 0n {cm} 400n {cm} 400.2n {cm+a} 440n {cm+a} 440.2n {cm} 480n {cm} 480.2n {cm-a} 520n {cm-a}
+ 520.2n {cm} 560n {cm} 560.2n {cm+a} 600n {cm+a} 600.2n {cm-a} 640n {cm-a} 640.2n {cm+a}
+ 680n {cm+a} 680.2n {cm-a} 720n {cm-a} 720.2n {cm+b} 760n {cm+b} 760.2n {cm} 800n {cm}
+ 800.2n {cm-b} 840n {cm-b} 840.2n {cm} 880n {cm} 880.2n {cm+b} 920n {cm+b} 920.2n {cm-b}
+ 960n {cm-b} 960.2n {cm+b} 1000n {cm+b} 1000.2n {cm-b})
vr0n r0n_src 0 pwl(
+ 0n {cm} 400n {cm} 400.2n {cm-a} 440n {cm-a} 440.2n {cm} 480n {cm} 480.2n {cm+a} 520n {cm+a}
+ 520.2n {cm} 560n {cm} 560.2n {cm-a} 600n {cm-a} 600.2n {cm+a} 640n {cm+a} 640.2n {cm-a}
+ 680n {cm-a} 680.2n {cm+a} 720n {cm+a} 720.2n {cm-b} 760n {cm-b} 760.2n {cm} 800n {cm}
+ 800.2n {cm+b} 840n {cm+b} 840.2n {cm} 880n {cm} 880.2n {cm-b} 920n {cm-b} 920.2n {cm+b}
+ 960n {cm+b} 960.2n {cm-b} 1000n {cm-b} 1000.2n {cm+b})
vr1p r1p_src 0 pwl(
+ 0n {cm} 400n {cm} 400.2n {cm} 440n {cm} 440.2n {cm-a} 480n {cm-a} 480.2n {cm} 520n {cm}
+ 520.2n {cm+a} 560n {cm+a} 560.2n {cm+a} 600n {cm+a} 600.2n {cm-a} 640n {cm-a} 640.2n {cm-a}
+ 680n {cm-a} 680.2n {cm+a} 720n {cm+a} 720.2n {cm} 760n {cm} 760.2n {cm-b} 800n {cm-b}
+ 800.2n {cm} 840n {cm} 840.2n {cm+b} 880n {cm+b} 880.2n {cm+b} 920n {cm+b} 920.2n {cm-b}
+ 960n {cm-b} 960.2n {cm-b} 1000n {cm-b} 1000.2n {cm+b})
vr1n r1n_src 0 pwl(
+ 0n {cm} 400n {cm} 400.2n {cm} 440n {cm} 440.2n {cm+a} 480n {cm+a} 480.2n {cm} 520n {cm}
+ 520.2n {cm-a} 560n {cm-a} 560.2n {cm-a} 600n {cm-a} 600.2n {cm+a} 640n {cm+a} 640.2n {cm+a}
+ 680n {cm+a} 680.2n {cm-a} 720n {cm-a} 720.2n {cm} 760n {cm} 760.2n {cm+b} 800n {cm+b}
+ 800.2n {cm} 840n {cm} 840.2n {cm-b} 880n {cm-b} 880.2n {cm-b} 920n {cm-b} 920.2n {cm+b}
+ 960n {cm+b} 960.2n {cm+b} 1000n {cm+b} 1000.2n {cm-b})
vr2p r2p_src 0 pwl(
+ 0n {cm} 400n {cm} 400.2n {cm-a} 440n {cm-a} 440.2n {cm} 480n {cm} 480.2n {cm+a} 520n {cm+a}
+ 520.2n {cm} 560n {cm} 560.2n {cm+a} 600n {cm+a} 600.2n {cm-a} 640n {cm-a} 640.2n {cm+a}
+ 680n {cm+a} 680.2n {cm-a} 720n {cm-a} 720.2n {cm-b} 760n {cm-b} 760.2n {cm} 800n {cm}
+ 800.2n {cm+b} 840n {cm+b} 840.2n {cm} 880n {cm} 880.2n {cm+b} 920n {cm+b} 920.2n {cm-b}
+ 960n {cm-b} 960.2n {cm+b} 1000n {cm+b} 1000.2n {cm-b})
vr2n r2n_src 0 pwl(
+ 0n {cm} 400n {cm} 400.2n {cm+a} 440n {cm+a} 440.2n {cm} 480n {cm} 480.2n {cm-a} 520n {cm-a}
+ 520.2n {cm} 560n {cm} 560.2n {cm-a} 600n {cm-a} 600.2n {cm+a} 640n {cm+a} 640.2n {cm-a}
+ 680n {cm-a} 680.2n {cm+a} 720n {cm+a} 720.2n {cm+b} 760n {cm+b} 760.2n {cm} 800n {cm}
+ 800.2n {cm-b} 840n {cm-b} 840.2n {cm} 880n {cm} 880.2n {cm-b} 920n {cm-b} 920.2n {cm+b}
+ 960n {cm+b} 960.2n {cm-b} 1000n {cm-b} 1000.2n {cm+b})
vr3p r3p_src 0 pwl(
+ 0n {cm} 400n {cm} 400.2n {cm} 440n {cm} 440.2n {cm+a} 480n {cm+a} 480.2n {cm} 520n {cm}
+ 520.2n {cm-a} 560n {cm-a} 560.2n {cm+a} 600n {cm+a} 600.2n {cm-a} 640n {cm-a} 640.2n {cm-a}
+ 680n {cm-a} 680.2n {cm+a} 720n {cm+a} 720.2n {cm} 760n {cm} 760.2n {cm+b} 800n {cm+b}
+ 800.2n {cm} 840n {cm} 840.2n {cm-b} 880n {cm-b} 880.2n {cm+b} 920n {cm+b} 920.2n {cm-b}
+ 960n {cm-b} 960.2n {cm-b} 1000n {cm-b} 1000.2n {cm+b})
vr3n r3n_src 0 pwl(
+ 0n {cm} 400n {cm} 400.2n {cm} 440n {cm} 440.2n {cm-a} 480n {cm-a} 480.2n {cm} 520n {cm}
+ 520.2n {cm+a} 560n {cm+a} 560.2n {cm-a} 600n {cm-a} 600.2n {cm+a} 640n {cm+a} 640.2n {cm+a}
+ 680n {cm+a} 680.2n {cm-a} 720n {cm-a} 720.2n {cm} 760n {cm} 760.2n {cm-b} 800n {cm-b}
+ 800.2n {cm} 840n {cm} 840.2n {cm+b} 880n {cm+b} 880.2n {cm-b} 920n {cm-b} 920.2n {cm+b}
+ 960n {cm+b} 960.2n {cm+b} 1000n {cm+b} 1000.2n {cm-b})

* each side has a 500 ohm source, a 1.17 pF hold and a read switch of about 300 ohm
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

xmatrix ib_m0 ib_m1 ib_m2 ib_m3 vcm r0p r0n r1p r1n r2p r2n r3p r3n x0p x0n x1rp x1rn x1ip x1in x2p x2n vdd 0 matrix

* each output loaded by a follower's gate, estimated at 0.2 pF
xcx0p x0p 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1
xcx0n x0n 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1
xcx1rp x1rp 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1
xcx1rn x1rn 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1
xcx1ip x1ip 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1
xcx1in x1in 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1
xcx2p x2p 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1
xcx2n x2n 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1

.save v(r0p) v(r0n) v(x0p) v(x0n) v(x1rp) v(x1rn) v(x1ip) v(x1in) v(x2p) v(x2n)
.control
tran 0.2n 1040n

* settled outputs, 30 ns into each read as the stage takes them
let in = v(r0p) - v(r0n)
let x0 = v(x0p) - v(x0n)
let x1r = v(x1rp) - v(x1rn)
let x1i = v(x1ip) - v(x1in)
let x2 = v(x2p) - v(x2n)
meas tran x0_0 find x0 at=430n
meas tran x1r_0 find x1r at=430n
meas tran x1i_0 find x1i at=430n
meas tran x2_0 find x2 at=430n
meas tran x0_1 find x0 at=470n
meas tran x1r_1 find x1r at=470n
meas tran x1i_1 find x1i at=470n
meas tran x2_1 find x2 at=470n
meas tran x0_2 find x0 at=510n
meas tran x1r_2 find x1r at=510n
meas tran x1i_2 find x1i at=510n
meas tran x2_2 find x2 at=510n
meas tran x0_3 find x0 at=550n
meas tran x1r_3 find x1r at=550n
meas tran x1i_3 find x1i at=550n
meas tran x2_3 find x2 at=550n
meas tran x0_4 find x0 at=590n
meas tran x0_5 find x0 at=630n
meas tran x2_6 find x2 at=670n
meas tran x2_7 find x2 at=710n
meas tran x1r_8 find x1r at=750n
meas tran x1i_9 find x1i at=790n
meas tran x1r_10 find x1r at=830n
meas tran x1i_11 find x1i at=870n
meas tran x0_12 find x0 at=910n
meas tran x0_13 find x0 at=950n
meas tran x2_14 find x2 at=990n
meas tran x2_15 find x2 at=1030n

meas tran in_full find in at=590n
meas tran in_small find in at=910n

* bin responses, half the difference at phi and phi + 180 degrees
let x0_a = (x0_0 - x0_2) / 2
let x0_b = (x0_1 - x0_3) / 2
let x1r_a = (x1r_0 - x1r_2) / 2
let x1r_b = (x1r_1 - x1r_3) / 2
let x1i_a = (x1i_0 - x1i_2) / 2
let x1i_b = (x1i_1 - x1i_3) / 2
let x2_a = (x2_0 - x2_2) / 2
let x2_b = (x2_1 - x2_3) / 2

* leakage, the worse of x(0) and x(2) against the smaller x(1)
let signal = sqrt(x1r_a^2 + x1i_a^2)
let signal_b = sqrt(x1r_b^2 + x1i_b^2)
if signal_b < signal
  let signal = signal_b
end
let leak = sqrt(x0_a^2 + x0_b^2)
let leak_2 = sqrt(x2_a^2 + x2_b^2)
if leak_2 > leak
  let leak = leak_2
end
let isolation_db = 20 * log10(signal / leak)
let x1_mv = 1000 * signal

* full-range gain of each lane against its gain at 10 mV
let compression_x0_pct = 100 * ((x0_4 - x0_5) * in_small / ((x0_12 - x0_13) * in_full) - 1)
let compression_x1r_pct = 100 * ((x1r_0 - x1r_2) * in_small / ((x1r_8 - x1r_10) * in_full) - 1)
let compression_x1i_pct = 100 * ((x1i_1 - x1i_3) * in_small / ((x1i_9 - x1i_11) * in_full) - 1)
let compression_x2_pct = 100 * ((x2_6 - x2_7) * in_small / ((x2_14 - x2_15) * in_full) - 1)
print isolation_db x1_mv
print compression_x0_pct compression_x1r_pct compression_x1i_pct compression_x2_pct
.endc
.end
