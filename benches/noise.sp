ansdft4 noise of Re X(0), referred to one input sample
.param vdd=1.8
.include spice/matrix.spice

vdd vdd 0 {vdd}

* bias
* stand-in for the bias cell: a beta multiplier of nfet_01v8_lvt and res_high_po, so that gm·R holds
* over the corners as the bias cell's does, into a pfet mirror with one 10 uA output a block
xmn1 bn bn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xmn2 bp bn sb 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=8 m=8
xrb sb 0 0 sky130_fd_pr__res_high_po W=1 L=22 mult=1 m=1
xmp1 bp bp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xmp2 bn bp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xmm0 ib_m0 bp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xmm1 ib_m1 bp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xmm2 ib_m2 bp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xmm3 ib_m3 bp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xmf0 ib_f0 bp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
* the operating point starts the multiplier from these guesses
.nodeset v(bn)=0.5 v(bp)=1.0
xrtop vdd vcm 0 sky130_fd_pr__res_high_po W=1 L=100 mult=1 m=1
xrbot vcm 0 0 sky130_fd_pr__res_high_po W=1 L=100 mult=1 m=1
cvcm vcm 0 10p

* read lines
* each side is driven through a read switch's 300 ohm; vin is one input sample at lane 0
vline line 0 0.9
vin r0p_src line dc 0 ac 0.5
vinn line r0n_src dc 0 ac 0.5
rr0p r0p_src r0p 300
rr0n r0n_src r0n 300
rr1p line r1p 300
rr1n line r1n 300
rr2p line r2p 300
rr2n line r2n 300
rr3p line r3p 300
rr3n line r3n 300

* both banks' cells on every line, read switches open
vdd_on on 0 {vdd}
xa0 line line r0p r0n 0 on 0 on vdd 0 sample_cell
xb0 line line r0p r0n 0 on 0 on vdd 0 sample_cell
xa1 line line r1p r1n 0 on 0 on vdd 0 sample_cell
xb1 line line r1p r1n 0 on 0 on vdd 0 sample_cell
xa2 line line r2p r2n 0 on 0 on vdd 0 sample_cell
xb2 line line r2p r2n 0 on 0 on vdd 0 sample_cell
xa3 line line r3p r3n 0 on 0 on vdd 0 sample_cell
xb3 line line r3p r3n 0 on 0 on vdd 0 sample_cell

xmatrix ib_m0 ib_m1 ib_m2 ib_m3 vcm r0p r0n r1p r1n r2p r2n r3p r3n x0p x0n x1rp x1rn x1ip x1in x2p x2n vdd 0 matrix
xf0 ib_f0 x0p x0n p0 n0 vdd 0 follower
cp0 p0 0 200f
cn0 n0 0 200f
* the other adders carry their followers' gates
xf1 ib_f0 x1rp x1rn p1 n1 vdd 0 follower
xf2 ib_f0 x1ip x1in p2 n2 vdd 0 follower
xf3 ib_f0 x2p x2n p3 n3 vdd 0 follower
cp1 p1 0 200f
cn1 n1 0 200f
cp2 p2 0 200f
cn2 n2 0 200f
cp3 p3 0 200f
cn3 n3 0 200f

* one hold, loading through 500 ohm, for its kT/C and its capacitance
vhold hold_src 0 0.9
vhac hold_in hold_src dc 0 ac 1
rhp hold_in hp 500
rhn hold_src hn 500
xhold hp hn hold_outp hold_outn on 0 0 on vdd 0 sample_cell
chop hold_outp 0 1f
chon hold_outn 0 1f

.control
option sparse

* capacitance of a hold and of a read line side, at 1 MHz
ac lin 1 1e6 1e6
let chold = abs(imag(i(vhac))) / (2 * pi * 1e6)
let cline = abs(imag(i(vin))) / (2 * pi * 1e6 * 0.5)
let gain = abs(v(p0) - v(n0))
let ratio = cline / chold
print chold cline ratio gain

* kT/C of one held differential sample, integrated over every frequency
noise v(xhold.holdp, xhold.holdn) vhac dec 20 1e3 1e12
setplot noise2
let holds_uv = sqrt(4) * onoise_total * 1e6
print onoise_total

* adders and followers, output noise in the band the outputs carry
noise v(p0, n0) vin dec 20 1e3 1e10
setplot noise4
let path_uv = onoise_total / ac1.gain * (1 + ac1.ratio) * 1e6

* an estimate from .noise plus kT/C; ngspice has no periodic noise analysis
let holds_uv = noise2.holds_uv
let x0_uv = sqrt(path_uv ^ 2 + holds_uv ^ 2)
let chold_pf = ac1.chold * 1e12
let cline_pf = ac1.cline * 1e12
let r = ac1.ratio
if ac1.gain < 0.3
  echo "error: the X0 path has no gain, so its bias did not start"
else
  print chold_pf cline_pf r holds_uv path_uv x0_uv
end
.endc
.end
