// Gain rescaling and in-band word moves

module gain_scale #(
    parameter int GAIN_WIDTH     = 24,
    parameter int RATIO_FRACTION = 22
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic                         preload,
    input  logic                         enable,
    input  logic [18:0]                  fcw,
    input  logic signed [GAIN_WIDTH-1:0] preset_gain,
    input  logic [18:0]                  preset_fcw,
    output logic [18:0]                  fcw_now,
    output logic signed [GAIN_WIDTH-1:0] step_gain,
    output logic signed [GAIN_WIDTH-1:0] gain
);

    localparam int QUOTIENT_WIDTH   = RATIO_FRACTION + 4;
    localparam int QUOTIENT_DIGITS  = QUOTIENT_WIDTH / 2;
    localparam int SQUARE_WIDTH     = 2 * QUOTIENT_WIDTH - RATIO_FRACTION;
    localparam int SCALED_WIDTH     = GAIN_WIDTH + SQUARE_WIDTH + 1;
    localparam int MULTIPLIER_WIDTH = 4 * ((SQUARE_WIDTH + 3) / 4);
    localparam int SCALE_DIGITS     = MULTIPLIER_WIDTH / 4;
    localparam int RESOLVE_SPLIT    = QUOTIENT_WIDTH;
    localparam int ROUND_SPLIT      = (SCALED_WIDTH + 1) / 2;
    localparam int ROUNDED_WIDTH    = SCALED_WIDTH - RATIO_FRACTION;
    // The widest operand of the prefix adder is a 28-bit half of a rounded gain
    localparam int ADD_WIDTH        = 32;
    localparam logic signed [SCALED_WIDTH-1:0] GAIN_MAX = (SCALED_WIDTH'(1) <<< (GAIN_WIDTH - 1)) - 1;
    localparam logic signed [SCALED_WIDTH-1:0] HALF = SCALED_WIDTH'(1) <<< (RATIO_FRACTION - 1);
    localparam logic [QUOTIENT_WIDTH-1:0] UNITY = QUOTIENT_WIDTH'(1) << RATIO_FRACTION;

    typedef enum logic [3:0] {
        IDLE, PREPARE, DIVIDE, SQUARE, RESOLVE_LOW, RESOLVE_HIGH, SCALE, ROUND_LOW, ROUND_HIGH, LIMIT, READY
    } step_t;

    step_t                          step;
    logic                           moving;
    logic [18:0]                    fcw_used;
    logic [18:0]                    target;
    logic [18:0]                    fcw_estimate;
    logic signed [GAIN_WIDTH-1:0]   gain_estimate;
    logic signed [GAIN_WIDTH-1:0]   gain_next;
    logic [18:0]                    divisor;
    logic [20:0]                    divisor_triple;
    logic [QUOTIENT_WIDTH-1:0]      dividend;
    logic [QUOTIENT_WIDTH-1:0]      ratio;
    logic [QUOTIENT_WIDTH-1:0]      ratio_used;
    logic [18:0]                    remainder;
    logic [3:0]                     count;
    logic [MULTIPLIER_WIDTH-1:0]    square;
    logic [MULTIPLIER_WIDTH-1:0]    product;
    logic                           square_low_carry;
    logic                           product_low_carry;
    logic [SCALED_WIDTH-1:0]        square_sum;
    logic [SCALED_WIDTH-1:0]        square_carry;
    logic [SCALED_WIDTH-1:0]        product_sum;
    logic [SCALED_WIDTH-1:0]        product_carry;
    logic                           commit;

    // Hold a move until its gains are ready, then apply the word and both gains together
    // The word that the phase detector and the feed-forward see is the one in use, so the step
    // and the new G reach the filter on the same cycle.
    assign commit  = step == READY && moving && enable;
    assign fcw_now = preload ? fcw : (commit ? target : fcw_used);

    // Add with a Kogge-Stone carry tree
    // Every carry-propagate sum here is built this way, because the flow maps plain adders and
    // compares to ripple chains of about 33 ps a bit at the slow corner.
    function automatic logic [ADD_WIDTH:0] prefix_add(logic [ADD_WIDTH-1:0] a, logic [ADD_WIDTH-1:0] b, logic carry_in);
        logic [ADD_WIDTH-1:0] propagate;
        logic [ADD_WIDTH-1:0] group_generate;
        logic [ADD_WIDTH-1:0] group_propagate;
        logic [ADD_WIDTH-1:0] next_generate;
        logic [ADD_WIDTH-1:0] next_propagate;
        propagate       = a ^ b;
        group_generate  = a & b;
        group_generate[0] = group_generate[0] | (propagate[0] & carry_in);
        group_propagate = propagate;
        for (int span = 1; span < ADD_WIDTH; span = span * 2) begin
            next_generate  = group_generate;
            next_propagate = group_propagate;
            for (int i = span; i < ADD_WIDTH; i++) begin
                next_generate[i]  = group_generate[i] | (group_propagate[i] & group_generate[i - span]);
                next_propagate[i] = group_propagate[i] & group_propagate[i - span];
            end
            group_generate  = next_generate;
            group_propagate = next_propagate;
        end
        return {group_generate[ADD_WIDTH-1], propagate ^ {group_generate[ADD_WIDTH-2:0], carry_in}};
    endfunction

    // Subtract, with the top bit set when nothing is borrowed
    function automatic logic [21:0] difference(logic [20:0] a, logic [20:0] b);
        return 22'(prefix_add(ADD_WIDTH'(a), {{(ADD_WIDTH - 21){1'b0}}, ~b}, 1'b1));
    endfunction

    // Divide by two quotient bits a cycle against the divisor's three multiples
    logic [20:0] trial;
    logic [1:0]  digit;
    logic [18:0] remainder_next;

    // Hold whole sums, whose upper bits go unused
    /* verilator lint_off UNUSEDSIGNAL */
    logic [21:0]               less_one;
    logic [21:0]               less_two;
    logic [21:0]               less_three;
    logic [ADD_WIDTH:0]              triple_sum;
    logic [ADD_WIDTH:0]              square_low;
    logic [ADD_WIDTH:0]              product_low;
    logic [ADD_WIDTH:0]              square_high;
    logic [ADD_WIDTH:0]              product_high;
    logic [ADD_WIDTH:0]              square_round_low;
    logic [ADD_WIDTH:0]              product_round_low;
    logic [ADD_WIDTH:0]              square_round_high;
    logic [ADD_WIDTH:0]              product_round_high;
    /* verilator lint_on UNUSEDSIGNAL */

    assign trial      = {remainder, dividend[QUOTIENT_WIDTH-1 -: 2]};
    assign less_one   = difference(trial, {2'b0, divisor});
    assign less_two   = difference(trial, {1'b0, divisor, 1'b0});
    assign less_three = difference(trial, divisor_triple);
    assign triple_sum = prefix_add(ADD_WIDTH'(divisor), ADD_WIDTH'({divisor, 1'b0}), 1'b0);

    assign digit          = less_three[21] ? 2'd3 : less_two[21] ? 2'd2 : less_one[21] ? 2'd1 : 2'd0;
    assign remainder_next = less_three[21] ? 19'(less_three) :
                            less_two[21]   ? 19'(less_two) :
                            less_one[21]   ? 19'(less_one) : trial[18:0];

    // Add three rows into a sum and a carry row
    function automatic logic [2*SCALED_WIDTH-1:0] compress(logic [SCALED_WIDTH-1:0] a, logic [SCALED_WIDTH-1:0] b,
                                                           logic [SCALED_WIDTH-1:0] c);
        logic [SCALED_WIDTH-1:0] sum;
        logic [SCALED_WIDTH-1:0] carry;
        sum   = a ^ b ^ c;
        carry = ((a & b) | (a & c) | (b & c)) << 1;
        return {sum, carry};
    endfunction

    // Square and multiply the ratio as its digits arrive, one digit behind the divider
    // With r the ratio so far and q the newest digit, (4r + q)^2 = 16 r^2 + q (8r + q) and
    // 8r + q is r with the digit appended after a zero. Both sums stay in carry-save form.
    logic [1:0]                    newest;
    logic [SCALED_WIDTH-1:0]       appended;
    logic [SCALED_WIDTH-1:0]       square_row_one;
    logic [SCALED_WIDTH-1:0]       square_row_two;
    logic [SCALED_WIDTH-1:0]       product_row_one;
    logic [SCALED_WIDTH-1:0]       product_row_two;
    logic [2*SCALED_WIDTH-1:0]     square_partial;
    logic [2*SCALED_WIDTH-1:0]     square_digit;
    logic [2*SCALED_WIDTH-1:0]     product_partial;
    logic [2*SCALED_WIDTH-1:0]     product_digit;

    assign newest          = ratio[1:0];
    assign appended        = SCALED_WIDTH'({ratio[QUOTIENT_WIDTH-1:2], 1'b0, newest});
    assign square_row_one  = newest[0] ? appended : '0;
    assign square_row_two  = newest[1] ? appended << 1 : '0;
    assign product_row_one = newest[0] ? SCALED_WIDTH'(ratio_used) : '0;
    assign product_row_two = newest[1] ? SCALED_WIDTH'(ratio_used) << 1 : '0;
    assign square_partial  = compress(square_sum << 4, square_carry << 4, square_row_one);
    assign square_digit    = compress(square_partial[2*SCALED_WIDTH-1 -: SCALED_WIDTH],
                                      square_partial[SCALED_WIDTH-1:0], square_row_two);
    assign product_partial = compress(product_sum << 2, product_carry << 2, product_row_one);
    assign product_digit   = compress(product_partial[2*SCALED_WIDTH-1 -: SCALED_WIDTH],
                                      product_partial[SCALED_WIDTH-1:0], product_row_two);

    // Scale the estimated gain by four bits of the squared ratio and of the ratio product a cycle
    // G goes as 1/f^2, so the secant gain from FCW_used to FCW_new is G_est * r_used * r_new with
    // r = FCW_est/FCW, and the feed-forward then lands on the new word's code.
    function automatic logic [2*SCALED_WIDTH-1:0] accumulate(logic [SCALED_WIDTH-1:0] sum, logic [SCALED_WIDTH-1:0] carry,
                                                             logic [3:0] bits, logic [SCALED_WIDTH-1:0] multiplicand);
        logic [SCALED_WIDTH-1:0]   rows [4];
        logic [2*SCALED_WIDTH-1:0] first;
        logic [2*SCALED_WIDTH-1:0] second;
        logic [2*SCALED_WIDTH-1:0] third;
        for (int j = 0; j < 4; j++) rows[j] = bits[j] ? multiplicand << j : '0;
        first  = compress(sum << 4, carry << 4, rows[0]);
        second = compress(rows[1], rows[2], rows[3]);
        third  = compress(first[2*SCALED_WIDTH-1 -: SCALED_WIDTH], first[SCALED_WIDTH-1:0],
                          second[2*SCALED_WIDTH-1 -: SCALED_WIDTH]);
        return compress(third[2*SCALED_WIDTH-1 -: SCALED_WIDTH], third[SCALED_WIDTH-1:0], second[SCALED_WIDTH-1:0]);
    endfunction

    logic [SCALED_WIDTH-1:0]   gain_wide;
    logic [2*SCALED_WIDTH-1:0] square_scaled;
    logic [2*SCALED_WIDTH-1:0] product_scaled;

    assign gain_wide      = SCALED_WIDTH'(gain_estimate);
    assign square_scaled  = accumulate(square_sum, square_carry, square[MULTIPLIER_WIDTH-1 -: 4], gain_wide);
    assign product_scaled = accumulate(product_sum, product_carry, product[MULTIPLIER_WIDTH-1 -: 4], gain_wide);

    // Resolve the ratio terms by halves, and round the scaled gains to the gain's point
    // The flow's area mapping turns a wide carry tree back into a near-ripple chain, so every
    // sum of 52 bits or more takes two cycles, with the low half's carry and bits held between
    // them.
    logic [2*SCALED_WIDTH-1:0] square_rounding;
    logic [2*SCALED_WIDTH-1:0] product_rounding;

    assign square_low       = prefix_add(ADD_WIDTH'(square_sum[RESOLVE_SPLIT-1:0]), ADD_WIDTH'(square_carry[RESOLVE_SPLIT-1:0]), 1'b0);
    assign product_low      = prefix_add(ADD_WIDTH'(product_sum[RESOLVE_SPLIT-1:0]), ADD_WIDTH'(product_carry[RESOLVE_SPLIT-1:0]), 1'b0);
    assign square_high      = prefix_add(ADD_WIDTH'(square_sum[2*QUOTIENT_WIDTH-1:RESOLVE_SPLIT]),
                                         ADD_WIDTH'(square_carry[2*QUOTIENT_WIDTH-1:RESOLVE_SPLIT]), square_low_carry);
    assign product_high     = prefix_add(ADD_WIDTH'(product_sum[2*QUOTIENT_WIDTH-1:RESOLVE_SPLIT]),
                                         ADD_WIDTH'(product_carry[2*QUOTIENT_WIDTH-1:RESOLVE_SPLIT]), product_low_carry);
    assign square_rounding  = compress(square_sum, square_carry, HALF);
    assign product_rounding = compress(product_sum, product_carry, HALF);
    assign square_round_low   = prefix_add(ADD_WIDTH'(square_rounding[SCALED_WIDTH +: ROUND_SPLIT]),
                                           ADD_WIDTH'(square_rounding[ROUND_SPLIT-1:0]), 1'b0);
    assign product_round_low  = prefix_add(ADD_WIDTH'(product_rounding[SCALED_WIDTH +: ROUND_SPLIT]),
                                           ADD_WIDTH'(product_rounding[ROUND_SPLIT-1:0]), 1'b0);
    assign square_round_high  = prefix_add(ADD_WIDTH'(square_rounding[2*SCALED_WIDTH-1:SCALED_WIDTH+ROUND_SPLIT]),
                                           ADD_WIDTH'(square_rounding[SCALED_WIDTH-1:ROUND_SPLIT]), square_low_carry);
    assign product_round_high = prefix_add(ADD_WIDTH'(product_rounding[2*SCALED_WIDTH-1:SCALED_WIDTH+ROUND_SPLIT]),
                                           ADD_WIDTH'(product_rounding[SCALED_WIDTH-1:ROUND_SPLIT]), product_low_carry);

    // Saturate a rounded sum to +-GAIN_MAX
    // The limits are decoded from the bits above the gain, to avoid a carry chain.
    function automatic logic signed [GAIN_WIDTH-1:0] saturate(logic [ROUNDED_WIDTH-1:0] rounded);
        logic                                negative;
        logic [ROUNDED_WIDTH-GAIN_WIDTH-1:0] upper;
        negative = rounded[ROUNDED_WIDTH-1];
        upper    = rounded[ROUNDED_WIDTH-2:GAIN_WIDTH-1];
        if (!negative && |upper)
            return GAIN_WIDTH'(GAIN_MAX);
        else if (negative && (!(&upper) || rounded[GAIN_WIDTH-2:0] == '0))
            return GAIN_WIDTH'(-GAIN_MAX);
        else
            return rounded[GAIN_WIDTH-1:0];
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step          <= IDLE;
            moving        <= 1'b0;
            fcw_used      <= '0;
            target        <= '0;
            fcw_estimate  <= '0;
            gain_estimate <= '0;
            gain          <= '0;
            gain_next     <= '0;
            step_gain     <= '0;
            ratio_used    <= UNITY;

        // Take the preset gain with the word at which it holds, and scale it to the present word
        // The gain estimate measures KDCO between two fine codes, at their mean frequency, while
        // the loop locks where the word puts it in the band, up to about 8% away. A preload drops
        // any rescale or move under way.
        end else if (preload) begin
            step          <= IDLE;
            moving        <= 1'b0;
            fcw_used      <= fcw;
            target        <= fcw;
            fcw_estimate  <= preset_fcw;
            gain_estimate <= preset_gain;
            gain          <= preset_gain;
            ratio_used    <= UNITY;
            if (preset_fcw != fcw && fcw[18:15] != 4'd0) step <= PREPARE;
        end else begin
            case (step)
                // Start the ratio FCW_est / FCW_new for a new word
                // Words below 1.0 are never taken, because the quotient would overflow its width.
                IDLE: begin
                    if (fcw != fcw_used && fcw[18:15] != 4'd0) begin
                        step   <= PREPARE;
                        moving <= 1'b1;
                        target <= fcw;
                    end
                end
                PREPARE:      step <= DIVIDE;
                DIVIDE:       if (count == 1) step <= SQUARE;
                SQUARE:       step <= RESOLVE_LOW;
                RESOLVE_LOW:  step <= RESOLVE_HIGH;
                RESOLVE_HIGH: step <= SCALE;
                SCALE:        if (count == 1) step <= ROUND_LOW;
                ROUND_LOW:    step <= ROUND_HIGH;
                ROUND_HIGH:   step <= LIMIT;
                LIMIT: begin
                    gain_next <= saturate(square_sum[SCALED_WIDTH-1:RATIO_FRACTION]);
                    step_gain <= saturate(product_sum[SCALED_WIDTH-1:RATIO_FRACTION]);
                    step      <= READY;
                end

                // Apply a rescale at once, and a move on the first cycle that the filter updates
                READY: begin
                    if (!moving) begin
                        gain       <= gain_next;
                        ratio_used <= ratio;
                        step       <= IDLE;
                    end else if (enable) begin
                        gain       <= gain_next;
                        ratio_used <= ratio;
                        fcw_used   <= target;
                        moving     <= 1'b0;
                        step       <= IDLE;
                    end
                end
                default: step <= IDLE;
            endcase
        end
    end

    // Run the division and the products
    // These registers have no reset, because IDLE and every preload load the operands of the next
    // rescale or move, and each later step loads what it reads before it is used.
    always_ff @(posedge clk) begin
        if (preload || step == IDLE) begin
            divisor       <= fcw;
            dividend      <= QUOTIENT_WIDTH'(preload ? preset_fcw : fcw_estimate) << RATIO_FRACTION;
            remainder     <= 19'((preload ? preset_fcw : fcw_estimate) >> (QUOTIENT_WIDTH - RATIO_FRACTION));
            ratio         <= '0;
            square_sum    <= '0;
            square_carry  <= '0;
            product_sum   <= '0;
            product_carry <= '0;
        end else begin
            case (step)
                PREPARE: begin
                    divisor_triple <= 21'(triple_sum);
                    count          <= 4'(QUOTIENT_DIGITS);
                end

                // Take a quotient digit, and the previous one into the square and the product
                // The ratio starts from zero, so the first cycle adds nothing.
                DIVIDE: begin
                    dividend      <= dividend << 2;
                    remainder     <= remainder_next;
                    ratio         <= {ratio[QUOTIENT_WIDTH-3:0], digit};
                    square_sum    <= square_digit[2*SCALED_WIDTH-1 -: SCALED_WIDTH];
                    square_carry  <= square_digit[SCALED_WIDTH-1:0];
                    product_sum   <= product_digit[2*SCALED_WIDTH-1 -: SCALED_WIDTH];
                    product_carry <= product_digit[SCALED_WIDTH-1:0];
                    count         <= count - 1'b1;
                end
                SQUARE: begin
                    square_sum    <= square_digit[2*SCALED_WIDTH-1 -: SCALED_WIDTH];
                    square_carry  <= square_digit[SCALED_WIDTH-1:0];
                    product_sum   <= product_digit[2*SCALED_WIDTH-1 -: SCALED_WIDTH];
                    product_carry <= product_digit[SCALED_WIDTH-1:0];
                end

                // Resolve both ratio terms to their fraction, and clear the sums for the gains
                RESOLVE_LOW: begin
                    square            <= MULTIPLIER_WIDTH'(square_low[RESOLVE_SPLIT-1:RATIO_FRACTION]);
                    product           <= MULTIPLIER_WIDTH'(product_low[RESOLVE_SPLIT-1:RATIO_FRACTION]);
                    square_low_carry  <= square_low[RESOLVE_SPLIT];
                    product_low_carry <= product_low[RESOLVE_SPLIT];
                end
                RESOLVE_HIGH: begin
                    square        <= MULTIPLIER_WIDTH'({square_high[2*QUOTIENT_WIDTH-RESOLVE_SPLIT-1:0],
                                                        square[RESOLVE_SPLIT-RATIO_FRACTION-1:0]});
                    product       <= MULTIPLIER_WIDTH'({product_high[2*QUOTIENT_WIDTH-RESOLVE_SPLIT-1:0],
                                                        product[RESOLVE_SPLIT-RATIO_FRACTION-1:0]});
                    square_sum    <= '0;
                    square_carry  <= '0;
                    product_sum   <= '0;
                    product_carry <= '0;
                    count         <= 4'(SCALE_DIGITS);
                end
                SCALE: begin
                    square        <= square << 4;
                    product       <= product << 4;
                    square_sum    <= square_scaled[2*SCALED_WIDTH-1 -: SCALED_WIDTH];
                    square_carry  <= square_scaled[SCALED_WIDTH-1:0];
                    product_sum   <= product_scaled[2*SCALED_WIDTH-1 -: SCALED_WIDTH];
                    product_carry <= product_scaled[SCALED_WIDTH-1:0];
                    count         <= count - 1'b1;
                end

                // Round both gains, which LIMIT then saturates
                ROUND_LOW: begin
                    square            <= MULTIPLIER_WIDTH'(square_round_low[ROUND_SPLIT-1:RATIO_FRACTION]);
                    product           <= MULTIPLIER_WIDTH'(product_round_low[ROUND_SPLIT-1:RATIO_FRACTION]);
                    square_low_carry  <= square_round_low[ROUND_SPLIT];
                    product_low_carry <= product_round_low[ROUND_SPLIT];
                end
                ROUND_HIGH: begin
                    square_sum  <= {square_round_high[SCALED_WIDTH-ROUND_SPLIT-1:0],
                                    square[ROUND_SPLIT-RATIO_FRACTION-1:0], square_sum[RATIO_FRACTION-1:0]};
                    product_sum <= {product_round_high[SCALED_WIDTH-ROUND_SPLIT-1:0],
                                    product[ROUND_SPLIT-RATIO_FRACTION-1:0], product_sum[RATIO_FRACTION-1:0]};
                end
                default: ;
            endcase
        end
    end

endmodule
