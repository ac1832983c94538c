v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -220 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -200 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -180 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 0 -160 0 0 {name=p4 lab=ref}
C {devices/ipin.sym} 0 -140 0 0 {name=p5 lab=fb}
C {devices/opin.sym} 0 -120 0 0 {name=p6 lab=up}
C {devices/opin.sym} 0 -100 0 0 {name=p7 lab=upb}
C {devices/opin.sym} 0 -80 0 0 {name=p8 lab=dn}
C {devices/opin.sym} 0 -60 0 0 {name=p9 lab=dnb}
C {devices/opin.sym} 0 -40 0 0 {name=p10 lab=phase_ok}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPXU1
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
T {arms xu while ref is low} 240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=xu1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPXU2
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
T {cut off during reset} 640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=xu1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=rst}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=xu}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNXU
L=0.15
W=1.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {clears xu within the reset pulse} 1040 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=xu}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=rst}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPYU
L=0.15
W=3.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {sets the reset end of up} 1440 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l14 lab=xu}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l15 lab=yu}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNYU1
L=0.15
W=2.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {ref edge pulls yu low} 1840 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l17 lab=yu}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l18 lab=ref}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l19 lab=yu1}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MNYU2
L=0.15
W=2.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {enabled while armed} 2240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l21 lab=yu1}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l22 lab=xu}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MPUA
L=0.15
W=2.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {light load on the dynamic node} 2640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l26 lab=yu}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l27 lab=u_a}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MNUA
L=0.15
W=1.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {light load on the dynamic node} 3040 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l29 lab=u_a}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l30 lab=yu}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNUT
L=0.15
W=1.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {pass gate, matches one inverter} 240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 170 0 1 {name=l33 lab=yu}
C {devices/lab_pin.sym} 180 200 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 220 230 0 1 {name=l35 lab=u_t}
C {devices/lab_pin.sym} 220 200 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPUT
L=0.15
W=3.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {pass gate, matches one inverter} 640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 170 0 1 {name=l37 lab=yu}
C {devices/lab_pin.sym} 580 200 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 620 230 0 1 {name=l39 lab=u_t}
C {devices/lab_pin.sym} 620 200 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPUB
L=0.15
W=6.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {drives 95 fF of switch gate} 1040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 980 200 0 0 {name=l42 lab=u_t}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l43 lab=up}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MNUB
L=0.15
W=3.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {drives 95 fF of switch gate} 1440 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l45 lab=up}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l46 lab=u_t}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MPUC
L=0.15
W=6.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {drives 95 fF of switch gate} 1840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l50 lab=u_a}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l51 lab=upb}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MNUC
L=0.15
W=3.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {drives 95 fF of switch gate} 2240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l53 lab=upb}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l54 lab=u_a}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=MPXD1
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
T {arms xd while fb is low} 2640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l58 lab=fb}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l59 lab=xd1}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=MPXD2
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
T {cut off during reset} 3040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l61 lab=xd1}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l62 lab=rst}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l63 lab=xd}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNXD
L=0.15
W=1.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {clears xd within the reset pulse} 240 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 370 0 1 {name=l65 lab=xd}
C {devices/lab_pin.sym} 180 400 0 0 {name=l66 lab=rst}
C {devices/lab_pin.sym} 220 430 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 220 400 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MPYD
L=0.15
W=3.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {sets the reset end of dn} 640 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 370 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 580 400 0 0 {name=l70 lab=xd}
C {devices/lab_pin.sym} 620 430 0 1 {name=l71 lab=yd}
C {devices/lab_pin.sym} 620 400 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MNYD1
L=0.15
W=2.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {fb edge pulls yd low} 1040 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l73 lab=yd}
C {devices/lab_pin.sym} 980 400 0 0 {name=l74 lab=fb}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l75 lab=yd1}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MNYD2
L=0.15
W=2.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {enabled while armed} 1440 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l77 lab=yd1}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l78 lab=xd}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MPDA
L=0.15
W=2.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {light load on the dynamic node} 1840 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l82 lab=yd}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l83 lab=d_a}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MNDA
L=0.15
W=1.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {light load on the dynamic node} 2240 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l85 lab=d_a}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l86 lab=yd}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=MNDT
L=0.15
W=1.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {pass gate, matches one inverter} 2640 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 370 0 1 {name=l89 lab=yd}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 2620 430 0 1 {name=l91 lab=d_t}
C {devices/lab_pin.sym} 2620 400 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=MPDT
L=0.15
W=3.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {pass gate, matches one inverter} 3040 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l93 lab=yd}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l95 lab=d_t}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPDB
L=0.15
W=2.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {drives 25 fF of switch gate} 240 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 570 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 180 600 0 0 {name=l98 lab=d_t}
C {devices/lab_pin.sym} 220 630 0 1 {name=l99 lab=dn}
C {devices/lab_pin.sym} 220 600 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNDB
L=0.15
W=2.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {drives 25 fF of switch gate} 640 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 570 0 1 {name=l101 lab=dn}
C {devices/lab_pin.sym} 580 600 0 0 {name=l102 lab=d_t}
C {devices/lab_pin.sym} 620 630 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 620 600 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPDC
L=0.15
W=2.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {drives 25 fF of switch gate} 1040 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 980 600 0 0 {name=l106 lab=d_a}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l107 lab=dnb}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MNDC
L=0.15
W=2.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {drives 25 fF of switch gate} 1440 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l109 lab=dnb}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l110 lab=d_a}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MNR1
L=0.15
W=2.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {reset when both latched or en low} 1840 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l113 lab=rst}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l114 lab=en}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l115 lab=rst1}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=MNR2
L=0.15
W=2.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {ends the reset} 2240 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l117 lab=rst1}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l118 lab=yu}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=MNR3
L=0.15
W=2.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {ends the reset} 2640 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 570 0 1 {name=l121 lab=rst1}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l122 lab=yd}
C {devices/lab_pin.sym} 2620 630 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2620 600 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 600 0 0 {name=MPR1
L=0.15
W=4.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {holds reset while en is low} 3040 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 570 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l126 lab=en}
C {devices/lab_pin.sym} 3020 630 0 1 {name=l127 lab=rst}
C {devices/lab_pin.sym} 3020 600 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MPR2
L=0.15
W=4.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {sized for 200 ps of overlap} 240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 770 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 180 800 0 0 {name=l130 lab=yu}
C {devices/lab_pin.sym} 220 830 0 1 {name=l131 lab=rst2}
C {devices/lab_pin.sym} 220 800 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MPR3
L=0.15
W=4.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {sized for 200 ps of overlap} 640 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 770 0 1 {name=l133 lab=rst2}
C {devices/lab_pin.sym} 580 800 0 0 {name=l134 lab=yd}
C {devices/lab_pin.sym} 620 830 0 1 {name=l135 lab=rst}
C {devices/lab_pin.sym} 620 800 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MPE1
L=0.15
W=1.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {high while up or dn is high} 1040 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 980 800 0 0 {name=l138 lab=yu}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l139 lab=err}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MPE2
L=0.15
W=1.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {charges the delay rc} 1440 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l142 lab=yd}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l143 lab=err}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MNE1
L=0.15
W=1.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {discharges the delay rc} 1840 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l145 lab=err}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l146 lab=yu}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l147 lab=err1}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=MNE2
L=0.15
W=1.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {discharges the delay rc} 2240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 770 0 1 {name=l149 lab=err1}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l150 lab=yd}
C {devices/lab_pin.sym} 2220 830 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2220 800 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 800 0 0 {name=RDL
L=7.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {rc of about 0.7 ns, flags 0.75 ns of error at tt} 2640 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 770 0 1 {name=l153 lab=err}
C {devices/lab_pin.sym} 2600 830 0 1 {name=l154 lab=errd}
C {devices/lab_pin.sym} 2580 800 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 800 0 0 {name=CDL model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {110 fF with the flop input} 3040 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 770 0 1 {name=l156 lab=errd}
C {devices/lab_pin.sym} 3000 830 0 1 {name=l157 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MPS1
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
T {flop input is the delay threshold} 240 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 970 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l159 lab=errd}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l160 lab=sa1}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l161 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MPS2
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
T {weak pull-up sets a low threshold} 640 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 970 0 1 {name=l162 lab=sa1}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l163 lab=rst}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l164 lab=sa}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l165 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MNS1
L=0.15
W=1
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {flop input is the delay threshold} 1040 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l166 lab=sa}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l167 lab=errd}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l168 lab=vss}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l169 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=MPS3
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
T {precharge, minimum size} 1440 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l171 lab=rst}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l172 lab=sb}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l173 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MPS4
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
T {en low forces phase_ok low} 1840 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l175 lab=en}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l176 lab=sb}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l177 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1000 0 0 {name=MNS2
L=0.15
W=1
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {samples on the rising reset} 2240 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 970 0 1 {name=l178 lab=sb}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l179 lab=rst}
C {devices/lab_pin.sym} 2220 1030 0 1 {name=l180 lab=sb1}
C {devices/lab_pin.sym} 2220 1000 0 1 {name=l181 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1000 0 0 {name=MNS3
L=0.15
W=1
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {evaluates within the reset pulse} 2640 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 970 0 1 {name=l182 lab=sb1}
C {devices/lab_pin.sym} 2580 1000 0 0 {name=l183 lab=sa}
C {devices/lab_pin.sym} 2620 1030 0 1 {name=l184 lab=sb2}
C {devices/lab_pin.sym} 2620 1000 0 1 {name=l185 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1000 0 0 {name=MNS4
L=0.15
W=1
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {opens while en is low} 3040 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 970 0 1 {name=l186 lab=sb2}
C {devices/lab_pin.sym} 2980 1000 0 0 {name=l187 lab=en}
C {devices/lab_pin.sym} 3020 1030 0 1 {name=l188 lab=vss}
C {devices/lab_pin.sym} 3020 1000 0 1 {name=l189 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MPS5
L=0.15
W=2
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {drives the logic input} 240 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l191 lab=sb}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l192 lab=phase_ok}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l193 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MNS5
L=0.15
W=1
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {drives the logic input} 640 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l194 lab=phase_ok}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l195 lab=rst}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l196 lab=sb3}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l197 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MNS6
L=0.15
W=1
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {drives the logic input} 1040 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l198 lab=sb3}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l199 lab=sb}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l200 lab=vss}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l201 lab=vss}
C {devices/capa.sym} 1400 1200 0 0 {name=Cw1 value=10f}
T {wire load estimate} 1420 1200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 1170 0 1 {name=l202 lab=up}
C {devices/lab_pin.sym} 1400 1230 0 1 {name=l203 lab=vss}
C {devices/capa.sym} 1800 1200 0 0 {name=Cw2 value=10f}
T {wire load estimate} 1820 1200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 1170 0 1 {name=l204 lab=upb}
C {devices/lab_pin.sym} 1800 1230 0 1 {name=l205 lab=vss}
C {devices/capa.sym} 2200 1200 0 0 {name=Cw3 value=10f}
T {wire load estimate} 2220 1200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 1170 0 1 {name=l206 lab=dn}
C {devices/lab_pin.sym} 2200 1230 0 1 {name=l207 lab=vss}
C {devices/capa.sym} 2600 1200 0 0 {name=Cw4 value=10f}
T {wire load estimate} 2620 1200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 1170 0 1 {name=l208 lab=dnb}
C {devices/lab_pin.sym} 2600 1230 0 1 {name=l209 lab=vss}
C {devices/capa.sym} 3000 1200 0 0 {name=Cw5 value=20f}
T {wire load estimate} 3020 1200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 1170 0 1 {name=l210 lab=phase_ok}
C {devices/lab_pin.sym} 3000 1230 0 1 {name=l211 lab=vss}
C {devices/capa.sym} 200 1400 0 0 {name=Cw6 value=5f}
T {wire load estimate} 220 1400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 1370 0 1 {name=l212 lab=rst}
C {devices/lab_pin.sym} 200 1430 0 1 {name=l213 lab=vss}
