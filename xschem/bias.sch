v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -340 0 0 {name=p3 lab=standby}
C {devices/ipin.sym} 0 -320 0 0 {name=p4 lab=vco_en}
C {devices/ipin.sym} 0 -300 0 0 {name=p5 lab=inj_bias_en}
C {devices/ipin.sym} 0 -280 0 0 {name=p6 lab=cp_en}
C {devices/opin.sym} 0 -260 0 0 {name=p7 lab=ibp_vco}
C {devices/opin.sym} 0 -240 0 0 {name=p8 lab=ibp_ilfd}
C {devices/opin.sym} 0 -220 0 0 {name=p9 lab=ibn_bufd}
C {devices/opin.sym} 0 -200 0 0 {name=p10 lab=ibn_bufi}
C {devices/opin.sym} 0 -180 0 0 {name=p11 lab=ibn_cml}
C {devices/opin.sym} 0 -160 0 0 {name=p12 lab=ibn_cp}
C {devices/opin.sym} 0 -140 0 0 {name=p13 lab=vpreset}
C {devices/opin.sym} 0 -120 0 0 {name=p14 lab=vinj}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1
L=2
W=8
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {10 uA core branch, long for output resistance} 240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 lab=vnb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=vpb}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2
L=2
W=8
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {core pmos diode, 10 uA} 640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l6 lab=vpb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l7 lab=vpb}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN1
L=4
W=4
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {unit nmos, 10 uA} 1040 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=vnb}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l11 lab=vnb}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN2
L=4
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {k = 4 against MN1} 1440 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l13 lab=vpb}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l14 lab=vrs}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l15 lab=vnb}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 0 0 0 {name=RS
L=24.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {12 kOhm sets the 10 uA unit} 1840 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l17 lab=vrs}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l19 lab=vss}
C {devices/capa.sym} 2200 0 0 0 {name=Cw1 value=5f}
T {wire load estimate} 2220 0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 -30 0 1 {name=l20 lab=vnb}
C {devices/lab_pin.sym} 2200 30 0 1 {name=l21 lab=vss}
C {devices/capa.sym} 2600 0 0 0 {name=Cw2 value=5f}
T {wire load estimate} 2620 0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 -30 0 1 {name=l22 lab=vpb}
C {devices/lab_pin.sym} 2600 30 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MSU1
L=20
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {weak pull-up, under 1 uA} 3040 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l25 lab=su}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MSU2
L=1
W=1
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {holds su low once the core runs} 240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 170 0 1 {name=l28 lab=su}
C {devices/lab_pin.sym} 220 230 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 180 200 0 0 {name=l30 lab=vnb}
C {devices/lab_pin.sym} 220 200 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MSU3
L=1
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {kicks vpb low from zero current} 640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 170 0 1 {name=l32 lab=vpb}
C {devices/lab_pin.sym} 620 230 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 580 200 0 0 {name=l34 lab=su}
C {devices/lab_pin.sym} 620 200 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPIACT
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
T {logic inverter} 1040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l37 lab=act}
C {devices/lab_pin.sym} 980 200 0 0 {name=l38 lab=standby}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l39 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MNIACT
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
C {devices/lab_pin.sym} 1420 170 0 1 {name=l40 lab=act}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l42 lab=standby}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MPIVCOENB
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
T {logic inverter} 1840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l45 lab=vco_en_b}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l46 lab=vco_en}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MNIVCOENB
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
C {devices/lab_pin.sym} 2220 170 0 1 {name=l48 lab=vco_en_b}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l50 lab=vco_en}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=MPIINJENB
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
T {logic inverter} 2640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l53 lab=inj_en_b}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l54 lab=inj_bias_en}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l55 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MNIINJENB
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
C {devices/lab_pin.sym} 3020 170 0 1 {name=l56 lab=inj_en_b}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l58 lab=inj_bias_en}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPICPENB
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
T {logic inverter} 240 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 370 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 220 430 0 1 {name=l61 lab=cp_en_b}
C {devices/lab_pin.sym} 180 400 0 0 {name=l62 lab=cp_en}
C {devices/lab_pin.sym} 220 400 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNICPENB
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
C {devices/lab_pin.sym} 620 370 0 1 {name=l64 lab=cp_en_b}
C {devices/lab_pin.sym} 620 430 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 580 400 0 0 {name=l66 lab=cp_en}
C {devices/lab_pin.sym} 620 400 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MNTVCO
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
T {gate pass} 1040 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l68 lab=vnb}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l69 lab=gn_vco}
C {devices/lab_pin.sym} 980 400 0 0 {name=l70 lab=vco_en}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MPTVCO
L=0.15
W=0.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l72 lab=gn_vco}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l73 lab=vnb}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l74 lab=vco_en_b}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l75 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MNCVCO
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
T {clamps the gate off} 1840 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l76 lab=gn_vco}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l78 lab=vco_en_b}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MNOVCO
L=4
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {40 uA, 4 units} 2240 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l80 lab=ibp_vco}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l82 lab=gn_vco}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=MNTILFD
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
T {gate pass} 2640 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 370 0 1 {name=l84 lab=vnb}
C {devices/lab_pin.sym} 2620 430 0 1 {name=l85 lab=gn_ilfd}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l86 lab=act}
C {devices/lab_pin.sym} 2620 400 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=MPTILFD
L=0.15
W=0.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l88 lab=gn_ilfd}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l89 lab=vnb}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l90 lab=standby}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNCILFD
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
T {clamps the gate off} 240 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 570 0 1 {name=l92 lab=gn_ilfd}
C {devices/lab_pin.sym} 220 630 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 180 600 0 0 {name=l94 lab=standby}
C {devices/lab_pin.sym} 220 600 0 1 {name=l95 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNOILFD
L=4
W=8
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {20 uA, 2 units} 640 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 570 0 1 {name=l96 lab=ibp_ilfd}
C {devices/lab_pin.sym} 620 630 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 580 600 0 0 {name=l98 lab=gn_ilfd}
C {devices/lab_pin.sym} 620 600 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MNTCP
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
T {gate pass} 1040 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l100 lab=vnb}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l101 lab=gn_cp}
C {devices/lab_pin.sym} 980 600 0 0 {name=l102 lab=cp_en}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l103 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MPTCP
L=0.15
W=0.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l104 lab=gn_cp}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l105 lab=vnb}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l106 lab=cp_en_b}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l107 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MNCCP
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
T {clamps the gate off} 1840 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l108 lab=gn_cp}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l110 lab=cp_en_b}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=MNTBUFD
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
T {gate pass} 2240 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l112 lab=vpb}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l113 lab=gp_bufd}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l114 lab=vco_en}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l115 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 600 0 0 {name=MPTBUFD
L=0.15
W=0.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 570 0 1 {name=l116 lab=gp_bufd}
C {devices/lab_pin.sym} 2620 630 0 1 {name=l117 lab=vpb}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l118 lab=vco_en_b}
C {devices/lab_pin.sym} 2620 600 0 1 {name=l119 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 600 0 0 {name=MPCBUFD
L=0.15
W=0.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {clamps the gate off} 3040 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 570 0 1 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 3020 630 0 1 {name=l121 lab=gp_bufd}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l122 lab=vco_en}
C {devices/lab_pin.sym} 3020 600 0 1 {name=l123 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MPOBUFD
L=2
W=16
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {20 uA, 2 units} 240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 770 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 220 830 0 1 {name=l125 lab=ibn_bufd}
C {devices/lab_pin.sym} 180 800 0 0 {name=l126 lab=gp_bufd}
C {devices/lab_pin.sym} 220 800 0 1 {name=l127 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MNTBUFI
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
T {gate pass} 640 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 770 0 1 {name=l128 lab=vpb}
C {devices/lab_pin.sym} 620 830 0 1 {name=l129 lab=gp_bufi}
C {devices/lab_pin.sym} 580 800 0 0 {name=l130 lab=inj_bias_en}
C {devices/lab_pin.sym} 620 800 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MPTBUFI
L=0.15
W=0.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l132 lab=gp_bufi}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l133 lab=vpb}
C {devices/lab_pin.sym} 980 800 0 0 {name=l134 lab=inj_en_b}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l135 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MPCBUFI
L=0.15
W=0.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {clamps the gate off} 1440 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l137 lab=gp_bufi}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l138 lab=inj_bias_en}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l139 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MPOBUFI
L=2
W=20
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {25 uA, 2.5 units} 1840 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l141 lab=ibn_bufi}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l142 lab=gp_bufi}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l143 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=MNTCML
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
T {gate pass} 2240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 770 0 1 {name=l144 lab=vpb}
C {devices/lab_pin.sym} 2220 830 0 1 {name=l145 lab=gp_cml}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l146 lab=act}
C {devices/lab_pin.sym} 2220 800 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 800 0 0 {name=MPTCML
L=0.15
W=0.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 770 0 1 {name=l148 lab=gp_cml}
C {devices/lab_pin.sym} 2620 830 0 1 {name=l149 lab=vpb}
C {devices/lab_pin.sym} 2580 800 0 0 {name=l150 lab=standby}
C {devices/lab_pin.sym} 2620 800 0 1 {name=l151 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 800 0 0 {name=MPCCML
L=0.15
W=0.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {clamps the gate off} 3040 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 770 0 1 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 3020 830 0 1 {name=l153 lab=gp_cml}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l154 lab=act}
C {devices/lab_pin.sym} 3020 800 0 1 {name=l155 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MPOCML
L=2
W=16
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {20 uA, 2 units} 240 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 970 0 1 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l157 lab=ibn_cml}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l158 lab=gp_cml}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l159 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MPSPRE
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
T {off in standby} 640 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 970 0 1 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l161 lab=pre_top}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l162 lab=standby}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l163 lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 1000 0 0 {name=RPRE1
L=33.05
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
T {0.85 V at 1.8 V, 5 uA} 1040 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 970 0 1 {name=l164 lab=pre_top}
C {devices/lab_pin.sym} 1000 1030 0 1 {name=l165 lab=vpreset}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 1000 0 0 {name=RPRE2
L=29.95
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 970 0 1 {name=l167 lab=vpreset}
C {devices/lab_pin.sym} 1400 1030 0 1 {name=l168 lab=vss}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MPSINJ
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
T {off in standby} 1840 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l171 lab=inj_top}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l172 lab=standby}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l173 lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2200 1000 0 0 {name=RINJ1
L=10.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
T {1.5 V at 1.8 V, 5 uA} 2240 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 970 0 1 {name=l174 lab=inj_top}
C {devices/lab_pin.sym} 2200 1030 0 1 {name=l175 lab=vinj}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2600 1000 0 0 {name=RINJ2
L=52.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 970 0 1 {name=l177 lab=vinj}
C {devices/lab_pin.sym} 2600 1030 0 1 {name=l178 lab=vss}
C {devices/lab_pin.sym} 2580 1000 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1000 0 0 {name=CINJ model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {holds vinj against injection kick-back} 3040 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 970 0 1 {name=l180 lab=vinj}
C {devices/lab_pin.sym} 3000 1030 0 1 {name=l181 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MPSREF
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
T {off with cp_en} 240 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l183 lab=ref_top}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l184 lab=cp_en_b}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l185 lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1200 0 0 {name=RREF1
L=31.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
T {vref = 0.491 vdd, 5 uA} 640 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1170 0 1 {name=l186 lab=ref_top}
C {devices/lab_pin.sym} 600 1230 0 1 {name=l187 lab=vref}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 1200 0 0 {name=RREF2
L=31.25
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 1170 0 1 {name=l189 lab=vref}
C {devices/lab_pin.sym} 1000 1230 0 1 {name=l190 lab=vss}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l191 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1200 0 0 {name=MA1
L=1
W=4
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
T {lvt pair keeps the tail out of triode} 1440 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l192 lab=oa_d}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l193 lab=oa_tail}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l194 lab=vfb}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l195 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1200 0 0 {name=MA2
L=1
W=4
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l196 lab=oa_out}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l197 lab=oa_tail}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l198 lab=vref}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l199 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1200 0 0 {name=MA3
L=1
W=2
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {ota load} 2240 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 1170 0 1 {name=l200 lab=vdd}
C {devices/lab_pin.sym} 2220 1230 0 1 {name=l201 lab=oa_d}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l202 lab=oa_d}
C {devices/lab_pin.sym} 2220 1200 0 1 {name=l203 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1200 0 0 {name=MA4
L=1
W=2
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 1170 0 1 {name=l204 lab=vdd}
C {devices/lab_pin.sym} 2620 1230 0 1 {name=l205 lab=oa_out}
C {devices/lab_pin.sym} 2580 1200 0 0 {name=l206 lab=oa_d}
C {devices/lab_pin.sym} 2620 1200 0 1 {name=l207 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=MA5
L=4
W=2
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
T {5 uA tail, half unit} 3040 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 1170 0 1 {name=l208 lab=oa_tail}
C {devices/lab_pin.sym} 3020 1230 0 1 {name=l209 lab=vss}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l210 lab=gn_cp}
C {devices/lab_pin.sym} 3020 1200 0 1 {name=l211 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1400 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {dominant pole, about 1 pF} 240 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 1370 0 1 {name=l212 lab=oa_out}
C {devices/lab_pin.sym} 200 1430 0 1 {name=l213 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MPC_OA
L=0.15
W=0.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {clamps the gate off} 640 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l215 lab=oa_out}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l216 lab=cp_en}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l217 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1400 0 0 {name=MVI
L=2
W=16
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {26 uA into rcp} 1040 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1370 0 1 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 1020 1430 0 1 {name=l219 lab=vfb}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l220 lab=oa_out}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l221 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1400 0 0 {name=MCP
L=2
W=16
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {1:1 copy of MVI, 26 uA} 1440 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l223 lab=ibn_cp}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l224 lab=oa_out}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l225 lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 1400 0 0 {name=RCP1
L=72.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
T {same segment as the filter R} 1840 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 1370 0 1 {name=l226 lab=vfb}
C {devices/lab_pin.sym} 1800 1430 0 1 {name=l227 lab=vcp_mid}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 1400 0 0 {name=RCP2
L=72.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
T {rcp = 2 R} 2240 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 1370 0 1 {name=l229 lab=vcp_mid}
C {devices/lab_pin.sym} 2200 1430 0 1 {name=l230 lab=vss}
C {devices/lab_pin.sym} 2180 1400 0 0 {name=l231 lab=vss}
C {devices/capa.sym} 2600 1400 0 0 {name=Cw3 value=10f}
T {wire load estimate} 2620 1400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 1370 0 1 {name=l232 lab=ibp_vco}
C {devices/lab_pin.sym} 2600 1430 0 1 {name=l233 lab=vss}
C {devices/capa.sym} 3000 1400 0 0 {name=Cw4 value=10f}
T {wire load estimate} 3020 1400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 1370 0 1 {name=l234 lab=ibp_ilfd}
C {devices/lab_pin.sym} 3000 1430 0 1 {name=l235 lab=vss}
C {devices/capa.sym} 200 1600 0 0 {name=Cw5 value=10f}
T {wire load estimate} 220 1600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 1570 0 1 {name=l236 lab=ibn_bufd}
C {devices/lab_pin.sym} 200 1630 0 1 {name=l237 lab=vss}
C {devices/capa.sym} 600 1600 0 0 {name=Cw6 value=10f}
T {wire load estimate} 620 1600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1570 0 1 {name=l238 lab=ibn_bufi}
C {devices/lab_pin.sym} 600 1630 0 1 {name=l239 lab=vss}
C {devices/capa.sym} 1000 1600 0 0 {name=Cw7 value=10f}
T {wire load estimate} 1020 1600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 1570 0 1 {name=l240 lab=ibn_cml}
C {devices/lab_pin.sym} 1000 1630 0 1 {name=l241 lab=vss}
C {devices/capa.sym} 1400 1600 0 0 {name=Cw8 value=10f}
T {wire load estimate} 1420 1600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 1570 0 1 {name=l242 lab=ibn_cp}
C {devices/lab_pin.sym} 1400 1630 0 1 {name=l243 lab=vss}
C {devices/capa.sym} 1800 1600 0 0 {name=Cw9 value=10f}
T {wire load estimate} 1820 1600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 1570 0 1 {name=l244 lab=vpreset}
C {devices/lab_pin.sym} 1800 1630 0 1 {name=l245 lab=vss}
C {devices/capa.sym} 2200 1600 0 0 {name=Cw10 value=10f}
T {wire load estimate} 2220 1600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 1570 0 1 {name=l246 lab=vinj}
C {devices/lab_pin.sym} 2200 1630 0 1 {name=l247 lab=vss}
