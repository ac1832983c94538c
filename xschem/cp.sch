v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -340 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 0 -320 0 0 {name=p4 lab=icp0}
C {devices/ipin.sym} 0 -300 0 0 {name=p5 lab=icp1}
C {devices/ipin.sym} 0 -280 0 0 {name=p6 lab=ibn}
C {devices/ipin.sym} 0 -260 0 0 {name=p7 lab=up}
C {devices/ipin.sym} 0 -240 0 0 {name=p8 lab=upb}
C {devices/ipin.sym} 0 -220 0 0 {name=p9 lab=dn}
C {devices/ipin.sym} 0 -200 0 0 {name=p10 lab=dnb}
C {devices/iopin.sym} 0 -180 0 0 {name=p11 lab=vctrl}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPIEN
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
T {logic inverter} 240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 lab=en_b}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNIEN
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=en_b}
C {devices/lab_pin.sym} 620 30 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPIC0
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
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l10 lab=icp0_b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l11 lab=icp0}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNIC0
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
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l13 lab=icp0_b}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l15 lab=icp0}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPIC1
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
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l18 lab=icp1_b}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l19 lab=icp1}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MNIC1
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
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l21 lab=icp1_b}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l23 lab=icp1}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MNRC
L=0.5
W=4
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {wide-swing cascode reference} 2640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l25 lab=ibn}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l26 lab=nr1}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l27 lab=vcn}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MNR
L=0.5
W=4
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {26 uA reference, 2.5x to a unit} 3040 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l29 lab=nr1}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l31 lab=ibn}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNB2C
L=0.5
W=4
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 1 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 220 230 0 1 {name=l34 lab=nb2}
C {devices/lab_pin.sym} 180 200 0 0 {name=l35 lab=vcn}
C {devices/lab_pin.sym} 220 200 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNB2
L=0.5
W=4
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {26 uA into the pmos reference} 640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 170 0 1 {name=l37 lab=nb2}
C {devices/lab_pin.sym} 620 230 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 580 200 0 0 {name=l39 lab=ibn}
C {devices/lab_pin.sym} 620 200 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPRC
L=0.5
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l41 lab=pr1}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l42 lab=vbp}
C {devices/lab_pin.sym} 980 200 0 0 {name=l43 lab=vcp}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MPR
L=0.5
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {26 uA pmos reference, 2.5x to a unit} 1440 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l46 lab=pr1}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l47 lab=vbp}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MPB3
L=0.5
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {26 uA into the cascode bias} 1840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l50 lab=vcn}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l51 lab=vbp}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MNCB
L=0.5
W=0.6
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {vcn = vth + 2 vov} 2240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l53 lab=vcn}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l55 lab=vcn}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MNB4
L=0.5
W=4
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {26 uA out of the cascode bias} 2640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l57 lab=vcp}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l59 lab=ibn}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=MPCB
L=0.5
W=1.2
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {vcp = vdd - vth - 2 vov} 3040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l62 lab=vcp}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l63 lab=vcp}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNOFF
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
T {clamps the mirror off} 240 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 370 0 1 {name=l65 lab=ibn}
C {devices/lab_pin.sym} 220 430 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 180 400 0 0 {name=l67 lab=en_b}
C {devices/lab_pin.sym} 220 400 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MPOFF
L=0.15
W=0.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {clamps the mirror off} 640 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 370 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 620 430 0 1 {name=l70 lab=vbp}
C {devices/lab_pin.sym} 580 400 0 0 {name=l71 lab=en}
C {devices/lab_pin.sym} 620 400 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MNTN0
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
T {code pass} 1040 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l73 lab=ibn}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l74 lab=gn0}
C {devices/lab_pin.sym} 980 400 0 0 {name=l75 lab=icp0}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MPTN0
L=0.15
W=0.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l77 lab=gn0}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l78 lab=ibn}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l79 lab=icp0_b}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MNCN0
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
C {devices/lab_pin.sym} 1820 370 0 1 {name=l81 lab=gn0}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l83 lab=icp0_b}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MNTN1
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
T {code pass} 2240 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l85 lab=ibn}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l86 lab=gn1}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l87 lab=icp1}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 400 0 0 {name=MPTN1
L=0.15
W=0.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 370 0 1 {name=l89 lab=gn1}
C {devices/lab_pin.sym} 2620 430 0 1 {name=l90 lab=ibn}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l91 lab=icp1_b}
C {devices/lab_pin.sym} 2620 400 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=MNCN1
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
C {devices/lab_pin.sym} 3020 370 0 1 {name=l93 lab=gn1}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l95 lab=icp1_b}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNTP0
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
T {code pass} 240 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 570 0 1 {name=l97 lab=vbp}
C {devices/lab_pin.sym} 220 630 0 1 {name=l98 lab=gp0}
C {devices/lab_pin.sym} 180 600 0 0 {name=l99 lab=icp0}
C {devices/lab_pin.sym} 220 600 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPTP0
L=0.15
W=0.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 570 0 1 {name=l101 lab=gp0}
C {devices/lab_pin.sym} 620 630 0 1 {name=l102 lab=vbp}
C {devices/lab_pin.sym} 580 600 0 0 {name=l103 lab=icp0_b}
C {devices/lab_pin.sym} 620 600 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPCP0
L=0.15
W=0.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l106 lab=gp0}
C {devices/lab_pin.sym} 980 600 0 0 {name=l107 lab=icp0}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MNTP1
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
T {code pass} 1440 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l109 lab=vbp}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l110 lab=gp1}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l111 lab=icp1}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MPTP1
L=0.15
W=0.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l113 lab=gp1}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l114 lab=vbp}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l115 lab=icp1_b}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 600 0 0 {name=MPCP1
L=0.15
W=0.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l118 lab=gp1}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l119 lab=icp1}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=MNS
L=0.5
W=30
nf=15
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {three units, 0.75x} 2640 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 570 0 1 {name=l121 lab=ns}
C {devices/lab_pin.sym} 2620 630 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l123 lab=ibn}
C {devices/lab_pin.sym} 2620 600 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=MNS0
L=0.5
W=10
nf=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {one unit on icp0} 3040 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 570 0 1 {name=l125 lab=ns}
C {devices/lab_pin.sym} 3020 630 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l127 lab=gn0}
C {devices/lab_pin.sym} 3020 600 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MNS1
L=0.5
W=20
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {two units on icp1} 240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 770 0 1 {name=l129 lab=ns}
C {devices/lab_pin.sym} 220 830 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 180 800 0 0 {name=l131 lab=gn1}
C {devices/lab_pin.sym} 220 800 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MNSC
L=0.5
W=30
nf=15
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {cascode, 390 uA at code 11} 640 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 770 0 1 {name=l133 lab=ncas}
C {devices/lab_pin.sym} 620 830 0 1 {name=l134 lab=ns}
C {devices/lab_pin.sym} 580 800 0 0 {name=l135 lab=vcn}
C {devices/lab_pin.sym} 620 800 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 800 0 0 {name=MDN
L=0.15
W=16
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
T {lvt steering, 50 mV at 390 uA} 1040 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l137 lab=vctrl}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l138 lab=ncas}
C {devices/lab_pin.sym} 980 800 0 0 {name=l139 lab=dn}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 800 0 0 {name=MDNB
L=0.15
W=16
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l141 lab=vdum}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l142 lab=ncas}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l143 lab=dnb}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MPS
L=0.5
W=120
nf=30
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {three units, 0.75x} 1840 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l146 lab=ps}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l147 lab=vbp}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 800 0 0 {name=MPS0
L=0.5
W=40
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {one unit on icp0} 2240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 770 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 2220 830 0 1 {name=l150 lab=ps}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l151 lab=gp0}
C {devices/lab_pin.sym} 2220 800 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 800 0 0 {name=MPS1
L=0.5
W=80
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {two units on icp1} 2640 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 770 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 2620 830 0 1 {name=l154 lab=ps}
C {devices/lab_pin.sym} 2580 800 0 0 {name=l155 lab=gp1}
C {devices/lab_pin.sym} 2620 800 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 800 0 0 {name=MPSC
L=0.5
W=120
nf=30
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {cascode, 390 uA at code 11} 3040 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 770 0 1 {name=l157 lab=ps}
C {devices/lab_pin.sym} 3020 830 0 1 {name=l158 lab=pcas}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l159 lab=vcp}
C {devices/lab_pin.sym} 3020 800 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=MUP
L=0.35
W=32
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {lvt steering in its own well, 50 mV at 390 uA} 240 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 970 0 1 {name=l161 lab=pcas}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l162 lab=vctrl}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l163 lab=upb}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l164 lab=pcas}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1000 0 0 {name=MUPB
L=0.35
W=32
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 970 0 1 {name=l165 lab=pcas}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l166 lab=vdum}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l167 lab=up}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l168 lab=pcas}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1000 0 0 {name=MA1
L=1
W=80
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
T {wide lvt pair, weak inversion down to 0.45 V} 1040 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l169 lab=oa_d}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l170 lab=oa_tail}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l171 lab=vctrl}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1000 0 0 {name=MA2
L=1
W=80
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l173 lab=vdum}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l174 lab=oa_tail}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l175 lab=vdum}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1000 0 0 {name=MA3
L=1
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {lvt load keeps the pair saturated at 1.25 V} 1840 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l178 lab=oa_d}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l179 lab=oa_d}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1000 0 0 {name=MA4
L=1
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 970 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 2220 1030 0 1 {name=l182 lab=vdum}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l183 lab=oa_d}
C {devices/lab_pin.sym} 2220 1000 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1000 0 0 {name=MA5
L=0.5
W=8
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {52 uA tail covers the mismatch current} 2640 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 970 0 1 {name=l185 lab=oa_tail}
C {devices/lab_pin.sym} 2620 1030 0 1 {name=l186 lab=vss}
C {devices/lab_pin.sym} 2580 1000 0 0 {name=l187 lab=ibn}
C {devices/lab_pin.sym} 2620 1000 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1000 0 0 {name=CDUM model=cap_mim_m3_1 W=27.25 L=27.25 MF=1 spiceprefix=X}
T {absorbs steering transients, 1.5 pF} 3040 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 970 0 1 {name=l189 lab=vdum}
C {devices/lab_pin.sym} 3000 1030 0 1 {name=l190 lab=vss}
C {devices/capa.sym} 200 1200 0 0 {name=Cw1 value=10f}
T {wire load estimate} 220 1200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 1170 0 1 {name=l191 lab=vctrl}
C {devices/lab_pin.sym} 200 1230 0 1 {name=l192 lab=vss}
C {devices/capa.sym} 600 1200 0 0 {name=Cw2 value=5f}
T {wire load estimate} 620 1200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1170 0 1 {name=l193 lab=ncas}
C {devices/lab_pin.sym} 600 1230 0 1 {name=l194 lab=vss}
C {devices/capa.sym} 1000 1200 0 0 {name=Cw3 value=5f}
T {wire load estimate} 1020 1200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 1170 0 1 {name=l195 lab=pcas}
C {devices/lab_pin.sym} 1000 1230 0 1 {name=l196 lab=vss}
C {devices/capa.sym} 1400 1200 0 0 {name=Cw4 value=5f}
T {wire load estimate} 1420 1200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 1170 0 1 {name=l197 lab=vdum}
C {devices/lab_pin.sym} 1400 1230 0 1 {name=l198 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MPST
L=8
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {start-up, about 3 uA into vcn so the cascode bias cannot rest with no current} 1840 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l200 lab=vcn}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l201 lab=en_b}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l202 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1200 0 0 {name=MPH
L=0.5
W=1
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {standby switch, long to keep its own leakage off vdum} 2240 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 1170 0 1 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 2220 1230 0 1 {name=l204 lab=hold_p}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l205 lab=en}
C {devices/lab_pin.sym} 2220 1200 0 1 {name=l206 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1200 0 0 {name=MPHD
L=0.5
W=4
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {diode, with MNHD holds vdum at 0.84 to 0.94 V in standby} 2640 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 1170 0 1 {name=l207 lab=hold_p}
C {devices/lab_pin.sym} 2620 1230 0 1 {name=l208 lab=vdum}
C {devices/lab_pin.sym} 2580 1200 0 0 {name=l209 lab=vdum}
C {devices/lab_pin.sym} 2620 1200 0 1 {name=l210 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=MNHD
L=8
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {long diode, 0.5 to 0.65 uA through the hold} 3040 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 1170 0 1 {name=l211 lab=vdum}
C {devices/lab_pin.sym} 3020 1230 0 1 {name=l212 lab=hold_n}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l213 lab=vdum}
C {devices/lab_pin.sym} 3020 1200 0 1 {name=l214 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MNH
L=0.5
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {standby switch} 240 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l215 lab=hold_n}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l216 lab=vss}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l217 lab=en_b}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l218 lab=vss}
