`timescale 1ns / 1ps

module shelq_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cnt_clk,
    input  logic       phase_ok,

    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    output logic [3:0] vco_band,
    output logic [2:0] ilfd_code,
    output logic [1:0] icp_code,
    output logic       standby,
    output logic       tg_en,
    output logic       preset_en,
    output logic       cp_en,
    output logic       div_rst,
    output logic       vco_en,
    output logic       inj_bias_en
);

    `include "shelq_pump_table.svh"

    localparam int COUNT_WIDTH = 13;
    localparam int WINDOW_WIDTH = 12;

    `include "shelq_regs.svh"

    logic       enable;
    logic       standby_request;
    logic       band_override;
    logic       ilfd_override;
    logic       icp_override;
    logic [3:0] band_written;
    logic [2:0] ilfd_written;
    logic [1:0] icp_written;
    logic [WINDOW_WIDTH-1:0] window;
    logic [COUNT_WIDTH-1:0]  ilfd_target;
    logic [COUNT_WIDTH-1:0]  ilfd_target_next;
    logic [COUNT_WIDTH-1:0]  ilfd_limit;
    logic [COUNT_WIDTH-1:0]  band_target;
    logic [7:0] wake_cycles;
    logic       lost_lock;
    logic       loss_seen;
    logic       register_update;
    logic       register_clk;

    logic       seq_clk;
    logic       seq_running;
    logic       count_clear;
    logic       count_gate;
    logic [COUNT_WIDTH-1:0] count;
    logic       count_busy;
    logic       locked;
    logic       cal_done;
    logic       cal_fail;
    logic       band_fail;
    logic       loss_toggle;
    logic [3:0] chosen_band;
    logic [2:0] chosen_ilfd;
    logic [COUNT_WIDTH-1:0] last_count;
    logic       last_valid;
    logic [3:0] state_code;

    // The acceptance limit is floor(target * 12 / 1000), the largest error within 1.2 % of the
    // ILFD target. It is taken as (target * 12583) >> 20, which is exact for every 13-bit target.
    function automatic logic [COUNT_WIDTH-1:0] acceptance_limit(input logic [COUNT_WIDTH-1:0] target);
        logic [COUNT_WIDTH+13:0] product;
        product = {14'd0, target} * 27'd12583;
        return COUNT_WIDTH'(product >> 20);
    endfunction

    always_comb begin
        ilfd_target_next = ilfd_target;
        if (we && addr == ADDR_ILFD_TARGET_LOW) ilfd_target_next[7:0] = wdata;
        if (we && addr == ADDR_ILFD_TARGET_HIGH) ilfd_target_next[12:8] = wdata[4:0];
    end

    // The register port is clocked only in a cycle that can change a register: a write, or a loss
    // toggle that loss_seen has yet to follow. The gate's latch samples this while clk is low. The
    // clock also runs in reset, as it did ungated, so that a reset held from time zero without an
    // edge on rst_n still resets the port in simulation.
    assign register_update = we || loss_toggle != loss_seen || !rst_n;

    shelq_clock_gate register_gate (
        .clk(clk),
        .enable(register_update),
        .gated_clk(register_clk)
    );

    // register port
    always_ff @(posedge register_clk or negedge rst_n) begin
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
            ilfd_limit <= 13'd12;
            band_target <= 13'd1024;
            wake_cycles <= 8'd48;
            lost_lock <= 1'b0;
            loss_seen <= 1'b0;
        end else begin
            loss_seen <= loss_toggle;
            ilfd_limit <= acceptance_limit(ilfd_target_next);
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
            // a new loss wins over a clear written in its cycle
            if (loss_toggle != loss_seen) lost_lock <= 1'b1;
        end
    end

    always_comb begin
        case (addr)
            ADDR_CONTROL: rdata = {3'b000, icp_override, ilfd_override, band_override,
                                   standby_request, enable};
            ADDR_STATUS: rdata = {3'b000, lost_lock, band_fail, cal_fail, cal_done, locked};
            ADDR_BAND: rdata = {4'h0, band_override ? band_written : chosen_band};
            ADDR_ILFD: rdata = {5'h00, ilfd_override ? ilfd_written : chosen_ilfd};
            ADDR_ICP: rdata = {6'h00, icp_code};
            ADDR_WINDOW_LOW: rdata = window[7:0];
            ADDR_WINDOW_HIGH: rdata = {4'h0, window[11:8]};
            ADDR_ILFD_TARGET_LOW: rdata = ilfd_target[7:0];
            ADDR_ILFD_TARGET_HIGH: rdata = {3'b000, ilfd_target[12:8]};
            ADDR_BAND_TARGET_LOW: rdata = band_target[7:0];
            ADDR_BAND_TARGET_HIGH: rdata = {3'b000, band_target[12:8]};
            ADDR_COUNT_LOW: rdata = last_count[7:0];
            ADDR_COUNT_HIGH: rdata = {last_valid, 2'b00, last_count[12:8]};
            ADDR_WAKE: rdata = wake_cycles;
            ADDR_STATE: rdata = {4'h0, state_code};
            default: rdata = 8'h00;
        endcase
    end

    // sequencer clock, stopped in idle and standby once the outputs have settled
    assign seq_running = !(standby
        && ((state_code == 4'd0 && !enable) || (state_code == 4'd9 && standby_request)));

    shelq_clock_gate gate (
        .clk(clk),
        .enable(seq_running),
        .gated_clk(seq_clk)
    );

    shelq_count #(
        .WIDTH(COUNT_WIDTH)
    ) counter (
        .clk(seq_clk),
        .rst_n(rst_n),
        .cnt_clk(cnt_clk),
        .clear(count_clear),
        .gate(count_gate),
        .count(count),
        .busy(count_busy)
    );

    shelq_seq #(
        .COUNT_WIDTH(COUNT_WIDTH),
        .WINDOW_WIDTH(WINDOW_WIDTH),
        .PUMP_TABLE(PUMP_TABLE_DEFAULT)
    ) sequencer (
        .clk(seq_clk),
        .rst_n(rst_n),
        .enable(enable),
        .standby_request(standby_request),
        .band_override(band_override),
        .ilfd_override(ilfd_override),
        .icp_override(icp_override),
        .band_written(band_written),
        .ilfd_written(ilfd_written),
        .icp_written(icp_written),
        .window(window),
        .ilfd_target(ilfd_target),
        .ilfd_limit(ilfd_limit),
        .band_target(band_target),
        .wake_cycles(wake_cycles),
        .phase_ok(phase_ok),
        .count_clear(count_clear),
        .count_gate(count_gate),
        .count(count),
        .count_busy(count_busy),
        .vco_band(vco_band),
        .ilfd_code(ilfd_code),
        .icp_code(icp_code),
        .standby(standby),
        .tg_en(tg_en),
        .preset_en(preset_en),
        .cp_en(cp_en),
        .div_rst(div_rst),
        .vco_en(vco_en),
        .inj_bias_en(inj_bias_en),
        .locked(locked),
        .cal_done(cal_done),
        .cal_fail(cal_fail),
        .band_fail(band_fail),
        .loss_toggle(loss_toggle),
        .chosen_band(chosen_band),
        .chosen_ilfd(chosen_ilfd),
        .last_count(last_count),
        .last_valid(last_valid),
        .state_code(state_code)
    );

endmodule
