`include "constants.vams"
`include "disciplines.vams"

module vco(vctrl, en, outp, outn);
    inout vctrl, en, outp, outn;
    electrical vctrl, en, outp, outn;
    electrical phase;

    parameter real f0 = 4.8e9;
    parameter real v0 = 0.85;
    parameter real kvco = 87e6;
    parameter real kvco2 = 0.0;
    parameter real fmin = 1e6;
    parameter real ven = 1.8 from (0:inf);
    parameter real amp = 0.8 from [0:inf);
    parameter real vcm = 0.9;

    // phase is held in cycles on a node of 1 pF, so the state stays continuous and is never wrapped
    parameter real cphase = 1e-12;

    real dv, freq, gain;

    analog begin
        dv = V(vctrl) - v0;
        freq = max(f0 + kvco * dv + kvco2 * dv * dv, fmin);
        gain = min(max(V(en) / ven, 0.0), 1.0);

        // phase integrator
        I(phase) <+ cphase * ddt(V(phase));
        I(phase) <+ -cphase * freq;

        // differential output, amp is the peak differential swing
        V(outp) <+ vcm + 0.5 * amp * gain * cos(2 * `M_PI * V(phase));
        V(outn) <+ vcm - 0.5 * amp * gain * cos(2 * `M_PI * V(phase));
    end
endmodule
