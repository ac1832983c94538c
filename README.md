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

Every figure below comes from one whole `.ci/run` on a clean clone (`make signoff`: signoff/shelq.toml and signoff/ilfd.toml at tt, ss and ff, eight jobs on eight cores for the IP and two for the drawn core; its wall time and CPU are in the note on the sign-off run time). The blocks are simulated from their schematics (xschem netlists with junction areas and estimated wire loads) except the ILFD core, which every bench that holds it simulates from the extraction of its drawn layout; the rows with a model source come from the behavioural loop fitted to block simulations at the same corner, and the logic's rows from its routed layout. That run is not a sign-off, and every row marked missed stands in signoff/pending. doc/datasheet_rows.md lists every row at every corner, generated from the same run.

| Row | Limit | Figure (tt, ss, ff) | Bench, source | Status |
|---|---|---|---|---|
| lock_typical | at most 20 ps pp | 0.110 ps at tt | loop, settling run (transistor detector, pump, filter, bias, clock buffers and last /2; the fitted VCO, ILFD /4 and first two /2 stages as one behavioural block on a continuous phase), edges interpolated | met |
| lock_corners | at most 20 ps pp | 0.110, 0.274, 0.096 ps | loop, settling run, settled at cycle 174, 200 and 148 of 250 | met |
| lock_cycles_count, lock_cycles_sign | 0, 1 | 0 and 1 at every corner, 32 VCO and 8 ILFD cycles in every feedback cycle | cycles, transistors at 50 steps a VCO cycle | met |
| model_agreement | at most 20 % | 6.11, 5.54, 2.62 % | loop, model against the settling run | met |
| model_agreement_cycles (own row) | at most 20 % | 12.28, 17.98, 11.37 % | cycles, model against the ten transistor cycles from the same vctrl, worse of the lagging and leading start | met |
| active_power | at most 36 mW | 32.22 mW at tt (29.61, 35.93 at ss, ff) | loop, whole transistor deck with the extracted ILFD, two reference cycles in lock | met (stretch 24 mW missed) |
| standby_power | at most 0.2 mW | 0.066, 0.066, 0.070 mW | standby, schematic | met |
| vco_band_low, vco_band_high | 4.72, 4.88 GHz | 4.336, 4.144, 4.597 and 5.251, 5.022, 5.507 GHz | vco_bank, schematic, settled tank, only points that oscillate | met |
| vco_band_overlap | at least 30 % | 51.9, 50.7, 54.9 % | vco_bank, schematic | met |
| vco_band_start (own row) | 0 bands | 0 at every corner (band 15 at ss does not start at 0.45 V, below its share) | vco_bank, swing growth of every point, bands the logic can choose | met |
| ilfd_lock_low | at most 4.70 GHz | 4.6972, 4.7752, 4.6337 GHz | ilfd_lock, extracted core driven by the real vco_buf_inj, each edge placed from slip beats and confirmed by a locked run 0.094 % inside it, shifted to the worst accepted code offset | missed at ss |
| ilfd_lock_high | at least 4.90 GHz | 4.9183, 4.8975, 4.9187 GHz | ilfd_lock, extracted core | missed at ss by 2.5 MHz |
| ilfd_core_low | at most 4.70 GHz | 4.6933, 4.7669, 4.6257 GHz | ilfd_core (signoff/ilfd.toml), extraction of the drawn core alone, behind vco_buf_inj's output resistance at its smallest delivered swing, edges as for ilfd_lock | missed at ss |
| ilfd_core_high | at least 4.90 GHz | 4.9238, 4.9095, 4.9288 GHz | ilfd_core, extraction | met |
| ilfd_area (stretch) | at most 20000 um2 | 8651.5 um2 (65 by 133.1 um), 455.8 fF of wiring | drc, lvs and pex of signoff/ilfd.toml, drawn layout | met |
| static_phase_error | at most 100 ps | 53.7, 67.3, 43.9 ps (pump code 0 at 1.25 V at each corner) | pfd_cp, schematic, vctrl held by a source at 0.45, 0.85 and 1.25 V at each of the four pump codes, ref_clk from sky130_fd_sc_hd__buf_4 and fb_clk from the last /2, both loaded by their clk_buf and /2 | met |
| ref_spur | at most -42 dBc at ss | -62.8 dBc (half-rate spur -85.7 dBc) | spur, schematic, with the logic's band and its measured Kvco | met |
| quad_mismatch | at most 4 deg, 20 samples at each corner | 3.271, 3.784, 2.171 deg worst (sample 15 at each corner) | quad, schematic, the path driven by the VCO at the band the logic picks | met |
| quad_corners | at most 4 deg | 0.003, 0.009, 0.003 deg | quad, schematic | met |
| loop_bandwidth_low, loop_bandwidth_high | 2.1 to 3.9 MHz | 4.15 to 4.34, 3.59 to 4.27, 3.62 to 4.07 MHz | model, fitted at each corner, pump code 0, pump gain from the loaded charge slope | low end met, high end missed |
| phase_margin | at least 45 deg | 56.8, 57.0, 53.7 deg | model | met |
| relock | at most 2 us | 1.50, 1.46, 1.44 us after 1 ms of standby | model, the release at the logic's own wake edges (RTL in Icarus), the pump's fitted wake after cp_en, the droop of the fit's standby run; a longer standby relocks more slowly (datasheet, Standby and wake) | met |
| jitter | at most 1.5 ps at tt | 0.549 ps (estimate) | model, noise budget from .noise and the VCO's impulse sensitivity, the pump's and the bias's white noise weighted by the reset overlap's share d and their excess by d squared | met (stretch 1.2 ps met) |
| logic_bench, logic_cases | 0 failures, at least 6 cases | 1 failure of 17 cases at tt (band_short_152) | logic, shelq_ctrl around the model fitted at tt in the same run, the ILFD from its extraction, the pump's wake fitted | cases met, failures missed |
| logic_bench_corners (own row) | 0 failures at every corner | 1, 2 and 1 failures (17, 4 and 4 cases) | logic, model fitted at each corner in the same run | missed at every corner |
| logic_directed (own row) | 0 failures | 0 failures of 13 tests | logic_directed, shelq_ctrl in Icarus with a directed testbench | met |
| logic_reset | 0 unknown outputs | 0 of 52 | logic_reset, Icarus | met |
| logic_route, logic_derate | 0 violations, 5 % | 0, 5 % | logic_flow, the stock OpenROAD flow on sky130hd, routed | met |
| logic_setup_slow, logic_hold_slow | at least 0 ns | +0.517, +0.572 ns | logic_flow, OpenSTA on the routed and extracted logic, ss 1.60 V 100 C Liberty, 5 % derate | met |
| logic_setup_fast, logic_hold_fast | at least 0 ns | +4.042, +0.106 ns | logic_flow, ff 1.95 V -40 C Liberty, 5 % derate | met |
| logic_power_active, logic_power_standby (stretch) | at most 1 and 0.02 mW | 1.228 and 0.201 mW | logic_flow, routed, typical Liberty, clocks at 76.25 MHz | missed |
| ip_active_power_mw (goal) | at most 36 mW | 33.45 mW | active_power plus logic_power_active | met |
| ip_standby_power_mw (goal) | at most 0.2 mW | 0.271 mW | standby_power plus logic_power_standby | missed |
| vco_drift_low, vco_drift_high (own rows) | 0.45 to 1.25 V | 0.632 to 1.061, 0.490 to 1.079 V at tt and ss; 0.656 V and no vctrl within the window at ff | vco_drift, schematic, settled tank, band chosen at the bias leaf's preset | low met, high missed at ff |
| lpf_tg_resistance (own row) | at most 850 Ohm | 341, 470, 227 Ohm (739 at ss and -40 C) | lpf, schematic | met |
| pfd_dead_zone (own row) | charge-slope ratio at least 0.5 | 1.006, 0.999, 0.998 | pfd_cp, schematic, pump code 1 over the window | met |

Bench loop uses the split that the specification allows: the whole transistor deck costs about an hour of ngspice for each microsecond of loop at 50 steps a VCO cycle, so the settling run keeps the detector, pump, filter, bias, clock buffers and the last /2 as transistors, and bench cycles runs ten reference cycles on transistors alone. In the settling run one Verilog-A block (model/vco_feedback.va) stands for the VCO, the ILFD and the first two /2 stages: it integrates the fitted VCO curve as an excess phase against 4.8 GHz, divides it by 16, applies the fitted divider delay and drives div4 with a 50 ps edge, so the deck holds no 4.8 GHz node and ngspice chooses its own step (at most 50 ps, trtol 0.3). Edge times are refined on a cubic through the samples around each crossing, so lock_pp_ps, the drift and the even-odd difference measure the loop and not a time grid. The loop is settled when the least-squares slope of the last 80 errors stays under 0.1 ps a cycle, which one step of up to 5 ps cannot trip; the 250-cycle run settles at cycle 174, 200 and 148 at tt, ss and ff, with an even-odd difference under 0.05 ps.

Bench pfd_cp judges the static phase error with vctrl held by a source, at three points of the window and every pump code, and drives the detector as the chip does: ref_clk from a sky130_fd_sc_hd__buf_4 beside the IP over 10 fF of wire (77, 96 and 68 ps from 10 to 90 % at the detector), fb_clk from the last /2, and each input loaded by its clk_buf and /2. This buffer is the drive that the ports table of the datasheet names for ref_clk, because a slower reference edge adds to the figure (note on the pump bench with the chip's detector inputs). Bench loop prints the settled offset three ways beside each other: the settling run settles 25.8, 9.1 and 17.9 ps late at tt, ss and ff; the model, whose pump is fitted from a loaded charge-slope run (vctrl on the filter and the varactor load, fb_clk from the last /2, both detector inputs loaded by their next stages), settles 23.7, 7.0 and 15.5 ps late; and its own held run at the settled vctrl and pump code, with both inputs from 40 ps ramps, reads 43.7, 29.4 and 27.5 ps. The held runs read later than the loop, because the held vctrl changes the pulse widths at the detector, so the static_phase_error row stays on the safe side (note on the model's static offset). Random jitter and phase noise are estimates from simulated sensitivities and device noise. The tuning curves are in doc/plots/vco_tuning.png and the settling in doc/plots/loop_lock.png.

Bench quad drives the quadrature path from the VCO on its coil, loaded by vco_buf_inj and the ILFD at its mid code, at the band that the logic's rule picks at the preset and the vctrl that puts it on 4.8 GHz. The tank starts from a differential kick, the run lasts 66 ns at 50 steps a VCO cycle, and the four rising edges at vdd/2 are judged over the last 10 ns, where every mean gap must hold within 0.05 deg between the two halves. It runs 20 fixed-seed samples at each corner. The output duty error at nominal devices is 2.32, 0.89 and 3.29 %, which no row holds.

Bench model fits every block at its corner and runs the logic's band search, the loop at both reference ends, the noise budget and the relock after 1 ms of standby. The bandwidth row is missed at its high end at every corner because Kvco at the chosen bands is about twice the planned gain (note on the bandwidth attempts in doc/notes). Bench cycles also runs the model from the transistor run's own vctrl and initial error and compares the ten errors and the vctrl move (row model_agreement_cycles), so the model is held to a run that shares none of its parts.

Bench logic closes shelq_ctrl (Icarus through d_cosim) around the behavioural loop fitted at its own corner in the same run, with the ILFD from its extraction and the pump's currents following their fitted wake after cp_en, and runs the cold starts at both reference ends and the two cases whose last locked band lies just short of the target at tt, ss and ff, and the sequence and acceptance cases at tt. Case band_short_152, with the ILFD window cut at its row's 4.90 GHz, chooses the end band at every corner but loses the ILFD at lock entry, where the first feedback edge comes 0.72, 0.28 and 0.95 ns late at the release; the lag spans a whole ILFD period with the release's place between ILFD edges (note on the lock entry kick). In the same run cold_147 at ss hit the lock timeout twice before it locked on its third entry (391 us after the enable); its cause is not found yet (note on the cold start at ss). Bench logic_directed holds the directed tests of the band rule, the lock timeout, the stopped count clock, the count clear and the lost_lock clear, each shown to miss on an RTL without its part (note on the directed tests' variants).

Bench logic_flow runs the stock OpenROAD flow on shelq_ctrl (scripts/logic_flow.tcl with flow/config.mk and flow/shelq_ctrl.sdc: clk at 13.1 ns, the 152.5 MHz reference /2, cnt_clk at 10 ns), repairing at the slow and fast Liberty, then times the routed logic with OpenSTA at each Liberty alone with a 5 % derate and takes its power while locked and in standby. The kit ships no Liberty at 1.71 V, so the slow corner is ss at 1.60 V and 100 C, which is slower. Its standby power is mostly clock buffers that the flow's clock tree places ahead of the two clock gates (note on the logic's standby power).

Four planted faults are checked in every run: the logic's (the count timeout, two directed tests), the layout's (a missing via in the ILFD core, LVS), the pump's reference diode drawn three times too wide (loop_bandwidth_low through the fitted model at every corner) and ilfd_buf left ungated in standby (standby_power). The crossings of the specification's ranges are run outside CI (make crossings) and recorded in doc/crossings.md.

Three benches have no row and do not run in CI (wake, cp and loop_pilot). The wake and standby runs inside bench model give a wake time of 126, 144 and 103 ns and a C1 change over 1 ms of standby of -0.0004, -4.9 and 0.000004 mV at tt, ss and ff (the filter TG widened for ss at -40 C leaks more at 125 C).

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
| `make plots` | Redraws doc/plots from the bench folders of the last whole run (gnuplot, which .ci/run installs; CI draws no plot). |
| `make noise_plot` | Draws doc/plots/phase_noise.png from the model bench's table at tt (gnuplot). |
| `signoff sim signoff/shelq.toml BENCH --corner tt` | One bench at one corner while designing. |
| `tclsh benches/logic_directed.tcl TEST ...` | Runs the named directed tests of shelq_ctrl in Icarus (seconds) and exits non-zero when one misses; the logic fault's own command runs count_stopped_one and count_stopped_all this way. |
| `signoff sim signoff/shelq.toml logic --corner tt` | Runs bench logic at one corner: the model is fitted first (about 7 minutes at tt), then every case of that corner runs on it. |
| `make flow` | Runs the logic's flow alone (scripts/logic_flow.tcl): shelq_ctrl through the stock OpenROAD flow on sky130hd to detailed routing, then the timing at the slow and fast Liberty with a 5 % derate and the power while locked and in standby; bench logic_flow runs the same script inside the sign-off. |
| `make crossings` | Runs each block's shortest bench at the four crossings of the specification's ranges (ss at -40 C, ff at 125 C and 1.71 V, ff with resistors and capacitors high, ss with them low), outside CI, through crossings/shelq.toml and crossings/ilfd.toml; `make crossings_ss_cold` and the like run one crossing. The results are in doc/crossings.md. |
| `make datasheet COMMIT=... DATE=...` | Writes doc/datasheet_rows.md, the table of every row at every corner with its source, from the reports of the last whole run in build/signoff. |
| `signoff sim signoff/shelq.toml inj_drive --corner tt` | Measures vco_buf_inj's smallest swing at inj and its output resistance, the drive typed into bench ilfd_core (by hand, not in CI). |

CI (.ci/run) installs the Debian packages it needs, prints signoff/pending, builds the netlists, the model and the layout, runs `make test` and then `make signoff`, the test command of the project.

## Required tools

signoff (the project's sign-off), OpenROAD with the stock OpenROAD flow scripts in $FLOW_HOME (the logic's flow, sky130hd, with the flow's Yosys and its built-in read_slang), ngspice 45 with d_cosim and the Icarus bridge (ivlng), Icarus Verilog 13, Yosys (the test of the count clear's flop), xschem, OpenVAF, Magic and netgen (the ILFD layout, its DRC, LVS and extraction), KLayout's Python module in $PYTHON_EXE (the layout plot, outside CI), Python 3 with numpy (the noise budget), Tcl 8.6 with tcllib, GNU make, gnuplot (the plots, outside CI), and the sky130A PDK under $PDK_ROOT. Only SIGNOFF PASS on the last line of `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), and it is not a sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the thirteen leaf schematics (bias, pfd, cp, lpf, vco, vco_buf_div, vco_buf_inj, ilfd, ilfd_buf, tspc_div2, cml_div2, cml2cmos, clk_buf) |
| spice/ | coils.spice (pi models generated by scripts/coils.tcl from stated spiral geometries, Q from the corner's coil_q), shelq_pll.spice and shelq_top.spice above the leaves |
| layout/ | ilfd.tcl, the Magic script that draws the ILFD core with the kit's device generators |
| rtl/ | shelq_ctrl, the start-up and standby logic, and the pump code table |
| flow/ | the logic's flow: the stock flow's settings (config.mk), its SDC and the timing, power and extraction scripts |
| crossings/ | the crossing corners and the configurations that run the benches there, outside CI |
| benches/ | one Tcl bench for each [[bench]] of signoff/shelq.toml |
| model/ | the behavioural loop (Verilog-A VCO, filter and ILFD, their banked forms for the logic bench) and the noise budget (noise_budget.py) |
| scripts/ | the make recipes and the Tcl packages the benches share (bench, measure, model, fit, top, vco, ilfd, pump, noise, logic) |
| tests/ | tests of the measurement code, with their inputs in tests/cases and the planted faults in tests/faults |
| signoff/ | shelq.toml (the IP) and ilfd.toml (the drawn ILFD core), the locked tables shelq.limits.toml and ilfd.limits.toml, and the pending list |
| doc/ | datasheet, design review and the notes on design failures (doc/notes) |
