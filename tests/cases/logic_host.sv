`timescale 1ns / 1fs

module logic_host #(
    parameter real REFERENCE_HALF_NS = 3.3333333,
    parameter int SCENARIO = 0,
    parameter int WINDOW = 1024,
    parameter int ILFD_TARGET = 1048,
    parameter int BAND_TARGET = 1024,
    parameter int ILFD_OVERRIDE = -1,
    parameter int BAND_OVERRIDE = -1,
    parameter int STANDBY_US = 1000,
    parameter int LIMIT_US = 2000,
    parameter real REFDIV_DELAY_NS = 0.466
) (
    input  logic       cnt_clk,
    input  logic       phase_ok,
    input  logic       cap_ok,
    input  logic       vctrl_ok,
    output logic       reference,
    output logic       rst_n,
    output logic [3:0] vco_band,
    output logic [2:0] ilfd_code,
    output logic [1:0] icp_code,
    output logic       standby,
    output logic       tg_en,
    output logic       preset_en,
    output logic       cp_en,
    output logic       div_rst,
    output logic       vco_en,
    output logic       inj_bias_en,
    output logic       disturb,
    output logic       done
);

    localparam int COLD = 0;
    localparam int LOSS = 1;
    localparam int STANDBY = 2;
    localparam int RESET_IN_CAL = 3;
    localparam int NEVER_LOCKS = 4;

    logic [3:0] addr;
    logic [7:0] wdata;
    logic       we;
    logic [7:0] rdata;
    integer     log;
    integer     clk_in_div_rst;
    integer     clk_in_standby;
    integer     counts_seen;
    integer     seen;
    real        entered;
    logic       refdiv;
    logic       clk;

    shelq_ctrl dut (
        .clk(clk), .rst_n(rst_n), .cnt_clk(cnt_clk), .phase_ok(phase_ok),
        .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .vco_band(vco_band), .ilfd_code(ilfd_code), .icp_code(icp_code),
        .standby(standby), .tg_en(tg_en), .preset_en(preset_en), .cp_en(cp_en),
        .div_rst(div_rst), .vco_en(vco_en), .inj_bias_en(inj_bias_en)
    );

    function automatic real now_ns();
        return $realtime;
    endfunction

    // register access on the free-running clock
    task automatic write_register(input logic [3:0] a, input logic [7:0] d);
        @(negedge clk);
        addr = a;
        wdata = d;
        we = 1'b1;
        @(negedge clk);
        we = 1'b0;
        $fdisplay(log, "write %0d %0d %.3f", a, d, now_ns());
        $fflush(log);
    endtask

    // the reference /2 stops in reset, so a read in reset waits a fixed time instead of a clk edge
    task automatic read_register(input logic [3:0] a, output logic [7:0] d);
        if (rst_n) @(negedge clk);
        else       #5;
        addr = a;
        #1 d = rdata;
    endtask

    task automatic dump_registers(input string tag);
        logic [7:0] value;
        for (int a = 0; a < 16; a++) begin
            read_register(a[3:0], value);
            $fdisplay(log, "register %s %0d %0d %.3f", tag, a, value, now_ns());
        end
    endtask

    task automatic setup();
        write_register(4'h5, WINDOW[7:0]);
        write_register(4'h6, WINDOW[15:8]);
        write_register(4'h7, ILFD_TARGET[7:0]);
        write_register(4'h8, ILFD_TARGET[15:8]);
        write_register(4'h9, BAND_TARGET[7:0]);
        write_register(4'hA, BAND_TARGET[15:8]);
        if (ILFD_OVERRIDE >= 0) write_register(4'h3, ILFD_OVERRIDE[7:0]);
        if (BAND_OVERRIDE >= 0) write_register(4'h2, BAND_OVERRIDE[7:0]);
        write_register(4'h0, {4'h0, ILFD_OVERRIDE >= 0, BAND_OVERRIDE >= 0, 2'b01});
    endtask

    task automatic wait_lock_or_fail(input real limit_ns);
        real start;
        start = now_ns();
        while (!(dut.locked || dut.cal_fail || dut.band_fail) && now_ns() - start < limit_ns)
            @(posedge clk);
    endtask

    task automatic wait_entry_or_fail(input real limit_ns);
        real start;
        start = now_ns();
        while (!(cp_en || dut.cal_fail || dut.band_fail) && now_ns() - start < limit_ns)
            @(posedge clk);
    endtask

    task automatic finish();
        dump_registers("end");
        $fdisplay(log, "clk_in_div_rst %0d", clk_in_div_rst);
        $fdisplay(log, "clk_in_standby %0d", clk_in_standby);
        $fdisplay(log, "done %.3f", now_ns());
        $fclose(log);
        done = 1'b1;
    endtask

    // event log, flushed every microsecond so that a stalled run shows how far it got
    always #1000 if (log != 0) $fflush(log);

    always @(vco_band, ilfd_code, icp_code, standby, tg_en, preset_en, cp_en, div_rst,
             vco_en, inj_bias_en) begin
        if (log != 0)
            $fdisplay(log, "controls %0d %0d %0d %b%b%b%b%b%b%b %b %.3f", vco_band, ilfd_code, icp_code,
                      standby, tg_en, preset_en, cp_en, div_rst, vco_en, inj_bias_en, cap_ok, now_ns());
    end

    always @(dut.locked, dut.cal_done, dut.cal_fail, dut.band_fail, dut.lost_lock) begin
        if (log != 0)
            $fdisplay(log, "status %b%b%b%b%b %b %.3f", dut.lost_lock, dut.band_fail, dut.cal_fail,
                      dut.cal_done, dut.locked, vctrl_ok, now_ns());
    end

    always @(dut.state_code) begin
        if (log != 0) $fdisplay(log, "state %0d %.3f", dut.state_code, now_ns());
    end

    // each finished or timed-out count, as the sequencer scores it
    always @(negedge dut.seq_clk) begin
        if ((dut.state_code == 4'd2 || dut.state_code == 4'd4) && dut.sequencer.phase == 2'd3
                && (dut.sequencer.count_done
                    || dut.sequencer.timer == WINDOW + dut.sequencer.COUNT_MARGIN - 1)) begin
            $fdisplay(log, "count %s %0d %0d %0d %.3f", dut.state_code == 4'd2 ? "ilfd" : "band",
                      dut.sequencer.item, dut.count, dut.sequencer.count_valid, now_ns());
            counts_seen = counts_seen + 1;
        end
    end

    always @(posedge clk) begin
        if (rst_n && div_rst) clk_in_div_rst = clk_in_div_rst + 1;
        if (rst_n && standby && dut.state_code == 4'd9) clk_in_standby = clk_in_standby + 1;
    end

    // the reference is a digital source, so that its edges are events rather than analog breakpoints
    initial begin
        reference = 1'b0;
        #1;
        forever #(REFERENCE_HALF_NS) reference = ~reference;
    end

    // The reference /2 is a toggle flop on the reference falling edge, reset by rst_n alone. It
    // sits in the host because d_cosim hands an input edge to Icarus at the time of its previous
    // call, up to one time step early, and the release of the dividers must follow clk exactly.
    // Its delay is the fitted delay from the reference falling edge to the release.
    always @(negedge reference or negedge rst_n) begin
        if (!rst_n) refdiv <= 1'b0;
        else        refdiv <= ~refdiv;
    end

    assign #(REFDIV_DELAY_NS) clk = refdiv;

    initial begin
        log = 0;
        clk_in_div_rst = 0;
        clk_in_standby = 0;
        counts_seen = 0;
        rst_n = 1'b0;
        disturb = 1'b0;
        done = 1'b0;
        addr = 4'h0;
        wdata = 8'h00;
        we = 1'b0;
        log = $fopen("host.log", "w");
        $fdisplay(log, "scenario %0d window %0d ilfd_target %0d band_target %0d", SCENARIO, WINDOW,
                  ILFD_TARGET, BAND_TARGET);

        #100 rst_n = 1'b1;
        $fdisplay(log, "reset_released %.3f", now_ns());
        setup();
        if (SCENARIO != RESET_IN_CAL && SCENARIO != NEVER_LOCKS) wait_lock_or_fail(LIMIT_US * 1000.0);

        case (SCENARIO)
            LOSS: if (dut.locked) begin
                #2000;
                $fdisplay(log, "disturb %.3f", now_ns());
                disturb = 1'b1;
                #300 disturb = 1'b0;
                wait (!dut.locked);
                wait_lock_or_fail(LIMIT_US * 1000.0);
            end

            STANDBY: if (dut.locked) begin
                #2000;
                dump_registers("before");
                write_register(4'h0, 8'h03);
                #(STANDBY_US * 1000.0);
                write_register(4'h0, 8'h01);
                $fdisplay(log, "wake %.3f", now_ns());
                wait_lock_or_fail(LIMIT_US * 1000.0);
            end

            RESET_IN_CAL: begin
                wait (counts_seen == 3);
                #200;
                rst_n = 1'b0;
                $fdisplay(log, "reset_asserted %.3f", now_ns());
                #50;
                $fdisplay(log, "controls_in_reset %0d %0d %0d %b%b%b%b%b%b%b %.3f", vco_band, ilfd_code,
                          icp_code, standby, tg_en, preset_en, cp_en, div_rst, vco_en, inj_bias_en,
                          now_ns());
                dump_registers("reset");
                #150 rst_n = 1'b1;
                clk_in_div_rst = 0;
                $fdisplay(log, "reset_released %.3f", now_ns());
                setup();
                wait_lock_or_fail(LIMIT_US * 1000.0);
            end

            // the loss ends in a full recalibration, eight ILFD counts
            NEVER_LOCKS: begin
                wait_entry_or_fail(LIMIT_US * 1000.0);
                if (cp_en) begin
                    entered = now_ns();
                    while (!(dut.lost_lock || dut.locked) && now_ns() - entered < LIMIT_US * 1000.0)
                        @(posedge clk);
                    seen = counts_seen;
                    while (dut.lost_lock && counts_seen < seen + 8 && now_ns() - entered < 2 * LIMIT_US * 1000.0)
                        @(posedge clk);
                end
            end

            default: ;
        endcase

        // lock must hold
        if (dut.locked) #2000;
        finish();
    end

endmodule
