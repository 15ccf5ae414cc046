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

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            phase         <= IDLE;
            timer         <= '0;
            long_mode     <= 1'b0;
            store_zero    <= 1'b0;
            zero_count[0] <= '0;
            zero_count[1] <= '0;
            zero_valid    <= '0;
            rst           <= 1'b1;
            int_en        <= 1'b0;
            dis_en        <= 1'b0;
            RESULT        <= '0;
            DONE          <= 1'b0;
            BUSY          <= 1'b0;
            OVR           <= 1'b0;
            UDR           <= 1'b0;
            ZVALID        <= 1'b0;
        end else begin
            case (phase)
                IDLE, FINISHED: begin
                    rst <= 1'b1;
                    phase <= IDLE;
                    if (START) begin
                        phase      <= RESETTING;
                        timer      <= '0;
                        long_mode  <= LONG;
                        store_zero <= ZERO;
                        DONE       <= 1'b0;
                        BUSY       <= 1'b1;
                    end
                end

                RESETTING: begin
                    timer <= timer_next;
                    if (timer == TIMER_BITS'(RESET_CLOCKS - 1)) begin
                        phase  <= INTEGRATING;
                        timer  <= '0;
                        rst    <= 1'b0;
                        int_en <= 1'b1;
                    end
                end

                INTEGRATING: begin
                    timer <= timer_next;
                    if (timer == integrate_last) begin
                        phase  <= DISCHARGING;
                        timer  <= '0;
                        int_en <= 1'b0;
                        dis_en <= 1'b1;
                    end
                end

                // rst stays low through the done clock, so the sink is off
                // for a whole clock before the reset switch closes
                DISCHARGING: begin
                    timer <= timer_next;
                    if (discharge_end) begin
                        phase  <= FINISHED;
                        dis_en <= 1'b0;
                        DONE   <= 1'b1;
                        BUSY   <= 1'b0;
                        OVR    <= over_range;
                        UDR    <= under_range;
                        ZVALID <= valid_now;
                        RESULT <= 12'(count) - (valid_now ? 12'(zero_now) : 12'd0);
                        if (store) begin
                            zero_count[long_mode] <= count;
                            zero_valid[long_mode] <= 1'b1;
                        end
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
