// Calibration sequencer

`timescale 1ns/1ps

module kuscal_sequencer (
    input  logic       clk,
    input  logic       rst_n,

    input  logic [1:0] cmd,
    input  logic [3:0] cmd_code,
    input  logic       cmd_start,
    input  logic       cmp,

    output logic       busy,
    output logic       cal_clip,

    output logic       busy_next,
    output logic       trim_search_next,
    output logic       settle_next,
    output logic [5:0] phase_next,
    output logic       swapped_next,
    output logic [5:0] trial_next,
    output logic [3:0] word_index_next,

    output logic       write_enable,
    output logic [4:0] write_address,
    output logic [5:0] write_data
);

    localparam logic [1:0] CMD_TRIM = 2'd1;
    localparam logic [1:0] CMD_WORD = 2'd2;
    localparam logic [1:0] CMD_ALL  = 2'd3;

    localparam logic [5:0] TRIM_FIRST = 6'b010000;
    localparam logic [5:0] WORD_FIRST = 6'b100000;
    localparam logic [5:0] TRIM_FULL  = 6'd31;
    localparam logic [5:0] WORD_FULL  = 6'd63;

    localparam logic [5:0] LAST_SETTLE = 6'd15;
    localparam logic [5:0] LAST_PHASE  = 6'd36;

    logic       run_all, run_all_next;
    logic       trim_search, settle, swapped;
    logic [5:0] phase, trial, mask, mask_next;
    logic [5:0] first_result, first_result_next;
    logic [3:0] word_index;
    logic       clip_next;
    logic       cmp_q;

    logic       accept, decide, keep, at_rail;
    logic [5:0] decided, first_trial;
    logic [6:0] pair_sum;

    // Decision at the end of a comparison
    // CMP is registered at the end of the strobe cycle and decided in one
    // more idle cycle, because the strobe reaches the comparator only at the
    // falling edge and the decision logic needs a whole period.
    assign accept  = cmd_start && !busy;
    assign decide  = busy && !settle && phase == LAST_PHASE;
    assign keep    = cmp_q ^ swapped ^ !trim_search;
    assign decided = keep ? trial : trial & ~mask;
    assign at_rail = decided == '0 || decided == (trim_search ? TRIM_FULL : WORD_FULL);

    assign first_trial = trim_search ? TRIM_FIRST : WORD_FIRST;

    // Round the mean of the two orientations half up
    assign pair_sum      = 7'(first_result) + 7'(decided) + 7'd1;
    assign write_data    = 6'(pair_sum >> 1);
    assign write_address = trim_search ? 5'd16 : {1'b0, word_index};

    always @* begin
        busy_next         = busy;
        run_all_next      = run_all;
        trim_search_next  = trim_search;
        settle_next       = settle;
        phase_next        = phase;
        swapped_next      = swapped;
        trial_next        = trial;
        mask_next         = mask;
        first_result_next = first_result;
        word_index_next   = word_index;
        clip_next         = cal_clip;
        write_enable      = 1'b0;

        if (accept) begin
            clip_next    = 1'b0;
            phase_next   = '0;
            swapped_next = 1'b0;

            // Start trim search
            if (cmd == CMD_TRIM || cmd == CMD_ALL) begin
                busy_next        = 1'b1;
                run_all_next     = cmd == CMD_ALL;
                trim_search_next = 1'b1;
                settle_next      = 1'b1;
                trial_next       = TRIM_FIRST;
                mask_next        = TRIM_FIRST;
                word_index_next  = 4'd1;
            end

            // Start single word search
            if (cmd == CMD_WORD && cmd_code != '0) begin
                busy_next        = 1'b1;
                run_all_next     = 1'b0;
                trim_search_next = 1'b0;
                settle_next      = 1'b0;
                trial_next       = WORD_FIRST;
                mask_next        = WORD_FIRST;
                word_index_next  = cmd_code;
            end
        end else if (busy && settle) begin
            // Hold the trim for VBL
            if (phase == LAST_SETTLE) begin
                settle_next = 1'b0;
                phase_next  = '0;
            end else begin
                phase_next = phase + 6'd1;
            end
        end else if (busy && !decide) begin
            phase_next = phase + 6'd1;
        end else if (decide) begin
            phase_next = '0;

            if (!mask[0]) begin
                // Next bit
                trial_next  = decided | (mask >> 1);
                mask_next   = mask >> 1;
                settle_next = trim_search;
            end else begin
                if (at_rail)
                    clip_next = 1'b1;

                if (!swapped) begin
                    // Repeat with windows swapped
                    first_result_next = decided;
                    swapped_next      = 1'b1;
                    trial_next        = first_trial;
                    mask_next         = first_trial;
                    settle_next       = trim_search;
                end else begin
                    // Store the result and move on
                    write_enable = 1'b1;
                    swapped_next = 1'b0;
                    if (run_all && (trim_search || word_index != 4'd15)) begin
                        // Hold the stored trim before word 1 as after a
                        // trial, because TRIM moves from the last trial here
                        trim_search_next = 1'b0;
                        settle_next      = trim_search;
                        trial_next       = WORD_FIRST;
                        mask_next        = WORD_FIRST;
                        word_index_next  = trim_search ? 4'd1 : word_index + 4'd1;
                    end else begin
                        busy_next    = 1'b0;
                        run_all_next = 1'b0;
                    end
                end
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cmp_q <= 1'b0;
        else
            cmp_q <= cmp;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy         <= 1'b0;
            cal_clip     <= 1'b0;
            run_all      <= 1'b0;
            trim_search  <= 1'b0;
            settle       <= 1'b0;
            phase        <= '0;
            swapped      <= 1'b0;
            trial        <= '0;
            mask         <= '0;
            first_result <= '0;
            word_index   <= '0;
        end else begin
            busy         <= busy_next;
            cal_clip     <= clip_next;
            run_all      <= run_all_next;
            trim_search  <= trim_search_next;
            settle       <= settle_next;
            phase        <= phase_next;
            swapped      <= swapped_next;
            trial        <= trial_next;
            mask         <= mask_next;
            first_result <= first_result_next;
            word_index   <= word_index_next;
        end
    end

endmodule
