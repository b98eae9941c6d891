`timescale 1ns/1ps

// Reset of banmira_seq in Icarus
module seq_reset_tb;

    localparam real CLOCK_PERIOD = 5.0;
    localparam int VERDICT_CYCLES = 60;
    localparam int SEARCH_CYCLES = 600;

    // rst_n starts high and every reset here is a falling edge, because Icarus
    // leaves the outputs unknown under a reset held low from time 0.
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic search = 1'b0;
    logic [2:0] trim_pins = 3'b101;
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

    // A window that follows inject, so the sequence reaches a PASS and a
    // search reads every trial fast
    always @(inject) begin
        above_lo <= #2.7 (inject === 1'b1);
    end

    string case_name = "power-up";
    int    unknowns = 0;
    int    failures = 0;
    bit    armed = 1'b0;

    // Every output bit, in the order of the messages below
    wire [17:0] outputs = {inject, test_en, test_pass, test_fail, trim, ref_sel, search_done, in_range, ref_code};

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
            $display("unknown: %s: outputs %b (inject test_en test_pass test_fail trim ref_sel search_done in_range ref_code) at %0.3f ns",
                case_name, outputs, $realtime);
        end
    end

    always @(negedge clk) begin
        if (armed && unknown_outputs() > 0) begin
            unknowns += unknown_outputs();
            $display("unknown: %s: outputs %b (inject test_en test_pass test_fail trim ref_sel search_done in_range ref_code) at %0.3f ns",
                case_name, outputs, $realtime);
        end
    end

    task automatic expect_cleared(input string when);
        if (outputs !== {4'b0000, trim_pins, 3'b000, 2'b00, 6'd40}) begin
            failures++;
            $display("miss: %s: outputs %b (inject test_en test_pass test_fail trim ref_sel search_done in_range ref_code) %s",
                case_name, outputs, when);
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

    task automatic pulse_start();
        @(negedge clk);
        #0.5;
        start = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b0;
    endtask

    task automatic pulse_search();
        @(negedge clk);
        #0.5;
        search = 1'b1;
        repeat (3) @(negedge clk);
        search = 1'b0;
    endtask

    // Up to the first edge that selects the given reference for the low comparator
    task automatic wait_reference(input logic [2:0] select);
        int waited;
        waited = 0;
        while (ref_sel !== select && waited < SEARCH_CYCLES) begin
            @(negedge clk);
            waited++;
        end
        if (ref_sel !== select) begin
            failures++;
            $display("miss: %s: ref_sel never reached %b", case_name, select);
        end
    endtask

    task automatic wait_search_done();
        int waited;
        waited = 0;
        while (search_done !== 1'b1 && waited < SEARCH_CYCLES) begin
            @(negedge clk);
            waited++;
        end
        if (search_done !== 1'b1 || test_fail !== 1'b1 || trim !== 3'b000) begin
            failures++;
            $display("miss: %s: search_done %b, test_fail %b, trim %b after the search", case_name,
                search_done, test_fail, trim);
        end
    endtask

    task automatic wait_inject();
        int waited;
        waited = 0;
        while (inject !== 1'b1 && waited < VERDICT_CYCLES) begin
            @(negedge clk);
            waited++;
        end
        if (inject !== 1'b1) begin
            failures++;
            $display("miss: %s: inject never rose", case_name);
        end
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

    initial begin
        // The first rising clock edge is at 2.5 ns.
        #1.0;
        reset_now("before the first clock", 11.0);

        pulse_start();
        wait_inject();
        @(negedge clk);
        #1.2;
        reset_now("in the first step", 7.0);

        pulse_start();
        wait_inject();
        @(posedge clk);
        reset_now("on a clock edge", 9.0);

        pulse_start();
        wait_inject();
        @(negedge clk);
        #0.3;
        reset_now("a 0.5 ns pulse", 0.5);

        pulse_start();
        wait_verdict();
        @(negedge clk);
        #1.7;
        reset_now("after the verdict", 7.0);

        // Search trials, with a window that reads every trial fast, so the
        // search ends at code 0 and fails the fast limit
        pulse_search();
        wait_reference(3'b101);
        repeat (5) @(negedge clk);
        #0.9;
        reset_now("in a falling search trial", 6.0);

        pulse_search();
        wait_reference(3'b010);
        repeat (9) @(negedge clk);
        #2.1;
        reset_now("in the window check", 8.0);

        pulse_search();
        wait_search_done();
        @(negedge clk);
        #0.6;
        reset_now("after the search's verdict", 7.0);

        // The sequence must run again from the start after the last reset.
        case_name = "run after the resets";
        pulse_start();
        wait_verdict();
        repeat (5) @(negedge clk);

        $display("reset_unknowns = %0d", unknowns);
        $display("reset_failures = %0d", failures);
        $display("seq_reset_tb finished");
        $finish;
    end

endmodule
