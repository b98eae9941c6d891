`timescale 1ns/1ps

// d_cosim top level for banmira_seq
module banmira_seq_cosim (
    // d_cosim lists vector bits MSB first, so the XSPICE input list reads
    // [check search trim_pin2 trim_pin1 trim_pin0 above_level above_hi above_lo
    // start rst_n clk] and the output list [level7 .. level0 in_range
    // search_done hold freeze_en inject2 trim2 trim1 trim0 test_fail test_pass
    // test_en inject].
    input  wire [10:0] din,   // {check, search, trim_pins[2:0], above_level, above_hi, above_lo, start, rst_n, clk}
    output wire [19:0] dout   // {level[7:0], in_range, search_done, hold, freeze_en, inject2, trim[2:0], test_fail, test_pass, test_en, inject}
);

    banmira_seq sequencer (
        .clk(din[0]),
        .rst_n(din[1]),
        .start(din[2]),
        .above_lo(din[3]),
        .above_hi(din[4]),
        .above_level(din[5]),
        .trim_pins(din[8:6]),
        .search(din[9]),
        .check(din[10]),
        .inject(dout[0]),
        .test_en(dout[1]),
        .test_pass(dout[2]),
        .test_fail(dout[3]),
        .trim(dout[6:4]),
        .inject2(dout[7]),
        .freeze_en(dout[8]),
        .hold(dout[9]),
        .search_done(dout[10]),
        .in_range(dout[11]),
        .level(dout[19:12])
    );

endmodule
