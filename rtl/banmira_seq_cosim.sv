`timescale 1ns/1ps

// d_cosim top level for banmira_seq
module banmira_seq_cosim (
    // d_cosim lists vector bits MSB first, so the XSPICE input list reads
    // [search trim_pin2 trim_pin1 trim_pin0 above_hi above_lo start rst_n clk]
    // and the output list [ref_code5 .. ref_code0 in_range search_done ref_sel2
    // ref_sel1 ref_sel0 trim2 trim1 trim0 test_fail test_pass test_en inject].
    input  wire [8:0]  din,   // {search, trim_pins[2:0], above_hi, above_lo, start, rst_n, clk}
    output wire [17:0] dout   // {ref_code[5:0], in_range, search_done, ref_sel[2:0], trim[2:0], test_fail, test_pass, test_en, inject}
);

    banmira_seq sequencer (
        .clk(din[0]),
        .rst_n(din[1]),
        .start(din[2]),
        .above_lo(din[3]),
        .above_hi(din[4]),
        .trim_pins(din[7:5]),
        .search(din[8]),
        .inject(dout[0]),
        .test_en(dout[1]),
        .test_pass(dout[2]),
        .test_fail(dout[3]),
        .trim(dout[6:4]),
        .ref_sel(dout[9:7]),
        .search_done(dout[10]),
        .in_range(dout[11]),
        .ref_code(dout[17:12])
    );

endmodule
