// ----------------------------------------------------------------------------
// sar_ctrl_codes_tb.sv
// Decision streams in, dout and dout_valid out
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_ctrl_codes_tb;

    localparam real HALF         = 31.25;   // 16 MHz
    localparam real PROBE        = 10.0;    // read delay after each P0 rise
    localparam real REGENERATION = 6.0;     // comparator output after comp_clk rises
    localparam int  FIRST        = 3;       // rising edge after release that is P0
    localparam int  DECISIONS    = 11;
    localparam int  CAPACITY     = 4096;

    logic        clk    = 1'b0;
    logic        rst_n  = 1'b0;
    logic        comp_p = 1'b1;
    logic        comp_n = 1'b0;
    logic        phi_s, phi_top, drv_en, comp_clk, dout_valid;
    logic [18:0] dp, dn;
    logic [9:0]  dout;

    // One word a conversion, D1 in bit 10
    logic [10:0] streams [0:CAPACITY-1];
    int          conversions;
    string       stream_file;

    sar_ctrl dut (.*);

    always #(HALF) clk = ~clk;

    // ---------------------------------------------------------------- comparator
    // Each comp_clk pulse takes the next decision of the streams, and the
    // output latch holds it until the next pulse, as the comparator's SR
    // latch does. D_i = 1 is comp_n high.
    int  taken  = 0;
    int  pulses = 0;
    logic decision;

    always @(posedge comp_clk) begin
        pulses++;
        if (taken < conversions * DECISIONS)
            decision = streams[taken / DECISIONS][DECISIONS - 1 - taken % DECISIONS];
        else
            decision = 1'b0;
        taken++;
        comp_n <= #(REGENERATION) decision;
        comp_p <= #(REGENERATION) ~decision;
    end

    // ---------------------------------------------------------------- output monitor
    // dout and dout_valid may move only between a P0 rise and its read.
    logic released  = 1'b0;
    logic in_window = 1'b0;

    always @(dout or dout_valid)
        if (released && !in_window)
            $display("moved %0.2f %b %b", $realtime, dout, dout_valid);

    // ---------------------------------------------------------------- sequence
    initial begin
        if (!$value$plusargs("streams=%s", stream_file)) $fatal(1, "no +streams= file given");
        if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "no +conversions= count given");
        if (conversions < 1 || conversions > CAPACITY) $fatal(1, "conversions %0d out of range", conversions);
        $readmemb(stream_file, streams, 0, conversions - 1);

        repeat (3) @(posedge clk);
        @(negedge clk);
        #(HALF / 2) rst_n = 1'b1;
        released = 1'b1;
        repeat (FIRST - 1) @(posedge clk);

        // Read r holds conversion r - 1; read 0 comes before any conversion.
        for (int r = 0; r <= conversions; r++) begin
            @(posedge clk);
            in_window = 1'b1;
            #(PROBE);
            in_window = 1'b0;
            $display("read %0d %b %b %0d", r, dout, dout_valid, pulses);
            pulses = 0;
            if (r < conversions) repeat (15) @(posedge clk);
        end

        $display("done %0d reads", conversions + 1);
        $finish;
    end

endmodule
