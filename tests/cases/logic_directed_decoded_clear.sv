`timescale 1ns / 1ps

module logic_directed_decoded_clear (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    output logic       count_clear
);

    logic [1:0] phase;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) phase <= '0;
        else if (enable) phase <= phase + 1'b1;
    end

    assign count_clear = enable && phase == 2'd0;

endmodule
