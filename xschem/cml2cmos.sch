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
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CA model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l1 lab=in_p}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l2 lab=gin}
T {100 fF, about twice the inverter input} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -300 0 0 {name=RA
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -330 0 1 {name=l3 lab=ain}
C {devices/lab_pin.sym} 200 -270 0 1 {name=l4 lab=gin}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l5 lab=vss}
T {40 kohm feedback holds the gate at the trip point} 240 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MH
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
C {devices/lab_pin.sym} 420 -630 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l7 lab=standby}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l8 lab=hdr}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l9 lab=vdd}
T {one header cuts the trip-point current of all three self-biased inverters} 440 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MA1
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
C {devices/lab_pin.sym} 420 -330 0 1 {name=l10 lab=hdr}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l11 lab=gin}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l12 lab=ain}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l13 lab=vdd}
T {area sets the delay mismatch} 440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MA2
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l14 lab=ain}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 lab=gin}
C {devices/lab_pin.sym} 420 30 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=CD model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l18 lab=in_n}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l19 lab=gdum}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -300 0 0 {name=RD
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -330 0 1 {name=l20 lab=adum}
C {devices/lab_pin.sym} 1000 -270 0 1 {name=l21 lab=gdum}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MD1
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
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l23 lab=hdr}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l24 lab=gdum}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l25 lab=adum}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l26 lab=vdd}
T {dummy, same load on in_n as on in_p} 1240 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MD2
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l27 lab=adum}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l28 lab=gdum}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -300 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -330 0 1 {name=l31 lab=ain}
C {devices/lab_pin.sym} 1600 -270 0 1 {name=l32 lab=g2}
T {50 fF, second coupling removes the trip offset between stages} 1640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 -300 0 0 {name=R2
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -330 0 1 {name=l33 lab=b}
C {devices/lab_pin.sym} 1800 -270 0 1 {name=l34 lab=g2}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=M2P
L=0.15
W=8
nf=2
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l36 lab=hdr}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l37 lab=g2}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l38 lab=b}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l39 lab=vdd}
T {small, so the input inverter sees a light load} 2040 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M2N
L=0.15
W=3.2
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l40 lab=b}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l41 lab=g2}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MPARK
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
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l44 lab=b}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l45 lab=standby}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l47 lab=vss}
T {holds b low in standby, which parks out low} 2340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=M3P
L=0.15
W=18
nf=4
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l49 lab=b}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l50 lab=c}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l51 lab=vdd}
T {wider than the taper needs, for matching} 2640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=M3N
L=0.15
W=7.2
nf=2
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l52 lab=c}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l53 lab=b}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -300 0 0 {name=M4P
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
C {devices/lab_pin.sym} 2920 -330 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 2880 -300 0 0 {name=l57 lab=c}
C {devices/lab_pin.sym} 2920 -270 0 1 {name=l58 lab=out}
C {devices/lab_pin.sym} 2920 -300 0 1 {name=l59 lab=vdd}
T {60 ps edges into 200 fF, 20 to 80 %} 2940 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 0 0 0 {name=M4N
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
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l60 lab=out}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l61 lab=c}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l63 lab=vss}
C {devices/capa.sym} 3200 -300 0 0 {name=Cw1 value=2f}
C {devices/lab_pin.sym} 3200 -330 0 1 {name=l64 lab=c}
C {devices/lab_pin.sym} 3200 -270 0 1 {name=l65 lab=vss}
T {wire load estimate} 3240 -260 0 0 0.2 0.2 {}
