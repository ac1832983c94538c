v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter, one gate load on ref} 220 -770 0 0 0.2 0.2 {}
T {input inverter, one gate load on fb} 220 1230 0 0 0.2 0.2 {}
T {input gate, arms on the input edge} 600 -650 0 0 0.2 0.2 {}
T {input gate, arms on the input edge} 600 1350 0 0 0.2 0.2 {}
T {state latch} 1200 -650 0 0 0.2 0.2 {}
T {state latch} 1200 1350 0 0 0.2 0.2 {}
T {state latch, cleared by reset} 1600 -650 0 0 0.2 0.2 {}
T {state latch, cleared by reset} 1600 1350 0 0 0.2 0.2 {}
T {output gate, drives 30 fF of drivers} 2300 -650 0 0 0.2 0.2 {}
T {output gate, drives 30 fF of drivers} 2300 1350 0 0 0.2 0.2 {}
T {first inverter of the upb path} 3410 -770 0 0 0.2 0.2 {}
T {first inverter of the dnb path} 3410 1230 0 0 0.2 0.2 {}
T {pass gate, matches one inverter} 3950 -840 0 0 0.2 0.2 {}
T {pass gate, matches one inverter} 3950 1160 0 0 0.2 0.2 {}
T {drives 95 fF of switch gate} 4760 -770 0 0 0.2 0.2 {}
T {drives 25 fF of switch gate} 4760 1230 0 0 0.2 0.2 {}
T {state copy, keeps the reset gate off yu} 210 230 0 0 0.2 0.2 {}
T {both states set} 600 350 0 0 0.2 0.2 {}
T {reset delay, lets the outputs settle before the reset at ff} 1340 360 0 0 0.2 0.2 {}
T {reset delay} 1740 360 0 0 0.2 0.2 {}
T {reset while en is low} 2200 350 0 0 0.2 0.2 {}
T {drives four reset inputs} 2710 230 0 0 0.2 0.2 {}
T {high while either output is on} 3200 350 0 0 0.2 0.2 {}
T {rc of about 0.7 ns} 3565 100 0 0 0.2 0.2 {}
T {110 fF with the flop input} 3565 320 0 0 0.2 0.2 {}
T {flop clocked by the reset, samples the later edge} 3800 -200 0 0 0.2 0.2 {}
T {1 um so the stage settles within the reset} 4300 -160 0 0 0.2 0.2 {}
T {output stage} 4900 -160 0 0 0.2 0.2 {}
T {wire load estimate} 4890 -870 0 0 0.2 0.2 {}
T {wire load estimate} 4940 -1270 0 0 0.2 0.2 {}
T {wire load estimate} 4890 1130 0 0 0.2 0.2 {}
T {wire load estimate} 4940 590 0 0 0.2 0.2 {}
T {wire load estimate} 5140 130 0 0 0.2 0.2 {}
T {wire load estimate} 2800 130 0 0 0.2 0.2 {}
T {wire load estimate} 2740 -270 0 0 0.2 0.2 {}
T {wire load estimate} 3490 630 0 0 0.2 0.2 {}
N 120 -1120 120 -1030 {lab=vdd}
N 120 -810 120 -500 {lab=vss}
N 120 -970 120 -870 {lab=#net1}
N 120 -1000 200 -1000 {lab=vdd}
N 200 -1050 200 -1000 {lab=vdd}
N 120 -1050 200 -1050 {lab=vdd}
N 120 -840 200 -840 {lab=vss}
N 200 -840 200 -790 {lab=vss}
N 120 -790 200 -790 {lab=vss}
N 60 -1000 80 -1000 {lab=ref}
N 60 -1000 60 -840 {lab=ref}
N 60 -840 80 -840 {lab=ref}
N -100 -920 60 -920 {lab=ref}
N 420 -1120 420 -1030 {lab=vdd}
N 420 -1000 500 -1000 {lab=vdd}
N 500 -1050 500 -1000 {lab=vdd}
N 420 -1050 500 -1050 {lab=vdd}
N 680 -1120 680 -1030 {lab=vdd}
N 600 -1000 680 -1000 {lab=vdd}
N 600 -1050 600 -1000 {lab=vdd}
N 600 -1050 680 -1050 {lab=vdd}
N 420 -970 550 -970 {lab=#net2}
N 550 -970 680 -970 {lab=#net2}
N 550 -970 550 -870 {lab=#net2}
N 550 -810 550 -750 {lab=#net3}
N 550 -690 550 -500 {lab=vss}
N 550 -840 610 -840 {lab=vss}
N 470 -720 550 -720 {lab=vss}
N 470 -720 470 -670 {lab=vss}
N 470 -670 550 -670 {lab=vss}
N 360 -1000 380 -1000 {lab=#net1}
N 360 -1000 360 -840 {lab=#net1}
N 360 -840 510 -840 {lab=#net1}
N 720 -1000 740 -1000 {lab=yu}
N 740 -1000 740 -720 {lab=yu}
N 590 -720 740 -720 {lab=yu}
N 120 -920 360 -920 {lab=#net1}
N 1020 -1120 1020 -1030 {lab=vdd}
N 1020 -1000 1100 -1000 {lab=vdd}
N 1100 -1050 1100 -1000 {lab=vdd}
N 1020 -1050 1100 -1050 {lab=vdd}
N 1280 -1120 1280 -1030 {lab=vdd}
N 1200 -1000 1280 -1000 {lab=vdd}
N 1200 -1050 1200 -1000 {lab=vdd}
N 1200 -1050 1280 -1050 {lab=vdd}
N 1020 -970 1150 -970 {lab=#net4}
N 1150 -970 1280 -970 {lab=#net4}
N 1150 -970 1150 -870 {lab=#net4}
N 1150 -810 1150 -750 {lab=#net5}
N 1150 -690 1150 -500 {lab=vss}
N 1150 -840 1210 -840 {lab=vss}
N 1070 -720 1150 -720 {lab=vss}
N 1070 -720 1070 -670 {lab=vss}
N 1070 -670 1150 -670 {lab=vss}
N 960 -1000 980 -1000 {lab=#net2}
N 960 -1000 960 -840 {lab=#net2}
N 960 -840 1110 -840 {lab=#net2}
N 1320 -1000 1340 -1000 {lab=#net6}
N 1340 -1000 1340 -720 {lab=#net6}
N 1190 -720 1340 -720 {lab=#net6}
N 1620 -1120 1620 -1030 {lab=vdd}
N 1620 -1000 1700 -1000 {lab=vdd}
N 1700 -1050 1700 -1000 {lab=vdd}
N 1620 -1050 1700 -1050 {lab=vdd}
N 1920 -1120 1920 -1030 {lab=vdd}
N 1920 -1000 2000 -1000 {lab=vdd}
N 2000 -1050 2000 -1000 {lab=vdd}
N 1920 -1050 2000 -1050 {lab=vdd}
N 1620 -970 1920 -970 {lab=#net6}
N 1920 -970 1920 -870 {lab=#net6}
N 1920 -810 1920 -750 {lab=#net7}
N 1920 -690 1920 -500 {lab=vss}
N 1920 -840 1980 -840 {lab=vss}
N 1920 -720 2000 -720 {lab=vss}
N 2000 -720 2000 -670 {lab=vss}
N 1920 -670 2000 -670 {lab=vss}
N 1860 -1000 1880 -1000 {lab=rstb}
N 1860 -720 1880 -720 {lab=rstb}
N 1560 -1000 1580 -1000 {lab=#net4}
N 1560 -1000 1560 -840 {lab=#net4}
N 1560 -840 1880 -840 {lab=#net4}
N 2320 -1120 2320 -1030 {lab=vdd}
N 2320 -1000 2400 -1000 {lab=vdd}
N 2400 -1050 2400 -1000 {lab=vdd}
N 2320 -1050 2400 -1050 {lab=vdd}
N 2620 -1120 2620 -1030 {lab=vdd}
N 2620 -1000 2700 -1000 {lab=vdd}
N 2700 -1050 2700 -1000 {lab=vdd}
N 2620 -1050 2700 -1050 {lab=vdd}
N 2880 -1120 2880 -1030 {lab=vdd}
N 2800 -1000 2880 -1000 {lab=vdd}
N 2800 -1050 2800 -1000 {lab=vdd}
N 2800 -1050 2880 -1050 {lab=vdd}
N 2320 -970 2620 -970 {lab=yu}
N 2620 -970 2750 -970 {lab=yu}
N 2750 -970 2880 -970 {lab=yu}
N 2560 -1000 2580 -1000 {lab=rstb}
N 2690 -600 2710 -600 {lab=rstb}
N 2750 -970 2750 -870 {lab=yu}
N 2750 -810 2750 -750 {lab=#net8}
N 2750 -690 2750 -630 {lab=#net9}
N 2750 -570 2750 -500 {lab=vss}
N 2750 -840 2810 -840 {lab=vss}
N 2690 -720 2750 -720 {lab=vss}
N 2750 -600 2830 -600 {lab=vss}
N 2830 -600 2830 -550 {lab=vss}
N 2750 -550 2830 -550 {lab=vss}
N 2260 -1000 2280 -1000 {lab=#net2}
N 2260 -1000 2260 -840 {lab=#net2}
N 2260 -840 2710 -840 {lab=#net2}
N 2920 -1000 2940 -1000 {lab=#net4}
N 2940 -1000 2940 -720 {lab=#net4}
N 2790 -720 2940 -720 {lab=#net4}
N 3320 -1120 3320 -1030 {lab=vdd}
N 3320 -810 3320 -500 {lab=vss}
N 3320 -970 3320 -870 {lab=#net10}
N 3320 -1000 3400 -1000 {lab=vdd}
N 3400 -1050 3400 -1000 {lab=vdd}
N 3320 -1050 3400 -1050 {lab=vdd}
N 3320 -840 3400 -840 {lab=vss}
N 3400 -840 3400 -790 {lab=vss}
N 3320 -790 3400 -790 {lab=vss}
N 3260 -1000 3280 -1000 {lab=yu}
N 3260 -1000 3260 -840 {lab=yu}
N 3260 -840 3280 -840 {lab=yu}
N 3620 -1120 3620 -1030 {lab=vdd}
N 3620 -810 3620 -500 {lab=vss}
N 3620 -970 3620 -870 {lab=upb}
N 3620 -1000 3700 -1000 {lab=vdd}
N 3700 -1050 3700 -1000 {lab=vdd}
N 3620 -1050 3700 -1050 {lab=vdd}
N 3620 -840 3700 -840 {lab=vss}
N 3700 -840 3700 -790 {lab=vss}
N 3620 -790 3700 -790 {lab=vss}
N 3560 -1000 3580 -1000 {lab=#net10}
N 3560 -1000 3560 -840 {lab=#net10}
N 3560 -840 3580 -840 {lab=#net10}
N 3320 -920 3560 -920 {lab=#net10}
N 3970 -1000 3970 -970 {lab=yu}
N 3970 -1000 4270 -1000 {lab=yu}
N 4270 -1000 4270 -970 {lab=yu}
N 3970 -910 3970 -880 {lab=#net11}
N 3970 -880 4270 -880 {lab=#net11}
N 4270 -910 4270 -880 {lab=#net11}
N 3910 -940 3930 -940 {lab=vdd}
N 4210 -940 4230 -940 {lab=vss}
N 3970 -940 4030 -940 {lab=vss}
N 4270 -940 4330 -940 {lab=vdd}
N 4670 -1120 4670 -1030 {lab=vdd}
N 4670 -810 4670 -500 {lab=vss}
N 4670 -970 4670 -870 {lab=up}
N 4670 -1000 4750 -1000 {lab=vdd}
N 4750 -1050 4750 -1000 {lab=vdd}
N 4670 -1050 4750 -1050 {lab=vdd}
N 4670 -840 4750 -840 {lab=vss}
N 4750 -840 4750 -790 {lab=vss}
N 4670 -790 4750 -790 {lab=vss}
N 4610 -1000 4630 -1000 {lab=#net11}
N 4610 -1000 4610 -840 {lab=#net11}
N 4610 -840 4630 -840 {lab=#net11}
N 4270 -880 4610 -880 {lab=#net11}
N 550 -1200 550 -970 {lab=#net2}
N 960 -1200 960 -1000 {lab=#net2}
N 2260 -1200 2260 -1000 {lab=#net2}
N 550 -1200 2260 -1200 {lab=#net2}
N 1150 -1240 1150 -970 {lab=#net4}
N 1560 -1240 1560 -1000 {lab=#net4}
N 2940 -1240 2940 -1000 {lab=#net4}
N 1150 -1240 2940 -1240 {lab=#net4}
N 1920 -920 2050 -920 {lab=#net6}
N 2050 -1160 2050 -920 {lab=#net6}
N 1340 -1160 1340 -1000 {lab=#net6}
N 1340 -1160 2050 -1160 {lab=#net6}
N 2750 -1280 2750 -970 {lab=yu}
N 740 -1280 740 -1000 {lab=yu}
N 3260 -1280 3260 -1000 {lab=yu}
N 4120 -1280 4120 -1000 {lab=yu}
N 3620 -920 3750 -920 {lab=upb}
N 3750 -1320 3750 -920 {lab=upb}
N 3750 -1320 5000 -1320 {lab=upb}
N 4670 -920 5000 -920 {lab=up}
N 4850 -920 4850 -890 {lab=up}
N 4900 -1320 4900 -1290 {lab=upb}
N 120 880 120 970 {lab=vdd}
N 120 1190 120 1500 {lab=vss}
N 120 1030 120 1130 {lab=#net12}
N 120 1000 200 1000 {lab=vdd}
N 200 950 200 1000 {lab=vdd}
N 120 950 200 950 {lab=vdd}
N 120 1160 200 1160 {lab=vss}
N 200 1160 200 1210 {lab=vss}
N 120 1210 200 1210 {lab=vss}
N 60 1000 80 1000 {lab=fb}
N 60 1000 60 1160 {lab=fb}
N 60 1160 80 1160 {lab=fb}
N -100 1080 60 1080 {lab=fb}
N 420 880 420 970 {lab=vdd}
N 420 1000 500 1000 {lab=vdd}
N 500 950 500 1000 {lab=vdd}
N 420 950 500 950 {lab=vdd}
N 680 880 680 970 {lab=vdd}
N 600 1000 680 1000 {lab=vdd}
N 600 950 600 1000 {lab=vdd}
N 600 950 680 950 {lab=vdd}
N 420 1030 550 1030 {lab=#net13}
N 550 1030 680 1030 {lab=#net13}
N 550 1030 550 1130 {lab=#net13}
N 550 1190 550 1250 {lab=#net14}
N 550 1310 550 1500 {lab=vss}
N 550 1160 610 1160 {lab=vss}
N 470 1280 550 1280 {lab=vss}
N 470 1280 470 1330 {lab=vss}
N 470 1330 550 1330 {lab=vss}
N 360 1000 380 1000 {lab=#net12}
N 360 1000 360 1160 {lab=#net12}
N 360 1160 510 1160 {lab=#net12}
N 720 1000 740 1000 {lab=yd}
N 740 1000 740 1280 {lab=yd}
N 590 1280 740 1280 {lab=yd}
N 120 1080 360 1080 {lab=#net12}
N 1020 880 1020 970 {lab=vdd}
N 1020 1000 1100 1000 {lab=vdd}
N 1100 950 1100 1000 {lab=vdd}
N 1020 950 1100 950 {lab=vdd}
N 1280 880 1280 970 {lab=vdd}
N 1200 1000 1280 1000 {lab=vdd}
N 1200 950 1200 1000 {lab=vdd}
N 1200 950 1280 950 {lab=vdd}
N 1020 1030 1150 1030 {lab=#net15}
N 1150 1030 1280 1030 {lab=#net15}
N 1150 1030 1150 1130 {lab=#net15}
N 1150 1190 1150 1250 {lab=#net16}
N 1150 1310 1150 1500 {lab=vss}
N 1150 1160 1210 1160 {lab=vss}
N 1070 1280 1150 1280 {lab=vss}
N 1070 1280 1070 1330 {lab=vss}
N 1070 1330 1150 1330 {lab=vss}
N 960 1000 980 1000 {lab=#net13}
N 960 1000 960 1160 {lab=#net13}
N 960 1160 1110 1160 {lab=#net13}
N 1320 1000 1340 1000 {lab=#net17}
N 1340 1000 1340 1280 {lab=#net17}
N 1190 1280 1340 1280 {lab=#net17}
N 1620 880 1620 970 {lab=vdd}
N 1620 1000 1700 1000 {lab=vdd}
N 1700 950 1700 1000 {lab=vdd}
N 1620 950 1700 950 {lab=vdd}
N 1920 880 1920 970 {lab=vdd}
N 1920 1000 2000 1000 {lab=vdd}
N 2000 950 2000 1000 {lab=vdd}
N 1920 950 2000 950 {lab=vdd}
N 1620 1030 1920 1030 {lab=#net17}
N 1920 1030 1920 1130 {lab=#net17}
N 1920 1190 1920 1250 {lab=#net18}
N 1920 1310 1920 1500 {lab=vss}
N 1920 1160 1980 1160 {lab=vss}
N 1920 1280 2000 1280 {lab=vss}
N 2000 1280 2000 1330 {lab=vss}
N 1920 1330 2000 1330 {lab=vss}
N 1860 1000 1880 1000 {lab=rstb}
N 1860 1280 1880 1280 {lab=rstb}
N 1560 1000 1580 1000 {lab=#net15}
N 1560 1000 1560 1160 {lab=#net15}
N 1560 1160 1880 1160 {lab=#net15}
N 2320 880 2320 970 {lab=vdd}
N 2320 1000 2400 1000 {lab=vdd}
N 2400 950 2400 1000 {lab=vdd}
N 2320 950 2400 950 {lab=vdd}
N 2620 880 2620 970 {lab=vdd}
N 2620 1000 2700 1000 {lab=vdd}
N 2700 950 2700 1000 {lab=vdd}
N 2620 950 2700 950 {lab=vdd}
N 2880 880 2880 970 {lab=vdd}
N 2800 1000 2880 1000 {lab=vdd}
N 2800 950 2800 1000 {lab=vdd}
N 2800 950 2880 950 {lab=vdd}
N 2320 1030 2620 1030 {lab=yd}
N 2620 1030 2750 1030 {lab=yd}
N 2750 1030 2880 1030 {lab=yd}
N 2560 1000 2580 1000 {lab=rstb}
N 2690 1400 2710 1400 {lab=rstb}
N 2750 1030 2750 1130 {lab=yd}
N 2750 1190 2750 1250 {lab=#net19}
N 2750 1310 2750 1370 {lab=#net20}
N 2750 1430 2750 1500 {lab=vss}
N 2750 1160 2810 1160 {lab=vss}
N 2690 1280 2750 1280 {lab=vss}
N 2750 1400 2830 1400 {lab=vss}
N 2830 1400 2830 1450 {lab=vss}
N 2750 1450 2830 1450 {lab=vss}
N 2260 1000 2280 1000 {lab=#net13}
N 2260 1000 2260 1160 {lab=#net13}
N 2260 1160 2710 1160 {lab=#net13}
N 2920 1000 2940 1000 {lab=#net15}
N 2940 1000 2940 1280 {lab=#net15}
N 2790 1280 2940 1280 {lab=#net15}
N 3320 880 3320 970 {lab=vdd}
N 3320 1190 3320 1500 {lab=vss}
N 3320 1030 3320 1130 {lab=#net21}
N 3320 1000 3400 1000 {lab=vdd}
N 3400 950 3400 1000 {lab=vdd}
N 3320 950 3400 950 {lab=vdd}
N 3320 1160 3400 1160 {lab=vss}
N 3400 1160 3400 1210 {lab=vss}
N 3320 1210 3400 1210 {lab=vss}
N 3260 1000 3280 1000 {lab=yd}
N 3260 1000 3260 1160 {lab=yd}
N 3260 1160 3280 1160 {lab=yd}
N 3620 880 3620 970 {lab=vdd}
N 3620 1190 3620 1500 {lab=vss}
N 3620 1030 3620 1130 {lab=dnb}
N 3620 1000 3700 1000 {lab=vdd}
N 3700 950 3700 1000 {lab=vdd}
N 3620 950 3700 950 {lab=vdd}
N 3620 1160 3700 1160 {lab=vss}
N 3700 1160 3700 1210 {lab=vss}
N 3620 1210 3700 1210 {lab=vss}
N 3560 1000 3580 1000 {lab=#net21}
N 3560 1000 3560 1160 {lab=#net21}
N 3560 1160 3580 1160 {lab=#net21}
N 3320 1080 3560 1080 {lab=#net21}
N 3970 1000 3970 1030 {lab=yd}
N 3970 1000 4270 1000 {lab=yd}
N 4270 1000 4270 1030 {lab=yd}
N 3970 1090 3970 1120 {lab=#net22}
N 3970 1120 4270 1120 {lab=#net22}
N 4270 1090 4270 1120 {lab=#net22}
N 3910 1060 3930 1060 {lab=vdd}
N 4210 1060 4230 1060 {lab=vss}
N 3970 1060 4030 1060 {lab=vss}
N 4270 1060 4330 1060 {lab=vdd}
N 4670 880 4670 970 {lab=vdd}
N 4670 1190 4670 1500 {lab=vss}
N 4670 1030 4670 1130 {lab=dn}
N 4670 1000 4750 1000 {lab=vdd}
N 4750 950 4750 1000 {lab=vdd}
N 4670 950 4750 950 {lab=vdd}
N 4670 1160 4750 1160 {lab=vss}
N 4750 1160 4750 1210 {lab=vss}
N 4670 1210 4750 1210 {lab=vss}
N 4610 1000 4630 1000 {lab=#net22}
N 4610 1000 4610 1160 {lab=#net22}
N 4610 1160 4630 1160 {lab=#net22}
N 4270 1120 4610 1120 {lab=#net22}
N 550 660 550 1030 {lab=#net13}
N 960 660 960 1000 {lab=#net13}
N 2260 660 2260 1000 {lab=#net13}
N 550 660 2260 660 {lab=#net13}
N 1150 620 1150 1030 {lab=#net15}
N 1560 620 1560 1000 {lab=#net15}
N 2940 620 2940 1000 {lab=#net15}
N 1150 620 2940 620 {lab=#net15}
N 1920 1080 2050 1080 {lab=#net17}
N 2050 700 2050 1080 {lab=#net17}
N 1340 700 1340 1000 {lab=#net17}
N 1340 700 2050 700 {lab=#net17}
N 2750 580 2750 1030 {lab=yd}
N 740 580 740 1000 {lab=yd}
N 3260 580 3260 1000 {lab=yd}
N 4120 580 4120 1000 {lab=yd}
N 3620 1080 3750 1080 {lab=dnb}
N 3750 540 3750 1080 {lab=dnb}
N 3750 540 5000 540 {lab=dnb}
N 4670 1080 5000 1080 {lab=dn}
N 4850 1080 4850 1110 {lab=dn}
N 4900 540 4900 570 {lab=dnb}
N 120 -120 120 -30 {lab=vdd}
N 120 190 120 500 {lab=vss}
N 120 30 120 130 {lab=#net23}
N 120 0 200 0 {lab=vdd}
N 200 -50 200 0 {lab=vdd}
N 120 -50 200 -50 {lab=vdd}
N 120 160 200 160 {lab=vss}
N 200 160 200 210 {lab=vss}
N 120 210 200 210 {lab=vss}
N 60 0 80 0 {lab=yu}
N 60 0 60 160 {lab=yu}
N 60 160 80 160 {lab=yu}
N 420 -120 420 -30 {lab=vdd}
N 420 0 500 0 {lab=vdd}
N 500 -50 500 0 {lab=vdd}
N 420 -50 500 -50 {lab=vdd}
N 680 -120 680 -30 {lab=vdd}
N 600 0 680 0 {lab=vdd}
N 600 -50 600 0 {lab=vdd}
N 600 -50 680 -50 {lab=vdd}
N 420 30 550 30 {lab=both_b}
N 550 30 680 30 {lab=both_b}
N 550 30 550 130 {lab=both_b}
N 550 190 550 250 {lab=#net24}
N 550 310 550 500 {lab=vss}
N 550 160 610 160 {lab=vss}
N 470 280 550 280 {lab=vss}
N 470 280 470 330 {lab=vss}
N 470 330 550 330 {lab=vss}
N 360 0 380 0 {lab=#net23}
N 360 0 360 160 {lab=#net23}
N 360 160 510 160 {lab=#net23}
N 720 0 740 0 {lab=#net25}
N 740 0 740 280 {lab=#net25}
N 590 280 740 280 {lab=#net25}
N 120 80 360 80 {lab=#net23}
N 930 -120 930 -30 {lab=vdd}
N 930 190 930 500 {lab=vss}
N 930 30 930 130 {lab=#net25}
N 850 0 930 0 {lab=vdd}
N 850 -50 850 0 {lab=vdd}
N 850 -50 930 -50 {lab=vdd}
N 850 160 930 160 {lab=vss}
N 850 160 850 210 {lab=vss}
N 850 210 930 210 {lab=vss}
N 970 0 990 0 {lab=yd}
N 990 0 990 160 {lab=yd}
N 970 160 990 160 {lab=yd}
N 740 80 930 80 {lab=#net25}
N 1320 -120 1320 -30 {lab=vdd}
N 1320 190 1320 500 {lab=vss}
N 1320 30 1320 130 {lab=#net26}
N 1320 0 1400 0 {lab=vdd}
N 1400 -50 1400 0 {lab=vdd}
N 1320 -50 1400 -50 {lab=vdd}
N 1320 160 1400 160 {lab=vss}
N 1400 160 1400 210 {lab=vss}
N 1320 210 1400 210 {lab=vss}
N 1260 0 1280 0 {lab=both_b}
N 1260 0 1260 160 {lab=both_b}
N 1260 160 1280 160 {lab=both_b}
N 1720 -120 1720 -30 {lab=vdd}
N 1720 190 1720 500 {lab=vss}
N 1720 30 1720 130 {lab=#net27}
N 1720 0 1800 0 {lab=vdd}
N 1800 -50 1800 0 {lab=vdd}
N 1720 -50 1800 -50 {lab=vdd}
N 1720 160 1800 160 {lab=vss}
N 1800 160 1800 210 {lab=vss}
N 1720 210 1800 210 {lab=vss}
N 1660 0 1680 0 {lab=#net26}
N 1660 0 1660 160 {lab=#net26}
N 1660 160 1680 160 {lab=#net26}
N 1320 80 1660 80 {lab=#net26}
N 2020 -120 2020 -30 {lab=vdd}
N 2020 0 2100 0 {lab=vdd}
N 2100 -50 2100 0 {lab=vdd}
N 2020 -50 2100 -50 {lab=vdd}
N 2280 -120 2280 -30 {lab=vdd}
N 2200 0 2280 0 {lab=vdd}
N 2200 -50 2200 0 {lab=vdd}
N 2200 -50 2280 -50 {lab=vdd}
N 2020 30 2150 30 {lab=rst}
N 2150 30 2280 30 {lab=rst}
N 2150 30 2150 130 {lab=rst}
N 2150 190 2150 250 {lab=#net28}
N 2150 310 2150 500 {lab=vss}
N 2150 160 2210 160 {lab=vss}
N 2070 280 2150 280 {lab=vss}
N 2070 280 2070 330 {lab=vss}
N 2070 330 2150 330 {lab=vss}
N 1960 0 1980 0 {lab=#net27}
N 1960 0 1960 160 {lab=#net27}
N 1960 160 2110 160 {lab=#net27}
N 2320 0 2340 0 {lab=en}
N 2340 0 2340 280 {lab=en}
N 2190 280 2340 280 {lab=en}
N 1720 80 1960 80 {lab=#net27}
N 2620 -120 2620 -30 {lab=vdd}
N 2620 190 2620 500 {lab=vss}
N 2620 30 2620 130 {lab=rstb}
N 2620 0 2700 0 {lab=vdd}
N 2700 -50 2700 0 {lab=vdd}
N 2620 -50 2700 -50 {lab=vdd}
N 2620 160 2700 160 {lab=vss}
N 2700 160 2700 210 {lab=vss}
N 2620 210 2700 210 {lab=vss}
N 2560 0 2580 0 {lab=rst}
N 2560 0 2560 160 {lab=rst}
N 2560 160 2580 160 {lab=rst}
N 2620 80 2860 80 {lab=rstb}
N 2760 80 2760 110 {lab=rstb}
N 3020 -120 3020 -30 {lab=vdd}
N 3020 0 3100 0 {lab=vdd}
N 3100 -50 3100 0 {lab=vdd}
N 3020 -50 3100 -50 {lab=vdd}
N 3280 -120 3280 -30 {lab=vdd}
N 3200 0 3280 0 {lab=vdd}
N 3200 -50 3200 0 {lab=vdd}
N 3200 -50 3280 -50 {lab=vdd}
N 3020 30 3150 30 {lab=err}
N 3150 30 3280 30 {lab=err}
N 3150 30 3150 130 {lab=err}
N 3150 190 3150 250 {lab=#net29}
N 3150 310 3150 500 {lab=vss}
N 3150 160 3210 160 {lab=vss}
N 3070 280 3150 280 {lab=vss}
N 3070 280 3070 330 {lab=vss}
N 3070 330 3150 330 {lab=vss}
N 2960 0 2980 0 {lab=yu}
N 2960 0 2960 160 {lab=yu}
N 2960 160 3110 160 {lab=yu}
N 3320 0 3340 0 {lab=yd}
N 3340 0 3340 280 {lab=yd}
N 3190 280 3340 280 {lab=yd}
N 550 -160 550 30 {lab=both_b}
N 1260 -160 1260 0 {lab=both_b}
N 550 -160 1260 -160 {lab=both_b}
N 2150 -200 2150 30 {lab=rst}
N 2560 -200 2560 0 {lab=rst}
N 2150 -200 2560 -200 {lab=rst}
N -100 -280 2340 -280 {lab=en}
N 2340 -280 2340 0 {lab=en}
N 60 -320 60 0 {lab=yu}
N 2960 -320 2960 0 {lab=yu}
N 60 -320 3200 -320 {lab=yu}
N 3200 -1280 3200 -320 {lab=yu}
N 740 -1280 4120 -1280 {lab=yu}
N 2700 -320 2700 -290 {lab=yu}
N 990 160 990 580 {lab=yd}
N 3340 280 3340 580 {lab=yd}
N 740 580 4120 580 {lab=yd}
N 3450 580 3450 610 {lab=yd}
N 3150 -240 3150 30 {lab=err}
N 3550 -240 3550 30 {lab=err}
N 3150 -240 3550 -240 {lab=err}
N 3550 90 3550 230 {lab=errd}
N 3550 290 3550 500 {lab=vss}
N 3920 -120 3920 -30 {lab=vdd}
N 3920 0 4000 0 {lab=vdd}
N 4000 -50 4000 0 {lab=vdd}
N 3920 -50 4000 -50 {lab=vdd}
N 3920 30 3920 90 {lab=#net30}
N 3920 150 3920 250 {lab=sa}
N 3920 310 3920 500 {lab=vss}
N 3920 280 4000 280 {lab=vss}
N 4000 280 4000 330 {lab=vss}
N 3920 330 4000 330 {lab=vss}
N 3920 120 3980 120 {lab=vdd}
N 3860 120 3880 120 {lab=rst}
N 3550 200 3780 200 {lab=errd}
N 3780 0 3880 0 {lab=errd}
N 3780 0 3780 280 {lab=errd}
N 3780 280 3880 280 {lab=errd}
N 4220 -120 4220 -30 {lab=vdd}
N 4220 0 4300 0 {lab=vdd}
N 4300 -50 4300 0 {lab=vdd}
N 4220 -50 4300 -50 {lab=vdd}
N 4520 -120 4520 -30 {lab=vdd}
N 4520 0 4600 0 {lab=vdd}
N 4600 -50 4600 0 {lab=vdd}
N 4520 -50 4600 -50 {lab=vdd}
N 4220 30 4520 30 {lab=sb}
N 4160 0 4180 0 {lab=rst}
N 4460 0 4480 0 {lab=en}
N 4520 30 4520 130 {lab=sb}
N 4520 190 4520 250 {lab=#net31}
N 4520 310 4520 370 {lab=#net32}
N 4520 430 4520 500 {lab=vss}
N 4520 160 4580 160 {lab=vss}
N 4520 280 4580 280 {lab=vss}
N 4520 400 4600 400 {lab=vss}
N 4600 400 4600 450 {lab=vss}
N 4520 450 4600 450 {lab=vss}
N 4460 160 4480 160 {lab=rst}
N 4460 400 4480 400 {lab=en}
N 3920 200 4440 200 {lab=sa}
N 4440 200 4440 280 {lab=sa}
N 4440 280 4480 280 {lab=sa}
N 4920 -120 4920 -30 {lab=vdd}
N 4920 0 5000 0 {lab=vdd}
N 5000 -50 5000 0 {lab=vdd}
N 4920 -50 5000 -50 {lab=vdd}
N 4920 30 4920 130 {lab=phase_ok}
N 4920 190 4920 250 {lab=#net33}
N 4920 310 4920 500 {lab=vss}
N 4920 280 5000 280 {lab=vss}
N 5000 280 5000 330 {lab=vss}
N 4920 330 5000 330 {lab=vss}
N 4920 160 4980 160 {lab=vss}
N 4860 160 4880 160 {lab=rst}
N 4520 80 4840 80 {lab=sb}
N 4840 0 4840 80 {lab=sb}
N 4840 0 4880 0 {lab=sb}
N 4800 80 4800 280 {lab=sb}
N 4800 280 4880 280 {lab=sb}
N 4920 80 5200 80 {lab=phase_ok}
N 5100 80 5100 110 {lab=phase_ok}
N -40 -1120 120 -1120 {lab=vdd}
N 120 -1120 420 -1120 {lab=vdd}
N 420 -1120 680 -1120 {lab=vdd}
N 680 -1120 1020 -1120 {lab=vdd}
N 1020 -1120 1280 -1120 {lab=vdd}
N 1280 -1120 1620 -1120 {lab=vdd}
N 1620 -1120 1920 -1120 {lab=vdd}
N 1920 -1120 2320 -1120 {lab=vdd}
N 2320 -1120 2620 -1120 {lab=vdd}
N 2620 -1120 2880 -1120 {lab=vdd}
N 2880 -1120 3320 -1120 {lab=vdd}
N 3320 -1120 3620 -1120 {lab=vdd}
N 3620 -1120 4670 -1120 {lab=vdd}
N -40 -500 120 -500 {lab=vss}
N 120 -500 550 -500 {lab=vss}
N 550 -500 1150 -500 {lab=vss}
N 1150 -500 1920 -500 {lab=vss}
N 1920 -500 2750 -500 {lab=vss}
N 2750 -500 3320 -500 {lab=vss}
N 3320 -500 3620 -500 {lab=vss}
N 3620 -500 4670 -500 {lab=vss}
N -40 -120 120 -120 {lab=vdd}
N 120 -120 420 -120 {lab=vdd}
N 420 -120 680 -120 {lab=vdd}
N 680 -120 930 -120 {lab=vdd}
N 930 -120 1320 -120 {lab=vdd}
N 1320 -120 1720 -120 {lab=vdd}
N 1720 -120 2020 -120 {lab=vdd}
N 2020 -120 2280 -120 {lab=vdd}
N 2280 -120 2620 -120 {lab=vdd}
N 2620 -120 3020 -120 {lab=vdd}
N 3020 -120 3280 -120 {lab=vdd}
N 3280 -120 3920 -120 {lab=vdd}
N 3920 -120 4220 -120 {lab=vdd}
N 4220 -120 4520 -120 {lab=vdd}
N 4520 -120 4920 -120 {lab=vdd}
N -40 500 120 500 {lab=vss}
N 120 500 550 500 {lab=vss}
N 550 500 930 500 {lab=vss}
N 930 500 1320 500 {lab=vss}
N 1320 500 1720 500 {lab=vss}
N 1720 500 2150 500 {lab=vss}
N 2150 500 2620 500 {lab=vss}
N 2620 500 3150 500 {lab=vss}
N 3150 500 3550 500 {lab=vss}
N 3550 500 3920 500 {lab=vss}
N 3920 500 4520 500 {lab=vss}
N 4520 500 4920 500 {lab=vss}
N -40 880 120 880 {lab=vdd}
N 120 880 420 880 {lab=vdd}
N 420 880 680 880 {lab=vdd}
N 680 880 1020 880 {lab=vdd}
N 1020 880 1280 880 {lab=vdd}
N 1280 880 1620 880 {lab=vdd}
N 1620 880 1920 880 {lab=vdd}
N 1920 880 2320 880 {lab=vdd}
N 2320 880 2620 880 {lab=vdd}
N 2620 880 2880 880 {lab=vdd}
N 2880 880 3320 880 {lab=vdd}
N 3320 880 3620 880 {lab=vdd}
N 3620 880 4670 880 {lab=vdd}
N -40 1500 120 1500 {lab=vss}
N 120 1500 550 1500 {lab=vss}
N 550 1500 1150 1500 {lab=vss}
N 1150 1500 1920 1500 {lab=vss}
N 1920 1500 2750 1500 {lab=vss}
N 2750 1500 3320 1500 {lab=vss}
N 3320 1500 3620 1500 {lab=vss}
N 3620 1500 4670 1500 {lab=vss}
N -100 -1120 -40 -1120 {lab=vdd}
N -100 1500 -40 1500 {lab=vss}
C {devices/iopin.sym} -100 -1120 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 1500 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -100 -280 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -100 -920 0 0 {name=p4 lab=ref}
C {devices/ipin.sym} -100 1080 0 0 {name=p5 lab=fb}
C {devices/opin.sym} 5000 -920 0 0 {name=p6 lab=up}
C {devices/opin.sym} 5000 -1320 0 0 {name=p7 lab=upb}
C {devices/opin.sym} 5000 1080 0 0 {name=p8 lab=dn}
C {devices/opin.sym} 5000 540 0 0 {name=p9 lab=dnb}
C {devices/opin.sym} 5200 80 0 0 {name=p10 lab=phase_ok}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1000 0 0 {name=MPIR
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
C {sky130_fd_pr/nfet_01v8.sym} 100 -840 0 0 {name=MNIR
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
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=MPIF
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
C {sky130_fd_pr/nfet_01v8.sym} 100 1160 0 0 {name=MNIF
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -1000 0 0 {name=MPAU0
L=0.15
W=1.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1000 0 1 {name=MPAU1
L=0.15
W=1.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 530 -840 0 0 {name=MNAU0
L=0.15
W=1.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 570 -720 0 1 {name=MNAU1
L=0.15
W=1.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1000 0 0 {name=MPBU0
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
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1000 0 1 {name=MPBU1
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
C {sky130_fd_pr/nfet_01v8.sym} 1130 -840 0 0 {name=MNBU0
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
C {sky130_fd_pr/nfet_01v8.sym} 1170 -720 0 1 {name=MNBU1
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1000 0 0 {name=MPCU0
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
C {sky130_fd_pr/pfet_01v8.sym} 1900 -1000 0 0 {name=MPCU1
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 -840 0 0 {name=MNCU0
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 -720 0 0 {name=MNCU1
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
C {sky130_fd_pr/pfet_01v8.sym} 2300 -1000 0 0 {name=MPYU0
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
C {sky130_fd_pr/pfet_01v8.sym} 2900 -1000 0 1 {name=MPYU1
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
C {sky130_fd_pr/pfet_01v8.sym} 2600 -1000 0 0 {name=MPYU2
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
C {sky130_fd_pr/nfet_01v8.sym} 2730 -840 0 0 {name=MNYU0
L=0.15
W=3
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2770 -720 0 1 {name=MNYU1
L=0.15
W=3
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2730 -600 0 0 {name=MNYU2
L=0.15
W=3
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MPAD0
L=0.15
W=1.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 1000 0 1 {name=MPAD1
L=0.15
W=1.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 530 1160 0 0 {name=MNAD0
L=0.15
W=1.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 570 1280 0 1 {name=MNAD1
L=0.15
W=1.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MPBD0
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
C {sky130_fd_pr/pfet_01v8.sym} 1300 1000 0 1 {name=MPBD1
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
C {sky130_fd_pr/nfet_01v8.sym} 1130 1160 0 0 {name=MNBD0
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
C {sky130_fd_pr/nfet_01v8.sym} 1170 1280 0 1 {name=MNBD1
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MPCD0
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
C {sky130_fd_pr/pfet_01v8.sym} 1900 1000 0 0 {name=MPCD1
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 1160 0 0 {name=MNCD0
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 1280 0 0 {name=MNCD1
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
C {sky130_fd_pr/pfet_01v8.sym} 2300 1000 0 0 {name=MPYD0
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
C {sky130_fd_pr/pfet_01v8.sym} 2900 1000 0 1 {name=MPYD1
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
C {sky130_fd_pr/pfet_01v8.sym} 2600 1000 0 0 {name=MPYD2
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
C {sky130_fd_pr/nfet_01v8.sym} 2730 1160 0 0 {name=MNYD0
L=0.15
W=3
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2770 1280 0 1 {name=MNYD1
L=0.15
W=3
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2730 1400 0 0 {name=MNYD2
L=0.15
W=3
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPSU
L=0.15
W=1.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=MNSU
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
C {sky130_fd_pr/pfet_01v8.sym} 950 0 0 1 {name=MPSD
L=0.15
W=1.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 950 160 0 1 {name=MNSD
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
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPR0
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
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 1 {name=MPR1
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
C {sky130_fd_pr/nfet_01v8.sym} 530 160 0 0 {name=MNR0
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
C {sky130_fd_pr/nfet_01v8.sym} 570 280 0 1 {name=MNR1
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
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPDL1
L=0.15
W=1.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 160 0 0 {name=MNDL1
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
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MPDL2
L=0.15
W=1.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1700 160 0 0 {name=MNDL2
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
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPEN0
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
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 1 {name=MPEN1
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
C {sky130_fd_pr/nfet_01v8.sym} 2130 160 0 0 {name=MNEN0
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
C {sky130_fd_pr/nfet_01v8.sym} 2170 280 0 1 {name=MNEN1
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
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MPRB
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
C {sky130_fd_pr/nfet_01v8.sym} 2600 160 0 0 {name=MNRB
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
C {sky130_fd_pr/pfet_01v8.sym} 3300 -1000 0 0 {name=MPUA
L=0.15
W=2.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -840 0 0 {name=MNUA
L=0.15
W=1.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3950 -940 0 0 {name=MNUT
L=0.15
W=1.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4250 -940 0 0 {name=MPUT
L=0.15
W=3.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4650 -1000 0 0 {name=MPUB
L=0.15
W=6
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4650 -840 0 0 {name=MNUB
L=0.15
W=3
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -1000 0 0 {name=MPUC
L=0.15
W=6
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -840 0 0 {name=MNUC
L=0.15
W=3
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1000 0 0 {name=MPDA
L=0.15
W=2.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1160 0 0 {name=MNDA
L=0.15
W=1.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3950 1060 0 0 {name=MNDT
L=0.15
W=1.5
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4250 1060 0 0 {name=MPDT
L=0.15
W=3.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4650 1000 0 0 {name=MPDB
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
C {sky130_fd_pr/nfet_01v8.sym} 4650 1160 0 0 {name=MNDB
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
C {sky130_fd_pr/pfet_01v8.sym} 3600 1000 0 0 {name=MPDC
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
C {sky130_fd_pr/nfet_01v8.sym} 3600 1160 0 0 {name=MNDC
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
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MPE1
L=0.15
W=1.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 1 {name=MPE2
L=0.15
W=1.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3130 160 0 0 {name=MNE1
L=0.15
W=1.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3170 280 0 1 {name=MNE2
L=0.15
W=1.0
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 3550 60 0 0 {name=RDL
L=7.0
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3550 260 0 0 {name=CDL model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3900 0 0 0 {name=MPS1
L=0.15
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3900 120 0 0 {name=MPS2
L=0.15
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3900 280 0 0 {name=MNS1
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
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=MPS3
L=0.15
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4500 0 0 0 {name=MPS4
L=0.15
W=0.42
nf=1
ad="'W*0.29'" pd="'2*(W+0.29)'"
as="'W*0.29'" ps="'2*(W+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4500 160 0 0 {name=MNS2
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
C {sky130_fd_pr/nfet_01v8.sym} 4500 280 0 0 {name=MNS3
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
C {sky130_fd_pr/nfet_01v8.sym} 4500 400 0 0 {name=MNS4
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
C {sky130_fd_pr/pfet_01v8.sym} 4900 0 0 0 {name=MPS5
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
C {sky130_fd_pr/nfet_01v8.sym} 4900 160 0 0 {name=MNS5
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
C {sky130_fd_pr/nfet_01v8.sym} 4900 280 0 0 {name=MNS6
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
C {devices/capa.sym} 4850 -860 0 0 {name=Cw1 value=10f}
C {devices/capa.sym} 4900 -1260 0 0 {name=Cw2 value=10f}
C {devices/capa.sym} 4850 1140 0 0 {name=Cw3 value=10f}
C {devices/capa.sym} 4900 600 0 0 {name=Cw4 value=10f}
C {devices/capa.sym} 5100 140 0 0 {name=Cw5 value=20f}
C {devices/capa.sym} 2760 140 0 0 {name=Cw6 value=10f}
C {devices/capa.sym} 2700 -260 0 0 {name=Cw7 value=5f}
C {devices/capa.sym} 3450 640 0 0 {name=Cw8 value=5f}
C {devices/lab_pin.sym} 610 -840 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1210 -840 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 -840 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 -1000 0 0 {name=l4 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1860 -720 0 0 {name=l5 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 2560 -1000 0 0 {name=l6 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 2690 -600 0 0 {name=l7 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 2810 -840 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2690 -720 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3910 -940 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4210 -940 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4030 -940 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4330 -940 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4850 -830 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4900 -1230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 610 1160 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1210 1160 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 1160 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 1000 0 0 {name=l19 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1860 1280 0 0 {name=l20 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 2560 1000 0 0 {name=l21 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 2690 1400 0 0 {name=l22 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 2810 1160 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2690 1280 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3910 1060 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4210 1060 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4030 1060 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4330 1060 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4850 1170 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4900 630 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 610 160 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2210 160 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2860 80 0 1 {name=l33 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 2760 170 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3210 160 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2400 -200 0 0 {name=w36 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2700 -230 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3450 670 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3530 60 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3980 120 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3860 120 0 0 {name=l41 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 4160 0 0 0 {name=l42 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 4460 0 0 0 {name=l43 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 4580 160 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4580 280 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4460 160 0 0 {name=l46 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 4460 400 0 0 {name=l47 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 4980 160 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4860 160 0 0 {name=l49 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 5100 170 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 -500 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 -120 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 500 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 880 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1000 -1280 0 0 {name=w55 sig_type=std_logic lab=yu}
C {devices/lab_wire.sym} 1000 580 0 0 {name=w56 sig_type=std_logic lab=yd}
C {devices/lab_wire.sym} 900 -160 0 0 {name=w57 sig_type=std_logic lab=both_b}
C {devices/lab_wire.sym} 3350 -240 0 0 {name=w58 sig_type=std_logic lab=err}
C {devices/lab_wire.sym} 3700 200 0 0 {name=w59 sig_type=std_logic lab=errd}
C {devices/lab_wire.sym} 4200 200 0 0 {name=w60 sig_type=std_logic lab=sa}
C {devices/lab_wire.sym} 4650 80 0 0 {name=w61 sig_type=std_logic lab=sb}
