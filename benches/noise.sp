ansdft4 noise of Re X(0), referred to one input sample
.param vdd=1.8
.include ../spice/delay_line.spice

vsupply vdd 0 {vdd}

* bias
vpd pdsrc 0 0
rpd pdsrc pd 1k
xbias pd ready vcm ib_m0 ib_m1 ib_m2 ib_m3 ib_w ib_f0 ib_f1 ib_f2 ib_f3 ib_f4 vdd 0 bias
cready ready 0 5f

* input at its common mode
vincm incm 0 0.9
rinp incm inp 500
rinn incm inn 500

* phases: bank a is read, bank b loads
vld_a s_ld_a 0 0
vld_b s_ld_b 0 {vdd}
vrd_a s_rd_a 0 {vdd}
vrd_b s_rd_b 0 0
veq s_eq 0 0
rld_a0 s_ld_a ld_a0 1k
rld_a1 s_ld_a ld_a1 1k
rld_a2 s_ld_a ld_a2 1k
rld_a3 s_ld_a ld_a3 1k
rld_b0 s_ld_b ld_b0 1k
rld_b1 s_ld_b ld_b1 1k
rld_b2 s_ld_b ld_b2 1k
rld_b3 s_ld_b ld_b3 1k
rrd_a s_rd_a rd_a 1k
rrd_b s_rd_b rd_b 1k
req s_eq eq 1k

* read-line levels
* .noise takes its operating point from the circuit it analyses, so no switch can close for the
* operating point alone. each read line takes the input common mode through an inductor, open above
* a few hertz, and the bank being read takes it through its closed read switches.
lr0p incm r0p 1e9
lr0n incm r0n 1e9
lr1p incm r1p 1e9
lr1n incm r1n 1e9
lr2p incm r2p 1e9
lr2n incm r2n 1e9
lr3p incm r3p 1e9
lr3n incm r3n 1e9

* charge into read line 0, for the gain from a held sample
iline r0n r0p dc 0 ac 1

xdelay inp inn r0p r0n r1p r1n r2p r2n r3p r3n ld_a0 ld_a1 ld_a2 ld_a3 ld_b0 ld_b1 ld_b2 ld_b3 rd_a rd_b eq pd vdd 0 delay_line
xmatrix ib_m0 ib_m1 ib_m2 ib_m3 vcm r0p r0n r1p r1n r2p r2n r3p r3n a0p a0n a1rp a1rn a1ip a1in a2p a2n vdd 0 matrix

* weight unit at code 4
vsel ssel 0 {vdd}
rsel0 ssel sel0 1k
rsel1 ssel sel1 1k
rsel2 ssel sel2 1k
rsel3 ssel sel3 1k
xweight ib_w a1rp a1rn sel0 sel1 sel2 sel3 awp awn vdd 0 weight_unit

* followers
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

.control
* KLU gives wrong .noise results
option sparse

* operating point of the read
op
let supply = v(vdd)
let line_v = v(r0p)
let hold_v = v(xdelay.xa0.holdp)
let ready_v = v(ready)
let kelvin = @rpd[temp] + 273.15
set point = $curplot

* the X(0) path during a read, in the band the outputs carry
* the summary argument keeps each device's share, so the load resistors' noise can be checked
noise v(x0p, x0n) iline dec 20 1e3 1e10 1000
set pathnoise = $curplot

* read line 0 with its hold, then alone with bank a loading
ac lin 1 1e6 1e6
set withhold = $curplot
setplot $point
alter vrd_a dc = 0
alter vld_a dc = $&supply
ac lin 1 1e6 1e6
set linealone = $curplot

* each figure reads the plot of its own analysis, so a failed analysis leaves it undefined
let ctotal = 2 / (2 * pi * 1e6 * abs({$withhold}.r0p - {$withhold}.r0n))
let cline = 2 / (2 * pi * 1e6 * abs({$linealone}.r0p - {$linealone}.r0n))
let chold = ctotal - cline
let r = cline / chold
let gain = abs({$withhold}.x0p - {$withhold}.x0n) / abs({$withhold}.r0p - {$withhold}.r0n)
let output_uv = 1e6 * {$pathnoise}.onoise_total
print {$point}.line_v {$point}.hold_v {$point}.ready_v
print output_uv gain

* four holds on X(0), each with the kT/C of its load and the share of its read line's reset at eq
let holds_uv = 1e6 * sqrt(4 * 2 * boltz * {$point}.kelvin * (1 + r) / chold)
* a held sample reaches the line divided by 1 + r
let path_uv = output_uv * (1 + r) / gain
let x0_uv = sqrt(path_uv ^ 2 + holds_uv ^ 2)
let chold_pf = chold * 1e12
let cline_pf = cline * 1e12

* the bias must have started and the path must have gain. The extracted matrix renames its devices,
* so the poly loads' own noise is not read here; on the schematic the X(0) load gave 49 uV at tt
let valid = ({$point}.ready_v gt {$point}.supply / 2) and (gain gt 0.3) and (r gt 0.1) and (r lt 1.5)
* an estimate from .noise plus kT/C; ngspice has no periodic noise analysis
if valid
  print chold_pf cline_pf r holds_uv path_uv x0_uv
else
  echo "error: no figure; see the checks above"
end
.endc
.end
