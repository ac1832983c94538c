v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 100 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 100 -1170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 100 -900 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 100 -640 0 0 {name=p4 lab=icp0}
C {devices/ipin.sym} 100 -380 0 0 {name=p5 lab=icp1}
C {devices/ipin.sym} 100 -1100 0 0 {name=p6 lab=ibn}
C {devices/ipin.sym} 100 120 0 0 {name=p7 lab=up}
C {devices/ipin.sym} 100 70 0 0 {name=p8 lab=upb}
C {devices/ipin.sym} 100 350 0 0 {name=p9 lab=dn}
C {devices/ipin.sym} 100 300 0 0 {name=p10 lab=dnb}
C {devices/iopin.sym} 3100 210 0 0 {name=p11 lab=vctrl}
C {sky130_fd_pr/pfet_01v8.sym} 280 -950 0 0 {name=MPIEN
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
C {sky130_fd_pr/nfet_01v8.sym} 280 -850 0 0 {name=MNIEN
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
C {sky130_fd_pr/pfet_01v8.sym} 280 -690 0 0 {name=MPIC0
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
C {sky130_fd_pr/nfet_01v8.sym} 280 -590 0 0 {name=MNIC0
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
C {sky130_fd_pr/pfet_01v8.sym} 280 -430 0 0 {name=MPIC1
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
C {sky130_fd_pr/nfet_01v8.sym} 280 -330 0 0 {name=MNIC1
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
C {sky130_fd_pr/nfet_01v8.sym} 780 -560 0 0 {name=MNRC
L=0.5
W=4
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 780 -470 0 0 {name=MNR
L=0.5
W=4
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -560 0 0 {name=MNB2C
L=0.5
W=4
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -470 0 0 {name=MNB2
L=0.5
W=4
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -800 0 0 {name=MPRC
L=0.5
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -900 0 0 {name=MPR
L=0.5
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -900 0 0 {name=MPB3
L=0.5
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -470 0 0 {name=MNCB
L=0.5
W=0.6
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -470 0 0 {name=MNB4
L=0.5
W=4
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -900 0 0 {name=MPCB
L=0.5
W=1.2
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 560 -470 0 0 {name=MNOFF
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
C {sky130_fd_pr/pfet_01v8.sym} 1330 -740 0 0 {name=MPOFF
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
C {sky130_fd_pr/nfet_01v8.sym} 2380 -880 0 0 {name=MNTN0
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
C {sky130_fd_pr/pfet_01v8.sym} 2680 -880 2 1 {name=MPTN0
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
C {sky130_fd_pr/nfet_01v8.sym} 2480 -750 0 0 {name=MNCN0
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
C {sky130_fd_pr/nfet_01v8.sym} 2380 -560 0 0 {name=MNTN1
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
C {sky130_fd_pr/pfet_01v8.sym} 2680 -560 2 1 {name=MPTN1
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
C {sky130_fd_pr/nfet_01v8.sym} 2480 -430 0 0 {name=MNCN1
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
C {sky130_fd_pr/nfet_01v8.sym} 2980 -880 0 0 {name=MNTP0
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
C {sky130_fd_pr/pfet_01v8.sym} 3280 -880 2 1 {name=MPTP0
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
C {sky130_fd_pr/pfet_01v8.sym} 3560 -870 0 0 {name=MPCP0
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
C {sky130_fd_pr/nfet_01v8.sym} 2980 -560 0 0 {name=MNTP1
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
C {sky130_fd_pr/pfet_01v8.sym} 3280 -560 2 1 {name=MPTP1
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
C {sky130_fd_pr/pfet_01v8.sym} 3560 -550 0 0 {name=MPCP1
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
C {sky130_fd_pr/nfet_01v8.sym} 1080 540 0 0 {name=MNS
L=0.5
W=30
nf=15
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1280 540 0 0 {name=MNS0
L=0.5
W=10
nf=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1480 540 0 0 {name=MNS1
L=0.5
W=20
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1280 420 0 0 {name=MNSC
L=0.5
W=30
nf=15
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 300 0 0 {name=MDN
L=0.15
W=16
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 300 0 0 {name=MDNB
L=0.15
W=16
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -120 0 0 {name=MPS
L=0.5
W=120
nf=30
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -120 0 0 {name=MPS0
L=0.5
W=40
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -120 0 0 {name=MPS1
L=0.5
W=80
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MPSC
L=0.5
W=120
nf=30
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 120 0 0 {name=MUP
L=0.35
W=32
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 120 0 0 {name=MUPB
L=0.35
W=32
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2620 800 0 1 {name=MA1
L=1
W=80
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 800 0 0 {name=MA2
L=1
W=80
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 560 0 0 {name=MA3
L=1
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2320 560 0 1 {name=MA4
L=1
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2430 920 0 0 {name=MA5
L=0.5
W=8
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 270 0 0 {name=CDUM model=cap_mim_m3_1 W=27.25 L=27.25 MF=1 spiceprefix=X}
C {devices/capa.sym} 2900 240 0 0 {name=Cw1 value=10f}
C {devices/capa.sym} 1600 390 0 0 {name=Cw2 value=5f}
C {devices/capa.sym} 1600 90 0 0 {name=Cw3 value=5f}
C {devices/capa.sym} 1700 270 0 0 {name=Cw4 value=5f}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -900 0 0 {name=MPST
L=8
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1980 460 0 0 {name=MPH
L=0.5
W=1
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1980 560 0 0 {name=MPHD
L=0.5
W=4
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1980 680 0 0 {name=MNHD
L=8
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1980 780 0 0 {name=MNH
L=0.5
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
N 100 -900 240 -900 {lab=en}
N 260 -950 240 -950 {lab=en}
N 240 -950 240 -900 {lab=en}
N 240 -900 240 -850 {lab=en}
N 240 -850 260 -850 {lab=en}
N 300 -950 300 -980 {lab=vdd}
N 300 -980 300 -1000 {lab=vdd}
C {devices/lab_pin.sym} 300 -1000 0 1 {name=l1 lab=vdd}
N 300 -850 300 -820 {lab=vss}
N 300 -820 300 -800 {lab=vss}
C {devices/lab_pin.sym} 300 -800 0 0 {name=l2 lab=vss}
N 300 -920 300 -900 {lab=en_b}
N 300 -900 300 -880 {lab=en_b}
N 300 -900 420 -900 {lab=en_b}
C {devices/lab_pin.sym} 420 -900 0 1 {name=l3 lab=en_b}
N 100 -640 240 -640 {lab=icp0}
N 260 -690 240 -690 {lab=icp0}
N 240 -690 240 -640 {lab=icp0}
N 240 -640 240 -590 {lab=icp0}
N 240 -590 260 -590 {lab=icp0}
N 300 -690 300 -720 {lab=vdd}
N 300 -720 300 -740 {lab=vdd}
C {devices/lab_pin.sym} 300 -740 0 1 {name=l4 lab=vdd}
N 300 -590 300 -560 {lab=vss}
N 300 -560 300 -540 {lab=vss}
C {devices/lab_pin.sym} 300 -540 0 0 {name=l5 lab=vss}
N 300 -660 300 -640 {lab=icp0_b}
N 300 -640 300 -620 {lab=icp0_b}
N 300 -640 420 -640 {lab=icp0_b}
C {devices/lab_pin.sym} 420 -640 0 1 {name=l6 lab=icp0_b}
N 100 -380 240 -380 {lab=icp1}
N 260 -430 240 -430 {lab=icp1}
N 240 -430 240 -380 {lab=icp1}
N 240 -380 240 -330 {lab=icp1}
N 240 -330 260 -330 {lab=icp1}
N 300 -430 300 -460 {lab=vdd}
N 300 -460 300 -480 {lab=vdd}
C {devices/lab_pin.sym} 300 -480 0 1 {name=l7 lab=vdd}
N 300 -330 300 -300 {lab=vss}
N 300 -300 300 -280 {lab=vss}
C {devices/lab_pin.sym} 300 -280 0 0 {name=l8 lab=vss}
N 300 -400 300 -380 {lab=icp1_b}
N 300 -380 300 -360 {lab=icp1_b}
N 300 -380 420 -380 {lab=icp1_b}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l9 lab=icp1_b}
N 100 -1100 580 -1100 {lab=ibn}
N 580 -1100 580 -620 {lab=ibn}
N 580 -620 700 -620 {lab=ibn}
N 700 -620 800 -620 {lab=ibn}
N 580 -620 580 -500 {lab=ibn}
N 800 -620 800 -590 {lab=ibn}
N 700 -620 700 -470 {lab=ibn}
N 700 -470 760 -470 {lab=ibn}
C {devices/lab_pin.sym} 760 -560 0 0 {name=l10 lab=vcn}
N 800 -560 910 -560 {lab=vss}
C {devices/lab_pin.sym} 910 -560 0 1 {name=l11 lab=vss}
N 800 -530 800 -500 {lab=nr1}
C {devices/lab_wire.sym} 800 -510 0 0 {name=l12 lab=nr1}
N 800 -470 800 -440 {lab=vss}
N 800 -440 800 -420 {lab=vss}
C {devices/lab_pin.sym} 800 -420 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 540 -470 0 0 {name=l14 lab=en_b}
N 580 -470 580 -440 {lab=vss}
N 580 -440 580 -420 {lab=vss}
C {devices/lab_pin.sym} 580 -420 0 0 {name=l15 lab=vss}
N 1100 -900 1100 -930 {lab=vdd}
N 1100 -930 1100 -950 {lab=vdd}
C {devices/lab_pin.sym} 1100 -950 0 1 {name=l16 lab=vdd}
N 1100 -870 1100 -830 {lab=pr1}
C {devices/lab_wire.sym} 1100 -840 0 0 {name=l17 lab=pr1}
N 1100 -800 1210 -800 {lab=vdd}
C {devices/lab_pin.sym} 1210 -800 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1060 -800 0 0 {name=l19 lab=vcp}
N 1060 -900 1000 -900 {lab=vbp}
N 1000 -900 1000 -700 {lab=vbp}
N 1000 -700 1100 -700 {lab=vbp}
N 1100 -770 1100 -700 {lab=vbp}
N 1100 -700 1100 -590 {lab=vbp}
N 1100 -700 1350 -700 {lab=vbp}
N 1350 -700 1430 -700 {lab=vbp}
C {devices/lab_pin.sym} 1430 -700 0 1 {name=l20 lab=vbp}
N 1350 -710 1350 -700 {lab=vbp}
N 1350 -740 1350 -770 {lab=vdd}
N 1350 -770 1350 -790 {lab=vdd}
C {devices/lab_pin.sym} 1350 -790 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1310 -740 0 0 {name=l22 lab=en}
C {devices/lab_pin.sym} 1060 -560 0 0 {name=l23 lab=vcn}
N 1100 -560 1210 -560 {lab=vss}
C {devices/lab_pin.sym} 1210 -560 0 1 {name=l24 lab=vss}
N 1100 -530 1100 -500 {lab=nb2}
C {devices/lab_wire.sym} 1100 -510 0 0 {name=l25 lab=nb2}
C {devices/lab_pin.sym} 1060 -470 0 0 {name=l26 lab=ibn}
N 1100 -470 1100 -440 {lab=vss}
N 1100 -440 1100 -420 {lab=vss}
C {devices/lab_pin.sym} 1100 -420 0 0 {name=l27 lab=vss}
N 1500 -900 1500 -930 {lab=vdd}
N 1500 -930 1500 -950 {lab=vdd}
C {devices/lab_pin.sym} 1500 -950 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1460 -900 0 0 {name=l29 lab=vbp}
N 1500 -870 1500 -850 {lab=vcn}
N 1500 -850 1500 -700 {lab=vcn}
N 1500 -700 1500 -540 {lab=vcn}
N 1500 -540 1500 -500 {lab=vcn}
N 1500 -850 1770 -850 {lab=vcn}
N 1770 -870 1770 -850 {lab=vcn}
N 1500 -700 1580 -700 {lab=vcn}
C {devices/lab_pin.sym} 1580 -700 0 1 {name=l30 lab=vcn}
N 1460 -470 1440 -470 {lab=vcn}
N 1440 -470 1440 -540 {lab=vcn}
N 1440 -540 1500 -540 {lab=vcn}
N 1500 -470 1500 -440 {lab=vss}
N 1500 -440 1500 -420 {lab=vss}
C {devices/lab_pin.sym} 1500 -420 0 0 {name=l31 lab=vss}
N 1770 -900 1770 -930 {lab=vdd}
N 1770 -930 1770 -950 {lab=vdd}
C {devices/lab_pin.sym} 1770 -950 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1730 -900 0 0 {name=l33 lab=en_b}
N 2000 -900 2000 -930 {lab=vdd}
N 2000 -930 2000 -950 {lab=vdd}
C {devices/lab_pin.sym} 2000 -950 0 1 {name=l34 lab=vdd}
N 1960 -900 1940 -900 {lab=vcp}
N 1940 -900 1940 -840 {lab=vcp}
N 1940 -840 2000 -840 {lab=vcp}
N 2000 -870 2000 -840 {lab=vcp}
N 2000 -840 2000 -700 {lab=vcp}
N 2000 -700 2000 -500 {lab=vcp}
N 2000 -700 2080 -700 {lab=vcp}
C {devices/lab_pin.sym} 2080 -700 0 1 {name=l35 lab=vcp}
C {devices/lab_pin.sym} 1960 -470 0 0 {name=l36 lab=ibn}
N 2000 -470 2000 -440 {lab=vss}
N 2000 -440 2000 -420 {lab=vss}
C {devices/lab_pin.sym} 2000 -420 0 0 {name=l37 lab=vss}
N 2400 -910 2400 -940 {lab=ibn}
N 2400 -940 2550 -940 {lab=ibn}
N 2550 -940 2700 -940 {lab=ibn}
N 2700 -940 2700 -910 {lab=ibn}
N 2550 -940 2550 -960 {lab=ibn}
C {devices/lab_pin.sym} 2550 -960 0 1 {name=l38 lab=ibn}
N 2400 -850 2400 -820 {lab=gn0}
N 2700 -850 2700 -820 {lab=gn0}
N 2400 -880 2510 -880 {lab=vss}
C {devices/lab_pin.sym} 2510 -880 0 1 {name=l39 lab=vss}
N 2700 -880 2810 -880 {lab=vdd}
C {devices/lab_pin.sym} 2810 -880 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 2360 -880 0 0 {name=l41 lab=icp0}
C {devices/lab_pin.sym} 2660 -880 0 0 {name=l42 lab=icp0_b}
N 2400 -820 2500 -820 {lab=gn0}
N 2500 -820 2700 -820 {lab=gn0}
N 2700 -820 2800 -820 {lab=gn0}
C {devices/lab_pin.sym} 2800 -820 0 1 {name=l43 lab=gn0}
N 2500 -820 2500 -780 {lab=gn0}
C {devices/lab_pin.sym} 2460 -750 0 0 {name=l44 lab=icp0_b}
N 2500 -750 2500 -720 {lab=vss}
N 2500 -720 2500 -700 {lab=vss}
C {devices/lab_pin.sym} 2500 -700 0 0 {name=l45 lab=vss}
N 2400 -590 2400 -620 {lab=ibn}
N 2400 -620 2550 -620 {lab=ibn}
N 2550 -620 2700 -620 {lab=ibn}
N 2700 -620 2700 -590 {lab=ibn}
N 2550 -620 2550 -640 {lab=ibn}
C {devices/lab_pin.sym} 2550 -640 0 1 {name=l46 lab=ibn}
N 2400 -530 2400 -500 {lab=gn1}
N 2700 -530 2700 -500 {lab=gn1}
N 2400 -560 2510 -560 {lab=vss}
C {devices/lab_pin.sym} 2510 -560 0 1 {name=l47 lab=vss}
N 2700 -560 2810 -560 {lab=vdd}
C {devices/lab_pin.sym} 2810 -560 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 2360 -560 0 0 {name=l49 lab=icp1}
C {devices/lab_pin.sym} 2660 -560 0 0 {name=l50 lab=icp1_b}
N 2400 -500 2500 -500 {lab=gn1}
N 2500 -500 2700 -500 {lab=gn1}
N 2700 -500 2800 -500 {lab=gn1}
C {devices/lab_pin.sym} 2800 -500 0 1 {name=l51 lab=gn1}
N 2500 -500 2500 -460 {lab=gn1}
C {devices/lab_pin.sym} 2460 -430 0 0 {name=l52 lab=icp1_b}
N 2500 -430 2500 -400 {lab=vss}
N 2500 -400 2500 -380 {lab=vss}
C {devices/lab_pin.sym} 2500 -380 0 0 {name=l53 lab=vss}
N 3000 -910 3000 -940 {lab=vbp}
N 3000 -940 3150 -940 {lab=vbp}
N 3150 -940 3300 -940 {lab=vbp}
N 3300 -940 3300 -910 {lab=vbp}
N 3150 -940 3150 -960 {lab=vbp}
C {devices/lab_pin.sym} 3150 -960 0 1 {name=l54 lab=vbp}
N 3000 -850 3000 -820 {lab=gp0}
N 3300 -850 3300 -820 {lab=gp0}
N 3000 -880 3110 -880 {lab=vss}
C {devices/lab_pin.sym} 3110 -880 0 1 {name=l55 lab=vss}
N 3300 -880 3410 -880 {lab=vdd}
C {devices/lab_pin.sym} 3410 -880 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 2960 -880 0 0 {name=l57 lab=icp0}
C {devices/lab_pin.sym} 3260 -880 0 0 {name=l58 lab=icp0_b}
N 3000 -820 3300 -820 {lab=gp0}
N 3300 -820 3580 -820 {lab=gp0}
N 3580 -820 3680 -820 {lab=gp0}
C {devices/lab_pin.sym} 3680 -820 0 1 {name=l59 lab=gp0}
N 3580 -840 3580 -820 {lab=gp0}
C {devices/lab_pin.sym} 3540 -870 0 0 {name=l60 lab=icp0}
N 3580 -870 3580 -900 {lab=vdd}
N 3580 -900 3580 -920 {lab=vdd}
C {devices/lab_pin.sym} 3580 -920 0 1 {name=l61 lab=vdd}
N 3000 -590 3000 -620 {lab=vbp}
N 3000 -620 3150 -620 {lab=vbp}
N 3150 -620 3300 -620 {lab=vbp}
N 3300 -620 3300 -590 {lab=vbp}
N 3150 -620 3150 -640 {lab=vbp}
C {devices/lab_pin.sym} 3150 -640 0 1 {name=l62 lab=vbp}
N 3000 -530 3000 -500 {lab=gp1}
N 3300 -530 3300 -500 {lab=gp1}
N 3000 -560 3110 -560 {lab=vss}
C {devices/lab_pin.sym} 3110 -560 0 1 {name=l63 lab=vss}
N 3300 -560 3410 -560 {lab=vdd}
C {devices/lab_pin.sym} 3410 -560 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 2960 -560 0 0 {name=l65 lab=icp1}
C {devices/lab_pin.sym} 3260 -560 0 0 {name=l66 lab=icp1_b}
N 3000 -500 3300 -500 {lab=gp1}
N 3300 -500 3580 -500 {lab=gp1}
N 3580 -500 3680 -500 {lab=gp1}
C {devices/lab_pin.sym} 3680 -500 0 1 {name=l67 lab=gp1}
N 3580 -520 3580 -500 {lab=gp1}
C {devices/lab_pin.sym} 3540 -550 0 0 {name=l68 lab=icp1}
N 3580 -550 3580 -580 {lab=vdd}
N 3580 -580 3580 -600 {lab=vdd}
C {devices/lab_pin.sym} 3580 -600 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1060 -120 0 0 {name=l70 lab=vbp}
C {devices/lab_pin.sym} 1260 -120 0 0 {name=l71 lab=gp0}
C {devices/lab_pin.sym} 1460 -120 0 0 {name=l72 lab=gp1}
N 1100 -120 1100 -150 {lab=vdd}
N 1100 -150 1100 -170 {lab=vdd}
C {devices/lab_pin.sym} 1100 -170 0 1 {name=l73 lab=vdd}
N 1300 -120 1300 -150 {lab=vdd}
N 1300 -150 1300 -170 {lab=vdd}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l74 lab=vdd}
N 1500 -120 1500 -150 {lab=vdd}
N 1500 -150 1500 -170 {lab=vdd}
C {devices/lab_pin.sym} 1500 -170 0 1 {name=l75 lab=vdd}
N 1100 -90 1100 -60 {lab=ps}
N 1300 -90 1300 -60 {lab=ps}
N 1500 -90 1500 -60 {lab=ps}
N 1100 -60 1300 -60 {lab=ps}
N 1300 -60 1500 -60 {lab=ps}
C {devices/lab_wire.sym} 1200 -60 0 0 {name=l76 lab=ps}
N 1300 -60 1300 -30 {lab=ps}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l77 lab=vcp}
N 1300 0 1410 0 {lab=vdd}
C {devices/lab_pin.sym} 1410 0 0 1 {name=l78 lab=vdd}
N 1300 30 1300 60 {lab=pcas}
N 1200 60 1300 60 {lab=pcas}
N 1300 60 1400 60 {lab=pcas}
N 1400 60 1600 60 {lab=pcas}
C {devices/lab_wire.sym} 1500 60 0 0 {name=l79 lab=pcas}
N 1200 60 1200 90 {lab=pcas}
N 1400 60 1400 90 {lab=pcas}
N 1200 120 1200 90 {lab=pcas}
N 1400 120 1400 90 {lab=pcas}
N 1600 120 1600 140 {lab=vss}
C {devices/lab_pin.sym} 1600 140 0 1 {name=l80 lab=vss}
N 100 120 1160 120 {lab=up}
N 100 70 1340 70 {lab=upb}
N 1340 70 1340 120 {lab=upb}
N 1340 120 1360 120 {lab=upb}
N 1200 150 1200 240 {lab=vdum}
N 1200 240 1200 270 {lab=vdum}
N 1400 150 1400 210 {lab=vctrl}
N 1400 210 1400 270 {lab=vctrl}
N 1400 210 2700 210 {lab=vctrl}
N 2700 210 2900 210 {lab=vctrl}
N 2900 210 3100 210 {lab=vctrl}
N 2900 270 2900 290 {lab=vss}
C {devices/lab_pin.sym} 2900 290 0 1 {name=l81 lab=vss}
N 100 300 1160 300 {lab=dnb}
N 100 350 1340 350 {lab=dn}
N 1340 350 1340 300 {lab=dn}
N 1340 300 1360 300 {lab=dn}
N 1200 300 1280 300 {lab=vss}
C {devices/lab_pin.sym} 1280 300 0 1 {name=l82 lab=vss}
N 1400 300 1510 300 {lab=vss}
C {devices/lab_pin.sym} 1510 300 0 1 {name=l83 lab=vss}
N 1200 330 1200 360 {lab=ncas}
N 1400 330 1400 360 {lab=ncas}
N 1200 360 1300 360 {lab=ncas}
N 1300 360 1400 360 {lab=ncas}
N 1400 360 1600 360 {lab=ncas}
C {devices/lab_wire.sym} 1500 360 0 0 {name=l84 lab=ncas}
N 1600 420 1600 440 {lab=vss}
C {devices/lab_pin.sym} 1600 440 0 1 {name=l85 lab=vss}
N 1300 360 1300 390 {lab=ncas}
C {devices/lab_pin.sym} 1260 420 0 0 {name=l86 lab=vcn}
N 1300 420 1410 420 {lab=vss}
C {devices/lab_pin.sym} 1410 420 0 1 {name=l87 lab=vss}
N 1300 450 1300 480 {lab=ns}
N 1100 480 1300 480 {lab=ns}
N 1300 480 1500 480 {lab=ns}
C {devices/lab_wire.sym} 1200 480 0 0 {name=l88 lab=ns}
N 1100 480 1100 510 {lab=ns}
N 1300 480 1300 510 {lab=ns}
N 1500 480 1500 510 {lab=ns}
C {devices/lab_pin.sym} 1060 540 0 0 {name=l89 lab=ibn}
C {devices/lab_pin.sym} 1260 540 0 0 {name=l90 lab=gn0}
C {devices/lab_pin.sym} 1460 540 0 0 {name=l91 lab=gn1}
N 1100 540 1100 570 {lab=vss}
N 1100 570 1100 590 {lab=vss}
C {devices/lab_pin.sym} 1100 590 0 0 {name=l92 lab=vss}
N 1300 540 1300 570 {lab=vss}
N 1300 570 1300 590 {lab=vss}
C {devices/lab_pin.sym} 1300 590 0 0 {name=l93 lab=vss}
N 1500 540 1500 570 {lab=vss}
N 1500 570 1500 590 {lab=vss}
C {devices/lab_pin.sym} 1500 590 0 0 {name=l94 lab=vss}
N 1200 240 1700 240 {lab=vdum}
N 1700 240 1900 240 {lab=vdum}
N 1900 240 2150 240 {lab=vdum}
C {devices/lab_wire.sym} 1300 240 0 0 {name=l95 lab=vdum}
N 1700 300 1700 320 {lab=vss}
C {devices/lab_pin.sym} 1700 320 0 1 {name=l96 lab=vss}
N 1900 300 1900 320 {lab=vss}
C {devices/lab_pin.sym} 1900 320 0 1 {name=l97 lab=vss}
N 2150 240 2150 620 {lab=vdum}
N 2150 620 2150 700 {lab=vdum}
N 2150 700 2240 700 {lab=vdum}
N 2240 700 2300 700 {lab=vdum}
N 2000 460 2000 430 {lab=vdd}
N 2000 430 2000 410 {lab=vdd}
C {devices/lab_pin.sym} 2000 410 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1960 460 0 0 {name=l99 lab=en}
N 2000 490 2000 530 {lab=hold_p}
C {devices/lab_wire.sym} 2000 510 0 0 {name=l100 lab=hold_p}
N 2000 560 2110 560 {lab=vdd}
C {devices/lab_pin.sym} 2110 560 0 1 {name=l101 lab=vdd}
N 2000 590 2000 620 {lab=vdum}
N 2000 620 2000 650 {lab=vdum}
N 2000 620 2150 620 {lab=vdum}
N 1960 560 1940 560 {lab=vdum}
N 1940 560 1940 620 {lab=vdum}
N 1940 620 1940 680 {lab=vdum}
N 1940 680 1960 680 {lab=vdum}
N 1940 620 2000 620 {lab=vdum}
N 2000 680 2110 680 {lab=vss}
C {devices/lab_pin.sym} 2110 680 0 1 {name=l102 lab=vss}
N 2000 710 2000 750 {lab=hold_n}
C {devices/lab_wire.sym} 2000 730 0 0 {name=l103 lab=hold_n}
C {devices/lab_pin.sym} 1960 780 0 0 {name=l104 lab=en_b}
N 2000 780 2000 810 {lab=vss}
N 2000 810 2000 830 {lab=vss}
C {devices/lab_pin.sym} 2000 830 0 0 {name=l105 lab=vss}
N 2300 560 2300 530 {lab=vdd}
N 2300 530 2300 510 {lab=vdd}
C {devices/lab_pin.sym} 2300 510 0 1 {name=l106 lab=vdd}
N 2600 560 2600 530 {lab=vdd}
N 2600 530 2600 510 {lab=vdd}
C {devices/lab_pin.sym} 2600 510 0 1 {name=l107 lab=vdd}
N 2340 560 2450 560 {lab=oa_d}
N 2450 560 2560 560 {lab=oa_d}
N 2600 590 2600 620 {lab=oa_d}
N 2600 620 2450 620 {lab=oa_d}
N 2450 620 2450 560 {lab=oa_d}
N 2600 620 2600 770 {lab=oa_d}
C {devices/lab_wire.sym} 2600 700 0 0 {name=l108 lab=oa_d}
N 2300 590 2300 700 {lab=vdum}
N 2300 700 2300 770 {lab=vdum}
N 2260 800 2240 800 {lab=vdum}
N 2240 800 2240 700 {lab=vdum}
N 2300 800 2600 800 {lab=vss}
C {devices/lab_wire.sym} 2470 800 0 0 {name=l109 lab=vss}
N 2700 210 2700 800 {lab=vctrl}
N 2700 800 2640 800 {lab=vctrl}
N 2300 830 2300 860 {lab=oa_tail}
N 2300 860 2450 860 {lab=oa_tail}
N 2450 860 2600 860 {lab=oa_tail}
N 2600 830 2600 860 {lab=oa_tail}
C {devices/lab_wire.sym} 2380 860 0 0 {name=l111 lab=oa_tail}
N 2450 860 2450 890 {lab=oa_tail}
C {devices/lab_pin.sym} 2410 920 0 0 {name=l112 lab=ibn}
N 2450 920 2450 950 {lab=vss}
N 2450 950 2450 970 {lab=vss}
C {devices/lab_pin.sym} 2450 970 0 0 {name=l113 lab=vss}
T {logic inverter} 420 -960 0 0 0.2 0.2 {}
T {wide-swing cascode reference} 830 -640 0 0 0.2 0.2 {}
T {26 uA reference, 2.5x to a unit} 830 -430 0 0 0.2 0.2 {}
T {26 uA into the pmos reference} 1130 -430 0 0 0.2 0.2 {}
T {26 uA pmos reference, 2.5x to a unit} 1130 -860 0 0 0.2 0.2 {}
T {26 uA into the cascode bias} 1530 -830 0 0 0.2 0.2 {}
T {vcn = vth + 2 vov} 1530 -430 0 0 0.2 0.2 {}
T {26 uA out of the cascode bias} 2030 -430 0 0 0.2 0.2 {}
T {vcp = vdd - vth - 2 vov} 2030 -860 0 0 0.2 0.2 {}
T {clamps the mirror off} 600 -405 0 0 0.2 0.2 {}
T {clamps the mirror off} 1380 -680 0 0 0.2 0.2 {}
T {code pass} 2610 -810 0 0 0.2 0.2 {}
T {code pass} 2610 -490 0 0 0.2 0.2 {}
T {code pass} 3210 -810 0 0 0.2 0.2 {}
T {code pass} 3210 -490 0 0 0.2 0.2 {}
T {three units, 0.75x} 1120 620 0 0 0.2 0.2 {}
T {one unit on icp0} 1320 620 0 0 0.2 0.2 {}
T {two units on icp1} 1520 620 0 0 0.2 0.2 {}
T {cascode, 390 uA at code 11} 1330 455 0 0 0.2 0.2 {}
T {lvt steering, 50 mV at 390 uA} 1430 330 0 0 0.2 0.2 {}
T {three units, 0.75x} 1120 -210 0 0 0.2 0.2 {}
T {one unit on icp0} 1320 -210 0 0 0.2 0.2 {}
T {two units on icp1} 1520 -210 0 0 0.2 0.2 {}
T {cascode, 390 uA at code 11} 1430 25 0 0 0.2 0.2 {}
T {lvt steering in its own well, 50 mV at 390 uA} 1430 155 0 0 0.2 0.2 {}
T {wide lvt pair, weak inversion down to 0.45 V} 2720 850 0 0 0.2 0.2 {}
T {lvt load keeps the pair saturated at 1.25 V} 2720 560 0 0 0.2 0.2 {}
T {52 uA tail covers the mismatch current} 2480 960 0 0 0.2 0.2 {}
T {absorbs steering transients, 1.5 pF} 1840 335 0 0 0.2 0.2 {}
T {wire load estimate} 2920 260 0 0 0.2 0.2 {}
T {wire load estimate} 1620 410 0 0 0.2 0.2 {}
T {wire load estimate} 1620 110 0 0 0.2 0.2 {}
T {wire load estimate} 1720 292 0 0 0.2 0.2 {}
T {start-up, about 3 uA into vcn so the cascode bias cannot rest with no current} 1780 -1000 0 0 0.2 0.2 {}
T {standby switch, long to keep its own leakage off vdum} 1640 470 0 0 0.2 0.2 {}
T {diode, with MNHD holds vdum at 0.84 to 0.94 V in standby} 1640 590 0 0 0.2 0.2 {}
T {long diode, 0.5 to 0.65 uA through the hold} 1680 700 0 0 0.2 0.2 {}
T {standby switch} 1780 800 0 0 0.2 0.2 {}
