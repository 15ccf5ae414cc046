`timescale 1ns / 1ps

module leoslope_activity_tb;

    localparam real PERIOD = 250.0;
    localparam int RESET_HOLD = 3;
    localparam int INTEGRATE_CLOCKS = 2048;
    localparam int WATCHDOG_CLOCKS = 3000;

    localparam int CONVERSIONS = 4;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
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

    // comparator, falling a zero and then a sweep up to about 100 nA into
    // the discharge
    real fall_clocks [CONVERSIONS] = '{61.5, 95.5, 180.5, 266.5};
    real fall_ns = 0.0;

    always @(posedge int_en) begin
        #(fall_ns);
        CMP = 1'b0;
    end

    always @(posedge rst)
        CMP = 1'b1;

    initial begin
        string path;
        int    clocks;
        int    done;

        if (!$value$plusargs("vcd=%s", path))
            $fatal(1, "no +vcd=FILE");
        $dumpfile(path);
        $dumpvars(0, dut);

        repeat (RESET_HOLD) @(negedge CLK);
        RST_N = 1'b1;
        @(negedge CLK);

        // each START follows the last DONE on the next clock
        clocks = 0;
        done = 0;
        for (int index = 0; index < CONVERSIONS; index++) begin
            fall_ns = (INTEGRATE_CLOCKS + fall_clocks[index]) * PERIOD;
            START = 1'b1;
            LONG = 1'b1;
            ZERO = (index == 0);
            @(negedge CLK);
            clocks++;
            START = 1'b0;
            LONG = 1'b0;
            ZERO = 1'b0;

            for (int clock = 0; DONE !== 1'b1; clock++) begin
                if (clock == WATCHDOG_CLOCKS)
                    $fatal(1, "conversion %0d never ends", index);
                @(negedge CLK);
                clocks++;
            end
            if (OVR !== 1'b0 || UDR !== 1'b0 || ZVALID !== 1'b1)
                $fatal(1, "conversion %0d ends with OVR %b, UDR %b, ZVALID %b", index, OVR, UDR, ZVALID);
            done++;
        end

        $dumpflush;
        $display("ACTIVITY conversions = %0d clocks = %0d result = %0d", done, clocks, RESULT);
        $finish(0);
    end

endmodule
