`timescale 1ns / 1ps

module leoslope_seq_tb;

    localparam real PERIOD = 250.0;
    localparam int RESET_HOLD = 3;
    localparam int WATCHDOG_CLOCKS = 4000;
    localparam int FIELDS = 18;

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

    // comparator
    // INT rests at its reset level above VTH while the reset switch is closed,
    // so CMP is high. Each integrate start schedules the fall that the model
    // gives, and a fall still pending when the switch closes again is dropped.
    real fall_ns = 0.0;
    int  ticket = 0;

    task automatic fall_after(input int issued, input real delay);
        #(delay);
        if (issued == ticket)
            CMP = 1'b0;
    endtask

    always @(posedge int_en) begin
        ticket++;
        fork
            fall_after(ticket, fall_ns);
        join_none
    end

    always @(posedge rst) begin
        ticket++;
        CMP = 1'b1;
    end

    // step read from the case file
    string  case_name = "";
    string  name;
    string  extra;
    real    current_na;
    integer long_setting;
    integer zero;
    integer idle;
    integer fall_ps;
    integer start_at;
    integer reset_at;
    integer result;
    integer ovr;
    integer udr;
    integer zvalid;
    integer done;
    integer busy;
    integer reset_clocks;
    integer integrate_clocks;
    integer discharge_clocks;
    integer busy_clocks;

    // tallies
    int cases = 0;
    int checks = 0;
    int failures = 0;
    int case_checks;
    int case_failures;
    int step;
    bit aborted;

    task automatic check(input logic [31:0] got, input logic [31:0] expected, input string what);
        checks++;
        case_checks++;
        if (got !== expected) begin
            failures++;
            case_failures++;
            $display("FAIL %s %0d at %0.4f nA: %s is %0d, expected %0d", case_name, step, current_na, what, got,
                     expected);
        end
    endtask

    task automatic check_result(input integer expected);
        checks++;
        case_checks++;
        if (RESULT !== 12'(expected)) begin
            failures++;
            case_failures++;
            $display("FAIL %s %0d at %0.4f nA: RESULT is %0d (%h), expected %0d (%h)", case_name, step, current_na,
                     $signed(RESULT), RESULT, expected, 12'(expected));
        end
    endtask

    task automatic pulse_reset;
        RST_N = 1'b0;
        repeat (RESET_HOLD) @(negedge CLK);
        RST_N = 1'b1;
    endtask

    // outputs left by the last conversion or reset, for the idle check
    bit          held = 1'b0;
    logic [11:0] held_result;
    logic [4:0]  held_flags;

    task automatic hold_outputs;
        held = 1'b1;
        held_result = RESULT;
        held_flags = {DONE, BUSY, OVR, UDR, ZVALID};
    endtask

    task automatic begin_case;
        case_name = name;
        case_checks = 0;
        case_failures = 0;
        step = 0;
        aborted = 1'b0;
        held = 1'b0;
        START = 1'b0;
        LONG = 1'b0;
        ZERO = 1'b0;
        pulse_reset();
    endtask

    task automatic end_case;
        cases++;
        $display("CASE %s checks = %0d failures = %0d", case_name, case_checks, case_failures);
    endtask

    task automatic convert;
        int clock;
        int busy_count;
        int reset_count;
        int integrate_count;
        int discharge_count;
        bit overlap;
        bit busy_done;

        repeat (idle) @(negedge CLK);
        if (held) begin
            check(RESULT, held_result, "RESULT held in idle");
            check({DONE, BUSY, OVR, UDR, ZVALID}, held_flags, "DONE, BUSY, OVR, UDR, ZVALID held in idle");
            check(rst, 1'b1, "rst in idle");
        end

        fall_ns = fall_ps / 1000.0;
        START = 1'b1;
        LONG = long_setting[0];
        ZERO = zero[0];
        @(negedge CLK);

        // LONG and ZERO count only at START
        START = 1'b0;
        LONG = !long_setting[0];
        ZERO = !zero[0];
        check(BUSY, 1'b1, "BUSY after START");
        check(DONE, 1'b0, "DONE after START");

        clock = 1;
        busy_count = 0;
        reset_count = 0;
        integrate_count = 0;
        discharge_count = 0;
        overlap = 1'b0;
        busy_done = 1'b0;
        forever begin
            if (BUSY === 1'b1)
                busy_count++;
            if (BUSY === 1'b1 && rst === 1'b1)
                reset_count++;
            if (int_en === 1'b1)
                integrate_count++;
            if (dis_en === 1'b1)
                discharge_count++;
            if ((rst && int_en) !== 1'b0 || (rst && dis_en) !== 1'b0 || (int_en && dis_en) !== 1'b0)
                overlap = 1'b1;
            if ((BUSY && DONE) !== 1'b0)
                busy_done = 1'b1;

            if (DONE === 1'b1 || clock == reset_at)
                break;
            if (clock == WATCHDOG_CLOCKS) begin
                check(DONE, 1'b1, "DONE before the watchdog");
                aborted = 1'b1;
                return;
            end

            // a second request while busy carries the other LONG and ZERO
            START = (clock == start_at);
            @(negedge CLK);
            clock++;
        end
        START = 1'b0;

        if (clock == reset_at) begin
            pulse_reset();
            check(rst, 1'b1, "rst after RST_N");
            check(int_en, 1'b0, "int_en after RST_N");
            check(dis_en, 1'b0, "dis_en after RST_N");
        end

        check(overlap, 1'b0, "two controls on together");
        check(busy_done, 1'b0, "BUSY and DONE together");
        check(reset_count, reset_clocks, "reset clocks");
        check(integrate_count, integrate_clocks, "integrate clocks");
        check(discharge_count, discharge_clocks, "discharge clocks");
        check(busy_count, busy_clocks, "busy clocks");
        check(DONE, done[0], "DONE");
        check(BUSY, busy[0], "BUSY");
        check_result(result);
        check(OVR, ovr[0], "OVR");
        check(UDR, udr[0], "UDR");
        check(ZVALID, zvalid[0], "ZVALID");
        hold_outputs();
    endtask

    initial begin
        string path;
        string line;
        int    file;
        int    number;
        int    count;

        if (!$value$plusargs("cases=%s", path))
            $fatal(1, "no +cases=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        number = 0;
        while ($fgets(line, file)) begin
            number++;
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            count = $sscanf(line, "%s %f %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %s", name, current_na,
                            long_setting, zero, idle, fall_ps, start_at, reset_at, result, ovr, udr, zvalid, done,
                            busy, reset_clocks, integrate_clocks, discharge_clocks, busy_clocks, extra);
            if (count != FIELDS || $isunknown({long_setting, zero, idle, fall_ps, start_at, reset_at, result, ovr,
                                               udr, zvalid, done, busy, reset_clocks, integrate_clocks,
                                               discharge_clocks, busy_clocks}))
                $fatal(1, "%s:%0d: garbled step", path, number);

            if (name != case_name) begin
                if (case_name != "")
                    end_case();
                begin_case();
            end
            step++;
            if (!aborted)
                convert();
        end
        $fclose(file);
        if (case_name != "")
            end_case();

        $display("SUMMARY cases = %0d checks = %0d failures = %0d", cases, checks, failures);
        $finish(0);
    end

endmodule
