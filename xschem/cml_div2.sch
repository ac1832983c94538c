v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=standby}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=ibn}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=clk_p}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=clk_n}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=i_p}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=i_n}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=q_p}
C {devices/opin.sym} -400 -220 0 0 {name=p10 lab=q_n}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -300 0 0 {name=R1
L=8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l1 lab=ibn}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l2 lab=tailg}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=vss}
T {8 kohm lifts the clock bias 0.17 V over the tail gate} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l4 lab=tailg}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 lab=tailg}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l7 lab=vss}
T {20 uA diode, 1:50 to each tail} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M2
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l8 lab=tailg}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 lab=standby}
C {devices/lab_pin.sym} 20 330 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l11 lab=vss}
T {holds the tails off in standby} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l12 lab=clk_p}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l13 lab=ckp}
T {510 fF against about 100 fF of clock gates} 340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l14 lab=clk_n}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l15 lab=ckn}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 0 0 0 {name=R2
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l16 lab=ibn}
C {devices/lab_pin.sym} 300 30 0 1 {name=l17 lab=ckp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 lab=vss}
T {21 kohm, corner far below 4.8 GHz} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=R3
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l19 lab=ibn}
C {devices/lab_pin.sym} 600 30 0 1 {name=l20 lab=ckn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l21 lab=vss}
C {devices/capa.sym} 300 300 0 0 {name=Cw1 value=3f}
C {devices/lab_pin.sym} 300 270 0 1 {name=l22 lab=ckp}
C {devices/lab_pin.sym} 300 330 0 1 {name=l23 lab=vss}
T {wire load estimate} 340 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 300 0 0 {name=Cw2 value=3f}
C {devices/lab_pin.sym} 600 270 0 1 {name=l24 lab=ckn}
C {devices/lab_pin.sym} 600 330 0 1 {name=l25 lab=vss}
T {wire load estimate} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1000 -600 0 0 {name=RAp
L=2.7
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -630 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1000 -570 0 1 {name=l27 lab=i_p}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l28 lab=vss}
T {450 ohm, 0.45 V swing at 1 mA} 1040 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1300 -600 0 0 {name=RAn
L=2.7
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -630 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1300 -570 0 1 {name=l30 lab=i_n}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -300 0 0 {name=MA1
L=0.15
W=12
nf=4
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l32 lab=i_n}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l33 lab=q_n}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l34 lab=sA}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l35 lab=vss}
T {lvt keeps the three-high stack in saturation} 1040 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -300 0 0 {name=MA2
L=0.15
W=12
nf=4
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l36 lab=i_p}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l37 lab=q_p}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l38 lab=sA}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -300 0 0 {name=MA3
L=0.15
W=12
nf=4
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l40 lab=i_n}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l41 lab=i_p}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l42 lab=hA}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l43 lab=vss}
T {hold pair as strong as the sense pair} 1640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -300 0 0 {name=MA4
L=0.15
W=12
nf=4
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l44 lab=i_p}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l45 lab=i_n}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l46 lab=hA}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MA5
L=0.15
W=32
nf=8
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l48 lab=sA}
C {devices/lab_pin.sym} 980 0 0 0 {name=l49 lab=ckp}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l50 lab=tA}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l51 lab=vss}
T {wide for low overdrive, divides with 0.15 V of clock at ss} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MA6
L=0.15
W=32
nf=8
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l52 lab=hA}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l53 lab=ckn}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l54 lab=tA}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MA7
L=0.5
W=100
nf=20
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l56 lab=tA}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l57 lab=tailg}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l59 lab=vss}
T {1 mA tail, 50x the diode} 1340 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 -600 0 0 {name=CwAp value=5f}
C {devices/lab_pin.sym} 2200 -630 0 1 {name=l60 lab=i_p}
C {devices/lab_pin.sym} 2200 -570 0 1 {name=l61 lab=vss}
T {wire load estimate} 2240 -560 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 -600 0 0 {name=CwAn value=5f}
C {devices/lab_pin.sym} 2400 -630 0 1 {name=l62 lab=i_n}
C {devices/lab_pin.sym} 2400 -570 0 1 {name=l63 lab=vss}
T {wire load estimate} 2440 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2800 -600 0 0 {name=RBp
L=2.7
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2800 -630 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 2800 -570 0 1 {name=l65 lab=q_p}
C {devices/lab_pin.sym} 2780 -600 0 0 {name=l66 lab=vss}
T {450 ohm, 0.45 V swing at 1 mA} 2840 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 3100 -600 0 0 {name=RBn
L=2.7
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3100 -630 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 3100 -570 0 1 {name=l68 lab=q_n}
C {devices/lab_pin.sym} 3080 -600 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -300 0 0 {name=MB1
L=0.15
W=12
nf=4
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -330 0 1 {name=l70 lab=q_n}
C {devices/lab_pin.sym} 2780 -300 0 0 {name=l71 lab=i_p}
C {devices/lab_pin.sym} 2820 -270 0 1 {name=l72 lab=sB}
C {devices/lab_pin.sym} 2820 -300 0 1 {name=l73 lab=vss}
T {lvt keeps the three-high stack in saturation} 2840 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 -300 0 0 {name=MB2
L=0.15
W=12
nf=4
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -330 0 1 {name=l74 lab=q_p}
C {devices/lab_pin.sym} 3080 -300 0 0 {name=l75 lab=i_n}
C {devices/lab_pin.sym} 3120 -270 0 1 {name=l76 lab=sB}
C {devices/lab_pin.sym} 3120 -300 0 1 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 -300 0 0 {name=MB3
L=0.15
W=12
nf=4
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 -330 0 1 {name=l78 lab=q_n}
C {devices/lab_pin.sym} 3380 -300 0 0 {name=l79 lab=q_p}
C {devices/lab_pin.sym} 3420 -270 0 1 {name=l80 lab=hB}
C {devices/lab_pin.sym} 3420 -300 0 1 {name=l81 lab=vss}
T {hold pair as strong as the sense pair} 3440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 -300 0 0 {name=MB4
L=0.15
W=12
nf=4
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 -330 0 1 {name=l82 lab=q_p}
C {devices/lab_pin.sym} 3680 -300 0 0 {name=l83 lab=q_n}
C {devices/lab_pin.sym} 3720 -270 0 1 {name=l84 lab=hB}
C {devices/lab_pin.sym} 3720 -300 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=MB5
L=0.15
W=32
nf=8
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l86 lab=sB}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l87 lab=ckn}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l88 lab=tB}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l89 lab=vss}
T {wide for low overdrive, divides with 0.15 V of clock at ss} 2840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 0 0 0 {name=MB6
L=0.15
W=32
nf=8
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=l90 lab=hB}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l91 lab=ckp}
C {devices/lab_pin.sym} 3420 30 0 1 {name=l92 lab=tB}
C {devices/lab_pin.sym} 3420 0 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 300 0 0 {name=MB7
L=0.5
W=100
nf=20
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 270 0 1 {name=l94 lab=tB}
C {devices/lab_pin.sym} 3080 300 0 0 {name=l95 lab=tailg}
C {devices/lab_pin.sym} 3120 330 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 3120 300 0 1 {name=l97 lab=vss}
T {1 mA tail, 50x the diode} 3140 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 4000 -600 0 0 {name=CwBp value=5f}
C {devices/lab_pin.sym} 4000 -630 0 1 {name=l98 lab=q_p}
C {devices/lab_pin.sym} 4000 -570 0 1 {name=l99 lab=vss}
T {wire load estimate} 4040 -560 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 -600 0 0 {name=CwBn value=5f}
C {devices/lab_pin.sym} 4200 -630 0 1 {name=l100 lab=q_n}
C {devices/lab_pin.sym} 4200 -570 0 1 {name=l101 lab=vss}
T {wire load estimate} 4240 -560 0 0 0.2 0.2 {}
