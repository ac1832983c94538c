v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 100 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 100 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 100 -200 0 0 {name=p3 lab=standby}
C {devices/iopin.sym} 100 -60 0 1 {name=p4 lab=ibp}
C {devices/ipin.sym} 100 40 0 0 {name=p5 lab=vinj}
C {devices/ipin.sym} 300 -400 0 0 {name=p6 lab=c0}
C {devices/ipin.sym} 300 -370 0 0 {name=p7 lab=c1}
C {devices/ipin.sym} 300 -340 0 0 {name=p8 lab=c2}
C {devices/ipin.sym} 100 80 0 0 {name=p9 lab=inj}
C {devices/iopin.sym} 100 300 0 1 {name=p10 lab=tp}
C {devices/iopin.sym} 100 350 0 1 {name=p11 lab=tn}
C {devices/iopin.sym} 1000 -100 0 0 {name=p12 lab=ct}
C {devices/iopin.sym} 1900 620 0 0 {name=p13 lab=cs}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 1 {name=M5
L=0.5
W=2
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 880 -200 0 0 {name=M6
L=0.5
W=120
nf=60
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 440 -200 0 0 {name=M7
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
C {sky130_fd_pr/pfet_01v8.sym} 280 -250 0 0 {name=M8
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
C {sky130_fd_pr/nfet_01v8.sym} 280 -150 0 0 {name=M9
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
C {sky130_fd_pr/nfet_01v8.sym} 1240 560 0 1 {name=M1
L=0.15
W=40
nf=20
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 560 0 0 {name=M2
L=0.15
W=40
nf=20
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M3
L=0.15
W=16
nf=8
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M4
L=0.15
W=16
nf=8
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 420 0 0 {name=C2 model=cap_mim_m3_1 W=5.6 L=5.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 420 0 0 {name=C4 model=cap_mim_m3_1 W=5.6 L=5.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 420 0 0 {name=C6 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 420 0 0 {name=C7 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2230 540 0 0 {name=M10
L=0.15
W=14
nf=2
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2080 570 0 0 {name=M11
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
C {sky130_fd_pr/nfet_01v8.sym} 2580 670 0 0 {name=M12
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 420 0 0 {name=C8 model=cap_mim_m3_1 W=5.7 L=5.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 420 0 0 {name=C9 model=cap_mim_m3_1 W=5.7 L=5.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2930 540 0 0 {name=M13
L=0.15
W=28
nf=4
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2780 570 0 0 {name=M14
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
C {sky130_fd_pr/nfet_01v8.sym} 3280 670 0 0 {name=M15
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 420 0 0 {name=C10 model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 420 0 0 {name=C11 model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3630 540 0 0 {name=M16
L=0.15
W=56
nf=8
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3480 570 0 0 {name=M17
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
C {sky130_fd_pr/nfet_01v8.sym} 3980 670 0 0 {name=M18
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 110 0 0 {name=C12 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 110 0 0 {name=R1
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 450 0 0 {name=C1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 680 0 0 {name=C13 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2250 420 0 0 {name=R2
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 2480 540 0 0 {name=R3
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 2950 420 0 0 {name=R4
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 3180 540 0 0 {name=R5
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 3650 420 0 0 {name=R6
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 3880 540 0 0 {name=R7
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 100 -200 240 -200 {lab=standby}
N 260 -250 240 -250 {lab=standby}
N 240 -250 240 -200 {lab=standby}
N 240 -200 240 -150 {lab=standby}
N 240 -150 260 -150 {lab=standby}
N 300 -250 300 -280 {lab=vdd}
N 300 -280 300 -300 {lab=vdd}
C {devices/lab_pin.sym} 300 -300 0 1 {name=l1 lab=vdd}
N 300 -150 300 -120 {lab=vss}
N 300 -120 300 -100 {lab=vss}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l2 lab=vss}
N 300 -220 300 -200 {lab=standby_b}
N 300 -200 300 -180 {lab=standby_b}
N 300 -200 420 -200 {lab=standby_b}
C {devices/lab_wire.sym} 380 -200 0 0 {name=l3 lab=standby_b}
N 460 -200 460 -230 {lab=vdd}
N 460 -230 460 -250 {lab=vdd}
C {devices/lab_pin.sym} 460 -250 0 1 {name=l4 lab=vdd}
N 680 -200 680 -230 {lab=vdd}
N 680 -230 680 -250 {lab=vdd}
C {devices/lab_pin.sym} 680 -250 0 1 {name=l5 lab=vdd}
N 900 -200 900 -230 {lab=vdd}
N 900 -230 900 -250 {lab=vdd}
C {devices/lab_pin.sym} 900 -250 0 1 {name=l6 lab=vdd}
N 720 -200 790 -200 {lab=ibp}
N 790 -200 860 -200 {lab=ibp}
N 680 -170 680 -140 {lab=ibp}
N 680 -140 790 -140 {lab=ibp}
N 790 -140 790 -200 {lab=ibp}
N 460 -170 460 -140 {lab=ibp}
N 460 -140 680 -140 {lab=ibp}
N 460 -140 460 -60 {lab=ibp}
N 100 -60 460 -60 {lab=ibp}
N 900 -170 900 -100 {lab=ct}
N 900 -100 1000 -100 {lab=ct}
N 100 80 700 80 {lab=inj}
N 100 40 900 40 {lab=vinj}
N 900 40 900 80 {lab=vinj}
C {devices/lab_pin.sym} 880 110 0 0 {name=l7 lab=vss}
N 700 140 700 200 {lab=g}
N 700 200 900 200 {lab=g}
N 900 140 900 200 {lab=g}
N 900 200 1160 200 {lab=g}
N 1160 200 1180 200 {lab=g}
N 1160 200 1160 100 {lab=g}
N 1160 100 1540 100 {lab=g}
N 1540 100 1540 200 {lab=g}
N 1540 200 1580 200 {lab=g}
C {devices/lab_wire.sym} 1060 200 0 0 {name=l8 lab=g}
N 1220 170 1220 140 {lab=a}
N 1220 140 1620 140 {lab=a}
N 1620 140 1620 170 {lab=a}
N 1620 140 1800 140 {lab=a}
N 1800 140 1800 420 {lab=a}
C {devices/lab_wire.sym} 1720 140 0 0 {name=l9 lab=a}
N 1220 200 1330 200 {lab=vss}
C {devices/lab_pin.sym} 1330 200 0 1 {name=l10 lab=vss}
N 1620 200 1730 200 {lab=vss}
C {devices/lab_pin.sym} 1730 200 0 1 {name=l11 lab=vss}
N 1220 230 1220 300 {lab=tp}
N 1620 230 1620 350 {lab=tn}
N 100 300 500 300 {lab=tp}
N 500 300 1220 300 {lab=tp}
N 1220 300 2100 300 {lab=tp}
N 2100 300 2800 300 {lab=tp}
N 2800 300 3500 300 {lab=tp}
N 100 350 800 350 {lab=tn}
N 800 350 1620 350 {lab=tn}
N 1620 350 2600 350 {lab=tn}
N 2600 350 3300 350 {lab=tn}
N 3300 350 4000 350 {lab=tn}
N 500 390 500 300 {lab=tp}
N 500 450 500 470 {lab=vss}
C {devices/lab_pin.sym} 500 470 0 1 {name=l12 lab=vss}
N 800 390 800 350 {lab=tn}
N 800 450 800 470 {lab=vss}
C {devices/lab_pin.sym} 800 470 0 1 {name=l13 lab=vss}
N 1220 300 1220 500 {lab=tp}
N 1220 500 1220 530 {lab=tp}
N 1620 350 1620 480 {lab=tn}
N 1620 480 1620 530 {lab=tn}
N 1580 560 1540 560 {lab=tp}
N 1540 560 1540 500 {lab=tp}
N 1540 500 1220 500 {lab=tp}
N 1260 560 1300 560 {lab=tn}
N 1300 560 1300 480 {lab=tn}
N 1300 480 1620 480 {lab=tn}
N 1220 560 1110 560 {lab=vss}
C {devices/lab_pin.sym} 1110 560 0 0 {name=l14 lab=vss}
N 1620 560 1730 560 {lab=vss}
C {devices/lab_pin.sym} 1730 560 0 1 {name=l15 lab=vss}
N 1220 590 1220 620 {lab=cs}
N 1220 620 1420 620 {lab=cs}
N 1420 620 1620 620 {lab=cs}
N 1620 590 1620 620 {lab=cs}
N 1620 620 1800 620 {lab=cs}
N 1800 620 1900 620 {lab=cs}
N 1800 480 1800 620 {lab=cs}
N 1420 650 1420 620 {lab=cs}
N 1420 710 1420 730 {lab=vss}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l16 lab=vss}
N 2100 300 2100 390 {lab=tp}
N 2600 350 2600 390 {lab=tn}
N 2100 450 2100 480 {lab=x0}
N 2100 480 2250 480 {lab=x0}
N 2250 480 2250 510 {lab=x0}
N 2100 480 2100 540 {lab=x0}
N 2250 450 2250 480 {lab=x0}
C {devices/lab_wire.sym} 2180 480 0 0 {name=l17 lab=x0}
N 2250 390 2250 370 {lab=ct}
C {devices/lab_pin.sym} 2250 370 0 1 {name=l18 lab=ct}
C {devices/lab_pin.sym} 2230 420 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2210 540 0 0 {name=l20 lab=c0}
N 2250 540 2360 540 {lab=vss}
C {devices/lab_pin.sym} 2360 540 0 1 {name=l21 lab=vss}
N 2250 570 2250 600 {lab=y0}
N 2250 600 2480 600 {lab=y0}
N 2480 600 2600 600 {lab=y0}
N 2480 570 2480 600 {lab=y0}
N 2600 450 2600 600 {lab=y0}
N 2600 600 2600 640 {lab=y0}
C {devices/lab_wire.sym} 2380 600 0 0 {name=l22 lab=y0}
N 2480 510 2480 490 {lab=ct}
C {devices/lab_pin.sym} 2480 490 0 1 {name=l23 lab=ct}
C {devices/lab_pin.sym} 2460 540 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 2060 570 0 0 {name=l25 lab=c0}
N 2100 570 2100 600 {lab=vss}
N 2100 600 2100 620 {lab=vss}
C {devices/lab_pin.sym} 2100 620 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 2560 670 0 0 {name=l27 lab=c0}
N 2600 670 2600 700 {lab=vss}
N 2600 700 2600 720 {lab=vss}
C {devices/lab_pin.sym} 2600 720 0 0 {name=l28 lab=vss}
N 2800 300 2800 390 {lab=tp}
N 3300 350 3300 390 {lab=tn}
N 2800 450 2800 480 {lab=x1}
N 2800 480 2950 480 {lab=x1}
N 2950 480 2950 510 {lab=x1}
N 2800 480 2800 540 {lab=x1}
N 2950 450 2950 480 {lab=x1}
C {devices/lab_wire.sym} 2880 480 0 0 {name=l29 lab=x1}
N 2950 390 2950 370 {lab=ct}
C {devices/lab_pin.sym} 2950 370 0 1 {name=l30 lab=ct}
C {devices/lab_pin.sym} 2930 420 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2910 540 0 0 {name=l32 lab=c1}
N 2950 540 3060 540 {lab=vss}
C {devices/lab_pin.sym} 3060 540 0 1 {name=l33 lab=vss}
N 2950 570 2950 600 {lab=y1}
N 2950 600 3180 600 {lab=y1}
N 3180 600 3300 600 {lab=y1}
N 3180 570 3180 600 {lab=y1}
N 3300 450 3300 600 {lab=y1}
N 3300 600 3300 640 {lab=y1}
C {devices/lab_wire.sym} 3080 600 0 0 {name=l34 lab=y1}
N 3180 510 3180 490 {lab=ct}
C {devices/lab_pin.sym} 3180 490 0 1 {name=l35 lab=ct}
C {devices/lab_pin.sym} 3160 540 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 2760 570 0 0 {name=l37 lab=c1}
N 2800 570 2800 600 {lab=vss}
N 2800 600 2800 620 {lab=vss}
C {devices/lab_pin.sym} 2800 620 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 3260 670 0 0 {name=l39 lab=c1}
N 3300 670 3300 700 {lab=vss}
N 3300 700 3300 720 {lab=vss}
C {devices/lab_pin.sym} 3300 720 0 0 {name=l40 lab=vss}
N 3500 300 3500 390 {lab=tp}
N 4000 350 4000 390 {lab=tn}
N 3500 450 3500 480 {lab=x2}
N 3500 480 3650 480 {lab=x2}
N 3650 480 3650 510 {lab=x2}
N 3500 480 3500 540 {lab=x2}
N 3650 450 3650 480 {lab=x2}
C {devices/lab_wire.sym} 3580 480 0 0 {name=l41 lab=x2}
N 3650 390 3650 370 {lab=ct}
C {devices/lab_pin.sym} 3650 370 0 1 {name=l42 lab=ct}
C {devices/lab_pin.sym} 3630 420 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 3610 540 0 0 {name=l44 lab=c2}
N 3650 540 3760 540 {lab=vss}
C {devices/lab_pin.sym} 3760 540 0 1 {name=l45 lab=vss}
N 3650 570 3650 600 {lab=y2}
N 3650 600 3880 600 {lab=y2}
N 3880 600 4000 600 {lab=y2}
N 3880 570 3880 600 {lab=y2}
N 4000 450 4000 600 {lab=y2}
N 4000 600 4000 640 {lab=y2}
C {devices/lab_wire.sym} 3780 600 0 0 {name=l46 lab=y2}
N 3880 510 3880 490 {lab=ct}
C {devices/lab_pin.sym} 3880 490 0 1 {name=l47 lab=ct}
C {devices/lab_pin.sym} 3860 540 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 3460 570 0 0 {name=l49 lab=c2}
N 3500 570 3500 600 {lab=vss}
N 3500 600 3500 620 {lab=vss}
C {devices/lab_pin.sym} 3500 620 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 3960 670 0 0 {name=l51 lab=c2}
N 4000 670 4000 700 {lab=vss}
N 4000 700 4000 720 {lab=vss}
C {devices/lab_pin.sym} 4000 720 0 0 {name=l52 lab=vss}
T {mirror diode for the 20 uA of ibp} 560 -110 0 0 0.2 0.2 {}
T {60 fingers of M5, 1.2 mA into ct} 930 -150 0 0 0.2 0.2 {}
T {parks the mirror at vdd in standby} 480 -290 0 0 0.2 0.2 {}
T {standby inverter} 330 -110 0 0 0.2 0.2 {}
T {0.6 mA each, tank near one vgs} 1640 640 0 0 0.2 0.2 {}
T {injection, 16 um for range at 125 C, about 60 fF on g} 1240 255 0 0 0.2 0.2 {}
T {fixed tank C, 67 fF, code 3.5 at the calibration target at tt with the extracted wiring} 420 500 0 0 0.2 0.2 {}
T {128 fF, 90 % of inj reaches g} 715 160 0 0 0.2 0.2 {}
T {18 kOhm, corner 70 MHz with C12} 920 150 0 0 0.2 0.2 {}
T {1.5 pF, 2f feedback from cs to a, widens the range at ss} 1820 490 0 0 0.2 0.2 {}
T {450 fF, tunes lb near 2.4 GHz} 1440 740 0 0 0.2 0.2 {}
T {bank lsb 35 fF, about 1.9 % step beside the coil capacitance} 2120 760 0 0 0.2 0.2 {}
T {lsb switch, 32 Ohm, branch q over 40} 2270 610 0 0 0.2 0.2 {}
T {holds x0 at vss when on} 2110 630 0 0 0.2 0.2 {}
T {holds y0 at vss when on} 2630 705 0 0 0.2 0.2 {}
T {91 kOhm, holds the off node at the tank common mode} 2270 455 0 0 0.2 0.2 {}
T {as R2} 2500 570 0 0 0.2 0.2 {}
T {bank bit 1, 2 lsb} 2820 760 0 0 0.2 0.2 {}
T {twice the lsb switch} 2970 610 0 0 0.2 0.2 {}
T {holds x1 at vss when on} 2810 630 0 0 0.2 0.2 {}
T {holds y1 at vss when on} 3330 705 0 0 0.2 0.2 {}
T {as R2} 2970 455 0 0 0.2 0.2 {}
T {as R2} 3200 570 0 0 0.2 0.2 {}
T {bank bit 2, 4 lsb} 3520 760 0 0 0.2 0.2 {}
T {four times the lsb switch} 3670 610 0 0 0.2 0.2 {}
T {holds x2 at vss when on} 3510 630 0 0 0.2 0.2 {}
T {holds y2 at vss when on} 4030 705 0 0 0.2 0.2 {}
T {as R2} 3670 455 0 0 0.2 0.2 {}
T {as R2} 3900 570 0 0 0.2 0.2 {}
