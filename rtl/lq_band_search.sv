// Oscillator band search with vctrl held, and the calibration check at the window ends.
module lq_band_search #(
    parameter int EDGE_WIDTH = 6,
    parameter int HOLD_WAIT  = 64,
    parameter int COARSE     = 64,
    parameter int FINE       = 256,
    parameter int HANDOVER   = 3
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  start,      // restarts the search from the top bit
    input  logic [EDGE_WIDTH-1:0] edges,
    output logic [3:0]            band,
    output logic [1:0]            vc_hold,
    output logic                  done,       // one-cycle pulse at the end of a search
    output logic                  cal_fail
);

    localparam logic [1:0] HOLD_MID = 2'd1;
    localparam logic [1:0] HOLD_LO  = 2'd2;
    localparam logic [1:0] HOLD_HI  = 2'd3;

    // The count arrives HANDOVER cycles after the feedback edges, and the band one cycle after
    // we set it, so the settling wait is stretched by both to give the analog a full HOLD_WAIT.
    localparam int SETTLE_CYCLES = HOLD_WAIT + HANDOVER + 1;
    localparam int TIMER_WIDTH   = $clog2(FINE + SETTLE_CYCLES + COARSE);
    localparam int COUNT_WIDTH   = $clog2(FINE) + EDGE_WIDTH + 1;

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, DECIDE} step_t;
    typedef enum logic [1:0] {COARSE_STEP, FINE_LOW, FINE_HIGH, CHECK} phase_t;

    step_t                  step;
    phase_t                 phase;
    logic [1:0]             bit_index;
    logic [3:0]             base;        // binary search result b
    logic [TIMER_WIDTH-1:0] timer;
    logic [COUNT_WIDTH-1:0] count, total, count_low;
    logic [COUNT_WIDTH-1:0] error_low, error_high;
    logic [3:0]             coarse_band, chosen;
    logic                   fast, slow, beyond;

    function automatic logic [COUNT_WIDTH-1:0] distance(input logic [COUNT_WIDTH-1:0] value,
                                                        input logic [COUNT_WIDTH-1:0] target);
        return (value > target) ? value - target : target - value;
    endfunction

    // DECISIONS
    assign total       = count + COUNT_WIDTH'(edges);
    assign fast        = count > COUNT_WIDTH'(COARSE);
    assign slow        = count < COUNT_WIDTH'(COARSE);
    assign beyond      = (band == 4'd0) ? fast : slow;
    assign coarse_band = fast ? band & ~(4'b0001 << bit_index) : band;
    assign error_low   = distance(count_low, COUNT_WIDTH'(FINE));
    assign error_high  = distance(count, COUNT_WIDTH'(FINE));
    assign chosen      = (error_high < error_low) ? base + 4'd1 : base;

    // SEARCH
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            step      <= IDLE;
            phase     <= COARSE_STEP;
            bit_index <= 2'd3;
            base      <= 4'd8;
            band      <= 4'd8;
            vc_hold   <= HOLD_MID;
            timer     <= '0;
            count     <= '0;
            count_low <= '0;
            done      <= 1'b0;
            cal_fail  <= 1'b0;
        end else begin
            done <= 1'b0;

            if (start) begin
                step      <= SETTLE;
                phase     <= COARSE_STEP;
                bit_index <= 2'd3;
                band      <= 4'b1000;
                vc_hold   <= HOLD_MID;
                timer     <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
                cal_fail  <= 1'b0;
            end else begin
                case (step)
                    IDLE: ;

                    SETTLE:
                        if (timer == '0) begin
                            step  <= COUNT;
                            count <= '0;
                            timer <= (phase == FINE_LOW || phase == FINE_HIGH)
                                     ? TIMER_WIDTH'(FINE - 1) : TIMER_WIDTH'(COARSE - 1);
                        end else begin
                            timer <= timer - 1'b1;
                        end

                    COUNT: begin
                        count <= total;
                        if (timer == '0) step <= DECIDE;
                        else timer <= timer - 1'b1;
                    end

                    DECIDE: begin
                        step  <= SETTLE;
                        timer <= TIMER_WIDTH'(SETTLE_CYCLES - 1);

                        case (phase)
                            COARSE_STEP:
                                if (bit_index == 2'd0) begin
                                    base  <= coarse_band;
                                    band  <= coarse_band;
                                    phase <= FINE_LOW;
                                end else begin
                                    band      <= coarse_band | (4'b0001 << (bit_index - 2'd1));
                                    bit_index <= bit_index - 2'd1;
                                end

                            FINE_LOW: begin
                                count_low <= count;
                                if (base != 4'd15) begin
                                    band  <= base + 4'd1;
                                    phase <= FINE_HIGH;
                                end else begin
                                    phase   <= CHECK;
                                    vc_hold <= HOLD_HI;
                                end
                            end

                            FINE_HIGH: begin
                                band <= chosen;
                                if (chosen == 4'd0 || chosen == 4'd15) begin
                                    phase   <= CHECK;
                                    vc_hold <= (chosen == 4'd0) ? HOLD_LO : HOLD_HI;
                                end else begin
                                    step <= IDLE;
                                    done <= 1'b1;
                                end
                            end

                            CHECK: begin
                                // On a pass the loop is released from the check level. The
                                // lock lies between it and v_mid only when the end band is on
                                // that side of the target at v_mid (band 0 fast, band 15 slow);
                                // band 0 slow or band 15 fast at v_mid puts the lock beyond
                                // v_mid, and the loop pulls in across v_mid from the check level.
                                cal_fail <= beyond;
                                if (beyond) vc_hold <= HOLD_MID;
                                step     <= IDLE;
                                done     <= 1'b1;
                            end
                        endcase
                    end
                endcase
            end
        end

endmodule
