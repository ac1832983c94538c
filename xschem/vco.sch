v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 100 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 100 -670 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 100 -500 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 100 -380 0 1 {name=p4 lab=ibp}
C {devices/ipin.sym} 100 300 0 0 {name=p5 lab=vctrl}
C {devices/ipin.sym} 300 -700 0 0 {name=p6 lab=b0}
C {devices/ipin.sym} 300 -670 0 0 {name=p7 lab=b1}
C {devices/ipin.sym} 300 -640 0 0 {name=p8 lab=b2}
C {devices/ipin.sym} 300 -610 0 0 {name=p9 lab=b3}
C {devices/iopin.sym} 100 -150 0 1 {name=p10 lab=tp}
C {devices/iopin.sym} 100 -100 0 1 {name=p11 lab=tn}
C {devices/iopin.sym} 1750 -310 0 0 {name=p12 lab=ct}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 1 {name=M3
L=0.5
W=8
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 880 -500 0 0 {name=M4
L=0.5
W=720
nf=90
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 -370 0 0 {name=R21
L=7.18
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1100 -370 0 0 {name=R22
L=7.18
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 -370 0 0 {name=R23
L=7.18
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 -370 0 0 {name=R24
L=7.18
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 440 -500 0 0 {name=M5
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
C {sky130_fd_pr/nfet_01v8.sym} 440 60 0 1 {name=M1
L=0.15
W=18
nf=9
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=M2
L=0.15
W=18
nf=9
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_5p73.sym} 520 190 0 0 {name=R25
L=1.53
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 690 190 0 0 {name=R26
L=1.53
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 860 190 0 0 {name=R27
L=1.53
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1030 190 0 0 {name=R28
L=1.53
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1300 60 0 0 {name=M6
L=0.5
W=31.5
nf=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1600 60 0 0 {name=M7
L=0.5
W=31.5
nf=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=C1 model=cap_mim_m3_1 W=17.80 L=17.80 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C2 model=cap_mim_m3_1 W=17.80 L=17.80 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2950 -30 0 0 {name=C10 model=cap_mim_m3_1 W=4.03 L=4.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3450 -30 0 0 {name=C11 model=cap_mim_m3_1 W=4.03 L=4.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3080 90 0 0 {name=M10
L=0.15
W=9
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2930 120 0 0 {name=M30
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
C {sky130_fd_pr/nfet_01v8.sym} 3430 220 0 0 {name=M31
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
C {sky130_fd_pr/res_high_po_0p35.sym} 3100 -30 0 0 {name=R1
L=107
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3330 90 0 0 {name=R2
L=107
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 60 0 0 {name=R11
L=323
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 180 0 0 {name=R12
L=323
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 -30 0 0 {name=C12 model=cap_mim_m3_1 W=5.47 L=5.47 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 -30 0 0 {name=C13 model=cap_mim_m3_1 W=5.47 L=5.47 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4030 90 0 0 {name=M11
L=0.15
W=18
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3880 120 0 0 {name=M34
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
C {sky130_fd_pr/nfet_01v8.sym} 4380 220 0 0 {name=M35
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
C {sky130_fd_pr/res_high_po_0p35.sym} 4050 -30 0 0 {name=R3
L=107
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 4280 90 0 0 {name=R4
L=107
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3750 60 0 0 {name=R13
L=323
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 4550 180 0 0 {name=R14
L=323
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2950 570 0 0 {name=C14 model=cap_mim_m3_1 W=7.63 L=7.63 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3450 570 0 0 {name=C15 model=cap_mim_m3_1 W=7.63 L=7.63 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3080 690 0 0 {name=M12
L=0.15
W=36
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2930 720 0 0 {name=M38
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
C {sky130_fd_pr/nfet_01v8.sym} 3430 820 0 0 {name=M39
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
C {sky130_fd_pr/res_high_po_0p35.sym} 3100 570 0 0 {name=R5
L=107
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3330 690 0 0 {name=R6
L=107
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 660 0 0 {name=R15
L=323
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 780 0 0 {name=R16
L=323
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 570 0 0 {name=C16 model=cap_mim_m3_1 W=10.72 L=10.72 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 570 0 0 {name=C17 model=cap_mim_m3_1 W=10.72 L=10.72 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4030 690 0 0 {name=M13
L=0.15
W=72
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3880 720 0 0 {name=M42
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
C {sky130_fd_pr/nfet_01v8.sym} 4380 820 0 0 {name=M43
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
C {sky130_fd_pr/res_high_po_0p35.sym} 4050 570 0 0 {name=R7
L=107
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 4280 690 0 0 {name=R8
L=107
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3750 660 0 0 {name=R17
L=323
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 4550 780 0 0 {name=R18
L=323
model=res_high_po_0p35
spiceprefix=X
mult=1}

C {devices/capa.sym} 2300 0 0 0 {name=Cw1 value=5f}
C {devices/capa.sym} 2450 0 0 0 {name=Cw2 value=5f}
C {devices/capa.sym} 560 -410 0 0 {name=Cw3 value=2f}
C {devices/capa.sym} 1600 -280 0 0 {name=Cw4 value=5f}
N 100 -500 420 -500 {lab=en}
N 460 -500 460 -530 {lab=vdd}
N 460 -530 460 -550 {lab=vdd}
C {devices/lab_pin.sym} 460 -550 0 1 {name=l1 lab=vdd}
N 680 -500 680 -530 {lab=vdd}
N 680 -530 680 -550 {lab=vdd}
C {devices/lab_pin.sym} 680 -550 0 1 {name=l2 lab=vdd}
N 900 -500 900 -530 {lab=vdd}
N 900 -530 900 -550 {lab=vdd}
C {devices/lab_pin.sym} 900 -550 0 1 {name=l3 lab=vdd}
N 720 -500 790 -500 {lab=ibp}
N 790 -500 860 -500 {lab=ibp}
N 680 -470 680 -440 {lab=ibp}
N 680 -440 790 -440 {lab=ibp}
N 790 -440 790 -500 {lab=ibp}
N 460 -470 460 -440 {lab=ibp}
N 460 -440 560 -440 {lab=ibp}
N 560 -440 680 -440 {lab=ibp}
N 460 -440 460 -380 {lab=ibp}
N 100 -380 460 -380 {lab=ibp}
N 560 -380 560 -360 {lab=vdd}
C {devices/lab_pin.sym} 560 -360 0 1 {name=l4 lab=vdd}
N 900 -470 900 -420 {lab=td}
N 900 -420 1100 -420 {lab=td}
N 1100 -420 1300 -420 {lab=td}
N 1300 -420 1500 -420 {lab=td}
N 900 -420 900 -400 {lab=td}
N 1100 -420 1100 -400 {lab=td}
N 1300 -420 1300 -400 {lab=td}
N 1500 -420 1500 -400 {lab=td}
C {devices/lab_wire.sym} 1000 -420 0 0 {name=l5 lab=td}
C {devices/lab_pin.sym} 880 -370 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 1080 -370 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 1280 -370 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 1480 -370 0 0 {name=l9 lab=vss}
N 900 -340 900 -310 {lab=ct}
N 1100 -340 1100 -310 {lab=ct}
N 1300 -340 1300 -310 {lab=ct}
N 1500 -340 1500 -310 {lab=ct}
N 900 -310 1100 -310 {lab=ct}
N 1100 -310 1300 -310 {lab=ct}
N 1300 -310 1500 -310 {lab=ct}
N 1500 -310 1600 -310 {lab=ct}
N 1600 -310 1750 -310 {lab=ct}
N 1600 -250 1600 -230 {lab=vss}
C {devices/lab_pin.sym} 1600 -230 0 0 {name=l10 lab=vss}
N 100 -150 420 -150 {lab=tp}
N 420 -150 1240 -150 {lab=tp}
N 1240 -150 1900 -150 {lab=tp}
N 1900 -150 2300 -150 {lab=tp}
N 100 -100 820 -100 {lab=tn}
N 820 -100 1540 -100 {lab=tn}
N 1540 -100 2100 -100 {lab=tn}
N 2100 -100 2450 -100 {lab=tn}
N 420 -150 420 0 {lab=tp}
N 420 0 420 30 {lab=tp}
N 820 -100 820 -20 {lab=tn}
N 820 -20 820 30 {lab=tn}
N 780 60 740 60 {lab=tp}
N 740 60 740 0 {lab=tp}
N 740 0 420 0 {lab=tp}
N 460 60 500 60 {lab=tn}
N 500 60 500 -20 {lab=tn}
N 500 -20 820 -20 {lab=tn}
N 420 60 310 60 {lab=vss}
C {devices/lab_pin.sym} 310 60 0 0 {name=l11 lab=vss}
N 820 60 930 60 {lab=vss}
C {devices/lab_pin.sym} 930 60 0 1 {name=l12 lab=vss}
N 420 90 420 120 {lab=cs}
N 420 120 520 120 {lab=cs}
N 520 120 690 120 {lab=cs}
N 690 120 820 120 {lab=cs}
N 820 90 820 120 {lab=cs}
N 820 120 860 120 {lab=cs}
N 860 120 1030 120 {lab=cs}
C {devices/lab_wire.sym} 620 120 0 0 {name=l13 lab=cs}
N 520 120 520 160 {lab=cs}
N 690 120 690 160 {lab=cs}
N 860 120 860 160 {lab=cs}
N 1030 120 1030 160 {lab=cs}
N 520 220 520 240 {lab=vss}
C {devices/lab_pin.sym} 520 240 0 0 {name=l14 lab=vss}
N 690 220 690 240 {lab=vss}
C {devices/lab_pin.sym} 690 240 0 0 {name=l15 lab=vss}
N 860 220 860 240 {lab=vss}
C {devices/lab_pin.sym} 860 240 0 0 {name=l16 lab=vss}
N 1030 220 1030 240 {lab=vss}
C {devices/lab_pin.sym} 1030 240 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 500 190 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 670 190 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 840 190 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1010 190 0 0 {name=l21 lab=vss}
N 1240 -150 1240 60 {lab=tp}
N 1240 60 1280 60 {lab=tp}
N 1320 30 1320 60 {lab=vctrl}
N 1320 60 1320 90 {lab=vctrl}
N 1320 90 1320 130 {lab=vctrl}
N 1540 -100 1540 60 {lab=tn}
N 1540 60 1580 60 {lab=tn}
N 1620 30 1620 60 {lab=vctrl}
N 1620 60 1620 90 {lab=vctrl}
N 1620 90 1620 130 {lab=vctrl}
N 1320 130 1620 130 {lab=vctrl}
N 1320 130 1320 300 {lab=vctrl}
N 100 300 1320 300 {lab=vctrl}
N 1900 -150 1900 -30 {lab=tp}
N 1900 30 1900 50 {lab=vss}
C {devices/lab_pin.sym} 1900 50 0 0 {name=l22 lab=vss}
N 2100 -100 2100 -30 {lab=tn}
N 2100 30 2100 50 {lab=vss}
C {devices/lab_pin.sym} 2100 50 0 0 {name=l23 lab=vss}
N 2300 -150 2300 -30 {lab=tp}
N 2300 30 2300 50 {lab=vss}
C {devices/lab_pin.sym} 2300 50 0 0 {name=l24 lab=vss}
N 2450 -100 2450 -30 {lab=tn}
N 2450 30 2450 50 {lab=vss}
C {devices/lab_pin.sym} 2450 50 0 0 {name=l25 lab=vss}
T {diode, wide for tail headroom} 580 -600 0 0 0.2 0.2 {}
T {3.6 mA tail, 90 fingers of the diode} 930 -460 0 0 0.2 0.2 {}
T {120 ohm in four, takes the tail out of saturation at high current (ff, hot) and so caps the swing} 920 -295 0 0 0.2 0.2 {}
T {pulls the mirror off when en is low} 330 -600 0 0 0.2 0.2 {}
T {1.8 mA a side, sized for start-up at ss and 125 C} 150 100 0 0 0.2 0.2 {}
T {cross-coupled with M1} 850 95 0 0 0.2 0.2 {}
T {40 ohm in four, lifts ct with the tail current so the varactor troughs stay out of inversion} 540 260 0 0 0.2 0.2 {}
T {varactor, 3 % band span at tt, sized so the top band held at 125 C stays under 1.25 V at ff} 1340 160 0 0 0.2 0.2 {}
T {varactor, gate on tank, well on vctrl} 1640 100 0 0 0.2 0.2 {}
T {puts band 0 near 5.2 GHz} 1920 55 0 0 0.2 0.2 {}
T {wire load estimate} 2320 55 0 0 0.2 0.2 {}
T {wire load estimate} 2470 55 0 0 0.2 0.2 {}
T {wire load estimate} 580 -388 0 0 0.2 0.2 {}
T {wire load estimate, ct and the bank bias line} 1620 -245 0 0 0.2 0.2 {}
N 2950 -60 2950 -150 {lab=tp}
N 3450 -100 3450 -60 {lab=tn}
N 2950 0 2950 30 {lab=bp0}
N 2950 30 3100 30 {lab=bp0}
N 3100 30 3100 60 {lab=bp0}
N 2950 30 2950 90 {lab=bp0}
N 3100 0 3100 30 {lab=bp0}
N 2800 30 2950 30 {lab=bp0}
C {devices/lab_wire.sym} 3030 30 0 0 {name=l26 lab=bp0}
N 3100 -60 3100 -80 {lab=ct}
C {devices/lab_pin.sym} 3100 -80 0 1 {name=l27 lab=ct}
C {devices/lab_pin.sym} 3080 -30 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 3060 90 0 0 {name=l29 lab=b0}
N 3100 90 3210 90 {lab=vss}
C {devices/lab_pin.sym} 3210 90 0 1 {name=l30 lab=vss}
N 3100 120 3100 150 {lab=bn0}
N 3100 150 3330 150 {lab=bn0}
N 3330 150 3450 150 {lab=bn0}
N 3330 120 3330 150 {lab=bn0}
N 3450 0 3450 150 {lab=bn0}
N 3450 150 3450 190 {lab=bn0}
N 3450 150 3600 150 {lab=bn0}
C {devices/lab_wire.sym} 3230 150 0 0 {name=l31 lab=bn0}
N 3330 60 3330 40 {lab=ct}
C {devices/lab_pin.sym} 3330 40 0 1 {name=l32 lab=ct}
C {devices/lab_pin.sym} 3310 90 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 2910 120 0 0 {name=l34 lab=b0}
N 2950 120 2950 150 {lab=vss}
N 2950 150 2950 170 {lab=vss}
C {devices/lab_pin.sym} 2950 170 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 3410 220 0 0 {name=l36 lab=b0}
N 3450 220 3450 250 {lab=vss}
N 3450 250 3450 270 {lab=vss}
C {devices/lab_pin.sym} 3450 270 0 0 {name=l37 lab=vss}
N 2800 90 2800 110 {lab=vss}
C {devices/lab_pin.sym} 2800 110 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 2780 60 0 0 {name=l39 lab=vss}
N 3600 210 3600 230 {lab=vss}
C {devices/lab_pin.sym} 3600 230 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 3580 180 0 0 {name=l41 lab=vss}
N 3900 -60 3900 -150 {lab=tp}
N 4400 -100 4400 -60 {lab=tn}
N 3900 0 3900 30 {lab=bp1}
N 3900 30 4050 30 {lab=bp1}
N 4050 30 4050 60 {lab=bp1}
N 3900 30 3900 90 {lab=bp1}
N 4050 0 4050 30 {lab=bp1}
N 3750 30 3900 30 {lab=bp1}
C {devices/lab_wire.sym} 3980 30 0 0 {name=l42 lab=bp1}
N 4050 -60 4050 -80 {lab=ct}
C {devices/lab_pin.sym} 4050 -80 0 1 {name=l43 lab=ct}
C {devices/lab_pin.sym} 4030 -30 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 4010 90 0 0 {name=l45 lab=b1}
N 4050 90 4160 90 {lab=vss}
C {devices/lab_pin.sym} 4160 90 0 1 {name=l46 lab=vss}
N 4050 120 4050 150 {lab=bn1}
N 4050 150 4280 150 {lab=bn1}
N 4280 150 4400 150 {lab=bn1}
N 4280 120 4280 150 {lab=bn1}
N 4400 0 4400 150 {lab=bn1}
N 4400 150 4400 190 {lab=bn1}
N 4400 150 4550 150 {lab=bn1}
C {devices/lab_wire.sym} 4180 150 0 0 {name=l47 lab=bn1}
N 4280 60 4280 40 {lab=ct}
C {devices/lab_pin.sym} 4280 40 0 1 {name=l48 lab=ct}
C {devices/lab_pin.sym} 4260 90 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 3860 120 0 0 {name=l50 lab=b1}
N 3900 120 3900 150 {lab=vss}
N 3900 150 3900 170 {lab=vss}
C {devices/lab_pin.sym} 3900 170 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 4360 220 0 0 {name=l52 lab=b1}
N 4400 220 4400 250 {lab=vss}
N 4400 250 4400 270 {lab=vss}
C {devices/lab_pin.sym} 4400 270 0 0 {name=l53 lab=vss}
N 3750 90 3750 110 {lab=vss}
C {devices/lab_pin.sym} 3750 110 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 3730 60 0 0 {name=l55 lab=vss}
N 4550 210 4550 230 {lab=vss}
C {devices/lab_pin.sym} 4550 230 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 4530 180 0 0 {name=l57 lab=vss}
N 2950 540 2950 450 {lab=tp}
N 3450 500 3450 540 {lab=tn}
N 2950 600 2950 630 {lab=bp2}
N 2950 630 3100 630 {lab=bp2}
N 3100 630 3100 660 {lab=bp2}
N 2950 630 2950 690 {lab=bp2}
N 3100 600 3100 630 {lab=bp2}
N 2800 630 2950 630 {lab=bp2}
C {devices/lab_wire.sym} 3030 630 0 0 {name=l58 lab=bp2}
N 3100 540 3100 520 {lab=ct}
C {devices/lab_pin.sym} 3100 520 0 1 {name=l59 lab=ct}
C {devices/lab_pin.sym} 3080 570 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 3060 690 0 0 {name=l61 lab=b2}
N 3100 690 3210 690 {lab=vss}
C {devices/lab_pin.sym} 3210 690 0 1 {name=l62 lab=vss}
N 3100 720 3100 750 {lab=bn2}
N 3100 750 3330 750 {lab=bn2}
N 3330 750 3450 750 {lab=bn2}
N 3330 720 3330 750 {lab=bn2}
N 3450 600 3450 750 {lab=bn2}
N 3450 750 3450 790 {lab=bn2}
N 3450 750 3600 750 {lab=bn2}
C {devices/lab_wire.sym} 3230 750 0 0 {name=l63 lab=bn2}
N 3330 660 3330 640 {lab=ct}
C {devices/lab_pin.sym} 3330 640 0 1 {name=l64 lab=ct}
C {devices/lab_pin.sym} 3310 690 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2910 720 0 0 {name=l66 lab=b2}
N 2950 720 2950 750 {lab=vss}
N 2950 750 2950 770 {lab=vss}
C {devices/lab_pin.sym} 2950 770 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 3410 820 0 0 {name=l68 lab=b2}
N 3450 820 3450 850 {lab=vss}
N 3450 850 3450 870 {lab=vss}
C {devices/lab_pin.sym} 3450 870 0 0 {name=l69 lab=vss}
N 2800 690 2800 710 {lab=vss}
C {devices/lab_pin.sym} 2800 710 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 2780 660 0 0 {name=l71 lab=vss}
N 3600 810 3600 830 {lab=vss}
C {devices/lab_pin.sym} 3600 830 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 3580 780 0 0 {name=l73 lab=vss}
N 3900 540 3900 450 {lab=tp}
N 4400 500 4400 540 {lab=tn}
N 3900 600 3900 630 {lab=bp3}
N 3900 630 4050 630 {lab=bp3}
N 4050 630 4050 660 {lab=bp3}
N 3900 630 3900 690 {lab=bp3}
N 4050 600 4050 630 {lab=bp3}
N 3750 630 3900 630 {lab=bp3}
C {devices/lab_wire.sym} 3980 630 0 0 {name=l74 lab=bp3}
N 4050 540 4050 520 {lab=ct}
C {devices/lab_pin.sym} 4050 520 0 1 {name=l75 lab=ct}
C {devices/lab_pin.sym} 4030 570 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 4010 690 0 0 {name=l77 lab=b3}
N 4050 690 4160 690 {lab=vss}
C {devices/lab_pin.sym} 4160 690 0 1 {name=l78 lab=vss}
N 4050 720 4050 750 {lab=bn3}
N 4050 750 4280 750 {lab=bn3}
N 4280 750 4400 750 {lab=bn3}
N 4280 720 4280 750 {lab=bn3}
N 4400 600 4400 750 {lab=bn3}
N 4400 750 4400 790 {lab=bn3}
N 4400 750 4550 750 {lab=bn3}
C {devices/lab_wire.sym} 4180 750 0 0 {name=l79 lab=bn3}
N 4280 660 4280 640 {lab=ct}
C {devices/lab_pin.sym} 4280 640 0 1 {name=l80 lab=ct}
C {devices/lab_pin.sym} 4260 690 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 3860 720 0 0 {name=l82 lab=b3}
N 3900 720 3900 750 {lab=vss}
N 3900 750 3900 770 {lab=vss}
C {devices/lab_pin.sym} 3900 770 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 4360 820 0 0 {name=l84 lab=b3}
N 4400 820 4400 850 {lab=vss}
N 4400 850 4400 870 {lab=vss}
C {devices/lab_pin.sym} 4400 870 0 0 {name=l85 lab=vss}
N 3750 690 3750 710 {lab=vss}
C {devices/lab_pin.sym} 3750 710 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 3730 660 0 0 {name=l87 lab=vss}
N 4550 810 4550 830 {lab=vss}
C {devices/lab_pin.sym} 4550 830 0 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 4530 780 0 0 {name=l89 lab=vss}
N 2450 -100 3450 -100 {lab=tn}
N 3450 -100 4400 -100 {lab=tn}
N 4400 -100 4750 -100 {lab=tn}
N 4750 -100 4750 500 {lab=tn}
N 4750 500 4400 500 {lab=tn}
N 4400 500 3450 500 {lab=tn}
N 2300 -150 2950 -150 {lab=tp}
N 2950 -150 3900 -150 {lab=tp}
N 3900 -150 4800 -150 {lab=tp}
N 4800 -150 4800 450 {lab=tp}
N 4800 450 3900 450 {lab=tp}
N 3900 450 2950 450 {lab=tp}
T {1 lsb, 1.2 % step} 2970 300 0 0 0.2 0.2 {}
T {85 ohm per lsb, bank q near 24 so that band 15 starts at ss} 3120 160 0 0 0.2 0.2 {}
T {grounds the node when on} 2960 180 0 0 0.2 0.2 {}
T {107 kohm from ct, with 322 kohm to vss holds the off node at 0.75 ct} 3040 5 0 0 0.2 0.2 {}
T {centres the coupled swing between vss and vdd} 2580 130 0 0 0.2 0.2 {}
T {2 lsb} 3920 300 0 0 0.2 0.2 {}
T {4 lsb} 2970 900 0 0 0.2 0.2 {}
T {8 lsb} 3920 900 0 0 0.2 0.2 {}
