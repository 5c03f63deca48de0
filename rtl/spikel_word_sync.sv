// Word transfer between clock domains

module spikel_word_sync #(
    parameter int             WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic [WIDTH-1:0] source_word,
    input  logic             target_clk,
    input  logic             target_rst_n,
    output logic [WIDTH-1:0] target_word
);

    logic             request;
    logic             request_seen;
    logic             acknowledge;
    logic             acknowledge_seen;
    logic [WIDTH-1:0] hold;

    // capture a new word once the last one has been taken
    always_ff @(posedge source_clk or negedge source_rst_n) begin
        if (!source_rst_n) begin
            request <= 1'b0;
            hold    <= RESET;
        end else if (request == acknowledge_seen) begin
            request <= ~request;
            hold    <= source_word;
        end
    end

    spikel_sync u_request_sync (
        .clk   (target_clk),
        .rst_n (target_rst_n),
        .d     (request),
        .q     (request_seen)
    );

    // take the held word, which has been stable since the request toggled
    always_ff @(posedge target_clk or negedge target_rst_n) begin
        if (!target_rst_n) begin
            acknowledge <= 1'b0;
            target_word <= RESET;
        end else if (request_seen != acknowledge) begin
            acknowledge <= request_seen;
            target_word <= hold;
        end
    end

    spikel_sync u_acknowledge_sync (
        .clk   (source_clk),
        .rst_n (source_rst_n),
        .d     (acknowledge),
        .q     (acknowledge_seen)
    );

endmodule
