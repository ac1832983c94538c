v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reset cut-off in the precharge, wide to keep its drop small} 520 -310 0 0 0.2 0.2 {}
T {precharges b in half a 1.2 GHz period} 520 -190 0 0 0.2 0.2 {}
T {stacked evaluate, 2x a single nfet} 380 185 0 0 0.2 0.2 {}
T {static reset of b, speed not needed} 760 10 0 0 0.2 0.2 {}
T {holds x high in reset, so q stays low; drives only M1 and M3} 1220 -190 0 0 0.2 0.2 {}
T {stacked pull-down, x holds while clk is low} 1220 -70 0 0 0.2 0.2 {}
T {wire load estimate} 1560 -70 0 0 0.2 0.2 {}
T {series pair charges q and 15 fF in 150 ps at ss} 1920 -190 0 0 0.2 0.2 {}
T {discharges q once x has risen} 1780 185 0 0 0.2 0.2 {}
N 0 -400 1820 -400 {lab=vdd}
N 0 160 1820 160 {lab=vss}
N 420 -400 420 -330 {lab=vdd}
N 420 -270 420 -210 {lab=#net1}
N 420 -150 420 -90 {lab=b}
N 420 -30 420 30 {lab=#net2}
N 420 90 420 160 {lab=vss}
N 1120 -400 1120 -210 {lab=vdd}
N 1120 -150 1120 -90 {lab=x}
N 1120 -30 1120 30 {lab=#net3}
N 1120 90 1120 160 {lab=vss}
N 1820 -400 1820 -210 {lab=vdd}
N 1820 -150 1820 -90 {lab=#net4}
N 1820 -30 1820 30 {lab=q}
N 1820 90 1820 160 {lab=vss}
N 420 -350 500 -350 {lab=vdd}
N 500 -350 500 -180 {lab=vdd}
N 420 -300 500 -300 {lab=vdd}
N 420 -180 500 -180 {lab=vdd}
N 420 110 500 110 {lab=vss}
N 500 -60 500 110 {lab=vss}
N 420 60 500 60 {lab=vss}
N 420 -60 500 -60 {lab=vss}
N 1120 -180 1200 -180 {lab=vdd}
N 1200 -230 1200 -180 {lab=vdd}
N 1120 -230 1200 -230 {lab=vdd}
N 1120 110 1200 110 {lab=vss}
N 1200 -60 1200 110 {lab=vss}
N 1120 60 1200 60 {lab=vss}
N 1120 -60 1200 -60 {lab=vss}
N 1820 -230 1900 -230 {lab=vdd}
N 1900 -230 1900 -60 {lab=vdd}
N 1820 -180 1900 -180 {lab=vdd}
N 1820 -60 1900 -60 {lab=vdd}
N 1820 60 1900 60 {lab=vss}
N 1900 60 1900 110 {lab=vss}
N 1820 110 1900 110 {lab=vss}
N 660 0 740 0 {lab=vss}
N 740 0 740 50 {lab=vss}
N 660 50 740 50 {lab=vss}
N 0 -300 380 -300 {lab=rst}
N 0 -180 380 -180 {lab=clk}
N 360 60 380 60 {lab=clk}
N 1060 -60 1080 -60 {lab=clk}
N 1760 -60 1780 -60 {lab=clk}
N 600 0 620 0 {lab=rst}
N 420 -120 1000 -120 {lab=b}
N 660 -120 660 -30 {lab=b}
N 660 30 660 160 {lab=vss}
N 1000 -180 1080 -180 {lab=b}
N 1000 -180 1000 60 {lab=b}
N 1000 60 1080 60 {lab=b}
N 1120 -120 1700 -120 {lab=x}
N 1520 -120 1520 -90 {lab=x}
N 1520 -30 1520 160 {lab=vss}
N 1700 -180 1780 -180 {lab=x}
N 1700 -180 1700 60 {lab=x}
N 1700 60 1780 60 {lab=x}
N 1820 0 2200 0 {lab=q}
N 1960 0 1960 220 {lab=q}
N 300 220 1960 220 {lab=q}
N 300 -60 300 220 {lab=q}
N 300 -60 380 -60 {lab=q}
C {devices/iopin.sym} 0 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 160 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -300 0 0 {name=p3 lab=rst}
C {devices/ipin.sym} 0 -180 0 0 {name=p4 lab=clk}
C {devices/opin.sym} 2200 0 0 0 {name=p5 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -180 0 0 {name=M1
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
C {sky130_fd_pr/pfet_01v8.sym} 1800 -60 0 0 {name=M2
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
C {sky130_fd_pr/nfet_01v8.sym} 1800 60 0 0 {name=M3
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -180 0 0 {name=M5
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=M6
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
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=M7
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
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M8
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
C {sky130_fd_pr/pfet_01v8.sym} 1100 -180 0 0 {name=M9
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 -60 0 0 {name=M10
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 60 0 0 {name=M11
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
C {devices/capa.sym} 1520 -60 0 0 {name=Cw1 value=1f}
C {devices/lab_pin.sym} 360 60 0 0 {name=l1 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1060 -60 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1760 -60 0 0 {name=l3 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 600 0 0 0 {name=l4 sig_type=std_logic lab=rst}
C {devices/lab_wire.sym} 560 -120 0 0 {name=w5 sig_type=std_logic lab=b}
C {devices/lab_wire.sym} 1300 -120 0 0 {name=w6 sig_type=std_logic lab=x}
