v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=rst}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=clk}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1
L=0.15
W=3
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 lab=n1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=x}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {series pair charges q and 15 fF in 150 ps at ss} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M2
L=0.15
W=3
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 lab=q}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 lab=n1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=q}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=x}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {discharges q once x has risen} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M4
L=0.15
W=3
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l13 lab=n4}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l14 lab=rst}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l16 lab=vdd}
T {reset cut-off in the precharge, wide to keep its drop small} 440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M5
L=0.15
W=3
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l17 lab=b}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l18 lab=clk}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l19 lab=n4}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l20 lab=vdd}
T {precharges b in half a 1.2 GHz period} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M6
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
C {devices/lab_pin.sym} 420 70 0 1 {name=l21 lab=b}
C {devices/lab_pin.sym} 380 100 0 0 {name=l22 lab=q}
C {devices/lab_pin.sym} 420 130 0 1 {name=l23 lab=n2}
C {devices/lab_pin.sym} 420 100 0 1 {name=l24 lab=vss}
T {stacked evaluate, 2x a single nfet} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M7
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
C {devices/lab_pin.sym} 420 270 0 1 {name=l25 lab=n2}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} 420 330 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M8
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
C {devices/lab_pin.sym} 720 70 0 1 {name=l29 lab=b}
C {devices/lab_pin.sym} 680 100 0 0 {name=l30 lab=rst}
C {devices/lab_pin.sym} 720 130 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 100 0 1 {name=l32 lab=vss}
T {static reset of b, speed not needed} 740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M9
L=0.15
W=1.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l33 lab=x}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l34 lab=b}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l36 lab=vdd}
T {holds x high in reset, so q stays low; drives only M1 and M3} 1040 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M10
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
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l37 lab=x}
C {devices/lab_pin.sym} 980 0 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l39 lab=n3}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l40 lab=vss}
T {stacked pull-down, x holds while clk is low} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M11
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
C {devices/lab_pin.sym} 1020 170 0 1 {name=l41 lab=n3}
C {devices/lab_pin.sym} 980 200 0 0 {name=l42 lab=b}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l44 lab=vss}
C {devices/capa.sym} 1700 0 0 0 {name=Cw1 value=1f}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l53 lab=x}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l54 lab=vss}
T {wire load estimate} 1740 40 0 0 0.2 0.2 {}
