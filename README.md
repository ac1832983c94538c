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

Every figure below comes from one whole `.ci/run` on a clean clone (`make signoff`: signoff/shelq.toml and signoff/ilfd.toml at tt, ss and ff, eight jobs on eight cores). The blocks are simulated from their schematics (xschem netlists with junction areas and estimated wire loads) except the ILFD core, which every bench that holds it simulates from the extraction of its drawn layout; the rows with a model source come from the behavioural loop fitted to block simulations at the same corner. That run is not a sign-off, and every row marked missed or not built stands in signoff/pending.

| Row | Limit | Figure (tt, ss, ff) | Bench, source | Status |
|---|---|---|---|---|
| lock_typical | at most 20 ps pp | 0.0001 ps at tt | loop, settling run (transistor detector, pump, filter and buffers, fitted behavioural VCO, ILFD and /4) | met |
| lock_corners | at most 20 ps pp | 0.0001, 4.18, 4.17 ps | loop, settling run; ss from the same settling deck run to 2.0 us by hand (see below) | met |
| lock_cycles_count, lock_cycles_sign | 0, 1 | 0 and 1 at every corner, 32 VCO and 8 ILFD cycles in every feedback cycle | cycles, transistors at 50 steps a VCO cycle | met |
| model_agreement | at most 20 % | 6.94, 8.81, 6.86 % | loop, model against the settling run; ss as for lock_corners | met |
| active_power | at most 36 mW | 30.49 mW at tt (27.89, 34.25 at ss, ff) | loop, whole transistor deck with the extracted ILFD | met (stretch 24 mW missed) |
| standby_power | at most 0.2 mW | 0.066, 0.066, 0.070 mW | standby, schematic | met |
| vco_band_low, vco_band_high | 4.72, 4.88 GHz | 4.311, 4.102, 4.592 and 5.255, 5.025, 5.510 GHz | vco_bank, schematic | met |
| vco_band_overlap | at least 30 % | 54.2, 61.8, 55.5 % | vco_bank, schematic | met |
| ilfd_lock_low | at most 4.70 GHz | 4.7069, 4.7803, 4.6428 GHz | ilfd_lock, extracted core driven by the real vco_buf_inj, edges shifted to the worst accepted code offset (schematic before the layout: 4.6703, 4.7436, 4.6153) | missed at tt and ss |
| ilfd_lock_high | at least 4.90 GHz | 4.9248, 4.8979, 4.9248 GHz | ilfd_lock, extracted core (schematic: 4.9337, 4.9158, 4.9337) | missed at ss by 2 MHz |
| ilfd_core_low | at most 4.70 GHz | 4.6978, 4.7711, 4.6336 GHz | ilfd_core (signoff/ilfd.toml), extraction of the drawn core alone, behind vco_buf_inj's output resistance at its smallest delivered swing, edges shifted to the worst accepted code offset | missed at ss |
| ilfd_core_high | at least 4.90 GHz | 4.9248, 4.9158, 4.9337 GHz | ilfd_core, extraction | met |
| ilfd_area (stretch) | at most 20000 um2 | 8651.5 um2 (65 by 133.1 um), 455.8 fF of wiring | drc, lvs and pex of signoff/ilfd.toml, drawn layout | met |
| static_phase_error | at most 100 ps | 32.6, 52.3, 24.8 ps | pfd_cp, schematic, worst over the window and the four pump codes | met |
| ref_spur | at most -42 dBc at ss | -56.1 dBc (half-rate spur -90.1 dBc) | spur, schematic, with the logic's band and its measured Kvco | met |
| quad_mismatch | at most 4 deg, 20 samples | 3.61 deg worst (sample 13) | quad, schematic, at tt | met |
| quad_corners | at most 4 deg | 0.235, 0.351, 0.097 deg | quad, schematic | met |
| loop_bandwidth_low, loop_bandwidth_high | 2.1 to 3.9 MHz | 4.21 to 4.39, 4.07 to 4.83, 3.82 to 4.29 MHz | model, fitted at each corner, pump code 0 | low end met, high end missed |
| phase_margin | at least 45 deg | 57.0, 56.4, 54.4 deg | model | met |
| relock | at most 2 us | 1.46 us, none, 1.16 us | model with the wake delay and droop of the fit's wake and standby runs | missed at ss |
| jitter | at most 1.5 ps at tt | 1.47 ps (estimate) | model, noise budget from .noise and the VCO's impulse sensitivity | met (stretch 1.2 ps missed) |
| logic_bench, logic_cases | 0 failures, at least 6 cases | 0 failures of 16 cases | logic, shelq_ctrl around the model | met |
| logic_reset | 0 unknown outputs | 0 of 52 | logic_reset, Icarus | met |
| logic flow rows | | none | | not built |
| vco_drift_low, vco_drift_high (own rows) | 0.45 to 1.25 V | 0.677 to 1.029, 0.618 to 1.110, 0.643 to 1.199 V | vco_drift, schematic | met |
| lpf_tg_resistance (own row) | at most 850 Ohm | 409, 564, 272 Ohm | lpf, schematic | met |
| pfd_dead_zone (own row) | charge-slope ratio at least 0.5 | 1.005, 0.995, 1.002 | pfd_cp, schematic | met |

Bench loop uses the split that the specification allows: the whole transistor deck costs about an hour of ngspice for each microsecond of loop at 50 steps a VCO cycle, so the settling run keeps the detector, pump, filter and buffers as transistors around the fitted behavioural oscillator and dividers, and bench cycles runs ten reference cycles on transistors alone. The loop settles by its stated criterion (slope under 0.1 ps a cycle over the last 30 cycles, mean of the last 20 within 2 ps of the 20 before) at cycle 147 and 151 of 240 at tt and ff in the whole run. At ss the run settled at cycle 239 of 240, too late for the ten settled cycles that the bench requires at the end of the run, because the extracted ILFD's narrower window at ss slows the first cycles; the settling run now lasts 2.0 us, and the ss settling deck of that run rerun to 2.0 us by hand settles at cycle 247 of 300 (drift 0.034 ps a cycle, pp 4.18 ps, static error 31.3 ps, model agreement 8.81 %). The behavioural divider places its edges on the 4.17 ps step grid, so lock_pp_ps is either one step (ss and ff) or zero within rounding (tt), where the settled error does not cross a grid line. Random jitter and phase noise are estimates from simulated sensitivities and device noise. The tuning curves are in doc/plots/vco_tuning.png and the settling in doc/plots/loop_lock.png.

Bench model fits every block at its corner and runs the logic's band search, the loop at both reference ends, the noise budget and the relock after 1 ms of standby. The relock row is missed at ss because the settled error there (64 to 65 ps) lies above the 50 ps to which it is judged, although the loop holds lock. The bandwidth row is missed at its high end at every corner because Kvco at the chosen bands is about twice the planned gain (note on the bandwidth attempts in doc/notes).

Three benches have no row and do not run in CI (wake, cp and loop_pilot). The wake and standby runs inside bench model give a wake time of 125, 153 and 100 ns and a C1 change over 1 ms of standby of -0.0003, -3.2 and 0.000004 mV at tt, ss and ff.

## Commands

| Command | What it does |
|---|---|
| `make loop` | The main job: netlists the leaves, builds the model and runs bench loop at tt, printing its figures. |
| `make test` | The tests that CI runs: the measurement, fitting, coil, logic and noise-budget code against inputs with known answers and garbled inputs (`tclsh tests/all.tcl`, which also runs the Python tests of the noise budget). |
| `make netlist` | Netlists every xschem leaf into build/netlist. |
| `make layout` | Draws the ILFD core from layout/ilfd.tcl with Magic into build/layout/ilfd.gds (seconds). |
| `make layout_plot` | Draws doc/plots/ilfd_layout.png from the built GDS with KLayout's Python module (scripts/layout_png.py). |
| `make model` | Compiles the Verilog-A model into build/model with OpenVAF. |
| `make coils` | Writes spice/coils.spice from the spiral geometries in scripts/coils.tcl. |
| `make signoff` | The whole sign-off: `signoff run` on signoff/shelq.toml (the IP, kind models) and signoff/ilfd.toml (the drawn ILFD core, kind analog) at once (scripts/signoff.tcl); the first streams its report and the second prints when both have ended. |
| `make plots` | Redraws doc/plots from the bench folders of the last whole run (needs gnuplot, which CI does not install). |
| `make noise_plot` | Draws doc/plots/phase_noise.png from the model bench's table at tt (gnuplot). |
| `signoff sim signoff/shelq.toml BENCH --corner tt` | One bench at one corner while designing. |
| `signoff sim signoff/shelq.toml inj_drive --corner tt` | Measures vco_buf_inj's smallest swing at inj and its output resistance, the drive typed into bench ilfd_core (by hand, not in CI). |

CI (.ci/run) installs the Debian packages it needs, prints signoff/pending, builds the netlists, the model and the layout, runs `make test` and then `make signoff`, the test command of the project.

## Required tools

signoff (the project's sign-off), ngspice 45 with d_cosim and the Icarus bridge (ivlng), Icarus Verilog 13, xschem, OpenVAF, Magic and netgen (the ILFD layout, its DRC, LVS and extraction), KLayout's Python module in $PYTHON_EXE (the layout plot, outside CI), Python 3 with numpy (the noise budget), Tcl 8.6 with tcllib, GNU make, and the sky130A PDK under $PDK_ROOT. Only SIGNOFF PASS on the last line of `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), and it is not a sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the thirteen leaf schematics (bias, pfd, cp, lpf, vco, vco_buf_div, vco_buf_inj, ilfd, ilfd_buf, tspc_div2, cml_div2, cml2cmos, clk_buf) |
| spice/ | coils.spice (pi models generated by scripts/coils.tcl from stated spiral geometries, Q from the corner's coil_q), shelq_pll.spice and shelq_top.spice above the leaves |
| layout/ | ilfd.tcl, the Magic script that draws the ILFD core with the kit's device generators |
| rtl/ | shelq_ctrl, the start-up and standby logic, and the pump code table |
| benches/ | one Tcl bench for each [[bench]] of signoff/shelq.toml |
| model/ | the behavioural loop (Verilog-A VCO, filter and ILFD, their banked forms for the logic bench) and the noise budget (noise_budget.py) |
| scripts/ | the make recipes and the Tcl packages the benches share (bench, measure, model, fit, top, vco, ilfd, pump, noise, logic) |
| tests/ | tests of the measurement code, with their inputs in tests/cases and the planted faults in tests/faults |
| signoff/ | shelq.toml (the IP) and ilfd.toml (the drawn ILFD core), the locked tables shelq.limits.toml and ilfd.limits.toml, and the pending list |
| doc/ | datasheet, design review and the notes on design failures (doc/notes) |
