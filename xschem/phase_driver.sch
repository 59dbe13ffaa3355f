v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -400 -440 0 0 {name=p6 lab=pd}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=ph}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=phb}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPd1 L=0.75 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {L 0.75 delays turn-on 0.5 to 0.8 ns} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNd1 L=0.75 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPd2 L=0.75 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 320 30 0 0 {name=l11 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {as MPd1} 350 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNd2 L=0.75 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l13 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 280 200 0 0 {name=l14 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 320 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 200 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPg1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 30 0 0 {name=l19 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 620 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {nand, light load on the kit cell} 650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPg2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 820 30 0 0 {name=l23 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 820 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNg1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l25 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 580 200 0 0 {name=l26 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 230 0 0 {name=l27 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 620 200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNg2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l29 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 580 400 0 0 {name=l30 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 620 430 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPa1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l33 sig_type=std_logic lab=vddg}
C {devices/lab_pin.sym} 980 0 0 0 {name=l34 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l35 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {taper by 3} 1050 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MNa1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l37 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 980 200 0 0 {name=l38 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPa2 L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l42 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l43 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {taper by 3} 1350 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MNa2 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l45 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l46 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l47 sig_type=std_logic lab=vssg}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPa3 L=0.15 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l49 sig_type=std_logic lab=vddg}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l50 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l51 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {1.7 pF of rd gates in 0.25 ns at ss_cold} 1650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MNa3 L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l53 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l54 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MPb1 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l57 sig_type=std_logic lab=vddg}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l58 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l59 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {taper by 6} 1950 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MNb1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l61 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l62 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MPb2 L=0.15 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l66 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l67 sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {as MPa3} 2250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MNb2 L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l69 sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l70 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l71 sig_type=std_logic lab=vssg}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 800 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 770 0 0 {name=l73 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 0 830 0 0 {name=l74 sig_type=std_logic lab=vss}
T {wire load} 50 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 800 0 0 {name=CW2 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 770 0 0 {name=l75 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 200 830 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 800 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 770 0 0 {name=l77 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 400 830 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 800 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 770 0 0 {name=l79 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 600 830 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 800 0 0 {name=CW5 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 770 0 0 {name=l81 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 800 830 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 800 0 0 {name=CW6 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l83 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 800 0 0 {name=CW7 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l85 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 800 0 0 {name=CW8 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l87 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 1000 0 0 {name=CW9 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 970 0 0 {name=l89 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 1000 0 0 {name=CW10 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 970 0 0 {name=l91 sig_type=std_logic lab=phb}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MPh L=0.15 W=96 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 0 2 0 {name=l94 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l95 sig_type=std_logic lab=vddg}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {cuts the turn-on pull-ups in power-down, twice their width} 2550 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=MNf L=0.15 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 170 0 0 {name=l97 sig_type=std_logic lab=vssg}
C {devices/lab_pin.sym} 2480 200 2 0 {name=l98 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2520 230 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 200 0 0 {name=l100 sig_type=std_logic lab=vss}
T {cuts the turn-on pull-downs in power-down, twice their width} 2550 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPi L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 0 2 0 {name=l102 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l103 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {static, long to leak little} 2850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MNi L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 170 0 0 {name=l105 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2780 200 2 0 {name=l106 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2820 230 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 1000 0 0 {name=CW11 m=1 value=6f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 970 0 0 {name=l109 sig_type=std_logic lab=vddg}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 1000 0 0 {name=CW12 m=1 value=4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 970 0 0 {name=l111 sig_type=std_logic lab=vssg}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 1000 0 0 {name=CW13 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 970 0 0 {name=l113 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 1000 0 0 {name=CW14 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l115 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l116 sig_type=std_logic lab=vss}
