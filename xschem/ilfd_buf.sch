v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -220 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -200 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -180 0 0 {name=p3 lab=standby}
C {devices/ipin.sym} 0 -160 0 0 {name=p4 lab=in_p}
C {devices/ipin.sym} 0 -140 0 0 {name=p5 lab=in_n}
C {devices/opin.sym} 0 -120 0 0 {name=p6 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {72 fF coupling, 4x the inverter gate} 240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l1 lab=in_p}
C {devices/lab_pin.sym} 200 30 0 1 {name=l2 lab=xp}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 0 0 0 {name=R1
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1
}
T {18 kOhm feedback, self-bias near vdd/2} 500 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l3 lab=yp}
C {devices/lab_pin.sym} 460 30 0 1 {name=l4 lab=xp}
C {devices/lab_pin.sym} 440 0 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M1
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
T {self-biased inverter, about 0.1 mA} 760 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 30 0 1 {name=l6 lab=yp}
C {devices/lab_pin.sym} 700 0 0 0 {name=l7 lab=xp}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l8 lab=hp}
C {devices/lab_pin.sym} 740 0 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=M2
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
T {self-biased inverter, about 0.1 mA} 1020 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l10 lab=yp}
C {devices/lab_pin.sym} 960 0 0 0 {name=l11 lab=xp}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l12 lab=fp}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=M3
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
T {header, off in standby} 1280 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l14 lab=hp}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l15 lab=standby}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M4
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
T {footer, off in standby} 1540 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l18 lab=fp}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l19 lab=standby_b}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {72 fF coupling, 4x the inverter gate} 240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 170 0 1 {name=l22 lab=in_n}
C {devices/lab_pin.sym} 200 230 0 1 {name=l23 lab=xn}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 200 0 0 {name=R2
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1
}
T {18 kOhm feedback, self-bias near vdd/2} 500 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 170 0 1 {name=l24 lab=yn}
C {devices/lab_pin.sym} 460 230 0 1 {name=l25 lab=xn}
C {devices/lab_pin.sym} 440 200 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M5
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
T {self-biased inverter, about 0.1 mA} 760 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 230 0 1 {name=l27 lab=yn}
C {devices/lab_pin.sym} 700 200 0 0 {name=l28 lab=xn}
C {devices/lab_pin.sym} 740 170 0 1 {name=l29 lab=hn}
C {devices/lab_pin.sym} 740 200 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=M6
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
T {self-biased inverter, about 0.1 mA} 1020 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l31 lab=yn}
C {devices/lab_pin.sym} 960 200 0 0 {name=l32 lab=xn}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l33 lab=fn}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=M7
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
T {header, off in standby} 1280 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l35 lab=hn}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l36 lab=standby}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M8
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
T {footer, off in standby} 1540 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l39 lab=fn}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l40 lab=standby_b}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M9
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
T {nor to out, 5 fF load} 240 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 430 0 1 {name=l43 lab=h3}
C {devices/lab_pin.sym} 180 400 0 0 {name=l44 lab=standby}
C {devices/lab_pin.sym} 220 370 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 220 400 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 400 0 0 {name=M10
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
T {nor to out, 5 fF load} 500 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 430 0 1 {name=l47 lab=out}
C {devices/lab_pin.sym} 440 400 0 0 {name=l48 lab=yp}
C {devices/lab_pin.sym} 480 370 0 1 {name=l49 lab=h3}
C {devices/lab_pin.sym} 480 400 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M11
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
T {nor to out, 5 fF load} 760 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 370 0 1 {name=l51 lab=out}
C {devices/lab_pin.sym} 700 400 0 0 {name=l52 lab=yp}
C {devices/lab_pin.sym} 740 430 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 740 400 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=M12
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
T {parks out low in standby} 1020 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l55 lab=out}
C {devices/lab_pin.sym} 960 400 0 0 {name=l56 lab=standby}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1000 400 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 400 0 0 {name=M13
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
T {standby inverter} 1280 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l59 lab=standby_b}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l60 lab=standby}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M14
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
T {standby inverter} 1540 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l63 lab=standby_b}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l64 lab=standby}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M15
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
T {dummy nor, equal load on yn} 240 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 630 0 1 {name=l67 lab=h4}
C {devices/lab_pin.sym} 180 600 0 0 {name=l68 lab=standby}
C {devices/lab_pin.sym} 220 570 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 220 600 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 600 0 0 {name=M16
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
T {dummy nor, equal load on yn} 500 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 630 0 1 {name=l71 lab=dummy}
C {devices/lab_pin.sym} 440 600 0 0 {name=l72 lab=yn}
C {devices/lab_pin.sym} 480 570 0 1 {name=l73 lab=h4}
C {devices/lab_pin.sym} 480 600 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=M17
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
T {dummy nor, equal load on yn} 760 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 570 0 1 {name=l75 lab=dummy}
C {devices/lab_pin.sym} 700 600 0 0 {name=l76 lab=yn}
C {devices/lab_pin.sym} 740 630 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 740 600 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 600 0 0 {name=M18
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
T {dummy nor, equal load on yn} 1020 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l79 lab=dummy}
C {devices/lab_pin.sym} 960 600 0 0 {name=l80 lab=standby}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1000 600 0 1 {name=l82 lab=vss}
