`timescale 1ns / 1ps

module leoslope_reset_tb;

    localparam real PERIOD = 250.0;
    localparam int RESET_HOLD = 4;
    localparam int START_CLOCK = 8;
    localparam int CLOCKS = 320;
    localparam int OUTPUTS = 9;

    // the comparator falls 20.5 clocks into the discharge of a short conversion
    localparam real FALL_NS = (128 + 20.5) * PERIOD;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        START = 1'b0;
    logic        LONG = 1'b0;
    logic        ZERO = 1'b0;
    logic        CMP = 1'b1;
    logic        rst;
    logic        int_en;
    logic        dis_en;
    logic [11:0] RESULT;
    logic        DONE;
    logic        BUSY;
    logic        OVR;
    logic        UDR;
    logic        ZVALID;

    leoslope_seq dut (
        .CLK    (CLK),
        .RST_N  (RST_N),
        .START  (START),
        .LONG   (LONG),
        .ZERO   (ZERO),
        .CMP    (CMP),
        .rst    (rst),
        .int_en (int_en),
        .dis_en (dis_en),
        .RESULT (RESULT),
        .DONE   (DONE),
        .BUSY   (BUSY),
        .OVR    (OVR),
        .UDR    (UDR),
        .ZVALID (ZVALID)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    always @(posedge int_en) begin
        #(FALL_NS);
        CMP = 1'b0;
    end

    always @(posedge rst)
        CMP = 1'b1;

    string names [OUTPUTS] = '{"rst", "int_en", "dis_en", "RESULT", "DONE", "BUSY", "OVR", "UDR", "ZVALID"};
    int    unknowns [OUTPUTS];

    task automatic tally;
        bit unknown [OUTPUTS];
        unknown = '{$isunknown(rst), $isunknown(int_en), $isunknown(dis_en), $isunknown(RESULT), $isunknown(DONE),
                    $isunknown(BUSY), $isunknown(OVR), $isunknown(UDR), $isunknown(ZVALID)};
        foreach (unknown[index])
            unknowns[index] += unknown[index];
    endtask

    initial begin
        int   total;
        int   conversions;
        logic last_done;

        foreach (unknowns[index])
            unknowns[index] = 0;
        conversions = 0;
        last_done = 1'b0;

        repeat (2) @(negedge CLK);
        RST_N = 1'b0;

        for (int clock = 1; clock <= CLOCKS; clock++) begin
            @(negedge CLK);
            tally();
            if (DONE === 1'b1 && last_done === 1'b0)
                conversions++;
            last_done = DONE;
            if (clock == RESET_HOLD)
                RST_N = 1'b1;
            START = (clock == START_CLOCK);
        end

        total = 0;
        foreach (unknowns[index]) begin
            total += unknowns[index];
            if (unknowns[index] > 0)
                $display("UNKNOWN %s = %0d", names[index], unknowns[index]);
        end
        $display("RESET clocks = %0d unknowns = %0d conversions = %0d", CLOCKS, total, conversions);
        $finish(0);
    end

endmodule
