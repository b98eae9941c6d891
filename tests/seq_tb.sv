`timescale 1ns/1ps

// Self-checking bench of banmira_seq with a behavioural filter and window comparator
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
    localparam int WATCHDOG_CYCLES = 80000;

    // Launch of inject, the typical clock-to-Q of sg13g2_dfrbpq_1 as in the co-simulation
    localparam real LAUNCH_NS = 0.22;

    // Search timing, as the sequencer's defaults
    localparam int SETTLE_CYCLES = 8;
    localparam int REF_SETTLE_CYCLES = 40;
    localparam int SEARCH_SAMPLE_HALF = 3;
    localparam int SAMPLE_READY_CYCLES = SEARCH_SAMPLE_HALF / 2 + 2 + SEARCH_SAMPLE_HALF % 2;
    // The comparator's 1.33 ns on a 2 uA/ns ramp plus the 0.68 ns by which the
    // transistor filter's step lags the ideal one, both at typical
    localparam real SEARCH_DELAY_NS = 2.01;
    localparam real TRIM_STEP = 1.2 ** (1.0 / 3.0);

    // Reference DAC codes, as the sequencer's defaults
    localparam real DAC_STEP_UA = 0.25;
    localparam int REF_TEST_CODE = 40;
    localparam int REF_SEARCH_CODE = 39;
    localparam int REF_FAST_CODE = 44;
    localparam int REF_SLOW_CODE = 28;
    localparam int REF_STEP_CODE = 64;

    // Cutoffs that the references mark at the default sample instant
    // The limits sit outside 45 and 55 MHz by the comparator's delay spread over
    // the corners, so that a part inside the window passes at the slowest one.
    localparam real SEARCH_CUTOFF_HZ = 51.5e6;
    localparam real FAST_LIMIT_HZ = 57.5e6;
    localparam real SLOW_LIMIT_HZ = 39e6;

    // Trials
    localparam int TRIAL_FALL_SEARCH = 3;
    localparam int TRIAL_FAST_RISE = 6;
    localparam int TRIAL_FAST_FALL = 7;
    localparam int TRIAL_SLOW_RISE = 8;
    localparam int TRIAL_SLOW_FALL = 9;

    // Misses reported once a scenario
    localparam int MISS_INJECT = 0;
    localparam int MISS_TEST_EN = 1;
    localparam int MISS_PASS = 2;
    localparam int MISS_FAIL = 3;
    localparam int MISS_ONE_HIGH = 4;
    localparam int MISS_BETWEEN_EDGES = 5;
    localparam int MISS_TRIM = 6;
    localparam int MISS_REF_SEL = 7;
    localparam int MISS_SEARCH_DONE = 8;
    localparam int MISS_IN_RANGE = 9;
    localparam int MISS_REF_CODE = 10;
    localparam int MISS_KINDS = 11;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic search = 1'b0;
    logic [2:0] trim_pins = 3'b100;
    logic above_lo = 1'b0;
    logic above_hi = 1'b0;
    wire  inject;
    wire  test_en;
    wire  test_pass;
    wire  test_fail;
    wire  [2:0] trim;
    wire  [2:0] ref_sel;
    wire  search_done;
    wire  in_range;
    wire  [5:0] ref_code;

    banmira_seq dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .search(search),
        .trim_pins(trim_pins),
        .above_lo(above_lo),
        .above_hi(above_hi),
        .inject(inject),
        .test_en(test_en),
        .test_pass(test_pass),
        .test_fail(test_fail),
        .trim(trim),
        .ref_sel(ref_sel),
        .search_done(search_done),
        .in_range(in_range),
        .ref_code(ref_code)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // Part under test
    // Each part carries the verdict that the test must give it, and the
    // reference model below has to agree with that as well as the design.
    // cutoff_hz is the cutoff at trim code 4, and each code moves it by a
    // factor of TRIM_STEP, so code 0 is 22% lower and code 7 20% higher.
    string scenario = "power-up";
    real   cutoff_hz = 50e6;
    real   gain = 1.0;
    real   offset_ua = 0.0;
    real   damping = 0.7071;
    real   comparator_delay_ns = 2.7;
    bit    part_passes = 1'b1;
    bit    part_searched = 1'b0;
    logic [2:0] predicted_code;
    bit    predicted_in_range;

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

    // Filter model
    // Each inject edge adds or removes one step response at the cutoff of the
    // trim code at that moment, evaluated in closed form. A step counts as
    // settled after 20 time constants of its envelope.
    real  step_time [MAX_STEPS];
    int   step_sign [MAX_STEPS];
    real  step_cutoff [MAX_STEPS];
    real  step_settled [MAX_STEPS];
    int   step_count = 0;
    int   first_live = 0;
    int   settled_sum = 0;
    logic inject_launched = 1'b0;
    logic inject_level = 1'b0;
    real  test_current_ua = 0.0;
    real  low_reference_ua = LOW_UA;
    logic low_raw = 1'b0;
    logic high_raw = 1'b0;

    function automatic real cutoff_at(input logic [2:0] code);
        return cutoff_hz * TRIM_STEP ** (real'(code) - 4.0);
    endfunction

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

    always @(inject) inject_launched <= #(LAUNCH_NS) inject;

    always @(inject_launched) begin
        if (inject_launched === 1'b1 && !inject_level) begin
            add_step(1);
            inject_level = 1'b1;
        end else if (inject_launched === 1'b0 && inject_level) begin
            add_step(-1);
            inject_level = 1'b0;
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

    function automatic real window_current(input real now);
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

    // Search references
    // Each level is the current of an ideal part at the marked cutoff at the
    // default sample instant, seen through the launch and the comparator delay,
    // rounded to the DAC step. A falling trial compares against the step less
    // the level.
    real search_level_ua;
    real fast_level_ua;
    real slow_level_ua;

    function automatic real seen_after_ns(input real delay_ns);
        return SEARCH_SAMPLE_HALF * CLOCK_PERIOD / 2.0 - LAUNCH_NS - delay_ns;
    endfunction

    function automatic real ideal_level_ua(input real cutoff);
        return STEP_UA * step_response(seen_after_ns(SEARCH_DELAY_NS), cutoff);
    endfunction

    task automatic check_level(input string name, input int code, input real cutoff);
        $display("%s reference: code %0d (%0.2f uA), ideal %0.3f uA at %0.1f MHz",
            name, code, code * DAC_STEP_UA, ideal_level_ua(cutoff), cutoff / 1e6);
        if (code != $rtoi(ideal_level_ua(cutoff) / DAC_STEP_UA + 0.5))
            miss(-1, $sformatf("the %s code is not the ideal level rounded to the DAC step", name));
    endtask

    initial begin
        search_level_ua = REF_SEARCH_CODE * DAC_STEP_UA;
        fast_level_ua = REF_FAST_CODE * DAC_STEP_UA;
        slow_level_ua = REF_SLOW_CODE * DAC_STEP_UA;
        check_level("search", REF_SEARCH_CODE, SEARCH_CUTOFF_HZ);
        check_level("fast limit", REF_FAST_CODE, FAST_LIMIT_HZ);
        check_level("slow limit", REF_SLOW_CODE, SLOW_LIMIT_HZ);
        if (REF_STEP_CODE * DAC_STEP_UA != STEP_UA || REF_TEST_CODE * DAC_STEP_UA != LOW_UA)
            miss(-1, "the step or test code does not match the bench's currents");
    end

    // The comparator sees the DAC's current, whatever the sequencer selects.
    function automatic real dac_ua(input logic [5:0] code);
        if ($isunknown(code)) return 0.0;
        return code * DAC_STEP_UA;
    endfunction

    // The model runs half a step off the clock grid, so no comparator edge
    // lands on a clock edge and the synchroniser never races the bench.
    // Far from both references it skips the steps in which the current
    // cannot reach one at the steepest slope of its live steps, which gives
    // the same comparator edges as evaluating every step.
    localparam int MAX_SKIP = 1000;
    localparam real STEEPEST_SLOPE = 0.46;

    bit model_dirty = 1'b1;
    int skip = 0;

    always @(inject_launched or ref_code or test_en) model_dirty = 1'b1;

    function automatic real distance(input real first, input real second);
        return first > second ? first - second : second - first;
    endfunction

    function automatic int steps_to_skip();
        real slope;
        real margin;
        if (test_en !== 1'b1 || first_live == step_count) return MAX_SKIP;
        slope = 0.0;
        for (int index = first_live; index < step_count; index++)
            slope += STEEPEST_SLOPE * 2.0 * PI * step_cutoff[index] * 1e-9;
        slope *= 1.1 * gain * STEP_UA;
        margin = distance(test_current_ua, low_reference_ua);
        if (distance(test_current_ua, HIGH_UA) < margin) margin = distance(test_current_ua, HIGH_UA);
        if (margin / (slope * MODEL_STEP) >= MAX_SKIP) return MAX_SKIP;
        return $rtoi(margin / (slope * MODEL_STEP)) - 1;
    endfunction

    initial begin
        #(MODEL_STEP / 2);
        forever begin
            if (model_dirty || skip <= 0) begin
                model_dirty = 1'b0;
                test_current_ua = (test_en === 1'b1) ? window_current($realtime) : 0.0;
                low_reference_ua = dac_ua(ref_code);
                low_raw = test_current_ua > low_reference_ua;
                high_raw = test_current_ua > HIGH_UA;
                skip = steps_to_skip();
            end else begin
                skip--;
            end
            #(MODEL_STEP);
        end
    end

    // Window comparator
    always @(low_raw) above_lo <= #(comparator_delay_ns) low_raw;
    always @(high_raw) above_hi <= #(comparator_delay_ns) high_raw;

    // Reference sequence
    // Edges count from the one that raises test_en, or from the one that sets
    // up the trial. A flag seen at edge N decides at edge N + 2, and so does a
    // rise of start or search. A search sample is taken by the bench itself.
    logic start_before;
    logic rise_one_ago;
    logic rise_two_ago;
    logic search_before;
    logic search_one_ago;
    logic search_two_ago;
    logic begin_run;
    logic begin_search;
    int   ref_edge;
    logic ref_running;
    logic ref_done;
    logic low_at_baseline;
    logic low_at_settled;
    logic high_at_settled;
    logic low_at_early;
    logic high_at_early;
    logic expect_inject;
    logic expect_test_en;
    logic expect_pass;
    logic expect_fail;

    int   trial_edge;
    int   ref_trial;
    logic ref_searched;
    logic ref_searching;
    logic ref_reading;
    logic ref_fast;
    logic ref_first_fast;
    logic ref_too_fast;
    logic ref_too_slow;
    logic [2:0] ref_trim;
    logic [2:0] ref_rise_code;
    logic [2:0] ref_fall_code;
    logic [2:0] expect_ref_sel;
    logic [5:0] expect_ref_code;
    logic expect_search_done;
    logic expect_in_range;
    logic [2:0] expect_trim;

    function automatic logic trial_falling(input int index);
        return (index >= TRIAL_FALL_SEARCH && index < TRIAL_FAST_RISE)
            || index == TRIAL_FAST_FALL || index == TRIAL_SLOW_FALL;
    endfunction

    function automatic logic [2:0] trial_reference(input int index);
        logic [1:0] level;
        if (index < TRIAL_FAST_RISE) level = 2'd1;
        else if (index < TRIAL_SLOW_RISE) level = 2'd2;
        else level = 2'd3;
        return {trial_falling(index), level};
    endfunction

    // A trial that changes the reference code settles longer
    function automatic int trial_settle(input int index);
        if ((index > 0 && index < TRIAL_FALL_SEARCH) || (index > TRIAL_FALL_SEARCH && index < TRIAL_FAST_RISE))
            return SETTLE_CYCLES;
        return REF_SETTLE_CYCLES;
    endfunction

    function automatic logic [5:0] trial_code(input int index);
        int level;
        if (index < TRIAL_FAST_RISE) level = REF_SEARCH_CODE;
        else if (index < TRIAL_SLOW_RISE) level = REF_FAST_CODE;
        else level = REF_SLOW_CODE;
        return 6'(trial_falling(index) ? REF_STEP_CODE - level : level);
    endfunction

    assign expect_trim = ref_searched ? ref_trim : trim_pins;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_before = 1'b1;
            rise_one_ago = 1'b0;
            rise_two_ago = 1'b0;
            search_before = 1'b1;
            search_one_ago = 1'b0;
            search_two_ago = 1'b0;
            ref_edge = -1;
            ref_running = 1'b0;
            ref_done = 1'b0;
            expect_inject = 1'b0;
            expect_test_en = 1'b0;
            expect_pass = 1'b0;
            expect_fail = 1'b0;
            trial_edge = -1;
            ref_trial = -1;
            ref_searched = 1'b0;
            ref_searching = 1'b0;
            ref_trim = 3'b000;
            expect_ref_sel = 3'b000;
            expect_ref_code = 6'(REF_TEST_CODE);
            expect_search_done = 1'b0;
            expect_in_range = 1'b0;
        end else begin
            begin_search = search_two_ago && !ref_searched && !ref_running && !ref_done;
            begin_run = rise_two_ago && !ref_running && !ref_searching && !ref_done && !begin_search;
            rise_two_ago = rise_one_ago;
            rise_one_ago = start && !start_before;
            start_before = start;
            search_two_ago = search_one_ago;
            search_one_ago = search && !search_before;
            search_before = search;

            if (begin_search) begin
                ref_searched = 1'b1;
                ref_searching = 1'b1;
                ref_trial = 0;
                trial_edge = 0;
                ref_trim = 3'b100;
                expect_test_en = 1'b1;
                expect_ref_sel = trial_reference(0);
                expect_ref_code = trial_code(0);
            end else if (begin_run) begin
                ref_running = 1'b1;
                ref_edge = 0;
                expect_test_en = 1'b1;
            end else if (ref_searching) begin
                trial_edge++;
                if (trial_edge == trial_settle(ref_trial)) begin
                    expect_inject = !trial_falling(ref_trial);
                    fork
                        begin
                            #(SEARCH_SAMPLE_HALF * CLOCK_PERIOD / 2.0);
                            ref_reading = above_lo;
                        end
                    join_none
                end
                if (trial_edge == trial_settle(ref_trial) + SAMPLE_READY_CYCLES) begin
                    ref_fast = trial_falling(ref_trial) ? !ref_reading : ref_reading;
                    if (ref_trial < TRIAL_FAST_RISE) begin
                        int bit_index;
                        bit_index = ref_trial < TRIAL_FALL_SEARCH ? 2 - ref_trial : 5 - ref_trial;
                        if (ref_fast) ref_trim[bit_index] = 1'b0;
                        if (bit_index > 0) ref_trim[bit_index - 1] = 1'b1;
                    end
                    case (ref_trial)
                        TRIAL_FALL_SEARCH - 1: begin
                            ref_rise_code = ref_trim;
                            ref_trim = 3'b100;
                        end
                        TRIAL_FAST_RISE - 1: begin
                            ref_fall_code = ref_trim;
                            ref_trim = 3'((ref_rise_code + ref_fall_code + 4'd1) >> 1);
                        end
                        TRIAL_FAST_RISE, TRIAL_SLOW_RISE: ref_first_fast = ref_fast;
                        TRIAL_FAST_FALL: ref_too_fast = ref_first_fast && ref_fast;
                        TRIAL_SLOW_FALL: ref_too_slow = !ref_first_fast && !ref_fast;
                        default: ;
                    endcase

                    if (ref_trial == TRIAL_SLOW_FALL) begin
                        ref_searching = 1'b0;
                        expect_search_done = 1'b1;
                        expect_in_range = !ref_too_fast && !ref_too_slow;
                        expect_inject = 1'b0;
                        expect_ref_sel = 3'b000;
                        expect_ref_code = 6'(REF_TEST_CODE);
                        trial_edge = -1;
                        if (expect_in_range) begin
                            ref_running = 1'b1;
                            ref_edge = 0;
                        end else begin
                            ref_done = 1'b1;
                            expect_test_en = 1'b0;
                            expect_fail = 1'b1;
                        end
                    end else begin
                        ref_trial++;
                        trial_edge = 0;
                        expect_inject = trial_falling(ref_trial);
                        expect_ref_sel = trial_reference(ref_trial);
                        expect_ref_code = trial_code(ref_trial);
                    end
                end
            end else if (ref_running) begin
                ref_edge++;
                case (ref_edge)
                    8: begin
                        low_at_baseline = !above_lo;
                        expect_inject = 1'b1;
                    end
                    16: begin
                        low_at_settled = !above_lo;
                        high_at_settled = above_hi;
                        expect_inject = 1'b0;
                    end
                    24: expect_inject = 1'b1;
                    27: begin
                        low_at_early = !above_lo;
                        high_at_early = above_hi;
                    end
                    29: begin
                        ref_running = 1'b0;
                        ref_done = 1'b1;
                        expect_inject = 1'b0;
                        expect_test_en = 1'b0;
                        expect_pass = low_at_baseline && !low_at_settled && !high_at_settled
                            && !low_at_early && !high_at_early;
                        expect_fail = !expect_pass;
                    end
                    default: ;
                endcase
            end
        end
    end

    // Search prediction from the closed-form step response
    // Settling left from earlier steps is neglected, so parts keep at least
    // 1% of cutoff from every decision.
    function automatic bit predicted_fast(input logic [2:0] code, input bit falling, input real level_ua);
        real fraction;
        fraction = step_response(seen_after_ns(comparator_delay_ns), cutoff_at(code));
        if (falling)
            return offset_ua + gain * STEP_UA * (1.0 - fraction) < STEP_UA - level_ua;
        return offset_ua + gain * STEP_UA * fraction > level_ua;
    endfunction

    function automatic logic [2:0] predicted_search(input bit falling);
        logic [2:0] code;
        code = 3'b000;
        for (int index = 2; index >= 0; index--) begin
            code[index] = 1'b1;
            if (predicted_fast(code, falling, search_level_ua)) code[index] = 1'b0;
        end
        return code;
    endfunction

    task automatic predict_search();
        logic [2:0] rise_code;
        logic [2:0] fall_code;
        bit too_fast;
        bit too_slow;
        rise_code = predicted_search(1'b0);
        fall_code = predicted_search(1'b1);
        predicted_code = 3'(({1'b0, rise_code} + {1'b0, fall_code} + 4'd1) >> 1);
        too_fast = predicted_fast(predicted_code, 1'b0, fast_level_ua)
            && predicted_fast(predicted_code, 1'b1, fast_level_ua);
        too_slow = !predicted_fast(predicted_code, 1'b0, slow_level_ua)
            && !predicted_fast(predicted_code, 1'b1, slow_level_ua);
        predicted_in_range = !too_fast && !too_slow;
    endtask

    // Output checks
    always @(negedge clk) begin
        if (checking) begin
            if (inject !== expect_inject)
                miss(MISS_INJECT, $sformatf("inject is %b, expected %b at edge %0d", inject, expect_inject, ref_edge));
            if (test_en !== expect_test_en)
                miss(MISS_TEST_EN, $sformatf("test_en is %b, expected %b at edge %0d", test_en, expect_test_en, ref_edge));
            if (test_pass !== expect_pass)
                miss(MISS_PASS, $sformatf("test_pass is %b, expected %b at edge %0d", test_pass, expect_pass, ref_edge));
            if (test_fail !== expect_fail)
                miss(MISS_FAIL, $sformatf("test_fail is %b, expected %b at edge %0d", test_fail, expect_fail, ref_edge));
            if (ref_done && !((test_pass === 1'b1 && test_fail === 1'b0) || (test_pass === 1'b0 && test_fail === 1'b1)))
                miss(MISS_ONE_HIGH, $sformatf("test_pass %b and test_fail %b after the verdict", test_pass, test_fail));
            if (trim !== expect_trim)
                miss(MISS_TRIM, $sformatf("trim is %b, expected %b in trial %0d at edge %0d", trim, expect_trim, ref_trial, trial_edge));
            if (ref_sel !== expect_ref_sel)
                miss(MISS_REF_SEL, $sformatf("ref_sel is %b, expected %b in trial %0d at edge %0d", ref_sel, expect_ref_sel, ref_trial, trial_edge));
            if (ref_code !== expect_ref_code)
                miss(MISS_REF_CODE, $sformatf("ref_code is %0d, expected %0d in trial %0d at edge %0d", ref_code, expect_ref_code, ref_trial, trial_edge));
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

    always @(inject or test_en or test_pass or test_fail or trim or ref_sel or search_done or in_range or ref_code) begin
        if (checking && $realtime != last_rise && $realtime != last_reset && $realtime != last_pins)
            miss(MISS_BETWEEN_EDGES, "an output changed away from a clock edge or a reset");
    end

    // Stimulus
    task automatic check_cleared(input string when);
        if (inject !== 1'b0 || test_en !== 1'b0 || test_pass !== 1'b0 || test_fail !== 1'b0)
            miss(-1, $sformatf("outputs %b%b%b%b (inject test_en test_pass test_fail) just after %s",
                inject, test_en, test_pass, test_fail, when));
        if (trim !== trim_pins || ref_sel !== 3'b000 || search_done !== 1'b0 || in_range !== 1'b0
                || ref_code !== 6'(REF_TEST_CODE))
            miss(-1, $sformatf("trim %b (pins %b), ref_sel %b, search_done %b, in_range %b, ref_code %0d just after %s",
                trim, trim_pins, ref_sel, search_done, in_range, ref_code, when));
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

    // The part is swapped under reset, so the filter model starts from rest.
    task automatic begin_part(input string name, input real cutoff_mhz, input real gain_db,
                              input real offset, input real delay_ns, input bit passes);
        @(negedge clk);
        #1.0;
        assert_reset();
        scenario = name;
        scenarios++;
        for (int kind = 0; kind < MISS_KINDS; kind++) reported[kind] = 1'b0;
        cutoff_hz = cutoff_mhz * 1e6;
        gain = 10.0 ** (gain_db / 20.0);
        offset_ua = offset;
        comparator_delay_ns = delay_ns;
        part_passes = passes;
        part_searched = 1'b0;
        trim_pins = 3'b100;
        step_count = 0;
        first_live = 0;
        settled_sum = 0;
        checking = 1'b1;
        release_reset();
        repeat (2) @(negedge clk);
    endtask

    task automatic pulse_start();
        @(negedge clk);
        #0.5;
        start = 1'b1;
        repeat (3) @(negedge clk);
        #0.5;
        start = 1'b0;
    endtask

    task automatic pulse_search();
        @(negedge clk);
        #0.7;
        search = 1'b1;
        repeat (3) @(negedge clk);
        #0.7;
        search = 1'b0;
    endtask

    task automatic wait_edge(input int edge_number);
        int waited;
        waited = 0;
        while (ref_edge != edge_number && waited < VERDICT_CYCLES) begin
            @(negedge clk);
            waited++;
        end
        if (ref_edge != edge_number)
            miss(-1, $sformatf("the sequence never reached edge %0d", edge_number));
    endtask

    task automatic wait_trial(input int trial_number, input int edge_number);
        int waited;
        waited = 0;
        while (!(ref_trial == trial_number && trial_edge == edge_number) && waited < VERDICT_CYCLES) begin
            @(negedge clk);
            waited++;
        end
        if (ref_trial != trial_number || trial_edge != edge_number)
            miss(-1, $sformatf("the search never reached edge %0d of trial %0d", edge_number, trial_number));
    endtask

    task automatic wait_verdict();
        int waited;
        waited = 0;
        while (!ref_done && waited < VERDICT_CYCLES) begin
            @(negedge clk);
            waited++;
        end
        if (!ref_done) begin
            miss(-1, "no verdict");
        end else begin
            repeat (4) @(negedge clk);
            if (expect_pass !== part_passes)
                miss(-1, $sformatf("the reference model gives %s for a part that should %s",
                    expect_pass ? "PASS" : "FAIL", part_passes ? "pass" : "fail"));
            if (test_pass !== part_passes || test_fail !== !part_passes)
                miss(-1, $sformatf("verdict test_pass %b test_fail %b for a part that should %s",
                    test_pass, test_fail, part_passes ? "pass" : "fail"));
            if (part_searched) begin
                if (ref_trim !== predicted_code || expect_in_range !== predicted_in_range)
                    miss(-1, $sformatf("the bench's sequence finds code %0d, in_range %b, and the closed form %0d, %b",
                        ref_trim, expect_in_range, predicted_code, predicted_in_range));
                if (predicted_in_range !== part_passes)
                    miss(-1, $sformatf("the closed form gives in_range %b for a part that should %s",
                        predicted_in_range, part_passes ? "pass" : "fail"));
                if (trim !== predicted_code || in_range !== predicted_in_range || search_done !== 1'b1)
                    miss(-1, $sformatf("trim %0d, in_range %b, search_done %b, predicted code %0d and in_range %b",
                        trim, in_range, search_done, predicted_code, predicted_in_range));
            end
        end
    endtask

    task automatic run_part(input string name, input real cutoff_mhz, input real gain_db,
                            input real offset, input real delay_ns, input bit passes);
        begin_part(name, cutoff_mhz, gain_db, offset, delay_ns, passes);
        pulse_start();
        wait_verdict();
    endtask

    // Searched parts hold trim code 3 on the pins, which the search must override.
    task automatic begin_search_part(input string name, input real cutoff_mhz, input real offset,
                                     input bit passes);
        begin_part(name, cutoff_mhz, 0.0, offset, SEARCH_DELAY_NS, passes);
        part_searched = 1'b1;
        trim_pins = 3'b011;
        predict_search();
    endtask

    task automatic run_search_part(input string name, input real cutoff_mhz, input real offset,
                                   input bit passes);
        begin_search_part(name, cutoff_mhz, offset, passes);
        pulse_search();
        wait_verdict();
        $display("search: %s: codes %0d rising, %0d falling, %0d found (%0.1f MHz), in_range %b, %s",
            name, ref_rise_code, ref_fall_code, trim, cutoff_at(trim) / 1e6, in_range,
            test_pass === 1'b1 ? "PASS" : "FAIL");
    endtask

    // Each part at offsets of 0, +3 and -3 uA
    task automatic run_search_offsets(input string name, input real cutoff_mhz,
                                      input bit passes, input bit passes_with_offset);
        run_search_part($sformatf("%s", name), cutoff_mhz, 0.0, passes);
        run_search_part($sformatf("%s, +3 uA", name), cutoff_mhz, 3.0, passes_with_offset);
        run_search_part($sformatf("%s, -3 uA", name), cutoff_mhz, -3.0, passes_with_offset);
    endtask

    // Reset in a trial, then a full search
    task automatic reset_in_trial(input string name, input int trial_number, input int edge_number);
        begin_search_part(name, 50.0, 0.0, 1'b1);
        pulse_search();
        wait_trial(trial_number, edge_number);
        #1.0;
        assert_reset();
        release_reset();
        repeat (12) @(negedge clk);
        pulse_search();
        wait_verdict();
    endtask

    // Reset between edge_number and the next edge, then a full run
    task automatic reset_during(input string name, input int edge_number);
        begin_part(name, 50.0, 0.0, 0.0, 2.7, 1'b1);
        pulse_start();
        wait_edge(edge_number);
        #1.0;
        assert_reset();
        release_reset();
        repeat (12) @(negedge clk);
        pulse_start();
        wait_verdict();
    endtask

    initial begin
        // Good parts at the cutoff, gain and offset corners
        run_part("nominal 50 MHz", 50.0, 0.0, 0.0, 2.7, 1'b1);
        run_part("cutoff 37 MHz", 37.0, 0.0, 0.0, 2.7, 1'b1);
        run_part("cutoff 68 MHz", 68.0, 0.0, 0.0, 2.7, 1'b1);
        run_part("37 MHz, -0.7 dB, -3 uA, slow comparator", 37.0, -0.7, -3.0, 3.2, 1'b1);
        run_part("37 MHz, +0.7 dB, +3 uA, fast comparator", 37.0, 0.7, 3.0, 2.3, 1'b1);
        run_part("50 MHz, -0.7 dB, -3 uA, slow comparator", 50.0, -0.7, -3.0, 3.2, 1'b1);
        run_part("50 MHz, +0.7 dB, +3 uA, fast comparator", 50.0, 0.7, 3.0, 2.3, 1'b1);
        run_part("68 MHz, -0.7 dB, -3 uA, slow comparator", 68.0, -0.7, -3.0, 3.2, 1'b1);
        run_part("68 MHz, +0.7 dB, +3 uA, fast comparator", 68.0, 0.7, 3.0, 2.3, 1'b1);

        // Parts that the test must reject
        run_part("settles at 8 uA (-8 uA offset)", 50.0, 0.0, -8.0, 2.7, 1'b0);
        run_part("settles at 8.8 uA (-5.2 dB)", 50.0, -5.2, 0.0, 2.7, 1'b0);
        run_part("settles at 24 uA (+8 uA offset)", 50.0, 0.0, 8.0, 2.7, 1'b0);
        run_part("30 MHz settling at 23 uA, inside at 15 ns", 30.0, 0.0, 7.0, 2.7, 1'b0);
        run_part("too slow, 12 MHz", 12.0, 0.0, 0.0, 2.7, 1'b0);
        run_part("too slow, 19 MHz", 19.0, 0.0, 0.0, 2.7, 1'b0);
        run_part("baseline at 11 uA", 50.0, -4.4, 11.0, 2.7, 1'b0);

        // Reset at each phase, then a full run
        reset_during("reset in the baseline", 4);
        reset_during("reset in the first step", 12);
        reset_during("reset in the gap", 20);
        reset_during("reset in the second step", 25);
        reset_during("reset between the early sample and the verdict", 28);

        begin_part("reset after a FAIL", 50.0, 0.0, 8.0, 2.7, 1'b0);
        pulse_start();
        wait_verdict();
        #1.0;
        assert_reset();
        release_reset();
        repeat (12) @(negedge clk);
        pulse_start();
        wait_verdict();

        // Starts that must be ignored
        begin_part("second start after a PASS", 50.0, 0.0, 0.0, 2.7, 1'b1);
        pulse_start();
        wait_verdict();
        pulse_start();
        repeat (40) @(negedge clk);
        wait_verdict();

        begin_part("second start after a FAIL", 12.0, 0.0, 0.0, 2.7, 1'b0);
        pulse_start();
        wait_verdict();
        pulse_start();
        repeat (40) @(negedge clk);
        wait_verdict();

        begin_part("start again in the first step", 50.0, 0.0, 0.0, 2.7, 1'b1);
        pulse_start();
        wait_edge(10);
        pulse_start();
        wait_verdict();

        begin_part("start held high", 50.0, 0.0, 0.0, 2.7, 1'b1);
        @(negedge clk);
        #0.5;
        start = 1'b1;
        wait_verdict();
        repeat (40) @(negedge clk);
        start = 1'b0;
        repeat (10) @(negedge clk);
        wait_verdict();

        begin_part("start held high through a reset", 50.0, 0.0, 0.0, 2.7, 1'b1);
        @(negedge clk);
        #0.5;
        start = 1'b1;
        wait_verdict();
        assert_reset();
        repeat (3) @(negedge clk);
        release_reset();
        repeat (60) @(negedge clk);
        check_cleared("after a reset with start held high");
        start = 1'b0;
        repeat (4) @(negedge clk);
        pulse_start();
        wait_verdict();

        // Searched parts, named by their cutoff at code 4
        run_search_offsets("typical part, 50 MHz", 50.0, 1'b1, 1'b1);
        run_search_offsets("slow part, 45 MHz", 45.0, 1'b1, 1'b1);
        run_search_offsets("fast part, 56 MHz", 56.0, 1'b1, 1'b1);
        run_search_offsets("64 MHz, ends at code 0", 64.0, 1'b1, 1'b1);
        run_search_offsets("40.1 MHz, ends at code 7", 40.1, 1'b1, 1'b1);
        run_search_offsets("75 MHz, too fast at code 0", 75.0, 1'b0, 1'b1);
        run_search_offsets("31 MHz, too slow at code 7", 31.0, 1'b0, 1'b1);

        // Reset in a trial of each kind, then a full search
        reset_in_trial("reset in the rising search", 1, 10);
        reset_in_trial("reset in the falling search", 4, 9);
        reset_in_trial("reset in the window check", 7, 3);

        // Starts and searches that must be ignored
        begin_search_part("search started twice, then a start and a search after its verdict", 50.0, 0.0, 1'b1);
        pulse_search();
        wait_trial(2, 5);
        pulse_search();
        wait_verdict();
        pulse_start();
        pulse_search();
        repeat (200) @(negedge clk);
        wait_verdict();

        begin_search_part("start during a search", 56.0, 0.0, 1'b1);
        pulse_search();
        wait_trial(4, 2);
        pulse_start();
        wait_verdict();

        begin_part("search after a verdict", 50.0, 0.0, 0.0, 2.7, 1'b1);
        pulse_start();
        wait_verdict();
        pulse_search();
        repeat (200) @(negedge clk);
        wait_verdict();

        begin_part("search during a test", 50.0, 0.0, 0.0, 2.7, 1'b1);
        pulse_start();
        wait_edge(10);
        pulse_search();
        wait_verdict();

        begin_search_part("search held high through a reset", 50.0, 0.0, 1'b1);
        @(negedge clk);
        #0.7;
        search = 1'b1;
        wait_trial(3, 1);
        assert_reset();
        repeat (3) @(negedge clk);
        release_reset();
        repeat (200) @(negedge clk);
        check_cleared("after a reset with search held high");
        search = 1'b0;
        repeat (4) @(negedge clk);
        pulse_search();
        wait_verdict();

        // Trim pins followed without a search
        begin_part("trim pins at code 1, no search", 50.0, 0.0, 0.0, 2.7, 1'b1);
        trim_pins = 3'b001;
        pulse_start();
        wait_verdict();

        scenario = "end";
        checking = 1'b0;
        $display("scenarios run: %0d", scenarios);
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
