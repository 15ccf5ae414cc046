`timescale 1ns / 1ps

// The kit's integrated clock gate as a function, for Icarus and the d_cosim
// build. The kit's own model is made of user primitives with timing
// notifiers, which the d_cosim build cannot read, so both simulators take
// this one. The flow leaves this file out and keeps the Liberty cell.
module sg13g2_lgcp_1 (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

    logic enable;

    // transparent while CLK is low
    always_latch
        if (!CLK)
            enable = GATE;

    assign GCLK = CLK & enable;

endmodule
