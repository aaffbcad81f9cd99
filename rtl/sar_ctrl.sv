// ----------------------------------------------------------------------------
// sar_ctrl.sv
// Conversion sequencer and redundant code sum
// ----------------------------------------------------------------------------

// ---------------------------------------------------------------- clock gate
// Latch-based gate: enable is captured while clk is low, so gated_clk carries
// whole high phases of clk only. Synthesis uses the kit's own cell.
module sar_ctrl_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
    logic enable_latched;

    always_latch
        if (!clk) enable_latched = enable;

    assign gated_clk = clk & enable_latched;
`endif

endmodule

// ---------------------------------------------------------------- sar_ctrl
module sar_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        comp_p,
    input  logic        comp_n,
    output logic        phi_s,
    output logic        phi_top,
    output logic        drv_en,
    output logic        comp_clk,
    output logic [18:0] dp,
    output logic [18:0] dn,
    output logic [9:0]  dout,
    output logic        dout_valid
);

    // Code weight of decision i in bits 10i-1 .. 10i-10, decision 11 first.
    // The CDAC steps are p = W/2 units a side.
    localparam logic [109:0] WEIGHTS = {
        10'd1,  10'd2,   10'd4,   10'd8,   10'd12, 10'd24,
        10'd44, 10'd80,  10'd140, 10'd252, 10'd456
    };

    // ------------------------------------------------------------ reset sync
    logic [1:0] sync;
    logic       run;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    assign run = sync[1];

    // ------------------------------------------------------------ period count
    // The counter waits at 15 until run is high, so the first P0 rise is the
    // third rising clk edge after rst_n rises. A release inside the recovery
    // window of the first edge moves it one edge later. Every other register
    // holds its reset value while the counter waits, so its asynchronous
    // release needs no synchroniser.
    logic [3:0] period;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)   period <= 4'd15;
        else if (run) period <= period + 4'd1;

    // ------------------------------------------------------------ phases
    logic window;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            window <= 1'b0;
            drv_en <= 1'b0;
        end else begin
            window <= (period == 4'd15) ? run : (period <= 4'd1);
            drv_en <= (period >= 4'd3) && (period <= 4'd14);
        end

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) phi_s <= 1'b0;
        else        phi_s <= (period <= 4'd2);

    // phi_s rises at P0 fall with window already high, and window falls at P3
    // rise with phi_s still high, so only one input moves at a time.
    assign phi_top = phi_s & window;

    // ------------------------------------------------------------ comparator clock
    // The gate's latch has no reset, so rst_n cuts a pulse that is under way.
    logic comp_pulse;

    sar_ctrl_clock_gate comp_gate (
        .clk       (clk),
        .enable    ((period >= 4'd4) && (period <= 4'd14)),
        .gated_clk (comp_pulse)
    );

    assign comp_clk = comp_pulse & rst_n;

    // ------------------------------------------------------------ bottom plates
    // Group i (halves a and b of decision i) loads at P0 fall, which sets the
    // start pattern, and at the fall of P(4+i), which takes D_i. The four next
    // values are common to every group. The registers take a plain enable on
    // the falling edge. With a gated clock for each group they also changed
    // a few ns after rising edges, when comp_n moves, and took decisions
    // into the wrong groups at the slow and fast corners.
    logic start;
    logic next_pa, next_pb, next_na, next_nb;

    assign start   = (period == 4'd0);
    assign next_pa = start | comp_n;
    assign next_pb = ~start & comp_n;
    assign next_na = start | ~comp_n;
    assign next_nb = ~start & ~comp_n;

    for (genvar i = 1; i <= 9; i++) begin : split
        always_ff @(negedge clk or negedge rst_n)
            if (!rst_n) begin
                dp[2*i-2] <= 1'b0;
                dp[2*i-1] <= 1'b0;
                dn[2*i-2] <= 1'b0;
                dn[2*i-1] <= 1'b0;
            end else if (start || period == 4'(4 + i)) begin
                dp[2*i-2] <= next_pa;
                dp[2*i-1] <= next_pb;
                dn[2*i-2] <= next_na;
                dn[2*i-1] <= next_nb;
            end
    end

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            dp[18] <= 1'b0;
            dn[18] <= 1'b0;
        end else if (start || period == 4'd14) begin
            dp[18] <= next_pb;
            dn[18] <= next_nb;
        end

    // ------------------------------------------------------------ decisions
    // D_i stays in the b half of dp for i up to 9 and in dp[18] for D10.
    // D11 is taken at every fall from P14 on, once D10 has set dp[18] or
    // dn[18], and is read at the P0 rise that follows P15 fall. Before the
    // first conversion it stays low, so dout is zero with dout_valid.
    logic        finished;
    logic        last;
    logic [11:1] decision;

    assign finished = dp[18] | dn[18];

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) last <= 1'b0;
        else        last <= comp_n & finished;

    for (genvar i = 1; i <= 9; i++) begin : taken
        assign decision[i] = dp[2*i-1];
    end
    assign decision[10] = dp[18];
    assign decision[11] = last;

    // ------------------------------------------------------------ code sum
    logic [9:0] code;

    always_comb begin
        code = 10'd0;
        for (int i = 1; i <= 11; i++)
            code = code + (decision[i] ? WEIGHTS[10*i-10 +: 10] : 10'd0);
    end

    // ------------------------------------------------------------ output register
    // Loaded at P0 rise only. dout_valid reads finished, which moves at P14
    // and P0 falls only, because drv_en changes on this same edge.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            dout       <= 10'd0;
            dout_valid <= 1'b0;
        end else if (run && period == 4'd15) begin
            dout       <= code;
            dout_valid <= finished;
        end

endmodule
