// ----------------------------------------------------------------------------
// sar_ctrl_pattern.v
// Known output pattern for the bridge wiring test
// ----------------------------------------------------------------------------
// Every output bit has its own number (phi_s 1 to dout_valid 53). In steps 1
// to 6 after reset it shows that number one bit a step, LSB first, and from
// step 7 on it follows comp_p if the number is odd and comp_n if it is even.
module sar_ctrl(clk, rst_n, comp_p, comp_n, phi_s, phi_top, drv_en, comp_clk, dp, dn, dout, dout_valid);
    input         clk;
    input         rst_n;
    input         comp_p;
    input         comp_n;
    output        phi_s;
    output        phi_top;
    output        drv_en;
    output        comp_clk;
    output [18:0] dp;
    output [18:0] dn;
    output [9:0]  dout;
    output        dout_valid;

    reg [3:0] step;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)          step <= 4'd0;
        else if (step != 15) step <= step + 4'd1;

    // Every signal that the pattern reads is an argument, so that the
    // continuous assignments follow it.
    function pattern(input [3:0] step, input [5:0] number, input p, input n);
        if (step == 0)      pattern = 1'b0;
        else if (step <= 6) pattern = number[step - 1];
        else                pattern = number[0] ? p : n;
    endfunction

    assign phi_s      = pattern(step, 6'd1, comp_p, comp_n);
    assign phi_top    = pattern(step, 6'd2, comp_p, comp_n);
    assign drv_en     = pattern(step, 6'd3, comp_p, comp_n);
    assign comp_clk   = pattern(step, 6'd4, comp_p, comp_n);
    assign dout_valid = pattern(step, 6'd53, comp_p, comp_n);

    genvar i;
    for (i = 0; i < 19; i = i + 1) begin : decisions
        assign dp[i] = pattern(step, 6'd5 + i, comp_p, comp_n);
        assign dn[i] = pattern(step, 6'd24 + i, comp_p, comp_n);
    end
    for (i = 0; i < 10; i = i + 1) begin : code
        assign dout[i] = pattern(step, 6'd43 + i, comp_p, comp_n);
    end

endmodule
