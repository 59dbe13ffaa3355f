v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=ib}
C {devices/ipin.sym} -600 -360 0 0 {name=p2 lab=in0p}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=in0n}
C {devices/ipin.sym} -600 -280 0 0 {name=p4 lab=in1p}
C {devices/ipin.sym} -600 -240 0 0 {name=p5 lab=in1n}
C {devices/ipin.sym} -600 -200 0 0 {name=p6 lab=in2p}
C {devices/ipin.sym} -600 -160 0 0 {name=p7 lab=in2n}
C {devices/ipin.sym} -600 -120 0 0 {name=p8 lab=in3p}
C {devices/ipin.sym} -600 -80 0 0 {name=p9 lab=in3n}
C {devices/opin.sym} -600 -40 0 0 {name=p10 lab=outp}
C {devices/opin.sym} -600 0 0 0 {name=p11 lab=outn}
C {devices/iopin.sym} -600 40 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -600 80 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=M0 L=3 W=4.67 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -330 0 0 {name=l14 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -320 -300 2 0 {name=l15 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -280 -270 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 -300 0 0 {name=l17 sig_type=std_logic lab=vss}
T {diode, vbn from the 10 uA of ib; a 4.5 ratio to the tails} -260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=R1 W=11.3 L=70.63 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l19 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 -500 2 0 {name=l20 sig_type=std_logic lab=vss}
T {load 2.0 k, lane gain near 0.7; its 0.36 V drop keeps X1r near the common mode of W; 800 um2 for its share of the lane offset} 20 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -500 0 0 {name=R2 W=11.3 L=70.63 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -530 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l22 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 -500 2 0 {name=l23 sig_type=std_logic lab=vss}
T {load 2.0 k, lane gain near 0.7; its 0.36 V drop keeps X1r near the common mode of W; 800 um2 for its share of the lane offset} 320 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -500 0 0 {name=C1 model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l24 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l25 sig_type=std_logic lab=outn}
T {0.2 pF across the outputs: about 80 MHz, and 40 MHz on X1r with the weight unit} 620 -520 0 0 0.2 0.2 {}
T {lane 0} -60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.75 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l26 sig_type=std_logic lab=d0p}
C {devices/lab_pin.sym} -20 0 2 0 {name=l27 sig_type=std_logic lab=in0p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l28 sig_type=std_logic lab=s0p}
C {devices/lab_pin.sym} 20 0 0 0 {name=l29 sig_type=std_logic lab=vss}
T {W·L 60 um2 for 1 mV pair sigma; short L keeps gm/I near 23} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=0.75 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l30 sig_type=std_logic lab=d0n}
C {devices/lab_pin.sym} 380 0 2 0 {name=l31 sig_type=std_logic lab=in0n}
C {devices/lab_pin.sym} 420 30 0 0 {name=l32 sig_type=std_logic lab=s0n}
C {devices/lab_pin.sym} 420 0 0 0 {name=l33 sig_type=std_logic lab=vss}
T {W·L 60 um2 for 1 mV pair sigma; short L keeps gm/I near 23} 440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 150 0 0 {name=R3 W=2 L=21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 120 0 0 {name=l34 sig_type=std_logic lab=s0p}
C {devices/lab_pin.sym} 200 180 0 0 {name=l35 sig_type=std_logic lab=s0n}
C {devices/lab_pin.sym} 180 150 2 0 {name=l36 sig_type=std_logic lab=vss}
T {R_deg 3.6 k: a lighter gate on the read line, 0.7% compression at ss_cold} 220 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3 L=3 W=21 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l37 sig_type=std_logic lab=s0p}
C {devices/lab_pin.sym} -20 300 2 0 {name=l38 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 330 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l40 sig_type=std_logic lab=vss}
T {tail 45 uA: 2/gm under R_deg, and the X1r output settles by 30 ns at ss_cold} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M4 L=3 W=21 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l41 sig_type=std_logic lab=s0n}
C {devices/lab_pin.sym} 380 300 2 0 {name=l42 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 420 330 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {tail 45 uA: 2/gm under R_deg, and the X1r output settles by 30 ns at ss_cold} 440 280 0 0 0.2 0.2 {}
T {lane 1} 940 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M11 L=0.75 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l49 sig_type=std_logic lab=d1p}
C {devices/lab_pin.sym} 980 0 2 0 {name=l50 sig_type=std_logic lab=in1p}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l51 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l52 sig_type=std_logic lab=vss}
T {W·L 60 um2 for 1 mV pair sigma; short L keeps gm/I near 23} 1040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M12 L=0.75 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l53 sig_type=std_logic lab=d1n}
C {devices/lab_pin.sym} 1380 0 2 0 {name=l54 sig_type=std_logic lab=in1n}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l55 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l56 sig_type=std_logic lab=vss}
T {W·L 60 um2 for 1 mV pair sigma; short L keeps gm/I near 23} 1440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 150 0 0 {name=R13 W=2 L=21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l57 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 1200 180 0 0 {name=l58 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 1180 150 2 0 {name=l59 sig_type=std_logic lab=vss}
T {R_deg 3.6 k: a lighter gate on the read line, 0.7% compression at ss_cold} 1220 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M13 L=3 W=21 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l60 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 980 300 2 0 {name=l61 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l63 sig_type=std_logic lab=vss}
T {tail 45 uA: 2/gm under R_deg, and the X1r output settles by 30 ns at ss_cold} 1040 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M14 L=3 W=21 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l64 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 1380 300 2 0 {name=l65 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l67 sig_type=std_logic lab=vss}
T {tail 45 uA: 2/gm under R_deg, and the X1r output settles by 30 ns at ss_cold} 1440 280 0 0 0.2 0.2 {}
T {lane 2} 1940 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M21 L=0.75 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l72 sig_type=std_logic lab=d2p}
C {devices/lab_pin.sym} 1980 0 2 0 {name=l73 sig_type=std_logic lab=in2p}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l74 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l75 sig_type=std_logic lab=vss}
T {W·L 60 um2 for 1 mV pair sigma; short L keeps gm/I near 23} 2040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=M22 L=0.75 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l76 sig_type=std_logic lab=d2n}
C {devices/lab_pin.sym} 2380 0 2 0 {name=l77 sig_type=std_logic lab=in2n}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l78 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l79 sig_type=std_logic lab=vss}
T {W·L 60 um2 for 1 mV pair sigma; short L keeps gm/I near 23} 2440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 150 0 0 {name=R23 W=2 L=21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 120 0 0 {name=l80 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 2200 180 0 0 {name=l81 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 2180 150 2 0 {name=l82 sig_type=std_logic lab=vss}
T {R_deg 3.6 k: a lighter gate on the read line, 0.7% compression at ss_cold} 2220 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M23 L=3 W=21 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l83 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 1980 300 2 0 {name=l84 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l86 sig_type=std_logic lab=vss}
T {tail 45 uA: 2/gm under R_deg, and the X1r output settles by 30 ns at ss_cold} 2040 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M24 L=3 W=21 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l87 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 2380 300 2 0 {name=l88 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l90 sig_type=std_logic lab=vss}
T {tail 45 uA: 2/gm under R_deg, and the X1r output settles by 30 ns at ss_cold} 2440 280 0 0 0.2 0.2 {}
T {lane 3} 2940 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=M31 L=0.75 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l95 sig_type=std_logic lab=d3p}
C {devices/lab_pin.sym} 2980 0 2 0 {name=l96 sig_type=std_logic lab=in3p}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l97 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l98 sig_type=std_logic lab=vss}
T {W·L 60 um2 for 1 mV pair sigma; short L keeps gm/I near 23} 3040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 0 0 0 {name=M32 L=0.75 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 -30 0 0 {name=l99 sig_type=std_logic lab=d3n}
C {devices/lab_pin.sym} 3380 0 2 0 {name=l100 sig_type=std_logic lab=in3n}
C {devices/lab_pin.sym} 3420 30 0 0 {name=l101 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l102 sig_type=std_logic lab=vss}
T {W·L 60 um2 for 1 mV pair sigma; short L keeps gm/I near 23} 3440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 150 0 0 {name=R33 W=2 L=21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 120 0 0 {name=l103 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 3200 180 0 0 {name=l104 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 3180 150 2 0 {name=l105 sig_type=std_logic lab=vss}
T {R_deg 3.6 k: a lighter gate on the read line, 0.7% compression at ss_cold} 3220 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=M33 L=3 W=21 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l106 sig_type=std_logic lab=s3p}
C {devices/lab_pin.sym} 2980 300 2 0 {name=l107 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 300 0 0 {name=l109 sig_type=std_logic lab=vss}
T {tail 45 uA: 2/gm under R_deg, and the X1r output settles by 30 ns at ss_cold} 3040 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 300 0 0 {name=M34 L=3 W=21 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 270 0 0 {name=l110 sig_type=std_logic lab=s3n}
C {devices/lab_pin.sym} 3380 300 2 0 {name=l111 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3420 330 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 300 0 0 {name=l113 sig_type=std_logic lab=vss}
T {tail 45 uA: 2/gm under R_deg, and the X1r output settles by 30 ns at ss_cold} 3440 280 0 0 0.2 0.2 {}
T {wire loads} -300 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MK1 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=lk1a sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 -150 2 0 {name=lk1b sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -120 0 0 {name=lk1c sig_type=std_logic lab=d0p}
C {devices/lab_pin.sym} 20 -150 0 0 {name=lk1d sig_type=std_logic lab=vss}
T {cascode, gate on vdd: keeps the output swing off the read line} 40 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=MK11 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=lk2a sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 980 -150 2 0 {name=lk2b sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=lk2c sig_type=std_logic lab=d1p}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=lk2d sig_type=std_logic lab=vss}
T {cascode, gate on vdd: keeps the output swing off the read line} 1040 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=MK12 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=lk3a sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1380 -150 2 0 {name=lk3b sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=lk3c sig_type=std_logic lab=d1n}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=lk3d sig_type=std_logic lab=vss}
T {cascode, gate on vdd: keeps the output swing off the read line} 1440 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=MK2 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 0 {name=lk4a sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 380 -150 2 0 {name=lk4b sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -120 0 0 {name=lk4c sig_type=std_logic lab=d0n}
C {devices/lab_pin.sym} 420 -150 0 0 {name=lk4d sig_type=std_logic lab=vss}
T {cascode, gate on vdd: keeps the output swing off the read line} 440 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -150 0 0 {name=MK21 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -180 0 0 {name=lk5a sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1980 -150 2 0 {name=lk5b sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -120 0 0 {name=lk5c sig_type=std_logic lab=d2p}
C {devices/lab_pin.sym} 2020 -150 0 0 {name=lk5d sig_type=std_logic lab=vss}
T {cascode, gate on vdd: keeps the output swing off the read line} 2040 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -150 0 0 {name=MK22 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -180 0 0 {name=lk6a sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2380 -150 2 0 {name=lk6b sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 -120 0 0 {name=lk6c sig_type=std_logic lab=d2n}
C {devices/lab_pin.sym} 2420 -150 0 0 {name=lk6d sig_type=std_logic lab=vss}
T {cascode, gate on vdd: keeps the output swing off the read line} 2440 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -150 0 0 {name=MK31 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -180 0 0 {name=lk7a sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2980 -150 2 0 {name=lk7b sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 -120 0 0 {name=lk7c sig_type=std_logic lab=d3p}
C {devices/lab_pin.sym} 3020 -150 0 0 {name=lk7d sig_type=std_logic lab=vss}
T {cascode, gate on vdd: keeps the output swing off the read line} 3040 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -150 0 0 {name=MK32 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -180 0 0 {name=lk8a sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3380 -150 2 0 {name=lk8b sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 -120 0 0 {name=lk8c sig_type=std_logic lab=d3n}
C {devices/lab_pin.sym} 3420 -150 0 0 {name=lk8d sig_type=std_logic lab=vss}
T {cascode, gate on vdd: keeps the output swing off the read line} 3440 -170 0 0 0.2 0.2 {}
