// Drift tracker

module spikel_tracker (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       above,
    input  logic       below,
    input  logic [2:0] band,
    output logic       step_up,
    output logic       step_down,
    output logic       limit
);

    localparam logic [3:0] HOLD_CYCLES = 4'd15;
    localparam logic [8:0] WAIT_CYCLES = 9'd256;

    logic [3:0] above_cycles;
    logic [3:0] below_cycles;
    logic [8:0] wait_cycles;
    logic       above_held;
    logic       below_held;

    assign above_held = above && above_cycles == HOLD_CYCLES;
    assign below_held = below && below_cycles == HOLD_CYCLES;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            above_cycles <= '0;
            below_cycles <= '0;
            wait_cycles  <= '0;
            step_up      <= 1'b0;
            step_down    <= 1'b0;
            limit        <= 1'b0;
        end else begin
            step_up   <= 1'b0;
            step_down <= 1'b0;
            limit     <= 1'b0;

            if (!run) begin
                above_cycles <= '0;
                below_cycles <= '0;
                wait_cycles  <= '0;
            end else if (wait_cycles != '0) begin
                // let the band transition finish
                above_cycles <= '0;
                below_cycles <= '0;
                wait_cycles  <= wait_cycles - 1'b1;
            end else if (above_held || below_held) begin
                above_cycles <= '0;
                below_cycles <= '0;
                wait_cycles  <= WAIT_CYCLES;
                if (above_held) begin
                    if (band == 3'd7) limit <= 1'b1;
                    else              step_up <= 1'b1;
                end else begin
                    if (band == 3'd0) limit <= 1'b1;
                    else              step_down <= 1'b1;
                end
            end else begin
                above_cycles <= above ? above_cycles + 1'b1 : '0;
                below_cycles <= below ? below_cycles + 1'b1 : '0;
            end
        end
    end

endmodule
