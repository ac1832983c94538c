** cells with drawn resistors for the netlist reader's test
.subckt bias vdd vss out
XRCP1 out mid vss sky130_fd_pr__res_high_po_1p41 L=72.7 mult=1 m=1
XR1 mid vss vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
.ends
.subckt lpf vdd vss nc nr
XR1 nc nr vss sky130_fd_pr__res_high_po_1p41 L=36.4 mult=1 m=1
XC1 nc vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends
