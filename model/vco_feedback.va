`include "constants.vams"
`include "disciplines.vams"

module vco_feedback(vctrl, en, rst, out);
    inout vctrl, en, rst, out;
    electrical vctrl, en, rst, out;
    electrical held, excess;

    // vco curve about v0
    parameter real f0 = 4.8e9;
    parameter real v0 = 0.85;
    parameter real kvco = 87e6;
    parameter real kvco2 = 0.0;
    parameter real fmin = 1e6;

    // dividers and output
    parameter real fnom = 4.8e9 from (0:inf);
    parameter integer ratio = 16 from [1:inf);
    parameter real delay = 0.0 from [0:inf);
    parameter real vdd = 1.8 from (0:inf);
    parameter real ven = 1.8 from (0:inf);
    parameter real tedge = 50e-12 from (0:inf);
    parameter real cstate = 1e-12;

    real dv, freq, running, cycles, sharp;

    analog begin
        dv = V(vctrl) - v0;
        freq = max(f0 + kvco * dv + kvco2 * dv * dv, fmin);
        // Linear between 30 and 70 % of the supply, so the trapezoidal rule integrates the held
        // time nearly exactly across the ramps of the enable and the reset, while the small
        // glitches that the TSPC stages couple onto div_rst do not count as reset.
        running = min(max((V(en) / ven - 0.3) / 0.4, 0.0), 1.0) * min(max((0.7 - V(rst) / vdd) / 0.4, 0.0), 1.0);

        // Phase is kept as the time held in reset (ns) and the excess phase against fnom (vco
        // cycles), so both nodes stay small and the truncation test sees their own changes.
        I(held) <+ cstate * ddt(V(held));
        I(held) <+ -cstate * 1e9 * (1 - running);
        I(excess) <+ cstate * ddt(V(excess));
        I(excess) <+ -cstate * running * (freq - fnom);

        // the delay moves the nominal phase only; the excess phase is not delayed
        cycles = max(fnom * ($abstime - 1e-9 * V(held) - delay) + V(excess), 0) / ratio;

        // low for the first quarter cycle after the release, rising edge at a quarter cycle; the
        // slope at mid-supply is that of a linear edge of tedge
        sharp = ratio / (`M_PI * fnom * tedge);
        V(out) <+ 0.5 * vdd * (1 + tanh(sharp * sin(2 * `M_PI * (cycles - 0.25))));
    end
endmodule
