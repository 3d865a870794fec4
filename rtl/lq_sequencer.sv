// Start-up and run sequence: bias wait, band search, loop release, lock and re-search.
module lq_sequencer #(
    parameter int BIAS_WAIT    = 512,
    parameter int LOCK_TIMEOUT = 4096
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [1:0] div_sel,
    input  logic       restart,
    input  logic       manual,         // an override is set
    input  logic       alarm,          // vc_low or vc_high, synchronised

    // BAND SEARCH
    output logic       search_start,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic [3:0] search_band,
    input  logic [1:0] search_hold,

    // LOCK DETECT
    output logic       lock_run,
    input  logic       locked,
    input  logic       lost,

    // STATUS
    output logic [1:0] vc_hold,
    output logic [2:0] state,
    output logic       cal_fail,
    output logic       alarm_masked
);

    localparam logic [1:0] HOLD_OPEN = 2'd0;
    localparam logic [1:0] HOLD_MID  = 2'd1;
    localparam int         TIMER_WIDTH = $clog2(BIAS_WAIT > LOCK_TIMEOUT ? BIAS_WAIT : LOCK_TIMEOUT);

    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        BIAS    = 3'd1,
        SEARCH  = 3'd2,
        LOCKING = 3'd3,
        LOCKED  = 3'd4,
        FAIL    = 3'd5,
        MANUAL  = 3'd6
    } state_t;

    state_t                 current;
    logic [TIMER_WIDTH-1:0] timer;
    logic [1:0]             div_last;
    logic                   div_change, running;
    logic                   alarm_search;   // the running search was started by a window alarm
    logic [3:0]             alarm_band;

    assign state      = current;
    assign div_change = div_sel != div_last;
    assign running    = current == SEARCH || current == LOCKING || current == LOCKED
                        || current == FAIL;

    // HOLD AND LOCK DETECT
    always_comb begin
        case (current)
            SEARCH:                   vc_hold = search_hold;
            LOCKING, LOCKED, MANUAL:  vc_hold = HOLD_OPEN;
            default:                  vc_hold = HOLD_MID;
        endcase
        lock_run = current == LOCKING || current == LOCKED || current == MANUAL;
    end

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            current      <= IDLE;
            timer        <= '0;
            div_last     <= 2'd0;
            search_start <= 1'b0;
            cal_fail     <= 1'b0;
            alarm_masked <= 1'b0;
            alarm_search <= 1'b0;
            alarm_band   <= 4'd0;
        end else begin
            search_start <= 1'b0;
            div_last     <= div_sel;

            if (!enable) begin
                current      <= IDLE;
                cal_fail     <= 1'b0;
                alarm_masked <= 1'b0;
                alarm_search <= 1'b0;
            end else if (manual && current != IDLE && current != BIAS) begin
                current      <= MANUAL;
                cal_fail     <= 1'b0;
                alarm_masked <= 1'b0;
                alarm_search <= 1'b0;
            end else if (running && (restart || div_change)) begin
                current      <= SEARCH;
                search_start <= 1'b1;
                cal_fail     <= 1'b0;
                alarm_masked <= 1'b0;
                alarm_search <= 1'b0;
            end else begin
                case (current)
                    IDLE: begin
                        current <= BIAS;
                        timer   <= TIMER_WIDTH'(BIAS_WAIT - 1);
                    end

                    BIAS:
                        if (timer == '0) begin
                            current      <= SEARCH;
                            search_start <= 1'b1;
                        end else begin
                            timer <= timer - 1'b1;
                        end

                    SEARCH:
                        if (search_done) begin
                            if (search_fail) current <= FAIL;
                            else             current <= LOCKING;
                            timer    <= TIMER_WIDTH'(LOCK_TIMEOUT - 1);
                            cal_fail <= search_fail;
                            // An alarm search that keeps the band it started from means the
                            // lock is right and merely past a window end, so later alarms are
                            // ignored.
                            if (alarm_search) alarm_masked <= search_band == alarm_band;
                            alarm_search <= 1'b0;
                        end

                    // A loop that does not lock in time is searched again.
                    LOCKING:
                        if (locked) begin
                            current <= LOCKED;
                        end else if (timer == '0) begin
                            current      <= SEARCH;
                            search_start <= 1'b1;
                            alarm_masked <= 1'b0;
                        end else begin
                            timer <= timer - 1'b1;
                        end

                    LOCKED:
                        if (lost) begin
                            current      <= SEARCH;
                            search_start <= 1'b1;
                            alarm_masked <= 1'b0;
                        end else if (alarm && !alarm_masked) begin
                            current      <= SEARCH;
                            search_start <= 1'b1;
                            alarm_search <= 1'b1;
                            alarm_band   <= search_band;
                        end

                    MANUAL:
                        if (!manual) begin
                            current      <= SEARCH;
                            search_start <= 1'b1;
                        end

                    default: ;
                endcase
            end
        end

endmodule
