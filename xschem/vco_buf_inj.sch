v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 100 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 100 -530 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 100 -370 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 100 430 0 1 {name=p4 lab=ibn}
C {devices/ipin.sym} 100 0 0 0 {name=p5 lab=in_p}
C {devices/ipin.sym} 100 200 0 0 {name=p6 lab=in_n}
C {devices/opin.sym} 1900 0 0 0 {name=p7 lab=inj}
C {sky130_fd_pr/pfet_01v8.sym} 300 -420 0 0 {name=M4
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -320 0 0 {name=M5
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 480 0 1 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=M2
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
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=M3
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
C {sky130_fd_pr/nfet_01v8.sym} 900 80 0 0 {name=M6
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=M7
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
C {sky130_fd_pr/res_high_po_1p41.sym} 920 -100 0 0 {name=R1
L=2.9
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1420 -100 0 0 {name=R2
L=2.9
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 30 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 230 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 50 0 0 {name=R3
L=10
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 250 0 0 {name=R4
L=10
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -440 0 0 {name=R5
L=7
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -330 0 0 {name=R6
L=18
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 580 -240 0 0 {name=M8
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -10 0 0 {name=C3 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {devices/capa.sym} 1700 30 0 0 {name=Cw1 value=5f}
N 320 -420 320 -450 {lab=vdd}
N 320 -450 320 -470 {lab=vdd}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l1 lab=vdd}
N 320 -320 320 -290 {lab=vss}
N 320 -290 320 -270 {lab=vss}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l2 lab=vss}
N 280 -420 260 -420 {lab=en}
N 260 -420 260 -320 {lab=en}
N 260 -320 280 -320 {lab=en}
N 100 -370 260 -370 {lab=en}
N 260 -320 260 -240 {lab=en}
N 260 -240 560 -240 {lab=en}
N 320 -390 320 -350 {lab=enb}
N 320 -370 440 -370 {lab=enb}
C {devices/lab_pin.sym} 440 -370 0 1 {name=l3 lab=enb}
N 600 -470 600 -490 {lab=vdd}
C {devices/lab_pin.sym} 600 -490 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 580 -440 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 580 -330 0 0 {name=l6 lab=vss}
N 600 -410 600 -360 {lab=vb}
N 600 -380 680 -380 {lab=vb}
C {devices/lab_pin.sym} 680 -380 0 1 {name=l7 lab=vb}
N 600 -300 600 -270 {lab=foot}
C {devices/lab_wire.sym} 600 -290 0 0 {name=l8 lab=foot}
N 600 -240 600 -210 {lab=vss}
N 600 -210 600 -190 {lab=vss}
C {devices/lab_pin.sym} 600 -190 0 0 {name=l9 lab=vss}
N 100 0 300 0 {lab=in_p}
N 300 60 300 80 {lab=gp}
N 300 80 600 80 {lab=gp}
N 600 80 880 80 {lab=gp}
C {devices/lab_wire.sym} 800 80 0 0 {name=l10 lab=gp}
N 600 20 600 0 {lab=vb}
C {devices/lab_pin.sym} 600 0 0 1 {name=l11 lab=vb}
C {devices/lab_pin.sym} 580 50 0 0 {name=l12 lab=vss}
N 100 200 300 200 {lab=in_n}
N 300 260 300 300 {lab=gn}
N 300 300 600 300 {lab=gn}
N 600 280 600 300 {lab=gn}
N 600 300 1360 300 {lab=gn}
N 1360 300 1360 80 {lab=gn}
N 1360 80 1380 80 {lab=gn}
C {devices/lab_wire.sym} 800 300 0 0 {name=l13 lab=gn}
N 600 220 600 200 {lab=vb}
C {devices/lab_pin.sym} 600 200 0 1 {name=l14 lab=vb}
C {devices/lab_pin.sym} 580 250 0 0 {name=l15 lab=vss}
N 920 -130 920 -150 {lab=vdd}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 900 -100 0 0 {name=l17 lab=vss}
N 920 -70 920 50 {lab=dum}
N 1420 -130 1420 -150 {lab=vdd}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1400 -100 0 0 {name=l19 lab=vss}
N 1420 -70 1420 50 {lab=inj}
N 920 80 1030 80 {lab=vss}
C {devices/lab_pin.sym} 1030 80 0 1 {name=l20 lab=vss}
N 1420 80 1530 80 {lab=vss}
C {devices/lab_pin.sym} 1530 80 0 1 {name=l21 lab=vss}
N 920 110 920 160 {lab=tail}
N 920 160 1420 160 {lab=tail}
N 1420 110 1420 160 {lab=tail}
N 1420 160 1420 450 {lab=tail}
C {devices/lab_wire.sym} 1100 160 0 0 {name=l22 lab=tail}
N 920 -40 1150 -40 {lab=dum}
C {devices/lab_wire.sym} 1050 -40 0 0 {name=l23 lab=dum}
N 1150 20 1150 50 {lab=vss}
C {devices/lab_pin.sym} 1150 50 0 1 {name=l24 lab=vss}
N 1420 0 1700 0 {lab=inj}
N 1700 0 1900 0 {lab=inj}
N 1700 60 1700 80 {lab=vss}
C {devices/lab_pin.sym} 1700 80 0 1 {name=l25 lab=vss}
N 100 430 920 430 {lab=ibn}
N 920 430 1280 430 {lab=ibn}
N 920 450 920 430 {lab=ibn}
N 1280 450 1280 430 {lab=ibn}
N 1280 430 1350 430 {lab=ibn}
N 1350 430 1350 480 {lab=ibn}
N 1320 480 1380 480 {lab=ibn}
N 1280 480 1280 510 {lab=vss}
N 1280 510 1280 530 {lab=vss}
C {devices/lab_pin.sym} 1280 530 0 1 {name=l26 lab=vss}
N 1420 480 1420 510 {lab=vss}
N 1420 510 1420 530 {lab=vss}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 880 480 0 0 {name=l28 lab=enb}
N 920 480 920 510 {lab=vss}
N 920 510 920 530 {lab=vss}
C {devices/lab_pin.sym} 920 530 0 0 {name=l29 lab=vss}
T {diode, 0.2 V overdrive} 1200 550 0 0 0.2 0.2 {}
T {1.5 mA tail, 60 diode fingers} 1440 520 0 0 0.2 0.2 {}
T {holds the mirror off when en is low} 820 560 0 0 0.2 0.2 {}
T {switches fully on the tank swing} 940 120 0 0 0.2 0.2 {}
T {940 ohm, 0.47 V into 45 fF at 4.8 GHz} 935 -70 0 0 0.2 0.2 {}
T {53 fF, 80 % of the tank swing reaches the gate} 320 100 0 0 0.2 0.2 {}
T {73 kOhm, corner far below 4.8 GHz} 620 100 0 0 0.2 0.2 {}
T {gate bias 1.3 V, 10 uA} 720 -450 0 0 0.2 0.2 {}
T {divider off with en low} 640 -200 0 0 0.2 0.2 {}
T {dummy equal to the 45 fF ilfd injection load} 1170 22 0 0 0.2 0.2 {}
T {wire load estimate} 1720 50 0 0 0.2 0.2 {}
