// Duty-cycle correction: comparator offset trims, then the I and Q converter trims.
module lq_duty_loop #(
    parameter int WAIT  = 8,        // strobes after a code change
    parameter int TRACK = 4         // agreeing pairs for one tracking step
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       restart,         // a band search starts
    input  logic       locked,
    input  logic       duty_i_hi,       // synchronised
    input  logic       duty_q_hi,       // synchronised
    output logic       duty_strobe,
    output logic       duty_chop,
    output logic       duty_zero,
    output logic [3:0] cmp_trim_i,
    output logic [3:0] cmp_trim_q,
    output logic [3:0] trim_i,
    output logic [3:0] trim_q,
    output logic [1:0] phase,
    output logic [1:0] tracking,        // {q, i}
    output logic [1:0] at_end           // {q, i}
);

    localparam int WAIT_WIDTH = $clog2(WAIT + 1);

    typedef enum logic [1:0] {
        IDLE   = 2'd0,
        OFFSET = 2'd1,
        READY  = 2'd2,
        RUN    = 2'd3
    } phase_t;

    phase_t                current;
    logic [1:0]            strobe_divider, trial;
    logic [WAIT_WIDTH-1:0] wait_count;
    logic                  tick, pending, start, decided_chop;
    logic                  clear, offset_decide, run_start, run;

    assign phase = current;

    // STROBE AND CHOP
    // A strobe's decision passes the synchroniser and is read at the next strobe's rising edge
    // (the tick). The chop has moved on by then, so the chop of each strobe is kept for a strobe.
    assign duty_strobe = strobe_divider[1];
    assign tick        = strobe_divider == 2'b01;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            strobe_divider <= '0;
            duty_chop      <= 1'b0;
            decided_chop   <= 1'b0;
        end else if (!enable) begin
            strobe_divider <= '0;
            duty_chop      <= 1'b0;
            decided_chop   <= 1'b0;
        end else begin
            strobe_divider <= strobe_divider + 1'b1;
            if (current != RUN)              duty_chop <= 1'b0;
            else if (strobe_divider == 2'b11) duty_chop <= ~duty_chop;
            if (tick) decided_chop <= duty_chop;
        end

    // PHASE
    // Everything moves on a tick. The offset trim runs with both comparator inputs on one
    // average, so it can run while the band search moves the ring. The converter trims wait
    // for lock and hold while it is lost.
    assign start         = tick && (pending || restart);
    assign clear         = !enable || start;
    assign offset_decide = tick && !start && current == OFFSET && wait_count == '0;
    assign run_start     = tick && !start && current == READY && locked;
    assign run           = tick && !start && current == RUN && locked;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            current    <= IDLE;
            pending    <= 1'b0;
            wait_count <= '0;
            trial      <= 2'd3;
            duty_zero  <= 1'b0;
        end else if (!enable) begin
            current    <= IDLE;
            pending    <= 1'b0;
            wait_count <= '0;
            trial      <= 2'd3;
            duty_zero  <= 1'b0;
        end else if (start) begin
            current    <= OFFSET;
            pending    <= 1'b0;
            wait_count <= WAIT_WIDTH'(WAIT);
            trial      <= 2'd3;
            duty_zero  <= 1'b1;
        end else begin
            if (restart) pending <= 1'b1;
            if (tick)
                case (current)
                    OFFSET:
                        if (wait_count != '0) begin
                            wait_count <= wait_count - 1'b1;
                        end else if (trial != 2'd0) begin
                            trial      <= trial - 2'd1;
                            wait_count <= WAIT_WIDTH'(WAIT);
                        end else begin
                            current   <= READY;
                            duty_zero <= 1'b0;
                        end
                    READY:   if (locked) current <= RUN;
                    RUN:     if (!locked) current <= READY;
                    default: ;
                endcase
        end

    // CHANNELS
    lq_duty_trim #(.WAIT(WAIT), .TRACK(TRACK)) trim_i_loop (
        .clk,
        .rst_n,
        .clear,
        .offset_decide,
        .trial,
        .run_start,
        .run,
        .hi       (duty_i_hi),
        .hi_chop  (decided_chop),
        .cmp_trim (cmp_trim_i),
        .trim     (trim_i),
        .tracking (tracking[0]),
        .at_end   (at_end[0])
    );

    lq_duty_trim #(.WAIT(WAIT), .TRACK(TRACK)) trim_q_loop (
        .clk,
        .rst_n,
        .clear,
        .offset_decide,
        .trial,
        .run_start,
        .run,
        .hi       (duty_q_hi),
        .hi_chop  (decided_chop),
        .cmp_trim (cmp_trim_q),
        .trim     (trim_q),
        .tracking (tracking[1]),
        .at_end   (at_end[1])
    );

endmodule
