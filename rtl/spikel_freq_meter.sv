// Feedback frequency meter

module spikel_freq_meter (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic [7:0] fb_count,
    output logic       done,
    output logic [7:0] value
);

    localparam logic [4:0] LAST_CYCLE = 5'd31;

    logic [4:0] cycles;
    logic [7:0] start;

    // count feedback edges over 32 reference cycles
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            cycles <= '0;
            start  <= '0;
            done   <= 1'b0;
            value  <= '0;
        end else begin
            done <= 1'b0;
            if (restart) begin
                cycles <= '0;
                start  <= fb_count;
            end else if (cycles == LAST_CYCLE) begin
                cycles <= '0;
                start  <= fb_count;
                done   <= 1'b1;
                value  <= fb_count - start;
            end else begin
                cycles <= cycles + 1'b1;
            end
        end
    end

endmodule
