`include "constants.vams"
`include "disciplines.vams"

module ilfd(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical phase;

    parameter real ffree = 1.2e9 from (0:inf);
    parameter real flock = 48e6 from [0:inf);
    parameter real ratio = 4 from [1:inf);
    parameter real ainj = 0.8 from (0:inf);
    parameter real amp = 1.8 from [0:inf);
    parameter real vcm = 0.9;
    parameter real cphase = 1e-12;

    real drive;

    analog begin
        // the product of the injection and the sine of the output's ratio-th harmonic averages to
        // flock sin(2 pi (phi_in - ratio phi_out)), which is Adler's equation at the output rate
        drive = V(inp, inn) / ainj;

        I(phase) <+ cphase * ddt(V(phase));
        I(phase) <+ -cphase * (ffree - 2 * flock * drive * sin(2 * `M_PI * ratio * V(phase)));

        // outp starts low, so a digital stage behind it sees no edge at time zero
        V(outp) <+ vcm - 0.5 * amp * cos(2 * `M_PI * V(phase));
        V(outn) <+ vcm + 0.5 * amp * cos(2 * `M_PI * V(phase));
    end
endmodule
