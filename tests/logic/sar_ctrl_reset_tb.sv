// ----------------------------------------------------------------------------
// sar_ctrl_reset_tb.sv
// Unknown outputs of sar_ctrl around reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

    localparam real HALF  = 31.25;   // 16 MHz
    localparam real PROBE = 10.0;    // sample delay after each event
    localparam int  HELD  = 3;       // clocks sampled with rst_n low
    localparam int  AFTER = 32;      // clocks sampled after release

    logic        clk;
    logic        rst_n;
    logic        comp_p;
    logic        comp_n;
    logic        phi_s, phi_top, drv_en, comp_clk, dout_valid;
    logic [18:0] dp, dn;
    logic [9:0]  dout;

    int samples = 0;

    sar_ctrl dut (.*);

    // ---------------------------------------------------------------- stimulus
    // Every input is driven from time zero, with rst_n already low.
    initial begin
        clk    = 1'b0;
        rst_n  = 1'b0;
        comp_n = 1'b0;
        comp_p = 1'b1;
    end

    always #(HALF) clk = ~clk;

    always @(posedge comp_clk) begin
        #5;
        comp_n = ~comp_n;
        comp_p = ~comp_n;
    end

    // ---------------------------------------------------------------- sampling
    // One line a sample: phase, time, unknown bits, then the bits in the order
    // phi_s phi_top drv_en comp_clk dp dn dout dout_valid, MSB first.
    task automatic sample(input string phase);
        logic [52:0] outputs;
        int unknown;

        outputs = {phi_s, phi_top, drv_en, comp_clk, dp, dn, dout, dout_valid};
        unknown = 0;
        for (int i = 0; i < 53; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown++;
        samples++;
        $display("sample %s %0.2f %0d %b", phase, $realtime, unknown, outputs);
    endtask

    task automatic hold_and_release();
        repeat (HELD) begin
            @(posedge clk) #(PROBE) sample("held");
            @(negedge clk) #(PROBE) sample("held");
        end

        @(negedge clk);
        #(HALF / 2) rst_n = 1'b1;
        repeat (AFTER) begin
            @(posedge clk) #(PROBE) sample("released");
            @(negedge clk) #(PROBE) sample("released");
        end
    endtask

    // ---------------------------------------------------------------- sequence
    initial begin
        // power-up in reset
        #(PROBE) sample("asserted");
        hold_and_release();

        // assertion in the high half of P14, during a comparator clock pulse
        @(posedge clk) #(HALF / 2) rst_n = 1'b0;
        #(PROBE) sample("asserted");
        hold_and_release();

        $display("done %0d samples", samples);
        $finish;
    end

    initial begin
        #(20000);
        $display("timeout after %0d samples", samples);
        $finish;
    end

endmodule
