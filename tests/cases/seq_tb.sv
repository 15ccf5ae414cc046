`timescale 1ns / 1ps

module seq_tb;

    localparam real PERIOD = 250.0;
    localparam int LATENCY = 3;
    localparam int SHORT_TIMEOUT = 160;
    localparam int LONG_TIMEOUT = 300;
    localparam int WATCHDOG_CLOCKS = 4000;

    // comparator models besides a fall after N clocks
    localparam int NEVER = -1;
    localparam int LOW = -2;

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

    string case_name;
    int    checks = 0;
    int    failures = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s at %t", case_name, what, $realtime);
        end
    endtask

    task automatic check_value(input int got, input int expected, input string what);
        checks++;
        if (got != expected) begin
            failures++;
            $display("FAIL %s: %s is %0d, expected %0d at %t", case_name, what, got, expected, $realtime);
        end
    endtask

    // phase lengths, sampled between clock edges
    int reset_clocks;
    int integrate_clocks;
    int discharge_clocks;

    always @(negedge CLK) begin
        if (BUSY && rst)
            reset_clocks++;
        if (int_en)
            integrate_clocks++;
        if (dis_en)
            discharge_clocks++;
        if (RST_N) begin
            if (rst && int_en || rst && dis_en || int_en && dis_en)
                check(1'b0, "two controls on together");
            if (BUSY && DONE)
                check(1'b0, "BUSY and DONE together");
        end
    end

    task automatic reset_sequencer;
        RST_N = 1'b0;
        repeat (3) @(negedge CLK);
        check(rst && !int_en && !dis_en, "controls in reset");
        check(!DONE && !BUSY && !OVR && !UDR && !ZVALID, "flags in reset");
        check_value(RESULT, 0, "RESULT in reset");
        RST_N = 1'b1;
        @(negedge CLK);
    endtask

    task automatic wait_done;
        int clocks;
        clocks = 0;
        while (!DONE) begin
            if (clocks == WATCHDOG_CLOCKS) begin
                $display("FAIL %s: no DONE within %0d clocks", case_name, WATCHDOG_CLOCKS);
                $finish;
            end
            @(posedge CLK);
            clocks++;
        end
    endtask

    // one conversion, CMP falls a quarter clock after the fall_clocks-th
    // clock of discharge so that it never lands on an edge
    task automatic convert(input bit setting, input bit store, input int fall_clocks);
        logic [11:0] held;
        int          timeout;
        int          count;

        reset_clocks = 0;
        integrate_clocks = 0;
        discharge_clocks = 0;
        CMP = (fall_clocks != LOW);

        @(negedge CLK);
        START = 1'b1;
        LONG = setting;
        ZERO = store;
        @(negedge CLK);
        check(BUSY && !DONE, "BUSY after START");

        // LONG and ZERO count only at START
        START = 1'b0;
        LONG = !setting;
        ZERO = !store;

        fork
            begin
                @(posedge dis_en);
                if (fall_clocks >= 0)
                    #(fall_clocks * PERIOD + PERIOD / 4) CMP = 1'b0;
            end
            wait_done();
        join

        @(negedge CLK);
        timeout = setting ? LONG_TIMEOUT : SHORT_TIMEOUT;
        if (fall_clocks == LOW)
            count = 1;
        else if (fall_clocks == NEVER || fall_clocks + LATENCY > timeout)
            count = timeout;
        else
            count = fall_clocks + LATENCY;
        check_value(reset_clocks, 16, "reset clocks");
        check_value(integrate_clocks, setting ? 2048 : 128, "integrate clocks");
        check_value(discharge_clocks, count, "discharge clocks");

        // result held through idle
        held = RESULT;
        CMP = 1'b1;
        repeat (5) @(negedge CLK);
        check(DONE && !BUSY && rst, "idle after DONE");
        check_value(RESULT, held, "RESULT held in idle");
        LONG = 1'b0;
        ZERO = 1'b0;
    endtask

    task automatic expect_result(input int result, input bit ovr, input bit udr, input bit zvalid, input string what);
        check_value($signed(RESULT), result, {what, " RESULT"});
        check_value(OVR, ovr, {what, " OVR"});
        check_value(UDR, udr, {what, " UDR"});
        check_value(ZVALID, zvalid, {what, " ZVALID"});
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        if (!$value$plusargs("case=%s", case_name))
            case_name = "none";

        reset_sequencer();

        if (case_name == "short") begin
            convert(0, 0, 40);
            expect_result(40 + LATENCY, 0, 0, 0, "short");
            convert(0, 0, 0);
            expect_result(LATENCY, 0, 0, 0, "short at once");
        end else if (case_name == "long") begin
            convert(1, 0, 200);
            expect_result(200 + LATENCY, 0, 0, 0, "long");
        end else if (case_name == "zero_per_setting") begin
            convert(0, 1, 10);
            expect_result(0, 0, 0, 1, "short zero");
            convert(0, 0, 50);
            expect_result(40, 0, 0, 1, "short after zero");
            convert(1, 1, 30);
            expect_result(0, 0, 0, 1, "long zero");
            convert(1, 0, 100);
            expect_result(70, 0, 0, 1, "long after zero");
            convert(0, 0, 50);
            expect_result(40, 0, 0, 1, "short after long zero");
        end else if (case_name == "setting_change") begin
            convert(0, 1, 10);
            expect_result(0, 0, 0, 1, "short zero");
            convert(1, 0, 100);
            expect_result(100 + LATENCY, 0, 0, 0, "long without zero");
            convert(0, 0, 50);
            expect_result(40, 0, 0, 1, "short again");
        end else if (case_name == "flagged_zero") begin
            convert(0, 1, 10);
            expect_result(0, 0, 0, 1, "short zero");
            convert(0, 1, NEVER);
            expect_result(SHORT_TIMEOUT - 10 - LATENCY, 1, 0, 1, "over-range zero");
            convert(0, 0, 50);
            expect_result(40, 0, 0, 1, "after over-range zero");
            convert(0, 1, LOW);
            expect_result(1 - 10 - LATENCY, 0, 1, 1, "under-range zero");
            convert(0, 0, 50);
            expect_result(40, 0, 0, 1, "after under-range zero");
            convert(1, 1, NEVER);
            expect_result(LONG_TIMEOUT, 1, 0, 0, "over-range zero, none stored");
            convert(1, 1, LOW);
            expect_result(1, 0, 1, 0, "under-range zero, none stored");
            convert(1, 0, 100);
            expect_result(100 + LATENCY, 0, 0, 0, "long still without zero");
        end else if (case_name == "reset") begin
            convert(0, 1, 10);
            convert(1, 1, 30);
            expect_result(0, 0, 0, 1, "long zero");
            reset_sequencer();
            convert(0, 0, 50);
            expect_result(50 + LATENCY, 0, 0, 0, "short after reset");
            convert(1, 0, 100);
            expect_result(100 + LATENCY, 0, 0, 0, "long after reset");
        end else if (case_name == "timeout") begin
            convert(0, 0, NEVER);
            expect_result(SHORT_TIMEOUT, 1, 0, 0, "short time-out");
            convert(0, 0, SHORT_TIMEOUT - LATENCY - 1);
            expect_result(SHORT_TIMEOUT - 1, 0, 0, 0, "short, last clock before time-out");
            convert(0, 0, SHORT_TIMEOUT - LATENCY);
            expect_result(SHORT_TIMEOUT, 0, 0, 0, "short, falling at time-out");
            convert(1, 0, NEVER);
            expect_result(LONG_TIMEOUT, 1, 0, 0, "long time-out");
            convert(1, 0, LONG_TIMEOUT - LATENCY - 1);
            expect_result(LONG_TIMEOUT - 1, 0, 0, 0, "long, last clock before time-out");
            convert(1, 0, LONG_TIMEOUT - LATENCY);
            expect_result(LONG_TIMEOUT, 0, 0, 0, "long, falling at time-out");
        end else if (case_name == "under_range") begin
            convert(0, 0, LOW);
            expect_result(1, 0, 1, 0, "short");
            convert(1, 0, LOW);
            expect_result(1, 0, 1, 0, "long");
        end else if (case_name == "negative") begin
            convert(0, 1, 60);
            convert(0, 0, 20);
            expect_result(-40, 0, 0, 1, "short");
            check_value(RESULT, 12'hfd8, "short RESULT bits");
            convert(1, 1, 100);
            convert(1, 0, 0);
            expect_result(-100, 0, 0, 1, "long");
            check_value(RESULT, 12'hf9c, "long RESULT bits");
        end else begin
            check(1'b0, "unknown case");
        end

        if (failures == 0 && checks > 0)
            $display("PASS %s: %0d checks", case_name, checks);
        else
            $display("FAIL %s: %0d of %0d checks failed", case_name, failures, checks);
        $finish;
    end

endmodule
