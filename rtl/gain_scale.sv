// Gain rescaling for an FCW change

module gain_scale #(
    parameter int GAIN_WIDTH    = 24,
    parameter int RATIO_FRACTION = 22
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic                         preload,
    input  logic                         start,
    input  logic [18:0]                  fcw,
    input  logic signed [GAIN_WIDTH-1:0] preset_gain,
    output logic signed [GAIN_WIDTH-1:0] gain
);

    localparam int QUOTIENT_WIDTH = RATIO_FRACTION + 4;
    localparam int SQUARE_WIDTH   = 2 * QUOTIENT_WIDTH - RATIO_FRACTION;
    localparam int SCALED_WIDTH   = GAIN_WIDTH + SQUARE_WIDTH + 1;
    localparam logic signed [SCALED_WIDTH-1:0] GAIN_MAX = (SCALED_WIDTH'(1) <<< (GAIN_WIDTH - 1)) - 1;

    typedef enum logic [1:0] {IDLE, DIVIDE, SQUARE, SCALE} step_t;

    step_t                          step;
    logic [18:0]                    fcw_estimate;
    logic signed [GAIN_WIDTH-1:0]   gain_estimate;
    logic [18:0]                    divisor;
    logic [QUOTIENT_WIDTH-1:0]      dividend;
    logic [QUOTIENT_WIDTH-1:0]      ratio;
    logic [18:0]                    remainder;
    logic [19:0]                    trial;
    logic [$clog2(QUOTIENT_WIDTH+1)-1:0] bits_left;
    logic [SQUARE_WIDTH-1:0]        square;
    logic signed [SCALED_WIDTH-1:0] scaled;
    logic signed [SCALED_WIDTH-1:0] scaled_rounded;

    assign trial = {remainder[18:0], dividend[QUOTIENT_WIDTH-1]};

    // Scale the estimated gain by the squared ratio, rounded and saturated
    assign scaled = SCALED_WIDTH'(gain_estimate) * $signed({1'b0, square});
    assign scaled_rounded = (scaled + (SCALED_WIDTH'(1) <<< (RATIO_FRACTION - 1))) >>> RATIO_FRACTION;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step          <= IDLE;
            fcw_estimate  <= '0;
            gain_estimate <= '0;
            gain          <= '0;
            divisor       <= '0;
            dividend      <= '0;
            ratio         <= '0;
            remainder     <= '0;
            bits_left     <= '0;
            square        <= '0;
        end else if (preload) begin
            step          <= IDLE;
            fcw_estimate  <= fcw;
            gain_estimate <= preset_gain;
            gain          <= preset_gain;

        // Start the ratio FCW_est / FCW, one quotient bit a cycle
        // A new word during a division restarts it. Words below 1.0 are never scaled, because
        // the quotient would overflow its width.
        end else if (start && fcw[18:15] != 4'd0) begin
            step      <= DIVIDE;
            divisor   <= fcw;
            dividend  <= QUOTIENT_WIDTH'(fcw_estimate) << RATIO_FRACTION;
            remainder <= 19'(fcw_estimate >> (QUOTIENT_WIDTH - RATIO_FRACTION));
            bits_left <= QUOTIENT_WIDTH[$bits(bits_left)-1:0];
        end else begin
            case (step)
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
                    step   <= SCALE;
                end
                SCALE: begin
                    if (scaled_rounded > GAIN_MAX)       gain <= GAIN_WIDTH'(GAIN_MAX);
                    else if (scaled_rounded < -GAIN_MAX) gain <= GAIN_WIDTH'(-GAIN_MAX);
                    else                                 gain <= scaled_rounded[GAIN_WIDTH-1:0];
                    step <= IDLE;
                end
                default: step <= IDLE;
            endcase
        end
    end

endmodule
