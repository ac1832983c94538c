`timescale 1ns / 1ps

module wake_sequence_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cnt_clk = 1'b0;
    logic       phase_ok = 1'b1;
    logic [3:0] addr = 4'h0;
    logic [7:0] wdata = 8'h00;
    logic       we = 1'b0;
    logic [7:0] rdata;
    logic [3:0] vco_band;
    logic [2:0] ilfd_code;
    logic [1:0] icp_code;
    logic       standby, tg_en, preset_en, cp_en, div_rst, vco_en, inj_bias_en;

    shelq_ctrl dut (.*);

    `include "shelq_regs.svh"

    localparam logic [3:0] LOCKED = 4'd7;
    localparam logic [3:0] STANDBY = 4'd9;

    // clk at 75 MHz
    always #6.667 clk = ~clk;

    int standby_edge = -1;
    int release_edge = -1;
    int pump_edge = -1;

    task automatic write_register(input logic [3:0] a, input logic [7:0] d);
        @(negedge clk);
        addr = a;
        wdata = d;
        we = 1'b1;
        @(negedge clk);
        we = 1'b0;
    endtask

    initial begin
        #20 rst_n = 1'b1;

        // cold start on written codes, phase_ok held high
        write_register(ADDR_BAND, 8'd5);
        write_register(ADDR_ILFD, 8'd3);
        write_register(ADDR_CONTROL, 8'h0D);
        for (int k = 0; k < 2000 && dut.state_code != LOCKED; k++) @(posedge clk);
        if (dut.state_code != LOCKED) begin
            $display("wake_edges error: no lock before standby");
            $finish;
        end

        write_register(ADDR_CONTROL, 8'h0F);
        repeat (50) @(posedge clk);
        #1;
        if (dut.state_code != STANDBY || !standby || !div_rst || cp_en) begin
            $display("wake_edges error: not asleep before the wake write");
            $finish;
        end

        // edges counted from the one that takes the wake write
        @(negedge clk);
        addr = ADDR_CONTROL;
        wdata = 8'h0D;
        we = 1'b1;
        @(posedge clk);
        #1 we = 1'b0;
        for (int k = 1; k <= 600 && (standby_edge < 0 || release_edge < 0 || pump_edge < 0); k++) begin
            @(posedge clk);
            #1;
            if (standby_edge < 0 && !standby) standby_edge = k;
            if (release_edge < 0 && !div_rst) release_edge = k;
            if (pump_edge < 0 && cp_en) pump_edge = k;
        end
        $display("wake_edges wake_cycles %0d standby %0d release %0d pump %0d",
                 dut.wake_cycles, standby_edge, release_edge, pump_edge);
        $finish;
    end

endmodule
