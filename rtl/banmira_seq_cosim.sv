`timescale 1ns/1ps

// d_cosim top level for banmira_seq
module banmira_seq_cosim (
    // d_cosim lists vector bits MSB first, so the XSPICE input list reads
    // [above_hi above_lo start rst_n clk] and the output list
    // [test_fail test_pass test_en inject].
    input  wire [4:0] din,   // {above_hi, above_lo, start, rst_n, clk}
    output wire [3:0] dout   // {test_fail, test_pass, test_en, inject}
);

    banmira_seq sequencer (
        .clk(din[0]),
        .rst_n(din[1]),
        .start(din[2]),
        .above_lo(din[3]),
        .above_hi(din[4]),
        .inject(dout[0]),
        .test_en(dout[1]),
        .test_pass(dout[2]),
        .test_fail(dout[3])
    );

endmodule
