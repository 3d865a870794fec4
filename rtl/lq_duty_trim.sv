// Comparator offset code and converter duty trim of one output.
module lq_duty_trim #(
    parameter int WAIT  = 8,
    parameter int TRACK = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,          // both codes back to neutral
    input  logic       offset_decide,  // take the decision on the bit under trial
    input  logic [1:0] trial,
    input  logic       run_start,
    input  logic       run,            // act on the last strobe's decision
    input  logic       hi,             // decision of the last strobe, synchronised
    input  logic       hi_chop,        // chop of that strobe
    output logic [3:0] cmp_trim,
    output logic [3:0] trim,
    output logic       tracking,       // first trim over
    output logic       at_end          // held at 0 or 15 while the pairs ask for more
);

    localparam logic [3:0] NEUTRAL     = 4'd8;
    localparam int         WAIT_WIDTH  = $clog2(WAIT + 1);
    localparam int         COUNT_WIDTH = $clog2(TRACK + 1);

    logic [WAIT_WIDTH-1:0]  wait_count;
    logic [COUNT_WIDTH-1:0] agreeing, agreeing_next;
    logic                   pair_open, first_high, count_up, asked, last_up;
    logic                   high, up, same, blocked;

    // PAIR DECISION
    // With chop = 1 the averages are swapped, so that strobe's decision is inverted.
    assign high          = hi ^ hi_chop;
    assign up            = !high;
    assign same          = agreeing == '0 || up == count_up;
    assign agreeing_next = same ? agreeing + 1'b1 : COUNT_WIDTH'(1);
    assign blocked       = up ? trim == 4'd15 : trim == 4'd0;

    // CODES
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cmp_trim   <= NEUTRAL;
            trim       <= NEUTRAL;
            tracking   <= 1'b0;
            at_end     <= 1'b0;
            wait_count <= '0;
            agreeing   <= '0;
            pair_open  <= 1'b0;
            first_high <= 1'b0;
            count_up   <= 1'b0;
            asked      <= 1'b0;
            last_up    <= 1'b0;
        end else if (clear) begin
            cmp_trim   <= NEUTRAL;
            trim       <= NEUTRAL;
            tracking   <= 1'b0;
            at_end     <= 1'b0;
            wait_count <= '0;
            agreeing   <= '0;
            pair_open  <= 1'b0;
            asked      <= 1'b0;
        end else if (offset_decide) begin
            // A high decision reads inp above inn, so the offset code must come down.
            cmp_trim[trial] <= !hi;
            if (trial != 2'd0) cmp_trim[trial - 2'd1] <= 1'b1;
        end else if (run_start) begin
            wait_count <= WAIT_WIDTH'(WAIT);
            agreeing   <= '0;
            pair_open  <= 1'b0;
        end else if (run) begin
            if (wait_count != '0) begin
                wait_count <= wait_count - 1'b1;
            end else if (!hi_chop) begin
                pair_open  <= 1'b1;
                first_high <= high;
            end else if (pair_open) begin
                pair_open <= 1'b0;
                if (first_high != high) begin
                    agreeing <= '0;
                    tracking <= 1'b1;
                end else if (!tracking && asked && up != last_up) begin
                    tracking <= 1'b1;
                end else if (tracking && agreeing_next != COUNT_WIDTH'(TRACK)) begin
                    agreeing <= agreeing_next;
                    count_up <= up;
                end else begin
                    agreeing <= '0;
                    asked    <= 1'b1;
                    last_up  <= up;
                    if (blocked) begin
                        at_end <= 1'b1;
                    end else begin
                        trim       <= up ? trim + 1'b1 : trim - 1'b1;
                        at_end     <= 1'b0;
                        wait_count <= WAIT_WIDTH'(WAIT);
                    end
                end
            end
        end

endmodule
