// Reset test: every output of lq_ctrl must be known during and after reset.
`timescale 1ps / 1ps
module lq_reset_tb;

    localparam int REF_HALF = 2000;

    logic       ref_clk = 1'b0;
    logic       fb_clk = 1'b0;
    logic       reset_n = 1'b0;
    logic       vc_low = 1'b0;
    logic       vc_high = 1'b0;
    logic       duty_i_hi = 1'b0;
    logic       duty_q_hi = 1'b0;
    logic       reg_write = 1'b0;
    logic [2:0] reg_address = 3'd0;
    logic [7:0] reg_write_data = 8'd0;

    logic       enable, duty_strobe, duty_chop, duty_zero;
    logic [3:0] band, trim_i, trim_q, cmp_trim_i, cmp_trim_q;
    logic [1:0] div_sel, vc_hold;
    logic [7:0] reg_read_data;

    int unknown_outputs = 0;

    lq_ctrl dut (.*);

    // CLOCKS
    always #REF_HALF ref_clk = ~ref_clk;

    // CHECK
    task automatic check(input string name, input logic [7:0] value);
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("unknown output %s = %b", name, value);
        end
    endtask

    task automatic check_all(input string moment);
        int previous = unknown_outputs;
        check("enable", {7'd0, enable});
        check("band", {4'd0, band});
        check("div_sel", {6'd0, div_sel});
        check("vc_hold", {6'd0, vc_hold});
        check("trim_i", {4'd0, trim_i});
        check("trim_q", {4'd0, trim_q});
        check("cmp_trim_i", {4'd0, cmp_trim_i});
        check("cmp_trim_q", {4'd0, cmp_trim_q});
        check("duty_zero", {7'd0, duty_zero});
        check("duty_strobe", {7'd0, duty_strobe});
        check("duty_chop", {7'd0, duty_chop});
        for (int address = 0; address < 8; address++) begin
            reg_address = 3'(address);
            #1 check($sformatf("reg_read_data[%0d]", address), reg_read_data);
        end
        reg_address = 3'd0;
        $display("%s: %0d unknown", moment, unknown_outputs - previous);
    endtask

    // SEQUENCE
    // No feedback clock runs: the disabled ring gives none, so nothing may wait for it.
    initial begin
        #(10 * REF_HALF) check_all("in reset");

        @(negedge ref_clk) reset_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        #(REF_HALF / 2) check_all("after reset");

        // enable rises after the minimum off time
        reg_write_data = 8'b0000_0101;
        reg_write = 1'b1;
        @(posedge ref_clk);
        @(negedge ref_clk) reg_write = 1'b0;
        repeat (dut.MIN_OFF + 8) @(posedge ref_clk);
        #(REF_HALF / 2) check_all("enabled");

        // past the bias wait, into the search and the comparator offset trim
        repeat (dut.BIAS_WAIT + 32) @(posedge ref_clk);
        #(REF_HALF / 2) check_all("searching");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
