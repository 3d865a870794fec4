// Control logic with its bias wait given only as a localparam.
module lq_ctrl #(
    parameter int HOLD_WAIT = 64
) ();
    localparam int BIAS_WAIT = 256;
endmodule
