`include "constants.vams"
`include "disciplines.vams"

module ilfd_codes(vco_phase, vco_frequency, inject, code2, code1, code0, standby, div_rst, fine, fb);
    inout vco_phase, vco_frequency, inject, code2, code1, code0, standby, div_rst, fine, fb;
    electrical vco_phase, vco_frequency, inject, code2, code1, code0, standby, div_rst, fine, fb;
    electrical phase, anchor;

    parameter real flock = 48e6 from [0:inf);
    parameter real ratio = 4 from [1:inf);
    parameter real divide = 8 from [1:inf);
    parameter integer first = 3 from [1:inf);
    parameter real vlogic = 1.8 from (0:inf);
    parameter integer dead = 0 from [0:255];
    parameter real steps = 4 from [3:inf);
    parameter real beat_steps = 5 from [3:inf);
    parameter real fine_step = 100e-12 from (0:inf);
    parameter real reset_time = 0.2e-9 from (0:inf);
    parameter real reach = 8 from (1:inf);
    parameter real cphase = 1e-12;
    parameter real f0 = 1.27e+09;
    parameter real f1 = 1.24587e+09;
    parameter real f2 = 1.2222e+09;
    parameter real f3 = 1.19898e+09;
    parameter real f4 = 1.1762e+09;
    parameter real f5 = 1.15385e+09;
    parameter real f6 = 1.13193e+09;
    parameter real f7 = 1.11042e+09;

    integer code;
    real ffree, run, drive, freq, held, beat, rate;

    analog begin
        code = (V(code0) > vlogic / 2) + 2 * (V(code1) > vlogic / 2) + 4 * (V(code2) > vlogic / 2);

        case (code)
            0: ffree = f0;
            1: ffree = f1;
            2: ffree = f2;
            3: ffree = f3;
            4: ffree = f4;
            5: ffree = f5;
            6: ffree = f6;
            7: ffree = f7;
        endcase

        // a code set in dead does not oscillate, so its count never finishes
        run = (1.0 - min(max(V(standby) / vlogic, 0.0), 1.0)) * (((dead >> code) & 1) ? 0.0 : 1.0);
        drive = min(max(V(inject) / vlogic, 0.0), 1.0);

        // beyond reach locking ranges the pull is below a count and is dropped, so that a VCO
        // far off never forces steps at its beat
        if (abs(V(vco_frequency) * 1e9 / ratio - ffree) > reach * flock)
            drive = 0.0;
        held = min(max(V(div_rst) / vlogic, 0.0), 1.0);

        // Adler's equation at the output rate, taking the VCO's phase directly
        freq = run * (ffree + drive * flock * sin(2 * `M_PI * (V(vco_phase) - ratio * V(phase))));
        I(phase) <+ cphase * ddt(V(phase));
        I(phase) <+ -cphase * freq;

        // feedback divider on ILFD edges, each where the phase passes an integer
        // anchor follows the phase while held and keeps the phase of the release, so the first
        // rising edge follows ILFD edge number first after the release, wherever the release falls
        // between edges. The output is held low in reset so that the release makes no edge.
        I(anchor) <+ cphase * ddt(V(anchor));
        I(anchor) <+ -cphase * held * (freq + (V(phase) - V(anchor)) / reset_time);
        V(fb) <+ (1.0 - held) * vlogic / 2
            * (1 + sin(2 * `M_PI * (V(phase) + floor(-V(anchor)) - first + 1) / divide));

        // steps resolve the feedback edge for the detector, the divider output for the count
        // and the beat of the injection, so that an unlocked ILFD is never sampled into lock
        beat = drive * abs(V(vco_frequency) * 1e9 - ratio * freq);
        rate = max(beat_steps * beat, steps * run * ffree / divide);
        if (V(fine) > vlogic / 2 && run > 0.5)
            $bound_step(min(fine_step, 1.0 / rate));
        else if (rate > 0)
            $bound_step(1.0 / rate);
    end
endmodule
