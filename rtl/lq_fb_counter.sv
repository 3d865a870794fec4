// Feedback clock edge counter, handed to the reference domain as Gray code.
module lq_fb_counter #(
    parameter int WIDTH = 6
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             fb_clk,
    output logic [WIDTH-1:0] edges   // fb_clk rising edges seen in the last reference cycle
);

    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] gray);
        logic [WIDTH-1:0] binary;
        binary[WIDTH-1] = gray[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
        return binary;
    endfunction

    // FEEDBACK DOMAIN RESET
    logic [1:0] fb_reset_sync;
    logic       fb_rst_n;

    always_ff @(posedge fb_clk or negedge rst_n)
        if (!rst_n) fb_reset_sync <= '0;
        else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};

    assign fb_rst_n = fb_reset_sync[1];

    // FEEDBACK DOMAIN COUNT
    logic [WIDTH-1:0] fb_count, fb_count_next, fb_gray;

    assign fb_count_next = fb_count + 1'b1;

    always_ff @(posedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n) begin
            fb_count <= '0;
            fb_gray  <= '0;
        end else begin
            fb_count <= fb_count_next;
            fb_gray  <= fb_count_next ^ (fb_count_next >> 1);
        end

    // HANDOVER
    // The first synchroniser flop samples on the falling reference edge. The locked loop puts the
    // feedback edge on the rising one, so sampling there would make every locked count a coin toss.
    logic [WIDTH-1:0] gray_capture, gray_sync, count_now, count_last;

    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) gray_capture <= '0;
        else        gray_capture <= fb_gray;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) gray_sync <= '0;
        else        gray_sync <= gray_capture;

    assign count_now = gray_to_binary(gray_sync);

    // EDGES PER CYCLE
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            count_last <= '0;
            edges      <= '0;
        end else begin
            count_last <= count_now;
            edges      <= count_now - count_last;
        end

endmodule
