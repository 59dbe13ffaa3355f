v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=ld}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=ldb}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=rd}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=rdb}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -40 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNp1 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ld}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {W 40 with MPp1: 370 ohm at 0.95 V, ss_cold} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MPp1 L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l5 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=ldb}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {L 0.35 is the shortest lvt pfet; carries the top of the range} 50 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=Cp model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 70 0 0 {name=l9 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 300 130 0 0 {name=l10 sig_type=std_logic lab=vss}
T {1.48 pF at tt, near the 1.5 pF ceiling, for r near 0.4} 350 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MNp2 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l11 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l12 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 20 430 0 0 {name=l13 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 20 400 0 0 {name=l14 sig_type=std_logic lab=vss}
T {as MNp1; the two drain strips face the read line} 50 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MPp2 L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l15 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l16 sig_type=std_logic lab=rdb}
C {devices/lab_pin.sym} 20 570 0 0 {name=l17 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 20 600 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {as MPp1} 50 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=MNp3 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l19 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 280 400 0 0 {name=l20 sig_type=std_logic lab=rdb}
C {devices/lab_pin.sym} 320 430 0 0 {name=l21 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 320 400 0 0 {name=l22 sig_type=std_logic lab=vss}
T {dummy of MNp2 on the opposite phase returns its channel charge} 350 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=MPp3 L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l23 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 280 600 0 0 {name=l24 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 320 630 0 0 {name=l25 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 320 600 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {dummy of MPp2} 350 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MNn1 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l27 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 980 0 0 0 {name=l28 sig_type=std_logic lab=ld}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l29 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l30 sig_type=std_logic lab=vss}
T {as MNp1} 1050 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=MPn1 L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l31 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 980 200 0 0 {name=l32 sig_type=std_logic lab=ldb}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l33 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {as MPp1} 1050 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 100 0 0 {name=Cn model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 70 0 0 {name=l35 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 1300 130 0 0 {name=l36 sig_type=std_logic lab=vss}
T {as Cp} 1350 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 400 0 0 {name=MNn2 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l37 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 980 400 0 0 {name=l38 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l39 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {as MNp2} 1050 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 600 0 0 {name=MPn2 L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l41 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 980 600 0 0 {name=l42 sig_type=std_logic lab=rdb}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l43 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {as MPp1} 1050 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 400 0 0 {name=MNn3 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l45 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l46 sig_type=std_logic lab=rdb}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l47 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l48 sig_type=std_logic lab=vss}
T {as MNp3} 1350 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 600 0 0 {name=MPn3 L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l49 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l50 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l51 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {as MPp3} 1350 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 0 0 0 {name=CW1 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l53 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l54 sig_type=std_logic lab=vss}
T {wire load} 2250 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 0 0 0 {name=CW2 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l55 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 0 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l57 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2800 0 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l59 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3000 0 0 0 {name=CW5 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l61 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2200 200 0 0 {name=CW6 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2200 170 0 0 {name=l63 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2200 230 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2400 200 0 0 {name=CW7 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 170 0 0 {name=l65 sig_type=std_logic lab=ld}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 200 0 0 {name=CW8 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2600 170 0 0 {name=l67 sig_type=std_logic lab=ldb}
C {devices/lab_pin.sym} 2600 230 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2800 200 0 0 {name=CW9 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2800 170 0 0 {name=l69 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 2800 230 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3000 200 0 0 {name=CW10 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3000 170 0 0 {name=l71 sig_type=std_logic lab=rdb}
C {devices/lab_pin.sym} 3000 230 0 0 {name=l72 sig_type=std_logic lab=vss}
