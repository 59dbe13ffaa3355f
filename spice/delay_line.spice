.subckt delay_line inp inn r0p r0n r1p r1n r2p r2n r3p r3n ld_a0 ld_a1 ld_a2 ld_a3 ld_b0 ld_b1 ld_b2 ld_b3
+ rd_a rd_b eq pd vdd vss

* phase drivers
xdla0 ld_a0 pd la0 la0b vdd vss phase_driver
xdla1 ld_a1 pd la1 la1b vdd vss phase_driver
xdla2 ld_a2 pd la2 la2b vdd vss phase_driver
xdla3 ld_a3 pd la3 la3b vdd vss phase_driver
xdlb0 ld_b0 pd lb0 lb0b vdd vss phase_driver
xdlb1 ld_b1 pd lb1 lb1b vdd vss phase_driver
xdlb2 ld_b2 pd lb2 lb2b vdd vss phase_driver
xdlb3 ld_b3 pd lb3 lb3b vdd vss phase_driver
xdra rd_a pd ra rab vdd vss phase_driver
xdrb rd_b pd rb rbb vdd vss phase_driver
xdeq eq pd qe qeb vdd vss phase_driver

* bank a
xa0 inp inn r0p r0n la0 la0b ra rab vdd vss sample_cell
xa1 inp inn r1p r1n la1 la1b ra rab vdd vss sample_cell
xa2 inp inn r2p r2n la2 la2b ra rab vdd vss sample_cell
xa3 inp inn r3p r3n la3 la3b ra rab vdd vss sample_cell

* bank b
xb0 inp inn r0p r0n lb0 lb0b rb rbb vdd vss sample_cell
xb1 inp inn r1p r1n lb1 lb1b rb rbb vdd vss sample_cell
xb2 inp inn r2p r2n lb2 lb2b rb rbb vdd vss sample_cell
xb3 inp inn r3p r3n lb3 lb3b rb rbb vdd vss sample_cell

* equalisers, 40 um of each type: under 0.1% of a held sample is left after eq at ss_cold
* each device is split in two mirrored halves so that both lines of a pair see the same junction area
xe0na r0p qe r0n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
xe0nb r0n qe r0p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
xe0pa r0p qeb r0n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
xe0pb r0n qeb r0p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
xe1na r1p qe r1n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
xe1nb r1n qe r1p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
xe1pa r1p qeb r1n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
xe1pb r1n qeb r1p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
xe2na r2p qe r2n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
xe2nb r2n qe r2p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
xe2pa r2p qeb r2n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
xe2pb r2n qeb r2p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
xe3na r3p qe r3n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
xe3nb r3n qe r3p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
xe3pa r3p qeb r3n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
xe3pb r3n qeb r3p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145

* wire loads: read lines run past both banks to the matrix, which brings its own
cwr0p r0p vss 30f
cwr0n r0n vss 30f
cwr1p r1p vss 30f
cwr1n r1n vss 30f
cwr2p r2p vss 30f
cwr2n r2n vss 30f
cwr3p r3p vss 30f
cwr3n r3n vss 30f

* wire loads: input lines along eight cells
cwinp inp vss 40f
cwinn inn vss 40f

* wire loads: phase lines, rd and eq span a bank
cwla0 la0 vss 10f
cwla0b la0b vss 10f
cwla1 la1 vss 10f
cwla1b la1b vss 10f
cwla2 la2 vss 10f
cwla2b la2b vss 10f
cwla3 la3 vss 10f
cwla3b la3b vss 10f
cwlb0 lb0 vss 10f
cwlb0b lb0b vss 10f
cwlb1 lb1 vss 10f
cwlb1b lb1b vss 10f
cwlb2 lb2 vss 10f
cwlb2b lb2b vss 10f
cwlb3 lb3 vss 10f
cwlb3b lb3b vss 10f
cwra ra vss 40f
cwrab rab vss 40f
cwrb rb vss 40f
cwrbb rbb vss 40f
cwqe qe vss 40f
cwqeb qeb vss 40f

.ends delay_line
