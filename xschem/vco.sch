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
T {diode, wide for tail headroom} 360 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=M4
L=0.5
W=720
nf=90
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l6 lab=ibp}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l7 lab=td}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l8 lab=vdd}
T {3.6 mA tail, 90 fingers of the diode} 760 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 -250 0 0 {name=R21
L=7.18
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -280 0 1 {name=l9 lab=td}
C {devices/lab_pin.sym} 700 -220 0 1 {name=l10 lab=ct}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l11 lab=vss}
T {120 ohm in four, takes the tail out of saturation at high current (ff, hot) and so caps the swing} 740 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 -250 0 0 {name=R22
L=7.18
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -280 0 1 {name=l12 lab=td}
C {devices/lab_pin.sym} 900 -220 0 1 {name=l13 lab=ct}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1100 -250 0 0 {name=R23
L=7.18
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -280 0 1 {name=l15 lab=td}
C {devices/lab_pin.sym} 1100 -220 0 1 {name=l16 lab=ct}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 -250 0 0 {name=R24
L=7.18
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -280 0 1 {name=l18 lab=td}
C {devices/lab_pin.sym} 1300 -220 0 1 {name=l19 lab=ct}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l20 lab=vss}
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
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l22 lab=en}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l23 lab=ibp}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l24 lab=vdd}
T {pulls the mirror off when en is low} 1160 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1
L=0.15
W=18
nf=9
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l25 lab=tp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l26 lab=tn}
C {devices/lab_pin.sym} 320 30 0 1 {name=l27 lab=cs}
C {devices/lab_pin.sym} 320 0 0 1 {name=l28 lab=vss}
T {1.8 mA a side, sized for start-up at ss and 125 C} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2
L=0.15
W=18
nf=9
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l29 lab=tn}
C {devices/lab_pin.sym} 680 0 0 0 {name=l30 lab=tp}
C {devices/lab_pin.sym} 720 30 0 1 {name=l31 lab=cs}
C {devices/lab_pin.sym} 720 0 0 1 {name=l32 lab=vss}
T {cross-coupled with M1} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 -250 0 0 {name=R25
L=1.53
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -280 0 1 {name=l33 lab=cs}
C {devices/lab_pin.sym} 1500 -220 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l35 lab=vss}
T {40 ohm in four, lifts ct with the tail current so the varactor troughs stay out of inversion} 1540 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1700 -250 0 0 {name=R26
L=1.53
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 -280 0 1 {name=l36 lab=cs}
C {devices/lab_pin.sym} 1700 -220 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1680 -250 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1900 -250 0 0 {name=R27
L=1.53
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 -280 0 1 {name=l39 lab=cs}
C {devices/lab_pin.sym} 1900 -220 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1880 -250 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 -250 0 0 {name=R28
L=1.53
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 -280 0 1 {name=l42 lab=cs}
C {devices/lab_pin.sym} 2100 -220 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2080 -250 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M6
L=0.5
W=31.5
nf=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l45 lab=vctrl}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l46 lab=tp}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l47 lab=vctrl}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l48 lab=vctrl}
T {varactor, 3 % band span at tt, sized so the top band held at 125 C stays under 1.25 V at ff} 1160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M7
L=0.5
W=31.5
nf=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l49 lab=vctrl}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l50 lab=tn}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l51 lab=vctrl}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l52 lab=vctrl}
T {varactor, gate on tank, well on vctrl} 1560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=C1 model=cap_mim_m3_1 W=17.80 L=17.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l53 lab=tp}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l54 lab=vss}
T {puts band 0 near 5.2 GHz} 1940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C2 model=cap_mim_m3_1 W=17.80 L=17.80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l55 lab=tn}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l56 lab=vss}
T {puts band 0 near 5.2 GHz} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=C10 model=cap_mim_m3_1 W=4.03 L=4.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 470 0 1 {name=l57 lab=tp}
C {devices/lab_pin.sym} 300 530 0 1 {name=l58 lab=bp0}
T {1 lsb, 1.2 % step} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=C11 model=cap_mim_m3_1 W=4.03 L=4.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 770 0 1 {name=l59 lab=tn}
C {devices/lab_pin.sym} 300 830 0 1 {name=l60 lab=bn0}
C {sky130_fd_pr/nfet_01v8.sym} 600 650 0 0 {name=M10
L=0.15
W=9
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 620 0 1 {name=l61 lab=bp0}
C {devices/lab_pin.sym} 580 650 0 0 {name=l62 lab=b0}
C {devices/lab_pin.sym} 620 680 0 1 {name=l63 lab=bn0}
C {devices/lab_pin.sym} 620 650 0 1 {name=l64 lab=vss}
T {85 ohm per lsb, bank q near 24 so that band 15 starts at ss} 660 690 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 920 470 0 1 {name=l65 lab=bp0}
C {devices/lab_pin.sym} 880 500 0 0 {name=l66 lab=b0}
C {devices/lab_pin.sym} 920 530 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 920 500 0 1 {name=l68 lab=vss}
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
C {devices/lab_pin.sym} 920 770 0 1 {name=l69 lab=bn0}
C {devices/lab_pin.sym} 880 800 0 0 {name=l70 lab=b0}
C {devices/lab_pin.sym} 920 830 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 920 800 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 500 0 0 {name=R1
L=107
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 470 0 1 {name=l73 lab=ct}
C {devices/lab_pin.sym} 1100 530 0 1 {name=l74 lab=bp0}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l75 lab=vss}
T {107 kohm from ct, with 322 kohm to vss holds the off node at 0.75 ct} 1140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 800 0 0 {name=R2
L=107
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 770 0 1 {name=l76 lab=ct}
C {devices/lab_pin.sym} 1100 830 0 1 {name=l77 lab=bn0}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 500 0 0 {name=R11
L=323
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l79 lab=bp0}
C {devices/lab_pin.sym} 1300 530 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l81 lab=vss}
T {centres the coupled swing between vss and vdd} 1340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 800 0 0 {name=R12
L=323
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l82 lab=bn0}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 500 0 0 {name=C12 model=cap_mim_m3_1 W=5.47 L=5.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 470 0 1 {name=l85 lab=tp}
C {devices/lab_pin.sym} 1400 530 0 1 {name=l86 lab=bp1}
T {2 lsb} 1440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 800 0 0 {name=C13 model=cap_mim_m3_1 W=5.47 L=5.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 770 0 1 {name=l87 lab=tn}
C {devices/lab_pin.sym} 1400 830 0 1 {name=l88 lab=bn1}
C {sky130_fd_pr/nfet_01v8.sym} 1700 650 0 0 {name=M11
L=0.15
W=18
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 620 0 1 {name=l89 lab=bp1}
C {devices/lab_pin.sym} 1680 650 0 0 {name=l90 lab=b1}
C {devices/lab_pin.sym} 1720 680 0 1 {name=l91 lab=bn1}
C {devices/lab_pin.sym} 1720 650 0 1 {name=l92 lab=vss}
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
C {devices/lab_pin.sym} 2020 470 0 1 {name=l93 lab=bp1}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l94 lab=b1}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l96 lab=vss}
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
C {devices/lab_pin.sym} 2020 770 0 1 {name=l97 lab=bn1}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l98 lab=b1}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 500 0 0 {name=R3
L=107
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 470 0 1 {name=l101 lab=ct}
C {devices/lab_pin.sym} 2200 530 0 1 {name=l102 lab=bp1}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 800 0 0 {name=R4
L=107
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 770 0 1 {name=l104 lab=ct}
C {devices/lab_pin.sym} 2200 830 0 1 {name=l105 lab=bn1}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 500 0 0 {name=R13
L=323
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 470 0 1 {name=l107 lab=bp1}
C {devices/lab_pin.sym} 2400 530 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 800 0 0 {name=R14
L=323
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 770 0 1 {name=l110 lab=bn1}
C {devices/lab_pin.sym} 2400 830 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 500 0 0 {name=C14 model=cap_mim_m3_1 W=7.63 L=7.63 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 470 0 1 {name=l113 lab=tp}
C {devices/lab_pin.sym} 2500 530 0 1 {name=l114 lab=bp2}
T {4 lsb} 2540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 800 0 0 {name=C15 model=cap_mim_m3_1 W=7.63 L=7.63 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 770 0 1 {name=l115 lab=tn}
C {devices/lab_pin.sym} 2500 830 0 1 {name=l116 lab=bn2}
C {sky130_fd_pr/nfet_01v8.sym} 2800 650 0 0 {name=M12
L=0.15
W=36
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 620 0 1 {name=l117 lab=bp2}
C {devices/lab_pin.sym} 2780 650 0 0 {name=l118 lab=b2}
C {devices/lab_pin.sym} 2820 680 0 1 {name=l119 lab=bn2}
C {devices/lab_pin.sym} 2820 650 0 1 {name=l120 lab=vss}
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
C {devices/lab_pin.sym} 3120 470 0 1 {name=l121 lab=bp2}
C {devices/lab_pin.sym} 3080 500 0 0 {name=l122 lab=b2}
C {devices/lab_pin.sym} 3120 530 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 3120 500 0 1 {name=l124 lab=vss}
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
C {devices/lab_pin.sym} 3120 770 0 1 {name=l125 lab=bn2}
C {devices/lab_pin.sym} 3080 800 0 0 {name=l126 lab=b2}
C {devices/lab_pin.sym} 3120 830 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 3120 800 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 500 0 0 {name=R5
L=107
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3300 470 0 1 {name=l129 lab=ct}
C {devices/lab_pin.sym} 3300 530 0 1 {name=l130 lab=bp2}
C {devices/lab_pin.sym} 3280 500 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 800 0 0 {name=R6
L=107
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3300 770 0 1 {name=l132 lab=ct}
C {devices/lab_pin.sym} 3300 830 0 1 {name=l133 lab=bn2}
C {devices/lab_pin.sym} 3280 800 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 500 0 0 {name=R15
L=323
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3500 470 0 1 {name=l135 lab=bp2}
C {devices/lab_pin.sym} 3500 530 0 1 {name=l136 lab=vss}
C {devices/lab_pin.sym} 3480 500 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 800 0 0 {name=R16
L=323
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3500 770 0 1 {name=l138 lab=bn2}
C {devices/lab_pin.sym} 3500 830 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 3480 800 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 500 0 0 {name=C16 model=cap_mim_m3_1 W=10.72 L=10.72 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 470 0 1 {name=l141 lab=tp}
C {devices/lab_pin.sym} 3600 530 0 1 {name=l142 lab=bp3}
T {8 lsb} 3640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 800 0 0 {name=C17 model=cap_mim_m3_1 W=10.72 L=10.72 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 770 0 1 {name=l143 lab=tn}
C {devices/lab_pin.sym} 3600 830 0 1 {name=l144 lab=bn3}
C {sky130_fd_pr/nfet_01v8.sym} 3900 650 0 0 {name=M13
L=0.15
W=72
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 620 0 1 {name=l145 lab=bp3}
C {devices/lab_pin.sym} 3880 650 0 0 {name=l146 lab=b3}
C {devices/lab_pin.sym} 3920 680 0 1 {name=l147 lab=bn3}
C {devices/lab_pin.sym} 3920 650 0 1 {name=l148 lab=vss}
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
C {devices/lab_pin.sym} 4220 470 0 1 {name=l149 lab=bp3}
C {devices/lab_pin.sym} 4180 500 0 0 {name=l150 lab=b3}
C {devices/lab_pin.sym} 4220 530 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 4220 500 0 1 {name=l152 lab=vss}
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
C {devices/lab_pin.sym} 4220 770 0 1 {name=l153 lab=bn3}
C {devices/lab_pin.sym} 4180 800 0 0 {name=l154 lab=b3}
C {devices/lab_pin.sym} 4220 830 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 4220 800 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4400 500 0 0 {name=R7
L=107
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4400 470 0 1 {name=l157 lab=ct}
C {devices/lab_pin.sym} 4400 530 0 1 {name=l158 lab=bp3}
C {devices/lab_pin.sym} 4380 500 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4400 800 0 0 {name=R8
L=107
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4400 770 0 1 {name=l160 lab=ct}
C {devices/lab_pin.sym} 4400 830 0 1 {name=l161 lab=bn3}
C {devices/lab_pin.sym} 4380 800 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4600 500 0 0 {name=R17
L=323
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4600 470 0 1 {name=l163 lab=bp3}
C {devices/lab_pin.sym} 4600 530 0 1 {name=l164 lab=vss}
C {devices/lab_pin.sym} 4580 500 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4600 800 0 0 {name=R18
L=323
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4600 770 0 1 {name=l166 lab=bn3}
C {devices/lab_pin.sym} 4600 830 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 4580 800 0 0 {name=l168 lab=vss}
C {devices/capa.sym} 2400 0 0 0 {name=Cw1 value=5f}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l169 lab=tp}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l170 lab=vss}
T {wire load estimate} 2420 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 0 0 0 {name=Cw2 value=5f}
C {devices/lab_pin.sym} 2600 -30 0 1 {name=l171 lab=tn}
C {devices/lab_pin.sym} 2600 30 0 1 {name=l172 lab=vss}
T {wire load estimate} 2620 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 -500 0 0 {name=Cw3 value=2f}
C {devices/lab_pin.sym} 1500 -530 0 1 {name=l173 lab=ibp}
C {devices/lab_pin.sym} 1500 -470 0 1 {name=l174 lab=vdd}
T {wire load estimate} 1520 -460 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 0 0 0 {name=Cw4 value=5f}
C {devices/lab_pin.sym} 2800 -30 0 1 {name=l175 lab=ct}
C {devices/lab_pin.sym} 2800 30 0 1 {name=l176 lab=vss}
T {wire load estimate, ct and the bank bias line} 2820 40 0 0 0.2 0.2 {}
