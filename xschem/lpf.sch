v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {logic inverter} 380 -20 0 0 0.2 0.2 {}
T {logic inverter} 1080 -20 0 0 0.2 0.2 {}
T {preset, settles C1 through R in microseconds} 400 310 0 0 0.2 0.2 {}
T {under 850 Ohm with MPTG, 0.45 to 1.25 V, every corner} 1560 160 0 0 0.2 0.2 {}
T {lvt keeps the mid window on at ff, -40 C} 1560 180 0 0 0.2 0.2 {}
T {17 kOhm, 1.41 um wide, matched to the pump rcp} 1290 368 0 0 0.2 0.2 {}
T {12 pF in eight 1.5 pF plates} 1420 570 0 0 0.2 0.2 {}
T {0.45 pF, with the varactors and pump about 0.8 pF} 2860 570 0 0 0.2 0.2 {}
T {wire load estimate} 3100 150 0 0 0.2 0.2 {}
T {wire load estimate} 1680 340 0 0 0.2 0.2 {}
T {wire load estimate} 2820 500 0 0 0.2 0.2 {}
N 100 -300 1120 -300 {lab=vdd}
N 300 -20 1120 -20 {lab=vss}
N 100 540 3060 540 {lab=vss}
N 420 -300 420 -250 {lab=vdd}
N 420 -50 420 -20 {lab=vss}
N 420 -190 420 -110 {lab=preset_en_b}
N 360 -220 380 -220 {lab=preset_en}
N 360 -220 360 -80 {lab=preset_en}
N 360 -80 380 -80 {lab=preset_en}
N 420 -220 500 -220 {lab=vdd}
N 500 -270 500 -220 {lab=vdd}
N 420 -270 500 -270 {lab=vdd}
N 420 -80 500 -80 {lab=vss}
N 500 -80 500 -40 {lab=vss}
N 420 -40 500 -40 {lab=vss}
N 1120 -300 1120 -250 {lab=vdd}
N 1120 -50 1120 -20 {lab=vss}
N 1120 -190 1120 -110 {lab=tg_en_b}
N 1060 -220 1080 -220 {lab=tg_en}
N 1060 -220 1060 -80 {lab=tg_en}
N 1060 -80 1080 -80 {lab=tg_en}
N 1120 -220 1200 -220 {lab=vdd}
N 1200 -270 1200 -220 {lab=vdd}
N 1120 -270 1200 -270 {lab=vdd}
N 1120 -80 1200 -80 {lab=vss}
N 1200 -80 1200 -40 {lab=vss}
N 1120 -40 1200 -40 {lab=vss}
N 100 -150 360 -150 {lab=preset_en}
N 360 -80 360 200 {lab=preset_en}
N 360 200 380 200 {lab=preset_en}
N 420 -150 640 -150 {lab=preset_en_b}
N 640 -150 640 200 {lab=preset_en_b}
N 640 200 680 200 {lab=preset_en_b}
N 420 100 420 170 {lab=vctrl}
N 720 100 720 170 {lab=vctrl}
N 100 260 420 260 {lab=vpreset}
N 420 230 420 260 {lab=vpreset}
N 420 260 720 260 {lab=vpreset}
N 720 230 720 260 {lab=vpreset}
N 420 200 500 200 {lab=vss}
N 720 200 800 200 {lab=vdd}
N 100 -360 1060 -360 {lab=tg_en}
N 1060 -360 1060 -220 {lab=tg_en}
N 1060 -80 1060 200 {lab=tg_en}
N 1060 200 1080 200 {lab=tg_en}
N 1120 -150 1340 -150 {lab=tg_en_b}
N 1340 -150 1340 200 {lab=tg_en_b}
N 1340 200 1380 200 {lab=tg_en_b}
N 1120 100 1120 170 {lab=vctrl}
N 1420 100 1420 170 {lab=vctrl}
N 1120 230 1120 260 {lab=nr}
N 1120 260 1420 260 {lab=nr}
N 1420 230 1420 260 {lab=nr}
N 1120 200 1220 200 {lab=vss}
N 1420 200 1500 200 {lab=vdd}
N 1270 260 1270 300 {lab=nr}
N 1420 260 1640 260 {lab=nr}
N 1640 260 1640 300 {lab=nr}
N 1200 330 1250 330 {lab=vss}
N 1200 330 1200 540 {lab=vss}
N 1270 360 1270 400 {lab=nc}
N 1270 400 2780 400 {lab=nc}
N 1420 400 1420 430 {lab=nc}
N 1420 490 1420 540 {lab=vss}
N 1590 400 1590 430 {lab=nc}
N 1590 490 1590 540 {lab=vss}
N 1760 400 1760 430 {lab=nc}
N 1760 490 1760 540 {lab=vss}
N 1930 400 1930 430 {lab=nc}
N 1930 490 1930 540 {lab=vss}
N 2100 400 2100 430 {lab=nc}
N 2100 490 2100 540 {lab=vss}
N 2270 400 2270 430 {lab=nc}
N 2270 490 2270 540 {lab=vss}
N 2440 400 2440 430 {lab=nc}
N 2440 490 2440 540 {lab=vss}
N 2610 400 2610 430 {lab=nc}
N 2610 490 2610 540 {lab=vss}
N 2780 400 2780 430 {lab=nc}
N 2780 490 2780 540 {lab=vss}
N 420 100 3160 100 {lab=vctrl}
N 2940 100 2940 130 {lab=vctrl}
N 2940 190 2940 540 {lab=vss}
N 3060 100 3060 130 {lab=vctrl}
N 3060 190 3060 540 {lab=vss}
C {devices/iopin.sym} 100 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 100 540 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 100 -360 0 0 {name=p3 lab=tg_en}
C {devices/ipin.sym} 100 -150 0 0 {name=p4 lab=preset_en}
C {devices/ipin.sym} 100 260 0 0 {name=p5 lab=vpreset}
C {devices/iopin.sym} 3160 100 0 0 {name=p6 lab=vctrl}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -220 0 0 {name=MPITG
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 -80 0 0 {name=MNITG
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -220 0 0 {name=MPIPRE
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -80 0 0 {name=MNIPRE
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 200 0 0 {name=MNTG
L=0.15
W=12
nf=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 200 2 1 {name=MPTG
L=0.35
W=24
nf=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_1p41.sym} 1270 330 0 0 {name=R1
L=72.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 460 0 0 {name=C10 model=cap_mim_m3_1 W=27.25 L=27.25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1590 460 0 0 {name=C11 model=cap_mim_m3_1 W=27.25 L=27.25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 460 0 0 {name=C12 model=cap_mim_m3_1 W=27.25 L=27.25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1930 460 0 0 {name=C13 model=cap_mim_m3_1 W=27.25 L=27.25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 460 0 0 {name=C14 model=cap_mim_m3_1 W=27.25 L=27.25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2270 460 0 0 {name=C15 model=cap_mim_m3_1 W=27.25 L=27.25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 460 0 0 {name=C16 model=cap_mim_m3_1 W=27.25 L=27.25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2610 460 0 0 {name=C17 model=cap_mim_m3_1 W=27.25 L=27.25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 160 0 0 {name=C2 model=cap_mim_m3_1 W=14.85 L=14.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNPRE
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
C {sky130_fd_pr/pfet_01v8.sym} 700 200 2 1 {name=MPPRE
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
C {devices/capa.sym} 3060 160 0 0 {name=Cw1 value=10f}
C {devices/capa.sym} 1640 330 0 0 {name=Cw2 value=5f}
C {devices/capa.sym} 2780 460 0 0 {name=Cw3 value=10f}
C {devices/lab_pin.sym} 300 -20 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 560 -150 0 0 {name=w2 sig_type=std_logic lab=preset_en_b}
C {devices/lab_pin.sym} 500 200 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1260 -150 0 0 {name=w5 sig_type=std_logic lab=tg_en_b}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 200 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1270 280 0 0 {name=w8 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1640 360 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1320 400 0 0 {name=w10 sig_type=std_logic lab=nc}
