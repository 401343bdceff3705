// Dither sequence generator

module prbs #(
    parameter logic [14:0] SEED = 15'h5a5a
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    output logic [1:0] dither
);

    logic [14:0] state;
    logic        first_bit;
    logic        second_bit;

    // Advance x^15 + x^14 + 1 by two steps a cycle
    assign first_bit  = state[14] ^ state[13];
    assign second_bit = state[13] ^ state[12];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= SEED;
            dither <= 2'd0;
        end else if (enable) begin
            state  <= {state[12:0], first_bit, second_bit};
            dither <= {first_bit, second_bit};
        end else begin
            dither <= 2'd0;
        end
    end

endmodule
