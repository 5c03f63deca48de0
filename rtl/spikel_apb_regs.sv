// APB register block

module spikel_apb_regs (
    input  logic        pclk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        enable,
    output logic        track_en,
    output logic [4:0]  n,
    output logic        override,
    output logic [2:0]  override_band,
    output logic        start_toggle,
    output logic        soft_reset_toggle,
    input  logic        locked,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        band_limit,
    input  logic [2:0]  state,
    input  logic [2:0]  band,
    input  logic [7:0]  count,
    input  logic        lost_toggle
);

    localparam logic [2:0] CTRL   = 3'd0;
    localparam logic [2:0] CONFIG = 3'd1;
    localparam logic [2:0] BAND   = 3'd2;
    localparam logic [2:0] STATUS = 3'd3;
    localparam logic [2:0] COUNT  = 3'd4;

    localparam logic [4:0] N_RESET = 5'd20;

    logic       access;
    logic       write;
    logic [2:0] word;
    logic       mapped;
    logic       n_legal;
    logic       lost;
    logic       lost_seen;

    assign access = psel && penable;
    assign word   = paddr[4:2];
    assign mapped = word <= COUNT && paddr[1:0] == 2'b00;
    assign write  = access && pwrite && mapped;

    // N must be even, from 12 to 20, with no other bit set
    assign n_legal = pwdata == 32'd12 || pwdata == 32'd14 || pwdata == 32'd16 ||
                     pwdata == 32'd18 || pwdata == 32'd20;

    assign pready  = 1'b1;
    assign pslverr = access && (!mapped || (pwrite && word == CONFIG && !n_legal));

    // write
    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) begin
            enable            <= 1'b0;
            track_en          <= 1'b0;
            n                 <= N_RESET;
            override          <= 1'b0;
            override_band     <= '0;
            start_toggle      <= 1'b0;
            soft_reset_toggle <= 1'b0;
            lost              <= 1'b0;
            lost_seen         <= 1'b0;
        end else begin
            if (lost_toggle != lost_seen) begin
                lost_seen <= lost_toggle;
                lost      <= 1'b1;
            end

            if (write) begin
                case (word)
                    CTRL: begin
                        if (pwdata[3]) begin
                            soft_reset_toggle <= ~soft_reset_toggle;
                            enable            <= 1'b0;
                            track_en          <= 1'b0;
                            lost              <= 1'b0;
                        end else begin
                            enable   <= pwdata[0];
                            track_en <= pwdata[2];
                            if (pwdata[1]) start_toggle <= ~start_toggle;
                        end
                    end
                    CONFIG: if (n_legal) n <= pwdata[4:0];
                    BAND: begin
                        override_band <= pwdata[2:0];
                        override      <= pwdata[3];
                    end
                    STATUS: if (pwdata[1]) lost <= 1'b0;
                    default: ;
                endcase
            end
        end
    end

    // read
    always_comb begin
        prdata = '0;
        if (psel && !pwrite) begin
            case (word)
                CTRL:   prdata = {29'd0, track_en, 1'b0, enable};
                CONFIG: prdata = {27'd0, n};
                BAND:   prdata = {28'd0, override, band};
                STATUS: prdata = {21'd0, state, 3'd0, band_limit, cal_fail, cal_done, lost, locked};
                COUNT:  prdata = {24'd0, count};
                default: ;
            endcase
        end
    end

endmodule
