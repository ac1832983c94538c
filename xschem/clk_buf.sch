v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {small input, the same load on every edge} 320 -150 0 0 0.2 0.2 {}
T {half the pfet width, trip point near vdd/2} 320 140 0 0 0.2 0.2 {}
T {drives one TSPC clock, about 15 fF, in 50 ps} 900 -150 0 0 0.2 0.2 {}
T {half the pfet width, equal rise and fall} 900 140 0 0 0.2 0.2 {}
T {wire load estimates} 1140 50 0 0 0.2 0.2 {}
N 0 -200 800 -200 {lab=vdd}
N 0 200 1080 200 {lab=vss}
N 220 -200 220 -130 {lab=vdd}
N 220 130 220 200 {lab=vss}
N 220 -70 220 70 {lab=mid}
N 160 -100 180 -100 {lab=in}
N 160 -100 160 100 {lab=in}
N 160 100 180 100 {lab=in}
N 220 -100 300 -100 {lab=vdd}
N 300 -150 300 -100 {lab=vdd}
N 220 -150 300 -150 {lab=vdd}
N 220 100 300 100 {lab=vss}
N 300 100 300 150 {lab=vss}
N 220 150 300 150 {lab=vss}
N 800 -200 800 -130 {lab=vdd}
N 800 130 800 200 {lab=vss}
N 800 -70 800 70 {lab=out}
N 740 -100 760 -100 {lab=mid}
N 740 -100 740 100 {lab=mid}
N 740 100 760 100 {lab=mid}
N 800 -100 880 -100 {lab=vdd}
N 880 -150 880 -100 {lab=vdd}
N 800 -150 880 -150 {lab=vdd}
N 800 100 880 100 {lab=vss}
N 880 100 880 150 {lab=vss}
N 800 150 880 150 {lab=vss}
N 0 0 160 0 {lab=in}
N 220 0 740 0 {lab=mid}
N 600 0 600 30 {lab=mid}
N 600 90 600 200 {lab=vss}
N 800 0 1240 0 {lab=out}
N 1080 0 1080 30 {lab=out}
N 1080 90 1080 200 {lab=vss}
C {devices/iopin.sym} 0 -200 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 200 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 0 0 0 0 {name=p3 lab=in}
C {devices/opin.sym} 1240 0 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M2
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
C {sky130_fd_pr/pfet_01v8.sym} 780 -100 0 0 {name=M3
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
C {sky130_fd_pr/nfet_01v8.sym} 780 100 0 0 {name=M4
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
C {devices/capa.sym} 600 60 0 0 {name=Cw1 value=1f}
C {devices/capa.sym} 1080 60 0 0 {name=Cw2 value=2f}
C {devices/lab_wire.sym} 440 0 0 0 {name=w1 sig_type=std_logic lab=mid}
