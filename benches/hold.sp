delay line hold bench

.param vdd=1.8
.include spice/delay_line.spice

* supply
vsup vdd 0 {vdd}

* input stream: +100, -100, +100, -100, -100 mV from 5 ns, 500 ohm a side
.param t0=405n tr=0.2n
vdp dp 0 pwl(0 0 {t0} 0 {t0+tr} 0.1 {t0+10n} 0.1 {t0+10n+tr} -0.1 {t0+20n} -0.1 {t0+20n+tr} 0.1
+ {t0+30n} 0.1 {t0+30n+tr} -0.1)
bsp sp 0 v=0.9+v(dp)/2
bsn sn 0 v=0.9-v(dp)/2
rsp sp inp 500
rsn sn inn 500

* phases from the sequencer, 200 ps edges through 1 kohm
* every switch is on at the operating point and the frame starts at 0 under eq, with bank a read last
.param hi=vdd
vld_a0 sld_a0 0 pwl(0 {hi} 401n {hi} 401.2n 0 405n 0 405.2n {hi} 410n {hi} 410.2n 0)
vld_a1 sld_a1 0 pwl(0 {hi} 401n {hi} 401.2n 0 415n 0 415.2n {hi} 420n {hi} 420.2n 0)
vld_a2 sld_a2 0 pwl(0 {hi} 401n {hi} 401.2n 0 425n 0 425.2n {hi} 430n {hi} 430.2n 0)
vld_a3 sld_a3 0 pwl(0 {hi} 401n {hi} 401.2n 0 435n 0 435.2n {hi} 440n {hi} 440.2n 0)
vld_b0 sld_b0 0 pwl(0 {hi} 401n {hi} 401.2n 0 445n 0 445.2n {hi} 450n {hi} 450.2n 0)
vld_b1 sld_b1 0 pwl(0 {hi} 401n {hi} 401.2n 0)
vld_b2 sld_b2 0 pwl(0 {hi} 401n {hi} 401.2n 0)
vld_b3 sld_b3 0 pwl(0 {hi} 401n {hi} 401.2n 0)
vrd_b srd_b 0 pwl(0 {hi} 401n {hi} 401.2n 0 405n 0 405.2n {hi} 445n {hi} 445.2n 0)
veq seq 0 pwl(0 {hi} 405n {hi} 405.2n 0 440n 0 440.2n {hi} 445n {hi} 445.2n 0)

* bank a is read 7 ns late so that cell a0 holds 40 ns with both switches open
vrd_a srd_a 0 pwl(0 {hi} 405n {hi} 405.2n 0 452n 0 452.2n {hi})

rld_a0 sld_a0 ld_a0 1k
rld_a1 sld_a1 ld_a1 1k
rld_a2 sld_a2 ld_a2 1k
rld_a3 sld_a3 ld_a3 1k
rld_b0 sld_b0 ld_b0 1k
rld_b1 sld_b1 ld_b1 1k
rld_b2 sld_b2 ld_b2 1k
rld_b3 sld_b3 ld_b3 1k
rrd_a srd_a rd_a 1k
rrd_b srd_b rd_b 1k
req seq eq 1k

xdut inp inn r0p r0n r1p r1n r2p r2n r3p r3n ld_a0 ld_a1 ld_a2 ld_a3 ld_b0 ld_b1 ld_b2 ld_b3 rd_a rd_b eq pd vdd 0
+ delay_line

* the read lines drive the matrix, with the bias, weight unit and followers behind it
vpd pdsrc 0 0
rpd pdsrc pd 1k
xbias pd ready vcm ib_m0 ib_m1 ib_m2 ib_m3 ib_w ib_f0 ib_f1 ib_f2 ib_f3 ib_f4 vdd 0 bias
cready ready 0 5f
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

.save v(vdd) v(xdut.la0) v(xdut.xa0.holdp) v(xdut.xa0.holdn) v(xdut.xa1.holdp) v(xdut.xa1.holdn)
+ v(xdut.xa2.holdp) v(xdut.xa2.holdn) v(xdut.xa3.holdp) v(xdut.xa3.holdn)
+ v(r0p) v(r0n) v(r1p) v(r1n) v(r2p) v(r2n) v(r3p) v(r3n)

.control
tran 0.5n 455.5n
let h0 = v(xdut.xa0.holdp) - v(xdut.xa0.holdn)
let h1 = v(xdut.xa1.holdp) - v(xdut.xa1.holdn)
let h2 = v(xdut.xa2.holdp) - v(xdut.xa2.holdn)
let h3 = v(xdut.xa3.holdp) - v(xdut.xa3.holdn)
let l0 = v(r0p) - v(r0n)
let l1 = v(r1p) - v(r1n)
let l2 = v(r2p) - v(r2n)
let l3 = v(r3p) - v(r3n)

* droop of cell a0 over 40 ns from its load switch opening
let half = v(vdd)[0] / 2
meas tran topen when v(xdut.la0)=$&half fall=2
let tstart = topen + 0.2n
let tend = tstart + 40n
meas tran hstart find h0 at=$&tstart
meas tran hend find h0 at=$&tend
let droop_mv = 1000 * abs(hend - hstart)

* charge sharing onto the read lines, before and after rd_a
meas tran h0b find h0 at=451.5n
meas tran h1b find h1 at=451.5n
meas tran h2b find h2 at=451.5n
meas tran h3b find h3 at=451.5n
meas tran l0b find l0 at=451.5n
meas tran l1b find l1 at=451.5n
meas tran l2b find l2 at=451.5n
meas tran l3b find l3 at=451.5n
meas tran l0a find l0 at=455n
meas tran l1a find l1 at=455n
meas tran l2a find l2 at=455n
meas tran l3a find l3 at=455n
let r0 = (h0b - l0a) / (l0a - l0b)
let r1 = (h1b - l1a) / (l1a - l1b)
let r2 = (h2b - l2a) / (l2a - l2b)
let r3 = (h3b - l3a) / (l3a - l3b)
let rmax = max(max(r0, r1), max(r2, r3))
let rmin = min(min(r0, r1), min(r2, r3))
let r_spread_pct = 100 * (rmax - rmin) / rmin

print r0 r1 r2 r3
echo "droop_mv = $&droop_mv"
let held_mv = 1000 * hstart
echo "held_mv = $&held_mv"
echo "r = $&rmax"
echo "r_spread_pct = $&r_spread_pct"
.endc
.end
