// TDC pattern decoder

module tdc_decode (
    input  logic [15:0] pattern,
    output logic [3:0]  code,
    output logic        illegal
);

    // Ideal pattern for code c: ones at c-7 .. c (mod 16)
    function automatic logic [15:0] ideal_run(input logic [3:0] c);
        logic [3:0] turn;
        turn = c + 4'd9;
        return (16'h00ff << turn) | (16'h00ff >> (5'd16 - {1'b0, turn}));
    endfunction

    function automatic logic [4:0] ones(input logic [15:0] bits);
        logic [4:0] total;
        total = '0;
        for (int j = 0; j < 16; j++) total = total + {4'd0, bits[j]};
        return total;
    endfunction

    // Nearer of two candidates, the lower one on a tie
    // The upper candidate wins only when it is strictly nearer, which keeps the order of a
    // linear scan through the codes.
    function automatic logic [8:0] nearer(input logic [8:0] lower, input logic [8:0] upper);
        return upper[8:4] < lower[8:4] ? upper : lower;
    endfunction

    // Distance and code of every candidate, then a tree of picks
    logic [15:0][8:0] level_1;
    logic [7:0][8:0]  level_2;
    logic [3:0][8:0]  level_4;
    logic [1:0][8:0]  level_8;
    logic [8:0]       best;

    for (genvar c = 0; c < 16; c++) begin : candidates
        assign level_1[c] = {ones(pattern ^ ideal_run(4'(c))), 4'(c)};
    end
    for (genvar p = 0; p < 8; p++) begin : pairs
        assign level_2[p] = nearer(level_1[2*p], level_1[2*p+1]);
    end
    for (genvar p = 0; p < 4; p++) begin : quads
        assign level_4[p] = nearer(level_2[2*p], level_2[2*p+1]);
    end
    for (genvar p = 0; p < 2; p++) begin : octets
        assign level_8[p] = nearer(level_4[2*p], level_4[2*p+1]);
    end
    assign best = nearer(level_8[0], level_8[1]);

    assign code    = best[3:0];
    assign illegal = best[8:4] > 5'd1;

endmodule
