* matrix unit
.subckt matrix ib0 ib1 ib2 ib3 vcm r0p r0n r1p r1n r2p r2n r3p r3n x0p x0n x1rp x1rn x1ip x1in x2p x2n vdd vss

* x0 = r0 + r1 + r2 + r3
xadd0 ib0 r0p r0n r1p r1n r2p r2n r3p r3n x0p x0n vdd vss adder

* x1r = r0 - r2, subtracted by crossing r2 at the pins; unused lanes on vcm
xadd1 ib1 r0p r0n r2n r2p vcm vcm vcm vcm x1rp x1rn vdd vss adder

* x1i = r3 - r1
xadd2 ib2 r3p r3n r1n r1p vcm vcm vcm vcm x1ip x1in vdd vss adder

* x2 = r0 - r1 + r2 - r3
xadd3 ib3 r0p r0n r1n r1p r2p r2n r3n r3p x2p x2n vdd vss adder

.ends matrix
