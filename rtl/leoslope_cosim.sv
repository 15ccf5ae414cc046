`timescale 1ns / 1ps

// d_cosim maps the first node of a vector to its highest bit, so the
// instance lists din as [cmp zero long start rst_n clk] and dout from
// result[11] down to rst.
module leoslope_cosim (
    input  logic [5:0]  din,
    output logic [19:0] dout
);

    leoslope_seq sequencer (
        .CLK    (din[0]),
        .RST_N  (din[1]),
        .START  (din[2]),
        .LONG   (din[3]),
        .ZERO   (din[4]),
        .CMP    (din[5]),
        .rst    (dout[0]),
        .int_en (dout[1]),
        .dis_en (dout[2]),
        .DONE   (dout[3]),
        .BUSY   (dout[4]),
        .OVR    (dout[5]),
        .UDR    (dout[6]),
        .ZVALID (dout[7]),
        .RESULT (dout[19:8])
    );

endmodule
