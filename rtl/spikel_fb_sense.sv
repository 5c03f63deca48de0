// Feedback count in the reference domain

module spikel_fb_sense #(
    parameter int WIDTH = 8
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] gray_seen;
    logic [WIDTH-1:0] binary;

    // sample on the falling edge, away from a locked fb edge
    spikel_sync #(.WIDTH(WIDTH), .FALLING(1'b1)) u_gray_sync (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (gray),
        .q     (gray_seen)
    );

    // convert to binary
    always_comb begin
        for (int i = 0; i < WIDTH; i++) begin
            binary[i] = ^(gray_seen >> i);
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
        end else begin
            count <= binary;
        end
    end

endmodule
