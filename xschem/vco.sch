v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -560 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 0 -540 0 0 {name=p4 lab=ibp}
C {devices/ipin.sym} 0 -520 0 0 {name=p5 lab=vctrl}
C {devices/ipin.sym} 0 -500 0 0 {name=p6 lab=b0}
C {devices/ipin.sym} 0 -480 0 0 {name=p7 lab=b1}
C {devices/ipin.sym} 0 -460 0 0 {name=p8 lab=b2}
C {devices/ipin.sym} 0 -440 0 0 {name=p9 lab=b3}
C {devices/iopin.sym} 0 -420 0 0 {name=p10 lab=tp}
C {devices/iopin.sym} 0 -400 0 0 {name=p11 lab=tn}
C {devices/iopin.sym} 0 -380 0 0 {name=p12 lab=ct}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=M3
L=0.5
W=8
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l2 lab=ibp}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l3 lab=ibp}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l4 lab=vdd}
T {40 uA diode, wide for tail headroom} 360 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=M4
L=0.5
W=800
nf=100
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l6 lab=ibp}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l7 lab=ct}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l8 lab=vdd}
T {4.0 mA tail, 100 fingers of the diode} 760 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -500 0 0 {name=M5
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
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l11 lab=ibp}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l12 lab=vdd}
T {pulls the mirror off when en is low} 1160 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1
L=0.15
W=16
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l13 lab=tp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=tn}
C {devices/lab_pin.sym} 320 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l16 lab=vss}
T {2 mA a side, starts at ss} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2
L=0.15
W=16
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l17 lab=tn}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 lab=tp}
C {devices/lab_pin.sym} 720 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l20 lab=vss}
T {sets the tank common mode near 1.0 V} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M6
L=0.5
W=22.5
nf=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l21 lab=vctrl}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l22 lab=tp}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l23 lab=vctrl}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l24 lab=vctrl}
T {varactor, 2 % band span at tt} 1160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M7
L=0.5
W=22.5
nf=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l25 lab=vctrl}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l26 lab=tn}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l27 lab=vctrl}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l28 lab=vctrl}
T {varactor, gate on tank, well on vctrl} 1560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=C1 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l29 lab=tp}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l30 lab=vss}
T {puts band 0 near 5.2 GHz} 1940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C2 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l31 lab=tn}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l32 lab=vss}
T {puts band 0 near 5.2 GHz} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=C10 model=cap_mim_m3_1 W=3.44 L=3.44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 470 0 1 {name=l33 lab=tp}
C {devices/lab_pin.sym} 300 530 0 1 {name=l34 lab=bp0}
T {1 lsb, 1.0 % step} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=C11 model=cap_mim_m3_1 W=3.44 L=3.44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 770 0 1 {name=l35 lab=tn}
C {devices/lab_pin.sym} 300 830 0 1 {name=l36 lab=bn0}
C {sky130_fd_pr/nfet_01v8.sym} 600 650 0 0 {name=M10
L=0.15
W=6
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 620 0 1 {name=l37 lab=bp0}
C {devices/lab_pin.sym} 580 650 0 0 {name=l38 lab=b0}
C {devices/lab_pin.sym} 620 680 0 1 {name=l39 lab=bn0}
C {devices/lab_pin.sym} 620 650 0 1 {name=l40 lab=vss}
T {127 ohm per lsb, bank q near 20} 660 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M30
L=0.15
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 470 0 1 {name=l41 lab=bp0}
C {devices/lab_pin.sym} 880 500 0 0 {name=l42 lab=b0}
C {devices/lab_pin.sym} 920 530 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 920 500 0 1 {name=l44 lab=vss}
T {grounds the node when on} 960 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=M31
L=0.15
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 770 0 1 {name=l45 lab=bn0}
C {devices/lab_pin.sym} 880 800 0 0 {name=l46 lab=b0}
C {devices/lab_pin.sym} 920 830 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 800 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 500 0 0 {name=M32
L=0.15
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l50 lab=b0}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l51 lab=bp0}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l52 lab=vdd}
T {reverse-biases the switch when off} 1160 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=M33
L=0.15
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l54 lab=b0}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l55 lab=bn0}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 500 0 0 {name=C12 model=cap_mim_m3_1 W=4.86 L=4.86 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 470 0 1 {name=l57 lab=tp}
C {devices/lab_pin.sym} 1400 530 0 1 {name=l58 lab=bp1}
T {2 lsb} 1440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 800 0 0 {name=C13 model=cap_mim_m3_1 W=4.86 L=4.86 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 770 0 1 {name=l59 lab=tn}
C {devices/lab_pin.sym} 1400 830 0 1 {name=l60 lab=bn1}
C {sky130_fd_pr/nfet_01v8.sym} 1700 650 0 0 {name=M11
L=0.15
W=12
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 620 0 1 {name=l61 lab=bp1}
C {devices/lab_pin.sym} 1680 650 0 0 {name=l62 lab=b1}
C {devices/lab_pin.sym} 1720 680 0 1 {name=l63 lab=bn1}
C {devices/lab_pin.sym} 1720 650 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=M34
L=0.15
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l65 lab=bp1}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l66 lab=b1}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=M35
L=0.15
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l69 lab=bn1}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l70 lab=b1}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 500 0 0 {name=M36
L=0.15
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 470 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l74 lab=b1}
C {devices/lab_pin.sym} 2220 530 0 1 {name=l75 lab=bp1}
C {devices/lab_pin.sym} 2220 500 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 800 0 0 {name=M37
L=0.15
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 770 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l78 lab=b1}
C {devices/lab_pin.sym} 2220 830 0 1 {name=l79 lab=bn1}
C {devices/lab_pin.sym} 2220 800 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 500 0 0 {name=C14 model=cap_mim_m3_1 W=6.88 L=6.88 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 470 0 1 {name=l81 lab=tp}
C {devices/lab_pin.sym} 2500 530 0 1 {name=l82 lab=bp2}
T {4 lsb} 2540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 800 0 0 {name=C15 model=cap_mim_m3_1 W=6.88 L=6.88 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 770 0 1 {name=l83 lab=tn}
C {devices/lab_pin.sym} 2500 830 0 1 {name=l84 lab=bn2}
C {sky130_fd_pr/nfet_01v8.sym} 2800 650 0 0 {name=M12
L=0.15
W=24
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 620 0 1 {name=l85 lab=bp2}
C {devices/lab_pin.sym} 2780 650 0 0 {name=l86 lab=b2}
C {devices/lab_pin.sym} 2820 680 0 1 {name=l87 lab=bn2}
C {devices/lab_pin.sym} 2820 650 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 500 0 0 {name=M38
L=0.15
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 470 0 1 {name=l89 lab=bp2}
C {devices/lab_pin.sym} 3080 500 0 0 {name=l90 lab=b2}
C {devices/lab_pin.sym} 3120 530 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 3120 500 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 800 0 0 {name=M39
L=0.15
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 770 0 1 {name=l93 lab=bn2}
C {devices/lab_pin.sym} 3080 800 0 0 {name=l94 lab=b2}
C {devices/lab_pin.sym} 3120 830 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 3120 800 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3300 500 0 0 {name=M40
L=0.15
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 470 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 3280 500 0 0 {name=l98 lab=b2}
C {devices/lab_pin.sym} 3320 530 0 1 {name=l99 lab=bp2}
C {devices/lab_pin.sym} 3320 500 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3300 800 0 0 {name=M41
L=0.15
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 770 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 3280 800 0 0 {name=l102 lab=b2}
C {devices/lab_pin.sym} 3320 830 0 1 {name=l103 lab=bn2}
C {devices/lab_pin.sym} 3320 800 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 500 0 0 {name=C16 model=cap_mim_m3_1 W=9.73 L=9.73 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 470 0 1 {name=l105 lab=tp}
C {devices/lab_pin.sym} 3600 530 0 1 {name=l106 lab=bp3}
T {8 lsb} 3640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 800 0 0 {name=C17 model=cap_mim_m3_1 W=9.73 L=9.73 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 770 0 1 {name=l107 lab=tn}
C {devices/lab_pin.sym} 3600 830 0 1 {name=l108 lab=bn3}
C {sky130_fd_pr/nfet_01v8.sym} 3900 650 0 0 {name=M13
L=0.15
W=48
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 620 0 1 {name=l109 lab=bp3}
C {devices/lab_pin.sym} 3880 650 0 0 {name=l110 lab=b3}
C {devices/lab_pin.sym} 3920 680 0 1 {name=l111 lab=bn3}
C {devices/lab_pin.sym} 3920 650 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4200 500 0 0 {name=M42
L=0.15
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 470 0 1 {name=l113 lab=bp3}
C {devices/lab_pin.sym} 4180 500 0 0 {name=l114 lab=b3}
C {devices/lab_pin.sym} 4220 530 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 4220 500 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4200 800 0 0 {name=M43
L=0.15
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 770 0 1 {name=l117 lab=bn3}
C {devices/lab_pin.sym} 4180 800 0 0 {name=l118 lab=b3}
C {devices/lab_pin.sym} 4220 830 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 4220 800 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4400 500 0 0 {name=M44
L=0.15
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4420 470 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 4380 500 0 0 {name=l122 lab=b3}
C {devices/lab_pin.sym} 4420 530 0 1 {name=l123 lab=bp3}
C {devices/lab_pin.sym} 4420 500 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4400 800 0 0 {name=M45
L=0.15
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4420 770 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 4380 800 0 0 {name=l126 lab=b3}
C {devices/lab_pin.sym} 4420 830 0 1 {name=l127 lab=bn3}
C {devices/lab_pin.sym} 4420 800 0 1 {name=l128 lab=vdd}
C {devices/capa.sym} 2400 0 0 0 {name=Cw1 value=5f}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l129 lab=tp}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l130 lab=vss}
T {wire load estimate} 2420 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 0 0 0 {name=Cw2 value=5f}
C {devices/lab_pin.sym} 2600 -30 0 1 {name=l131 lab=tn}
C {devices/lab_pin.sym} 2600 30 0 1 {name=l132 lab=vss}
T {wire load estimate} 2620 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 -500 0 0 {name=Cw3 value=2f}
C {devices/lab_pin.sym} 1500 -530 0 1 {name=l133 lab=ibp}
C {devices/lab_pin.sym} 1500 -470 0 1 {name=l134 lab=vdd}
T {wire load estimate} 1520 -460 0 0 0.2 0.2 {}
