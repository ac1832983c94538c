`timescale 1ns / 1ps

module logic_regs_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cnt_clk = 1'b0;
    logic       phase_ok = 1'b0;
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

    always #6.667 clk = ~clk;

    int mismatches = 0;
    int checks = 0;
    int writes = 0;
    int losses = 0;
    int resets = 0;
    int cycles = 0;
    int seed = 7;
    int random_cycles = 20000;

    task automatic mismatch(input string what);
        if (mismatches < 10) $display("mismatch: %s at %0.3f ns", what, $realtime);
        mismatches = mismatches + 1;
    endtask

    // the register port as it was on the free-running clk, fed the same writes and loss toggle
    logic loss_toggle;
    logic       enable;
    logic       standby_request;
    logic       band_override;
    logic       ilfd_override;
    logic       icp_override;
    logic [3:0] band_written;
    logic [2:0] ilfd_written;
    logic [1:0] icp_written;
    logic [11:0] window;
    logic [12:0] ilfd_target;
    logic [12:0] band_target;
    logic [7:0] wake_cycles;
    logic       lost_lock;
    logic       loss_seen;

    assign loss_toggle = dut.sequencer.loss_toggle;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b0;
            standby_request <= 1'b0;
            band_override <= 1'b0;
            ilfd_override <= 1'b0;
            icp_override <= 1'b0;
            band_written <= '0;
            ilfd_written <= '0;
            icp_written <= '0;
            window <= 12'd1024;
            ilfd_target <= 13'd1048;
            band_target <= 13'd1024;
            wake_cycles <= 8'd48;
            lost_lock <= 1'b0;
            loss_seen <= 1'b0;
        end else begin
            loss_seen <= loss_toggle;
            if (we) begin
                case (addr)
                    ADDR_CONTROL: begin
                        enable <= wdata[0];
                        standby_request <= wdata[1];
                        band_override <= wdata[2];
                        ilfd_override <= wdata[3];
                        icp_override <= wdata[4];
                    end
                    ADDR_STATUS: if (wdata[4]) lost_lock <= 1'b0;
                    ADDR_BAND: band_written <= wdata[3:0];
                    ADDR_ILFD: ilfd_written <= wdata[2:0];
                    ADDR_ICP: icp_written <= wdata[1:0];
                    ADDR_WINDOW_LOW: window[7:0] <= wdata;
                    ADDR_WINDOW_HIGH: window[11:8] <= wdata[3:0];
                    ADDR_ILFD_TARGET_LOW: ilfd_target[7:0] <= wdata;
                    ADDR_ILFD_TARGET_HIGH: ilfd_target[12:8] <= wdata[4:0];
                    ADDR_BAND_TARGET_LOW: band_target[7:0] <= wdata;
                    ADDR_BAND_TARGET_HIGH: band_target[12:8] <= wdata[4:0];
                    ADDR_WAKE: wake_cycles <= wdata;
                    default: ;
                endcase
            end
            if (loss_toggle != loss_seen) lost_lock <= 1'b1;
        end
    end

    // every register against the reference, and the acceptance limit against its rule
    task automatic compare();
        int limit;
        checks = checks + 1;
        if ({dut.enable, dut.standby_request, dut.band_override, dut.ilfd_override, dut.icp_override}
                !== {enable, standby_request, band_override, ilfd_override, icp_override})
            mismatch("control bits");
        if ({dut.band_written, dut.ilfd_written, dut.icp_written} !== {band_written, ilfd_written, icp_written})
            mismatch("written codes");
        if (dut.window !== window) mismatch($sformatf("window %0d, %0d expected", dut.window, window));
        if (dut.ilfd_target !== ilfd_target)
            mismatch($sformatf("ilfd_target %0d, %0d expected", dut.ilfd_target, ilfd_target));
        if (dut.band_target !== band_target)
            mismatch($sformatf("band_target %0d, %0d expected", dut.band_target, band_target));
        if (dut.wake_cycles !== wake_cycles) mismatch("wake_cycles");
        if (dut.lost_lock !== lost_lock)
            mismatch($sformatf("lost_lock %b, %b expected", dut.lost_lock, lost_lock));
        if (dut.loss_seen !== loss_seen) mismatch("loss_seen");
        limit = (ilfd_target * 12) / 1000;
        if (dut.ilfd_limit !== 13'(limit))
            mismatch($sformatf("ilfd_limit %0d for target %0d, %0d expected", dut.ilfd_limit, ilfd_target, limit));
    endtask

    task automatic write(input logic [3:0] where, input logic [7:0] value);
        @(negedge clk);
        addr = where;
        wdata = value;
        we = 1'b1;
        @(negedge clk);
        we = 1'b0;
        compare();
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("cycles=%d", random_cycles));
        force dut.sequencer.loss_toggle = 1'b0;
        #20 rst_n = 1'b1;

        // every target, low byte then high byte
        for (int target = 0; target < 8192; target++) begin
            write(ADDR_ILFD_TARGET_LOW, target[7:0]);
            write(ADDR_ILFD_TARGET_HIGH, {3'b000, target[12:8]});
        end

        // random writes, losses and resets, a loss often in the cycle of a clear
        repeat (random_cycles) begin
            @(negedge clk);
            compare();
            cycles = cycles + 1;
            we = ($urandom(seed) % 3) == 0;
            addr = 4'($urandom(seed));
            wdata = 8'($urandom(seed));
            if (we) writes = writes + 1;
            if (we && ($urandom(seed) % 2)) begin
                addr = ADDR_STATUS;
                wdata[4] = 1'b1;
            end
            if (($urandom(seed) % 8) == 0) begin
                force dut.sequencer.loss_toggle = ~loss_toggle;
                losses = losses + 1;
            end
            if (($urandom(seed) % 500) == 0) begin
                #3 rst_n = 1'b0;
                #2 rst_n = 1'b1;
                resets = resets + 1;
            end
        end
        @(negedge clk);
        compare();
        we = 1'b0;

        $display("checks = %0d", checks);
        $display("writes = %0d", writes);
        $display("losses = %0d", losses);
        $display("resets = %0d", resets);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
