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

RESULTS

## Commands

| Command | What it does |
|---|---|
| `make loop` | The main job: netlists the leaves, builds the model and runs the whole transistor loop at tt (bench loop), printing its figures. |
| `make test` | The tests that CI runs: the measurement code against signals with known answers and garbled inputs (`tclsh tests/all.tcl`). |
| `make netlist` | Netlists every xschem leaf into build/netlist. |
| `make model` | Compiles the Verilog-A model into build/model with OpenVAF. |
| `make signoff` | The whole sign-off, `signoff run signoff/shelq.toml`. |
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
