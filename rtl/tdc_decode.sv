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

    // Pick the nearest run, lowest code on a tie
    always_comb begin
        logic [4:0] best_distance;
        logic [4:0] distance;
        best_distance = 5'd31;
        code = '0;
        for (int c = 0; c < 16; c++) begin
            distance = ones(pattern ^ ideal_run(4'(c)));
            if (distance < best_distance) begin
                best_distance = distance;
                code = 4'(c);
            end
        end
        illegal = best_distance > 5'd1;
    end

endmodule
