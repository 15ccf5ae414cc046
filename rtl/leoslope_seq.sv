`timescale 1ns / 1ps

module leoslope_seq (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic        LONG,
    input  logic        ZERO,
    input  logic        CMP,
    output logic        rst,
    output logic        int_en,
    output logic        dis_en,
    output logic [11:0] RESULT,
    output logic        DONE,
    output logic        BUSY,
    output logic        OVR,
    output logic        UDR,
    output logic        ZVALID
);

    // phase lengths and time-outs in clocks
    localparam int RESET_CLOCKS = 16;
    localparam int SHORT_INTEGRATE = 128;
    localparam int LONG_INTEGRATE = 2048;
    localparam int SHORT_TIMEOUT = 160;
    localparam int LONG_TIMEOUT = 300;

    localparam int TIMER_BITS = $clog2(LONG_INTEGRATE + 1);
    localparam int COUNT_BITS = $clog2(LONG_TIMEOUT + 1);

    typedef enum logic [2:0] {
        IDLE,
        RESETTING,
        INTEGRATING,
        DISCHARGING,
        FINISHED
    } phase_t;

    phase_t                phase;
    logic [TIMER_BITS-1:0] timer;
    logic                  long_mode;
    logic                  store_zero;
    logic [COUNT_BITS-1:0] zero_count [2];
    logic [1:0]            zero_valid;
    logic                  cmp_meta;
    logic                  cmp_sync;

    // comparator synchroniser
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
        end else begin
            cmp_meta <= CMP;
            cmp_sync <= cmp_meta;
        end
    end

    // phase ends
    logic [TIMER_BITS-1:0] timer_next;
    logic [TIMER_BITS-1:0] integrate_last;
    logic [TIMER_BITS-1:0] timeout;

    assign timer_next = timer + 1'b1;
    assign integrate_last = long_mode ? TIMER_BITS'(LONG_INTEGRATE - 1) : TIMER_BITS'(SHORT_INTEGRATE - 1);
    assign timeout = long_mode ? TIMER_BITS'(LONG_TIMEOUT) : TIMER_BITS'(SHORT_TIMEOUT);

    // result of the discharge ending on this clock
    logic [COUNT_BITS-1:0] count;
    logic                  discharge_end;
    logic                  over_range;
    logic                  under_range;
    logic                  store;
    logic [COUNT_BITS-1:0] zero_now;
    logic                  valid_now;

    assign count = timer_next[COUNT_BITS-1:0];
    assign discharge_end = !cmp_sync || timer_next == timeout;
    assign over_range = cmp_sync;
    assign under_range = !cmp_sync && timer == '0;
    assign store = store_zero && !over_range && !under_range;
    // a zero stored by this conversion already applies to it, so a zero
    // conversion reads 0 with ZVALID high
    assign zero_now = store ? count : zero_count[long_mode];
    assign valid_now = store || zero_valid[long_mode];

    // clock gates
    // Every group but the phase, its controls and the synchroniser idles
    // between its loads, so its clock runs only on the clocks that load it.
    // Each gate's latch is open while CLK is low, and its enable, from
    // registers on CLK and from START, changes only early in the high half,
    // so only a settled enable reaches the gated clock.
    logic       idle;
    logic       timer_run;
    logic       setting_load;
    logic       result_load;
    logic [1:0] zero_load;
    logic       timer_clock;
    logic       setting_clock;
    logic       result_clock;
    logic [1:0] zero_clock;

    assign idle = phase == IDLE || phase == FINISHED;
    assign timer_run = !idle || START;
    assign setting_load = idle && START;
    assign result_load = phase == DISCHARGING && discharge_end;
    assign zero_load[0] = result_load && store && !long_mode;
    assign zero_load[1] = result_load && store && long_mode;

    sg13g2_lgcp_1 timer_gate (.CLK(CLK), .GATE(timer_run), .GCLK(timer_clock));
    sg13g2_lgcp_1 setting_gate (.CLK(CLK), .GATE(setting_load), .GCLK(setting_clock));
    sg13g2_lgcp_1 result_gate (.CLK(CLK), .GATE(result_load), .GCLK(result_clock));
    sg13g2_lgcp_1 zero_short_gate (.CLK(CLK), .GATE(zero_load[0]), .GCLK(zero_clock[0]));
    sg13g2_lgcp_1 zero_long_gate (.CLK(CLK), .GATE(zero_load[1]), .GCLK(zero_clock[1]));

    // phase and controls
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            phase  <= IDLE;
            rst    <= 1'b1;
            int_en <= 1'b0;
            dis_en <= 1'b0;
            DONE   <= 1'b0;
            BUSY   <= 1'b0;
        end else begin
            case (phase)
                IDLE, FINISHED: begin
                    rst <= 1'b1;
                    phase <= IDLE;
                    if (START) begin
                        phase <= RESETTING;
                        DONE  <= 1'b0;
                        BUSY  <= 1'b1;
                    end
                end

                RESETTING:
                    if (timer == TIMER_BITS'(RESET_CLOCKS - 1)) begin
                        phase  <= INTEGRATING;
                        rst    <= 1'b0;
                        int_en <= 1'b1;
                    end

                INTEGRATING:
                    if (timer == integrate_last) begin
                        phase  <= DISCHARGING;
                        int_en <= 1'b0;
                        dis_en <= 1'b1;
                    end

                // rst stays low through the done clock, so the sink is off
                // for a whole clock before the reset switch closes
                DISCHARGING:
                    if (discharge_end) begin
                        phase  <= FINISHED;
                        dis_en <= 1'b0;
                        DONE   <= 1'b1;
                        BUSY   <= 1'b0;
                    end

                default: phase <= IDLE;
            endcase
        end
    end

    // timer, whose clock runs in idle only with START
    always_ff @(posedge timer_clock or negedge RST_N) begin
        if (!RST_N)
            timer <= '0;
        else
            case (phase)
                IDLE, FINISHED: timer <= '0;
                RESETTING: timer <= timer == TIMER_BITS'(RESET_CLOCKS - 1) ? '0 : timer_next;
                INTEGRATING: timer <= timer == integrate_last ? '0 : timer_next;
                DISCHARGING: timer <= timer_next;
                default: ;
            endcase
    end

    // settings latched at START
    always_ff @(posedge setting_clock or negedge RST_N) begin
        if (!RST_N) begin
            long_mode  <= 1'b0;
            store_zero <= 1'b0;
        end else begin
            long_mode  <= LONG;
            store_zero <= ZERO;
        end
    end

    // result and flags
    always_ff @(posedge result_clock or negedge RST_N) begin
        if (!RST_N) begin
            RESULT <= '0;
            OVR    <= 1'b0;
            UDR    <= 1'b0;
            ZVALID <= 1'b0;
        end else begin
            OVR    <= over_range;
            UDR    <= under_range;
            ZVALID <= valid_now;
            RESULT <= 12'(count) - (valid_now ? 12'(zero_now) : 12'd0);
        end
    end

    // zero registers, one for each setting
    for (genvar setting = 0; setting < 2; setting++) begin : zero_register
        logic [COUNT_BITS-1:0] stored;
        logic                  valid;

        always_ff @(posedge zero_clock[setting] or negedge RST_N) begin
            if (!RST_N) begin
                stored <= '0;
                valid  <= 1'b0;
            end else begin
                stored <= count;
                valid  <= 1'b1;
            end
        end

        assign zero_count[setting] = stored;
        assign zero_valid[setting] = valid;
    end

endmodule
