`timescale 1ns / 1ps

module logic_directed_rule_tb;

    localparam int WINDOW = 256;
    localparam int BANDS = 16;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [12:0] band_target = 13'd256;
    logic        count_clear;
    logic        count_gate;
    logic [12:0] count = '0;
    logic        count_busy = 1'b0;
    logic [3:0]  vco_band;
    logic [2:0]  ilfd_code;
    logic [1:0]  icp_code;
    logic        standby, tg_en, preset_en, cp_en, div_rst, vco_en, inj_bias_en;
    logic        locked, cal_done, cal_fail, band_fail, loss_toggle;
    logic [3:0]  chosen_band;
    logic [2:0]  chosen_ilfd;
    logic [12:0] last_count;
    logic        last_valid;
    logic [3:0]  state_code;

    // the ILFD code is written, so only the band search runs
    shelq_seq sequencer (
        .enable(1'b1),
        .standby_request(1'b0),
        .band_override(1'b0),
        .ilfd_override(1'b1),
        .icp_override(1'b0),
        .band_written(4'd0),
        .ilfd_written(3'd4),
        .icp_written(2'd0),
        .window(12'(WINDOW)),
        .ilfd_target(13'(WINDOW)),
        .ilfd_limit(13'd3),
        .wake_cycles(8'd8),
        .phase_ok(1'b0),
        .*
    );

    always #6.667 clk = ~clk;

    // counts of the band in use; a negative count never raises busy, so that band times out
    int counts [BANDS];

    always @(posedge clk) begin
        count_busy <= count_gate && counts[vco_band] >= 0;
        count <= (counts[vco_band] >= 0) ? 13'(counts[vco_band]) : '0;
    end

    string path;
    int file;
    int target;
    int fields;
    int vector;
    int waited;

    initial begin
        if (!$value$plusargs("vectors=%s", path)) begin
            $display("error: no +vectors given");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: no vector file %s", path);
            $finish;
        end
        vector = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d", target);
            if (fields != 1) break;
            for (int band = 0; band < BANDS; band++) begin
                fields = $fscanf(file, "%d", counts[band]);
                if (fields != 1) begin
                    $display("error: vector %0d has fewer than %0d counts", vector, BANDS);
                    $finish;
                end
            end
            band_target = 13'(target);
            rst_n = 1'b0;
            repeat (2) @(negedge clk);
            rst_n = 1'b1;
            waited = 0;
            while (state_code != 4'd5 && state_code != 4'd12 && waited < 20 * (WINDOW + 64) + 400) begin
                @(negedge clk);
                waited = waited + 1;
            end
            if (state_code == 4'd5) $display("choice %0d %0d", vector, chosen_band);
            else if (state_code == 4'd12 && band_fail) $display("choice %0d fail", vector);
            else $display("choice %0d stuck", vector);
            vector = vector + 1;
        end
        $display("vectors = %0d", vector);
        $finish;
    end

endmodule
