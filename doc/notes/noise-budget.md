# Noise budget

The integrated jitter of Shelq (10 kHz to 40 MHz at the VCO output, typical corner) is a model estimate. ngspice has no periodic noise analysis and its devices are silent in a transient, so each source is measured as a sensitivity and a device noise density at its operating point, shaped by the fitted loop and summed. No figure comes from a noisy simulation.

`noise::budget PARAMS` (package shelq::noise) runs the decks at the running corner, writes `noise_input.json` into the bench folder and calls `python3 model/noise_budget.py noise_input.json`. The script prints the estimate, writes `phase_noise.csv` (L(f) in dBc/Hz at the VCO output, by source) beside its input, and returns a non-zero exit on a missing or garbled input. The model bench calls it at tt and prints `model.jitter_ps`. `make noise_plot` draws doc/plots/phase_noise.png from the table of the last whole run with gnuplot, which CI does not install.

## Sources

| Source | Budget line | Measured as | Enters the loop |
|---|---|---|---|
| reference | reference | L(f) of the architecture's 150 MHz source: -130 dBc/Hz at 10 kHz, -150 dBc/Hz floor | low-pass, times N |
| pump | pump and detector | .noise of cp with UP and DN both on, current into vctrl, white level times the reset overlap's share d of the reference period, excess below the reference times d squared | low-pass, times 2 pi N / Icp |
| bias | pump and detector | the bias leaf's share of the same run | as the pump |
| filter | filter resistor | res_high_po, TG and preset switch of lpf, as a current into vctrl, not weighted | as the pump |
| vco | vco | impulse sensitivity from charge kicks, device noise at frozen points of the cycle, coil loss at the carrier | high-pass |
| dividers | ILFD and TSPCs | ilfd_buf and the three TSPCs of the /8, noise at the switching point over the edge slope | low-pass, times N |
| output | output path | the four stages of one cml2cmos into 200 fF, likewise | direct, white at 2.4 GHz |

The loop is the one of model::open_loop: the pump's slope gain, the VCO gain at the operating point, R, C1 and C2 from the fit and the detector's sampling delay of half a reference period. Its -3 dB bandwidth is printed with the estimate, and a test holds it to the Tcl model's within 1 %.

### Pump, bias and filter

One deck holds bias, cp and lpf at lock with UP and DN asserted. A 1 MH choke to a source at the lock vctrl sets the operating point and is open above 1 kHz. The noise is taken at vctrl with a test current into vctrl as the input, so the input-referred density is the Norton current of every device. Each device's density is grouped by its top-level instance (xcp, xbias, xlpf), and the groups must add up to the total within 1 %. The control lines' 1 kOhm resistors stand in for the detector's drive of the switches and are counted with the pump. The pump and bias currents reach vctrl only while both switches conduct, for the share d of the reference period (0.0525 at tt). Each density is split into a white level, the mean at the reference harmonics weighted by the overlap's sinc^2, which folds in as d times itself, and the excess below the reference, which reaches vctrl as d squared times itself (note on the pump and bias weighting). The sweep runs to 10 GHz so that it passes the overlap's first null.

### VCO

The VCO runs at the band and vctrl of lock with both buffers, the CML divider and the ILFD at its calibrated code (which locks to it), at 200 steps a cycle. After 60 cycles of settling and 20 quiet cycles, 32 differential charge kicks of 2 fC (triangles 5 % of a cycle wide, alternating in sign, spaced 6.618 cycles) move the phase. The rising zero crossings of the tank are fitted as a fourth-order drift polynomial plus one delay step per kick, leaving out the three cycles after each kick while the amplitude recovers. The step over the charge gives the impulse sensitivity in rad/C at each kick's phase.

The tank nodes are then held at 16 points of one quiet cycle and .noise gives the density of the differential current between them. The coil is replaced in that deck by noiseless resistors to its tap, because its series resistance would be shorted by the held nodes at low frequency. Its loss is added as 4kT times the real part of its admittance at the carrier, from an .ac run of the coil. Following the time-varying model of A. Hajimiri and T. H. Lee ("A general theory of phase noise in electrical oscillators", IEEE Journal of Solid-State Circuits, 1998), the white density at the carrier is weighted by the cycle mean of the squared sensitivity, and the low-frequency excess by the square of the cycle mean of the sensitivity times its amplitude, each over (2 pi f)^2. The sensitivity's rms times the tank's charge swing comes to about 0.7, as expected of an LC tank.

### Dividers and output path

A free-running run of the ILFD at its code drives ilfd_buf, the three TSPCs of the /8 and their loads (the detector, the feedback buffer and the count /2) for 30 ns at 2 ps. Each stage is then held at its switching point with its next stage as the load: the driving node is forced, through a .dc search, to the level that puts the output at mid-supply, and the output noise is integrated from 1 kHz to 100 GHz. A self-biased stage (the first inverter of ilfd_buf and of cml2cmos) is taken at its own operating point. The jitter of a stage is the rms noise over the slower of its two edges, and the stages of one path add in rms. The feedback edges are white jitter sampled at the reference rate. The output drivers' jitter is white at half the carrier and is not shaped by the loop.

## Estimates

Two runs of noise::budget at tt on the schematic give the figures below, each with the ILFD at code 6. Run A takes the first-cut loop of the architecture (Icp 260 uA, Kvco 87 MHz/V, R 17 kOhm, C1 12 pF, C2 0.8 pF, 2.98 MHz closed-loop bandwidth) at band 8 and vctrl 0.85 V, and took 243 s of ngspice. Run B takes the parameter dict that the model bench builds, filled with the values of the first fitted-values file (slope gain 340 uA, Kvco 139 MHz/V, 6.27 MHz bandwidth) at band 7 and vctrl 0.87 V, and took 324 s. Both ran with seven other jobs on eight cores. The figure of record is `model.jitter_ps` from the model bench at tt on the loop fitted in the same run.

| Source | Budget (fs) | Run A (fs) | Run B (fs) |
|---|---|---|---|
| reference | 150 | 159 | 187 |
| pump and bias | 250 | 981 | 834 |
| filter | 100 | 45 | 51 |
| dividers | 250 | 153 | 207 |
| vco | 150 | 45 | 33 |
| output | 100 | 47 | 47 |
| root sum square | 450 | 1009 | 883 |

Both runs weighted the pump's whole density by d, so they overstate its flicker noise 1/d times in power. The note on the pump and bias weighting gives the corrected figures (0.549 ps at tt, model estimate on the schematic blocks). Both meet the specification's 1.5 ps and the 1.2 ps stretch, but not the architecture's 450 fs. The pump's flicker noise set the total in those runs. Most of it comes from the small mirror (xmnb2, 4/0.5 um) that copies the bias current into the UP reference branch, whose noise the UP output mirror multiplies by its ratio. A larger gate area there would lower it in proportion. The reference exceeds its line because the loop's peaking, and in run B its 6.3 MHz bandwidth, pass more of the source's floor than the budget allowed for.

## Limits of the estimate

- The ILFD tracks its injection inside the loop bandwidth and its own noise is left out.
- The reset overlap is taken as a rectangle of the fitted overlap time when the pump's and the bias's white noise is folded over the reference harmonics.
- The detector's own gate noise is not simulated; its switches are driven through the control lines' resistance.
- The CML divider and vco_buf_div are not estimated in the output path.
- The VCO's common-mode (tail) noise enters only through the differential current of the frozen points, so flicker conversion through the varactors' amplitude sensitivity is left out.
- The reference's close-in slope between 10 kHz and its floor is taken as -10 dB a decade.
- The switching-point estimate holds a stage at its trip point for the whole noise bandwidth, so it is pessimistic for fast edges.
