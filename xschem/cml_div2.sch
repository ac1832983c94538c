v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 100 -720 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 100 -690 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 100 420 0 0 {name=p3 lab=standby}
C {devices/iopin.sym} 100 150 0 1 {name=p4 lab=ibn}
C {devices/ipin.sym} 100 -450 0 0 {name=p5 lab=clk_p}
C {devices/ipin.sym} 100 -200 0 0 {name=p6 lab=clk_n}
C {devices/opin.sym} 2100 -450 0 0 {name=p7 lab=i_p}
C {devices/opin.sym} 2300 -500 0 0 {name=p8 lab=i_n}
C {devices/opin.sym} 2100 250 0 0 {name=p9 lab=q_p}
C {devices/opin.sym} 2300 200 0 0 {name=p10 lab=q_n}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 180 0 0 {name=R1
L=8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 280 300 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=M2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -420 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -170 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -380 0 0 {name=R2
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -130 0 0 {name=R3
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/capa.sym} 700 -320 0 0 {name=Cw1 value=3f}
C {devices/capa.sym} 700 -70 0 0 {name=Cw2 value=3f}
C {sky130_fd_pr/res_high_po_2p85.sym} 1750 -600 0 0 {name=RAp
L=2.7
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1000 -600 0 0 {name=RAn
L=2.7
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -350 0 0 {name=MA1
L=0.15
W=16
nf=4
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1230 -350 0 0 {name=MA2
L=0.15
W=16
nf=4
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 -350 0 0 {name=MA3
L=0.15
W=16
nf=4
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1730 -350 0 0 {name=MA4
L=0.15
W=16
nf=4
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1110 -180 0 0 {name=MA5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1610 -180 0 0 {name=MA6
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
C {sky130_fd_pr/nfet_01v8.sym} 1360 -20 0 0 {name=MA7
L=0.5
W=130
nf=26
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/capa.sym} 1950 -420 0 0 {name=CwAp value=5f}
C {devices/capa.sym} 2200 -470 0 0 {name=CwAn value=5f}
C {sky130_fd_pr/res_high_po_2p85.sym} 1750 100 0 0 {name=RBp
L=2.7
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1000 100 0 0 {name=RBn
L=2.7
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 350 0 0 {name=MB1
L=0.15
W=16
nf=4
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1230 350 0 0 {name=MB2
L=0.15
W=16
nf=4
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 350 0 0 {name=MB3
L=0.15
W=16
nf=4
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1730 350 0 0 {name=MB4
L=0.15
W=16
nf=4
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1110 520 0 0 {name=MB5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1610 520 0 0 {name=MB6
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
C {sky130_fd_pr/nfet_01v8.sym} 1360 680 0 0 {name=MB7
L=0.5
W=130
nf=26
ad="'int((nf+1)/2)*W/nf*0.29'" pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
as="'int((nf+2)/2)*W/nf*0.29'" ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/capa.sym} 1950 280 0 0 {name=CwBp value=5f}
C {devices/capa.sym} 2200 230 0 0 {name=CwBn value=5f}
N 100 -450 300 -450 {lab=clk_p}
N 300 -390 300 -350 {lab=ckp}
N 300 -350 500 -350 {lab=ckp}
N 500 -350 700 -350 {lab=ckp}
N 700 -350 800 -350 {lab=ckp}
C {devices/lab_pin.sym} 800 -350 0 1 {name=l1 lab=ckp}
N 500 -410 500 -430 {lab=ibn}
C {devices/lab_pin.sym} 500 -430 0 1 {name=l2 lab=ibn}
C {devices/lab_pin.sym} 480 -380 0 0 {name=l3 lab=vss}
N 700 -290 700 -270 {lab=vss}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l4 lab=vss}
N 100 -200 300 -200 {lab=clk_n}
N 300 -140 300 -100 {lab=ckn}
N 300 -100 500 -100 {lab=ckn}
N 500 -100 700 -100 {lab=ckn}
N 700 -100 800 -100 {lab=ckn}
C {devices/lab_pin.sym} 800 -100 0 1 {name=l5 lab=ckn}
N 500 -160 500 -180 {lab=ibn}
C {devices/lab_pin.sym} 500 -180 0 1 {name=l6 lab=ibn}
C {devices/lab_pin.sym} 480 -130 0 0 {name=l7 lab=vss}
N 700 -40 700 -20 {lab=vss}
C {devices/lab_pin.sym} 700 -20 0 1 {name=l8 lab=vss}
N 100 150 300 150 {lab=ibn}
C {devices/lab_pin.sym} 280 180 0 0 {name=l9 lab=vss}
N 300 210 300 240 {lab=tailg}
N 300 240 300 270 {lab=tailg}
N 300 240 240 240 {lab=tailg}
N 240 240 240 300 {lab=tailg}
N 240 300 260 300 {lab=tailg}
N 300 240 500 240 {lab=tailg}
N 500 240 500 270 {lab=tailg}
N 500 240 600 240 {lab=tailg}
C {devices/lab_pin.sym} 600 240 0 1 {name=l10 lab=tailg}
N 300 300 300 330 {lab=vss}
N 300 330 300 350 {lab=vss}
C {devices/lab_pin.sym} 300 350 0 0 {name=l11 lab=vss}
N 500 300 500 330 {lab=vss}
N 500 330 500 350 {lab=vss}
C {devices/lab_pin.sym} 500 350 0 0 {name=l12 lab=vss}
N 100 420 440 420 {lab=standby}
N 440 420 440 300 {lab=standby}
N 440 300 460 300 {lab=standby}
N 1000 -630 1000 -650 {lab=vdd}
C {devices/lab_pin.sym} 1000 -650 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l14 lab=vss}
N 1750 -630 1750 -650 {lab=vdd}
C {devices/lab_pin.sym} 1750 -650 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1730 -600 0 0 {name=l16 lab=vss}
N 1000 -570 1000 -500 {lab=i_n}
N 1000 -500 1000 -380 {lab=i_n}
N 1000 -500 1500 -500 {lab=i_n}
N 1500 -500 1690 -500 {lab=i_n}
N 1690 -500 2200 -500 {lab=i_n}
N 2200 -500 2300 -500 {lab=i_n}
N 1500 -500 1500 -380 {lab=i_n}
N 1250 -380 1250 -450 {lab=i_p}
N 1250 -450 1440 -450 {lab=i_p}
N 1440 -450 1750 -450 {lab=i_p}
N 1750 -450 1950 -450 {lab=i_p}
N 1950 -450 2100 -450 {lab=i_p}
N 1750 -570 1750 -450 {lab=i_p}
N 1750 -450 1750 -380 {lab=i_p}
N 1460 -350 1440 -350 {lab=i_p}
N 1440 -350 1440 -450 {lab=i_p}
N 1710 -350 1690 -350 {lab=i_n}
N 1690 -350 1690 -500 {lab=i_n}
N 1000 -350 1110 -350 {lab=vss}
C {devices/lab_pin.sym} 1110 -350 0 1 {name=l17 lab=vss}
N 1250 -350 1360 -350 {lab=vss}
C {devices/lab_pin.sym} 1360 -350 0 1 {name=l18 lab=vss}
N 1500 -350 1610 -350 {lab=vss}
C {devices/lab_pin.sym} 1610 -350 0 1 {name=l19 lab=vss}
N 1750 -350 1860 -350 {lab=vss}
C {devices/lab_pin.sym} 1860 -350 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 960 -350 0 0 {name=l21 lab=q_n}
C {devices/lab_pin.sym} 1210 -350 0 0 {name=l22 lab=q_p}
N 1000 -320 1000 -270 {lab=sA}
N 1000 -270 1130 -270 {lab=sA}
N 1130 -270 1250 -270 {lab=sA}
N 1250 -320 1250 -270 {lab=sA}
N 1130 -270 1130 -210 {lab=sA}
C {devices/lab_wire.sym} 1060 -270 0 0 {name=l23 lab=sA}
N 1500 -320 1500 -270 {lab=hA}
N 1500 -270 1630 -270 {lab=hA}
N 1630 -270 1750 -270 {lab=hA}
N 1750 -320 1750 -270 {lab=hA}
N 1630 -270 1630 -210 {lab=hA}
C {devices/lab_wire.sym} 1560 -270 0 0 {name=l24 lab=hA}
C {devices/lab_pin.sym} 1090 -180 0 0 {name=l25 lab=ckp}
C {devices/lab_pin.sym} 1590 -180 0 0 {name=l26 lab=ckn}
N 1130 -180 1240 -180 {lab=vss}
C {devices/lab_pin.sym} 1240 -180 0 1 {name=l27 lab=vss}
N 1630 -180 1740 -180 {lab=vss}
C {devices/lab_pin.sym} 1740 -180 0 1 {name=l28 lab=vss}
N 1130 -150 1130 -100 {lab=tA}
N 1130 -100 1380 -100 {lab=tA}
N 1380 -100 1630 -100 {lab=tA}
N 1630 -150 1630 -100 {lab=tA}
N 1380 -100 1380 -50 {lab=tA}
C {devices/lab_wire.sym} 1300 -100 0 0 {name=l29 lab=tA}
C {devices/lab_pin.sym} 1340 -20 0 0 {name=l30 lab=tailg}
N 1380 -20 1380 10 {lab=vss}
N 1380 10 1380 30 {lab=vss}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l31 lab=vss}
N 1950 -390 1950 -370 {lab=vss}
C {devices/lab_pin.sym} 1950 -370 0 1 {name=l32 lab=vss}
N 2200 -440 2200 -420 {lab=vss}
C {devices/lab_pin.sym} 2200 -420 0 1 {name=l33 lab=vss}
N 1000 70 1000 50 {lab=vdd}
C {devices/lab_pin.sym} 1000 50 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 980 100 0 0 {name=l35 lab=vss}
N 1750 70 1750 50 {lab=vdd}
C {devices/lab_pin.sym} 1750 50 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1730 100 0 0 {name=l37 lab=vss}
N 1000 130 1000 200 {lab=q_n}
N 1000 200 1000 320 {lab=q_n}
N 1000 200 1500 200 {lab=q_n}
N 1500 200 1690 200 {lab=q_n}
N 1690 200 2200 200 {lab=q_n}
N 2200 200 2300 200 {lab=q_n}
N 1500 200 1500 320 {lab=q_n}
N 1250 320 1250 250 {lab=q_p}
N 1250 250 1440 250 {lab=q_p}
N 1440 250 1750 250 {lab=q_p}
N 1750 250 1950 250 {lab=q_p}
N 1950 250 2100 250 {lab=q_p}
N 1750 130 1750 250 {lab=q_p}
N 1750 250 1750 320 {lab=q_p}
N 1460 350 1440 350 {lab=q_p}
N 1440 350 1440 250 {lab=q_p}
N 1710 350 1690 350 {lab=q_n}
N 1690 350 1690 200 {lab=q_n}
N 1000 350 1110 350 {lab=vss}
C {devices/lab_pin.sym} 1110 350 0 1 {name=l38 lab=vss}
N 1250 350 1360 350 {lab=vss}
C {devices/lab_pin.sym} 1360 350 0 1 {name=l39 lab=vss}
N 1500 350 1610 350 {lab=vss}
C {devices/lab_pin.sym} 1610 350 0 1 {name=l40 lab=vss}
N 1750 350 1860 350 {lab=vss}
C {devices/lab_pin.sym} 1860 350 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 960 350 0 0 {name=l42 lab=i_p}
C {devices/lab_pin.sym} 1210 350 0 0 {name=l43 lab=i_n}
N 1000 380 1000 430 {lab=sB}
N 1000 430 1130 430 {lab=sB}
N 1130 430 1250 430 {lab=sB}
N 1250 380 1250 430 {lab=sB}
N 1130 430 1130 490 {lab=sB}
C {devices/lab_wire.sym} 1060 430 0 0 {name=l44 lab=sB}
N 1500 380 1500 430 {lab=hB}
N 1500 430 1630 430 {lab=hB}
N 1630 430 1750 430 {lab=hB}
N 1750 380 1750 430 {lab=hB}
N 1630 430 1630 490 {lab=hB}
C {devices/lab_wire.sym} 1560 430 0 0 {name=l45 lab=hB}
C {devices/lab_pin.sym} 1090 520 0 0 {name=l46 lab=ckn}
C {devices/lab_pin.sym} 1590 520 0 0 {name=l47 lab=ckp}
N 1130 520 1240 520 {lab=vss}
C {devices/lab_pin.sym} 1240 520 0 1 {name=l48 lab=vss}
N 1630 520 1740 520 {lab=vss}
C {devices/lab_pin.sym} 1740 520 0 1 {name=l49 lab=vss}
N 1130 550 1130 600 {lab=tB}
N 1130 600 1380 600 {lab=tB}
N 1380 600 1630 600 {lab=tB}
N 1630 550 1630 600 {lab=tB}
N 1380 600 1380 650 {lab=tB}
C {devices/lab_wire.sym} 1300 600 0 0 {name=l50 lab=tB}
C {devices/lab_pin.sym} 1340 680 0 0 {name=l51 lab=tailg}
N 1380 680 1380 710 {lab=vss}
N 1380 710 1380 730 {lab=vss}
C {devices/lab_pin.sym} 1380 730 0 0 {name=l52 lab=vss}
N 1950 310 1950 330 {lab=vss}
C {devices/lab_pin.sym} 1950 330 0 1 {name=l53 lab=vss}
N 2200 260 2200 280 {lab=vss}
C {devices/lab_pin.sym} 2200 280 0 1 {name=l54 lab=vss}
T {8 kohm lifts the clock bias 0.17 V over the tail gate} 320 110 0 0 0.2 0.2 {}
T {20 uA diode, 1:65 to each tail} 310 370 0 0 0.2 0.2 {}
T {holds the tails off in standby} 530 370 0 0 0.2 0.2 {}
T {510 fF against about 100 fF of clock gates} 320 -330 0 0 0.2 0.2 {}
T {21 kohm, corner far below 4.8 GHz} 515 -310 0 0 0.2 0.2 {}
T {wire load estimate} 725 -302 0 0 0.2 0.2 {}
T {wire load estimate} 725 -52 0 0 0.2 0.2 {}
T {450 ohm, 0.59 V swing at 1.3 mA} 1015 -560 0 0 0.2 0.2 {}
T {lvt keeps the three-high stack in saturation, 16 um holds the latch gain at 1.3 mA} 1020 -305 0 0 0.2 0.2 {}
T {hold pair as strong as the sense pair} 1520 -305 0 0 0.2 0.2 {}
T {wide for low overdrive, divides with 0.15 V of clock at ss} 1150 -135 0 0 0.2 0.2 {}
T {1.3 mA tail, 65x the diode, for fast edges into the converters} 1400 25 0 0 0.2 0.2 {}
T {wire load estimate} 1975 -402 0 0 0.2 0.2 {}
T {wire load estimate} 2225 -452 0 0 0.2 0.2 {}
T {450 ohm, 0.59 V swing at 1.3 mA} 1015 140 0 0 0.2 0.2 {}
T {lvt keeps the three-high stack in saturation, 16 um holds the latch gain at 1.3 mA} 1020 395 0 0 0.2 0.2 {}
T {hold pair as strong as the sense pair} 1520 395 0 0 0.2 0.2 {}
T {wide for low overdrive, divides with 0.15 V of clock at ss} 1150 565 0 0 0.2 0.2 {}
T {1.3 mA tail, 65x the diode, for fast edges into the converters} 1400 725 0 0 0.2 0.2 {}
T {wire load estimate} 1975 298 0 0 0.2 0.2 {}
T {wire load estimate} 2225 248 0 0 0.2 0.2 {}
