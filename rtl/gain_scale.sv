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

    localparam int QUOTIENT_WIDTH = RATIO_FRACTION + 4;
    localparam int SQUARE_WIDTH   = 2 * QUOTIENT_WIDTH - RATIO_FRACTION;
    localparam int SCALED_WIDTH   = GAIN_WIDTH + SQUARE_WIDTH + 1;
    localparam logic signed [SCALED_WIDTH-1:0] GAIN_MAX = (SCALED_WIDTH'(1) <<< (GAIN_WIDTH - 1)) - 1;
    localparam logic [QUOTIENT_WIDTH-1:0] UNITY = QUOTIENT_WIDTH'(1) << RATIO_FRACTION;

    typedef enum logic [2:0] {IDLE, DIVIDE, SQUARE, SCALE, READY} step_t;

    step_t                          step;
    logic                           moving;
    logic [18:0]                    fcw_used;
    logic [18:0]                    target;
    logic [18:0]                    fcw_estimate;
    logic signed [GAIN_WIDTH-1:0]   gain_estimate;
    logic signed [GAIN_WIDTH-1:0]   gain_next;
    logic [18:0]                    divisor;
    logic [QUOTIENT_WIDTH-1:0]      dividend;
    logic [QUOTIENT_WIDTH-1:0]      ratio;
    logic [QUOTIENT_WIDTH-1:0]      ratio_used;
    logic [18:0]                    remainder;
    logic [19:0]                    trial;
    logic [$clog2(QUOTIENT_WIDTH+1)-1:0] bits_left;
    logic [SQUARE_WIDTH-1:0]        square;
    logic [SQUARE_WIDTH-1:0]        product;
    logic signed [SCALED_WIDTH-1:0] scaled_square;
    logic signed [SCALED_WIDTH-1:0] scaled_product;
    logic                           commit;

    assign trial = {remainder[18:0], dividend[QUOTIENT_WIDTH-1]};

    // Hold a move until its gains are ready, then apply the word and both gains together
    // The word that the phase detector and the feed-forward see is the one in use, so the step
    // and the new G reach the filter on the same cycle.
    assign commit    = step == READY && moving && enable;
    assign fcw_now   = preload ? fcw : (commit ? target : fcw_used);

    // Scale the estimated gain by the squared ratio for the new word, and by the product of
    // the ratios at both ends for the step
    // G goes as 1/f^2, so the secant gain from FCW_used to FCW_new is G_est * r_used * r_new with
    // r = FCW_est/FCW, and the feed-forward then lands on the new word's code.
    assign scaled_square = SCALED_WIDTH'(gain_estimate) * $signed({1'b0, square});
    assign scaled_product = SCALED_WIDTH'(gain_estimate) * $signed({1'b0, product});

    function automatic logic signed [GAIN_WIDTH-1:0] saturate(logic signed [SCALED_WIDTH-1:0] value);
        logic signed [SCALED_WIDTH-1:0] rounded;
        rounded = (value + (SCALED_WIDTH'(1) <<< (RATIO_FRACTION - 1))) >>> RATIO_FRACTION;
        if (rounded > GAIN_MAX)       return GAIN_WIDTH'(GAIN_MAX);
        else if (rounded < -GAIN_MAX) return GAIN_WIDTH'(-GAIN_MAX);
        else                          return rounded[GAIN_WIDTH-1:0];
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
            divisor       <= '0;
            dividend      <= '0;
            ratio         <= '0;
            ratio_used    <= UNITY;
            remainder     <= '0;
            bits_left     <= '0;
            square        <= '0;
            product       <= '0;

        // Take the preset gain with the word at which it holds, and scale it to the present word
        // The gain estimate measures KDCO between two fine codes, at their mean frequency, while
        // the loop locks where the word puts it in the band, up to about 8% away.
        end else if (preload) begin
            step          <= IDLE;
            moving        <= 1'b0;
            fcw_used      <= fcw;
            target        <= fcw;
            fcw_estimate  <= preset_fcw;
            gain_estimate <= preset_gain;
            gain          <= preset_gain;
            ratio_used    <= UNITY;
            if (preset_fcw != fcw && fcw[18:15] != 4'd0) begin
                step      <= DIVIDE;
                divisor   <= fcw;
                dividend  <= QUOTIENT_WIDTH'(preset_fcw) << RATIO_FRACTION;
                remainder <= 19'(preset_fcw >> (QUOTIENT_WIDTH - RATIO_FRACTION));
                bits_left <= QUOTIENT_WIDTH[$bits(bits_left)-1:0];
            end
        end else begin
            case (step)
                // Start the ratio FCW_est / FCW_new for a new word, one quotient bit a cycle
                // Words below 1.0 are never taken, because the quotient would overflow its width.
                IDLE: begin
                    if (fcw != fcw_used && fcw[18:15] != 4'd0) begin
                        step      <= DIVIDE;
                        moving    <= 1'b1;
                        target    <= fcw;
                        divisor   <= fcw;
                        dividend  <= QUOTIENT_WIDTH'(fcw_estimate) << RATIO_FRACTION;
                        remainder <= 19'(fcw_estimate >> (QUOTIENT_WIDTH - RATIO_FRACTION));
                        bits_left <= QUOTIENT_WIDTH[$bits(bits_left)-1:0];
                    end
                end
                DIVIDE: begin
                    dividend <= dividend << 1;
                    if (trial >= {1'b0, divisor}) begin
                        remainder <= 19'(trial - {1'b0, divisor});
                        ratio     <= {ratio[QUOTIENT_WIDTH-2:0], 1'b1};
                    end else begin
                        remainder <= trial[18:0];
                        ratio     <= {ratio[QUOTIENT_WIDTH-2:0], 1'b0};
                    end
                    bits_left <= bits_left - 1'b1;
                    if (bits_left == 1) step <= SQUARE;
                end
                SQUARE: begin
                    square <= SQUARE_WIDTH'((2 * QUOTIENT_WIDTH)'(ratio) * (2 * QUOTIENT_WIDTH)'(ratio) >> RATIO_FRACTION);
                    product <= SQUARE_WIDTH'((2 * QUOTIENT_WIDTH)'(ratio) * (2 * QUOTIENT_WIDTH)'(ratio_used) >> RATIO_FRACTION);
                    step   <= SCALE;
                end
                SCALE: begin
                    gain_next <= saturate(scaled_square);
                    step_gain <= saturate(scaled_product);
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

endmodule
