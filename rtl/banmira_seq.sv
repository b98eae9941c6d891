`timescale 1ns/1ps

// This is the production self-test sequencer of the Banmira filter. A rising
// start steps the test current and judges the window comparator on the baseline,
// the settled step, a second step on top for the high comparator and shortly
// after a later step. A rising search or check first measures the baseline and
// the settled step through the freeze, derives the search and limit levels from
// them, sets the trim by three trials on held levels (search only) and checks the
// code against both limits, then runs the test at that code or fails at once.
module banmira_seq #(
    parameter int EARLY_CHECK_CYCLES = 3,
    parameter bit EARLY_READS_HIGH = 1'b1,
    parameter int HIGH_CHECK_CYCLES = 4,
    parameter int ENTRY_CYCLES = 12,
    parameter int STEP_SETTLE_CYCLES = 8,
    parameter int TRIAL_SETTLE_CYCLES = 8,
    parameter int SAMPLE_CYCLES = 2,
    parameter int COMPARE_CYCLES = 4,
    // Fractions of the step, in 1/256
    parameter int R_SEARCH = 233,
    parameter int R_FAST = 241,
    parameter int R_SLOW = 213
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       search,
    input  logic       check,
    input  logic [2:0] trim_pins,
    input  logic       above_lo,
    input  logic       above_hi,
    input  logic       above_level,
    output logic       inject,
    output logic       inject2,
    output logic       test_en,
    output logic       freeze_en,
    output logic       hold,
    output logic       test_pass,
    output logic       test_fail,
    output logic [2:0] trim,
    output logic [7:0] level,
    output logic       search_done,
    output logic       in_range
);

    // Test edges, counted from the one that raises test_en
    localparam int BASELINE_CYCLES = 8;
    localparam int STEP_CYCLES = 8;
    localparam int GAP_CYCLES = 8;

    localparam int FIRST_STEP_EDGE = BASELINE_CYCLES;
    localparam int SETTLED_EDGE = FIRST_STEP_EDGE + STEP_CYCLES;
    localparam int HIGH_EDGE = SETTLED_EDGE + HIGH_CHECK_CYCLES;
    localparam int SECOND_STEP_EDGE = HIGH_EDGE + GAP_CYCLES;
    localparam int EARLY_CHECK_EDGE = SECOND_STEP_EDGE + EARLY_CHECK_CYCLES;

    // A comparator reading acts two edges after the synchroniser's first flop takes it.
    localparam int DECIDE_CYCLES = COMPARE_CYCLES + 2;
    localparam int STEP_EDGE = TRIAL_SETTLE_CYCLES;
    localparam int SAMPLE_EDGE = STEP_EDGE + SAMPLE_CYCLES;
    localparam int TRIAL_CYCLES = SAMPLE_EDGE + DECIDE_CYCLES;

    // Level arithmetic: a range check, eight multiply steps and the rounding
    localparam int RANGE_EDGE = 1;
    localparam int ROUND_EDGE = RANGE_EDGE + 9;
    localparam int LEVELS_CYCLES = ROUND_EDGE + 1;

    localparam int LONGEST_A = ENTRY_CYCLES > STEP_SETTLE_CYCLES ? ENTRY_CYCLES : STEP_SETTLE_CYCLES;
    localparam int LONGEST_B = TRIAL_CYCLES > LEVELS_CYCLES ? TRIAL_CYCLES : LEVELS_CYCLES;
    localparam int LONGEST_C = EARLY_CHECK_EDGE + 3 > DECIDE_CYCLES ? EARLY_CHECK_EDGE + 3 : DECIDE_CYCLES;
    localparam int LONGEST_AB = LONGEST_A > LONGEST_B ? LONGEST_A : LONGEST_B;
    localparam int LAST_EDGE = LONGEST_AB > LONGEST_C ? LONGEST_AB : LONGEST_C;
    localparam int COUNT_BITS = $clog2(LAST_EDGE + 1);

    // Trials: three search bits, then the fast and the slow limit
    localparam logic [2:0] TRIAL_FAST = 3'd3;
    localparam logic [2:0] TRIAL_SLOW = 3'd4;

    localparam logic [6:0] FIRST_PROBE = 7'b1000000;

    typedef enum logic [2:0] {
        IDLE,
        ENTRY,
        MEASURE,
        STEP_SETTLE,
        LEVELS,
        TRIAL,
        TEST
    } phase_t;

    typedef enum logic [2:0] {
        CHECK_NONE,
        CHECK_BASELINE,
        CHECK_SETTLED,
        CHECK_HIGH,
        CHECK_EARLY
    } check_t;

    logic [1:0] start_sync;
    logic       start_last;
    logic [1:0] search_sync;
    logic       search_last;
    logic [1:0] check_sync;
    logic       check_last;
    logic [1:0] above_lo_sync;
    logic [1:0] above_hi_sync;
    logic [1:0] above_level_sync;

    logic start_rise;
    logic search_rise;
    logic check_rise;
    logic idle;
    logic window_low;
    logic window_inside;
    logic window_high;
    logic early_ok;
    logic reads_above;

    phase_t                phase;
    logic [COUNT_BITS-1:0] cycle;
    check_t                check_sampled;
    check_t                check_ready;
    logic                  baseline_ok;
    logic                  settled_ok;
    logic                  high_ok;

    logic       searched;
    logic       measuring_step;
    logic [6:0] reading;
    logic [6:0] probe;
    logic [6:0] baseline_code;
    logic [6:0] step_code;
    logic [6:0] kept;
    logic [6:0] difference;
    logic       out_of_range;

    logic [7:0] level_search;
    logic [7:0] level_fast;
    logic [7:0] level_slow;
    logic [2:0] multiply_bit;

    logic       last_bit;
    logic       inject_next;
    logic       inject2_next;
    logic       hold_next;

    logic [2:0] trial;
    logic [2:0] trim_code;
    logic [2:0] decided_code;
    logic [1:0] trial_bit;
    logic       trial_fast;
    logic       too_fast;
    logic [2:0] next_trial;

    // Synchronisers
    // start, search and check reset high, so a pin held high through reset does
    // not read as a rise when reset ends.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= '1;
            start_last <= 1'b1;
            search_sync <= '1;
            search_last <= 1'b1;
            check_sync <= '1;
            check_last <= 1'b1;
            above_lo_sync <= '0;
            above_hi_sync <= '0;
            above_level_sync <= '0;
        end else begin
            start_sync <= {start_sync[0], start};
            start_last <= start_sync[1];
            search_sync <= {search_sync[0], search};
            search_last <= search_sync[1];
            check_sync <= {check_sync[0], check};
            check_last <= check_sync[1];
            above_lo_sync <= {above_lo_sync[0], above_lo};
            above_hi_sync <= {above_hi_sync[0], above_hi};
            above_level_sync <= {above_level_sync[0], above_level};
        end
    end

    assign start_rise = start_sync[1] && !start_last;
    assign search_rise = search_sync[1] && !search_last;
    assign check_rise = check_sync[1] && !check_last;
    assign idle = phase == IDLE && !test_pass && !test_fail;

    assign window_low = !above_lo_sync[1];
    assign window_inside = above_lo_sync[1] && !above_hi_sync[1];
    assign window_high = above_lo_sync[1] && above_hi_sync[1];
    assign early_ok = EARLY_READS_HIGH ? window_inside : !window_low;
    assign reads_above = above_level_sync[1];

    assign trim = searched ? trim_code : trim_pins;

    // Successive approximation
    // A bit stays where the held current reads above the code.
    assign kept = reads_above ? reading : reading & ~probe;
    assign last_bit = cycle == COUNT_BITS'(DECIDE_CYCLES) && probe[0];

    assign difference = step_code - baseline_code;
    assign out_of_range = baseline_code == 7'd0 || baseline_code == 7'd127
        || step_code == 7'd0 || step_code == 7'd127 || step_code <= baseline_code;

    // Levels
    // Each level L = i0 + (r x (i1 - i0) + 128) / 256 is built LSB first, one bit
    // of r a cycle. The register starts at 128, which rounds the product, and
    // halves after each add, so it never needs more than eight bits.
    function automatic logic [7:0] multiply_step(input logic [7:0] partial, input int fraction,
                                                 input logic [2:0] index, input logic [6:0] value);
        logic [7:0] bits;
        logic [8:0] sum;
        bits = 8'(fraction);
        sum = {1'b0, partial} + (bits[index] ? {2'b00, value} : 9'd0);
        return sum[8:1];
    endfunction

    // Trials
    // A fast trial reads above its level and clears its bit, because a higher
    // code is a faster filter.
    assign trial_fast = reads_above;
    assign trial_bit = 2'(2 - int'(trial));

    always_comb begin
        decided_code = trim_code;
        if (trial_fast) decided_code[trial_bit] = 1'b0;
        if (trial_bit != 2'd0) decided_code[trial_bit - 2'd1] = 1'b1;
    end

    assign next_trial = trial + 3'd1;

    // A level below i1 fits seven bits, and the trial adds the half code.
    function automatic logic [7:0] trial_level(input logic [2:0] index, input logic [7:0] search_value,
                                               input logic [7:0] fast_value, input logic [7:0] slow_value);
        if (index == TRIAL_FAST) return {fast_value[6:0], 1'b1};
        if (index == TRIAL_SLOW) return {slow_value[6:0], 1'b1};
        return {search_value[6:0], 1'b1};
    endfunction

    // Step and freeze outputs
    // inject, inject2 and hold follow from the phase and the count alone, so each
    // flop drives its pin and nothing else. The freeze instant is the difference of
    // the inject and hold launches, which must stay alike.
    always_comb begin
        inject_next = 1'b0;
        inject2_next = 1'b0;
        hold_next = 1'b0;
        case (phase)
            ENTRY: hold_next = cycle == COUNT_BITS'(ENTRY_CYCLES);
            STEP_SETTLE: begin
                inject_next = 1'b1;
                hold_next = cycle == COUNT_BITS'(STEP_SETTLE_CYCLES);
            end
            MEASURE: begin
                inject_next = measuring_step ^ last_bit;
                hold_next = !last_bit;
            end
            TRIAL: begin
                inject_next = cycle >= COUNT_BITS'(STEP_EDGE) && cycle < COUNT_BITS'(TRIAL_CYCLES);
                hold_next = cycle >= COUNT_BITS'(SAMPLE_EDGE) && cycle < COUNT_BITS'(TRIAL_CYCLES);
            end
            TEST: begin
                inject_next = (cycle >= COUNT_BITS'(FIRST_STEP_EDGE) && cycle < COUNT_BITS'(HIGH_EDGE))
                    || (cycle >= COUNT_BITS'(SECOND_STEP_EDGE) && check_ready != CHECK_EARLY);
                inject2_next = cycle >= COUNT_BITS'(SETTLED_EDGE) && cycle < COUNT_BITS'(HIGH_EDGE);
            end
            default: ;
        endcase
    end

    // Sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            cycle <= '0;
            inject <= 1'b0;
            inject2 <= 1'b0;
            test_en <= 1'b0;
            freeze_en <= 1'b0;
            hold <= 1'b0;
            level <= '0;
            check_sampled <= CHECK_NONE;
            check_ready <= CHECK_NONE;
            baseline_ok <= 1'b0;
            settled_ok <= 1'b0;
            high_ok <= 1'b0;
            test_pass <= 1'b0;
            test_fail <= 1'b0;
            searched <= 1'b0;
            measuring_step <= 1'b0;
            reading <= '0;
            probe <= '0;
            baseline_code <= '0;
            step_code <= '0;
            level_search <= '0;
            level_fast <= '0;
            level_slow <= '0;
            multiply_bit <= '0;
            trial <= '0;
            trim_code <= '0;
            too_fast <= 1'b0;
            search_done <= 1'b0;
            in_range <= 1'b0;
        end else begin
            inject <= inject_next;
            inject2 <= inject2_next;
            hold <= hold_next;
            check_sampled <= CHECK_NONE;
            check_ready <= check_sampled;

            // We load 1 here, so at every later edge the count equals that
            // edge's number counted from the one that began the phase.
            cycle <= cycle + COUNT_BITS'(1);

            case (phase)
                IDLE: begin
                    if (idle && !searched && search_rise) begin
                        searched <= 1'b1;
                        trim_code <= 3'b100;
                        trial <= '0;
                        freeze_en <= 1'b1;
                        measuring_step <= 1'b0;
                        phase <= ENTRY;
                        cycle <= COUNT_BITS'(1);
                    end else if (idle && check_rise) begin
                        trial <= TRIAL_FAST;
                        freeze_en <= 1'b1;
                        measuring_step <= 1'b0;
                        phase <= ENTRY;
                        cycle <= COUNT_BITS'(1);
                    end else if (idle && start_rise) begin
                        test_en <= 1'b1;
                        phase <= TEST;
                        cycle <= COUNT_BITS'(1);
                    end
                end

                ENTRY, STEP_SETTLE: begin
                    if (cycle == COUNT_BITS'(phase == ENTRY ? ENTRY_CYCLES : STEP_SETTLE_CYCLES)) begin
                        reading <= FIRST_PROBE;
                        probe <= FIRST_PROBE;
                        level <= {FIRST_PROBE, 1'b0};
                        phase <= MEASURE;
                        cycle <= COUNT_BITS'(1);
                    end
                end

                MEASURE: begin
                    if (cycle == COUNT_BITS'(DECIDE_CYCLES)) begin
                        cycle <= COUNT_BITS'(1);
                        if (probe[0]) begin
                            level <= '0;
                            if (measuring_step) begin
                                step_code <= kept;
                                phase <= LEVELS;
                            end else begin
                                baseline_code <= kept;
                                measuring_step <= 1'b1;
                                phase <= STEP_SETTLE;
                            end
                        end else begin
                            reading <= kept | (probe >> 1);
                            probe <= probe >> 1;
                            level <= {kept | (probe >> 1), 1'b0};
                        end
                    end
                end

                LEVELS: begin
                    if (cycle == COUNT_BITS'(RANGE_EDGE)) begin
                        if (out_of_range) begin
                            phase <= IDLE;
                            freeze_en <= 1'b0;
                            search_done <= 1'b1;
                            test_fail <= 1'b1;
                        end
                        level_search <= 8'd128;
                        level_fast <= 8'd128;
                        level_slow <= 8'd128;
                        multiply_bit <= 3'd0;
                    end else if (cycle < COUNT_BITS'(ROUND_EDGE)) begin
                        level_search <= multiply_step(level_search, R_SEARCH, multiply_bit, difference);
                        level_fast <= multiply_step(level_fast, R_FAST, multiply_bit, difference);
                        level_slow <= multiply_step(level_slow, R_SLOW, multiply_bit, difference);
                        multiply_bit <= multiply_bit + 3'd1;
                    end else if (cycle == COUNT_BITS'(ROUND_EDGE)) begin
                        level_search <= level_search + {1'b0, baseline_code};
                        level_fast <= level_fast + {1'b0, baseline_code};
                        level_slow <= level_slow + {1'b0, baseline_code};
                    end else begin
                        level <= trial_level(trial, level_search, level_fast, level_slow);
                        phase <= TRIAL;
                        cycle <= COUNT_BITS'(1);
                    end
                end

                TRIAL: begin
                    if (cycle == COUNT_BITS'(TRIAL_CYCLES)) begin
                        cycle <= COUNT_BITS'(1);
                        trial <= next_trial;
                        level <= trial_level(next_trial, level_search, level_fast, level_slow);

                        if (trial < TRIAL_FAST)
                            trim_code <= decided_code;
                        if (trial == TRIAL_FAST)
                            too_fast <= trial_fast;

                        // Too slow when the slow limit's trial reads slow
                        if (trial == TRIAL_SLOW) begin
                            level <= '0;
                            freeze_en <= 1'b0;
                            search_done <= 1'b1;
                            if (too_fast || !trial_fast) begin
                                phase <= IDLE;
                                test_fail <= 1'b1;
                            end else begin
                                in_range <= 1'b1;
                                test_en <= 1'b1;
                                phase <= TEST;
                            end
                        end
                    end
                end

                TEST: begin
                    case (cycle)
                        COUNT_BITS'(FIRST_STEP_EDGE): check_sampled <= CHECK_BASELINE;
                        COUNT_BITS'(SETTLED_EDGE): check_sampled <= CHECK_SETTLED;
                        COUNT_BITS'(HIGH_EDGE): check_sampled <= CHECK_HIGH;
                        COUNT_BITS'(EARLY_CHECK_EDGE): check_sampled <= CHECK_EARLY;
                        default: ;
                    endcase
                end

                default: phase <= IDLE;
            endcase

            case (check_ready)
                CHECK_BASELINE: baseline_ok <= window_low;
                CHECK_SETTLED: settled_ok <= window_inside;
                CHECK_HIGH: high_ok <= window_high;
                CHECK_EARLY: begin
                    phase <= IDLE;
                    test_en <= 1'b0;
                    test_pass <= baseline_ok && settled_ok && high_ok && early_ok;
                    test_fail <= !(baseline_ok && settled_ok && high_ok && early_ok);
                end
                default: ;
            endcase
        end
    end

endmodule
