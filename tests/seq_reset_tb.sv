`timescale 1ns/1ps

// Reset of banmira_seq in Icarus
module seq_reset_tb;

    localparam real CLOCK_PERIOD = 5.0;
    localparam int VERDICT_CYCLES = 60;
    localparam int SEARCH_CYCLES = 600;

    // Outputs waited for
    localparam int WAIT_INJECT = 0;
    localparam int WAIT_INJECT2 = 1;
    localparam int WAIT_FREEZE_EN = 2;
    localparam int WAIT_HOLD = 3;
    localparam int WAIT_TRIAL_LEVEL = 4;
    localparam int WAIT_TRIM_ZERO = 5;
    localparam int WAIT_SEARCH_DONE = 6;

    // rst_n starts high and every reset here is a falling edge, because Icarus
    // leaves the outputs unknown under a reset held low from time 0.
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic search = 1'b0;
    logic check = 1'b0;
    logic [2:0] trim_pins = 3'b101;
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

    // Stand-in analog side
    // The window follows inject and inject2, so the test reaches a PASS. The
    // freeze holds 8 uA above the pedestal without the step and 20 uA with it
    // (DAC codes 64 and 160), so both measurements are in range and a search
    // reads every trial fast, ends at code 0 and fails the fast limit.
    int held_code = 0;

    always @(inject) above_lo <= #2.7 (inject === 1'b1);
    always @(inject2) above_hi <= #2.7 (inject2 === 1'b1);
    always @(posedge hold) held_code = inject === 1'b1 ? 160 : 64;
    always @(hold or level or held_code) above_level <= #1.0 (hold === 1'b1 && level < held_code);

    string case_name = "power-up";
    int    unknowns = 0;
    int    failures = 0;
    bit    armed = 1'b0;

    // Every output bit, in the order of the messages below
    wire [19:0] outputs = {inject, inject2, test_en, freeze_en, hold, test_pass, test_fail, trim, level,
                           search_done, in_range};
    localparam string ORDER = "(inject inject2 test_en freeze_en hold test_pass test_fail trim level search_done in_range)";

    function automatic int unknown_outputs();
        int count;
        count = 0;
        for (int index = 0; index < $bits(outputs); index++)
            count += $isunknown(outputs[index]);
        return count;
    endfunction

    // Unknowns from the first reset on, at every output change and every falling clock edge
    always @(outputs) begin
        if (armed && unknown_outputs() > 0) begin
            unknowns += unknown_outputs();
            $display("unknown: %s: outputs %b %s at %0.3f ns", case_name, outputs, ORDER, $realtime);
        end
    end

    always @(negedge clk) begin
        if (armed && unknown_outputs() > 0) begin
            unknowns += unknown_outputs();
            $display("unknown: %s: outputs %b %s at %0.3f ns", case_name, outputs, ORDER, $realtime);
        end
    end

    // Every reset returns level to 0 and trim to the pins.
    task automatic expect_cleared(input string when);
        if (outputs !== {7'b0000000, trim_pins, 8'd0, 2'b00}) begin
            failures++;
            $display("miss: %s: outputs %b %s %s", case_name, outputs, ORDER, when);
        end
    endtask

    task automatic reset_now(input string name, input real width_ns);
        case_name = name;
        rst_n = 1'b0;
        // The first reset clears the power-up unknowns in an order that is up
        // to the simulator, so the count starts once that time step is over.
        #0.1;
        armed = 1'b1;
        expect_cleared("just after reset fell");
        #(width_ns - 0.1);
        expect_cleared("while reset was low");
        rst_n = 1'b1;
        repeat (3) begin
            @(negedge clk);
            expect_cleared("after reset rose");
        end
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
        start = 1'b0;
        search = 1'b0;
        check = 1'b0;
    endtask

    function automatic bit reached(input int which);
        case (which)
            WAIT_INJECT: return inject === 1'b1;
            WAIT_INJECT2: return inject2 === 1'b1;
            WAIT_FREEZE_EN: return freeze_en === 1'b1;
            WAIT_HOLD: return hold === 1'b1;
            WAIT_TRIAL_LEVEL: return level[0] === 1'b1;
            WAIT_TRIM_ZERO: return trim === 3'b000;
            default: return search_done === 1'b1;
        endcase
    endfunction

    // Up to the falling clock edge after the output reaches its state, then some more
    task automatic wait_output(input int which, input int extra_cycles);
        int waited;
        waited = 0;
        while (!reached(which) && waited < SEARCH_CYCLES) begin
            @(negedge clk);
            waited++;
        end
        if (!reached(which)) begin
            failures++;
            $display("miss: %s: output %0d never reached its state", case_name, which);
        end
        repeat (extra_cycles) @(negedge clk);
    endtask

    task automatic wait_verdict();
        int waited;
        waited = 0;
        while (test_pass !== 1'b1 && test_fail !== 1'b1 && waited < VERDICT_CYCLES) begin
            @(negedge clk);
            waited++;
        end
        if (test_pass !== 1'b1 || test_fail !== 1'b0) begin
            failures++;
            $display("miss: %s: no PASS (test_pass %b test_fail %b)", case_name, test_pass, test_fail);
        end
    endtask

    task automatic expect_search_fail();
        if (search_done !== 1'b1 || test_fail !== 1'b1 || trim !== 3'b000 || in_range !== 1'b0) begin
            failures++;
            $display("miss: %s: search_done %b, test_fail %b, trim %b, in_range %b after the search", case_name,
                search_done, test_fail, trim, in_range);
        end
    endtask

    initial begin
        // The first rising clock edge is at 2.5 ns.
        #1.0;
        reset_now("before the first clock", 11.0);

        // Test
        pulse(0);
        wait_output(WAIT_INJECT, 0);
        #1.2;
        reset_now("in the first step", 7.0);

        pulse(0);
        wait_output(WAIT_INJECT, 0);
        @(posedge clk);
        reset_now("on a clock edge", 9.0);

        pulse(0);
        wait_output(WAIT_INJECT, 0);
        #0.3;
        reset_now("a 0.5 ns pulse", 0.5);

        pulse(0);
        wait_output(WAIT_INJECT2, 1);
        #1.4;
        reset_now("in the high check", 6.0);

        pulse(0);
        wait_verdict();
        @(negedge clk);
        #1.7;
        reset_now("after the verdict", 7.0);

        // Search, in each of its phases
        pulse(1);
        wait_output(WAIT_FREEZE_EN, 5);
        #0.8;
        reset_now("in the search's entry", 6.0);

        pulse(1);
        wait_output(WAIT_HOLD, 10);
        #1.1;
        reset_now("in the baseline measurement", 6.0);

        pulse(1);
        wait_output(WAIT_INJECT, 3);
        #0.9;
        reset_now("in the step's settling", 6.0);

        pulse(1);
        wait_output(WAIT_INJECT, 12);
        #2.3;
        reset_now("in the step measurement", 6.0);

        // The step measurement ends 43 cycles after inject rises.
        pulse(1);
        wait_output(WAIT_INJECT, 47);
        #0.4;
        reset_now("in the level arithmetic", 6.0);

        pulse(1);
        wait_output(WAIT_TRIAL_LEVEL, 6);
        #1.3;
        reset_now("in a search trial", 6.0);

        pulse(1);
        wait_output(WAIT_TRIM_ZERO, 9);
        #2.1;
        reset_now("in the window check", 8.0);

        pulse(1);
        wait_output(WAIT_SEARCH_DONE, 1);
        expect_search_fail();
        #0.6;
        reset_now("after the search's verdict", 7.0);

        // Check
        pulse(2);
        wait_output(WAIT_INJECT, 20);
        #1.6;
        reset_now("in a check's step measurement", 6.0);

        pulse(2);
        wait_output(WAIT_TRIAL_LEVEL, 15);
        #0.7;
        reset_now("in a check's window check", 6.0);

        // The sequence must run again from the start after the last reset.
        case_name = "run after the resets";
        pulse(0);
        wait_verdict();
        repeat (5) @(negedge clk);

        $display("reset_unknowns = %0d", unknowns);
        $display("reset_failures = %0d", failures);
        $display("seq_reset_tb finished");
        $finish;
    end

endmodule
