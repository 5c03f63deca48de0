// Lock and loss-of-lock detector

module spikel_lock_detect (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       run,
    input  logic [7:0] fb_count,
    input  logic       above,
    input  logic       below,
    input  logic       end_band,
    output logic       locked,
    output logic       loss
);

    localparam logic [6:0] LOCK_CYCLES   = 7'd64;
    localparam logic [6:0] OFFSET_CYCLES = 7'd64;

    logic [7:0]        ref_count;
    logic [7:0]        difference;
    logic [7:0]        last_difference;
    logic [7:0]        locked_difference;
    logic signed [7:0] departure;
    logic [6:0]        stable_cycles;
    logic [6:0]        offset_cycles;
    logic              unchanged;
    logic              window_clear;
    logic              far;
    logic              near;
    logic              relock;

    // subtract feedback edges from reference edges, modulo 256
    assign difference = ref_count - fb_count;
    assign departure  = difference - locked_difference;
    assign unchanged  = difference == last_difference;
    assign far        = departure > 8'sd1 || departure < -8'sd1;
    assign near       = departure != 8'sd0;

    // after a loss, lock again only inside the window, except at an end band
    assign window_clear = !relock || end_band || (!above && !below);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_count         <= '0;
            last_difference   <= '0;
            locked_difference <= '0;
            stable_cycles     <= '0;
            offset_cycles     <= '0;
            locked            <= 1'b0;
            loss              <= 1'b0;
            relock            <= 1'b0;
        end else begin
            ref_count       <= ref_count + 1'b1;
            last_difference <= difference;
            loss            <= 1'b0;

            if (clear) begin
                stable_cycles <= '0;
                offset_cycles <= '0;
                locked        <= 1'b0;
                relock        <= 1'b0;
            end else if (!run) begin
                stable_cycles <= '0;
                offset_cycles <= '0;
                locked        <= 1'b0;
            end else if (!locked) begin
                // count unchanged cycles up to lock
                if (unchanged && window_clear) begin
                    if (stable_cycles == LOCK_CYCLES - 1'b1) begin
                        locked            <= 1'b1;
                        locked_difference <= difference;
                        relock            <= 1'b0;
                        stable_cycles     <= '0;
                        offset_cycles     <= '0;
                    end else begin
                        stable_cycles <= stable_cycles + 1'b1;
                    end
                end else begin
                    stable_cycles <= '0;
                end
            end else begin
                // flag a departure of two, or of one held too long
                if (far || (near && offset_cycles == OFFSET_CYCLES - 1'b1)) begin
                    locked        <= 1'b0;
                    loss          <= 1'b1;
                    relock        <= 1'b1;
                    offset_cycles <= '0;
                end else if (near) begin
                    offset_cycles <= offset_cycles + 1'b1;
                end else begin
                    offset_cycles <= '0;
                end
            end
        end
    end

endmodule
