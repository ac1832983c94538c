v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -360 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -340 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -320 0 0 {name=p3 lab=standby}
C {devices/iopin.sym} 0 -300 0 0 {name=p4 lab=ibp}
C {devices/ipin.sym} 0 -280 0 0 {name=p5 lab=vinj}
C {devices/ipin.sym} 0 -260 0 0 {name=p6 lab=c0}
C {devices/ipin.sym} 0 -240 0 0 {name=p7 lab=c1}
C {devices/ipin.sym} 0 -220 0 0 {name=p8 lab=c2}
C {devices/ipin.sym} 0 -200 0 0 {name=p9 lab=inj}
C {devices/iopin.sym} 0 -180 0 0 {name=p10 lab=tp}
C {devices/iopin.sym} 0 -160 0 0 {name=p11 lab=tn}
C {devices/iopin.sym} 0 -140 0 0 {name=p12 lab=ct}
C {devices/iopin.sym} 0 -120 0 0 {name=p13 lab=cs}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M5
L=0.5
W=2
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {mirror diode for the 20 uA of ibp} 240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 lab=ibp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=ibp}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=M6
L=0.5
W=120
nf=60
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {60 fingers of M5, 1.2 mA into ct} 500 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 30 0 1 {name=l5 lab=ct}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=ibp}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M7
L=0.15
W=1
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {parks the mirror at vdd in standby} 760 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 30 0 1 {name=l9 lab=ibp}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=standby_b}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=M8
L=0.15
W=1
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {standby inverter} 1020 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l13 lab=standby_b}
C {devices/lab_pin.sym} 960 0 0 0 {name=l14 lab=standby}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=M9
L=0.15
W=0.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {standby inverter} 1280 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l17 lab=standby_b}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 lab=standby}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M1
L=0.15
W=40
nf=20
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {0.6 mA each, tank near one vgs} 1540 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=tp}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=tn}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=cs}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M2
L=0.15
W=40
nf=20
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {0.6 mA each, tank near one vgs} 240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 170 0 1 {name=l25 lab=tn}
C {devices/lab_pin.sym} 180 200 0 0 {name=l26 lab=tp}
C {devices/lab_pin.sym} 220 230 0 1 {name=l27 lab=cs}
C {devices/lab_pin.sym} 220 200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=M3
L=0.15
W=16
nf=8
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {injection, 16 um for range at 125 C, about 60 fF on g} 500 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 170 0 1 {name=l29 lab=a}
C {devices/lab_pin.sym} 440 200 0 0 {name=l30 lab=g}
C {devices/lab_pin.sym} 480 230 0 1 {name=l31 lab=tp}
C {devices/lab_pin.sym} 480 200 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M4
L=0.15
W=16
nf=8
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {injection, 16 um for range at 125 C, about 60 fF on g} 760 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 170 0 1 {name=l33 lab=a}
C {devices/lab_pin.sym} 700 200 0 0 {name=l34 lab=g}
C {devices/lab_pin.sym} 740 230 0 1 {name=l35 lab=tn}
C {devices/lab_pin.sym} 740 200 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 200 0 0 {name=C2 model=cap_mim_m3_1 W=5.6 L=5.6 MF=1 spiceprefix=X}
T {fixed tank C, 67 fF, code 3.5 at the calibration target at tt with the extracted wiring} 1020 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 170 0 1 {name=l37 lab=tp}
C {devices/lab_pin.sym} 980 230 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 200 0 0 {name=C4 model=cap_mim_m3_1 W=5.6 L=5.6 MF=1 spiceprefix=X}
T {fixed tank C, 67 fF, code 3.5 at the calibration target at tt with the extracted wiring} 1280 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 170 0 1 {name=l39 lab=tn}
C {devices/lab_pin.sym} 1240 230 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=C6 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
T {bank lsb 35 fF, about 1.9 % step beside the coil capacitance} 1540 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l41 lab=tp}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l42 lab=x0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=C7 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
T {bank lsb 35 fF, about 1.9 % step beside the coil capacitance} 240 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 370 0 1 {name=l43 lab=tn}
C {devices/lab_pin.sym} 200 430 0 1 {name=l44 lab=y0}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=M10
L=0.15
W=14
nf=2
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {lsb switch, 32 Ohm, branch q over 40} 500 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 370 0 1 {name=l45 lab=x0}
C {devices/lab_pin.sym} 440 400 0 0 {name=l46 lab=c0}
C {devices/lab_pin.sym} 480 430 0 1 {name=l47 lab=y0}
C {devices/lab_pin.sym} 480 400 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M11
L=0.15
W=0.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {holds x0 at vss when on} 760 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 370 0 1 {name=l49 lab=x0}
C {devices/lab_pin.sym} 700 400 0 0 {name=l50 lab=c0}
C {devices/lab_pin.sym} 740 430 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 740 400 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=M12
L=0.15
W=0.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {holds y0 at vss when on} 1020 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l53 lab=y0}
C {devices/lab_pin.sym} 960 400 0 0 {name=l54 lab=c0}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1000 400 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 400 0 0 {name=C8 model=cap_mim_m3_1 W=5.7 L=5.7 MF=1 spiceprefix=X}
T {bank bit 1, 2 lsb} 1280 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 370 0 1 {name=l57 lab=tp}
C {devices/lab_pin.sym} 1240 430 0 1 {name=l58 lab=x1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=C9 model=cap_mim_m3_1 W=5.7 L=5.7 MF=1 spiceprefix=X}
T {bank bit 1, 2 lsb} 1540 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 370 0 1 {name=l59 lab=tn}
C {devices/lab_pin.sym} 1500 430 0 1 {name=l60 lab=y1}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M13
L=0.15
W=28
nf=4
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {twice the lsb switch} 240 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 570 0 1 {name=l61 lab=x1}
C {devices/lab_pin.sym} 180 600 0 0 {name=l62 lab=c1}
C {devices/lab_pin.sym} 220 630 0 1 {name=l63 lab=y1}
C {devices/lab_pin.sym} 220 600 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 600 0 0 {name=M14
L=0.15
W=0.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {holds x1 at vss when on} 500 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 570 0 1 {name=l65 lab=x1}
C {devices/lab_pin.sym} 440 600 0 0 {name=l66 lab=c1}
C {devices/lab_pin.sym} 480 630 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 480 600 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=M15
L=0.15
W=0.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {holds y1 at vss when on} 760 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 570 0 1 {name=l69 lab=y1}
C {devices/lab_pin.sym} 700 600 0 0 {name=l70 lab=c1}
C {devices/lab_pin.sym} 740 630 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 740 600 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 600 0 0 {name=C10 model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
T {bank bit 2, 4 lsb} 1020 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 570 0 1 {name=l73 lab=tp}
C {devices/lab_pin.sym} 980 630 0 1 {name=l74 lab=x2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 600 0 0 {name=C11 model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
T {bank bit 2, 4 lsb} 1280 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 570 0 1 {name=l75 lab=tn}
C {devices/lab_pin.sym} 1240 630 0 1 {name=l76 lab=y2}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M16
L=0.15
W=56
nf=8
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {four times the lsb switch} 1540 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l77 lab=x2}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l78 lab=c2}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l79 lab=y2}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M17
L=0.15
W=0.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {holds x2 at vss when on} 240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 770 0 1 {name=l81 lab=x2}
C {devices/lab_pin.sym} 180 800 0 0 {name=l82 lab=c2}
C {devices/lab_pin.sym} 220 830 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 220 800 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 800 0 0 {name=M18
L=0.15
W=0.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {holds y2 at vss when on} 500 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 770 0 1 {name=l85 lab=y2}
C {devices/lab_pin.sym} 440 800 0 0 {name=l86 lab=c2}
C {devices/lab_pin.sym} 480 830 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 480 800 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 800 0 0 {name=C12 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {128 fF, 90 % of inj reaches g} 760 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 770 0 1 {name=l89 lab=inj}
C {devices/lab_pin.sym} 720 830 0 1 {name=l90 lab=g}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 800 0 0 {name=R1
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1
}
T {18 kOhm, corner 70 MHz with C12} 1020 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 770 0 1 {name=l91 lab=vinj}
C {devices/lab_pin.sym} 980 830 0 1 {name=l92 lab=g}
C {devices/lab_pin.sym} 960 800 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 800 0 0 {name=C1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
T {1.5 pF, 2f feedback from cs to a, widens the range at ss} 1280 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 770 0 1 {name=l94 lab=a}
C {devices/lab_pin.sym} 1240 830 0 1 {name=l95 lab=cs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 800 0 0 {name=C13 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {450 fF, tunes lb near 2.4 GHz} 1540 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 770 0 1 {name=l96 lab=cs}
C {devices/lab_pin.sym} 1500 830 0 1 {name=l97 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1200 0 0 {name=R2
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1
}
T {91 kOhm, holds the off node at the tank common mode} 240 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 1170 0 1 {name=l108 lab=ct}
C {devices/lab_pin.sym} 200 1230 0 1 {name=l109 lab=x0}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 1200 0 0 {name=R3
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1
}
T {as R2} 500 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 1170 0 1 {name=l111 lab=ct}
C {devices/lab_pin.sym} 460 1230 0 1 {name=l112 lab=y0}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1200 0 0 {name=R4
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1
}
T {as R2} 760 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l114 lab=ct}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l115 lab=x1}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 1200 0 0 {name=R5
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1
}
T {as R2} 1020 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l117 lab=ct}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l118 lab=y1}
C {devices/lab_pin.sym} 960 1200 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 1200 0 0 {name=R6
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1
}
T {as R2} 1280 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 1170 0 1 {name=l120 lab=ct}
C {devices/lab_pin.sym} 1240 1230 0 1 {name=l121 lab=x2}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1200 0 0 {name=R7
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1
}
T {as R2} 1540 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 1170 0 1 {name=l123 lab=ct}
C {devices/lab_pin.sym} 1500 1230 0 1 {name=l124 lab=y2}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l125 lab=vss}
