# Shelq

Shelq is a 4.8 GHz integer-N clock IP on SKY130 (sky130A, 1.8 V within 5 %, -40 to 125 C). It multiplies a 147.5 to 152.5 MHz reference by 32 and delivers quadrature 2.4 GHz CMOS clocks to four SerDes lanes, each phase driving 200 fF. The first feedback divider is a single-stage LC divide-by-4 injection-locked divider (ILFD) whose two injection MOSFETs share one single-ended injection and whose common drain node is AC-coupled to the second-harmonic load of the pair's common source, so the injection is mixed in two linear steps (S.-L. Jang and W.-C. Liu, "Injection-locked frequency divider using single-injected dual-injection MOSFETs", Microelectronics Journal, 2015, section 2).

```
 ref_clk -+-> pfd --> cp --> vctrl --[tg]-- R -- C1         vco_buf_div -> cml_div2 -> cml2cmos x4 -> clk_i_p clk_q_p clk_i_n clk_q_n
          |    |               |  \--- C2                  /                                           (200 fF each)
          |    +-> phase_ok    +--> vco, top-fed, 4-bit MIM bank, pfet varactors, 4.8 GHz
          |                                                \
          +-> tspc_div2 (rst) -> clk                    vco_buf_inj -> ilfd /4, top-fed, 3-bit MIM bank, M3 M4, LB at 2f
                                                                         |
                 fb_clk 150 MHz <- tspc_div2 x3 <- ilfd_buf <------------+
                 cnt_clk 75 MHz <- tspc_div2 <- fb_clk
 bias: beta multiplier, gated mirrors, preset and injection bias, pump current as a fraction of vdd across res_high_po
```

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

Two benches have no row and so do not run in CI; they were run by hand with `signoff sim signoff/shelq.toml BENCH --corner C`. Bench cp gives Icp R of 4.43, 4.24 and 4.61 V at tt, ss and ff, which is 2.46, 2.48 and 2.44 times vdd, so Icp R follows vdd alone within 2 % while Icp spans 208 to 324 uA. Bench loop_pilot (20 ns of the loop deck) was run at tt only, on the first cut of 534 transistors, and predicted 83 minutes for the planned run; doc/notes/loop-pilot.md records that pilot and what cut the run to 15 to 23 minutes of ngspice at each corner (889 to 1390 s at tt, 844 to 1325 s at ss, 867 to 1349 s at ff over two whole runs on a clean clone, with eight jobs on eight cores).

## Commands

| Command | What it does |
|---|---|
| `make loop` | The main job: netlists the leaves, builds the model and runs the whole transistor loop at tt (bench loop), printing its figures. |
| `make test` | The tests that CI runs: the measurement code against signals with known answers and garbled inputs (`tclsh tests/all.tcl`). |
| `make netlist` | Netlists every xschem leaf into build/netlist. |
| `make model` | Compiles the Verilog-A model into build/model with OpenVAF. |
| `make signoff` | The whole sign-off, `signoff run signoff/shelq.toml`. |
| `make plots` | Redraws doc/plots from the bench folders of the last whole run (needs gnuplot, which CI does not install). |
| `signoff sim signoff/shelq.toml BENCH --corner tt` | One bench at one corner while designing. |

CI (.ci/run) installs the Debian packages it needs, prints signoff/pending, builds, runs `make test` and then `signoff run signoff/shelq.toml`.

## Required tools

signoff (the project's sign-off), ngspice 45, xschem, OpenVAF, Tcl 8.6 with tcllib, GNU make, and the sky130A PDK under $PDK_ROOT. Only SIGNOFF PASS on the last line of `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), and it is not a sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the twelve leaf schematics (bias, pfd, cp, lpf, vco, vco_buf_div, vco_buf_inj, ilfd, ilfd_buf, tspc_div2, cml_div2, cml2cmos) |
| spice/ | coils.spice (pi models, Q from the corner's coil_q), shelq_pll.spice and shelq_top.spice above the leaves |
| benches/ | one Tcl bench for each [[bench]] of signoff/shelq.toml |
| model/ | the behavioural loop: Verilog-A VCO, filter and ILFD |
| scripts/ | the make recipes and the Tcl packages the benches share (bench, measure, model, top) |
| tests/ | tests of the measurement code, with their inputs in tests/cases |
| signoff/ | shelq.toml, the locked table shelq.limits.toml and the pending list |
| doc/ | datasheet, design review and the notes on design failures (doc/notes) |
