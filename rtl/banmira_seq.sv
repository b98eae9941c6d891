`timescale 1ns/1ps

// This is the production self-test sequencer of the Banmira filter. A rising
// start applies the 16 uA test step on inject twice and judges the window
// comparator at the end of the baseline, once the first step has settled and
// shortly after the second. A rising search first sets the trim by successive
// approximation on a rising and a falling step, checks the code found against
// the window's limits, and then runs the test at that code or fails at once.
// Each verdict holds until reset, trim follows the pins until a search runs, and
// ref_code sets the low comparator's reference DAC to 10 uA outside the trials.
module banmira_seq #(
    parameter int EARLY_CHECK_CYCLES = 3,
    parameter bit EARLY_READS_HIGH = 1'b1,
    parameter int SETTLE_CYCLES = 8,
    parameter int REF_SETTLE_CYCLES = 40,
    parameter int SEARCH_SAMPLE_HALF = 3,
    // Low comparator reference codes, 0.25 uA a step
    parameter int REF_TEST_CODE = 40,
    parameter int REF_SEARCH_CODE = 39,
    parameter int REF_FAST_CODE = 44,
    parameter int REF_SLOW_CODE = 28,
    parameter int REF_STEP_CODE = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       search,
    input  logic [2:0] trim_pins,
    input  logic       above_lo,
    input  logic       above_hi,
    output logic       inject,
    output logic       test_en,
    output logic       test_pass,
    output logic       test_fail,
    output logic [2:0] trim,
    output logic [2:0] ref_sel,
    output logic       search_done,
    output logic       in_range,
    output logic [5:0] ref_code
);

    // Test edges, counted from the one that raises test_en
    localparam int BASELINE_CYCLES = 8;
    localparam int STEP_CYCLES = 8;
    localparam int GAP_CYCLES = 8;

    localparam int FIRST_STEP_EDGE = BASELINE_CYCLES;
    localparam int GAP_EDGE = FIRST_STEP_EDGE + STEP_CYCLES;
    localparam int SECOND_STEP_EDGE = GAP_EDGE + GAP_CYCLES;
    localparam int EARLY_CHECK_EDGE = SECOND_STEP_EDGE + EARLY_CHECK_CYCLES;

    // Trial edges, counted from the one that sets the trial up
    // An odd sample count lands on a falling edge, whose capture flop adds
    // half a cycle ahead of the two-flop synchroniser.
    localparam bit SAMPLE_ON_FALL = SEARCH_SAMPLE_HALF % 2 == 1;
    localparam int SAMPLE_READY_CYCLES = SEARCH_SAMPLE_HALF / 2 + 2 + int'(SAMPLE_ON_FALL);
    localparam int LONGEST_SETTLE = REF_SETTLE_CYCLES > SETTLE_CYCLES ? REF_SETTLE_CYCLES : SETTLE_CYCLES;
    localparam int LONGEST_DECISION = LONGEST_SETTLE + SAMPLE_READY_CYCLES;

    localparam int LAST_EDGE = LONGEST_DECISION > EARLY_CHECK_EDGE + 3 ? LONGEST_DECISION : EARLY_CHECK_EDGE + 3;
    localparam int COUNT_BITS = $clog2(LAST_EDGE + 1);

    // Trials in order: rising search, falling search, then the window check
    // against the fast limit and the slow limit, each rising then falling
    localparam int TRIAL_FALL_SEARCH = 3;
    localparam int TRIAL_FAST_RISE = 6;
    localparam int TRIAL_FAST_FALL = 7;
    localparam int TRIAL_SLOW_RISE = 8;
    localparam int TRIAL_SLOW_FALL = 9;

    // Low comparator references, ref_sel[1:0]
    localparam logic [1:0] REFERENCE_TEST = 2'd0;
    localparam logic [1:0] REFERENCE_SEARCH = 2'd1;
    localparam logic [1:0] REFERENCE_FAST = 2'd2;
    localparam logic [1:0] REFERENCE_SLOW = 2'd3;

    typedef enum logic [1:0] {
        CHECK_NONE,
        CHECK_BASELINE,
        CHECK_SETTLED,
        CHECK_EARLY
    } check_t;

    logic [1:0] start_sync;
    logic       start_last;
    logic [1:0] search_sync;
    logic       search_last;
    logic [1:0] above_lo_sync;
    logic [1:0] above_hi_sync;
    logic       above_lo_fall;
    logic [1:0] above_lo_fall_sync;

    logic       start_rise;
    logic       search_rise;
    logic       window_low;
    logic       window_inside;
    logic       early_ok;
    logic       search_reading;

    logic                  running;
    logic [COUNT_BITS-1:0] cycle;
    logic [COUNT_BITS-1:0] step_edge;
    logic [COUNT_BITS-1:0] decision_edge;
    check_t                check_sampled;
    check_t                check_ready;
    logic                  baseline_ok;
    logic                  settled_ok;

    logic       searched;
    logic       searching;
    logic [3:0] trial;
    logic [2:0] trim_code;
    logic [2:0] rise_code;
    logic       first_reading;
    logic       too_fast;

    logic       trial_falling;
    logic       trial_fast;
    logic [1:0] trial_bit;
    logic [2:0] decided_code;
    logic [3:0] code_sum;
    logic [3:0] next_trial;
    logic       next_falling;
    logic [1:0] next_reference;
    logic [5:0] next_ref_code;

    // Synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        // The start and search synchronisers reset high, so a pin held high
        // through reset does not read as a rise when reset ends.
        if (!rst_n) begin
            start_sync <= '1;
            start_last <= 1'b1;
            search_sync <= '1;
            search_last <= 1'b1;
            above_lo_sync <= '0;
            above_hi_sync <= '0;
            above_lo_fall_sync <= '0;
        end else begin
            start_sync <= {start_sync[0], start};
            start_last <= start_sync[1];
            search_sync <= {search_sync[0], search};
            search_last <= search_sync[1];
            above_lo_sync <= {above_lo_sync[0], above_lo};
            above_hi_sync <= {above_hi_sync[0], above_hi};
            above_lo_fall_sync <= {above_lo_fall_sync[0], above_lo_fall};
        end
    end

    // Search sample on the falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            above_lo_fall <= 1'b0;
        else
            above_lo_fall <= above_lo;
    end

    assign start_rise = start_sync[1] && !start_last;
    assign search_rise = search_sync[1] && !search_last;
    assign window_low = !above_lo_sync[1];
    assign window_inside = above_lo_sync[1] && !above_hi_sync[1];
    assign early_ok = EARLY_READS_HIGH ? window_inside : !window_low;
    assign search_reading = SAMPLE_ON_FALL ? above_lo_fall_sync[1] : above_lo_sync[1];

    assign trim = searched ? trim_code : trim_pins;

    // Trial decision
    // A rising trial is fast when the comparator already reads high, a falling
    // one when it already reads low.
    function automatic logic is_falling(input logic [3:0] index);
        return (index >= 4'(TRIAL_FALL_SEARCH) && index < 4'(TRIAL_FAST_RISE))
            || index == 4'(TRIAL_FAST_FALL) || index == 4'(TRIAL_SLOW_FALL);
    endfunction

    function automatic logic [1:0] reference_of(input logic [3:0] index);
        if (index < 4'(TRIAL_FAST_RISE)) return REFERENCE_SEARCH;
        if (index < 4'(TRIAL_SLOW_RISE)) return REFERENCE_FAST;
        return REFERENCE_SLOW;
    endfunction

    // Reference DAC code, 0.25 uA a step
    // A falling trial compares against the step less the rising level.
    function automatic logic [5:0] code_of(input logic falling, input logic [1:0] reference);
        logic [5:0] level;
        case (reference)
            REFERENCE_SEARCH: level = 6'(REF_SEARCH_CODE);
            REFERENCE_FAST: level = 6'(REF_FAST_CODE);
            REFERENCE_SLOW: level = 6'(REF_SLOW_CODE);
            default: level = 6'(REF_TEST_CODE);
        endcase
        return falling ? 6'(REF_STEP_CODE - int'(level)) : level;
    endfunction

    // Settling of each trial
    // A trial that changes the reference code waits REF_SETTLE_CYCLES, because the
    // comparator's reference mirror takes up to 180 ns at slow_cold to follow the DAC.
    function automatic int settle_of(input logic [3:0] index);
        if ((index > 4'd0 && index < 4'(TRIAL_FALL_SEARCH))
                || (index > 4'(TRIAL_FALL_SEARCH) && index < 4'(TRIAL_FAST_RISE)))
            return SETTLE_CYCLES;
        return REF_SETTLE_CYCLES;
    endfunction

    assign step_edge = COUNT_BITS'(settle_of(trial));
    assign decision_edge = COUNT_BITS'(settle_of(trial) + SAMPLE_READY_CYCLES);

    assign trial_falling = is_falling(trial);
    assign trial_fast = trial_falling ? !search_reading : search_reading;
    assign trial_bit = trial < 4'(TRIAL_FALL_SEARCH) ? 2'(2 - trial) : 2'(5 - trial);

    always_comb begin
        decided_code = trim_code;
        if (trial_fast) decided_code[trial_bit] = 1'b0;
    end

    assign code_sum = {1'b0, rise_code} + {1'b0, decided_code} + 4'd1;
    assign next_trial = trial + 4'd1;
    assign next_falling = is_falling(next_trial);
    assign next_reference = reference_of(next_trial);
    assign next_ref_code = code_of(next_falling, next_reference);

    // Sequence, search and checks
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            cycle <= '0;
            inject <= 1'b0;
            test_en <= 1'b0;
            check_sampled <= CHECK_NONE;
            check_ready <= CHECK_NONE;
            baseline_ok <= 1'b0;
            settled_ok <= 1'b0;
            test_pass <= 1'b0;
            test_fail <= 1'b0;
            searched <= 1'b0;
            searching <= 1'b0;
            trial <= '0;
            trim_code <= '0;
            rise_code <= '0;
            first_reading <= 1'b0;
            too_fast <= 1'b0;
            ref_sel <= '0;
            ref_code <= 6'(REF_TEST_CODE);
            search_done <= 1'b0;
            in_range <= 1'b0;
        end else begin
            check_sampled <= CHECK_NONE;
            check_ready <= check_sampled;

            // We load 1 here, so at every later edge the count equals that
            // edge's number counted from the one that started the test or the trial.
            if (!searched && !running && !test_pass && !test_fail && search_rise) begin
                searched <= 1'b1;
                searching <= 1'b1;
                test_en <= 1'b1;
                trial <= '0;
                trim_code <= 3'b100;
                ref_sel <= {1'b0, REFERENCE_SEARCH};
                ref_code <= code_of(1'b0, REFERENCE_SEARCH);
                cycle <= COUNT_BITS'(1);
            end else if (!running && !searching && !test_pass && !test_fail && start_rise) begin
                running <= 1'b1;
                test_en <= 1'b1;
                cycle <= COUNT_BITS'(1);
            end else if (searching) begin
                cycle <= cycle + COUNT_BITS'(1);
                if (cycle == step_edge)
                    inject <= !trial_falling;

                if (cycle == decision_edge) begin
                    cycle <= COUNT_BITS'(1);
                    trial <= next_trial;
                    inject <= next_falling;
                    ref_sel <= {next_falling, next_reference};
                    ref_code <= next_ref_code;

                    if (trial < 4'(TRIAL_FAST_RISE)) begin
                        trim_code <= decided_code;
                        if (trial_bit != 2'd0)
                            trim_code[trial_bit - 2'd1] <= 1'b1;
                    end

                    case (trial)
                        4'(TRIAL_FALL_SEARCH - 1): begin
                            rise_code <= decided_code;
                            trim_code <= 3'b100;
                        end
                        4'(TRIAL_FAST_RISE - 1): trim_code <= code_sum[3:1];
                        4'(TRIAL_FAST_RISE), 4'(TRIAL_SLOW_RISE): first_reading <= trial_fast;
                        4'(TRIAL_FAST_FALL): too_fast <= first_reading && trial_fast;
                        4'(TRIAL_SLOW_FALL): begin
                            // Too slow when both slow-limit trials read slow
                            searching <= 1'b0;
                            search_done <= 1'b1;
                            inject <= 1'b0;
                            ref_sel <= {1'b0, REFERENCE_TEST};
                            ref_code <= 6'(REF_TEST_CODE);
                            if (too_fast || (!first_reading && !trial_fast)) begin
                                in_range <= 1'b0;
                                test_en <= 1'b0;
                                test_fail <= 1'b1;
                            end else begin
                                in_range <= 1'b1;
                                running <= 1'b1;
                            end
                        end
                        default: ;
                    endcase
                end
            end else if (running) begin
                cycle <= cycle + COUNT_BITS'(1);
                case (cycle)
                    COUNT_BITS'(FIRST_STEP_EDGE): begin
                        inject <= 1'b1;
                        check_sampled <= CHECK_BASELINE;
                    end
                    COUNT_BITS'(GAP_EDGE): begin
                        inject <= 1'b0;
                        check_sampled <= CHECK_SETTLED;
                    end
                    COUNT_BITS'(SECOND_STEP_EDGE): inject <= 1'b1;
                    COUNT_BITS'(EARLY_CHECK_EDGE): check_sampled <= CHECK_EARLY;
                    default: ;
                endcase
            end

            case (check_ready)
                CHECK_BASELINE: baseline_ok <= window_low;
                CHECK_SETTLED: settled_ok <= window_inside;
                CHECK_EARLY: begin
                    running <= 1'b0;
                    inject <= 1'b0;
                    test_en <= 1'b0;
                    test_pass <= baseline_ok && settled_ok && early_ok;
                    test_fail <= !(baseline_ok && settled_ok && early_ok);
                end
                default: ;
            endcase
        end
    end

endmodule
