v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 100 -480 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 100 -450 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 100 650 0 0 {name=p3 lab=standby}
C {devices/ipin.sym} 100 -210 0 0 {name=p4 lab=in_p}
C {devices/ipin.sym} 100 290 0 0 {name=p5 lab=in_n}
C {devices/opin.sym} 1600 -150 0 0 {name=p6 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -180 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 -180 0 0 {name=R1
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/pfet_01v8.sym} 680 -200 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} 680 -90 0 0 {name=M2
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
C {sky130_fd_pr/pfet_01v8.sym} 680 -290 0 0 {name=M3
L=0.15
W=4
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=M4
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 320 0 0 {name=C2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 320 0 0 {name=R2
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/pfet_01v8.sym} 680 300 0 0 {name=M5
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
C {sky130_fd_pr/nfet_01v8.sym} 680 410 0 0 {name=M6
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
C {sky130_fd_pr/pfet_01v8.sym} 680 210 0 0 {name=M7
L=0.15
W=4
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 500 0 0 {name=M8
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
C {sky130_fd_pr/pfet_01v8.sym} 1180 -290 0 0 {name=M9
L=0.15
W=4
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -200 0 0 {name=M10
L=0.15
W=4
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -90 0 0 {name=M11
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
C {sky130_fd_pr/nfet_01v8.sym} 1380 -90 0 0 {name=M12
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
C {sky130_fd_pr/pfet_01v8.sym} 280 610 0 0 {name=M13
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
C {sky130_fd_pr/nfet_01v8.sym} 280 700 0 0 {name=M14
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
C {sky130_fd_pr/pfet_01v8.sym} 1180 210 0 0 {name=M15
L=0.15
W=4
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1180 300 0 0 {name=M16
L=0.15
W=4
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1180 410 0 0 {name=M17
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
C {sky130_fd_pr/nfet_01v8.sym} 1380 410 0 0 {name=M18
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
N 100 -210 300 -210 {lab=in_p}
N 300 -150 460 -150 {lab=xp}
N 460 -150 640 -150 {lab=xp}
C {devices/lab_wire.sym} 380 -150 0 0 {name=l1 lab=xp}
C {devices/lab_pin.sym} 440 -180 0 0 {name=l2 lab=vss}
N 460 -210 460 -380 {lab=yp}
N 460 -380 920 -380 {lab=yp}
N 920 -380 920 -150 {lab=yp}
N 700 -150 920 -150 {lab=yp}
N 920 -150 1140 -150 {lab=yp}
C {devices/lab_wire.sym} 1060 -150 0 0 {name=l3 lab=yp}
N 700 -290 700 -320 {lab=vdd}
N 700 -320 700 -340 {lab=vdd}
C {devices/lab_pin.sym} 700 -340 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 660 -290 0 0 {name=l5 lab=standby}
N 700 -260 700 -230 {lab=hp}
C {devices/lab_wire.sym} 700 -240 0 0 {name=l6 lab=hp}
N 700 -200 810 -200 {lab=vdd}
C {devices/lab_pin.sym} 810 -200 0 1 {name=l7 lab=vdd}
N 700 -90 810 -90 {lab=vss}
C {devices/lab_pin.sym} 810 -90 0 1 {name=l8 lab=vss}
N 700 -170 700 -150 {lab=yp}
N 700 -150 700 -120 {lab=yp}
N 660 -200 640 -200 {lab=xp}
N 640 -200 640 -150 {lab=xp}
N 640 -150 640 -90 {lab=xp}
N 640 -90 660 -90 {lab=xp}
N 700 -60 700 -30 {lab=fp}
C {devices/lab_wire.sym} 700 -40 0 0 {name=l9 lab=fp}
C {devices/lab_pin.sym} 660 0 0 0 {name=l10 lab=standby_b}
N 700 0 700 30 {lab=vss}
N 700 30 700 50 {lab=vss}
C {devices/lab_pin.sym} 700 50 0 0 {name=l11 lab=vss}
N 1200 -290 1200 -320 {lab=vdd}
N 1200 -320 1200 -340 {lab=vdd}
C {devices/lab_pin.sym} 1200 -340 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 1160 -290 0 0 {name=l13 lab=standby}
N 1200 -260 1200 -230 {lab=h3}
C {devices/lab_wire.sym} 1200 -240 0 0 {name=l14 lab=h3}
N 1200 -200 1310 -200 {lab=vdd}
C {devices/lab_pin.sym} 1310 -200 0 1 {name=l15 lab=vdd}
N 1200 -90 1200 -60 {lab=vss}
N 1200 -60 1200 -40 {lab=vss}
C {devices/lab_pin.sym} 1200 -40 0 0 {name=l16 lab=vss}
N 1160 -200 1140 -200 {lab=yp}
N 1140 -200 1140 -150 {lab=yp}
N 1140 -150 1140 -90 {lab=yp}
N 1140 -90 1160 -90 {lab=yp}
N 1200 -170 1200 -150 {lab=out}
N 1200 -150 1200 -120 {lab=out}
N 1200 -150 1400 -150 {lab=out}
N 1400 -150 1600 -150 {lab=out}
N 1400 -120 1400 -150 {lab=out}
C {devices/lab_pin.sym} 1360 -90 0 0 {name=l17 lab=standby}
N 1400 -90 1400 -60 {lab=vss}
N 1400 -60 1400 -40 {lab=vss}
C {devices/lab_pin.sym} 1400 -40 0 0 {name=l18 lab=vss}
N 100 290 300 290 {lab=in_n}
N 300 350 460 350 {lab=xn}
N 460 350 640 350 {lab=xn}
C {devices/lab_wire.sym} 380 350 0 0 {name=l19 lab=xn}
C {devices/lab_pin.sym} 440 320 0 0 {name=l20 lab=vss}
N 460 290 460 120 {lab=yn}
N 460 120 920 120 {lab=yn}
N 920 120 920 350 {lab=yn}
N 700 350 920 350 {lab=yn}
N 920 350 1140 350 {lab=yn}
C {devices/lab_wire.sym} 1060 350 0 0 {name=l21 lab=yn}
N 700 210 700 180 {lab=vdd}
N 700 180 700 160 {lab=vdd}
C {devices/lab_pin.sym} 700 160 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 660 210 0 0 {name=l23 lab=standby}
N 700 240 700 270 {lab=hn}
C {devices/lab_wire.sym} 700 260 0 0 {name=l24 lab=hn}
N 700 300 810 300 {lab=vdd}
C {devices/lab_pin.sym} 810 300 0 1 {name=l25 lab=vdd}
N 700 410 810 410 {lab=vss}
C {devices/lab_pin.sym} 810 410 0 1 {name=l26 lab=vss}
N 700 330 700 350 {lab=yn}
N 700 350 700 380 {lab=yn}
N 660 300 640 300 {lab=xn}
N 640 300 640 350 {lab=xn}
N 640 350 640 410 {lab=xn}
N 640 410 660 410 {lab=xn}
N 700 440 700 470 {lab=fn}
C {devices/lab_wire.sym} 700 460 0 0 {name=l27 lab=fn}
C {devices/lab_pin.sym} 660 500 0 0 {name=l28 lab=standby_b}
N 700 500 700 530 {lab=vss}
N 700 530 700 550 {lab=vss}
C {devices/lab_pin.sym} 700 550 0 0 {name=l29 lab=vss}
N 1200 210 1200 180 {lab=vdd}
N 1200 180 1200 160 {lab=vdd}
C {devices/lab_pin.sym} 1200 160 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1160 210 0 0 {name=l31 lab=standby}
N 1200 240 1200 270 {lab=h4}
C {devices/lab_wire.sym} 1200 260 0 0 {name=l32 lab=h4}
N 1200 300 1310 300 {lab=vdd}
C {devices/lab_pin.sym} 1310 300 0 1 {name=l33 lab=vdd}
N 1200 410 1200 440 {lab=vss}
N 1200 440 1200 460 {lab=vss}
C {devices/lab_pin.sym} 1200 460 0 0 {name=l34 lab=vss}
N 1160 300 1140 300 {lab=yn}
N 1140 300 1140 350 {lab=yn}
N 1140 350 1140 410 {lab=yn}
N 1140 410 1160 410 {lab=yn}
N 1200 330 1200 350 {lab=dummy}
N 1200 350 1200 380 {lab=dummy}
N 1200 350 1400 350 {lab=dummy}
N 1400 380 1400 350 {lab=dummy}
C {devices/lab_wire.sym} 1320 350 0 0 {name=l35 lab=dummy}
C {devices/lab_pin.sym} 1360 410 0 0 {name=l36 lab=standby}
N 1400 410 1400 440 {lab=vss}
N 1400 440 1400 460 {lab=vss}
C {devices/lab_pin.sym} 1400 460 0 0 {name=l37 lab=vss}
N 300 610 300 580 {lab=vdd}
N 300 580 300 560 {lab=vdd}
C {devices/lab_pin.sym} 300 560 0 1 {name=l38 lab=vdd}
N 260 610 240 610 {lab=standby}
N 240 610 240 650 {lab=standby}
N 240 650 240 700 {lab=standby}
N 240 700 260 700 {lab=standby}
N 100 650 240 650 {lab=standby}
N 300 640 300 650 {lab=standby_b}
N 300 650 300 670 {lab=standby_b}
N 300 650 420 650 {lab=standby_b}
C {devices/lab_pin.sym} 420 650 0 1 {name=l39 lab=standby_b}
N 300 700 300 730 {lab=vss}
N 300 730 300 750 {lab=vss}
C {devices/lab_pin.sym} 300 750 0 0 {name=l40 lab=vss}
T {72 fF coupling, 4x the inverter gate} 320 -130 0 0 0.2 0.2 {}
T {18 kOhm feedback, self-bias near vdd/2} 475 -240 0 0 0.2 0.2 {}
T {self-biased inverter, about 0.1 mA} 720 -50 0 0 0.2 0.2 {}
T {header, off in standby} 790 -300 0 0 0.2 0.2 {}
T {footer, off in standby} 790 10 0 0 0.2 0.2 {}
T {nor to out, 5 fF load} 1290 -300 0 0 0.2 0.2 {}
T {parks out low in standby} 1420 -50 0 0 0.2 0.2 {}
T {72 fF coupling, 4x the inverter gate} 320 370 0 0 0.2 0.2 {}
T {18 kOhm feedback, self-bias near vdd/2} 475 260 0 0 0.2 0.2 {}
T {self-biased inverter, about 0.1 mA} 720 450 0 0 0.2 0.2 {}
T {header, off in standby} 790 200 0 0 0.2 0.2 {}
T {footer, off in standby} 790 510 0 0 0.2 0.2 {}
T {dummy nor, equal load on yn} 1290 200 0 0 0.2 0.2 {}
T {standby inverter} 330 740 0 0 0.2 0.2 {}
