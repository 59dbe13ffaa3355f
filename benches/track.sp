sample cell tracking bench

.param vdd=1.8

.subckt adder_gates line vdd vss vbn
xg1 vdd line src vss sky130_fd_pr__nfet_01v8_lvt L=2 W=30 nf=2 ad=4.35 as=8.7 pd=31.16 ps=62.32 nrd=0.0097 nrs=0.0097
xg2 vdd line src vss sky130_fd_pr__nfet_01v8_lvt L=2 W=30 nf=2 ad=4.35 as=8.7 pd=31.16 ps=62.32 nrd=0.0097 nrs=0.0097
xg3 vdd line src vss sky130_fd_pr__nfet_01v8_lvt L=2 W=30 nf=2 ad=4.35 as=8.7 pd=31.16 ps=62.32 nrd=0.0097 nrs=0.0097
xt src vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041
.ends adder_gates

* supply, tail bias and a common mode for the idle cells
vsup vdd 0 {vdd}
vcm cm 0 0.9
iref vdd vbn 10u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* input: -100 mV, then +100 at 30 ns, -100 at 50 ns, +10 mV at 70 ns; 500 ohm a side
.param tr=0.2n
vdp dp 0 pwl(0 -0.1 30n -0.1 {30n+tr} 0.1 50n 0.1 {50n+tr} -0.1 60n -0.1 {60n+tr} -0.01 70n -0.01 {70n+tr} 0.01)
bsp sp 0 v=0.9+v(dp)/2
bsn sn 0 v=0.9-v(dp)/2
rsp sp inp 500
rsn sn inn 500

* phases, 200 ps edges through 1 kohm: each window zeroes the hold under eq and rd, then loads 5 ns
* the first window loads -100 mV so that every test starts from a hold that a load left
.param hi=vdd
vld sld 0 pwl(0 {hi} 1n {hi} {1n+tr} 0 10n 0 {10n+tr} {hi} 15n {hi} {15n+tr} 0
+ 30n 0 {30n+tr} {hi} 35n {hi} {35n+tr} 0 50n 0 {50n+tr} {hi} 55n {hi} {55n+tr} 0
+ 70n 0 {70n+tr} {hi} 75n {hi} {75n+tr} 0)
vrd srd 0 pwl(0 0 2n 0 {2n+tr} {hi} 10n {hi} {10n+tr} 0 17n 0 {17n+tr} {hi} 30n {hi} {30n+tr} 0
+ 37n 0 {37n+tr} {hi} 50n {hi} {50n+tr} 0 57n 0 {57n+tr} {hi} 70n {hi} {70n+tr} 0)
veq seq 0 pwl(0 0 5n 0 {5n+tr} {hi} 10n {hi} {10n+tr} 0 25n 0 {25n+tr} {hi} 30n {hi} {30n+tr} 0
+ 45n 0 {45n+tr} {hi} 50n {hi} {50n+tr} 0 65n 0 {65n+tr} {hi} 70n {hi} {70n+tr} 0)
rld sld ld 1k
rrd srd rd 1k
req seq eq 1k
xdld ld 0 ph_ld phb_ld vdd 0 phase_driver
xdrd rd 0 ph_rd phb_rd vdd 0 phase_driver
xdeq eq 0 ph_eq phb_eq vdd 0 phase_driver

* cell under test
xdut inp inn linep linen ph_ld phb_ld ph_rd phb_rd vdd 0 sample_cell

* the seven other cells on the input lines, switches open
xo1 inp inn cm cm 0 vdd 0 vdd vdd 0 sample_cell
xo2 inp inn cm cm 0 vdd 0 vdd vdd 0 sample_cell
xo3 inp inn cm cm 0 vdd 0 vdd vdd 0 sample_cell
xo4 inp inn cm cm 0 vdd 0 vdd vdd 0 sample_cell
xo5 inp inn cm cm 0 vdd 0 vdd vdd 0 sample_cell
xo6 inp inn cm cm 0 vdd 0 vdd vdd 0 sample_cell
xo7 inp inn cm cm 0 vdd 0 vdd vdd 0 sample_cell
cwinp inp 0 40f
cwinn inn 0 40f

* read line pair with its equaliser, wire and adder gates
xena linep ph_eq linen 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
xenb linen ph_eq linep 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
xepa linep phb_eq linen vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
xepb linen phb_eq linep vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
cwlp linep 0 50f
cwln linen 0 50f
xlp linep vdd 0 vbn adder_gates
xln linen vdd 0 vbn adder_gates

.save v(vdd) v(dp) v(xdut.holdp) v(xdut.holdn) v(ph_ld) v(phb_ld)

.control
tran 0.1n 76n
let hold = v(xdut.holdp) - v(xdut.holdn)

* the window ends where the load switch starts to open
let top = 0.95 * v(vdd)[0]
let bottom = 0.05 * v(vdd)[0]
meas tran open_up_n when v(ph_ld)=$&top fall=3
meas tran open_up_p when v(phb_ld)=$&bottom rise=3
meas tran open_down_n when v(ph_ld)=$&top fall=4
meas tran open_down_p when v(phb_ld)=$&bottom rise=4
meas tran open_small_n when v(ph_ld)=$&top fall=5
meas tran open_small_p when v(phb_ld)=$&bottom rise=5
let open_up = min(open_up_n, open_up_p)
let open_down = min(open_down_n, open_down_p)
let open_small = min(open_small_n, open_small_p)

* hold before each window and at its end, against the input
meas tran start_up find hold at=30n
meas tran start_down find hold at=50n
meas tran start_small find hold at=70n
meas tran end_up find hold at=$&open_up
meas tran end_down find hold at=$&open_down
meas tran end_small find hold at=$&open_small
meas tran in_up find v(dp) at=$&open_up
meas tran in_down find v(dp) at=$&open_down
meas tran in_small find v(dp) at=$&open_small

let residue_up_pct = 100 * (in_up - end_up) / (in_up - start_up)
let residue_down_pct = 100 * (in_down - end_down) / (in_down - start_down)
let residue_small_pct = 100 * (in_small - end_small) / (in_small - start_small)
let residue_diff_pct = abs(residue_up_pct - residue_down_pct)
echo "residue_up_pct = $&residue_up_pct"
echo "residue_down_pct = $&residue_down_pct"
echo "residue_diff_pct = $&residue_diff_pct"
echo "residue_small_pct = $&residue_small_pct"
.endc
.end
