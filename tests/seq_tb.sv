`timescale 1ns/1ps

// Self-checking bench of banmira_seq with a behavioural filter, freeze and window comparator
module seq_tb;

    localparam real PI = 3.141592653589793;
    localparam real CLOCK_PERIOD = 5.0;
    localparam real MODEL_STEP = 0.01;
    localparam real STEP_UA = 16.0;
    localparam real LOW_UA = 10.0;
    localparam real HIGH_UA = 22.0;
    localparam int MAX_STEPS = 128;
    localparam real SETTLED_TIME_CONSTANTS = 20.0;
    localparam int VERDICT_CYCLES = 600;
    localparam int WATCHDOG_CYCLES = 400000;

    // Outputs reach the analog side 0.22 ns after their clock edge, the typical
    // clock-to-Q of sg13g2_dfrbpq_1 as in the co-simulation.
    localparam real LAUNCH_NS = 0.22;

    // Freeze
    // The held current is the one at hold's launch plus the aperture instant less
    // the tracking lag. The pedestal sits off the DAC grid so that a round offset
    // never lands a measurement exactly on a code boundary.
    localparam real FREEZE_INSTANT_NS = 0.2;
    localparam real FREEZE_LAG_NS = 0.15;
    localparam real PEDESTAL_UA = 4.06;
    // The fractions are set on the transistor filter, whose step lags an ideal one. The
    // bench delays what the freeze holds by the lag at which an ideal part at the search
    // level reads R_SEARCH, so the levels mark about the same cutoffs as on transistors.
    localparam real SEARCH_LEVEL_HZ = 51.7e6;
    real filter_delay_ns = 0.0;
    localparam real DAC_STEP_UA = 0.125;
    localparam real LEVEL_COMPARE_NS = 0.5;

    // Edges from the end of the step measurement to the first trial's setup:
    // the range check, eight multiply steps, the rounding and one more
    localparam int LEVEL_CYCLES = 11;

    // Test edges, counted from the one that raises test_en
    localparam int BASELINE_CYCLES = 8;
    localparam int STEP_CYCLES = 8;
    localparam int GAP_CYCLES = 8;

    // Window of the searched cutoff
    localparam real SLOW_LIMIT_HZ = 45e6;
    localparam real FAST_LIMIT_HZ = 55e6;
    localparam real LIMIT_TOLERANCE = 0.03;

    // Cutoff of the typical transistor filter at each trim code (MHz)
    real TRIM_CUTOFF_MHZ [8] = '{40.73, 42.84, 45.44, 48.12, 51.82, 55.26, 59.69, 64.34};

    // Misses reported once a scenario
    localparam int MISS_INJECT = 0;
    localparam int MISS_INJECT2 = 1;
    localparam int MISS_TEST_EN = 2;
    localparam int MISS_FREEZE_EN = 3;
    localparam int MISS_HOLD = 4;
    localparam int MISS_PASS = 5;
    localparam int MISS_FAIL = 6;
    localparam int MISS_ONE_HIGH = 7;
    localparam int MISS_BETWEEN_EDGES = 8;
    localparam int MISS_TRIM = 9;
    localparam int MISS_LEVEL = 10;
    localparam int MISS_SEARCH_DONE = 11;
    localparam int MISS_IN_RANGE = 12;
    localparam int MISS_KINDS = 13;

    // Reference model phases
    localparam int PHASE_IDLE = 0;
    localparam int PHASE_ENTRY = 1;
    localparam int PHASE_BASELINE = 2;
    localparam int PHASE_STEP_SETTLE = 3;
    localparam int PHASE_STEP = 4;
    localparam int PHASE_LEVELS = 5;
    localparam int PHASE_SEARCH = 6;
    localparam int PHASE_WINDOW = 7;
    localparam int PHASE_TEST = 8;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic search = 1'b0;
    logic check = 1'b0;
    logic [2:0] trim_pins = 3'b100;
    logic above_lo = 1'b0;
    logic above_hi = 1'b0;
    logic above_level = 1'b0;
    wire  inject;
    wire  inject2;
    wire  test_en;
    wire  freeze_en;
    wire  hold;
    wire  test_pass;
    wire  test_fail;
    wire  [2:0] trim;
    wire  [7:0] level;
    wire  search_done;
    wire  in_range;

    banmira_seq dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .search(search),
        .check(check),
        .trim_pins(trim_pins),
        .above_lo(above_lo),
        .above_hi(above_hi),
        .above_level(above_level),
        .inject(inject),
        .inject2(inject2),
        .test_en(test_en),
        .freeze_en(freeze_en),
        .hold(hold),
        .test_pass(test_pass),
        .test_fail(test_fail),
        .trim(trim),
        .level(level),
        .search_done(search_done),
        .in_range(in_range)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // Sequencer parameters
    // The bench takes them from the design, so it follows new defaults, and
    // models the sequence from them on its own.
    int  early_check_cycles;
    bit  early_reads_high;
    int  high_check_cycles;
    int  entry_cycles;
    int  step_settle_cycles;
    int  trial_settle_cycles;
    int  sample_cycles;
    int  compare_cycles;
    int  fraction_search;
    int  fraction_fast;
    int  fraction_slow;

    // Part under test
    // A part scales the typical cutoff table by its own factor and has its own
    // DC gain and output offset.
    string scenario = "power-up";
    real   cutoff_factor = 1.0;
    real   gain = 1.0;
    real   offset_ua = 0.0;
    real   damping = 0.7071;
    real   window_delay_ns = 2.0;
    bit    high_stuck_low = 1'b0;

    int    failures = 0;
    int    scenarios = 0;
    bit    checking = 1'b0;
    bit    reported [MISS_KINDS];

    task automatic miss(input int kind, input string what);
        if (kind < 0 || !reported[kind]) begin
            if (kind >= 0) reported[kind] = 1'b1;
            failures++;
            $display("miss: %s: %s (%0.3f ns)", scenario, what, $realtime);
        end
    endtask

    function automatic real cutoff_at(input logic [2:0] code);
        return cutoff_factor * TRIM_CUTOFF_MHZ[code] * 1e6;
    endfunction

    // Launch of the outputs
    logic inject_seen = 1'b0;
    logic inject2_seen = 1'b0;
    logic test_en_seen = 1'b0;
    logic freeze_en_seen = 1'b0;
    logic hold_seen = 1'b0;
    logic [7:0] level_seen = '0;

    always @(inject) inject_seen <= #(LAUNCH_NS) inject;
    always @(inject2) inject2_seen <= #(LAUNCH_NS) inject2;
    always @(test_en) test_en_seen <= #(LAUNCH_NS) test_en;
    always @(freeze_en) freeze_en_seen <= #(LAUNCH_NS) freeze_en;
    always @(hold) hold_seen <= #(LAUNCH_NS) hold;
    always @(level) level_seen <= #(LAUNCH_NS) level;

    // Filter model
    // Each edge of inject or inject2 adds or removes one 16 uA step response at
    // the cutoff of the trim code at that moment, evaluated in closed form. A
    // step counts as settled after 20 time constants of its envelope.
    real  step_time [MAX_STEPS];
    int   step_sign [MAX_STEPS];
    real  step_cutoff [MAX_STEPS];
    real  step_settled [MAX_STEPS];
    int   step_count = 0;
    int   first_live = 0;
    int   settled_sum = 0;
    logic inject_level = 1'b0;
    logic inject2_level = 1'b0;

    task automatic add_step(input int sign);
        if (step_count == MAX_STEPS) begin
            miss(-1, "the filter model ran out of steps");
        end else begin
            step_time[step_count] = $realtime;
            step_sign[step_count] = sign;
            step_cutoff[step_count] = cutoff_at(trim);
            step_settled[step_count] = $realtime
                + SETTLED_TIME_CONSTANTS / (damping * 2.0 * PI * step_cutoff[step_count] * 1e-9);
            step_count++;
        end
    endtask

    always @(inject_seen) begin
        if (inject_seen === 1'b1 && !inject_level) begin
            add_step(1);
            inject_level = 1'b1;
        end else if (inject_seen === 1'b0 && inject_level) begin
            add_step(-1);
            inject_level = 1'b0;
        end
    end

    always @(inject2_seen) begin
        if (inject2_seen === 1'b1 && !inject2_level) begin
            add_step(1);
            inject2_level = 1'b1;
        end else if (inject2_seen === 1'b0 && inject2_level) begin
            add_step(-1);
            inject2_level = 1'b0;
        end
    end

    function automatic real step_response(input real time_ns, input real cutoff);
        real omega;
        real omega_d;
        real root;
        if (time_ns <= 0.0) return 0.0;
        omega = 2.0 * PI * cutoff * 1e-9;
        root = $sqrt(1.0 - damping * damping);
        omega_d = omega * root;
        return 1.0 - $exp(-damping * omega * time_ns)
            * ($cos(omega_d * time_ns) + damping / root * $sin(omega_d * time_ns));
    endfunction

    function automatic real filter_current(input real now);
        real sum;
        while (first_live < step_count && now > step_settled[first_live]) begin
            settled_sum += step_sign[first_live];
            first_live++;
        end
        sum = settled_sum;
        for (int index = first_live; index < step_count; index++)
            sum += step_sign[index] * step_response(now - step_time[index], step_cutoff[index]);
        return offset_ua + gain * STEP_UA * sum;
    endfunction

    // Freeze
    real held_ua = 0.0;
    bit  holding = 1'b0;

    function automatic real freeze_input(input real now);
        return freeze_en_seen === 1'b1 ? filter_current(now) : 0.0;
    endfunction

    function automatic real dac_ua(input logic [7:0] code);
        if ($isunknown(code)) return 0.0;
        return code * DAC_STEP_UA;
    endfunction

    bit model_dirty = 1'b1;

    always @(hold_seen) begin
        if (hold_seen === 1'b1) begin
            #(FREEZE_INSTANT_NS - FREEZE_LAG_NS);
            held_ua = freeze_input($realtime - filter_delay_ns);
            holding = 1'b1;
        end else begin
            holding = 1'b0;
        end
        model_dirty = 1'b1;
    end

    // The model runs half a step off the clock grid, so no comparator edge
    // lands on a clock edge and the synchroniser never races the bench.
    // Far from every threshold it skips the steps in which the current
    // cannot reach one at the steepest slope of its live steps.
    localparam int MAX_SKIP = 1000;
    localparam real STEEPEST_SLOPE = 0.46;

    int  skip = 0;
    real window_ua = 0.0;
    real freeze_ua = 0.0;
    logic low_raw = 1'b0;
    logic high_raw = 1'b0;
    logic level_raw = 1'b0;

    always @(inject_seen or inject2_seen or test_en_seen or freeze_en_seen or level_seen) model_dirty = 1'b1;

    function automatic real distance(input real first, input real second);
        return first > second ? first - second : second - first;
    endfunction

    function automatic int steps_to_skip(input real current);
        real slope;
        real margin;
        bit  watched;
        if (first_live == step_count) return MAX_SKIP;
        watched = 1'b0;
        margin = 1e9;
        if (test_en_seen === 1'b1) begin
            watched = 1'b1;
            margin = distance(current, LOW_UA);
            if (distance(current, HIGH_UA) < margin) margin = distance(current, HIGH_UA);
        end
        if (freeze_en_seen === 1'b1 && !holding) begin
            watched = 1'b1;
            if (distance(current + PEDESTAL_UA, dac_ua(level_seen)) < margin)
                margin = distance(current + PEDESTAL_UA, dac_ua(level_seen));
        end
        if (!watched) return MAX_SKIP;
        slope = 0.0;
        for (int index = first_live; index < step_count; index++)
            slope += STEEPEST_SLOPE * 2.0 * PI * step_cutoff[index] * 1e-9;
        slope *= 1.1 * gain * STEP_UA;
        if (margin / (slope * MODEL_STEP) >= MAX_SKIP) return MAX_SKIP;
        return $rtoi(margin / (slope * MODEL_STEP)) - 1;
    endfunction

    initial begin
        #(MODEL_STEP / 2);
        forever begin
            if (model_dirty || skip <= 0) begin
                real current;
                model_dirty = 1'b0;
                current = filter_current($realtime);
                window_ua = test_en_seen === 1'b1 ? current : 0.0;
                freeze_ua = holding ? held_ua : (freeze_en_seen === 1'b1 ? current : 0.0);
                low_raw = window_ua > LOW_UA;
                high_raw = window_ua > HIGH_UA && !high_stuck_low;
                level_raw = freeze_ua + PEDESTAL_UA > dac_ua(level_seen);
                skip = steps_to_skip(current);
            end else begin
                skip--;
            end
            #(MODEL_STEP);
        end
    end

    // Comparators
    always @(low_raw) above_lo <= #(window_delay_ns) low_raw;
    always @(high_raw) above_hi <= #(window_delay_ns) high_raw;
    always @(level_raw) above_level <= #(LEVEL_COMPARE_NS) level_raw;

    // Reference model
    // A rise of start, search or check sampled at edge N acts at edge N + 2,
    // and so does a comparator reading. The model runs the sequence as a
    // program that waits clock edges, and a reset ends it.
    logic [2:0] start_history;
    logic [2:0] search_history;
    logic [2:0] check_history;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_history <= '1;
            search_history <= '1;
            check_history <= '1;
        end else begin
            start_history <= {start_history[1:0], start};
            search_history <= {search_history[1:0], search};
            check_history <= {check_history[1:0], check};
        end
    end

    function automatic bit rose(input logic [2:0] history);
        return history[1] && !history[2];
    endfunction

    logic expect_inject;
    logic expect_inject2;
    logic expect_test_en;
    logic expect_freeze_en;
    logic expect_hold;
    logic [7:0] expect_level;
    logic expect_pass;
    logic expect_fail;
    logic expect_search_done;
    logic expect_in_range;
    logic [2:0] expect_trim;

    int   ref_phase = PHASE_IDLE;
    int   ref_count = 0;
    bit   ref_searched = 1'b0;
    bit   ref_verdict = 1'b0;
    logic [2:0] ref_code = 3'b000;
    int   ref_baseline = -1;
    int   ref_step = -1;
    int   ref_level_search = -1;
    int   ref_level_fast = -1;
    int   ref_level_slow = -1;
    realtime ref_accepted = 0;
    realtime ref_done_at = 0;
    realtime ref_verdict_at = 0;

    assign expect_trim = ref_searched ? ref_code : trim_pins;

    task clear_expectations();
        expect_inject = 1'b0;
        expect_inject2 = 1'b0;
        expect_test_en = 1'b0;
        expect_freeze_en = 1'b0;
        expect_hold = 1'b0;
        expect_level = '0;
        expect_pass = 1'b0;
        expect_fail = 1'b0;
        expect_search_done = 1'b0;
        expect_in_range = 1'b0;
        ref_phase = PHASE_IDLE;
        ref_count = 0;
        ref_searched = 1'b0;
        ref_verdict = 1'b0;
        ref_code = 3'b000;
        ref_baseline = -1;
        ref_step = -1;
        ref_level_search = -1;
        ref_level_fast = -1;
        ref_level_slow = -1;
    endtask

    initial clear_expectations();

    task edges(input int count);
        repeat (count) begin
            @(posedge clk);
            ref_count++;
        end
    endtask

    task enter(input int phase);
        ref_phase = phase;
        ref_count = 0;
    endtask

    // Successive approximation, MSB first, on codes of two DAC steps
    task measure(output int code);
        code = 0;
        expect_hold = 1'b1;
        for (int index = 6; index >= 0; index--) begin
            bit reads;
            expect_level = 8'((code + (1 << index)) * 2);
            edges(compare_cycles);
            reads = above_level;
            edges(2);
            if (reads) code += 1 << index;
        end
        expect_hold = 1'b0;
        expect_level = '0;
    endtask

    // One trial against level L (DAC code 2L + 1), from its setup edge to its decision
    task trial(input int level_code, output bit fast);
        expect_level = 8'(2 * level_code + 1);
        edges(trial_settle_cycles);
        expect_inject = 1'b1;
        edges(sample_cycles);
        expect_hold = 1'b1;
        edges(compare_cycles);
        fast = above_level;
        edges(2);
        expect_hold = 1'b0;
        expect_inject = 1'b0;
    endtask

    function automatic int level_between(input int baseline, input int step, input int fraction);
        return $rtoi($floor(baseline + fraction * (step - baseline) / 256.0 + 0.5));
    endfunction

    task run_test();
        bit low_at_baseline;
        bit low_at_settled;
        bit high_at_settled;
        bit low_at_high;
        bit high_at_high;
        bit low_at_early;
        bit high_at_early;
        bit passes;
        enter(PHASE_TEST);
        expect_test_en = 1'b1;
        edges(BASELINE_CYCLES);
        low_at_baseline = !above_lo;
        expect_inject = 1'b1;
        edges(STEP_CYCLES);
        low_at_settled = !above_lo;
        high_at_settled = above_hi;
        expect_inject2 = 1'b1;
        edges(high_check_cycles);
        low_at_high = !above_lo;
        high_at_high = above_hi;
        expect_inject = 1'b0;
        expect_inject2 = 1'b0;
        edges(GAP_CYCLES);
        expect_inject = 1'b1;
        edges(early_check_cycles);
        low_at_early = !above_lo;
        high_at_early = above_hi;
        edges(2);
        passes = low_at_baseline && !low_at_settled && !high_at_settled && !low_at_high && high_at_high
            && !low_at_early && (!early_reads_high || !high_at_early);
        expect_inject = 1'b0;
        expect_test_en = 1'b0;
        expect_pass = passes;
        expect_fail = !passes;
        ref_verdict = 1'b1;
        ref_verdict_at = $realtime;
        enter(PHASE_IDLE);
    endtask

    task run_freeze(input bit searching);
        bit fast;
        bit too_fast;
        bit too_slow;
        logic [2:0] code;
        ref_accepted = $realtime;
        if (searching) begin
            ref_searched = 1'b1;
            ref_code = 3'b100;
        end
        expect_freeze_en = 1'b1;

        enter(PHASE_ENTRY);
        edges(entry_cycles);
        enter(PHASE_BASELINE);
        measure(ref_baseline);
        expect_inject = 1'b1;
        enter(PHASE_STEP_SETTLE);
        edges(step_settle_cycles);
        enter(PHASE_STEP);
        measure(ref_step);
        expect_inject = 1'b0;

        enter(PHASE_LEVELS);
        edges(1);
        if (ref_baseline == 0 || ref_baseline == 127 || ref_step == 0 || ref_step == 127
                || ref_step <= ref_baseline) begin
            expect_freeze_en = 1'b0;
            expect_search_done = 1'b1;
            expect_fail = 1'b1;
            ref_verdict = 1'b1;
            ref_done_at = $realtime;
            ref_verdict_at = $realtime;
            enter(PHASE_IDLE);
        end else begin
            ref_level_search = level_between(ref_baseline, ref_step, fraction_search);
            ref_level_fast = level_between(ref_baseline, ref_step, fraction_fast);
            ref_level_slow = level_between(ref_baseline, ref_step, fraction_slow);
            edges(LEVEL_CYCLES - 1);

            if (searching) begin
                enter(PHASE_SEARCH);
                code = 3'b100;
                for (int index = 2; index >= 0; index--) begin
                    trial(ref_level_search, fast);
                    if (fast) code[index] = 1'b0;
                    if (index > 0) code[index - 1] = 1'b1;
                    ref_code = code;
                end
            end

            enter(PHASE_WINDOW);
            trial(ref_level_fast, fast);
            too_fast = fast;
            trial(ref_level_slow, fast);
            too_slow = !fast;

            expect_level = '0;
            expect_freeze_en = 1'b0;
            expect_search_done = 1'b1;
            expect_in_range = !too_fast && !too_slow;
            ref_done_at = $realtime;
            if (expect_in_range) begin
                run_test();
            end else begin
                expect_fail = 1'b1;
                ref_verdict = 1'b1;
                ref_verdict_at = $realtime;
                enter(PHASE_IDLE);
            end
        end
    endtask

    always begin : reference_model
        @(posedge clk);
        if (rst_n === 1'b1 && !ref_verdict) begin
            if (!ref_searched && rose(search_history))
                run_freeze(1'b1);
            else if (rose(check_history))
                run_freeze(1'b0);
            else if (rose(start_history)) begin
                ref_accepted = $realtime;
                run_test();
            end
        end
    end

    always @(negedge rst_n) begin
        disable reference_model;
        clear_expectations();
    end

    // Closed-form prediction of the search and the window check
    // It takes the current at each hold from the step responses, neglects what
    // is left of earlier steps and gives the code, in_range and the cutoffs
    // that this part's levels mark.
    real hold_after_edge_ns;

    int  predicted_baseline;
    int  predicted_step;
    bit  predicted_out_of_range;
    logic [2:0] predicted_code;
    bit  predicted_in_range;
    real slow_mark_hz;
    real fast_mark_hz;

    function automatic int reading_of(input real current_ua);
        real codes;
        int  code;
        codes = (current_ua + PEDESTAL_UA) / (2.0 * DAC_STEP_UA);
        code = $rtoi($ceil(codes)) - 1;
        if (codes <= 0.0) return 0;
        if (code > 127) return 127;
        return code;
    endfunction

    function automatic real trial_ua(input real cutoff);
        return offset_ua + gain * STEP_UA * step_response(sample_cycles * CLOCK_PERIOD
            + hold_after_edge_ns - LAUNCH_NS, cutoff);
    endfunction

    function automatic bit reads_fast(input real cutoff, input int level_code);
        return trial_ua(cutoff) + PEDESTAL_UA > (2 * level_code + 1) * DAC_STEP_UA;
    endfunction

    // The cutoff at which this part's trial reads its level exactly
    function automatic real mark_of(input int level_code);
        real low;
        real high;
        real middle;
        low = 10e6;
        high = 150e6;
        repeat (60) begin
            middle = (low + high) / 2.0;
            if (reads_fast(middle, level_code)) high = middle;
            else low = middle;
        end
        return middle;
    endfunction

    task automatic predict(input bit searching);
        int level_search;
        int level_fast;
        int level_slow;
        logic [2:0] code;
        code = searching ? 3'b100 : trim_pins;
        predicted_baseline = reading_of(offset_ua);
        predicted_step = reading_of(offset_ua + gain * STEP_UA * step_response(step_settle_cycles * CLOCK_PERIOD
            + hold_after_edge_ns - LAUNCH_NS, cutoff_at(code)));
        predicted_out_of_range = predicted_baseline == 0 || predicted_baseline == 127 || predicted_step == 0
            || predicted_step == 127 || predicted_step <= predicted_baseline;
        predicted_in_range = 1'b0;
        predicted_code = code;
        slow_mark_hz = 0.0;
        fast_mark_hz = 0.0;
        if (!predicted_out_of_range) begin
            level_search = level_between(predicted_baseline, predicted_step, fraction_search);
            level_fast = level_between(predicted_baseline, predicted_step, fraction_fast);
            level_slow = level_between(predicted_baseline, predicted_step, fraction_slow);
            if (searching) begin
                for (int index = 2; index >= 0; index--) begin
                    code[index] = 1'b1;
                    if (reads_fast(cutoff_at(code), level_search)) code[index] = 1'b0;
                    if (index > 0) code[index - 1] = 1'b1;
                end
            end
            predicted_code = code;
            predicted_in_range = !reads_fast(cutoff_at(code), level_fast) && reads_fast(cutoff_at(code), level_slow);
            slow_mark_hz = mark_of(level_slow);
            fast_mark_hz = mark_of(level_fast);
        end
    endtask

    function automatic string phase_name(input int phase);
        case (phase)
            PHASE_ENTRY: return "entry";
            PHASE_BASELINE: return "baseline measurement";
            PHASE_STEP_SETTLE: return "step settling";
            PHASE_STEP: return "step measurement";
            PHASE_LEVELS: return "level arithmetic";
            PHASE_SEARCH: return "search trials";
            PHASE_WINDOW: return "window check";
            PHASE_TEST: return "test";
            default: return "idle state";
        endcase
    endfunction

    // Output checks
    always @(negedge clk) begin
        if (checking) begin
            if (inject !== expect_inject)
                miss(MISS_INJECT, $sformatf("inject is %b, expected %b in the %s at edge %0d", inject, expect_inject, phase_name(ref_phase), ref_count));
            if (inject2 !== expect_inject2)
                miss(MISS_INJECT2, $sformatf("inject2 is %b, expected %b in the %s at edge %0d", inject2, expect_inject2, phase_name(ref_phase), ref_count));
            if (test_en !== expect_test_en)
                miss(MISS_TEST_EN, $sformatf("test_en is %b, expected %b in the %s at edge %0d", test_en, expect_test_en, phase_name(ref_phase), ref_count));
            if (freeze_en !== expect_freeze_en)
                miss(MISS_FREEZE_EN, $sformatf("freeze_en is %b, expected %b in the %s at edge %0d", freeze_en, expect_freeze_en, phase_name(ref_phase), ref_count));
            if (hold !== expect_hold)
                miss(MISS_HOLD, $sformatf("hold is %b, expected %b in the %s at edge %0d", hold, expect_hold, phase_name(ref_phase), ref_count));
            if (test_pass !== expect_pass)
                miss(MISS_PASS, $sformatf("test_pass is %b, expected %b in the %s at edge %0d", test_pass, expect_pass, phase_name(ref_phase), ref_count));
            if (test_fail !== expect_fail)
                miss(MISS_FAIL, $sformatf("test_fail is %b, expected %b in the %s at edge %0d", test_fail, expect_fail, phase_name(ref_phase), ref_count));
            if (ref_verdict && !((test_pass === 1'b1 && test_fail === 1'b0) || (test_pass === 1'b0 && test_fail === 1'b1)))
                miss(MISS_ONE_HIGH, $sformatf("test_pass %b and test_fail %b after the verdict", test_pass, test_fail));
            if (trim !== expect_trim)
                miss(MISS_TRIM, $sformatf("trim is %b, expected %b in the %s at edge %0d", trim, expect_trim, phase_name(ref_phase), ref_count));
            if (level !== expect_level)
                miss(MISS_LEVEL, $sformatf("level is %0d, expected %0d in the %s at edge %0d", level, expect_level, phase_name(ref_phase), ref_count));
            if (search_done !== expect_search_done)
                miss(MISS_SEARCH_DONE, $sformatf("search_done is %b, expected %b", search_done, expect_search_done));
            if (in_range !== expect_in_range)
                miss(MISS_IN_RANGE, $sformatf("in_range is %b, expected %b", in_range, expect_in_range));
        end
    end

    realtime last_rise = -1.0;
    realtime last_reset = -1.0;
    realtime last_pins = -1.0;

    always @(posedge clk) last_rise = $realtime;
    always @(negedge rst_n) last_reset = $realtime;
    always @(trim_pins) last_pins = $realtime;

    always @(inject or inject2 or test_en or freeze_en or hold or test_pass or test_fail or trim or level
             or search_done or in_range) begin
        if (checking && $realtime != last_rise && $realtime != last_reset && $realtime != last_pins)
            miss(MISS_BETWEEN_EDGES, "an output changed away from a clock edge or a reset");
    end

    // Stimulus
    task automatic check_cleared(input string when);
        if (inject !== 1'b0 || inject2 !== 1'b0 || test_en !== 1'b0 || freeze_en !== 1'b0 || hold !== 1'b0
                || test_pass !== 1'b0 || test_fail !== 1'b0)
            miss(-1, $sformatf("outputs %b%b%b%b%b%b%b (inject inject2 test_en freeze_en hold test_pass test_fail) just after %s",
                inject, inject2, test_en, freeze_en, hold, test_pass, test_fail, when));
        if (trim !== trim_pins || level !== 8'd0 || search_done !== 1'b0 || in_range !== 1'b0)
            miss(-1, $sformatf("trim %b (pins %b), level %0d, search_done %b, in_range %b just after %s",
                trim, trim_pins, level, search_done, in_range, when));
    endtask

    task automatic assert_reset();
        rst_n = 1'b0;
        #0.1;
        check_cleared("reset fell");
    endtask

    task automatic release_reset();
        repeat (2) @(negedge clk);
        #1.0;
        rst_n = 1'b1;
    endtask

    // The part is swapped under reset once the falling steps of the last one
    // have launched, so the filter model starts from rest.
    task automatic begin_part(input string name, input real factor, input real gain_db,
                              input real offset, input real delay_ns, input logic [2:0] pins);
        @(negedge clk);
        #1.0;
        assert_reset();
        #1.0;
        scenario = name;
        scenarios++;
        for (int kind = 0; kind < MISS_KINDS; kind++) reported[kind] = 1'b0;
        cutoff_factor = factor;
        gain = 10.0 ** (gain_db / 20.0);
        offset_ua = offset;
        window_delay_ns = delay_ns;
        high_stuck_low = 1'b0;
        trim_pins = pins;
        step_count = 0;
        first_live = 0;
        settled_sum = 0;
        inject_level = 1'b0;
        inject2_level = 1'b0;
        model_dirty = 1'b1;
        checking = 1'b1;
        release_reset();
        repeat (2) @(negedge clk);
    endtask

    task automatic pulse(input int which);
        @(negedge clk);
        #0.5;
        case (which)
            0: start = 1'b1;
            1: search = 1'b1;
            default: check = 1'b1;
        endcase
        repeat (3) @(negedge clk);
        #0.5;
        start = 1'b0;
        search = 1'b0;
        check = 1'b0;
    endtask

    task automatic pulse_start();
        pulse(0);
    endtask

    task automatic pulse_search();
        pulse(1);
    endtask

    task automatic pulse_check();
        pulse(2);
    endtask

    task automatic wait_phase(input int phase, input int edge_number);
        int waited;
        waited = 0;
        while (!(ref_phase == phase && ref_count == edge_number) && waited < VERDICT_CYCLES) begin
            @(negedge clk);
            waited++;
        end
        if (ref_phase != phase || ref_count != edge_number)
            miss(-1, $sformatf("the sequence never reached edge %0d of the %s", edge_number, phase_name(phase)));
    endtask

    // Verdict of one scenario, and the line that reports it
    bit   last_pass;
    logic [2:0] last_code;
    bit   last_in_range;
    bit   last_search_done;

    task automatic wait_verdict(input bit passes);
        int waited;
        waited = 0;
        while (!ref_verdict && waited < VERDICT_CYCLES) begin
            @(negedge clk);
            waited++;
        end
        if (!ref_verdict) begin
            miss(-1, "no verdict");
        end else begin
            repeat (4) @(negedge clk);
            if (expect_pass !== passes)
                miss(-1, $sformatf("the reference model gives %s for a part that should %s",
                    expect_pass ? "PASS" : "FAIL", passes ? "pass" : "fail"));
            if (test_pass !== passes || test_fail !== !passes)
                miss(-1, $sformatf("verdict test_pass %b test_fail %b for a part that should %s",
                    test_pass, test_fail, passes ? "pass" : "fail"));
        end
        last_pass = test_pass === 1'b1;
        last_code = trim;
        last_in_range = in_range === 1'b1;
        last_search_done = search_done === 1'b1;
    endtask

    task automatic report(input bit freeze);
        if (freeze)
            $display("scenario: %s: %s, code %0d (%0.2f MHz), in_range %b, i0 %0d, i1 %0d, levels %0d %0d %0d, search_done %0d cycles and verdict %0d cycles after acceptance",
                scenario, last_pass ? "PASS" : "FAIL", last_code, cutoff_at(last_code) / 1e6, last_in_range,
                ref_baseline, ref_step, ref_level_search, ref_level_fast, ref_level_slow,
                $rtoi((ref_done_at - ref_accepted) / CLOCK_PERIOD), $rtoi((ref_verdict_at - ref_accepted) / CLOCK_PERIOD));
        else
            $display("scenario: %s: %s, verdict %0d cycles after acceptance", scenario,
                last_pass ? "PASS" : "FAIL", $rtoi((ref_verdict_at - ref_accepted) / CLOCK_PERIOD));
    endtask

    // Each part runs with the window comparators at 1, 2 and 3 ns, and every
    // verdict, code and in_range must be the same at each delay.
    localparam int DELAYS = 3;
    real WINDOW_DELAYS_NS [DELAYS] = '{1.0, 2.0, 3.0};

    bit   first_pass;
    logic [2:0] first_code;
    bit   first_in_range;
    bit   first_search_done;

    task automatic compare_delays(input int index);
        if (index == 0) begin
            first_pass = last_pass;
            first_code = last_code;
            first_in_range = last_in_range;
            first_search_done = last_search_done;
        end else if (last_pass != first_pass || last_code !== first_code || last_in_range != first_in_range
                || last_search_done != first_search_done) begin
            miss(-1, $sformatf("verdict %b, code %0d, in_range %b, search_done %b at %0.0f ns against %b, %0d, %b, %b at %0.0f ns",
                last_pass, last_code, last_in_range, last_search_done, WINDOW_DELAYS_NS[index],
                first_pass, first_code, first_in_range, first_search_done, WINDOW_DELAYS_NS[0]));
        end
    endtask

    // Parts tested alone, trim pins at code 4, named by their cutoff there
    task automatic run_test_part(input string name, input real cutoff_mhz, input real gain_db,
                                 input real offset, input bit passes, input bit stuck);
        for (int index = 0; index < DELAYS; index++) begin
            begin_part($sformatf("%s, window %0.0f ns", name, WINDOW_DELAYS_NS[index]),
                cutoff_mhz / TRIM_CUTOFF_MHZ[4], gain_db, offset, WINDOW_DELAYS_NS[index], 3'b100);
            high_stuck_low = stuck;
            pulse_start();
            wait_verdict(passes);
            report(1'b0);
            compare_delays(index);
        end
    endtask

    // The window check's verdict that this part should get
    // A part follows 45 and 55 MHz, except where the prediction marks the limit
    // on the other side of it and within 3% of its cutoff.
    function automatic bit window_verdict(input logic [2:0] code, input string name);
        real cutoff;
        bit  follows;
        real mark;
        cutoff = cutoff_at(code);
        follows = cutoff >= SLOW_LIMIT_HZ && cutoff <= FAST_LIMIT_HZ;
        if (predicted_out_of_range || follows == predicted_in_range) return follows;
        mark = cutoff < (SLOW_LIMIT_HZ + FAST_LIMIT_HZ) / 2.0 ? slow_mark_hz : fast_mark_hz;
        if (distance(cutoff / mark, 1.0) < LIMIT_TOLERANCE) begin
            $display("exception: %s: %0.2f MHz at code %0d reads in_range %b, the limit marks %0.2f MHz",
                name, cutoff / 1e6, code, predicted_in_range, mark / 1e6);
            return predicted_in_range;
        end
        return follows;
    endfunction

    // Searched and checked parts, each named by its factor on the typical cutoffs
    // expected_code is -1 where the code is left to the prediction, and a
    // window part takes its verdict from window_verdict().
    task automatic run_freeze_part(input string name, input bit searching, input real factor,
                                   input real gain_db, input real offset, input logic [2:0] pins,
                                   input int expected_code, input bit window_part, input bit passes,
                                   input bit stuck);
        bit verdict;
        for (int index = 0; index < DELAYS; index++) begin
            begin_part($sformatf("%s, window %0.0f ns", name, WINDOW_DELAYS_NS[index]), factor, gain_db,
                offset, WINDOW_DELAYS_NS[index], pins);
            high_stuck_low = stuck;
            predict(searching);
            verdict = passes;
            if (window_part) verdict = window_verdict(predicted_code, name);
            if (expected_code >= 0 && predicted_code != 3'(expected_code))
                miss(-1, $sformatf("the prediction gives code %0d, expected %0d", predicted_code, expected_code));
            if (searching) pulse_search();
            else pulse_check();
            wait_verdict(verdict);
            if (ref_code !== predicted_code && searching || ref_baseline != predicted_baseline
                    || ref_step != predicted_step || expect_in_range != predicted_in_range)
                miss(-1, $sformatf("the reference model reads i0 %0d, i1 %0d, code %0d, in_range %b and the prediction %0d, %0d, %0d, %b",
                    ref_baseline, ref_step, ref_code, expect_in_range, predicted_baseline, predicted_step,
                    predicted_code, predicted_in_range));
            if (trim !== (searching ? predicted_code : pins) || in_range !== predicted_in_range || search_done !== 1'b1)
                miss(-1, $sformatf("trim %0d, in_range %b, search_done %b, predicted code %0d and in_range %b",
                    trim, in_range, search_done, predicted_code, predicted_in_range));
            if (window_part && index == 0)
                $display("marks: %s: limits at %0.2f and %0.2f MHz for this part", name,
                    slow_mark_hz / 1e6, fast_mark_hz / 1e6);
            report(1'b1);
            compare_delays(index);
        end
    endtask

    task automatic run_search_part(input string name, input real factor, input real gain_db,
                                   input real offset, input int expected_code, input bit passes);
        run_freeze_part(name, 1'b1, factor, gain_db, offset, 3'b011, expected_code, 1'b0, passes, 1'b0);
    endtask

    // Reset at an edge of a phase, then a whole new run of the same kind
    task automatic reset_in(input string name, input int kind, input int phase, input int edge_number,
                            input bit passes);
        begin_part(name, straddle_factor(3), 0.0, 0.0, 2.0, 3'b011);
        pulse(kind);
        wait_phase(phase, edge_number);
        #1.0;
        assert_reset();
        release_reset();
        repeat (12) @(negedge clk);
        pulse(kind);
        wait_verdict(passes);
        report(kind != 0);
    endtask

    // A factor that puts the search level midway between codes c and c + 1
    real search_mark_hz;

    function automatic real straddle_factor(input int code);
        return search_mark_hz / ($sqrt(TRIM_CUTOFF_MHZ[code] * TRIM_CUTOFF_MHZ[code + 1]) * 1e6);
    endfunction

    // Cutoff at which an ideal part reads the fraction at the held instant
    function automatic real ideal_mark(input int fraction);
        real low;
        real high;
        real middle;
        real time_ns;
        time_ns = sample_cycles * CLOCK_PERIOD + hold_after_edge_ns - LAUNCH_NS;
        low = 10e6;
        high = 150e6;
        repeat (60) begin
            middle = (low + high) / 2.0;
            if (step_response(time_ns, middle) > fraction / 256.0) high = middle;
            else low = middle;
        end
        return middle;
    endfunction

    // Lag at which an ideal part at the search level reads the search fraction when frozen
    function automatic real lag_for_search_level(input int fraction);
        real low;
        real high;
        real middle;
        low = -1.0;
        high = 4.0;
        repeat (60) begin
            middle = (low + high) / 2.0;
            if (step_response(sample_cycles * CLOCK_PERIOD + FREEZE_INSTANT_NS - FREEZE_LAG_NS - middle,
                    SEARCH_LEVEL_HZ) > fraction / 256.0) low = middle;
            else high = middle;
        end
        return middle;
    endfunction

    initial begin
        early_check_cycles = dut.EARLY_CHECK_CYCLES;
        early_reads_high = dut.EARLY_READS_HIGH;
        high_check_cycles = dut.HIGH_CHECK_CYCLES;
        entry_cycles = dut.ENTRY_CYCLES;
        step_settle_cycles = dut.STEP_SETTLE_CYCLES;
        trial_settle_cycles = dut.TRIAL_SETTLE_CYCLES;
        sample_cycles = dut.SAMPLE_CYCLES;
        compare_cycles = dut.COMPARE_CYCLES;
        fraction_search = dut.R_SEARCH;
        fraction_fast = dut.R_FAST;
        fraction_slow = dut.R_SLOW;
        filter_delay_ns = lag_for_search_level(fraction_search);
        hold_after_edge_ns = LAUNCH_NS + FREEZE_INSTANT_NS - FREEZE_LAG_NS - filter_delay_ns;
        $display("levels: the freeze sees the filter %0.3f ns behind an ideal one", filter_delay_ns);
        search_mark_hz = ideal_mark(fraction_search);
        $display("levels: an ideal part reads the search level at %0.2f MHz, the fast limit at %0.2f MHz and the slow one at %0.2f MHz",
            search_mark_hz / 1e6, ideal_mark(fraction_fast) / 1e6, ideal_mark(fraction_slow) / 1e6);

        // Good parts at the cutoff, gain and offset corners
        run_test_part("nominal, 51.8 MHz", TRIM_CUTOFF_MHZ[4], 0.0, 0.0, 1'b1, 1'b0);
        run_test_part("cutoff 37 MHz", 37.0, 0.0, 0.0, 1'b1, 1'b0);
        run_test_part("cutoff 68 MHz", 68.0, 0.0, 0.0, 1'b1, 1'b0);
        run_test_part("37 MHz, -0.7 dB, -3 uA", 37.0, -0.7, -3.0, 1'b1, 1'b0);
        run_test_part("37 MHz, +0.7 dB, +3 uA", 37.0, 0.7, 3.0, 1'b1, 1'b0);
        run_test_part("50 MHz, -0.7 dB, -3 uA", 50.0, -0.7, -3.0, 1'b1, 1'b0);
        run_test_part("50 MHz, +0.7 dB, +3 uA", 50.0, 0.7, 3.0, 1'b1, 1'b0);
        run_test_part("68 MHz, -0.7 dB, -3 uA", 68.0, -0.7, -3.0, 1'b1, 1'b0);
        run_test_part("68 MHz, +0.7 dB, +3 uA", 68.0, 0.7, 3.0, 1'b1, 1'b0);

        // Parts that the test must reject
        run_test_part("settles at 8 uA (-8 uA offset)", 50.0, 0.0, -8.0, 1'b0, 1'b0);
        run_test_part("settles at 8.8 uA (-5.2 dB)", 50.0, -5.2, 0.0, 1'b0, 1'b0);
        run_test_part("settles at 24 uA (+8 uA offset)", 50.0, 0.0, 8.0, 1'b0, 1'b0);
        run_test_part("30 MHz settling at 23 uA, inside at 15 ns", 30.0, 0.0, 7.0, 1'b0, 1'b0);
        run_test_part("too slow, 12 MHz", 12.0, 0.0, 0.0, 1'b0, 1'b0);
        run_test_part("too slow, 19 MHz", 19.0, 0.0, 0.0, 1'b0, 1'b0);
        run_test_part("baseline at 11 uA", 50.0, -4.4, 11.0, 1'b0, 1'b0);
        run_test_part("above_hi stuck low", 50.0, 0.0, 0.0, 1'b0, 1'b1);

        // Searched parts whose cutoffs straddle the search level at codes c and c + 1
        for (int code = 0; code < 7; code++)
            run_search_part($sformatf("search level between codes %0d and %0d", code, code + 1),
                straddle_factor(code), 0.0, 0.0, code, 1'b1);

        // Offsets and gains leave the decision
        run_search_part("codes 3 and 4, -6 uA, below the measuring range", straddle_factor(3), 0.0, -6.0, 4, 1'b0);
        run_search_part("codes 3 and 4, +14 uA, above the measuring range", straddle_factor(3), 0.0, 14.0, 4, 1'b0);
        run_search_part("codes 3 and 4, no step", straddle_factor(3), -60.0, 0.0, 4, 1'b0);
        run_search_part("codes 3 and 4, -3 uA", straddle_factor(3), 0.0, -3.0, 3, 1'b1);
        run_search_part("codes 3 and 4, +3 uA", straddle_factor(3), 0.0, 3.0, 3, 1'b1);
        run_search_part("codes 3 and 4, +6 uA, -0.7 dB", straddle_factor(3), -0.7, 6.0, 3, 1'b1);
        run_search_part("codes 3 and 4, -0.7 dB", straddle_factor(3), -0.7, 0.0, 3, 1'b1);
        run_search_part("codes 3 and 4, +0.7 dB", straddle_factor(3), 0.7, 0.0, 3, 1'b1);
        run_search_part("codes 3 and 4, -0.7 dB, -3 uA", straddle_factor(3), -0.7, -3.0, 3, 1'b1);
        run_search_part("codes 3 and 4, +0.7 dB, -3 uA", straddle_factor(3), 0.7, -3.0, 3, 1'b1);
        run_search_part("codes 3 and 4, +0.7 dB, +3 uA", straddle_factor(3), 0.7, 3.0, 3, 1'b1);
        // Steps of 59 to 68 codes, so each level's fraction rounds both ways
        for (int span = 59; span <= 68; span++)
            run_search_part($sformatf("codes 3 and 4, a step of %0d codes", span), straddle_factor(3),
                20.0 * $log10(((16 + span + 0.5) * 2.0 * DAC_STEP_UA - PEDESTAL_UA) / STEP_UA), 0.0, 3, 1'b1);
        run_search_part("codes 5 and 6, -3 uA, +0.7 dB", straddle_factor(5), 0.7, -3.0, 5, 1'b1);
        run_search_part("codes 1 and 2, +3 uA, -0.7 dB", straddle_factor(1), -0.7, 3.0, 1, 1'b1);

        // Window parts at the ends of the trim range, and parts beyond it
        run_freeze_part("44 MHz at code 7", 1'b1, 44.0 / TRIM_CUTOFF_MHZ[7], 0.0, 0.0, 3'b011, 7, 1'b1, 1'b0, 1'b0);
        run_freeze_part("46 MHz at code 7", 1'b1, 46.0 / TRIM_CUTOFF_MHZ[7], 0.0, 0.0, 3'b011, 7, 1'b1, 1'b1, 1'b0);
        run_freeze_part("54 MHz at code 0", 1'b1, 54.0 / TRIM_CUTOFF_MHZ[0], 0.0, 0.0, 3'b011, 0, 1'b1, 1'b1, 1'b0);
        run_freeze_part("56 MHz at code 0", 1'b1, 56.0 / TRIM_CUTOFF_MHZ[0], 0.0, 0.0, 3'b011, 0, 1'b1, 1'b0, 1'b0);
        run_search_part("too slow, 40 MHz at code 7", 40.0 / TRIM_CUTOFF_MHZ[7], 0.0, 0.0, 7, 1'b0);
        run_search_part("too fast, 62 MHz at code 0", 62.0 / TRIM_CUTOFF_MHZ[0], 0.0, 0.0, 0, 1'b0);
        run_search_part("too slow with +3 uA, 40 MHz at code 7", 40.0 / TRIM_CUTOFF_MHZ[7], 0.0, 3.0, 7, 1'b0);
        run_search_part("too fast with -3 uA, 62 MHz at code 0", 62.0 / TRIM_CUTOFF_MHZ[0], 0.0, -3.0, 0, 1'b0);

        // The check input, at the pins' code
        run_freeze_part("check, 44 MHz at code 3", 1'b0, 44.0 / TRIM_CUTOFF_MHZ[3], 0.0, 0.0, 3'b011, 3, 1'b1, 1'b0, 1'b0);
        run_freeze_part("check, 46 MHz at code 3", 1'b0, 46.0 / TRIM_CUTOFF_MHZ[3], 0.0, 0.0, 3'b011, 3, 1'b1, 1'b1, 1'b0);
        run_freeze_part("check, 54 MHz at code 3", 1'b0, 54.0 / TRIM_CUTOFF_MHZ[3], 0.0, 0.0, 3'b011, 3, 1'b1, 1'b1, 1'b0);
        run_freeze_part("check, 56 MHz at code 3", 1'b0, 56.0 / TRIM_CUTOFF_MHZ[3], 0.0, 0.0, 3'b011, 3, 1'b1, 1'b0, 1'b0);
        run_freeze_part("check, codes 3 and 4 at code 4", 1'b0, straddle_factor(3), 0.0, 0.0, 3'b100, 4, 1'b0, 1'b1, 1'b0);
        run_freeze_part("check, 50 MHz at code 6, -3 uA", 1'b0, 50.0 / TRIM_CUTOFF_MHZ[6], 0.0, -3.0, 3'b110, 6, 1'b1, 1'b1, 1'b0);

        // A searched part in range whose high comparator is stuck low
        run_freeze_part("search, above_hi stuck low", 1'b1, straddle_factor(3), 0.0, 0.0, 3'b011, 3, 1'b0, 1'b0, 1'b1);

        // Reset in each phase, then a whole new run
        reset_in("reset in the search's entry", 1, PHASE_ENTRY, 6, 1'b1);
        reset_in("reset in the baseline measurement", 1, PHASE_BASELINE, 13, 1'b1);
        reset_in("reset in the step's settling", 1, PHASE_STEP_SETTLE, 4, 1'b1);
        reset_in("reset in the step measurement", 1, PHASE_STEP, 22, 1'b1);
        reset_in("reset in the level arithmetic", 1, PHASE_LEVELS, 5, 1'b1);
        reset_in("reset in the first search trial", 1, PHASE_SEARCH, 9, 1'b1);
        reset_in("reset in the last search trial", 1, PHASE_SEARCH, 38, 1'b1);
        reset_in("reset in the window check", 1, PHASE_WINDOW, 17, 1'b1);
        reset_in("reset in a check's step measurement", 2, PHASE_STEP, 9, 1'b1);
        reset_in("reset in a check's window check", 2, PHASE_WINDOW, 3, 1'b1);
        reset_in("reset in the test after a search", 1, PHASE_TEST, 18, 1'b1);
        reset_in("reset in the baseline", 0, PHASE_TEST, 4, 1'b1);
        reset_in("reset in the first step", 0, PHASE_TEST, 12, 1'b1);
        reset_in("reset in the high check", 0, PHASE_TEST, 18, 1'b1);
        reset_in("reset in the gap", 0, PHASE_TEST, 24, 1'b1);
        reset_in("reset in the second step", 0, PHASE_TEST, 30, 1'b1);
        reset_in("reset between the early sample and the verdict", 0, PHASE_TEST, 32, 1'b1);

        begin_part("reset after a FAIL", 50.0 / TRIM_CUTOFF_MHZ[4], 0.0, 8.0, 2.0, 3'b100);
        pulse_start();
        wait_verdict(1'b0);
        #1.0;
        assert_reset();
        release_reset();
        repeat (12) @(negedge clk);
        pulse_start();
        wait_verdict(1'b0);
        report(1'b0);

        begin_part("reset after a search's FAIL", 62.0 / TRIM_CUTOFF_MHZ[0], 0.0, 0.0, 2.0, 3'b011);
        pulse_search();
        wait_verdict(1'b0);
        #1.0;
        assert_reset();
        release_reset();
        repeat (12) @(negedge clk);
        pulse_search();
        wait_verdict(1'b0);
        report(1'b1);

        // Starts, searches and checks that must be ignored
        begin_part("search started twice, then a start, a check and a search after its verdict",
            straddle_factor(3), 0.0, 0.0, 2.0, 3'b011);
        pulse_search();
        wait_phase(PHASE_SEARCH, 20);
        pulse_search();
        wait_verdict(1'b1);
        pulse_start();
        pulse_check();
        pulse_search();
        repeat (250) @(negedge clk);
        wait_verdict(1'b1);
        report(1'b1);

        begin_part("start during a search", straddle_factor(5), 0.0, 0.0, 2.0, 3'b011);
        pulse_search();
        wait_phase(PHASE_BASELINE, 8);
        pulse_start();
        wait_verdict(1'b1);
        report(1'b1);

        begin_part("check during a search", straddle_factor(5), 0.0, 0.0, 2.0, 3'b011);
        pulse_search();
        wait_phase(PHASE_WINDOW, 2);
        pulse_check();
        wait_verdict(1'b1);
        report(1'b1);

        begin_part("search, start and check during a check", straddle_factor(3), 0.0, 0.0, 2.0, 3'b100);
        pulse_check();
        wait_phase(PHASE_STEP_SETTLE, 1);
        pulse_search();
        pulse_start();
        wait_phase(PHASE_WINDOW, 2);
        pulse_check();
        wait_verdict(1'b1);
        report(1'b1);

        begin_part("search and check after a test's verdict", straddle_factor(3), 0.0, 0.0, 2.0, 3'b100);
        pulse_start();
        wait_verdict(1'b1);
        pulse_search();
        pulse_check();
        repeat (250) @(negedge clk);
        wait_verdict(1'b1);
        report(1'b0);

        begin_part("search and check during a test", straddle_factor(3), 0.0, 0.0, 2.0, 3'b100);
        pulse_start();
        wait_phase(PHASE_TEST, 10);
        pulse_search();
        pulse_check();
        wait_verdict(1'b1);
        report(1'b0);

        begin_part("check after a check's FAIL", 44.0 / TRIM_CUTOFF_MHZ[3], 0.0, 0.0, 2.0, 3'b011);
        pulse_check();
        wait_verdict(1'b0);
        pulse_check();
        repeat (250) @(negedge clk);
        wait_verdict(1'b0);
        report(1'b1);

        begin_part("second start after a PASS", 50.0 / TRIM_CUTOFF_MHZ[4], 0.0, 0.0, 2.0, 3'b100);
        pulse_start();
        wait_verdict(1'b1);
        pulse_start();
        repeat (40) @(negedge clk);
        wait_verdict(1'b1);
        report(1'b0);

        begin_part("second start after a FAIL", 12.0 / TRIM_CUTOFF_MHZ[4], 0.0, 0.0, 2.0, 3'b100);
        pulse_start();
        wait_verdict(1'b0);
        pulse_start();
        repeat (40) @(negedge clk);
        wait_verdict(1'b0);
        report(1'b0);

        begin_part("start again in the first step", 50.0 / TRIM_CUTOFF_MHZ[4], 0.0, 0.0, 2.0, 3'b100);
        pulse_start();
        wait_phase(PHASE_TEST, 10);
        pulse_start();
        wait_verdict(1'b1);
        report(1'b0);

        begin_part("start held high", 50.0 / TRIM_CUTOFF_MHZ[4], 0.0, 0.0, 2.0, 3'b100);
        @(negedge clk);
        #0.5;
        start = 1'b1;
        wait_verdict(1'b1);
        repeat (40) @(negedge clk);
        start = 1'b0;
        repeat (10) @(negedge clk);
        wait_verdict(1'b1);
        report(1'b0);

        begin_part("start held high through a reset", 50.0 / TRIM_CUTOFF_MHZ[4], 0.0, 0.0, 2.0, 3'b100);
        @(negedge clk);
        #0.5;
        start = 1'b1;
        wait_verdict(1'b1);
        assert_reset();
        repeat (3) @(negedge clk);
        release_reset();
        repeat (60) @(negedge clk);
        check_cleared("after a reset with start held high");
        start = 1'b0;
        repeat (4) @(negedge clk);
        pulse_start();
        wait_verdict(1'b1);
        report(1'b0);

        begin_part("search held high through a reset", straddle_factor(3), 0.0, 0.0, 2.0, 3'b011);
        @(negedge clk);
        #0.7;
        search = 1'b1;
        wait_phase(PHASE_SEARCH, 3);
        assert_reset();
        repeat (3) @(negedge clk);
        release_reset();
        repeat (250) @(negedge clk);
        check_cleared("after a reset with search held high");
        search = 1'b0;
        repeat (4) @(negedge clk);
        pulse_search();
        wait_verdict(1'b1);
        report(1'b1);

        begin_part("check held high through a reset", straddle_factor(3), 0.0, 0.0, 2.0, 3'b100);
        @(negedge clk);
        #0.7;
        check = 1'b1;
        wait_phase(PHASE_STEP, 3);
        assert_reset();
        repeat (3) @(negedge clk);
        release_reset();
        repeat (250) @(negedge clk);
        check_cleared("after a reset with check held high");
        check = 1'b0;
        repeat (4) @(negedge clk);
        pulse_check();
        wait_verdict(1'b1);
        report(1'b1);

        // Trim pins followed without a search
        begin_part("trim pins at code 1, no search", 50.0 / TRIM_CUTOFF_MHZ[4], 0.0, 0.0, 2.0, 3'b001);
        pulse_start();
        wait_verdict(1'b1);
        report(1'b0);

        scenario = "end";
        checking = 1'b0;
        $display("scenarios = %0d", scenarios);
        $display("failures = %0d", failures);
        $display("seq_tb finished");
        $finish;
    end

    initial begin
        repeat (WATCHDOG_CYCLES) @(posedge clk);
        $display("seq_tb: stopped after %0d cycles", WATCHDOG_CYCLES);
        $finish;
    end

endmodule
