// Control logic of the PLL, clocked by the reference.
module lq_ctrl #(
    parameter int MIN_OFF      = 64,
    parameter int BIAS_WAIT    = 512,
    parameter int HOLD_WAIT    = 64,
    parameter int COARSE       = 64,
    parameter int FINE         = 256,
    parameter int LOCK_WINDOW  = 32,
    parameter int LOCK_WINDOWS = 4,
    parameter int LOSS_ERROR   = 1,
    parameter int LOCK_TIMEOUT = 4096,
    parameter int EDGE_WIDTH   = 6,
    parameter int DUTY_WAIT    = 8,
    parameter int DUTY_TRACK   = 4
) (
    input  logic       ref_clk,
    input  logic       reset_n,      // asynchronous
    input  logic       fb_clk,

    // ANALOG
    input  logic       vc_low,
    input  logic       vc_high,
    input  logic       duty_i_hi,
    input  logic       duty_q_hi,
    output logic       enable,
    output logic [3:0] band,
    output logic [1:0] div_sel,
    output logic [1:0] vc_hold,
    output logic [3:0] trim_i,
    output logic [3:0] trim_q,
    output logic [3:0] cmp_trim_i,
    output logic [3:0] cmp_trim_q,
    output logic       duty_strobe,
    output logic       duty_chop,
    output logic       duty_zero,

    // REGISTERS
    input  logic       reg_write,
    input  logic [2:0] reg_address,
    input  logic [7:0] reg_write_data,
    output logic [7:0] reg_read_data
);

    // RESET SYNCHRONISER
    logic [1:0] reset_sync;
    logic       rst_n;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) reset_sync <= '0;
        else          reset_sync <= {reset_sync[0], 1'b1};

    assign rst_n = reset_sync[1];

    // INPUT SYNCHRONISERS
    logic [3:0] async_in, meta, sync;
    logic       alarm, duty_i_sync, duty_q_sync;

    assign async_in = {duty_q_hi, duty_i_hi, vc_high, vc_low};

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            meta <= '0;
            sync <= '0;
        end else begin
            meta <= async_in;
            sync <= meta;
        end

    assign alarm       = sync[0] | sync[1];
    assign duty_i_sync = sync[2];
    assign duty_q_sync = sync[3];

    // REGISTERS
    logic       enable_reg, restart, manual;
    logic       band_override, hold_override, div_override;
    logic [1:0] div_sel_reg, manual_hold, manual_div;
    logic [3:0] manual_band;
    logic       locked, cal_fail, alarm_masked;
    logic [2:0] state;
    logic [1:0] duty_phase, trim_tracking, trim_at_end;

    assign manual = band_override | hold_override | div_override;

    lq_regs regs (
        .clk           (ref_clk),
        .rst_n,
        .write         (reg_write),
        .address       (reg_address),
        .write_data    (reg_write_data),
        .read_data     (reg_read_data),
        .enable        (enable_reg),
        .div_sel       (div_sel_reg),
        .restart,
        .band_override,
        .hold_override,
        .div_override,
        .manual_band,
        .manual_hold,
        .manual_div,
        .locked,
        .cal_fail,
        .alarm_masked,
        .state,
        .band,
        .vc_hold,
        .div_sel_out   (div_sel),
        .trim_i,
        .trim_q,
        .cmp_trim_i,
        .cmp_trim_q,
        .duty_i_hi     (duty_i_sync),
        .duty_q_hi     (duty_q_sync),
        .duty_phase,
        .trim_tracking,
        .trim_at_end
    );

    // FEEDBACK COUNT
    logic [EDGE_WIDTH-1:0] edges;

    lq_fb_counter #(.WIDTH(EDGE_WIDTH)) fb_counter (
        .ref_clk,
        .rst_n,
        .fb_clk,
        .edges
    );

    // BAND SEARCH
    logic       search_start, search_done, search_fail;
    logic [3:0] search_band;
    logic [1:0] search_hold;

    lq_band_search #(
        .EDGE_WIDTH (EDGE_WIDTH),
        .HOLD_WAIT  (HOLD_WAIT),
        .COARSE     (COARSE),
        .FINE       (FINE)
    ) band_search (
        .clk      (ref_clk),
        .rst_n,
        .start    (search_start),
        .edges,
        .band     (search_band),
        .vc_hold  (search_hold),
        .done     (search_done),
        .cal_fail (search_fail)
    );

    // LOCK DETECT
    logic lock_run, lost;

    lq_lock_detect #(
        .EDGE_WIDTH   (EDGE_WIDTH),
        .LOCK_WINDOW  (LOCK_WINDOW),
        .LOCK_WINDOWS (LOCK_WINDOWS),
        .LOSS_ERROR   (LOSS_ERROR)
    ) lock_detect (
        .clk    (ref_clk),
        .rst_n,
        .run    (lock_run),
        .edges,
        .locked,
        .lost
    );

    // MINIMUM OFF TIME
    // The analog reset after a fall of enable takes tens of ns, so the counter holds enable low
    // for MIN_OFF + 1 cycles after any fall and after reset. It is loaded while enable is high,
    // so a running enable passes the register bit straight through.
    localparam int OFF_WIDTH = $clog2(MIN_OFF + 1);

    logic [OFF_WIDTH-1:0] off_count;
    logic                 run_enable;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)               off_count <= OFF_WIDTH'(MIN_OFF);
        else if (enable)          off_count <= OFF_WIDTH'(MIN_OFF);
        else if (off_count != '0) off_count <= off_count - 1'b1;

    assign run_enable = enable_reg && (enable || off_count == '0);

    // SEQUENCER
    logic [1:0] sequence_hold;

    lq_sequencer #(
        .BIAS_WAIT    (BIAS_WAIT),
        .LOCK_TIMEOUT (LOCK_TIMEOUT)
    ) sequencer (
        .clk          (ref_clk),
        .rst_n,
        .enable       (run_enable),
        .div_sel      (div_sel_reg),
        .restart,
        .manual,
        .alarm,
        .search_start,
        .search_done,
        .search_fail,
        .search_band,
        .search_hold,
        .lock_run,
        .locked,
        .lost,
        .vc_hold      (sequence_hold),
        .state,
        .cal_fail,
        .alarm_masked
    );

    // ANALOG CONTROLS
    // Registered so that the analog never sees a glitch from the override multiplexers.
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            enable  <= 1'b0;
            band    <= 4'd8;
            div_sel <= 2'd2;
            vc_hold <= 2'd1;
        end else begin
            enable  <= run_enable;
            band    <= band_override ? manual_band : search_band;
            div_sel <= div_override ? manual_div : div_sel_reg;
            vc_hold <= hold_override ? manual_hold : sequence_hold;
        end

    // DUTY LOOP
    lq_duty_loop #(
        .WAIT  (DUTY_WAIT),
        .TRACK (DUTY_TRACK)
    ) duty_loop (
        .clk        (ref_clk),
        .rst_n,
        .enable     (run_enable),
        .restart    (search_start),
        .locked,
        .duty_i_hi  (duty_i_sync),
        .duty_q_hi  (duty_q_sync),
        .duty_strobe,
        .duty_chop,
        .duty_zero,
        .cmp_trim_i,
        .cmp_trim_q,
        .trim_i,
        .trim_q,
        .phase      (duty_phase),
        .tracking   (trim_tracking),
        .at_end     (trim_at_end)
    );

endmodule
