`timescale 1ns / 1fs

module logic_directed_tb;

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

    localparam int WINDOW = 1024;
    localparam int TIMEOUT_CYCLES = 1500;
    localparam int LOCK_SAMPLES = 64;
    localparam int CLEAR_CYCLES = 4;
    localparam int SETTLE_CYCLES = 8;

    `include "shelq_regs.svh"

    localparam logic [3:0] PRESET = 4'd1;
    localparam logic [3:0] CALIBRATE = 4'd2;
    localparam logic [3:0] VCO_START = 4'd3;
    localparam logic [3:0] BAND = 4'd4;
    localparam logic [3:0] LOCKING = 4'd6;
    localparam logic [3:0] LOCKED = 4'd7;
    localparam logic [3:0] FAILED = 4'd12;

    localparam logic [1:0] PHASE_CLEAR = 2'd0;
    localparam logic [1:0] PHASE_SETTLE = 2'd1;
    localparam logic [1:0] PHASE_WAIT = 2'd3;

    // the ILFD's free output at each code (0 for a stopped clock) and the VCO at each band at the preset
    real reference_hz = 150e6;
    real ilfd_free_hz [8];
    real band_hz [16];
    real lock_half_hz = 100e6;

    string test_name;
    string reason = "";
    int cycles = 0;

    // counts as the sequencer took them, 1 in valid for a count that finished
    int code_count [8];
    bit code_valid [8];
    bit code_seen [8];
    int band_count [16];
    bit band_valid [16];
    bit band_seen [16];

    task automatic miss(input string why);
        if (reason == "") reason = why;
    endtask

    // clocks: clk is the reference /2, cnt_clk the ILFD output /16
    always #(1e9 / reference_hz) clk = ~clk;

    // locked inside the ILFD window around four times its free frequency, free outside it;
    // the dividers stop while held in reset and the ILFD without its bias
    function automatic real cnt_frequency();
        real free;
        real input_hz;
        free = ilfd_free_hz[ilfd_code];
        if (div_rst || !inj_bias_en || free <= 0.0) return 0.0;
        if (!vco_en) return free / 16.0;
        input_hz = band_hz[vco_band];
        if (input_hz >= 4.0 * free - lock_half_hz && input_hz <= 4.0 * free + lock_half_hz)
            return input_hz / 64.0;
        return free / 16.0;
    endfunction

    real cnt_hz;

    initial forever begin
        cnt_hz = cnt_frequency();
        if (cnt_hz <= 0.0) @(clk);
        else #(0.5e9 / cnt_hz) cnt_clk = ~cnt_clk;
    end

    // register port
    task automatic write(input logic [3:0] where, input logic [7:0] value);
        @(negedge clk);
        addr = where;
        wdata = value;
        we = 1'b1;
        @(negedge clk);
        we = 1'b0;
        addr = 4'h0;
    endtask

    task automatic read(input logic [3:0] where, output logic [7:0] value);
        @(negedge clk);
        addr = where;
        #1;
        value = rdata;
        addr = 4'h0;
    endtask

    // count that a clock at frequency gives over the window
    function automatic int count_of(input real frequency);
        return $rtoi(WINDOW * frequency / (reference_hz / 2.0) + 0.5);
    endfunction

    // code 4 free at free_hz and its neighbours a percent or so apart, higher codes slower
    task automatic set_codes(input real free_hz);
        real scale [8];
        scale = '{1.045, 1.033, 1.021, 1.010, 1.0, 0.994, 0.981, 0.969};
        for (int code = 0; code < 8; code++) ilfd_free_hz[code] = free_hz * scale[code];
    endtask

    // bands spaced evenly below top_hz
    task automatic set_bands(input real top_hz, input real spacing_hz);
        for (int band = 0; band < 16; band++) band_hz[band] = top_hz - spacing_hz * band;
    endtask

    task automatic start(input int ilfd_target, input int band_target);
        rst_n = 1'b0;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        write(ADDR_WINDOW_LOW, WINDOW[7:0]);
        write(ADDR_WINDOW_HIGH, {4'h0, 4'(WINDOW >> 8)});
        write(ADDR_ILFD_TARGET_LOW, ilfd_target[7:0]);
        write(ADDR_ILFD_TARGET_HIGH, {3'b000, ilfd_target[12:8]});
        write(ADDR_BAND_TARGET_LOW, band_target[7:0]);
        write(ADDR_BAND_TARGET_HIGH, {3'b000, band_target[12:8]});
        write(ADDR_CONTROL, 8'h01);
    endtask

    task automatic run_until(input logic [3:0] state, input int limit, output bit reached);
        reached = 1'b0;
        for (int i = 0; i < limit; i++) begin
            @(negedge clk);
            if (dut.state_code == state) begin
                reached = 1'b1;
                return;
            end
        end
    endtask

    // invariants, every clk cycle of every test
    bit vco_enabled = 1'b0;
    real last_edge = 0.0;

    always @(posedge clk) last_edge = $realtime;

    always @(negedge clk) if (rst_n) begin
        cycles = cycles + 1;
        if (vco_en) vco_enabled = 1'b1;
        if (dut.locked && dut.state_code != LOCKED)
            miss($sformatf("locked read 1 in state %0d at %0.3f ns", dut.state_code, $realtime));
        if (dut.count_clear !== ((dut.state_code == CALIBRATE || dut.state_code == BAND)
                                 && dut.sequencer.phase == PHASE_CLEAR))
            miss($sformatf("count_clear %b outside the CLEAR phase (state %0d, phase %0d) at %0.3f ns",
                           dut.count_clear, dut.state_code, dut.sequencer.phase, $realtime));
    end

    always @(dut.count_clear) if ($realtime != last_edge)
        miss($sformatf("count_clear moved between clk edges at %0.3f ns", $realtime));

    // every count at the cycle that ends it
    always @(posedge clk) if (rst_n && dut.sequencer.phase == PHASE_WAIT
                              && (dut.state_code == CALIBRATE || dut.state_code == BAND)
                              && (dut.sequencer.count_done
                                  || dut.sequencer.timer == dut.window + dut.sequencer.COUNT_MARGIN - 1)) begin
        if (dut.state_code == CALIBRATE) begin
            code_count[dut.sequencer.item[2:0]] = dut.sequencer.count;
            code_valid[dut.sequencer.item[2:0]] = dut.sequencer.count_valid;
            code_seen[dut.sequencer.item[2:0]] = 1'b1;
        end else begin
            band_count[dut.sequencer.item] = dut.sequencer.count;
            band_valid[dut.sequencer.item] = dut.sequencer.count_valid;
            band_seen[dut.sequencer.item] = 1'b1;
        end
    end

    function automatic string band_counts();
        string text;
        text = "";
        for (int band = 0; band < 16; band++) begin
            if (band_valid[band]) text = {text, $sformatf(" %0d", band_count[band])};
            else                  text = {text, " -"};
        end
        return text;
    endfunction

    // each code's count against its clock, a stopped clock must time out
    task automatic check_codes();
        for (int code = 0; code < 8; code++) begin
            if (!code_seen[code]) begin
                miss($sformatf("ILFD code %0d was never counted", code));
            end else if (ilfd_free_hz[code] <= 0.0) begin
                if (code_valid[code])
                    miss($sformatf("ILFD code %0d counted %0d with its clock stopped", code, code_count[code]));
            end else if (!code_valid[code]) begin
                miss($sformatf("ILFD code %0d timed out with its clock running", code));
            end else if (code_count[code] - count_of(ilfd_free_hz[code] / 16.0) > 2
                         || count_of(ilfd_free_hz[code] / 16.0) - code_count[code] > 2) begin
                miss($sformatf("ILFD code %0d counted %0d, its clock gives %0d", code, code_count[code],
                               count_of(ilfd_free_hz[code] / 16.0)));
            end
        end
    endtask

    // a band search that must choose a band and go on to lock
    task automatic expect_band(input int band);
        bit reached;
        logic [7:0] value;
        run_until(LOCKING, 40000, reached);
        if (!reached) begin
            read(ADDR_STATUS, value);
            miss($sformatf("no lock entry (state %0d, status %b), band counts%s", dut.state_code, value,
                           band_counts()));
            return;
        end
        read(ADDR_BAND, value);
        if (value != band)
            miss($sformatf("band %0d chosen, %0d expected, band counts%s", value, band, band_counts()));
    endtask

    // ILFD target for code 4 at the reference in use
    function automatic int ilfd_target_of(input real free_hz);
        return count_of(free_hz / 16.0);
    endfunction

    // tests

    task automatic count_stopped_one();
        bit reached;
        logic [7:0] value;
        set_codes(1.2e9);
        set_bands(4.93e9, 60e6);
        ilfd_free_hz[4] = 0.0;
        start(WINDOW, WINDOW);
        run_until(VCO_START, 20000, reached);
        check_codes();
        if (!reached) begin
            miss($sformatf("calibration did not end (state %0d)", dut.state_code));
            return;
        end
        read(ADDR_ILFD, value);
        if (value != 5) miss($sformatf("ILFD code %0d chosen, 5 expected", value));
    endtask

    task automatic count_stopped_all();
        bit reached;
        logic [7:0] value;
        set_codes(1.2e9);
        set_bands(4.93e9, 60e6);
        for (int code = 0; code < 8; code++) ilfd_free_hz[code] = 0.0;
        start(WINDOW, WINDOW);
        run_until(FAILED, 20000, reached);
        check_codes();
        repeat (200) @(negedge clk);
        read(ADDR_STATUS, value);
        if (!reached) miss($sformatf("calibration did not fail (state %0d)", dut.state_code));
        if (!value[2]) miss($sformatf("cal_fail not set, status %b", value));
        if (vco_enabled) miss("the VCO was enabled");
    endtask

    // the 64th clean sample on each of the cycles around the timeout's own
    task automatic lock_at_timeout();
        bit reached;
        bit hit;
        int clean_from;
        set_codes(1.2e9);
        set_bands(4.93e9, 60e6);
        start(WINDOW, WINDOW);
        hit = 1'b0;
        for (int offset = -3; offset <= 3; offset++) begin
            phase_ok = 1'b0;
            run_until(LOCKING, 40000, reached);
            if (!reached) begin
                miss($sformatf("no lock entry at offset %0d (state %0d)", offset, dut.state_code));
                return;
            end

            // clean from this cycle, the synchroniser adds two, so the 64th sample meets the timeout at 0
            clean_from = TIMEOUT_CYCLES - LOCK_SAMPLES - 2 + offset;
            while (dut.state_code == LOCKING && dut.sequencer.timer < clean_from) @(negedge clk);
            phase_ok = 1'b1;
            while (dut.state_code == LOCKING) begin
                @(posedge clk);
                if (dut.sequencer.timer == TIMEOUT_CYCLES - 1 && dut.sequencer.phase_ok_sync[1]
                    && dut.sequencer.ok_run == LOCK_SAMPLES - 1) hit = 1'b1;
                @(negedge clk);
            end

            // a lock before the timeout is lost on purpose so that the next offset starts afresh
            phase_ok = 1'b0;
            run_until(PRESET, 200, reached);
            if (!reached) begin
                miss($sformatf("no return to PRESET at offset %0d (state %0d)", offset, dut.state_code));
                return;
            end
        end
        if (!hit) miss("the 64th clean sample never fell on the timeout cycle");
    endtask

    // 147.5 MHz: bands 1 to 3 lock, band 3 at 4.75 GHz ends the run above the target at 4.72 GHz
    task automatic band_end_low();
        reference_hz = 147.5e6;
        set_codes(1.2e9);
        set_bands(4.93e9, 60e6);
        start(ilfd_target_of(1.2e9), WINDOW);
        expect_band(3);
    endtask

    // 152.5 MHz: bands 1 to 3 lock, band 1 at 4.87 GHz starts the run below the target at 4.88 GHz
    task automatic band_end_high();
        reference_hz = 152.5e6;
        set_codes(1.2e9);
        set_bands(4.93e9, 60e6);
        start(ilfd_target_of(1.2e9), WINDOW);
        expect_band(1);
    endtask

    // the ILFD window from 4.76 GHz leaves 4.81 GHz the run's last band, 90 MHz above the target
    task automatic band_beyond();
        bit reached;
        logic [7:0] value;
        reference_hz = 147.5e6;
        set_codes(1.215e9);
        set_bands(4.93e9, 60e6);
        start(ilfd_target_of(1.215e9), WINDOW);
        run_until(FAILED, 40000, reached);
        read(ADDR_STATUS, value);
        if (!reached || !value[3])
            miss($sformatf("no band_fail (state %0d, status %b), band counts%s", dut.state_code, value,
                           band_counts()));
        else if (!band_valid[2] || band_count[2] - WINDOW <= band_count[1] - band_count[2]
                 || band_count[2] - WINDOW <= band_count[0] - band_count[1])
            miss($sformatf("the run does not end more than a step above the target, band counts%s",
                           band_counts()));
    endtask

    // 150 MHz: bands 1 to 3 bracket 4.80 GHz, band 2 at 4.81 GHz nearest
    task automatic band_bracket();
        set_codes(1.2e9);
        set_bands(4.93e9, 60e6);
        start(WINDOW, WINDOW);
        expect_band(2);
    endtask

    // 152.5 MHz: the run from band 1 steps by 5.6, 13.7 and 5.6 counts, band 1 is 8 below the target
    task automatic band_end_largest_step();
        reference_hz = 152.5e6;
        set_codes(1.2e9);
        set_bands(4.93e9, 60e6);
        band_hz[1] = 4.842e9;
        band_hz[2] = 4.815e9;
        band_hz[3] = 4.750e9;
        band_hz[4] = 4.723e9;
        start(ilfd_target_of(1.2e9), WINDOW);
        expect_band(1);
    endtask

    // 148.5 MHz: the run is bands 13 to 15 and ends with the sweep, 5 counts above the target
    task automatic band_end_last_band();
        reference_hz = 148.5e6;
        set_codes(1.2e9);
        set_bands(5.675e9, 60e6);
        start(ilfd_target_of(1.2e9), WINDOW);
        expect_band(15);
    endtask

    // the clear spans the CLEAR phase of every count and falls a whole SETTLE phase before the gate
    task automatic count_clear_span();
        bit reached;
        int high;
        int low;
        int counts;
        set_codes(1.2e9);
        set_bands(4.93e9, 60e6);
        start(WINDOW, WINDOW);
        counts = 0;
        high = 0;
        low = -1;
        for (int i = 0; i < 20000 && dut.state_code != VCO_START; i++) begin
            @(negedge clk);
            if (dut.count_clear) begin
                high = high + 1;
                low = -1;
            end else if (high > 0) begin
                if (high != CLEAR_CYCLES)
                    miss($sformatf("count_clear held %0d cycles, %0d expected", high, CLEAR_CYCLES));
                high = 0;
                low = 1;
            end else if (low > 0) begin
                if (dut.count_gate) begin
                    if (low != SETTLE_CYCLES)
                        miss($sformatf("the gate opened %0d cycles after the clear fell, %0d expected",
                                       low, SETTLE_CYCLES));
                    counts = counts + 1;
                    low = -1;
                end else begin
                    low = low + 1;
                end
            end
        end
        if (counts != 8) miss($sformatf("%0d counts opened their gate after a clear, 8 expected", counts));
    endtask

    // a phase that passes through CLEAR between clk edges must not reach the count domain's reset
    task automatic count_clear_glitch();
        bit reached;
        bit moved;
        set_codes(1.2e9);
        set_bands(4.93e9, 60e6);
        start(WINDOW, WINDOW);
        run_until(CALIBRATE, 2000, reached);
        while (dut.sequencer.phase != PHASE_SETTLE) @(negedge clk);
        @(posedge clk);
        #(0.25e9 / reference_hz);
        moved = 1'b0;
        fork
            begin
                force dut.sequencer.phase = dut.sequencer.COUNT_CLEAR;
                #1;
                force dut.sequencer.phase = dut.sequencer.COUNT_SETTLE;
                release dut.sequencer.phase;
            end
            begin
                @(dut.count_clear) moved = 1'b1;
            end
        join_any
        disable fork;
        if (moved || dut.count_clear) miss("count_clear followed the phase between clk edges");
    endtask

    // a loss in the clk cycle of a clear must stay in STATUS; a clear on its own must clear
    task automatic lost_lock_clear_race();
        logic [7:0] status;
        rst_n = 1'b0;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        force dut.sequencer.loss_toggle = ~dut.sequencer.loss_toggle;
        repeat (2) @(negedge clk);
        read(ADDR_STATUS, status);
        if (!status[4]) miss("a loss left lost_lock clear");
        write(ADDR_STATUS, 8'h10);
        read(ADDR_STATUS, status);
        if (status[4]) miss("a clear on its own left lost_lock set");
        @(negedge clk);
        addr = ADDR_STATUS;
        wdata = 8'h10;
        we = 1'b1;
        force dut.sequencer.loss_toggle = ~dut.sequencer.loss_toggle;
        @(negedge clk);
        we = 1'b0;
        addr = 4'h0;
        read(ADDR_STATUS, status);
        if (!status[4]) miss("a clear in the cycle of a loss hid the loss");
        release dut.sequencer.loss_toggle;
    endtask

    initial begin
        if (!$value$plusargs("test=%s", test_name)) begin
            $display("miss none: no +test given");
            $finish;
        end
        // Icarus cannot take a case on a string
        if (test_name == "count_stopped_one") count_stopped_one();
        else if (test_name == "count_stopped_all") count_stopped_all();
        else if (test_name == "lock_at_timeout") lock_at_timeout();
        else if (test_name == "band_end_low") band_end_low();
        else if (test_name == "band_end_high") band_end_high();
        else if (test_name == "band_beyond") band_beyond();
        else if (test_name == "band_bracket") band_bracket();
        else if (test_name == "band_end_largest_step") band_end_largest_step();
        else if (test_name == "band_end_last_band") band_end_last_band();
        else if (test_name == "count_clear_span") count_clear_span();
        else if (test_name == "count_clear_glitch") count_clear_glitch();
        else if (test_name == "lost_lock_clear_race") lost_lock_clear_race();
        else miss("no such test");
        if (reason == "") $display("pass %s", test_name);
        else $display("miss %s: %s", test_name, reason);
        $display("cycles = %0d", cycles);
        $finish;
    end

endmodule
