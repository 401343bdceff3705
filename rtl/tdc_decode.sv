// TDC pattern decoder

module tdc_decode (
    input  logic [15:0] pattern,
    output logic [3:0]  code,
    output logic        illegal
);

    // The distance from the ideal run of code c (ones at c-7 .. c) is 8 + ones - 2 * in_window(c),
    // where in_window(c) counts the pattern's ones in that window, so the nearest run is the
    // window with the most ones. A tie goes to the lowest code, as in a scan from code 0.
    logic [15:0][1:0] pairs;
    logic [15:0][2:0] quads;
    logic [15:0][3:0] in_window;
    logic [4:0]       ones;

    // Count the ones of every window by halves
    for (genvar c = 0; c < 16; c++) begin : windows
        assign pairs[c]  = {1'b0, pattern[c]} + {1'b0, pattern[(c + 15) % 16]};
        assign quads[c]  = {1'b0, pairs[c]} + {1'b0, pairs[(c + 14) % 16]};
        assign in_window[c] = {1'b0, quads[c]} + {1'b0, quads[(c + 12) % 16]};
    end
    assign ones = {1'b0, in_window[0]} + {1'b0, in_window[8]};

    // Mark the windows at each count, and keep the highest count that any window reaches
    logic [8:0][15:0] reaching;
    logic [8:0]       reached;
    logic [8:0]       highest;
    logic [8:0][15:0] chosen;

    for (genvar t = 0; t <= 8; t++) begin : counts
        for (genvar c = 0; c < 16; c++) begin : marks
            if (t == 0) begin : any
                assign reaching[t][c] = 1'b1;
            end else begin : some
                assign reaching[t][c] = in_window[c] >= 4'(t);
            end
        end
        assign reached[t] = |reaching[t];
        if (t == 8) begin : top
            assign highest[t] = reached[t];
        end else begin : below
            assign highest[t] = reached[t] && !reached[t + 1];
        end
        assign chosen[t] = highest[t] ? reaching[t] : 16'd0;
    end

    logic [15:0] best;
    assign best = chosen[0] | chosen[1] | chosen[2] | chosen[3] | chosen[4] | chosen[5] | chosen[6] |
                  chosen[7] | chosen[8];

    // Take the lowest code among the best windows
    logic [15:0] earlier;
    logic [15:0] first;

    assign earlier[0] = 1'b0;
    for (genvar c = 1; c < 16; c++) begin : scan
        assign earlier[c] = earlier[c - 1] | best[c - 1];
    end
    assign first = best & ~earlier;

    for (genvar b = 0; b < 4; b++) begin : encode
        logic [15:0] having;
        for (genvar c = 0; c < 16; c++) begin : codes
            assign having[c] = first[c] && ((c >> b) & 1) == 1;
        end
        assign code[b] = |having;
    end

    // Flag a pattern two or more bits from every run
    logic [8:0] far;
    for (genvar t = 0; t <= 8; t++) begin : distances
        if (t <= 3) begin : always_far
            assign far[t] = highest[t];
        end else begin : compared
            assign far[t] = highest[t] && 5'(2 * t) <= 5'd6 + ones;
        end
    end
    assign illegal = |far;

endmodule
