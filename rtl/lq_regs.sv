// Register block: control, status, manual overrides and read-back of the analog controls and trims.
module lq_regs (
    input  logic       clk,
    input  logic       rst_n,

    // BUS
    input  logic       write,
    input  logic [2:0] address,
    input  logic [7:0] write_data,
    output logic [7:0] read_data,

    // CONTROL
    output logic       enable,
    output logic [1:0] div_sel,
    output logic       restart,          // one-cycle pulse
    output logic       band_override,
    output logic       hold_override,
    output logic       div_override,
    output logic [3:0] manual_band,
    output logic [1:0] manual_hold,
    output logic [1:0] manual_div,

    // STATUS
    input  logic       locked,
    input  logic       cal_fail,
    input  logic       alarm_masked,
    input  logic [2:0] state,
    input  logic [3:0] band,
    input  logic [1:0] vc_hold,
    input  logic [1:0] div_sel_out,
    input  logic [3:0] trim_i,
    input  logic [3:0] trim_q,
    input  logic [3:0] cmp_trim_i,
    input  logic [3:0] cmp_trim_q,
    input  logic       duty_i_hi,
    input  logic       duty_q_hi,
    input  logic [1:0] duty_phase,
    input  logic [1:0] trim_tracking,    // {q, i}
    input  logic [1:0] trim_at_end       // {q, i}
);

    localparam logic [2:0] CONTROL    = 3'd0;
    localparam logic [2:0] STATUS     = 3'd1;
    localparam logic [2:0] READBACK   = 3'd2;
    localparam logic [2:0] OVERRIDE   = 3'd3;
    localparam logic [2:0] MANUAL     = 3'd4;
    localparam logic [2:0] TRIM       = 3'd5;
    localparam logic [2:0] DUTY       = 3'd6;
    localparam logic [2:0] COMPARATOR = 3'd7;

    // WRITE
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable        <= 1'b0;
            div_sel       <= 2'd2;
            restart       <= 1'b0;
            band_override <= 1'b0;
            hold_override <= 1'b0;
            div_override  <= 1'b0;
            manual_band   <= 4'd8;
            manual_hold   <= 2'd1;
            manual_div    <= 2'd2;
        end else begin
            restart <= 1'b0;
            if (write)
                case (address)
                    CONTROL: begin
                        enable  <= write_data[0];
                        div_sel <= write_data[2:1];
                        restart <= write_data[3];
                    end
                    OVERRIDE: begin
                        band_override <= write_data[0];
                        hold_override <= write_data[1];
                        div_override  <= write_data[2];
                    end
                    MANUAL: begin
                        manual_band <= write_data[3:0];
                        manual_hold <= write_data[5:4];
                        manual_div  <= write_data[7:6];
                    end
                    default: ;
                endcase
        end

    // READ
    always_comb
        case (address)
            CONTROL:    read_data = {5'd0, div_sel, enable};
            STATUS:     read_data = {1'b0, state, 1'b0, alarm_masked, cal_fail, locked};
            READBACK:   read_data = {vc_hold, div_sel_out, band};
            OVERRIDE:   read_data = {5'd0, div_override, hold_override, band_override};
            MANUAL:     read_data = {manual_div, manual_hold, manual_band};
            TRIM:       read_data = {trim_q, trim_i};
            DUTY:       read_data = {duty_phase, trim_tracking, trim_at_end, duty_q_hi, duty_i_hi};
            COMPARATOR: read_data = {cmp_trim_q, cmp_trim_i};
            default:    read_data = 8'd0;
        endcase

endmodule
