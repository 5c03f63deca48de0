// Testbench around spikel_ctrl

`timescale 1ps / 1ps

module spikel_bench;

    localparam int  EDGES      = 4;
    localparam logic [31:0] NONE = '1;
    localparam time REF_HALF   = 10000;
    localparam time PCLK_HALF  = 5000;
    localparam time LATCH_TIME = 500;

    logic        rst_n;
    logic        pclk    = 1'b0;
    logic        ref_clk = 1'b0;
    logic        fb      = 1'b0;
    logic        above   = 1'b0;
    logic        below   = 1'b0;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [4:0]  paddr   = '0;
    logic [31:0] pwdata  = '0;
    logic        run_clocks = 1'b1;
    logic        run_pclk   = 1'b1;

    // written by the bench at each ref rising edge
    logic [32*EDGES-1:0] rises = '1;
    logic [32*EDGES-1:0] falls = '1;
    logic [31:0]         cycle_word = '0;

    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic [3:0]  m;
    logic [3:0]  cp_code;
    logic [6:0]  band_t;
    logic        band_fast;
    logic        cal;
    logic        pd;
    logic [31:0] outputs;

    spikel_ctrl dut (
        .rst_n     (rst_n),
        .pclk      (pclk),
        .psel      (psel),
        .penable   (penable),
        .pwrite    (pwrite),
        .paddr     (paddr),
        .pwdata    (pwdata),
        .prdata    (prdata),
        .pready    (pready),
        .pslverr   (pslverr),
        .ref_clk   (ref_clk),
        .fb        (fb),
        .above     (above),
        .below     (below),
        .m         (m),
        .cp_code   (cp_code),
        .band_t    (band_t),
        .band_fast (band_fast),
        .cal       (cal),
        .pd        (pd)
    );

    // clocks
    always #(REF_HALF) if (run_clocks) ref_clk = ~ref_clk;
    always #(PCLK_HALF) if (run_clocks && run_pclk) pclk = ~pclk;

    // one word for the bench to read each cycle, with the sequencer state
    assign outputs = {8'd0, dut.state, dut.band, m, cp_code, band_t, band_fast, cal, pd};

    // feedback edges at the times given for this cycle
    for (genvar i = 0; i < EDGES; i++) begin : g_edges
        always @(cycle_word) begin
            if (rises[32*i +: 32] != NONE) #(rises[32*i +: 32]) fb = 1'b1;
        end
        always @(cycle_word) begin
            if (falls[32*i +: 32] != NONE) #(falls[32*i +: 32]) fb = 1'b0;
        end
    end

    // comparator decisions land just after the falling edge
    always @(negedge ref_clk) begin
        #(LATCH_TIME);
        above = cycle_word[1];
        below = cycle_word[0];
    end

endmodule
