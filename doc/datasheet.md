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

Every figure below is a schematic figure (xschem netlists with junction areas and estimated wire loads, no layout extracted), from one whole `signoff run signoff/shelq.toml` on a clean clone at tt, ss and ff; the rows with a model source come from the behavioural loop fitted to block simulations at the same corner. The verdict of that run is not a sign-off: the rows marked missed or not built stand in signoff/pending.

| Row | Limit | Figure | Bench, source | Status |
|---|---|---|---|---|
| lock_typical | at most 20 ps pp | 15.8 ps at tt | loop, schematic (15 to 23 min of ngspice) | met |
| lock_corners | at most 20 ps pp | 15.8, 19.8, 10.5 ps at tt, ss, ff | loop, schematic | met |
| active_power | at most 36 mW | 29.5 mW at tt | loop, schematic | met (stretch 24 mW missed) |
| standby_power | at most 0.2 mW | 0.043 to 0.045 mW | standby, schematic | met |
| vco_band_low, vco_band_high | 4.72 GHz, 4.88 GHz | 4.14 to 4.66, 4.93 to 5.44 GHz | vco_bank, schematic | met |
| vco_band_overlap | at least 30 % | 37.4 % worst (tt) | vco_bank, schematic | met |
| ilfd_lock_low | at most 4.70 GHz | 4.687 GHz worst (ss) | ilfd_lock, schematic, edges shifted to the worst accepted code offset | met |
| ilfd_lock_high | at least 4.90 GHz | 4.847 GHz worst (tt, ss) | ilfd_lock, schematic | missed |
| static_phase_error | at most 100 ps | 12.7 ps worst (ss) | pfd_cp, schematic | met |
| ref_spur | at most -42 dBc at ss | -63.6 dBc | spur, schematic with the measured Kvco | met |
| quad_mismatch | at most 4 deg, 20 samples | 3.84 deg worst | quad, schematic | met |
| quad_corners | at most 4 deg | 0.36 deg worst (ss) | quad, schematic | met |
| loop_bandwidth_low, loop_bandwidth_high | 2.1 to 3.9 MHz | 3.66 to 3.94 MHz | model, fitted at each corner | high end missed at ff |
| phase_margin | at least 45 deg | 54.4 deg worst (ff) | model, fitted at each corner | met |
| lock_cycles_count | 0 | 0, 1, 0 at tt, ss, ff | cycles, schematic | missed at ss |
| lock_cycles_sign | 1 | 1 at every corner | cycles, schematic | met |
| model_agreement | at most 20 % | 20.8, 8.2, 43.8 % at tt, ss, ff | loop, schematic against model | missed at tt and ff |
| jitter, relock | 1.5 ps, 2 us | none | model | not built |
| logic rows | | none | logic | not built |
| vco_drift_low, vco_drift_high (own rows) | 0.45 to 1.25 V | 0.30 V, beyond 1.6 V | vco_drift, schematic | missed |
| lpf_tg_resistance (own row) | at most 850 Ohm | 564 Ohm worst (ss) | lpf, schematic | met |
| pfd_dead_zone (own row) | 1 | 0 at ss | pfd_cp, schematic | missed at ss |

The loop runs the whole transistor deck from preset codes and vctrl with the feedback 1 ns behind the reference, at 8 ps steps, for 0.75 us; the settling is shown in doc/plots/loop_lock.png and the VCO bank in doc/plots/vco_tuning.png (both made by `make plots` from a run's bench folders with scripts/plots.tcl). Random jitter and phase noise are not estimated yet; when they are, they will be estimates from simulated sensitivities and device noise.


## Operation

Cold start runs with the pump off, the preset on and the TG closed, so both filter capacitors charge to the preset. The ILFD is calibrated with the VCO off and vco_buf_inj biased, then the band search runs with the VCO at the preset, and lock follows with the preset off, the dividers released on a reference edge and the pump on. In standby the pump is off, the TG is open so that C1 keeps the loop's integral state, the oscillators and the output path are gated, the feedback dividers are held in reset, and the bias runs only its core. The start-up and standby logic (shelq_ctrl) is not built yet.

### Rules for the start-up and standby logic

The logic is not built yet. It must follow these rules, which came out of the design review.

- ILFD calibration counts cnt_clk against its own target count, set for 1.2 GHz at the reference in use (1041 at 147.5 MHz, 1007 at 152.5 MHz), not against the band search's window. The band search keeps the window as its target.
- Each count of the calibration and the band search times out in the clk domain. A code whose count does not finish (the ILFD does not oscillate, so cnt_clk is stopped) scores as a failure, the handshake is reset and the sequence goes on. cal_fail is set only when no code is usable.
- The band search must end on the band nearest the target. A neighbour band chosen at one end of the temperature range cannot be held at the other end (bench vco_drift).
- The wait between wake and enabling the pump must exceed the wake time of the bias, the pump's reference and replica amplifier, and the ILFD's lock, measured by the wake bench at each corner. The pump must be enabled before the first reference edge that it has to answer, because its first pulses after enabling carry charge of the wrong sign (doc/notes/loop-pump-enable.md).
- phase_ok changes 0.1 to 0.3 ns after the later of the two edges and its threshold moves from 0.52 ns (ff) to 1.02 ns (ss), so one uncertain sample at a change must be accepted. It is held low while cp_en is low and until the first cycle after cp_en rises has been sampled.
