// Lock detector on the feedback count over fixed reference windows.
module lq_lock_detect #(
    parameter int EDGE_WIDTH   = 6,
    parameter int LOCK_WINDOW  = 32,
    parameter int LOCK_WINDOWS = 4,
    parameter int LOSS_ERROR   = 1
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  run,
    input  logic [EDGE_WIDTH-1:0] edges,
    output logic                  locked,
    output logic                  lost    // one-cycle pulse when a locked window misses
);

    localparam int TIMER_WIDTH = $clog2(LOCK_WINDOW);
    localparam int COUNT_WIDTH = $clog2(LOCK_WINDOW) + EDGE_WIDTH + 1;
    localparam int CLEAN_WIDTH = $clog2(LOCK_WINDOWS + 1);

    logic [TIMER_WIDTH-1:0] timer;
    logic [COUNT_WIDTH-1:0] count, total, error;
    logic [CLEAN_WIDTH-1:0] clean;

    // WINDOW COUNT
    assign total = count + COUNT_WIDTH'(edges);
    assign error = (total > COUNT_WIDTH'(LOCK_WINDOW)) ? total - COUNT_WIDTH'(LOCK_WINDOW)
                                                       : COUNT_WIDTH'(LOCK_WINDOW) - total;

    // JUDGEMENT
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            timer  <= TIMER_WIDTH'(LOCK_WINDOW - 1);
            count  <= '0;
            clean  <= '0;
            locked <= 1'b0;
            lost   <= 1'b0;
        end else begin
            lost <= 1'b0;
            if (!run) begin
                timer  <= TIMER_WIDTH'(LOCK_WINDOW - 1);
                count  <= '0;
                clean  <= '0;
                locked <= 1'b0;
            end else if (timer != '0) begin
                timer <= timer - 1'b1;
                count <= total;
            end else begin
                timer <= TIMER_WIDTH'(LOCK_WINDOW - 1);
                count <= '0;
                if (error == '0) begin
                    if (clean == CLEAN_WIDTH'(LOCK_WINDOWS - 1)) locked <= 1'b1;
                    if (clean != CLEAN_WIDTH'(LOCK_WINDOWS)) clean <= clean + 1'b1;
                end else begin
                    clean <= '0;
                    if (locked && error > COUNT_WIDTH'(LOSS_ERROR)) begin
                        locked <= 1'b0;
                        lost   <= 1'b1;
                    end
                end
            end
        end

endmodule
