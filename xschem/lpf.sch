v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -340 0 0 {name=p3 lab=tg_en}
C {devices/ipin.sym} 0 -320 0 0 {name=p4 lab=preset_en}
C {devices/ipin.sym} 0 -300 0 0 {name=p5 lab=vpreset}
C {devices/iopin.sym} 0 -280 0 0 {name=p6 lab=vctrl}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPITG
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
T {logic inverter} 240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 lab=tg_en_b}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=tg_en}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNITG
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=tg_en_b}
C {devices/lab_pin.sym} 620 30 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l7 lab=tg_en}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPIPRE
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
T {logic inverter} 1040 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l10 lab=preset_en_b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l11 lab=preset_en}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNIPRE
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
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l13 lab=preset_en_b}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l15 lab=preset_en}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MNTG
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
T {under 850 Ohm with MPTG, 0.45 to 1.25 V, every corner} 1840 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l17 lab=vctrl}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l18 lab=nr}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l19 lab=tg_en}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=MPTG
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
T {lvt keeps the mid window on at ff, -40 C} 2240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l21 lab=nr}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l22 lab=vctrl}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l23 lab=tg_en_b}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 2600 0 0 0 {name=R1
L=72.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
T {17 kOhm, 1.41 um wide, matched to the pump rcp} 2640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 -30 0 1 {name=l25 lab=nr}
C {devices/lab_pin.sym} 2600 30 0 1 {name=l26 lab=nc}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=C10 model=cap_mim_m3_1 W=27.25 L=27.25 MF=1 spiceprefix=X}
T {12 pF in eight 1.5 pF plates} 3040 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 -30 0 1 {name=l28 lab=nc}
C {devices/lab_pin.sym} 3000 30 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C11 model=cap_mim_m3_1 W=27.25 L=27.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 1 {name=l30 lab=nc}
C {devices/lab_pin.sym} 200 230 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C12 model=cap_mim_m3_1 W=27.25 L=27.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 1 {name=l32 lab=nc}
C {devices/lab_pin.sym} 600 230 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=C13 model=cap_mim_m3_1 W=27.25 L=27.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l34 lab=nc}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=C14 model=cap_mim_m3_1 W=27.25 L=27.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l36 lab=nc}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=C15 model=cap_mim_m3_1 W=27.25 L=27.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l38 lab=nc}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 200 0 0 {name=C16 model=cap_mim_m3_1 W=27.25 L=27.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 170 0 1 {name=l40 lab=nc}
C {devices/lab_pin.sym} 2200 230 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 200 0 0 {name=C17 model=cap_mim_m3_1 W=27.25 L=27.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 170 0 1 {name=l42 lab=nc}
C {devices/lab_pin.sym} 2600 230 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 200 0 0 {name=C2 model=cap_mim_m3_1 W=14.85 L=14.85 MF=1 spiceprefix=X}
T {0.45 pF, with the varactors and pump about 0.8 pF} 3040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 170 0 1 {name=l44 lab=vctrl}
C {devices/lab_pin.sym} 3000 230 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNPRE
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
T {preset, settles C1 through R in microseconds} 240 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 370 0 1 {name=l46 lab=vctrl}
C {devices/lab_pin.sym} 220 430 0 1 {name=l47 lab=vpreset}
C {devices/lab_pin.sym} 180 400 0 0 {name=l48 lab=preset_en}
C {devices/lab_pin.sym} 220 400 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MPPRE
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
C {devices/lab_pin.sym} 620 370 0 1 {name=l50 lab=vpreset}
C {devices/lab_pin.sym} 620 430 0 1 {name=l51 lab=vctrl}
C {devices/lab_pin.sym} 580 400 0 0 {name=l52 lab=preset_en_b}
C {devices/lab_pin.sym} 620 400 0 1 {name=l53 lab=vdd}
C {devices/capa.sym} 1000 400 0 0 {name=Cw1 value=10f}
T {wire load estimate} 1020 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l54 lab=vctrl}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l55 lab=vss}
C {devices/capa.sym} 1400 400 0 0 {name=Cw2 value=5f}
T {wire load estimate} 1420 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l56 lab=nr}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l57 lab=vss}
C {devices/capa.sym} 1800 400 0 0 {name=Cw3 value=10f}
T {wire load estimate} 1820 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 370 0 1 {name=l58 lab=nc}
C {devices/lab_pin.sym} 1800 430 0 1 {name=l59 lab=vss}
