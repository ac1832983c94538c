v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {100 fF, about twice the inverter input} 740 20 0 0 0.2 0.2 {}
T {72 fF, second coupling removes the trip offset between stages} 1340 20 0 0 0.2 0.2 {}
T {40 kohm feedback holds the gate at the trip point} 1190 -20 0 0 0.2 0.2 {}
T {area sets the delay mismatch} 1040 -320 0 0 0.2 0.2 {}
T {dummy, same load on in_n as on in_p} 440 -320 0 0 0.2 0.2 {}
T {sized for its own mismatch against the load on ain} 1640 -320 0 0 0.2 0.2 {}
T {wider than the taper needs, for matching} 2290 -320 0 0 0.2 0.2 {}
T {60 ps edges into 200 fF, 20 to 80 %} 2640 -320 0 0 0.2 0.2 {}
T {one header cuts the trip-point current of all three self-biased inverters} 820 -490 0 0 0.2 0.2 {}
T {holds b low in standby, which parks out low} 1960 20 0 0 0.2 0.2 {}
T {wire load estimate} 2460 -120 0 0 0.2 0.2 {}
N 240 -110 360 -110 {lab=#net1}
N 360 -240 380 -240 {lab=#net1}
N 360 -240 360 0 {lab=#net1}
N 360 0 570 0 {lab=#net1}
N 570 -30 570 0 {lab=#net1}
N 360 -100 380 -100 {lab=#net1}
N 420 -420 420 -270 {lab=hdr}
N 420 -70 420 60 {lab=vss}
N 420 -210 420 -130 {lab=adum}
N 420 -170 570 -170 {lab=adum}
N 570 -170 570 -90 {lab=adum}
N 420 -240 480 -240 {lab=vdd}
N 420 -100 500 -100 {lab=vss}
N 500 -100 500 -50 {lab=vss}
N 420 -50 500 -50 {lab=vss}
N 100 -170 240 -170 {lab=in_n}
N 720 -560 720 -510 {lab=vdd}
N 720 -450 720 -420 {lab=hdr}
N 100 -480 680 -480 {lab=standby}
N 720 -480 800 -480 {lab=vdd}
N 800 -530 800 -480 {lab=vdd}
N 720 -530 800 -530 {lab=vdd}
N 420 -420 1620 -420 {lab=hdr}
N 840 -110 960 -110 {lab=#net2}
N 960 -240 980 -240 {lab=#net2}
N 960 -240 960 0 {lab=#net2}
N 960 0 1170 0 {lab=#net2}
N 1170 -30 1170 0 {lab=#net2}
N 960 -100 980 -100 {lab=#net2}
N 1020 -420 1020 -270 {lab=hdr}
N 1020 -70 1020 60 {lab=vss}
N 1020 -210 1020 -130 {lab=ain}
N 1020 -170 1170 -170 {lab=ain}
N 1170 -170 1170 -90 {lab=ain}
N 1020 -240 1080 -240 {lab=vdd}
N 1020 -100 1100 -100 {lab=vss}
N 1100 -100 1100 -50 {lab=vss}
N 1020 -50 1100 -50 {lab=vss}
N 100 120 740 120 {lab=in_p}
N 740 -170 740 120 {lab=in_p}
N 740 -170 840 -170 {lab=in_p}
N 1440 -110 1560 -110 {lab=#net3}
N 1560 -240 1580 -240 {lab=#net3}
N 1560 -240 1560 0 {lab=#net3}
N 1560 0 1770 0 {lab=#net3}
N 1770 -30 1770 0 {lab=#net3}
N 1560 -100 1580 -100 {lab=#net3}
N 1620 -420 1620 -270 {lab=hdr}
N 1620 -70 1620 60 {lab=vss}
N 1620 -210 1620 -130 {lab=b}
N 1620 -170 1770 -170 {lab=b}
N 1770 -170 1770 -90 {lab=b}
N 1620 -240 1680 -240 {lab=vdd}
N 1620 -100 1700 -100 {lab=vss}
N 1700 -100 1700 -50 {lab=vss}
N 1620 -50 1700 -50 {lab=vss}
N 1170 -170 1440 -170 {lab=ain}
N 2020 -170 2020 -130 {lab=b}
N 2020 -70 2020 60 {lab=vss}
N 1960 -100 1980 -100 {lab=standby}
N 2020 -100 2100 -100 {lab=vss}
N 2100 -100 2100 -50 {lab=vss}
N 2020 -50 2100 -50 {lab=vss}
N 2270 -560 2270 -270 {lab=vdd}
N 2270 -70 2270 60 {lab=vss}
N 2270 -210 2270 -130 {lab=c}
N 2210 -240 2230 -240 {lab=b}
N 2210 -240 2210 -100 {lab=b}
N 2210 -100 2230 -100 {lab=b}
N 2270 -240 2350 -240 {lab=vdd}
N 2350 -290 2350 -240 {lab=vdd}
N 2270 -290 2350 -290 {lab=vdd}
N 2270 -100 2350 -100 {lab=vss}
N 2350 -100 2350 -50 {lab=vss}
N 2270 -50 2350 -50 {lab=vss}
N 1770 -170 2210 -170 {lab=b}
N 2270 -170 2560 -170 {lab=c}
N 2420 -170 2420 -140 {lab=c}
N 2420 -80 2420 60 {lab=vss}
N 2620 -560 2620 -270 {lab=vdd}
N 2620 -70 2620 60 {lab=vss}
N 2620 -210 2620 -130 {lab=out}
N 2560 -240 2580 -240 {lab=c}
N 2560 -240 2560 -100 {lab=c}
N 2560 -100 2580 -100 {lab=c}
N 2620 -240 2700 -240 {lab=vdd}
N 2700 -290 2700 -240 {lab=vdd}
N 2620 -290 2700 -290 {lab=vdd}
N 2620 -100 2700 -100 {lab=vss}
N 2700 -100 2700 -50 {lab=vss}
N 2620 -50 2700 -50 {lab=vss}
N 2620 -170 2820 -170 {lab=out}
N 100 -560 2620 -560 {lab=vdd}
N 100 60 2620 60 {lab=vss}
C {devices/iopin.sym} 100 -560 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 100 60 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 100 -480 0 0 {name=p3 lab=standby}
C {devices/ipin.sym} 100 120 0 0 {name=p4 lab=in_p}
C {devices/ipin.sym} 100 -170 0 0 {name=p5 lab=in_n}
C {devices/opin.sym} 2820 -170 0 0 {name=p6 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -140 0 0 {name=CA model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1170 -60 0 0 {name=RA
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 700 -480 0 0 {name=MH
L=0.15
W=40
nf=8
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -240 0 0 {name=MA1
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MA2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -140 0 0 {name=CD model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 570 -60 0 0 {name=RD
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 400 -240 0 0 {name=MD1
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MD2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -140 0 0 {name=C2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1770 -60 0 0 {name=R2
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -240 0 0 {name=M2P
L=0.15
W=12
nf=3
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M2N
L=0.15
W=4.8
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MPARK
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
C {sky130_fd_pr/pfet_01v8.sym} 2250 -240 0 0 {name=M3P
L=0.15
W=27
nf=6
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2250 -100 0 0 {name=M3N
L=0.15
W=10.8
nf=3
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -240 0 0 {name=M4P
L=0.15
W=26
nf=6
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -100 0 0 {name=M4N
L=0.15
W=10.4
nf=4
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/capa.sym} 2420 -110 0 0 {name=Cw1 value=2f}
C {devices/lab_pin.sym} 550 -60 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -240 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 500 -170 0 0 {name=w3 sig_type=std_logic lab=adum}
C {devices/lab_wire.sym} 900 -420 0 0 {name=w4 sig_type=std_logic lab=hdr}
C {devices/lab_pin.sym} 1150 -60 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -240 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1750 -60 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -240 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1300 -170 0 0 {name=w9 sig_type=std_logic lab=ain}
C {devices/lab_pin.sym} 1960 -100 0 0 {name=l10 sig_type=std_logic lab=standby}
C {devices/lab_wire.sym} 1860 -170 0 0 {name=w11 sig_type=std_logic lab=b}
C {devices/lab_wire.sym} 2510 -170 0 0 {name=w12 sig_type=std_logic lab=c}
