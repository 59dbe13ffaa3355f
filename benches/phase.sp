phase driver break-before-make bench

.param vdd=1.8

* supply and a common mode for the loading cells
vsup vdd 0 {vdd}
vcm cm 0 0.9

* two phases that change on one edge, 200 ps edges through 1 kohm
.param hi=vdd tr=0.2n
vena sena 0 pwl(0 {hi} 2n {hi} {2n+tr} 0 8n 0 {8n+tr} {hi})
venb senb 0 pwl(0 0 2n 0 {2n+tr} {hi} 8n {hi} {8n+tr} 0)
rena sena ena 1k
renb senb enb 1k

* driver a loaded as rd: four cells, both sides, and the line along the bank
xda ena 0 pha phba vdd 0 phase_driver
xra1 cm cm cm cm 0 vdd pha phba vdd 0 sample_cell
xra2 cm cm cm cm 0 vdd pha phba vdd 0 sample_cell
xra3 cm cm cm cm 0 vdd pha phba vdd 0 sample_cell
xra4 cm cm cm cm 0 vdd pha phba vdd 0 sample_cell
cwa pha 0 40f
cwab phba 0 40f

* driver b loaded as ld: one cell
xdb enb 0 phb phbb vdd 0 phase_driver
xlb1 cm cm cm cm phb phbb 0 vdd vdd 0 sample_cell
cwb phb 0 10f
cwbb phbb 0 10f

.save v(vdd) v(pha) v(phba) v(phb) v(phbb)

.control
tran 10p 12n
let half = v(vdd)[0] / 2

* a off, b on
meas tran a_off_n when v(pha)=$&half fall=1
meas tran a_off_p when v(phba)=$&half rise=1
meas tran b_on_n when v(phb)=$&half rise=1
meas tran b_on_p when v(phbb)=$&half fall=1

* b off, a on
meas tran b_off_n when v(phb)=$&half fall=1
meas tran b_off_p when v(phbb)=$&half rise=1
meas tran a_on_n when v(pha)=$&half rise=1
meas tran a_on_p when v(phba)=$&half fall=1

* a switch is off once both gates have crossed, and on once either has
let gap_ab = min(b_on_n, b_on_p) - max(a_off_n, a_off_p)
let gap_ba = min(a_on_n, a_on_p) - max(b_off_n, b_off_p)
let bbm_ns = 1e9 * min(gap_ab, gap_ba)
let bbm_max_ns = 1e9 * max(gap_ab, gap_ba)

* rd rising edge, 10 to 90 percent
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
meas tran edge_rd trig v(pha) val=$&low rise=1 targ v(pha) val=$&high rise=1
let edge_ns = 1e9 * edge_rd
echo "bbm_ns = $&bbm_ns"
echo "bbm_max_ns = $&bbm_max_ns"
echo "edge_ns = $&edge_ns"
.endc
.end
