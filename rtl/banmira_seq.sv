`timescale 1ns/1ps

// This is the production self-test sequencer of the Banmira filter. A rising
// start raises test_en, holds a baseline and then applies the 16 uA step on
// inject twice, with a gap between. The window comparator must read below 10 uA
// at the end of the baseline, inside the window once the first step has settled,
// and inside again 15 ns after the second step. Each check is tagged at the edge
// where the synchroniser captures the comparator and judged two edges later, and
// the verdict holds on test_pass or test_fail until reset.
module banmira_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic above_lo,
    input  logic above_hi,
    output logic inject,
    output logic test_en,
    output logic test_pass,
    output logic test_fail
);

    // Edges counted from the one that raises test_en
    localparam int BASELINE_CYCLES = 8;
    localparam int STEP_CYCLES = 8;
    localparam int GAP_CYCLES = 8;
    localparam int EARLY_CHECK_CYCLES = 3;

    localparam int FIRST_STEP_EDGE = BASELINE_CYCLES;
    localparam int GAP_EDGE = FIRST_STEP_EDGE + STEP_CYCLES;
    localparam int SECOND_STEP_EDGE = GAP_EDGE + GAP_CYCLES;
    localparam int EARLY_CHECK_EDGE = SECOND_STEP_EDGE + EARLY_CHECK_CYCLES;

    typedef enum logic [1:0] {
        CHECK_NONE,
        CHECK_BASELINE,
        CHECK_SETTLED,
        CHECK_EARLY
    } check_t;

    logic [1:0] start_sync;
    logic       start_last;
    logic [1:0] above_lo_sync;
    logic [1:0] above_hi_sync;

    logic       start_rise;
    logic       window_low;
    logic       window_inside;

    logic       running;
    logic [4:0] cycle;
    check_t     check_sampled;
    check_t     check_ready;
    logic       baseline_ok;
    logic       settled_ok;

    // Synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        // The start synchroniser resets high, so a start held high through reset
        // does not read as a rise when reset ends.
        if (!rst_n) begin
            start_sync <= '1;
            start_last <= 1'b1;
            above_lo_sync <= '0;
            above_hi_sync <= '0;
        end else begin
            start_sync <= {start_sync[0], start};
            start_last <= start_sync[1];
            above_lo_sync <= {above_lo_sync[0], above_lo};
            above_hi_sync <= {above_hi_sync[0], above_hi};
        end
    end

    assign start_rise = start_sync[1] && !start_last;
    assign window_low = !above_lo_sync[1];
    assign window_inside = above_lo_sync[1] && !above_hi_sync[1];

    // Sequence and checks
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
        end else begin
            check_sampled <= CHECK_NONE;
            check_ready <= check_sampled;

            // We load 1 here, so at every later edge the count equals that
            // edge's number counted from the one that raised test_en.
            if (!running && !test_pass && !test_fail && start_rise) begin
                running <= 1'b1;
                test_en <= 1'b1;
                cycle <= 5'd1;
            end else if (running) begin
                cycle <= cycle + 5'd1;
                case (cycle)
                    5'(FIRST_STEP_EDGE): begin
                        inject <= 1'b1;
                        check_sampled <= CHECK_BASELINE;
                    end
                    5'(GAP_EDGE): begin
                        inject <= 1'b0;
                        check_sampled <= CHECK_SETTLED;
                    end
                    5'(SECOND_STEP_EDGE): inject <= 1'b1;
                    5'(EARLY_CHECK_EDGE): check_sampled <= CHECK_EARLY;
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
                    test_pass <= baseline_ok && settled_ok && window_inside;
                    test_fail <= !(baseline_ok && settled_ok && window_inside);
                end
                default: ;
            endcase
        end
    end

endmodule
