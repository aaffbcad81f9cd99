// ----------------------------------------------------------------------------
// sar_ctrl_tb.sv
// Icarus testbench of sar_ctrl sequencing and codes
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_ctrl_tb;

    localparam real HALF   = 31.25;   // 16 MHz
    localparam real PROBE  = 10.0;    // sample delay after each clk edge
    localparam int  FIRST  = 3;       // rising edge after release that is P0

    // Inputs in code units (mid-scale 512), an ideal converter gives floor(x).
    // 345.2 and 482.9 split the decision pairs that the other five leave
    // equal, so a swap of any two weights moves at least one code.
    localparam int RUNS = 7;
    real inputs [RUNS];

    initial begin
        inputs[0] = 700.5;
        inputs[1] = 64.3;
        inputs[2] = 959.7;
        inputs[3] = 345.2;
        inputs[4] = 1023.6;
        inputs[5] = 0.4;
        inputs[6] = 482.9;
    end

    // Units a side of bottom-plate group k (halves a and b, then the unit)
    function automatic int units(input int k);
        case (k / 2)
            0:       return 114;
            1:       return 63;
            2:       return 35;
            3:       return 20;
            4:       return 11;
            5:       return 6;
            6:       return 3;
            7:       return 2;
            default: return 1;
        endcase
    endfunction

    logic        clk    = 1'b0;
    logic        rst_n  = 1'b1;
    logic        comp_p = 1'b1;
    logic        comp_n = 1'b0;
    logic        phi_s, phi_top, drv_en, comp_clk, dout_valid;
    logic [18:0] dp, dn;
    logic [9:0]  dout;

    int passed = 0;
    int failed = 0;

    sar_ctrl dut (.*);

    always #(HALF) clk = ~clk;

    // ---------------------------------------------------------------- checks
    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL at %0.2f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit known();
        return (^{phi_s, phi_top, drv_en, comp_clk, dp, dn, dout, dout_valid}) !== 1'bx;
    endfunction

    function automatic bit all_low();
        return {phi_s, phi_top, drv_en, comp_clk, dp, dn, dout, dout_valid} == '0;
    endfunction

    // ---------------------------------------------------------------- CDAC and comparator
    // The comparator answers from the charge balance of the array as set by
    // dp and dn, so the bit map and the weights are checked together.
    int  run_index = 0;
    real held = 0.0;

    always @(negedge phi_top) held = inputs[run_index] - 512.0;

    always @(posedge comp_clk) begin
        real threshold;
        #5;
        threshold = 0.0;
        for (int k = 0; k < 19; k++)
            threshold += units(k) * (int'(dp[k]) - int'(dn[k]));
        comp_n = held > threshold;
        comp_p = !comp_n;
    end

    // ---------------------------------------------------------------- monitors
    logic running = 1'b0;

    always @(dp or dn)
        if (running && clk) check(1'b0, "dp/dn moved while clk high");

    always @(phi_s or drv_en)
        if (phi_s && drv_en) check(1'b0, "phi_s overlaps drv_en");

    // ---------------------------------------------------------------- sequence
    // Follows one reset release and converts inputs[first .. last], checking
    // every half period against the phase table and each code at P0.
    task automatic convert(input int first, input int last);
        int expected_code;
        bit high;

        // release away from an edge, then count to the first P0 rise
        @(negedge clk);
        #(HALF / 2) rst_n = 1'b1;
        for (int edge_count = 1; edge_count < FIRST; edge_count++) begin
            @(posedge clk);
            #(PROBE);
            check(known(), "output unknown while waiting for P0");
            check(!phi_s && !drv_en && !comp_clk && !dout_valid,
                  "phase output high before first P0");
        end
        running = 1'b1;

        for (int n = first; n <= last + 1; n++) begin
            for (int p = 0; p < 16; p++) begin
                for (int half = 0; half < 2; half++) begin
                    if (half == 0) @(posedge clk);
                    else           @(negedge clk);
                    #(PROBE);
                    high = (half == 0);
                    check(known(), $sformatf("P%0d unknown output", p));
                    check(phi_s   == ((p == 0 && !high) || p == 1 || p == 2 || (p == 3 && high)),
                          $sformatf("phi_s in P%0d %s half", p, high ? "high" : "low"));
                    check(phi_top == ((p == 0 && !high) || p == 1 || p == 2),
                          $sformatf("phi_top in P%0d %s half", p, high ? "high" : "low"));
                    check(drv_en  == (p >= 4),
                          $sformatf("drv_en in P%0d", p));
                    check(comp_clk == (p >= 5 && high),
                          $sformatf("comp_clk in P%0d %s half", p, high ? "high" : "low"));
                    check(dout_valid == (n > first),
                          $sformatf("dout_valid in P%0d of run %0d", p, n));
                    if (p >= 1 && p <= 4)
                        check(dp == 19'h15555 && dn == 19'h15555,
                              $sformatf("start pattern in P%0d", p));
                    if (p == 0 && high && n > first) begin
                        expected_code = $floor(inputs[n - 1]);
                        check(dout == expected_code,
                              $sformatf("code %0d, expected %0d for input %0.2f",
                                        dout, expected_code, inputs[n - 1]));
                        $display("run %0d: input %7.2f  code %4d  expected %4d",
                                 n - 1, inputs[n - 1], dout, expected_code);
                    end
                    if (p == 0 && high && n == first)
                        check(dout == '0, "dout not zero at first P0");
                    if (p == 0 && high && n <= last) run_index = n;
                    if (n > last && p == 7) begin
                        running = 1'b0;
                        return;
                    end
                end
            end
        end
    endtask

    initial begin
        if ($test$plusargs("vcd")) begin
            $dumpfile("sar_ctrl_tb.vcd");
            $dumpvars(0, sar_ctrl_tb);
        end

        // reset from power-up
        #1 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(PROBE);
        check(known(), "output unknown in reset");
        check(all_low(), "output high in reset");

        convert(0, 3);

        // reset in the middle of P7, high half
        #(HALF / 2) rst_n = 1'b0;
        #5;
        check(known() && all_low(), "outputs not cleared by asynchronous reset");
        repeat (2) @(posedge clk);
        #(PROBE);
        check(known() && all_low(), "outputs not low while held in reset");

        convert(4, 6);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #(200000);
        $display("FAIL: timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
