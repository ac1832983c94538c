v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -560 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 0 -540 0 0 {name=p4 lab=ibn}
C {devices/ipin.sym} 0 -520 0 0 {name=p5 lab=in_p}
C {devices/ipin.sym} 0 -500 0 0 {name=p6 lab=in_n}
C {devices/opin.sym} 0 -480 0 0 {name=p7 lab=inj}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=M4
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
C {devices/lab_pin.sym} 320 -530 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l3 lab=enb}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M5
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
C {devices/lab_pin.sym} 320 -330 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=M1
L=0.5
W=2
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l9 lab=ibn}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l10 lab=ibn}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l12 lab=vss}
T {diode, 0.2 V overdrive} 760 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=M2
L=0.5
W=120
nf=60
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l14 lab=ibn}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l16 lab=vss}
T {1.5 mA tail, 60 diode fingers} 1160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=M3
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
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l17 lab=ibn}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l18 lab=enb}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l20 lab=vss}
T {holds the mirror off when en is low} 1560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M6
L=0.15
W=12
nf=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 170 0 1 {name=l21 lab=dum}
C {devices/lab_pin.sym} 680 200 0 0 {name=l22 lab=gp}
C {devices/lab_pin.sym} 720 230 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 720 200 0 1 {name=l24 lab=vss}
T {switches fully on the tank swing} 760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M7
L=0.15
W=12
nf=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l25 lab=inj}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l26 lab=gn}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -50 0 0 {name=R1
L=2.9
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -80 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 700 -20 0 1 {name=l30 lab=dum}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l31 lab=vss}
T {940 ohm, 0.47 V into 45 fF at 4.8 GHz} 740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 -50 0 0 {name=R2
L=2.9
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -80 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1100 -20 0 1 {name=l33 lab=inj}
C {devices/lab_pin.sym} 1080 -50 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 1 {name=l35 lab=in_p}
C {devices/lab_pin.sym} 300 630 0 1 {name=l36 lab=gp}
T {53 fF, 80 % of the tank swing reaches the gate} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 570 0 1 {name=l37 lab=in_n}
C {devices/lab_pin.sym} 700 630 0 1 {name=l38 lab=gn}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1100 600 0 0 {name=R3
L=10
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l39 lab=vb}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l40 lab=gp}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l41 lab=vss}
T {73 kOhm, corner far below 4.8 GHz} 1140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 600 0 0 {name=R4
L=10
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 570 0 1 {name=l42 lab=vb}
C {devices/lab_pin.sym} 1500 630 0 1 {name=l43 lab=gn}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 600 0 0 {name=R5
L=7
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 570 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1900 630 0 1 {name=l46 lab=vb}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l47 lab=vss}
T {gate bias 1.3 V, 10 uA} 1940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 600 0 0 {name=R6
L=18
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 570 0 1 {name=l48 lab=vb}
C {devices/lab_pin.sym} 2300 630 0 1 {name=l49 lab=foot}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 900 0 0 {name=M8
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
C {devices/lab_pin.sym} 2320 870 0 1 {name=l51 lab=foot}
C {devices/lab_pin.sym} 2280 900 0 0 {name=l52 lab=en}
C {devices/lab_pin.sym} 2320 930 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 2320 900 0 1 {name=l54 lab=vss}
T {divider off with en low} 2360 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -300 0 0 {name=C3 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -330 0 1 {name=l55 lab=dum}
C {devices/lab_pin.sym} 1900 -270 0 1 {name=l56 lab=vss}
T {dummy equal to the 45 fF ilfd injection load} 1940 -260 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 -300 0 0 {name=Cw1 value=5f}
C {devices/lab_pin.sym} 2100 -330 0 1 {name=l57 lab=inj}
C {devices/lab_pin.sym} 2100 -270 0 1 {name=l58 lab=vss}
T {wire load estimate} 2120 -260 0 0 0.2 0.2 {}
