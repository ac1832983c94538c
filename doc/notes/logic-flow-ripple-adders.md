# Logic flow: ripple adders at the slow Liberty

## Seen

The first run of shelq_ctrl through the stock flow (platform sky130hd, clk at 13.1 ns) missed setup at the slow Liberty (sky130_fd_sc_hd__ss_100C_1v60, 5 % derate). Timed after floorplan without wires, the worst clk path took 19.4 ns and its slack was -6.67 ns. The flow's repair after clock tree synthesis brought it to -5.45 ns, and repair after global routing stood at -6.16 ns. Every failing path started at the count (crossing from cnt_clk), at previous_count or at ilfd_target, and ended at the band search and calibration registers (end_band, end_error, chosen_band, chosen_ilfd, cal_done, cal_fail, band_fail and the state).

## Cause

The platform maps every adder and subtractor to chains of sky130_fd_sc_hd__fa and ha cells (ADDER_MAP_FILE, cells_adders_hd.v) before ABC runs. The band search computes a difference, compares it with the window's step bounds, subtracts again for the end error and compares that, all in one clk cycle, and the acceptance rule multiplies the error by 1000 and the target by 12. Each ripple stage costs 0.3 to 0.9 ns at the slow Liberty, and the worst path held 15 of them.

## Fix

ADDER_MAP_FILE is left empty in flow/config.mk, so ABC builds the arithmetic from gates with its delay script. The same floorplan then timed at +0.32 ns at the slow Liberty, with 3568 cells instead of 2886. The RTL is unchanged.

## Run

Flow stages synth and floorplan in build/, OpenSTA on 2_1_floorplan.odb with the slow Liberty alone and flow/shelq_ctrl.sdc, before and after the change.
