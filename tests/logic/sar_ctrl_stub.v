// ----------------------------------------------------------------------------
// sar_ctrl_stub.v
// Known unknown outputs for the reset bench
// ----------------------------------------------------------------------------
// dout[3] floats in every sample and drv_en is x whenever rst_n is high, so
// the reset bench must count one unknown bit in each reset sample and two in
// each sample after release.
module sar_ctrl (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        comp_p,
    input  wire        comp_n,
    output wire        phi_s,
    output wire        phi_top,
    output wire        drv_en,
    output wire        comp_clk,
    output wire [18:0] dp,
    output wire [18:0] dn,
    output wire [9:0]  dout,
    output wire        dout_valid
);

    assign phi_s      = clk & rst_n;
    assign phi_top    = 1'b0;
    assign drv_en     = rst_n ? 1'bx : 1'b0;
    assign comp_clk   = 1'b0;
    assign dp         = 19'd0;
    assign dn         = 19'd0;
    assign dout       = {6'd0, 1'bz, 3'd0};
    assign dout_valid = rst_n;

endmodule
