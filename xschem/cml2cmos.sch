v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=standby}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=in_p}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=in_n}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1
L=0.15
W=0.84
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l1 lab=active}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=standby}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M2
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
C {devices/lab_pin.sym} 20 -430 0 1 {name=l5 lab=active}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l6 lab=standby}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=CA model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -330 0 1 {name=l9 lab=in_p}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l10 lab=gp}
T {100 fF, about 3x the inverter input} 440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -300 0 0 {name=RA
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l11 lab=ap}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l12 lab=gp}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l13 lab=vss}
T {40 kohm feedback holds the gate at the trip point} 640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MA1
L=0.15
W=20
nf=4
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l14 lab=hA}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l15 lab=standby}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l17 lab=vdd}
T {header and footer cut the trip-point current in standby} 840 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MA2
L=0.15
W=10
nf=2
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l18 lab=ap}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l19 lab=gp}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l20 lab=hA}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l21 lab=vdd}
T {area sets the delay mismatch, 4 deg row} 840 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MA3
L=0.15
W=4
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l22 lab=ap}
C {devices/lab_pin.sym} 780 0 0 0 {name=l23 lab=gp}
C {devices/lab_pin.sym} 820 30 0 1 {name=l24 lab=fA}
C {devices/lab_pin.sym} 820 0 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MA4
L=0.15
W=8
nf=2
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 270 0 1 {name=l26 lab=fA}
C {devices/lab_pin.sym} 780 300 0 0 {name=l27 lab=active}
C {devices/lab_pin.sym} 820 330 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 820 300 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MA5
L=0.15
W=0.84
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l30 lab=ap}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l31 lab=active}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l33 lab=vdd}
T {parks the output low in standby} 1140 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -300 0 0 {name=CB model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -330 0 1 {name=l34 lab=in_n}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=l35 lab=gn}
T {100 fF, about 3x the inverter input} 1440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 -300 0 0 {name=RB
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -330 0 1 {name=l36 lab=an}
C {devices/lab_pin.sym} 1600 -270 0 1 {name=l37 lab=gn}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l38 lab=vss}
T {40 kohm feedback holds the gate at the trip point} 1640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=MB1
L=0.15
W=20
nf=4
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -570 0 1 {name=l39 lab=hB}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l40 lab=standby}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l42 lab=vdd}
T {header and footer cut the trip-point current in standby} 1840 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MB2
L=0.15
W=10
nf=2
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l43 lab=an}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l44 lab=gn}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l45 lab=hB}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l46 lab=vdd}
T {area sets the delay mismatch, 4 deg row} 1840 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MB3
L=0.15
W=4
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l47 lab=an}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l48 lab=gn}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l49 lab=fB}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MB4
L=0.15
W=8
nf=2
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l51 lab=fB}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l52 lab=active}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MB5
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
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l55 lab=an}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l56 lab=standby}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l58 lab=vss}
T {parks the other side opposite} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -600 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 -630 0 1 {name=l59 lab=ap}
C {devices/lab_pin.sym} 2900 -570 0 1 {name=l60 lab=g2}
T {second coupling removes the trip offset between stages} 2940 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 300 0 0 {name=R1
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2900 270 0 1 {name=l61 lab=b}
C {devices/lab_pin.sym} 2900 330 0 1 {name=l62 lab=g2}
C {devices/lab_pin.sym} 2880 300 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -600 0 0 {name=M15
L=0.15
W=20
nf=4
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -570 0 1 {name=l64 lab=h2}
C {devices/lab_pin.sym} 3080 -600 0 0 {name=l65 lab=standby}
C {devices/lab_pin.sym} 3120 -630 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 3120 -600 0 1 {name=l67 lab=vdd}
T {cuts the trip-point current in standby, wide to keep the rising edge} 3140 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -300 0 0 {name=M7
L=0.15
W=5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -270 0 1 {name=l68 lab=b}
C {devices/lab_pin.sym} 3080 -300 0 0 {name=l69 lab=g2}
C {devices/lab_pin.sym} 3120 -330 0 1 {name=l70 lab=h2}
C {devices/lab_pin.sym} 3120 -300 0 1 {name=l71 lab=vdd}
T {taper of about 3 into 200 fF} 3140 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 300 0 0 {name=M16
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
C {devices/lab_pin.sym} 3320 270 0 1 {name=l72 lab=b}
C {devices/lab_pin.sym} 3280 300 0 0 {name=l73 lab=standby}
C {devices/lab_pin.sym} 3320 330 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 3320 300 0 1 {name=l75 lab=vss}
T {holds b low in standby} 3340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 0 0 0 {name=M8
L=0.15
W=2
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l76 lab=b}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l77 lab=g2}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -300 0 0 {name=M9
L=0.15
W=10
nf=2
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 -270 0 1 {name=l80 lab=c}
C {devices/lab_pin.sym} 3380 -300 0 0 {name=l81 lab=b}
C {devices/lab_pin.sym} 3420 -330 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 3420 -300 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=M10
L=0.15
W=4
nf=2
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=l84 lab=c}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l85 lab=b}
C {devices/lab_pin.sym} 3420 30 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 3420 0 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -300 0 0 {name=M11
L=0.15
W=30
nf=6
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 -270 0 1 {name=l88 lab=out}
C {devices/lab_pin.sym} 3680 -300 0 0 {name=l89 lab=c}
C {devices/lab_pin.sym} 3720 -330 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 3720 -300 0 1 {name=l91 lab=vdd}
T {50 ps edges into 200 fF} 3740 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 0 0 0 {name=M12
L=0.15
W=12
nf=4
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 -30 0 1 {name=l92 lab=out}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l93 lab=c}
C {devices/lab_pin.sym} 3720 30 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l95 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -300 0 0 {name=M13
L=0.15
W=5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4120 -270 0 1 {name=l96 lab=bd}
C {devices/lab_pin.sym} 4080 -300 0 0 {name=l97 lab=an}
C {devices/lab_pin.sym} 4120 -330 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 4120 -300 0 1 {name=l99 lab=vdd}
T {dummy load, every cml output sees one real and one dummy input} 4140 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 0 0 0 {name=M14
L=0.15
W=2
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4120 -30 0 1 {name=l100 lab=bd}
C {devices/lab_pin.sym} 4080 0 0 0 {name=l101 lab=an}
C {devices/lab_pin.sym} 4120 30 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 4120 0 0 1 {name=l103 lab=vss}
C {devices/capa.sym} 4400 -300 0 0 {name=Cw1 value=2f}
C {devices/lab_pin.sym} 4400 -330 0 1 {name=l104 lab=c}
C {devices/lab_pin.sym} 4400 -270 0 1 {name=l105 lab=vss}
T {wire load estimate} 4440 -260 0 0 0.2 0.2 {}
