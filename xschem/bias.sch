v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {10 uA core branch, long for output resistance} 60 -570 0 0 0.2 0.2 {}
T {core pmos diode, 10 uA} 820 -570 0 0 0.2 0.2 {}
T {unit nmos, 10 uA} 160 50 0 0 0.2 0.2 {}
T {k = 4 against MN1} 820 110 0 0 0.2 0.2 {}
T {12 kOhm sets the 10 uA unit} 840 210 0 0 0.2 0.2 {}
T {wire load estimate} 240 250 0 0 0.2 0.2 {}
T {wire load estimate} 900 -450 0 0 0.2 0.2 {}
T {weak pull-up, under 1 uA} 1220 -570 0 0 0.2 0.2 {}
T {holds su low once the core runs} 1220 190 0 0 0.2 0.2 {}
T {kicks vpb low from zero current} 1420 -10 0 0 0.2 0.2 {}
T {logic inverter} 1780 -380 0 0 0.2 0.2 {}
T {40 uA, 4 units} 2320 190 0 0 0.2 0.2 {}
T {series switch, 5 mV at 40 uA} 2330 80 0 0 0.2 0.2 {}
T {20 uA, 2 units} 2770 190 0 0 0.2 0.2 {}
T {nmos switch because ibp_ilfd sits near 0.4 V} 2780 80 0 0 0.2 0.2 {}
T {20 uA, 2 units} 3270 -570 0 0 0.2 0.2 {}
T {lvt and wide, source near 0.9 V at ss} 3050 -300 0 0 0.2 0.2 {}
T {25 uA, 2.5 units} 3770 -570 0 0 0.2 0.2 {}
T {lvt and wide, source near 0.9 V at ss} 3550 -300 0 0 0.2 0.2 {}
T {20 uA, 2 units} 4270 -570 0 0 0.2 0.2 {}
T {series switch, off in standby} 4050 -300 0 0 0.2 0.2 {}
T {off in standby} 4970 -570 0 0 0.2 0.2 {}
T {20 uA, 2 units} 4970 -450 0 0 0.2 0.2 {}
T {vinj at 0.84 of the replica vgs above the tank} 5190 -360 0 0 0.2 0.2 {}
T {holds vinj against injection kick-back} 5390 -210 0 0 0.2 0.2 {}
T {wire load estimate} 5690 -180 0 0 0.2 0.2 {}
T {off in standby} 6070 -570 0 0 0.2 0.2 {}
T {0.85 V at 1.8 V, 5 uA} 6090 -450 0 0 0.2 0.2 {}
T {wire load estimate} 6170 -290 0 0 0.2 0.2 {}
T {vref = 0.491 vdd, 5 uA} 7230 -400 0 0 0.2 0.2 {}
T {off with cp_en} 7070 -100 0 0 0.2 0.2 {}
T {5 uA tail, half unit} 6960 -250 0 0 0.2 0.2 {}
T {off with cp_en} 6950 -80 0 0 0.2 0.2 {}
T {dominant pole, about 1 pF} 7410 -320 0 0 0.2 0.2 {}
T {clamps the gate off} 7330 -570 0 0 0.2 0.2 {}
T {1:1 copy of MVI, 26 uA} 7970 -570 0 0 0.2 0.2 {}
T {same segment as the filter R} 7750 70 0 0 0.2 0.2 {}
T {rcp = 2 R} 7750 160 0 0 0.2 0.2 {}
T {wire load estimate} 2380 -50 0 0 0.2 0.2 {}
T {wire load estimate} 2830 -50 0 0 0.2 0.2 {}
T {wire load estimate} 3330 -290 0 0 0.2 0.2 {}
T {wire load estimate} 3830 -290 0 0 0.2 0.2 {}
T {wire load estimate} 4330 -290 0 0 0.2 0.2 {}
T {wire load estimate} 8030 -290 0 0 0.2 0.2 {}
T {replica of the ilfd injection device, source at the tank level} 4790 -250 0 1 0.2 0.2 {}
T {replica of the ilfd pair at its 15 uA/um, sits at the tank common mode} 4790 -130 0 1 0.2 0.2 {}
T {lvt pair keeps the tail out of triode} 6590 -290 0 1 0.2 0.2 {}
T {ota load} 6640 -560 0 1 0.2 0.2 {}
T {26 uA into rcp} 7610 -440 0 1 0.2 0.2 {}
N 480 -700 480 -590 {lab=vdd}
N 720 -700 720 -590 {lab=vdd}
N 400 -560 480 -560 {lab=vdd}
N 400 -610 400 -560 {lab=vdd}
N 400 -610 480 -610 {lab=vdd}
N 720 -560 800 -560 {lab=vdd}
N 800 -610 800 -560 {lab=vdd}
N 720 -610 800 -610 {lab=vdd}
N 520 -560 680 -560 {lab=vpb}
N 640 -560 640 -500 {lab=vpb}
N 640 -500 720 -500 {lab=vpb}
N 480 -530 480 70 {lab=vnb}
N 720 -530 720 70 {lab=vpb}
N 520 100 680 100 {lab=vnb}
N 560 40 560 100 {lab=vnb}
N 480 40 560 40 {lab=vnb}
N 480 130 480 300 {lab=vss}
N 400 100 480 100 {lab=vss}
N 400 100 400 150 {lab=vss}
N 400 150 480 150 {lab=vss}
N 720 100 780 100 {lab=vss}
N 720 130 720 170 {lab=#net1}
N 720 230 720 300 {lab=vss}
N 360 0 480 0 {lab=vnb}
N 360 0 360 150 {lab=vnb}
N 360 210 360 300 {lab=vss}
N 720 -470 860 -470 {lab=vpb}
N 1120 -700 1120 -590 {lab=vdd}
N 1120 -560 1200 -560 {lab=vdd}
N 1200 -610 1200 -560 {lab=vdd}
N 1120 -610 1200 -610 {lab=vdd}
N 1060 -560 1080 -560 {lab=vss}
N 1120 210 1120 300 {lab=vss}
N 1060 180 1080 180 {lab=vnb}
N 1120 180 1200 180 {lab=vss}
N 1200 180 1200 230 {lab=vss}
N 1120 230 1200 230 {lab=vss}
N 1120 -530 1120 150 {lab=su}
N 1120 0 1280 0 {lab=su}
N 1320 -80 1320 -30 {lab=vpb}
N 1320 30 1320 300 {lab=vss}
N 1320 0 1400 0 {lab=vss}
N 1400 0 1400 50 {lab=vss}
N 1320 50 1400 50 {lab=vss}
N 1820 -700 1820 -330 {lab=vdd}
N 1820 -130 1820 300 {lab=vss}
N 1820 -270 1820 -190 {lab=act}
N 1760 -300 1780 -300 {lab=standby}
N 1760 -300 1760 -160 {lab=standby}
N 1760 -160 1780 -160 {lab=standby}
N 1820 -300 1900 -300 {lab=vdd}
N 1900 -350 1900 -300 {lab=vdd}
N 1820 -350 1900 -350 {lab=vdd}
N 1820 -160 1900 -160 {lab=vss}
N 1900 -160 1900 -110 {lab=vss}
N 1820 -110 1900 -110 {lab=vss}
N 1640 -230 1760 -230 {lab=standby}
N 1820 -230 2590 -230 {lab=act}
N 2590 -230 2590 60 {lab=act}
N 2220 210 2220 300 {lab=vss}
N 2160 180 2180 180 {lab=vnb}
N 2220 180 2300 180 {lab=vss}
N 2300 180 2300 230 {lab=vss}
N 2220 230 2300 230 {lab=vss}
N 2220 90 2220 150 {lab=#net2}
N 2220 60 2280 60 {lab=vss}
N 2080 60 2180 60 {lab=vco_en}
N 2220 -100 2220 30 {lab=ibp_vco}
N 2220 -100 2420 -100 {lab=ibp_vco}
N 2340 -100 2340 -70 {lab=ibp_vco}
N 2670 210 2670 300 {lab=vss}
N 2610 180 2630 180 {lab=vnb}
N 2670 180 2750 180 {lab=vss}
N 2750 180 2750 230 {lab=vss}
N 2670 230 2750 230 {lab=vss}
N 2670 90 2670 150 {lab=#net3}
N 2670 60 2730 60 {lab=vss}
N 2590 60 2630 60 {lab=act}
N 2670 -100 2670 30 {lab=ibp_ilfd}
N 2670 -100 2870 -100 {lab=ibp_ilfd}
N 2790 -100 2790 -70 {lab=ibp_ilfd}
N 3170 -700 3170 -590 {lab=vdd}
N 3110 -560 3130 -560 {lab=vpb}
N 3170 -560 3250 -560 {lab=vdd}
N 3250 -610 3250 -560 {lab=vdd}
N 3170 -610 3250 -610 {lab=vdd}
N 3170 -530 3170 -470 {lab=#net4}
N 3170 -440 3230 -440 {lab=vss}
N 3110 -440 3130 -440 {lab=vco_en}
N 3170 -410 3170 -340 {lab=ibn_bufd}
N 3170 -340 3370 -340 {lab=ibn_bufd}
N 3290 -340 3290 -310 {lab=ibn_bufd}
N 3670 -700 3670 -590 {lab=vdd}
N 3610 -560 3630 -560 {lab=vpb}
N 3670 -560 3750 -560 {lab=vdd}
N 3750 -610 3750 -560 {lab=vdd}
N 3670 -610 3750 -610 {lab=vdd}
N 3670 -530 3670 -470 {lab=#net5}
N 3670 -440 3730 -440 {lab=vss}
N 3510 -440 3630 -440 {lab=inj_bias_en}
N 3670 -410 3670 -340 {lab=ibn_bufi}
N 3670 -340 3870 -340 {lab=ibn_bufi}
N 3790 -340 3790 -310 {lab=ibn_bufi}
N 4170 -700 4170 -590 {lab=vdd}
N 4110 -560 4130 -560 {lab=vpb}
N 4170 -560 4250 -560 {lab=vdd}
N 4250 -610 4250 -560 {lab=vdd}
N 4170 -610 4250 -610 {lab=vdd}
N 4170 -530 4170 -470 {lab=#net6}
N 4170 -440 4230 -440 {lab=vdd}
N 4110 -440 4130 -440 {lab=standby}
N 4170 -410 4170 -340 {lab=ibn_cml}
N 4170 -340 4370 -340 {lab=ibn_cml}
N 4290 -340 4290 -310 {lab=ibn_cml}
N 4870 -700 4870 -590 {lab=vdd}
N 4870 -560 4950 -560 {lab=vdd}
N 4950 -610 4950 -560 {lab=vdd}
N 4870 -610 4950 -610 {lab=vdd}
N 4810 -560 4830 -560 {lab=standby}
N 4870 -530 4870 -470 {lab=#net7}
N 4810 -440 4830 -440 {lab=vpb}
N 4870 -440 4930 -440 {lab=vdd}
N 4870 -410 4870 -310 {lab=#net8}
N 4810 -280 4830 -280 {lab=#net8}
N 4810 -340 4810 -280 {lab=#net8}
N 4810 -340 4870 -340 {lab=#net8}
N 4870 -250 4870 -150 {lab=#net9}
N 4810 -120 4830 -120 {lab=#net9}
N 4810 -180 4810 -120 {lab=#net9}
N 4810 -180 4870 -180 {lab=#net9}
N 4870 -90 4870 300 {lab=vss}
N 4870 -280 4930 -280 {lab=vss}
N 4870 -120 4950 -120 {lab=vss}
N 4950 -120 4950 -70 {lab=vss}
N 4870 -70 4950 -70 {lab=vss}
N 4870 -380 5070 -380 {lab=#net8}
N 5070 -380 5070 -350 {lab=#net8}
N 5070 -290 5070 -260 {lab=vinj}
N 4870 -200 5070 -200 {lab=#net9}
N 5070 -280 5350 -280 {lab=vinj}
N 5350 -220 5350 300 {lab=vss}
N 5350 -280 5650 -280 {lab=vinj}
N 5650 -280 5650 -250 {lab=vinj}
N 5650 -190 5650 300 {lab=vss}
N 5650 -280 5750 -280 {lab=vinj}
N 5970 -700 5970 -590 {lab=vdd}
N 5970 -560 6050 -560 {lab=vdd}
N 6050 -610 6050 -560 {lab=vdd}
N 5970 -610 6050 -610 {lab=vdd}
N 5910 -560 5930 -560 {lab=standby}
N 5970 -530 5970 -470 {lab=#net10}
N 5970 -410 5970 -370 {lab=vpreset}
N 5970 -310 5970 300 {lab=vss}
N 5970 -390 6130 -390 {lab=vpreset}
N 6130 -390 6130 -360 {lab=vpreset}
N 6130 -300 6130 300 {lab=vss}
N 6130 -390 6230 -390 {lab=vpreset}
N 6730 -700 6730 -590 {lab=vdd}
N 6970 -700 6970 -590 {lab=vdd}
N 6650 -560 6730 -560 {lab=vdd}
N 6650 -610 6650 -560 {lab=vdd}
N 6650 -610 6730 -610 {lab=vdd}
N 6970 -560 7050 -560 {lab=vdd}
N 7050 -610 7050 -560 {lab=vdd}
N 6970 -610 7050 -610 {lab=vdd}
N 6770 -560 6930 -560 {lab=#net11}
N 6810 -560 6810 -500 {lab=#net11}
N 6730 -500 6810 -500 {lab=#net11}
N 6730 -530 6730 -410 {lab=#net11}
N 6970 -530 6970 -410 {lab=oa_out}
N 6730 -350 6730 -320 {lab=#net12}
N 6730 -320 6970 -320 {lab=#net12}
N 6970 -350 6970 -320 {lab=#net12}
N 6730 -380 6790 -380 {lab=vss}
N 6910 -380 6970 -380 {lab=vss}
N 6850 -320 6850 -270 {lab=#net12}
N 6850 -210 6850 -150 {lab=#net13}
N 6790 -240 6810 -240 {lab=vnb}
N 6850 -240 6910 -240 {lab=vss}
N 6850 -90 6850 -70 {lab=vss}
N 6850 -120 6930 -120 {lab=vss}
N 6930 -120 6930 -70 {lab=vss}
N 6850 -70 6930 -70 {lab=vss}
N 6710 -120 6810 -120 {lab=cp_en}
N 7110 -440 7110 -420 {lab=vdd}
N 7110 -360 7110 -330 {lab=vref}
N 7110 -270 7110 -220 {lab=#net14}
N 7110 -160 7110 -130 {lab=vss}
N 7110 -190 7190 -190 {lab=vss}
N 7190 -190 7190 -140 {lab=vss}
N 7110 -140 7190 -140 {lab=vss}
N 7050 -190 7070 -190 {lab=cp_en}
N 7050 -350 7110 -350 {lab=vref}
N 7050 -380 7050 -350 {lab=vref}
N 7010 -380 7050 -380 {lab=vref}
N 6970 -470 7750 -470 {lab=oa_out}
N 7450 -470 7450 -430 {lab=oa_out}
N 7450 -370 7450 -340 {lab=vdd}
N 7230 -700 7230 -590 {lab=vdd}
N 7230 -560 7310 -560 {lab=vdd}
N 7310 -610 7310 -560 {lab=vdd}
N 7230 -610 7310 -610 {lab=vdd}
N 7170 -560 7190 -560 {lab=cp_en}
N 7230 -530 7230 -470 {lab=oa_out}
N 7630 -700 7630 -590 {lab=vdd}
N 7870 -700 7870 -590 {lab=vdd}
N 7550 -560 7630 -560 {lab=vdd}
N 7550 -610 7550 -560 {lab=vdd}
N 7550 -610 7630 -610 {lab=vdd}
N 7870 -560 7950 -560 {lab=vdd}
N 7950 -610 7950 -560 {lab=vdd}
N 7870 -610 7950 -610 {lab=vdd}
N 7670 -560 7830 -560 {lab=oa_out}
N 7750 -560 7750 -470 {lab=oa_out}
N 7630 -530 7630 10 {lab=vfb}
N 7630 70 7630 100 {lab=#net15}
N 7630 160 7630 300 {lab=vss}
N 6610 -40 7630 -40 {lab=vfb}
N 6610 -380 6610 -40 {lab=vfb}
N 6610 -380 6690 -380 {lab=vfb}
N 7870 -530 7870 -340 {lab=ibn_cp}
N 7870 -340 8070 -340 {lab=ibn_cp}
N 7990 -340 7990 -310 {lab=ibn_cp}
N 0 -700 480 -700 {lab=vdd}
N 480 -700 720 -700 {lab=vdd}
N 720 -700 1120 -700 {lab=vdd}
N 1120 -700 1820 -700 {lab=vdd}
N 1820 -700 3170 -700 {lab=vdd}
N 3170 -700 3670 -700 {lab=vdd}
N 3670 -700 4170 -700 {lab=vdd}
N 4170 -700 4870 -700 {lab=vdd}
N 4870 -700 5970 -700 {lab=vdd}
N 5970 -700 6730 -700 {lab=vdd}
N 6730 -700 6970 -700 {lab=vdd}
N 6970 -700 7230 -700 {lab=vdd}
N 7230 -700 7630 -700 {lab=vdd}
N 7630 -700 7870 -700 {lab=vdd}
N 0 300 360 300 {lab=vss}
N 360 300 480 300 {lab=vss}
N 480 300 720 300 {lab=vss}
N 720 300 1120 300 {lab=vss}
N 1120 300 1320 300 {lab=vss}
N 1320 300 1820 300 {lab=vss}
N 1820 300 2220 300 {lab=vss}
N 2220 300 2670 300 {lab=vss}
N 2670 300 4870 300 {lab=vss}
N 4870 300 5350 300 {lab=vss}
N 5350 300 5650 300 {lab=vss}
N 5650 300 5970 300 {lab=vss}
N 5970 300 6130 300 {lab=vss}
N 6130 300 7630 300 {lab=vss}
C {devices/iopin.sym} 0 -700 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 300 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 1640 -230 0 0 {name=p3 lab=standby}
C {devices/ipin.sym} 2080 60 0 0 {name=p4 lab=vco_en}
C {devices/ipin.sym} 3510 -440 0 0 {name=p5 lab=inj_bias_en}
C {devices/ipin.sym} 6710 -120 0 0 {name=p6 lab=cp_en}
C {devices/opin.sym} 2420 -100 0 0 {name=p7 lab=ibp_vco}
C {devices/opin.sym} 2870 -100 0 0 {name=p8 lab=ibp_ilfd}
C {devices/opin.sym} 3370 -340 0 0 {name=p9 lab=ibn_bufd}
C {devices/opin.sym} 3870 -340 0 0 {name=p10 lab=ibn_bufi}
C {devices/opin.sym} 4370 -340 0 0 {name=p11 lab=ibn_cml}
C {devices/opin.sym} 8070 -340 0 0 {name=p12 lab=ibn_cp}
C {devices/opin.sym} 6230 -390 0 0 {name=p13 lab=vpreset}
C {devices/opin.sym} 5750 -280 0 0 {name=p14 lab=vinj}
C {sky130_fd_pr/pfet_01v8.sym} 500 -560 0 1 {name=MP1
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -560 0 0 {name=MP2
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
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 1 {name=MN1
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
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MN2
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
C {sky130_fd_pr/res_high_po_0p69.sym} 720 200 0 0 {name=RS
L=24.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/capa.sym} 360 180 0 0 {name=Cw1 value=5f}
C {devices/capa.sym} 860 -440 0 0 {name=Cw2 value=5f}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -560 0 0 {name=MSU1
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 180 0 0 {name=MSU2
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MSU3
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
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MPIACT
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
C {sky130_fd_pr/nfet_01v8.sym} 1800 -160 0 0 {name=MNIACT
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
C {sky130_fd_pr/nfet_01v8.sym} 2200 180 0 0 {name=MNOVCO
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
C {sky130_fd_pr/nfet_01v8.sym} 2200 60 0 0 {name=MSVCO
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
C {sky130_fd_pr/nfet_01v8.sym} 2650 180 0 0 {name=MNOILFD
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
C {sky130_fd_pr/nfet_01v8.sym} 2650 60 0 0 {name=MSILFD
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
C {sky130_fd_pr/pfet_01v8.sym} 3150 -560 0 0 {name=MPOBUFD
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3150 -440 0 0 {name=MSBUFD
L=0.15
W=4
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3650 -560 0 0 {name=MPOBUFI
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3650 -440 0 0 {name=MSBUFI
L=0.15
W=4
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4150 -560 0 0 {name=MPOCML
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
C {sky130_fd_pr/pfet_01v8.sym} 4150 -440 0 0 {name=MSCML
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
C {sky130_fd_pr/pfet_01v8.sym} 5950 -560 0 0 {name=MPSPRE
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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5970 -440 0 0 {name=RPRE1
L=33.05
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5970 -340 0 0 {name=RPRE2
L=29.95
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 4850 -560 0 0 {name=MPSINJ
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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5070 -320 0 0 {name=RINJ1
L=10.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5070 -230 0 0 {name=RINJ2
L=52.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5350 -250 0 0 {name=CINJ model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 7110 -390 0 0 {name=RREF1
L=31.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 7110 -300 0 0 {name=RREF2
L=31.25
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 7090 -190 0 0 {name=MSREF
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6710 -380 0 0 {name=MA1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6990 -380 0 1 {name=MA2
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
C {sky130_fd_pr/pfet_01v8.sym} 6750 -560 0 1 {name=MA3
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
C {sky130_fd_pr/pfet_01v8.sym} 6950 -560 0 0 {name=MA4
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
C {sky130_fd_pr/nfet_01v8.sym} 6830 -240 0 0 {name=MA5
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
C {sky130_fd_pr/nfet_01v8.sym} 6830 -120 0 0 {name=MSOA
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 7450 -400 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 7210 -560 0 0 {name=MPC_OA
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
C {sky130_fd_pr/pfet_01v8.sym} 7650 -560 0 1 {name=MVI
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
C {sky130_fd_pr/pfet_01v8.sym} 7850 -560 0 0 {name=MCP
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
C {sky130_fd_pr/res_high_po_1p41.sym} 7630 40 0 0 {name=RCP1
L=72.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 7630 130 0 0 {name=RCP2
L=72.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/capa.sym} 2340 -40 0 0 {name=Cw3 value=10f}
C {devices/capa.sym} 2790 -40 0 0 {name=Cw4 value=10f}
C {devices/capa.sym} 3290 -280 0 0 {name=Cw5 value=10f}
C {devices/capa.sym} 3790 -280 0 0 {name=Cw6 value=10f}
C {devices/capa.sym} 4290 -280 0 0 {name=Cw7 value=10f}
C {devices/capa.sym} 7990 -280 0 0 {name=Cw8 value=10f}
C {devices/capa.sym} 6130 -330 0 0 {name=Cw9 value=10f}
C {devices/capa.sym} 5650 -220 0 0 {name=Cw10 value=10f}
C {sky130_fd_pr/pfet_01v8.sym} 4850 -440 0 0 {name=MPRINJ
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
C {sky130_fd_pr/nfet_01v8.sym} 4850 -280 0 0 {name=MNRINJ1
L=0.15
W=8
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4850 -120 0 0 {name=MNRINJ2
L=0.15
W=1.35
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 100 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 200 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 -410 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 600 -560 0 0 {name=w4 sig_type=std_logic lab=vpb}
C {devices/lab_wire.sym} 600 100 0 0 {name=w5 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 1060 -560 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 180 0 0 {name=l7 sig_type=std_logic lab=vnb}
C {devices/lab_wire.sym} 1120 -300 0 0 {name=w8 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1320 -80 0 1 {name=l9 sig_type=std_logic lab=vpb}
C {devices/lab_wire.sym} 2000 -230 0 0 {name=w10 sig_type=std_logic lab=act}
C {devices/lab_pin.sym} 2160 180 0 0 {name=l11 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 2280 60 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2340 -10 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2610 180 0 0 {name=l14 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 2730 60 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2790 -10 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3110 -560 0 0 {name=l17 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 3230 -440 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3110 -440 0 0 {name=l19 sig_type=std_logic lab=vco_en}
C {devices/lab_pin.sym} 3290 -250 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3610 -560 0 0 {name=l21 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 3730 -440 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3790 -250 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4110 -560 0 0 {name=l24 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 4230 -440 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4110 -440 0 0 {name=l26 sig_type=std_logic lab=standby}
C {devices/lab_pin.sym} 4290 -250 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4810 -560 0 0 {name=l28 sig_type=std_logic lab=standby}
C {devices/lab_pin.sym} 4810 -440 0 0 {name=l29 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 4930 -440 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4930 -280 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5050 -320 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5050 -230 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5910 -560 0 0 {name=l34 sig_type=std_logic lab=standby}
C {devices/lab_pin.sym} 5950 -440 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5950 -340 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6790 -380 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6910 -380 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6790 -240 0 0 {name=l39 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 6910 -240 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6850 -70 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7110 -440 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7090 -390 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7090 -300 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7110 -130 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7050 -190 0 0 {name=l46 sig_type=std_logic lab=cp_en}
C {devices/lab_wire.sym} 7090 -350 0 0 {name=w47 sig_type=std_logic lab=vref}
C {devices/lab_wire.sym} 7030 -470 0 0 {name=w48 sig_type=std_logic lab=oa_out}
C {devices/lab_pin.sym} 7450 -340 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7170 -560 0 0 {name=l50 sig_type=std_logic lab=cp_en}
C {devices/lab_pin.sym} 7610 40 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7610 130 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 7450 -40 0 0 {name=w53 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 7990 -250 0 1 {name=l54 sig_type=std_logic lab=vss}
