`timescale 1ns / 1ps

module shelq_seq #(
    parameter int COUNT_WIDTH = 13,
    parameter int WINDOW_WIDTH = 12,
    parameter logic [31:0] PUMP_TABLE = 32'h5555_5555
) (
    input  logic                    clk,
    input  logic                    rst_n,

    input  logic                    enable,
    input  logic                    standby_request,
    input  logic                    band_override,
    input  logic                    ilfd_override,
    input  logic                    icp_override,
    input  logic [3:0]              band_written,
    input  logic [2:0]              ilfd_written,
    input  logic [1:0]              icp_written,
    input  logic [WINDOW_WIDTH-1:0] window,
    input  logic [COUNT_WIDTH-1:0]  ilfd_target,
    input  logic [COUNT_WIDTH-1:0]  ilfd_limit,
    input  logic [COUNT_WIDTH-1:0]  band_target,
    input  logic [7:0]              wake_cycles,
    input  logic                    phase_ok,

    output logic                    count_clear,
    output logic                    count_gate,
    input  logic [COUNT_WIDTH-1:0]  count,
    input  logic                    count_busy,

    output logic [3:0]              vco_band,
    output logic [2:0]              ilfd_code,
    output logic [1:0]              icp_code,
    output logic                    standby,
    output logic                    tg_en,
    output logic                    preset_en,
    output logic                    cp_en,
    output logic                    div_rst,
    output logic                    vco_en,
    output logic                    inj_bias_en,

    output logic                    locked,
    output logic                    cal_done,
    output logic                    cal_fail,
    output logic                    band_fail,
    output logic                    loss_toggle,
    output logic [3:0]              chosen_band,
    output logic [2:0]              chosen_ilfd,
    output logic [COUNT_WIDTH-1:0]  last_count,
    output logic                    last_valid,
    output logic [3:0]              state_code
);

    localparam int PRESET_CYCLES = 128;
    localparam int COUNT_MARGIN = 32;
    localparam int CLEAR_CYCLES = 4;
    localparam int SETTLE_CYCLES = 8;
    localparam int LOCK_SAMPLES = 64;
    localparam int LOCK_TIMEOUT = 1500;
    localparam int ENTRY_CYCLES = 20;
    localparam int LOSS_FAILS = 4;
    localparam int TIMER_WIDTH = 13;

    typedef enum logic [3:0] {
        IDLE       = 4'd0,
        PRESET     = 4'd1,
        CALIBRATE  = 4'd2,
        VCO_START  = 4'd3,
        BAND       = 4'd4,
        LOCK_ENTRY = 4'd5,
        LOCKING    = 4'd6,
        LOCKED     = 4'd7,
        SLEEP      = 4'd8,
        STANDBY    = 4'd9,
        WAKE       = 4'd10,
        WAKE_TG    = 4'd11,
        FAILED     = 4'd12
    } state_t;

    typedef enum logic [1:0] {
        COUNT_CLEAR,
        COUNT_SETTLE,
        COUNT_GATE,
        COUNT_WAIT
    } phase_t;

    state_t state;
    phase_t phase;
    logic [TIMER_WIDTH-1:0] timer;
    logic [3:0] item;
    logic seen_busy;
    logic count_done;
    logic count_valid;
    logic codes_valid;

    logic [1:0] phase_ok_sync;
    logic [6:0] ok_run;
    logic [15:0] history;
    logic [4:0] history_fails;

    logic [COUNT_WIDTH-1:0] best_error;
    logic [2:0] best_code;
    logic best_found;

    logic [COUNT_WIDTH-1:0] previous_count;
    logic previous_valid;
    logic [4:0] run_length;
    logic [COUNT_WIDTH-1:0] run_first;
    logic [3:0] run_band;
    logic [COUNT_WIDTH-1:0] run_step;
    logic [3:0] candidate_band;
    logic [COUNT_WIDTH-1:0] candidate_error;
    logic band_found;
    logic end_found;
    logic [3:0] end_band;
    logic [COUNT_WIDTH-1:0] end_error;

    logic [3:0] band_in_use;
    logic [2:0] ilfd_in_use;

    // count engine
    // count_clear is a flop set and cleared with every move into and out of the CLEAR phase of a
    // count, because it is the count domain's asynchronous reset and a decode of state and phase
    // can glitch when both phase bits flip.
    assign count_gate = (state == CALIBRATE || state == BAND) && phase == COUNT_GATE;
    assign count_done = phase == COUNT_WAIT && seen_busy && !count_busy;
    assign count_valid = count_done;

    function automatic logic [COUNT_WIDTH-1:0] distance(
        input logic [COUNT_WIDTH-1:0] a,
        input logic [COUNT_WIDTH-1:0] b
    );
        return (a > b) ? a - b : b - a;
    endfunction

    // ILFD acceptance, error * 1000 <= target * 12, against the limit that the register port
    // keeps with the target
    function automatic logic accepted(input logic [COUNT_WIDTH-1:0] error);
        return error <= ilfd_limit;
    endfunction

    function automatic logic [4:0] ones(input logic [15:0] bits);
        logic [4:0] total;
        total = '0;
        for (int i = 0; i < 16; i++) total = total + bits[i];
        return total;
    endfunction

    assign history_fails = ones(history);
    assign band_in_use = band_override ? band_written : chosen_band;
    assign ilfd_in_use = ilfd_override ? ilfd_written : chosen_ilfd;

    // a set bank bit adds capacitance, so a locked ILFD counts less on every higher band, by half
    // to twice the nominal 0.8 %; a pulled ILFD moves the other way or hardly at all
    logic [WINDOW_WIDTH-1:0] step_min;
    logic [WINDOW_WIDTH-1:0] step_max;
    assign step_min = window >> 8;
    assign step_max = window >> 6;

    logic [COUNT_WIDTH-1:0] step_size;
    logic step_in_run;
    logic [COUNT_WIDTH-1:0] count_error;
    logic [COUNT_WIDTH-1:0] run_low;
    logic [COUNT_WIDTH-1:0] run_high;
    logic run_brackets;

    assign step_size = previous_count - count;
    assign step_in_run = previous_valid && previous_count > count
        && step_size >= step_min && step_size <= step_max;
    assign count_error = distance(count, band_target);
    assign run_low = (run_first < count) ? run_first : count;
    assign run_high = (run_first < count) ? count : run_first;
    assign run_brackets = count_valid && step_in_run && run_low <= band_target && band_target <= run_high;

    // a run of two bands or more ends at a band that does not continue it, or with the sweep
    logic run_goes_on;
    logic run_ended;
    logic sweep_ends_run;
    logic [COUNT_WIDTH-1:0] end_step;
    logic [COUNT_WIDTH-1:0] end_last;
    logic [3:0] end_last_band;
    logic target_above;
    logic target_below;
    logic end_hit;
    logic end_better;
    logic [3:0] end_next_band;
    logic [COUNT_WIDTH-1:0] end_next_error;

    assign run_goes_on = count_valid && step_in_run;
    assign sweep_ends_run = run_goes_on && item == 4'd15;
    assign run_ended = sweep_ends_run || (!run_goes_on && run_length >= 5'd2);
    assign end_step = (sweep_ends_run && step_size > run_step) ? step_size : run_step;
    assign end_last = sweep_ends_run ? count : previous_count;
    assign end_last_band = sweep_ends_run ? item : item - 1'b1;
    assign target_above = band_target > run_first;
    assign target_below = band_target < end_last;
    assign end_next_band = target_above ? run_band : end_last_band;
    assign end_next_error = target_above ? band_target - run_first : end_last - band_target;
    assign end_hit = run_ended && (target_above || target_below) && end_next_error <= end_step;
    assign end_better = end_hit && (!end_found || end_next_error < end_error);

    logic go_standby;

    always_comb begin
        go_standby = standby_request && state != IDLE && state != SLEEP
            && state != STANDBY && state != FAILED;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            phase <= COUNT_CLEAR;
            timer <= '0;
            item <= '0;
            seen_busy <= 1'b0;
            codes_valid <= 1'b0;
            locked <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            band_fail <= 1'b0;
            loss_toggle <= 1'b0;
            chosen_band <= '0;
            chosen_ilfd <= '0;
            last_count <= '0;
            last_valid <= 1'b0;
            phase_ok_sync <= '0;
            ok_run <= '0;
            history <= '0;
            best_error <= '1;
            best_code <= '0;
            best_found <= 1'b0;
            previous_count <= '0;
            previous_valid <= 1'b0;
            run_length <= '0;
            run_first <= '0;
            run_band <= '0;
            run_step <= '0;
            candidate_band <= '0;
            candidate_error <= '1;
            band_found <= 1'b0;
            end_found <= 1'b0;
            end_band <= '0;
            end_error <= '1;
            count_clear <= 1'b0;
        end else begin
            phase_ok_sync <= {phase_ok_sync[0], phase_ok};
            timer <= timer + 1'b1;

            // count phases, shared by calibration and band search
            if (state == CALIBRATE || state == BAND) begin
                case (phase)
                    COUNT_CLEAR: if (timer == CLEAR_CYCLES - 1) begin
                        phase <= COUNT_SETTLE;
                        timer <= '0;
                        count_clear <= 1'b0;
                    end
                    COUNT_SETTLE: if (timer == SETTLE_CYCLES - 1) begin
                        phase <= COUNT_GATE;
                        timer <= '0;
                        seen_busy <= 1'b0;
                    end
                    COUNT_GATE: begin
                        if (count_busy) seen_busy <= 1'b1;
                        if (timer == window - 1) phase <= COUNT_WAIT;
                    end
                    COUNT_WAIT: begin
                        if (count_busy) seen_busy <= 1'b1;
                        if (count_done || timer == window + COUNT_MARGIN - 1) begin
                            phase <= COUNT_CLEAR;
                            timer <= '0;
                            count_clear <= 1'b1;
                            last_count <= count;
                            last_valid <= count_valid;
                        end
                    end
                endcase
            end

            if (!enable) begin
                state <= IDLE;
                locked <= 1'b0;
                count_clear <= 1'b0;
            end else if (go_standby) begin
                state <= SLEEP;
                locked <= 1'b0;
                timer <= '0;
                count_clear <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        state <= PRESET;
                        timer <= '0;
                        codes_valid <= 1'b0;
                        cal_done <= 1'b0;
                        cal_fail <= 1'b0;
                        band_fail <= 1'b0;
                    end

                    PRESET: if (timer == PRESET_CYCLES - 1) begin
                        timer <= '0;
                        phase <= COUNT_CLEAR;
                        item <= '0;
                        best_error <= '1;
                        best_found <= 1'b0;
                        if (ilfd_override) begin
                            state <= VCO_START;
                            cal_done <= 1'b1;
                        end else begin
                            state <= CALIBRATE;
                            count_clear <= 1'b1;
                        end
                    end

                    // ILFD calibration, the code nearest its target count within 1.2 %
                    CALIBRATE: if (phase == COUNT_WAIT
                                   && (count_done || timer == window + COUNT_MARGIN - 1)) begin
                        if (count_valid && distance(count, ilfd_target) < best_error) begin
                            best_error <= distance(count, ilfd_target);
                            best_code <= item[2:0];
                            best_found <= 1'b1;
                        end
                        if (item == 4'd7) begin
                            item <= '0;
                            count_clear <= 1'b0;
                            if (count_valid && distance(count, ilfd_target) < best_error) begin
                                if (accepted(distance(count, ilfd_target))) begin
                                    chosen_ilfd <= item[2:0];
                                    cal_done <= 1'b1;
                                    state <= VCO_START;
                                end else begin
                                    cal_fail <= 1'b1;
                                    state <= FAILED;
                                end
                            end else if (best_found && accepted(best_error)) begin
                                chosen_ilfd <= best_code;
                                cal_done <= 1'b1;
                                state <= VCO_START;
                            end else begin
                                cal_fail <= 1'b1;
                                state <= FAILED;
                            end
                        end else begin
                            item <= item + 1'b1;
                        end
                    end

                    // the preset holds vctrl while the VCO and the ILFD start
                    VCO_START: if (timer >= {5'd0, wake_cycles}) begin
                        timer <= '0;
                        phase <= COUNT_CLEAR;
                        item <= '0;
                        previous_valid <= 1'b0;
                        run_length <= '0;
                        band_found <= 1'b0;
                        end_found <= 1'b0;
                        if (band_override) begin
                            state <= LOCK_ENTRY;
                        end else begin
                            state <= BAND;
                            count_clear <= 1'b1;
                        end
                    end

                    // band search over every band: the first locked run that brackets the target gives
                    // its band nearest the target. Without a bracket, the end band of a run wins when the
                    // target lies beyond it by at most the largest step within that run, nearest first.
                    BAND: if (phase == COUNT_WAIT
                              && (count_done || timer == window + COUNT_MARGIN - 1)) begin
                        if (!count_valid) begin
                            previous_valid <= 1'b0;
                            run_length <= '0;
                        end else begin
                            previous_count <= count;
                            previous_valid <= 1'b1;
                            if (step_in_run) begin
                                run_length <= run_length + 1'b1;
                                if (step_size > run_step) run_step <= step_size;
                                if (!band_found && count_error < candidate_error) begin
                                    candidate_band <= item;
                                    candidate_error <= count_error;
                                end
                                if (!band_found && run_brackets) begin
                                    band_found <= 1'b1;
                                    chosen_band <= (count_error < candidate_error) ? item : candidate_band;
                                end
                            end else begin
                                run_length <= 5'd1;
                                run_first <= count;
                                run_band <= item;
                                run_step <= '0;
                                if (!band_found) begin
                                    candidate_band <= item;
                                    candidate_error <= count_error;
                                end
                            end
                        end
                        if (end_better) begin
                            end_found <= 1'b1;
                            end_band <= end_next_band;
                            end_error <= end_next_error;
                        end
                        if (item == 4'd15) begin
                            timer <= '0;
                            count_clear <= 1'b0;
                            if (band_found || run_brackets) begin
                                state <= LOCK_ENTRY;
                            end else if (end_found || end_hit) begin
                                chosen_band <= end_better ? end_next_band : end_band;
                                state <= LOCK_ENTRY;
                            end else begin
                                band_fail <= 1'b1;
                                state <= FAILED;
                            end
                        end else begin
                            item <= item + 1'b1;
                        end
                    end

                    // The pump's bias wakes with cp_en while the dividers are held. Its currents
                    // stay off for about 300 ns, so the dividers are released before they start and
                    // the detector's first pulse sees little drift of the phase.
                    LOCK_ENTRY: if (timer == ENTRY_CYCLES - 1) begin
                        codes_valid <= 1'b1;
                        state <= LOCKING;
                        timer <= '0;
                        ok_run <= '0;
                        history <= '0;
                    end

                    // lock is 64 clean samples in a row, within the timeout
                    LOCKING: begin
                        if (phase_ok_sync[1]) begin
                            if (ok_run == LOCK_SAMPLES - 1) begin
                                locked <= 1'b1;
                                state <= LOCKED;
                                history <= '0;
                            end
                            ok_run <= ok_run + 1'b1;
                        end else begin
                            ok_run <= '0;
                        end
                        // a 64th clean sample on the timeout cycle must not leave locked set
                        if (timer == LOCK_TIMEOUT - 1) begin
                            locked <= 1'b0;
                            loss_toggle <= ~loss_toggle;
                            state <= PRESET;
                            timer <= '0;
                            codes_valid <= 1'b0;
                            cal_done <= 1'b0;
                        end
                    end

                    // loss is 4 failed samples in the last 16
                    LOCKED: begin
                        history <= {history[14:0], ~phase_ok_sync[1]};
                        if (history_fails >= LOSS_FAILS) begin
                            locked <= 1'b0;
                            loss_toggle <= ~loss_toggle;
                            state <= PRESET;
                            timer <= '0;
                            codes_valid <= 1'b0;
                            cal_done <= 1'b0;
                        end
                    end

                    SLEEP: state <= STANDBY;

                    STANDBY: if (!standby_request) begin
                        timer <= '0;
                        if (codes_valid) begin
                            state <= WAKE;
                        end else begin
                            state <= PRESET;
                            cal_done <= 1'b0;
                        end
                    end

                    WAKE: if (timer >= {5'd0, wake_cycles}) state <= WAKE_TG;

                    WAKE_TG: begin
                        state <= LOCKING;
                        timer <= '0;
                        ok_run <= '0;
                        history <= '0;
                    end

                    FAILED: ;

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // control words
    typedef struct packed {
        logic standby;
        logic tg_en;
        logic preset_en;
        logic cp_en;
        logic div_rst;
        logic vco_en;
        logic inj_bias_en;
    } controls_t;

    localparam controls_t CONTROLS_OFF       = 7'b1_0_0_0_1_0_0;
    localparam controls_t CONTROLS_PRESET    = 7'b0_1_1_0_1_0_1;
    localparam controls_t CONTROLS_CALIBRATE = 7'b0_1_1_0_0_0_1;
    localparam controls_t CONTROLS_SEARCH    = 7'b0_1_1_0_0_1_1;
    localparam controls_t CONTROLS_HOLD      = 7'b0_1_0_0_1_1_1;
    localparam controls_t CONTROLS_ENTRY     = 7'b0_1_0_1_1_1_1;
    localparam controls_t CONTROLS_WAKE      = 7'b0_0_0_0_1_1_1;
    localparam controls_t CONTROLS_LOOP      = 7'b0_1_0_1_0_1_1;

    controls_t controls_next;

    // the dividers are held with the pump enabled and released on a clk edge
    always_comb begin
        case (state)
            PRESET:                     controls_next = CONTROLS_PRESET;
            CALIBRATE:                  controls_next = CONTROLS_CALIBRATE;
            VCO_START, BAND:            controls_next = CONTROLS_SEARCH;
            LOCK_ENTRY:                 controls_next = CONTROLS_ENTRY;
            SLEEP, WAKE_TG:             controls_next = CONTROLS_HOLD;
            WAKE:                       controls_next = CONTROLS_WAKE;
            LOCKING, LOCKED:            controls_next = CONTROLS_LOOP;
            default:                    controls_next = CONTROLS_OFF;
        endcase
    end

    // registered controls
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            vco_band <= '0;
            ilfd_code <= '0;
            icp_code <= '0;
            {standby, tg_en, preset_en, cp_en, div_rst, vco_en, inj_bias_en} <= CONTROLS_OFF;
        end else begin
            vco_band <= (state == BAND) ? item : band_in_use;
            ilfd_code <= (state == CALIBRATE) ? item[2:0] : ilfd_in_use;
            icp_code <= icp_override ? icp_written : PUMP_TABLE[2 * band_in_use +: 2];
            {standby, tg_en, preset_en, cp_en, div_rst, vco_en, inj_bias_en} <= controls_next;
        end
    end

    assign state_code = 4'(state);

endmodule
