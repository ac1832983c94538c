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
     - Netlist: done. Logic bench cases: not built, the logic is pending.
   * - DR-2
     - Standby left ilfd_buf at its trip point and the whole bias leaf on, 0.72 mW against 0.2 mW.
     - high
     - ilfd_buf and its dummy are gated with the ILFD. The bias drops to its core in standby.
     - Bench standby (current by leaf). The planted circuit fault with ilfd_buf left ungated is not built yet and is pending.
   * - DR-3
     - C1 was never preset, so vctrl fell to 53 mV at lock entry.
     - high
     - Cold start closes the TG with the preset on and the pump off, so C1 charges to the preset through R.
     - Bench lpf (preset_step_mv). The logic case with C1 at 0 V is pending with the logic.
   * - DR-4
     - Band search by binary steps landed near the ILFD's free-running frequency.
     - high
     - All 16 bands are counted and the run of bands that step with the band is taken as locked.
     - Not built: the logic is pending.
   * - DR-5
     - A count lock detector called an unlocked ILFD within 2 % locked, and nothing timed out.
     - high
     - Lock by phase_ok samples from the detector, 64 clean samples, loss at 4 in 16, 20 us timeout.
     - The detector's phase_ok is in the pfd leaf (bench pfd_cp). The logic cases are pending with the logic.
   * - DR-6
     - Closed-loop bandwidth over its row at tt and Icp R varying 1.8 times over the corners.
     - high
     - Icp from a buffered fraction of vdd across a res_high_po matched to the filter R. Kvco within 20 % or a pump code.
     - Bench cp (icp_r_v at each corner), bench vco_bank (Kvco at 0.55, 0.85 and 1.15 V). The model bench with bandwidth and margin is pending.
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
     - Bench ilfd_lock at the calibrated code and both neighbours. The logic case with the best code 1.5 % off is pending with the logic.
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
     - Bench ilfd_lock. The target register in the logic is pending with the logic.
   * - R2-2
     - The VCO band is chosen once. Chosen at -40 C with the nearest band half a step off, the loop at 125 C needed vctrl beyond the window, where the pump leaves compliance.
     - high
     - The drift is measured with the codes of one temperature held at the other, both ways, with the neighbour band as the worst offset.
     - Bench vco_drift (vctrl_low_v, vctrl_high_v against the window, rows vco_drift_low and vco_drift_high).
   * - R2-3
     - Calibration waits forever if the ILFD does not oscillate at one code, because the counter and its handshake run on cnt_clk from that ILFD.
     - high
     - Each count times out in the clk domain, the code scores as a failure, the handshake is reset and calibration goes on.
     - Not built: logic cases with cnt_clk stopped at one code and at every code are pending with the logic.
   * - R2-4
     - The 8-cycle wake wait leaves out the settling of the gated mirrors, pump V-to-I, AC-coupled biases and the ILFD's lock, so the model's relock can pass while the circuit misses it.
     - high
     - A transistor wake bench measures the delay from settled standby to valid biases, VCO amplitude and ILFD lock at each corner. The model's relock run uses it and the sequencer's wait must exceed it.
     - Not built: the wake bench and the model's relock run are pending.
   * - R2-5
     - The ILFD row could pass on a lucky code offset with about half the range that the budget needs.
     - high
     - Bench ilfd_lock shifts the measured edges to the worst free-running offset that calibration accepts (1.2 %) in each direction and prints the worse edges against the rows.
     - Bench ilfd_lock (f_low_ghz, f_high_ghz, and the unshifted f_low_raw_ghz, f_high_raw_ghz).
