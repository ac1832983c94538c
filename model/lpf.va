`include "constants.vams"
`include "disciplines.vams"

module lpf(vctrl, cap, vss);
    inout vctrl, cap, vss;
    electrical vctrl, cap, vss;

    parameter real r = 17e3 from (0:inf);
    parameter real rtg = 0.0 from [0:inf);
    parameter real c1 = 12e-12 from (0:inf);
    parameter real c2 = 0.8e-12 from [0:inf);

    analog begin
        I(vctrl, cap) <+ V(vctrl, cap) / (r + rtg);
        I(cap, vss) <+ c1 * ddt(V(cap, vss));
        I(vctrl, vss) <+ c2 * ddt(V(vctrl, vss));
    end
endmodule
