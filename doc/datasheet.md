# Shelq datasheet

Shelq is a 4.8 GHz integer-N charge-pump PLL on sky130A that supplies quadrature 2.4 GHz CMOS clocks to four SerDes lanes. The reference is 147.5 to 152.5 MHz and the loop divides by 32: a single-stage LC divide-by-4 injection-locked divider (ILFD) followed by three TSPC divide-by-2 stages. A CML divide-by-2 makes the four phases, and four CML-to-CMOS converters drive 200 fF each.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply, 1.71 to 1.89 V |
| ref_clk | in | reference, CMOS, 147.5 to 152.5 MHz |
| rst | in | reset of the reference /2, active high (the inverse of the logic's rst_n) |
| clk_i_p, clk_q_p, clk_i_n, clk_q_n | out | 2.4 GHz phases 0, 90, 180 and 270 deg, 200 fF each |
| b0 to b3 (vco_band) | in | VCO band code, a set bit adds bank capacitance |
| c0 to c2 (ilfd_code) | in | ILFD tune code, a set bit adds bank capacitance |
| icp0, icp1 (icp_code) | in | pump current code: 00 0.75, 01 1.0, 10 1.25, 11 1.5 times 260 uA |
| standby | in | gates the VCO, ILFD, pump and output path and opens the filter TG (with tg_en low) |
| tg_en | in | closes the TG in series with R and C1 |
| preset_en | in | connects vctrl to the preset (0.85 V) |
| cp_en | in | enables the detector and pump |
| div_rst | in | holds the feedback /8 and the count /2 in reset |
| vco_en | in | enables the VCO and vco_buf_div |
| inj_bias_en | in | biases vco_buf_inj, also during ILFD calibration with the VCO off |
| clk | out | reference /2 for the logic |
| fb_clk | out | ILFD /8, the detector's feedback input |
| cnt_clk | out | ILFD /16, counted during calibration and band search |
| phase_ok | out | high when neither UP nor DN is still high 1 ns after its edge |
| vctrl | inout | control voltage, for test and model access |

## Results

Every figure comes from one whole `.ci/run` on a clean clone at tt, ss and ff. The blocks are schematics except the ILFD core, which is simulated from the extraction of its layout; model rows come from the behavioural loop fitted to block simulations at the same corner, and random jitter is an estimate from simulated sensitivities and device noise. Rows marked missed or not measured stand in signoff/pending.

| Row | Limit | Figure (tt, ss, ff) | Bench, source | Status |
|---|---|---|---|---|
| lock_typical | at most 20 ps pp | 0.156 ps at tt | loop, settling run (transistor detector, pump, filter, bias, clock buffers and last /2; the fitted VCO, ILFD /4 and first two /2 stages as one behavioural block on a continuous phase), edges interpolated | met |
| lock_corners | at most 20 ps pp | 0.156, 0.230, 0.177 ps | loop, settling run, settled at cycle 175, 214 and 148 of 250 | met |
| lock_cycles_count, lock_cycles_sign | 0, 1 | 0 and 1 at every corner, 32 VCO and 8 ILFD cycles in every feedback cycle | cycles, transistors at 50 steps a VCO cycle | met |
| model_agreement | at most 20 % | 5.97, 6.32, 2.58 % | loop, model against the settling run | met |
| model_agreement_cycles (own row) | at most 20 % | 12.46, 13.75, 10.80 % | cycles, model against the ten transistor cycles from the same vctrl, worse of the lagging and leading start | met |
| active_power | at most 36 mW | 30.50 mW at tt (27.90, 34.25 at ss, ff) | loop, whole transistor deck with the extracted ILFD, two reference cycles in lock | met (stretch 24 mW missed) |
| standby_power | at most 0.2 mW | 0.066, 0.066, 0.070 mW | standby, schematic | met |
| vco_band_low, vco_band_high | 4.72, 4.88 GHz | 4.336, 4.103, 4.596 and 5.251, 5.022, 5.507 GHz | vco_bank, schematic, settled tank | met |
| vco_band_overlap | at least 30 % | 51.9, 50.6, 54.9 % | vco_bank, schematic | met |
| ilfd_lock_low | at most 4.70 GHz | 4.6972, 4.7752, 4.6337 GHz | ilfd_lock, extracted core driven by the real vco_buf_inj, each edge placed from slip beats and confirmed by a locked run 0.094 % inside it, shifted to the worst accepted code offset | missed at ss |
| ilfd_lock_high | at least 4.90 GHz | 4.9183, 4.8975, 4.9187 GHz | ilfd_lock, extracted core | missed at ss by 2.5 MHz |
| ilfd_core_low | at most 4.70 GHz | 4.6933, 4.7669, 4.6257 GHz | ilfd_core (signoff/ilfd.toml), extraction of the drawn core alone, behind vco_buf_inj's output resistance at its smallest delivered swing, edges as for ilfd_lock | missed at ss |
| ilfd_core_high | at least 4.90 GHz | 4.9238, 4.9095, 4.9288 GHz | ilfd_core, extraction | met |
| ilfd_area (stretch) | at most 20000 um2 | 8651.5 um2 (65 by 133.1 um), 455.8 fF of wiring | drc, lvs and pex of signoff/ilfd.toml, drawn layout | met |
| static_phase_error | at most 100 ps | 32.5, 52.6, 24.8 ps | pfd_cp, schematic, vctrl held by a source, worst over the window and the four pump codes | met |
| ref_spur | at most -42 dBc at ss | -56.1 dBc (half-rate spur -88.5 dBc) | spur, schematic, with the logic's band and its measured Kvco | met |
| quad_mismatch | at most 4 deg, 20 samples | 3.61 deg worst (sample 13) | quad, schematic, at tt | met |
| quad_corners | at most 4 deg | 0.235, 0.351, 0.097 deg | quad, schematic | met |
| loop_bandwidth_low, loop_bandwidth_high | 2.1 to 3.9 MHz | 4.15 to 4.34, 3.78 to 4.50, 3.62 to 4.07 MHz | model, fitted at each corner, pump code 0, pump gain from the loaded charge slope | low end met, high end missed |
| phase_margin | at least 45 deg | 57.0, 56.9, 53.9 deg | model | met |
| relock | at most 2 us | 1.26, 1.33, 1.20 us | model with the wake delay and droop of the fit's wake and standby runs | met |
| jitter | at most 1.5 ps at tt | 0.549 ps (estimate) | model, noise budget from .noise and the VCO's impulse sensitivity, white noise of the pump and bias weighted by d and their excess by d squared | met (stretch 1.2 ps met) |
| logic_bench, logic_cases | 0 failures, at least 6 cases | 1 failure of 17 cases at tt (band_short_152) | logic, shelq_ctrl around the model fitted at tt in the same run | cases met, failures missed |
| logic_bench_corners (own row) | 0 failures at every corner | 1, 0 and 1 failures (17, 4 and 4 cases) | logic, model fitted at each corner in the same run | missed at tt and ff |
| logic_directed (own row) | 0 failures | 0 failures of 12 tests | logic_directed, Icarus | met |
| logic_reset | 0 unknown outputs | 0 of 52 | logic_reset, Icarus | met |
| logic flow rows | | none | | not built |
| vco_drift_low, vco_drift_high (own rows) | 0.45 to 1.25 V | 0.632 to 1.061, 0.546 to 1.119 V at tt and ss; 0.622 V and no vctrl within the window at ff | vco_drift, schematic, settled tank | low met, high missed at ff |
| lpf_tg_resistance (own row) | at most 850 Ohm | 409, 564, 272 Ohm | lpf, schematic | met |
| pfd_dead_zone (own row) | charge-slope ratio at least 0.5 | 1.004, 0.996, 0.997 | pfd_cp, schematic | met |

The jitter estimate integrates the phase noise of each source from 10 kHz to 40 MHz at tt (bench model, band 7). The pump and the bias reach vctrl only while both pump currents are on in the reset overlap, a share d of the reference period (0.052 at tt), so their white noise enters weighted by d and their noise slower than the reference by d squared. The pump leads the budget, then the dividers and the reference. 
The figures below are the model's estimate at tt from the run above.

| Source | Jitter 10 kHz to 40 MHz (fs) | Budget line |
|---|---|---|
| pump, white by d and excess by d squared | 466 (white 332, excess 327) | pump and detector, 480 fs with the bias against 250 fs |
| dividers (ilfd_buf and the three TSPCs) | 183 | ILFD and TSPCs, within 250 fs |
| reference | 167 | reference, against 150 fs |
| bias, through the pump in the overlap | 115 | pump and detector |
| filter resistor, TG and preset switch | 71 | within 100 fs |
| VCO | 44 | within 150 fs |
| output path | 44 | within 100 fs |
| root sum square | 549 | against 450 fs |

![Phase noise by source at tt, model estimate](plots/phase_noise.png)


## Blocks

| Block | Design | Figures (tt, ss, ff) |
|---|---|---|
| Coils | octagonal met5 spirals with met4 underpasses, inductance from the current-sheet expression (S. S. Mohan et al., "Simple accurate expressions for planar spiral inductances", IEEE Journal of Solid-State Circuits, 1999), substrate and winding capacitance from the metal area, Q from the corner's coil_q | VCO 3 turns, 164 um, 1.99 nH; ILFD 8 turns, 560 um, 49.9 nH, 920 fF to the substrate; LB 5 turns, 260 um, 6.1 nH |
| VCO | NMOS pair fed from a top PMOS tail through 120 Ohm, 4-bit MIM bank (1.2 % step at tt) with its off nodes held at 0.75 of the tap through res_high_po, bank switches sized for a bank Q near 24 | bank at the preset 4.39 to 5.19, 4.17 to 4.97, 4.66 to 5.45 GHz, at least one band beyond each target; local slope at the chosen bands 178 to 184, 212 to 214, 159 to 168 MHz/V (bench vco_bank, settled tank); 10.5 mW with its buffers at tt |
| ILFD | drawn core (8651.5 um2), calibration target 1.208 GHz (1048 counts at 147.5 MHz, 1014 at 152.5 MHz), injection gate bias from a replica of the tank common mode, injectors 16 um, 2f feedback capacitor 1.5 pF, fixed tank capacitors 5.6 um for the extracted wiring | extracted: codes 4, 2, 5 at both reference ends; locking range 7.03, 4.96, 8.40 % with the 2f feedback and 3.58, 2.57, 4.47 % without it (bench ilfd_lock, edges from slip beats); schematic before the layout: 7.92, 6.00, 9.10 % |
| Detector | static tristate NAND detector | reset overlap 350, 453, 272 ps; delay 272, 364, 216 ps |
| Pump | codes 0 to 3 at 0.75, 1.0, 1.25 and 1.5 units; in standby a switched diode stack (0.6 uA) holds the dummy line near mid-supply so that the off steering switches cannot leak into vctrl | charge-slope gain 0.94 to 1.04 of the DC current; code 0 charge slope in the loaded run 187, 142, 227 uA (bench model) |
| Filter | res_high_po and cap_mim_m3_1 with a TG | fitted R 17.3, 20.8, 14.4 kOhm and C1 12.0, 13.5, 10.6 pF; TG off-state leakage 44.5 pA at 125 C |

## ILFD layout

The ILFD core is the one drawn block. layout/ilfd.tcl draws it in Magic with the kit's device generators (`make layout` writes build/layout/ilfd.gds in a few seconds), and its coils stay pi models outside the cell. The cell measures 65 by 133.1 um (8651.5 um2) without its coils.

The cross-coupled pair is a cross-quad of four 10-finger halves about the vertical axis (M1 top left and bottom right, M2 top right and bottom left), with the injectors M3 and M4 beside its top row. tp and tn run on two metal4 trunks, mirror images of each other about the axis, and C2, C4 and the three bank bits hang on them symmetrically, each bit with its switch and pull-downs on the axis and its two res_high_po snakes below it. C1 and C13 lie below the bank; node a reaches C1 on metal4, and cs runs on metal5 down the axis to the cs port at the bottom edge. The top row holds M6 with its mirror M5 and the standby switch M7/M8 in one n-well, with M9 below M8. tp, ct and tn leave on metal4 at the top edge, where coil_ilfd attaches, and every nfet has its own p+ ring on vss and every pfet its own n-tap ring on vdd.

signoff/ilfd.toml (kind analog) checks the cell with the kit's KLayout DRC deck and Magic's full rules, matches it to the leaf with Magic and netgen, and extracts its capacitance, which every bench that holds the ILFD simulates. The extraction adds about 53 fF to each tank side, so the fixed tank capacitors C2 and C4 were cut from 7.6 to 5.6 um to bring the calibration target back to the middle of the bank. The layout fault (tests/faults/ilfd_layout_c13_via.patch) leaves out the via that joins C13 and the bottom plate of C1 to cs, and LVS fails on it. doc/plots/ilfd_layout.png is drawn from the built GDS by `make layout_plot` (scripts/layout_png.py, KLayout's Python module).

![ILFD layout](plots/ilfd_layout.png)

## Operation

Cold start runs with the pump off, the preset on and the TG closed, so both filter capacitors charge to the preset before the VCO starts. The ILFD is calibrated with the VCO off and vco_buf_inj biased: cnt_clk (the ILFD divided by 16) is counted over the count window at each of the eight codes, and the code whose count lies nearest the ILFD target wins if it is within 1.2 % of it. The band search then starts the VCO at the preset and counts all 16 bands through the same path. Lock follows with the preset off, the dividers released on a clk edge and the pump on. In standby the pump is off, the TG is open so that C1 keeps the loop's integral state, the oscillators and the output path are gated, the feedback dividers are held in reset, and the bias runs only its core. Every code is kept through standby.

### Start-up and standby logic

shelq_ctrl (rtl/) is synthesisable SystemVerilog clocked at clk, the reference divided by 2. The counter runs in the cnt_clk domain and crosses to clk through a synchroniser and a handshake. The logic gates its own sequencer clock in standby and keeps the register port and the wake path clocked.

| Port | Direction | Description |
|---|---|---|
| clk, rst_n | in | reference /2, reset active low |
| cnt_clk | in | ILFD /16, counted during calibration and band search |
| phase_ok | in | the detector's lock sample |
| addr[3:0], wdata[7:0], we | in | register write port |
| rdata[7:0] | out | register read data |
| vco_band[3:0], ilfd_code[2:0], icp_code[1:0] | out | codes to the analog blocks |
| standby, tg_en, preset_en, cp_en, div_rst, vco_en, inj_bias_en | out | controls to the analog blocks; after reset standby and div_rst are high and every other output is low |

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0x0 | CONTROL | 0 enable, 1 standby request, 2 band override, 3 ILFD override, 4 pump override | 0x00 |
| 0x1 | STATUS, read only | 0 locked, 1 cal_done, 2 cal_fail, 3 band_fail, 4 lost_lock (sticky, written 1 to clear) | 0x00 |
| 0x2, 0x3, 0x4 | VCO_BAND, ILFD_CODE, ICP_CODE | the code in use; a written value is used while its override bit is set | 0 |
| 0x5, 0x6 | WINDOW | [11:0] count window in clk cycles, at least 512 for the band search | 1024 |
| 0x7, 0x8 | ILFD_TARGET | [12:0] ILFD target count | 1048 |
| 0x9, 0xA | BAND_TARGET | [12:0] band target count | 1024 |
| 0xB, 0xC | COUNT, read only | [12:0] last count, bit 7 of 0xC set when it is valid | 0 |
| 0xD | WAKE | [7:0] wake wait in clk cycles | 48 |
| 0xE | STATE, read only | [3:0] sequencer state | 0 |

The ILFD target is set for a free-running ILFD at 1.208 GHz, which centres its locking window on the loop's range at every corner: 1048 counts at 147.5 MHz and 1014 at 152.5 MHz with the 1024-cycle window. The band target equals the window. The pump code for each band comes from a table (rtl/shelq_pump_table.svh) that the model and loop benches read too.

The sequence after enable is:

1. Preset on with the TG closed for 128 clk cycles.
2. Calibration: each of the eight codes is counted (clear, settle, window). A count that has not finished window plus 32 cycles after it started scores that code as failed, so a stopped cnt_clk cannot hang the sequence. The best code is accepted if 1000 times its error is at most 12 times the target. Otherwise cal_fail is set and the sequence stops.
3. Band search: the VCO starts, the wake wait passes, and all 16 bands are counted. A run of bands whose counts fall by between W/256 and W/64 a band (W the window) is a run where the ILFD follows the VCO. The band of the first run that brackets the target nearest to it is chosen. Without a bracket, the end band of a run is chosen when the target lies beyond it by at most the largest step within that run, because the loop pulls the rest and the ILFD row covers the target; the nearest such end wins. Otherwise band_fail is set.
4. Lock entry: preset off, div_rst asserted for one clk cycle and released with cp_en on.
5. Lock is 64 clean phase_ok samples in a row. Loss is 4 failed samples in the last 16, or 1500 clk cycles (20 us) without lock. Any loss clears locked, sets lost_lock and reruns the cold start.

Standby turns the pump off with the dividers in reset, then asserts standby with the TG open and the VCO off. Wake waits the WAKE count, closes the TG, and releases div_rst with cp_en on. The wake count must exceed the wake time that bench wake measures at the corner (126 ns at tt and 144 ns at ss in bench model, the CML bias being slowest). The reset value of 48 cycles (about 0.65 us) leaves four times that, and keeps most of the 2 us relock time for the loop. The pump's V-to-I in the bias leaf slews for about 0.36 us after cp_en rises (bench cp, wake_ns), so the first reference cycles after lock entry see a reduced pump current.

### Known weaknesses

- The extracted ILFD core has about 1 % less locking range than its schematic at tt and ss (7.03 and 4.96 % at the calibrated code), so ilfd_lock_low and ilfd_core_low miss at ss and ilfd_lock_high misses at ss by 2.5 MHz. A larger injection coupling capacitor (C12 at 10 um) raised the upper edge at ss by about 10 MHz in a scratch run; the low edge needs a wider range of the core itself at ss.
- Kvco at the operating point is 159 to 214 MHz/V at the chosen bands (local slope, bench vco_bank), about twice the planned 87 MHz/V, so the loop bandwidth at the lowest pump code lies above 3.9 MHz at every corner.
- At ff, bands 11 to 13 chosen at -40 C reach the top of their share of the reference range at 125 C only above 1.25 V (1.2 to 3.2 MHz short at 1.25 V), so vco_drift_high misses at ff.
- The pump bench's static offset (vctrl held by a source) reads about twice the loop's own at ss (62.6 against 29.8 ps); the loop, the model and the loaded pump fit agree within 2.5 ps at every corner.
- The band steps at the preset reach 14.9 counts at ss, against the band search's limit of 16 counts a band (W/64), so the run detection has about one count of margin there.
- The quadrature spacing error has an estimated sigma of 1.29 deg a gap before trim (sensitivity run at tt), above the 1 deg budget; the worst of the 20 fixed-seed samples is 3.61 deg.
- At lock entry the first feedback edge lags the first compared reference edge by the release delay plus the divider delay (1.22 ns at tt and 0.75 ns at ff on the extracted core, whose first feedback edge comes on the fourth ILFD edge after the release). With an ILFD window that only just meets its 4.90 GHz row, the pull-in at 152.5 MHz swings the VCO past the window's edge and the loop does not lock (logic case band_short_152 at tt and ff). The windows fitted at the calibrated code reach 4.96 GHz at tt and 5.06 GHz at ff, so the cold starts lock.
- The pump's DC solution has a second state (320 uA with vcn at 1.10 V instead of 260 uA) reached from a dummy-steering start (doc/notes/cp-dc-states.md). Transient runs settle on the 260 uA state.
