# Shelq datasheet

Shelq is a 4.8 GHz integer-N charge-pump PLL on sky130A (1.8 V within 5 %, -40 to 125 C) that supplies quadrature 2.4 GHz CMOS clocks to four SerDes lanes. It multiplies a 147.5 to 152.5 MHz reference by 32. The feedback divider is a single-stage LC divide-by-4 injection-locked divider (ILFD) followed by three TSPC divide-by-2 stages. The two injection MOSFETs of the ILFD share one single-ended injection, and their common drain node is AC-coupled to the second-harmonic load of the pair's common source, so the injection is mixed in two linear steps (S.-L. Jang and W.-C. Liu, "Injection-locked frequency divider using single-injected dual-injection MOSFETs", Microelectronics Journal, 2015, section 2). A CML divide-by-2 makes the four phases, and four CML-to-CMOS converters drive 200 fF each. The start-up and standby logic (shelq_ctrl) is synthesisable SystemVerilog clocked at half the reference. It calibrates the ILFD code and the VCO band by counting, then closes the loop and watches lock.

Figures in this manual come from the whole sign-off run of commit 6c25b78 (2026-12-21 23:49 to 2026-12-22 00:15 UTC, signoff/shelq.toml and signoff/ilfd.toml at tt, ss and ff), called run 6c25b78 below, unless another run is named. The sequences of the lock entry and the wake come from the closing run of commit 78055f1, which carries the logic's flow, the pump's wake and the lock entry hold. The results, the table of rows, the quadrature path, the static phase error and the active power come from the closing run of commit 83e29f4 (2026-12-23 03:29 to 04:38 UTC), called run 83e29f4 below. Every bench of that run except pfd_cp printed the same figures as the closing run of e19c747, which first carried the present quadrature path. Every row of that run, with its figure at each corner, its source and its bench, is in doc/datasheet_rows.md, which `make datasheet` writes from a run. The blocks are simulated from their schematics, with junction areas and estimated wire loads, except the ILFD core, which every bench that holds it simulates from the extraction of its drawn layout.

## Key figures

Corners are tt (1.8 V, 25 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C).

| Quantity | tt | ss | ff | Bench, source |
|---|---|---|---|---|
| Output | 4 phases at 2.4 GHz, 200 fF each | | | |
| VCO, locked | 4.72 to 4.88 GHz, 16 bands, vctrl 0.45 to 1.25 V | | | |
| Bank span over 0.45 to 1.25 V | 4.336 to 5.251 GHz | 4.103 to 5.022 GHz | 4.596 to 5.507 GHz | vco_bank, schematic with the extracted ILFD as load |
| ILFD locking range at the calibrated code | 7.03 % (code 4) | 4.96 % (code 2) | 8.40 % (code 5) | ilfd_lock, extracted core |
| Peak-to-peak phase error in lock | 0.156 ps | 0.230 ps | 0.177 ps | loop, settling run (schematic with a behavioural VCO, ILFD /4 and first two /2) |
| Static phase error, worst over the window at every pump code, ref_clk from sky130_fd_sc_hd__buf_4 | 53.7 ps | 67.3 ps | 43.9 ps | pfd_cp, schematic, vctrl held, run 83e29f4 |
| Loop bandwidth, both reference ends | 4.15 to 4.34 MHz | 3.78 to 4.50 MHz | 3.62 to 4.07 MHz | model |
| Phase margin, worst | 57.0 deg | 56.9 deg | 53.9 deg | model |
| Integrated jitter, 10 kHz to 40 MHz | 0.549 ps | | | model estimate |
| Reference spur | | -62.8 dBc | | spur, schematic with the extracted ILFD, run 83e29f4 |
| Quadrature spacing error | 0.003 deg nominal, 3.27 deg worst of 20 mismatch samples | 0.009 deg nominal, 3.78 deg worst of 20 | 0.003 deg nominal, 2.17 deg worst of 20 | quad, schematic, run 83e29f4 |
| Relock after 1 ms of standby (longer standby under Standby and wake) | 1.50 us | 1.46 us | 1.44 us | model, run 83e29f4 |
| Active power in lock | 32.22 mW | 29.61 mW | 35.93 mW | loop, schematic with the extracted ILFD, run 83e29f4 |
| Standby power | 0.066 mW | 0.066 mW | 0.070 mW | standby, schematic with the extracted ILFD |
| ILFD core area without coils | 8651.5 um2 (65 by 133.1 um) | | | drawn layout |

Jitter and phase noise are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The active power excludes the logic, which draws 1.228 mW while locked (logic_flow, routed, typical Liberty, run 83e29f4), so the IP with its logic draws 33.45 mW at tt.

The static phase error is measured with vctrl held by a source at 0.45, 0.85 and 1.25 V and at each of the four pump codes, with ref_clk from a sky130_fd_sc_hd__buf_4 over 10 fF of wire and fb_clk from the last /2, each input loaded by its clk_buf and /2. The buffer's edge at the detector is 77, 96 and 68 ps (10 to 90 %) at tt, ss and ff. The worst point is code 0, which the pump table gives to every band, at 1.25 V at every corner. A slower reference edge adds to the figure. At ss a 96 ps reference edge against a 40 ps feedback ramp read 16 ps more than two 40 ps ramps at the same points (pfd_cp, note on the pump bench with the chip's detector inputs), so a reference that reaches the IP more slowly than from the named buffer is not covered by the row. In the settling run of bench loop, where vctrl sits on the filter and the reference comes through 50 Ohm with 50 ps edges, the loop settles 25.8, 9.1 and 17.9 ps late at tt, ss and ff (run 83e29f4).

## Blocks

| Block | Design | Figures (tt, ss, ff), run 6c25b78 |
|---|---|---|
| Coils | octagonal met5 spirals with met4 underpasses as pi models outside the drawn cells, inductance from the current-sheet expression (S. S. Mohan et al., "Simple accurate expressions for planar spiral inductances", IEEE Journal of Solid-State Circuits, 1999), Q from the corner's coil_q (11, 10, 12) | VCO 3 turns, 164 um, 1.99 nH. ILFD 8 turns, 560 um, 49.9 nH, 920 fF to the substrate. LB 5 turns, 260 um, 6.1 nH. Written to spice/coils.spice from the stated geometry, no run. |
| VCO | NMOS pair fed from a top PMOS tail, 4-bit MIM bank, pfet_01v8 varactors on vctrl | Bank at the 0.85 V preset 4.394 to 5.192, 4.171 to 4.967 and 4.657 to 5.445 GHz. Local Kvco at the bands chosen for 4.72 and 4.88 GHz 178.5 and 183.8, 214.2 and 211.8, 159.3 and 168.3 MHz/V (vco_bank, schematic). |
| ILFD | top-fed cross-coupled pair, 3-bit MIM bank, injectors M3 and M4 (16 um) biased near 1.5 V, 2f feedback capacitor C1 of 1.5 pF, calibration target 1.208 GHz | Codes 4, 2 and 5 at both reference ends. Locking range 7.03, 4.96 and 8.40 % with the 2f feedback and 3.58, 2.57 and 4.47 % without it (ilfd_lock, extracted core). |
| Detector | static tristate NAND detector with phase_ok | Reset overlap 346.8, 454.9 and 270.3 ps, delay 281.5, 379.8 and 220.3 ps, with ref_clk from sky130_fd_sc_hd__buf_4 and fb_clk from the last /2 (pfd_cp, schematic, run 83e29f4). |
| Pump | cascoded current steering with a replica-held dummy branch, four codes | DC current at codes 0 to 3 196.8, 260.6, 323.4 and 385.3 uA at tt (pfd_cp, schematic). Code 0 charge slope in the loaded run 187.4, 141.8 and 226.5 uA (model fit). |
| Filter | res_high_po and cap_mim_m3_1, TG in series with R and C1, preset switch | Fitted R 17.3, 20.8 and 14.4 kOhm, C1 12.0, 13.5 and 10.6 pF (model fit). TG series resistance at most 409, 564 and 272 Ohm (lpf, schematic). |
| Output path | vco_buf_div, CML divide-by-2 with 1.3 mA in each latch, four CML-to-CMOS converters | Four converters 7.469, 7.070 and 8.589 mA. Output duty error at nominal devices 2.32, 0.89 and 3.29 % (quad, schematic, run 83e29f4). |

## Ports

### IP top (shelq_top)

The IP top contains shelq_pll and one 200 fF lane load on each phase. The codes and controls are driven by shelq_ctrl, and clk, fb_clk, cnt_clk and phase_ok go back to it.

| Pin | Direction | Domain | Meaning |
|---|---|---|---|
| vdd, vss | supply | | 1.8 V supply (1.71 to 1.89 V) and ground, shared by the analog blocks and the logic |
| ref_clk | in | reference | CMOS reference, 147.5 to 152.5 MHz, driven by a sky130_fd_sc_hd__buf_4 placed beside the IP, which is the drive under which the static phase error row holds |
| rst | in | asynchronous | reset of the reference /2, active high, the inverse of the logic's rst_n |
| clk_i_p, clk_q_p, clk_i_n, clk_q_n | out | 2.4 GHz | phases at 0, 90, 180 and 270 deg, CMOS, 200 fF each |
| b0 to b3 | in | clk | VCO band (vco_band[0] to [3]), a set bit adds bank capacitance |
| c0 to c2 | in | clk | ILFD code (ilfd_code[0] to [2]), a set bit adds bank capacitance |
| icp0, icp1 | in | clk | pump code (icp_code), 0.75, 1.0, 1.25 and 1.5 times 260 uA for codes 0 to 3 |
| standby | in | clk | gates the ILFD, ilfd_buf, the CML divider, the output converters and the bias down to its core |
| tg_en | in | clk | closes the TG in series with R and C1 |
| preset_en | in | clk | connects vctrl to the preset (0.85 V) |
| cp_en | in | clk | enables the detector and the pump |
| div_rst | in | clk | holds the feedback /8 and the count /2 in reset |
| vco_en | in | clk | enables the VCO and vco_buf_div |
| inj_bias_en | in | clk | biases vco_buf_inj, also during ILFD calibration with the VCO off |
| clk | out | reference | reference /2 on the reference's falling edge, the logic's clock |
| fb_clk | out | feedback | ILFD /8 (VCO /32), the detector's feedback input |
| cnt_clk | out | feedback | ILFD /16, counted during calibration and band search |
| phase_ok | out | asynchronous | high when neither UP nor DN is still high 1 ns after its edge |
| vctrl | inout | analog | control voltage for test and model access, at most 50 fF of load |

### shelq_ctrl

The register port and the wake path run on the free-running clk. The sequencer runs on a gated copy of clk that stops in idle and in standby once the outputs have settled. The counter runs on cnt_clk and returns its count through a synchroniser and a handshake.

| Port | Direction | Domain | Meaning |
|---|---|---|---|
| clk | in | clk | reference /2 from the IP |
| rst_n | in | asynchronous | reset, active low |
| cnt_clk | in | cnt_clk | ILFD /16 from the IP |
| phase_ok | in | asynchronous | the detector's lock sample, taken through two flops on clk |
| addr[3:0] | in | clk | register address |
| wdata[7:0] | in | clk | write data, taken on the rising clk edge while we is high |
| we | in | clk | write enable |
| rdata[7:0] | out | combinational | read data of the register at addr |
| vco_band[3:0], ilfd_code[2:0], icp_code[1:0] | out | clk | codes to the IP, registered |
| standby, tg_en, preset_en, cp_en, div_rst, vco_en, inj_bias_en | out | clk | controls to the IP, registered, with standby and div_rst high and every other output low after reset |

## Registers

Unused bits read 0 and writes to them are ignored. Address 0xF reads 0.

| Address | Name | Bits | Field | Reset | Access | Meaning |
|---|---|---|---|---|---|---|
| 0x0 | CONTROL | 0 | enable | 0 | RW | starts the cold start when set, and clearing it returns the sequencer to idle and clears locked |
| | | 1 | standby_request | 0 | RW | enters standby when set and wakes when cleared |
| | | 2 | band_override | 0 | RW | uses the written VCO band and skips the band search |
| | | 3 | ilfd_override | 0 | RW | uses the written ILFD code and skips the calibration |
| | | 4 | icp_override | 0 | RW | uses the written pump code instead of the pump table |
| 0x1 | STATUS | 0 | locked | 0 | RO | lock held |
| | | 1 | cal_done | 0 | RO | ILFD code accepted or written |
| | | 2 | cal_fail | 0 | RO | no ILFD code within 1.2 % of its target, the sequence has stopped |
| | | 3 | band_fail | 0 | RO | no VCO band accepted, the sequence has stopped |
| | | 4 | lost_lock | 0 | RW1C | set on every loss of lock or lock timeout, cleared by writing 1 |
| 0x2 | VCO_BAND | 3:0 | band | 0 | RW | reads the band in use, a write is used while band_override is set |
| 0x3 | ILFD_CODE | 2:0 | code | 0 | RW | reads the code in use, a write is used while ilfd_override is set |
| 0x4 | ICP_CODE | 1:0 | code | 0 | RW | reads the pump code in use, a write is used while icp_override is set |
| 0x5, 0x6 | WINDOW | 11:0 | window | 1024 | RW | count window W in clk cycles, bits 7:0 at 0x5 and 11:8 at 0x6 |
| 0x7, 0x8 | ILFD_TARGET | 12:0 | target | 1048 | RW | ILFD target count, bits 7:0 at 0x7 and 12:8 at 0x8 |
| 0x9, 0xA | BAND_TARGET | 12:0 | target | 1024 | RW | band target count, bits 7:0 at 0x9 and 12:8 at 0xA |
| 0xB, 0xC | COUNT | 12:0 | count | 0 | RO | last count, bits 7:0 at 0xB and 12:8 at 0xC |
| | | 0xC bit 7 | valid | 0 | RO | the last count returned before its timeout |
| 0xD | WAKE | 7:0 | wake | 48 | RW | wait in clk cycles after wake and after the VCO start |
| 0xE | STATE | 3:0 | state | 0 | RO | sequencer state, in the table below |

The ILFD target is set for a free-running ILFD at 1.208 GHz, which centres its locking window on the loop's range at every corner. That is 1048 counts at 147.5 MHz and 1014 at 152.5 MHz with the 1024-cycle window, so the reset value suits 147.5 MHz and another reference needs its own target written. The band target equals the window. The band search needs a window of at least 512 cycles, because below that its smallest accepted step (W/256) is a single count, which the count's own resolution can give a pulled band. The pump table (rtl/shelq_pump_table.svh) gives code 0 to every band, and the model and loop benches read the same table. A loss in the clk cycle of a write that clears lost_lock wins over the clear, so no loss goes unrecorded (directed test lost_lock_clear_race).

| State | Code | Controls asserted |
|---|---|---|
| IDLE | 0 | standby, div_rst |
| PRESET | 1 | tg_en, preset_en, div_rst, inj_bias_en |
| CALIBRATE | 2 | tg_en, preset_en, inj_bias_en |
| VCO_START, BAND | 3, 4 | tg_en, preset_en, vco_en, inj_bias_en |
| LOCK_ENTRY | 5 | tg_en, cp_en, div_rst, vco_en, inj_bias_en |
| SLEEP, WAKE_TG | 8, 11 | tg_en, div_rst, vco_en, inj_bias_en |
| LOCKING, LOCKED | 6, 7 | tg_en, cp_en, vco_en, inj_bias_en |
| STANDBY, FAILED | 9, 12 | standby, div_rst |
| WAKE | 10 | div_rst, vco_en, inj_bias_en |

The controls are registered, so they follow the state by one clk cycle.

## Sequences

clk is the reference divided by 2, so a clk cycle is 13.56 ns at 147.5 MHz and 13.11 ns at 152.5 MHz. The durations below are counted from the RTL with the reset values (W = 1024, WAKE = 48), and the measured times name their run.

### Power-up and cold start

After rst_n is released the logic idles with standby and div_rst high. Writing enable starts the cold start. The pump is off, the preset is on and the TG is closed, so both filter capacitors charge to the preset before the VCO starts.

| Step | State | clk cycles | At 147.5 MHz | At 152.5 MHz |
|---|---|---|---|---|
| Preset | PRESET | 128 | 1.74 us | 1.68 us |
| ILFD calibration, 8 counts | CALIBRATE | at most 8 x 1068 | at most 115.9 us | at most 112.1 us |
| VCO start | VCO_START | WAKE + 1 = 49 | 0.66 us | 0.64 us |
| Band search, 16 counts | BAND | at most 16 x 1068 | at most 231.7 us | at most 224.1 us |
| Lock entry | LOCK_ENTRY | 20 | 271 ns | 262 ns |
| Cold start to the divider release | | at most 25830 | at most 350 us | at most 339 us |

Each count takes 4 cycles of clear, 8 of settling and W of gate, and then waits for the count to return through the synchroniser, which takes a few cycles. A count that has not returned W + 32 cycles after its gate opened scores that code or band as failed, so a stopped cnt_clk cannot hang the sequence. With 256-cycle windows the same arithmetic gives about 90 us to lock entry, which bench logic shows (case never_pulls_in, tt, 150 MHz, model with the RTL).

### Calibration of the ILFD code

The VCO is off and vco_buf_inj is biased, so the ILFD free-runs at its operating injection bias. cnt_clk is counted over the window at each of the eight codes. The code whose count lies nearest ILFD_TARGET is accepted when 1000 times its error is at most 12 times the target (1.2 %). Otherwise cal_fail is set and the sequence stops in FAILED until enable is cleared and set again. In run 6c25b78 the calibration chose codes 4, 2 and 5 at tt, ss and ff at both reference ends, with the free-running ILFD 0.73 to 0.76 %, 0.30 to 0.33 % and 0.61 to 0.65 % from the target (ilfd_lock, extracted core).

### Calibration of the VCO band

The VCO starts at the preset, the WAKE count passes, and all 16 bands are counted through the same path. A set bank bit adds capacitance, so a locked ILFD counts less on every higher band. A run of bands whose counts fall by between W/256 and W/64 a band is a run in which the ILFD follows the VCO. The band of the first run that brackets BAND_TARGET nearest to it is chosen. Without a bracket, the end band of a run is chosen when the target lies beyond it by at most the largest step within that run, because the loop pulls the rest and the ILFD row covers the target, and the nearest such end wins. Otherwise band_fail is set and the sequence stops. In run 6c25b78 the model's band search chose bands 8 and 5 at tt, 4 and 1 at ss, and 14 and 10 at ff for 147.5 and 152.5 MHz (model).

### Lock entry and lock detection

At lock entry the preset is switched off, the chosen band is applied and cp_en rises while the dividers are held for 20 clk cycles (271 ns at 147.5 MHz). The transistor pump gives no current for about 290 ns after cp_en and then full current within about 40 ns (fit::pump_wake, schematic, half current at 343, 328 and 331 ns at tt, ss and ff), so the dividers are released before the pump acts and the detector's first pulses meet a pump that is still off. The margin between the release and the first pump current is about 15 ns at ss, and a faster bias wake would need a shorter hold. phase_ok is taken through two flops, and lock is 64 clean samples in a row (0.87 us at 147.5 MHz). In bench logic at tt the cold starts locked 0.89 to 0.91 us after the pump enable (model with the RTL, run 6c25b78). Lock that has not come 1500 clk cycles after LOCKING began (20.3 us at 147.5 MHz, 19.7 us at 152.5 MHz) counts as a loss. Case never_pulls_in measured that timeout as 20.00 us at 150 MHz.

### Loss of lock and recalibration

In LOCKED the last 16 samples are kept, and 4 failed samples among them are a loss. A loss or a lock timeout clears locked, sets lost_lock and returns the sequencer to PRESET, so the whole cold start runs again with a new calibration and band search. Case loss_relock of bench logic covers this at tt (model with the RTL, run 6c25b78).

### Standby and wake

Setting standby_request while the sequencer is active moves it through SLEEP, where the pump is switched off and the dividers are held in reset, to STANDBY. There standby is asserted, the TG is opened so that C1 holds the loop's integral state for as long as its leakage allows, and the VCO, its buffers, the ILFD and the output path are off. The feedback dividers stay in reset, the bias runs only its core, and the reference /2 and the register port keep running. Every code is kept. Clearing standby_request starts the wake. WAKE enables the oscillators with the TG still open for WAKE + 1 clk cycles (0.66 us at 147.5 MHz). WAKE_TG then closes the TG for one cycle, and LOCKING releases the dividers with cp_en rising on the same edge, so after standby the detector runs about 330 ns with the pump still off. A standby requested during a cold start, before its lock entry, wakes into a new cold start.

The WAKE count must exceed the analog wake time, 126, 144 and 103 ns at tt, ss and ff (model, from the fit's wake run), and its reset value leaves about four times that. The logic releases the dividers 52 clk edges after the wake write (edges taken from the RTL in Icarus by bench model), and the pump's fitted wake then delays its first current by about 330 ns. Relock to within 50 ps, with the droop of 1 ms of standby applied, is given in the table of rows (model, row relock). In bench logic, case standby_1ms locked again 1.94 us after the wake write at tt, counted to the locked flag after 64 clean samples (model with the RTL).

Relock within 2 us is shown only after 1 ms of standby. At 125 C, C1 droops by about 5 mV a millisecond (4.9 mV over 1 ms, bench model at ss, run 83e29f4), and with Kvco near 210 MHz/V at ss the VCO wakes about 1 MHz further off for each millisecond of standby, so a longer standby relocks more slowly. The ILFD row leaves 20 MHz between a reference end and the edge of the window, so after some tens of milliseconds at ss the VCO wakes outside the ILFD's window. Such a standby relocks through the lock timeout (20.3 us at 147.5 MHz) and a new cold start (at most 350 us to the divider release), not within 2 us.

## Results

The closing run of commit 83e29f4 (2026-12-23 03:29 to 04:38 UTC, a clean clone, 69 minutes on 8 cores) ended with the verdict OPEN for both configurations, so it is not a sign-off. In signoff/shelq.toml 32 of 38 items and one of the two goals were met, the four planted faults were caught, and every missed item stands on the pending list. In signoff/ilfd.toml the core's DRC, LVS and extraction passed and ilfd_core_high was met, while ilfd_core_low was missed at ss. doc/datasheet_rows.md holds every row of that run. The rows missed in it are the following.

| Row | Figure | Bench, source |
|---|---|---|
| ilfd_lock_low, ilfd_lock_high | 4.7752 and 4.8975 GHz at ss, against 4.70 and 4.90 GHz | ilfd_lock, extracted core |
| ilfd_core_low | 4.7669 GHz at ss, against 4.70 GHz | ilfd_core, extracted core |
| loop_bandwidth_high | 4.34, 4.27 and 4.07 MHz, against 3.9 MHz | model |
| vco_drift_high (own row) | no vctrl within 1.25 V at ff, band chosen at the bias leaf's preset | vco_drift, schematic with the extracted ILFD |
| logic_bench, logic_bench_corners | 1, 2 and 1 failures at tt, ss and ff (band_short_152 at every corner, cold_147 at ss) | logic, model with the RTL |
| ip_standby_power_mw (goal) | 0.271 mW, against 0.2 mW | standby (schematic) plus logic_flow (routed logic) |
| active_power_stretch, logic_power_active, logic_power_standby | 32.22, 1.228 and 0.201 mW, against 24, 1 and 0.02 mW (stretch) | loop, logic_flow |

The logic's flow met its rows in the same run: no routing violation, a 5 % derate, setup and hold slack of +0.517 and +0.572 ns at the slow Liberty and +4.042 and +0.106 ns at the fast one (logic_flow, routed and extracted).

The settling run of bench loop holds the detector, pump, filter, bias, clock buffers and last /2 as transistors, and the fitted VCO, ILFD /4 and first two /2 stages as one behavioural block. Bench cycles runs ten reference cycles on transistors alone, with 32 VCO and 8 ILFD cycles in every feedback cycle at every corner. The model agrees with the settling run within 6.2 % and with the ten transistor cycles within 18.0 % in run 83e29f4 (rows model_agreement and model_agreement_cycles).

### Jitter by source

The jitter estimate integrates the phase noise of each source from 10 kHz to 40 MHz at tt, band 7, vctrl 0.970 V. The pump and the bias reach vctrl only while both pump currents are on in the reset overlap, a share d of the reference period (0.0525 at tt), so their white noise is weighted by d and their noise below the reference by d squared. The split below comes from `signoff sim signoff/shelq.toml model --corner tt` on the same noise budget (note on the pump and bias weighting), a model estimate on the schematic blocks, whose total equals the 0.549 ps of run 6c25b78.

| Source | Jitter (fs) |
|---|---|
| pump, white 332 and excess 327 | 466 |
| dividers (ilfd_buf and the three TSPCs) | 183 |
| reference | 167 |
| bias, through the pump in the overlap | 115 |
| filter resistor, TG and preset switch | 71 |
| VCO | 44 |
| output path | 44 |
| root sum square | 549 |

## Power by block

The loop bench prints only the whole deck's active power. The currents of the VCO, its buffers, the ILFD core, ilfd_buf and the output converters are printed by their own benches at tt, each at its own operating point, and the rest is derived from the total. Every figure of this table comes from run 83e29f4.

| Block | Current (mA) | Power at 1.8 V (mW) | Bench, operating point, source |
|---|---|---|---|
| VCO | 3.318 | 5.97 | vco_bank, band 7 at mid window, schematic |
| vco_buf_div | 1.166 | 2.10 | vco_bank, as above |
| vco_buf_inj | 1.420 | 2.56 | vco_bank, as above |
| ILFD core | 1.170 | 2.11 | ilfd_lock, free-running at code 4, extracted |
| ilfd_buf | 0.102 | 0.18 | ilfd_lock, as above, schematic |
| four cml2cmos with 200 fF | 7.469 | 13.44 | quad, schematic |
| bias, detector, pump, filter, five TSPCs, two clk_buf and the CML divider | 3.26 | 5.86 | derived below, not printed by any bench |
| whole IP without logic | 17.90 | 32.22 | loop, two reference cycles in lock, schematic with the extracted ILFD |

The printed blocks add up to 14.64 mA, which is 26.36 mW at 1.8 V. The whole deck draws 32.22 / 1.8 = 17.90 mA, so the remaining blocks draw about 17.90 - 14.64 = 3.26 mA (5.86 mW). This remainder also absorbs the differences between the benches' operating points and the locked loop, so it is an estimate. The current of each remaining block is not printed by any bench.

Standby currents are printed leaf by leaf by bench standby (schematic with the extracted ILFD, run 6c25b78, and the four cml2cmos from run 83e29f4). The reference /2 and its buffer keep running in standby.

| Leaf | tt (uA) | ss (uA) | ff (uA) |
|---|---|---|---|
| bias core | 20.21 | 21.53 | 20.09 |
| detector (pfd) | 6.39 | 6.40 | 6.56 |
| reference buffer (clk_buf) | 6.13 | 6.00 | 6.33 |
| reference /2 (tspc_div2) | 3.57 | 3.60 | 3.56 |
| pump (cp) | 0.53 | 0.63 | 0.55 |
| four cml2cmos | 0.014 | 0.372 | 0.003 |
| every other leaf | under 0.001 each | under 0.012 each | under 0.001 each |
| total power | 0.066 mW | 0.066 mW | 0.070 mW |

## ILFD against its alternative

The specification chooses the ILFD to replace a CML divide-by-4 chain and save power and area. No run of a CML divide-by-4 chain exists in the project, so the saving is not shown by a run. Two comparisons are shown by existing runs. The ILFD core and ilfd_buf draw 1.27 mA (2.29 mW) at tt, and the core measures 8651.5 um2 without its coils (run 6c25b78). The second-harmonic feedback through C1, which is the technique of the specification, about doubles the locking range at the calibrated code from 3.58, 2.57 and 4.47 % without it to 7.03, 4.96 and 8.40 % with it at tt, ss and ff (ilfd_lock, extracted core, run 6c25b78).

## ILFD layout

The ILFD core is the one drawn block. layout/ilfd.tcl draws it in Magic with the kit's device generators, and its coils stay pi models outside the cell. The cell measures 65 by 133.1 um. The cross-coupled pair is a cross-quad of four 10-finger halves about the vertical axis, with the injectors M3 and M4 beside its top row. tp and tn run on two metal4 trunks, mirror images of each other about the axis, and the fixed tank capacitors and the three bank bits hang on them symmetrically. Every nfet has its own p+ ring on vss and every pfet its own n-tap ring on vdd.

signoff/ilfd.toml checks the cell with the kit's KLayout DRC deck and Magic's full rules, matches it to the leaf with Magic and netgen (36 devices and 13 ports), and extracts its capacitance (455.8 fF of wiring), which every bench that holds the ILFD simulates. The extraction adds about 53 fF of wiring to each tank side (note on the ILFD layout's tank load), so the fixed tank capacitors C2 and C4 were cut from 7.6 to 5.6 um to bring the calibration target back to the middle of the bank. The layout fault leaves out the via that joins C13 and the bottom plate of C1 to cs, and LVS catches it (run 6c25b78).

## Plots

| Plot | Run, source |
|---|---|
| doc/plots/vco_tuning.png, tuning curves of the 16 bands at tt | vco_bank at tt in the closing run of 2026-12-21, which ended before 21:00 UTC (the first run in the note on the sign-off run time), schematic with the extracted ILFD as load. Run 6c25b78 printed the same vco_bank figures. |
| doc/plots/loop_lock.png, settling from the preset with a 1 ns initial error at tt | loop at tt in the same run, settling run with the fitted VCO, ILFD /4 and first two /2 as one behavioural block. Run 6c25b78 printed the same loop figures. |
| doc/plots/phase_noise.png, phase noise by source at tt | `signoff sim signoff/shelq.toml model --corner tt` (note on the pump and bias weighting), model estimate from device noise and simulated sensitivities, schematic noise decks |
| doc/plots/ilfd_layout.png, the drawn ILFD core | `make layout_plot` from the GDS of layout/ilfd.tcl as it stands since the core was drawn |

![VCO tuning curves at tt](plots/vco_tuning.png)

![Settling run at tt](plots/loop_lock.png)

![Phase noise by source at tt, model estimate](plots/phase_noise.png)

![ILFD layout](plots/ilfd_layout.png)

## Known weaknesses

Every entry below stands on the pending list, with its attempts in doc/notes.

- The extracted ILFD core's window at ss is 4.96 % wide at code 2 against about 6.6 % that the edges shifted to the worst accepted code offset need, so ilfd_lock_low and ilfd_core_low miss at ss. The upper edge at ss lies 2.5 MHz short, so ilfd_lock_high misses there too. A scratch run with C12 at 10 um moved that edge up by about 10 MHz.
- Kvco at the chosen bands is about twice the planned 87 MHz/V, so the loop bandwidth at the lowest pump code lies above 3.9 MHz at every corner (loop_bandwidth_high).
- At ff, bands 11 to 14 chosen at -40 C at the bias leaf's preset reach 4.8597, 4.8119, 4.7677 and 4.7255 GHz at 125 C and 1.25 V, 6.8 to 10.3 MHz short of the top of their share, so vco_drift_high misses at ff (vco_drift, schematic, note on the VCO benches at the preset).
- Case band_short_152 of bench logic cuts the ILFD window at its row's 4.90 GHz. It chooses the end band that the rule gives and then loses the ILFD at lock entry at tt, ss and ff, where the first feedback edge comes 0.72, 0.28 and 0.95 ns late at the release with the pump's wake in the model. The lag spans a whole ILFD period (0.82 ns) with the place of the release between ILFD edges, which the logic cannot choose, and the case tolerates a few tenths of a nanosecond toward its near window edge (logic_bench, logic_bench_corners, note on the lock entry kick).
- At ss, 1.71 V and -40 C (crossing ss_cold) the IP fails to lock. The ILFD window at its calibrated code is 4.7828 to 4.8659 GHz, so 147.5 MHz (4.72 GHz) and 152.5 MHz (4.88 GHz) lie outside it. At 150 MHz bench cycles stopped, because the first feedback /2 skips edges behind ilfd_buf's 0.33 to 1.74 V swing and counted 8 feedback edges in ten reference cycles. The bias current falls to about 60 % of its tt value with high resistors at -40 C, and the VCO swing and the injection drive fall with it.
- At ff, 1.89 V and -40 C with high resistors (ff_passive_high) the same loss of bias current leaves the ILFD window at 4.7714 to 4.8765 GHz, so neither reference end is inside it.
- At ss and 125 C with low resistors (ss_passive_low) the ILFD window starts at 4.7422 GHz, so 147.5 MHz lies outside it. At ff, 1.71 V and 125 C (ff_hot) the core alone misses ilfd_core_low by 1.3 MHz (4.7013 GHz), while behind the real vco_buf_inj its window reaches 4.6892 GHz.
- The IP's standby power with its routed logic is 0.271 mW against the 0.2 mW goal (ip_standby_power_mw). The logic draws 0.201 mW of it, mostly clock buffers that the flow's clock tree places ahead of the two clock gates (logic_flow, run 83e29f4).

The crossing figures come from the ILFD benches of doc/crossings.md (ilfd_lock and ilfd_core, extracted core, run A there, before the change to the quadrature path) and from bench cycles (run B there).
