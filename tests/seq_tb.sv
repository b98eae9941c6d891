`timescale 1ns/1ps

// Self-checking bench of banmira_seq with a behavioural filter and window comparator
module seq_tb;

    localparam real PI = 3.141592653589793;
    localparam real CLOCK_PERIOD = 5.0;
    localparam real MODEL_STEP = 0.01;
    localparam real STEP_UA = 16.0;
    localparam real LOW_UA = 10.0;
    localparam real HIGH_UA = 22.0;
    localparam int MAX_STEPS = 64;
    localparam int VERDICT_CYCLES = 60;
    localparam int WATCHDOG_CYCLES = 20000;

    // Misses reported once a scenario
    localparam int MISS_INJECT = 0;
    localparam int MISS_TEST_EN = 1;
    localparam int MISS_PASS = 2;
    localparam int MISS_FAIL = 3;
    localparam int MISS_ONE_HIGH = 4;
    localparam int MISS_BETWEEN_EDGES = 5;
    localparam int MISS_KINDS = 6;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic above_lo = 1'b0;
    logic above_hi = 1'b0;
    wire  inject;
    wire  test_en;
    wire  test_pass;
    wire  test_fail;

    banmira_seq dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .above_lo(above_lo),
        .above_hi(above_hi),
        .inject(inject),
        .test_en(test_en),
        .test_pass(test_pass),
        .test_fail(test_fail)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // Part under test
    // Each part carries the verdict that the test must give it, and the
    // reference model below has to agree with that as well as the design.
    string scenario = "power-up";
    real   cutoff_hz = 50e6;
    real   gain = 1.0;
    real   offset_ua = 0.0;
    real   damping = 0.7071;
    real   comparator_delay_ns = 2.7;
    bit    part_passes = 1'b1;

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
    // Each inject edge adds or removes one step response, evaluated in closed form.
    real  step_time [MAX_STEPS];
    int   step_sign [MAX_STEPS];
    int   step_count = 0;
    logic inject_level = 1'b0;
    real  test_current_ua = 0.0;
    logic low_raw = 1'b0;
    logic high_raw = 1'b0;

    task automatic add_step(input int sign);
        if (step_count == MAX_STEPS) begin
            miss(-1, "the filter model ran out of steps");
        end else begin
            step_time[step_count] = $realtime;
            step_sign[step_count] = sign;
            step_count++;
        end
    endtask

    always @(inject) begin
        if (inject === 1'b1 && !inject_level) begin
            add_step(1);
            inject_level = 1'b1;
        end else if (inject === 1'b0 && inject_level) begin
            add_step(-1);
            inject_level = 1'b0;
        end
    end

    function automatic real step_response(input real time_ns);
        real omega;
        real omega_d;
        real root;
        if (time_ns <= 0.0) return 0.0;
        omega = 2.0 * PI * cutoff_hz * 1e-9;
        root = $sqrt(1.0 - damping * damping);
        omega_d = omega * root;
        return 1.0 - $exp(-damping * omega * time_ns)
            * ($cos(omega_d * time_ns) + damping / root * $sin(omega_d * time_ns));
    endfunction

    function automatic real window_current(input real now);
        real sum;
        sum = 0.0;
        for (int index = 0; index < step_count; index++)
            sum += step_sign[index] * step_response(now - step_time[index]);
        return offset_ua + gain * STEP_UA * sum;
    endfunction

    // The model runs half a step off the clock grid, so no comparator edge
    // lands on a clock edge and the synchroniser never races the bench.
    initial begin
        #(MODEL_STEP / 2);
        forever begin
            test_current_ua = (test_en === 1'b1) ? window_current($realtime) : 0.0;
            low_raw = test_current_ua > LOW_UA;
            high_raw = test_current_ua > HIGH_UA;
            #(MODEL_STEP);
        end
    end

    // Window comparator
    always @(low_raw) above_lo <= #(comparator_delay_ns) low_raw;
    always @(high_raw) above_hi <= #(comparator_delay_ns) high_raw;

    // Reference sequence
    // Edges count from the one that raises test_en. A flag seen at edge N
    // decides at edge N + 2, and so does a rise of start.
    logic start_before;
    logic rise_one_ago;
    logic rise_two_ago;
    logic begin_run;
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

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_before = 1'b1;
            rise_one_ago = 1'b0;
            rise_two_ago = 1'b0;
            ref_edge = -1;
            ref_running = 1'b0;
            ref_done = 1'b0;
            expect_inject = 1'b0;
            expect_test_en = 1'b0;
            expect_pass = 1'b0;
            expect_fail = 1'b0;
        end else begin
            begin_run = rise_two_ago && !ref_running && !ref_done;
            rise_two_ago = rise_one_ago;
            rise_one_ago = start && !start_before;
            start_before = start;

            if (begin_run) begin
                ref_running = 1'b1;
                ref_edge = 0;
                expect_test_en = 1'b1;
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
        end
    end

    realtime last_rise = -1.0;
    realtime last_reset = -1.0;

    always @(posedge clk) last_rise = $realtime;
    always @(negedge rst_n) last_reset = $realtime;

    always @(inject or test_en or test_pass or test_fail) begin
        if (checking && $realtime != last_rise && $realtime != last_reset)
            miss(MISS_BETWEEN_EDGES, "an output changed away from a clock edge or a reset");
    end

    // Stimulus
    task automatic check_cleared(input string when);
        if (inject !== 1'b0 || test_en !== 1'b0 || test_pass !== 1'b0 || test_fail !== 1'b0)
            miss(-1, $sformatf("outputs %b%b%b%b (inject test_en test_pass test_fail) just after %s",
                inject, test_en, test_pass, test_fail, when));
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
        step_count = 0;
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
        end
    endtask

    task automatic run_part(input string name, input real cutoff_mhz, input real gain_db,
                            input real offset, input real delay_ns, input bit passes);
        begin_part(name, cutoff_mhz, gain_db, offset, delay_ns, passes);
        pulse_start();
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
