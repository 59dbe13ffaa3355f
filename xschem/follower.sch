v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=ib}
C {devices/ipin.sym} -600 -260 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -600 -220 0 0 {name=p3 lab=inn}
C {devices/opin.sym} -600 -180 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -600 -140 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -600 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 -60 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=M0 L=8 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 170 0 0 {name=l8 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -320 200 2 0 {name=l9 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -280 230 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 200 0 0 {name=l11 sig_type=std_logic lab=vss}
T {diode, vbn from the 10 uA of ib} -260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1 L=2 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -100 2 0 {name=l13 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l14 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l15 sig_type=std_logic lab=vss}
T {W·L 200 um2 for 0.24 mV sigma; gm near 1 mS into 200 fF} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M2 L=2 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -100 2 0 {name=l17 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l18 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l19 sig_type=std_logic lab=vss}
T {W·L 200 um2 for 0.24 mV sigma; gm near 1 mS into 200 fF} 440 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=8 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l20 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 200 2 0 {name=l21 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 230 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l23 sig_type=std_logic lab=vss}
T {sink 50 uA, 5x the diode; low gm for noise and match} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4 L=8 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l24 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 200 2 0 {name=l25 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 420 230 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l27 sig_type=std_logic lab=vss}
T {sink 50 uA, 5x the diode; low gm for noise and match} 440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=C4 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l28 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l29 sig_type=std_logic lab=vss}
T {0.6 pF beside the 200 fF load, lowers the follower's own noise} 820 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=C5 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l30 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1000 -70 0 0 {name=l31 sig_type=std_logic lab=vss}
T {0.6 pF beside the 200 fF load, lowers the follower's own noise} 1020 -120 0 0 0.2 0.2 {}
T {wire loads} -300 400 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 500 0 0 {name=C1 m=1 value=10f}
C {devices/lab_pin.sym} -300 470 0 0 {name=l32 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -300 530 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/capa.sym} -200 500 0 0 {name=C2 m=1 value=10f}
C {devices/lab_pin.sym} -200 470 0 0 {name=l34 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -200 530 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/capa.sym} -100 500 0 0 {name=C3 m=1 value=5f}
C {devices/lab_pin.sym} -100 470 0 0 {name=l36 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -100 530 0 0 {name=l37 sig_type=std_logic lab=vss}
