* read lines driven after every block of the stage, each side through 500 ohm, a 1.17 pF hold and a read switch of about 300 ohm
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
