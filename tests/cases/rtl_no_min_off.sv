// Control logic with its minimum off time given only as a localparam.
module lq_ctrl #(
    parameter int BIAS_WAIT = 512,
    parameter int HOLD_WAIT = 64
) ();
    localparam int MIN_OFF = 64;
endmodule
