Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan. Each finding below was shown with a failing case. The table keeps the case, its severity, the fix and the run or test that covers it. A finding whose part is not built yet names that part and stands on the pending list (signoff/pending).

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The reference /2 shared div_rst, so asserting div_rst at lock entry or in standby stopped the logic clock and the loop never closed.
     - high
     - The reference /2 has its own reset (rst) and runs in standby. div_rst resets only the feedback and count TSPCs (spice/shelq_pll.spice). The logic gates its own clock but keeps the register port and wake path.
     - Netlist: done. Bench logic, cases refdiv_in_div_rst and standby_1ms (model).
   * - DR-2
     - Standby left ilfd_buf at its trip point and the whole bias leaf on, 0.72 mW against 0.2 mW.
     - high
     - ilfd_buf and its dummy are gated with the ILFD. The bias drops to its core in standby.
     - Bench standby (current by leaf). The planted circuit fault ilfd_buf_ungated (ilfd_buf's standby pin tied low) fails standby_power at every corner (0.252, 0.232 and 0.359 mW at tt, ss and ff).
   * - DR-3
     - C1 was never preset, so vctrl fell to 53 mV at lock entry.
     - high
     - Cold start closes the TG with the preset on and the pump off, so C1 charges to the preset through R.
     - Bench lpf (preset_step_mv). Bench logic, case c1_at_0v (model).
   * - DR-4
     - Band search by binary steps landed near the ILFD's free-running frequency.
     - high
     - All 16 bands are counted and the run of bands that step with the band is taken as locked.
     - Bench logic, the six cold starts and case no_band (model).
   * - DR-5
     - A count lock detector called an unlocked ILFD within 2 % locked, and nothing timed out.
     - high
     - Lock by phase_ok samples from the detector, 64 clean samples, loss at 4 in 16, 20 us timeout.
     - The detector's phase_ok is in the pfd leaf (bench pfd_cp). Bench logic, case loss_relock (model).
   * - DR-6
     - Closed-loop bandwidth over its row at tt and Icp R varying 1.8 times over the corners.
     - high
     - Icp from a buffered fraction of vdd across a res_high_po matched to the filter R. Kvco within 20 % or a pump code.
     - Bench cp (icp_r_v at each corner), bench vco_bank (Kvco of every band), bench model (bandwidth and margin at both reference ends). The bandwidth row is still missed and listed.
   * - DR-7
     - With the ILFD tank at vdd the injection devices never reached threshold.
     - high
     - The ILFD is top-fed, so the tank sits near one Vgs, and the injection gates are biased near 1.5 V.
     - Bench ilfd_lock (m3_vgs_peak_v against m3_vth_v).
   * - DR-8
     - With the VCO tank at vdd, the varactors sat on their plateau over half the window.
     - high
     - The VCO is top-fed, so its tank sits near 0.8 V.
     - Bench vco_bank (Kvco at three points of the window).
   * - DR-9
     - The standby TG was below threshold from 1.03 to 1.25 V at ff, cold and high supply.
     - high
     - The TG uses nfet_01v8_lvt and pfet_01v8_lvt sized under 5 % of R over the window.
     - Bench lpf (tg_worst_ohm at each corner).
   * - DR-10
     - Overlap designed at exactly 30 % fell to 20 % at the high capacitor corner.
     - high
     - 45 % nominal overlap, band span 1.45 %, step 0.8 %.
     - Bench vco_bank (overlap_pct and step_span_ratio at each corner).
   * - DR-11
     - The ILFD locking range had no budget and the injection was 5 to 8 dB short.
     - high
     - Locking budget of 7.4 %, target 8.5 % at ff, vco_buf_inj sized to it, calibration with the injection bias on.
     - Bench ilfd_lock at the calibrated code. Bench logic, cases ilfd_best_1p5 and no_ilfd_code (model).
   * - DR-12
     - The loop bench ran past the 30-minute run limit.
     - medium
     - One transistor run of about 1 us from the 1 ns phase error, and a 20 ns pilot that sets the bench's minutes.
     - Pilot runs recorded in doc/notes/loop-pilot.md; bench loop.

Findings of the second review
-----------------------------

The second review worked five cases through the plan by reading. Each case below held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - ILFD calibration centred the code on 32 times the actual reference, so at 147.5 MHz the code sat at 4.72 GHz and the upper end of the ILFD row, 4.90 GHz, was 3.8 % away plus the acceptance, count and shift terms.
     - high
     - ILFD calibration gets its own target count, set for 1.2 GHz at the reference in use (1041 at 147.5 MHz, 1007 at 152.5 MHz). The ILFD bench calibrates to that target.
     - Bench ilfd_lock. The logic's ILFD_TARGET register (reset 1048, the count for the 1.208 GHz target at 147.5 MHz).
   * - R2-2
     - The VCO band is chosen once. Chosen at -40 C with the nearest band half a step off, the loop at 125 C needed vctrl beyond the window, where the pump leaves compliance.
     - high
     - The drift is measured with the codes of one temperature held at the other, both ways, with the neighbour band as the worst offset.
     - Bench vco_drift (vctrl_low_v, vctrl_high_v against the window, rows vco_drift_low and vco_drift_high).
   * - R2-3
     - Calibration waits forever if the ILFD does not oscillate at one code, because the counter and its handshake run on cnt_clk from that ILFD.
     - high
     - Each count times out in the clk domain, the code scores as a failure, the handshake is reset and calibration goes on.
     - Bench logic, cases count_stopped_one and count_stopped_all (model); bench logic_directed, tests count_stopped_one and count_stopped_all, on which the planted logic fault logic_count_timeout runs.
   * - R2-4
     - The 8-cycle wake wait leaves out the settling of the gated mirrors, pump V-to-I, AC-coupled biases and the ILFD's lock, so the model's relock can pass while the circuit misses it.
     - high
     - A transistor wake bench measures the delay from settled standby to valid biases, VCO amplitude and ILFD lock at each corner. The model's relock run uses it and the sequencer's wait must exceed it.
     - Bench wake and top::wake inside bench model (wake_s at each corner); the model's relock run in bench model. The wake count is 48 clk cycles, four times the slowest wake delay (153 ns at ss). Relock is met at tt (1.46 us) and ff (1.21 us); at ss the settled error (about 64 ps) is above the row's 50 ps and the row stays listed.
   * - R2-5
     - The ILFD row could pass on a lucky code offset with about half the range that the budget needs.
     - high
     - Bench ilfd_lock shifts the measured edges to the worst free-running offset that calibration accepts (1.2 %) in each direction and prints the worse edges against the rows.
     - Bench ilfd_lock (f_low_ghz, f_high_ghz, and the unshifted f_low_raw_ghz, f_high_raw_ghz).

Findings of the review of the first loop
----------------------------------------

The first loop locked on transistors at tt, ss and ff, and its review found figures that passed for the wrong reason. Each finding below was fixed at its cause where the fix is named, and the bench named beside it now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-13
     - The detector was a dynamic precharge design, not the specification's tristate NAND detector, and its dead zone missed at ss.
     - high
     - The pfd leaf is a static tristate NAND detector (input gates, NAND latches, output gates and a reset through a two-inverter delay). phase_ok and the pump drivers are kept.
     - Bench pfd_cp at tt, ss and ff (dead_zone_ratio, static_error_ps); cycles and loop run on the new detector.
   * - DR-14
     - At ff no ILFD code lay within the 1.2 % acceptance, and the benches took the nearest code anyway.
     - high
     - The bank was re-centred on the derived coil. ilfd::calibrate applies the logic's acceptance and fails where the logic sets cal_fail. top::preset, the model and the spur bench take the code from it.
     - Bench ilfd_lock (code and offset at both reference ends, every corner); bench logic, cases no_ilfd_code and ilfd_best_1p5.
   * - DR-15
     - The injectors' drain network loaded the tank at f, the window sat 2 % below four times the calibrated frequency and M3 sat below threshold.
     - high
     - The injection gate bias comes from a replica of the tank common mode in the bias leaf, and the window offset is taken into one calibration target of 1.208 GHz (1048 counts at 147.5 MHz, 1014 at 152.5 MHz).
     - Bench ilfd_lock (window centre against four times the calibrated frequency, range with and without the 2f feedback). The low edge still misses at ss and is listed.
   * - DR-16
     - The coils came from no geometry.
     - high
     - scripts/coils.tcl derives every coil from an octagonal met5 spiral with the current-sheet expression and area-scaled substrate and winding capacitance. The ILFD coil is 49.9 nH, 560 um across.
     - tests/coils.test (hand-worked spiral and the modified Wheeler expression, committed deck equals the generator's); ilfd_lock and vco_bank on the new coils.
   * - DR-17
     - Near lock the detector and pump delivered 1.3 to 1.6 times the DC pump current.
     - high
     - The cause was the old detector's four-input reset gate loading the input gate of the side that fired last, not charge sharing. The static detector gives a slope gain of 0.94 to 1.04. The model takes its pump gain from the charge slope.
     - Bench pfd_cp (slope gain against DC current per code, every corner); bench model (fitted slope gain).
   * - DR-18
     - The VCO bank's off nodes peaked near 2.5 V at ff and the ILFD's floated below ground.
     - medium
     - Off nodes in both banks are biased through res_high_po, the VCO's at 0.75 of the tap, the ILFD's to the tap through 91 kOhm.
     - Bench vco_bank (off-node peak 1.48 V and trough 0.01 V at ff); bench ilfd_lock (0.94 and 0.41 V at ff).
   * - DR-19
     - Benches loaded blocks lightly, used a fixed band, took the ILFD drive from a hand table and measured the dead zone at one offset.
     - medium
     - vco_bank and vco_drift load vco_buf_div with cml_div2 and vco_buf_inj with the ILFD; ilfd_lock measures the VCO swing at its corner; spur uses the logic's band and its measured Kvco; the dead zone is a charge-slope ratio.
     - Benches vco_bank, vco_drift, ilfd_lock, spur and pfd_cp at every corner.
   * - DR-20
     - cycles ran at 26 steps a VCO cycle and counted 31 or 33 VCO cycles in one feedback cycle at ss.
     - high
     - cycles runs at 50 steps a VCO cycle, counts VCO and ILFD cycles in windows midway between crossings, and solves vctrl in its own deck.
     - Bench cycles at tt, ss and ff (32 VCO and 8 ILFD cycles in every feedback cycle).
   * - DR-21
     - ilfd_lock judged lock over 24 ns, shorter than the slip period near an edge.
     - medium
     - Each edge run is judged over 80 ns, and the bench prints the slip period that it resolves.
     - Bench ilfd_lock (slip_ns).
   * - DR-22
     - The loop run ended before the phase error had settled.
     - high
     - The loop bench uses the split that the specification allows: a settling run with the transistor detector, pump, filter and buffers around the fitted behavioural VCO, ILFD and /4, held to a stated criterion (slope under 0.1 ps a cycle over 30 cycles, mean of the last 20 within 2 ps of the 20 before), beside the ten-cycle transistor run. It prints the drift, the settled offset and the pump bench's offset.
     - Bench loop (settle_cycle, drift_ps_cycle, static_error_ps, pump_offset_ps); bench cycles.
   * - DR-23
     - The phase error alternated by about 7 ps every reference cycle.
     - medium
     - The cause was the count /2 on fb_clk. A clk_buf leaf isolates the reference /2 and the count /2 from the detector's inputs.
     - Bench loop (even_odd_ps); bench spur (half-rate spur).

Faults found while closing the corner rows
------------------------------------------

These faults were found in the project's own benches and runs after the second review. Each is kept with its case, its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - At ff the sixteen bands at the preset ran from 4.756 to 5.396 GHz, so the band search could not bracket 4.72 GHz and a part at ff would set band_fail with a 147.5 MHz reference.
     - high
     - The bank steps were widened by about 27 %, the fixed MIM trimmed and the varactor kept at 31.5 um so that both targets lie inside the bank at the preset with at least one band to spare at every corner. The bank switches were widened 1.5 times because band 15 stopped oscillating at ss with the wider bank.
     - Bench vco_bank (f_low_preset_ghz, f_high_preset_ghz, margin_4p72_bands, margin_4p88_bands, step_min_counts, step_max_counts); bench vco_drift.
   * - CR-2
     - The ILFD window at ss was 5.04 % wide and sat 0.47 % above four times the free-running frequency, because the window narrows with temperature (PTAT pair current up, injector mobility down at 125 C).
     - high
     - Injectors M3 and M4 at 16 um and C1 at 1.5 pF. The window at ss is 6.00 % and centred; ilfd_lock_low is still missed at ss and stands on the pending list with its attempts.
     - Bench ilfd_lock at tt, ss and ff (range_pct, range_open_pct, centre_offset_pct).
   * - CR-3
     - The logic bench predicted the band counts at vctrl 0.85 V, while the band search runs at the preset, which follows the supply (0.807 V at ss), so the bench and the logic disagreed on the band at ss.
     - medium
     - The bench evaluates each band at the fitted preset with the fitted Kvco and its curvature, and treats the ILFD as locked, pulled or free.
     - Bench logic, cases cold_ss_147 and cold_ss_152; tests/logic.test.
   * - CR-4
     - The model's relock run placed the first compared reference edge one period after the divider release. clk is the reference /2, which rises on the reference falling edge, so on chip the release comes about half a period before the first compared edge.
     - high
     - The fit releases div_rst from a kit flop clocked by the transistor reference /2 and measures the release delay. The relock run places the first compared edge from it.
     - Bench model (release_delay_ps, relock_us); tests/model.test.
   * - CR-5
     - In the logic bench the reference /2 toggled on the reference rising edge and the model's /8 gave its first edge seven ILFD cycles after release, where the transistor divider gives it on the third edge.
     - medium
     - The bench's /2 toggles on the falling edge and the ILFD model's /8 fires on the third edge after release. Two flops record the first reference and feedback edges after each pump enable.
     - Bench logic (lock-entry error of every cold start); tests/logic.test.
   * - CR-6
     - The standby droop was taken from an operating point with the settled standby state applied for the whole millisecond (+163 mV at ss). In standby at ss vctrl rises about 0.7 V, fed by the pump's dummy buffer load through its lvt switches.
     - medium
     - The droop comes from a 1 ms standby transient started from the loop's state, and the change of vctrl is reported and used by the relock run.
     - Bench wake and bench model (droop_mv); tests/top.test.
   * - CR-7
     - The wake lock test asked every ILFD cycle to hold four VCO cycles within 0.02 of a period, below the scatter of edges interpolated between time steps, and rejected a locked record.
     - medium
     - Lock is judged on the accumulated ILFD phase against the VCO over a span of edges, with a bound on its drift.
     - Bench model and bench wake; tests/top.test.
   * - CR-8
     - After the bias leaf gained its replica the fixed-seed quadrature samples were drawn anew and one sample reached 4.563 deg.
     - medium
     - A sensitivity run showed the cml2cmos front end carrying most of the spacing error. Its input inverter and first two stages were doubled in width.
     - Bench quad (20 fixed-seed samples at tt, quad_corners at every corner).
   * - CR-9
     - In standby at ss the pump's dummy buffer load (lvt) kept its line powered while its tail was off, and the off lvt steering switches passed about 2.2 nA into vctrl, which rose 0.69 V in 1 ms.
     - medium
     - A switched diode stack, on only in standby, holds the dummy line near mid-supply (0.6 uA), so both steering switches are reverse biased. The change of C1 over 1 ms at ss is -3.2 mV.
     - Bench model (droop_mv at every corner); bench pfd_cp and bench standby unchanged in their rows.
   * - CR-10
     - The drawn ILFD core free-ran 3.7 to 6.1 % below its schematic, because each tank side carries about 53 fF of extracted wiring. Calibration on the extraction reached code 0, the top of the bank, at ss.
     - high
     - The fixed tank capacitors C2 and C4 were cut from 7.6 to 5.6 um a side, so that the calibration target falls near the middle of the bank at every corner (codes 4, 2 and 5 at tt, ss and ff on the extraction).
     - Bench ilfd_core (signoff/ilfd.toml) and bench ilfd_lock, both on the extracted core.
   * - CR-11
     - A first form of bench ilfd_core applied the buffer's loaded swing as the open-circuit amplitude behind its output resistance, so inj swung 12 to 21 % less than in the loop and the ss window came out narrower than the buffer delivers.
     - medium
     - The bench raises the source behind the resistance until inj swings the smallest swing that vco_buf_inj delivers at the corner (bench inj_drive), measured at the calibrated code on the extracted load.
     - Bench ilfd_core (drive_delivered_v, drive_source_v).
   * - CR-12
     - The ILFD leaf kept estimated wire loads that the extraction now replaces.
     - low
     - Cw1 to Cw5 were removed from the leaf. signoff/shelq.toml names the drawn layout for the ilfd cell, so every bench that holds the ILFD simulates its extraction.
     - Every bench with the ilfd cell; lvs of signoff/ilfd.toml matches the leaf without them.
   * - CR-13
     - Bench ilfd_lock printed the threshold of M3 by its schematic name, which the extraction renumbers and splits into fingers, so the bench ended in an ngspice error at every corner after measuring its windows.
     - high
     - The operating-point deck finds M3 (or one of its fingers) by its nets, g on the gate and a and tp on source and drain.
     - Bench ilfd_lock at every corner; tests/ilfd.test.
   * - CR-14
     - With the extracted ILFD the loop's settling run at ss settled at cycle 239 of 240, because the narrower ILFD window at ss (4.706 to 4.923 GHz) slows the first cycles, and the bench refused a run that had not held its criterion over its last ten cycles.
     - medium
     - The settling run lasts 2.0 us (300 reference cycles) instead of 1.6 us.
     - Bench loop at every corner (lock_corners, model_agreement).

Faults found while completing the specification
-----------------------------------------------

These faults were found while the logic's flow, the circuit faults, the crossings and the redrawn schematics were built. Each is kept with its case, its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SC-1
     - A write that clears lost_lock in the clk cycle of a new loss won over the loss, so the loss left no trace in STATUS.
     - minor
     - The set follows the register writes in the clocked block, so a loss wins over a clear in its cycle.
     - Directed test lost_lock_clear_race (missed on the RTL before the fix); tests/logic_regs.test over 20,000 random cycles of writes, losses and resets.
   * - SC-2
     - Benches vco_bank and vco_drift chose the band at 0.85 V at every corner, while the band search runs at the bias leaf's preset (0.850, 0.807 and 0.893 V at tt, ss and ff); vco_drift_high passed at ss and looked nearer at ff on bands the logic would not pick. Band 15 at ss and 0.45 V does not start, and f_low_ghz at ss was read from the tank ringing down.
     - major
     - Both benches read the preset from the bias leaf in their own decks. vco_bank judges each point's start-up from its swing growth, takes frequencies only from points that oscillate, and prints bands_not_started, held by the project's row vco_band_start.
     - Bench vco_bank and vco_drift at tt, ss and ff (note on the VCO benches at the preset); vco_drift_high stays pending at ff.
   * - SC-3
     - The fitted model and the whole transistor deck chose their band from each band's frequency at 0.85 V, not at the preset.
     - medium
     - fit::choose_band evaluates each fitted band at the fitted preset, and top::choose_band measures each band at the preset.
     - tests/model.test (a bank whose choice differs at 0.85 and 0.893 V); bench model at ff chose the same bands 14 and 10 as before.
   * - SC-4
     - The transistor pump gives no current for about 290 ns after cp_en and then full current within 40 ns, but the model's pump was on at once. The logic bench's lock entry and the model's relock were therefore optimistic, and the relock after standby counted an analog wake delay that the logic never waits for.
     - major
     - fit::pump_wake fits the pump's currents after cp_en at each corner, and the model's pump follows them in the logic bench and in the relock of bench model, which takes the wake edges from the RTL in Icarus. The sequencer holds the dividers for 20 clk cycles in LOCK_ENTRY with the pump enabled, so the release comes inside the pump's dead time.
     - Bench logic at tt, ss and ff (band_short_147 met at every corner, band_short_152 still missed, note on the lock entry kick); bench model relock 1.50, 1.48 and 1.44 us (note on the relock with the pump's wake). The wake from standby still releases the dividers with the pump enabled at the same edge, so the detector runs about 330 ns with a dead pump; it does not move the relock row. In the closing run cold_147 at ss hit the lock timeout twice before it locked, and a rerun without the 20-cycle hold locked on its first entry, so the hold is the first suspect (note on the cold start at ss); logic_bench_corners stays open.
   * - SC-5
     - At ss and -40 C the filter TG read 887 Ohm against the 850 Ohm row (crossing ss_cold).
     - medium
     - MNTG widened from 10 to 12 um and MPTG from 20 to 24 um.
     - Bench lpf at the four crossings and at tt, ss and ff (doc/crossings.md).
   * - SC-6
     - The crossings with cold high resistors (ss_cold, ff_passive_high) lose about 40 % of the bias current, and the ILFD window shrinks to 4.2 to 4.7 %; at ss_cold ilfd_buf swings 0.33 to 1.74 V and the first /2 skips edges.
     - high
     - None yet. An ilfd_buf pull-down of 1.25 um centred the swing but made the whole deck's start at tt come up with the detector's DN set, so it was reverted.
     - make crossings, recorded in doc/crossings.md; listed on signoff/pending.
   * - SC-7
     - The pump fault's patch, written against the drawing before the schematics were redrawn, still applied with fuzz, but onto MNB2 instead of MNR.
     - medium
     - The patch is made against the redrawn schematic and applies without fuzz; the netlist of a patched copy differs from the clean one in MNR alone.
     - The faults check of the whole run.
   * - SC-8
     - The logic's flow missed slow setup by about 6 ns with the platform's ripple adders, then held only +0.08 ns through the ILFD acceptance multiplier, and in standby the register port's 62 flops and their clock buffers took 0.539 mW.
     - major
     - ABC builds the adders. The port keeps the acceptance limit (target times 12 over 1000) beside the target, so the compare holds no product. The register port has its own clock gate, opened by a write, a new loss and reset.
     - Bench logic_flow: setup +0.477 ns slow, standby 0.210 mW (the IP's standby goal stays missed, note on the logic's standby power); tests/logic_regs.test.
   * - SC-9
     - Bench quad judged mismatch at tt alone on an ideal sine, and ss reached 4.38 deg.
     - major
     - CML tails 1.3 mA, converter stages two and three 1.5 times wider.
     - Bench quad on the real VCO, 20 samples at each corner.
   * - SC-10
     - Bench pfd_cp drove both inputs from 40 ps ramps and measured code 0 only at 0.85 V.
     - medium
     - Reference from sky130_fd_sc_hd__buf_4, named in the ports table, feedback from the last /2, window at every code.
     - Bench pfd_cp, tt, ss, ff.

Findings of the review of the corners
-------------------------------------

The review of the corners read the logic, the fitted model, the noise budget, the static detector and the drawn ILFD with one whole sign-off run. The findings below are fixed, each with the run that covers it. DR-35 is fixed in its first part (the three offsets reconciled), and the cut of the offset at 125 C is not made yet. DR-34 is not fixed yet. The case that covers DR-24 at 152.5 MHz found a hazard at lock entry, which stays open (see the last paragraph of this section).

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-24
     - The band search chose a band only when a run of locked bands bracketed the target count, so with the ILFD window exactly at its rows (4.70 to 4.90 GHz) the logic ended in band_fail in about two bank positions of three, although the loop could pull the nearest locked band onto the target.
     - blocker
     - Without a bracket, the end band of a run is accepted when the target lies beyond it by at most the largest step within that run, judged once the run has ended; a bracket anywhere in the sweep still wins, and the nearest end wins among ends. logic::choose_band restates the rule for the benches.
     - Bench logic_directed (own row): band_end_low, band_end_high, band_end_largest_step, band_end_last_band, band_beyond, band_bracket and band_rule_mirror (the RTL against choose_band on 160 sets of counts), each shown to miss on an RTL without its part; tests/logic_rules.test. Bench logic at tt, ss and ff on this run's fits: band_short_147 and band_short_152 (window cut at the rows, the last locked band 7 to 13 counts short of the target at 2048 cycles) choose the end band at every corner; band_short_147 locks at every corner and band_short_152 at ss.
   * - DR-25
     - No logic case reached cal_fail through the acceptance test when the review ran, so an accepted() that always returned 1 passed every case. Moving no_ilfd_code and ilfd_best_1p5 around the fitted target later made both end in cal_fail, but no case sat near the 1.2 % bound, so any bound from about 0.8 to 1.5 % passed.
     - major
     - Case codes_1p3 puts every code 1.3 % or more above the target (cal_fail) and case nearest_1p1 puts the nearest code 1.1 % off (lock), both counted over 2048 cycles, where 0.1 % is two counts.
     - Bench logic at tt; each case shown to miss with accepted() returning 1 and with a 1.0 % bound (note on the acceptance bound).
   * - DR-26
     - Deleting the lock timeout passed every case, and the bench's reference /2 had no reset, so the check of clk edges while div_rst is asserted held for any wiring.
     - major
     - Case never_pulls_in reverses the bench's pump and needs lost_lock 1500 clk cycles after the pump enable, the pump off and a full recalibration. The bench's reference /2 is a toggle flop reset by rst_n alone, with the fitted release delay.
     - Bench logic at tt: lost_lock 20.00 us after the pump enable and eight ILFD counts after it; refdiv_in_div_rst met. The first misses with the timeout deleted, the second with the /2 also reset by div_rst (notes on the lock timeout case and on the reference /2).
   * - DR-27
     - A 64th clean sample on the cycle of the lock timeout set locked while the state returned to PRESET.
     - minor
     - The timeout branch clears locked.
     - Bench logic_directed: lock_at_timeout sweeps the start of clean samples across that cycle, and every directed test checks on each clk cycle that locked is 0 outside LOCKED.
   * - DR-28
     - The noise budget weighted the pump's and the bias's whole current density by the reset-overlap share d, although noise slower than the reference reaches vctrl as d squared, so the flicker part was 12.8 dB too large.
     - major
     - Each density is split into a white level (the mean over the reference harmonics through the overlap's sinc squared) and an excess below the reference; the budget weights the white part by d and the excess by d squared.
     - tests/test_noise_budget.py and tests/noise.test with known answers for each weighting; bench model at tt: jitter_ps 0.549 ps (estimate, 1.491 ps before), the pump line 466 fs (white 332, excess 327) against 1468 fs before (note on the pump's overlap weighting).
   * - DR-31
     - The count clear, an asynchronous reset of the count domain, was a combinational decode of state and phase that could glitch when both phase bits flip.
     - minor
     - count_clear is a flop in the clk domain, set and cleared with the moves into and out of the CLEAR phase.
     - Bench logic_directed: count_clear_span and count_clear_glitch; tests/logic_rules.test synthesises the RTL with Yosys and asserts one flop drives the net; logic_reset 0 unknown of 52 and bench logic on the changed RTL.
   * - DR-32
     - The logic bench closed the logic around fit files committed from an earlier run on the schematic ILFD, so no block change reached its cases.
     - major
     - Bench logic runs fit::corner at its own corner in the same run (the ILFD from its extraction), writes the values into its folder and closes the logic around them; the committed fit files are gone. An own row, logic_bench_corners, runs it at tt, ss and ff.
     - Bench logic at tt, ss and ff: 429, 400 and 463 s of fitting, then 17, 4 and 4 cases; every case met except band_short_152 at tt and ff.
   * - DR-29
     - The settling run's divider edges came through an adc_bridge onto the 4.17 ps step grid, so lock_pp_ps (0.0001, 4.18, 4.17 ps) measured the grid, and one grid crossing in the last 30 cycles could trip the settling test.
     - major
     - One Verilog-A block (vco_feedback) drives div4 from the integrated excess phase of the fitted VCO, divided by 16 with the fitted divider delay, so the deck holds no 4.8 GHz node and ngspice sets its own step. Edge times are refined on a cubic through the samples around each crossing (test of a 0.3-step shift), and the loop is settled when the slope of the last 80 errors stays under 0.1 ps a cycle, which one step of 5 ps cannot trip.
     - Bench loop at tt, ss and ff in the whole run: lock_pp_ps 0.156, 0.230, 0.177 ps, drift 0.002, 0.031, 0.001 ps a cycle, even-odd 0.002, -0.046, 0.028 ps, settled at cycle 175, 214, 148 of 250; tests/measure.test and tests/top.test.
   * - DR-30
     - model_agreement compared the model only with the settling run, which shares its VCO curve and dividers, so an error in the Kvco fit could not move it.
     - major
     - Bench cycles also runs the model from the transistor run's own vctrl, band, codes and initial error, with the VCO curve taken from the whole deck's own frequencies near that vctrl, and compares the ten errors and the vctrl move. The row model_agreement_cycles holds the worse start to 20 %.
     - Bench cycles at tt, ss and ff in the whole run: 12.46, 13.75, 10.80 % (the leading start is the worse at every corner); model_agreement against the settling run 5.97, 6.32, 2.58 %.
   * - DR-33
     - A whole run took 118 minutes on 8 cores and about 877 CPU-minutes, mostly block fits repeated inside the loop, model and cycles benches, the settling run's 4.8 GHz nodes, and the logic bench rerun whole by its fault.
     - high
     - Rows reordered in the locked table, longest first. The settling run on a continuous phase. The ILFD window from slip beats, each edge confirmed by a locked run 0.094 % inside it over three slip periods. The loop and cycles benches fit only what their runs use (no ILFD window in either). Shorter settling before each VCO and pump measurement where the figure does not move. The logic fault runs only the two cases that catch it.
     - The closing run of .ci/run on a clean clone: 17 minutes of wall time on 8 cores and about 118 CPU-minutes in all (user and system time of make signoff); per bench and corner in the note on the sign-off run time.
   * - DR-35
     - The relock row missed at ss because the model settled 64 to 65 ps off, while the settling run settled 31 ps off and the pump bench gave 52 ps.
     - major
     - The pump bench holds vctrl with a source and drives ideal edges, which about doubles the offset at ss. The model's pump is now fitted from a loaded run (vctrl on the filter and the varactor load, fb_clk from the last /2, both detector inputs loaded by their next stages), linear near lock. Cutting the offset at 125 C is not done yet.
     - Bench loop at tt, ss and ff, offsets side by side: settling run 25.6, 29.8, 17.8 ps; model 23.4, 28.6, 15.3 ps; pump bench 43.7, 62.6, 27.5 ps. Bench model: relock 1.26, 1.33, 1.20 us.

The case band_short_152 found a hazard at lock entry that no earlier case reached. With the ILFD window cut at its row's 4.90 GHz, 20 MHz above the 4.88 GHz target, the logic chooses the end band and enters locking, but the first feedback edge lags the first compared reference edge by the release delay plus the divider delay (1.22 ns at tt and 0.75 ns at ff on the extracted core, where the first feedback edge comes on the fourth ILFD edge after the release). The loop's pull-in then swings the VCO past the window's edge, the ILFD's phase lag grows faster than the loop can follow, and vctrl runs to the pump's limit until the lock timeout recalibrates onto the same band. At ss the feedback leads by 0.17 ns and the case locks. The rows logic_bench and logic_bench_corners stay open on this case (note on the lock entry kick). A first feedback edge that does not lag at release (the /8 reaching its first edge one or two ILFD edges sooner) is the fix that the note proposes.
