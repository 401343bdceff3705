// DCO gain estimate

module gain_estimate #(
    parameter int         FRACTION      = 20,
    parameter int         GAIN_WIDTH    = 24,
    parameter int         GAIN_FRACTION = 12,
    parameter int         SETTLE_CYCLES = 2,
    parameter int         COUNT_CYCLES  = 16,
    parameter logic [6:0] FINE_LOW      = 7'd16,
    parameter logic [6:0] FINE_HIGH     = 7'd112,
    parameter int         FINE_MARGIN   = 2,
    localparam int        PHASE_WIDTH   = FRACTION + 4
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic                         start,
    input  logic                         abort,
    input  logic                         valid,
    input  logic [PHASE_WIDTH-1:0]       theta,
    input  logic [18:0]                  fcw,
    output logic [6:0]                   fine,
    output logic                         busy,
    output logic                         done,
    output logic                         fail,
    output logic signed [GAIN_WIDTH-1:0] gain,
    output logic [6:0]                   fine_target,
    output logic [18:0]                  fcw_centre,
    output logic [31:0]                  kdco_hz
);

    localparam int SUM_WIDTH   = PHASE_WIDTH + $clog2(COUNT_CYCLES) + 1;
    localparam int LAST_CYCLE  = SETTLE_CYCLES + COUNT_CYCLES - 1;
    localparam int SPAN        = int'(FINE_HIGH) - int'(FINE_LOW);
    // G times 2^GAIN_FRACTION is SPAN * COUNT_CYCLES * 2^(GAIN_FRACTION + FRACTION) / dN
    localparam int NUMERATOR_WIDTH = 44;
    localparam logic [NUMERATOR_WIDTH-1:0] NUMERATOR =
        NUMERATOR_WIDTH'(SPAN * COUNT_CYCLES) << (GAIN_FRACTION + FRACTION);
    localparam int QUOTIENT_BITS = GAIN_WIDTH - 1;
    localparam int PRODUCT_WIDTH = GAIN_WIDTH + SUM_WIDTH + 2;
    // The mean of the two counts in FCW units is their sum over 2 * COUNT_CYCLES * 2^(FRACTION - 15)
    localparam int CENTRE_SHIFT  = 1 + $clog2(COUNT_CYCLES) + FRACTION - 15;
    // Hz per LSB is dN * f_R / (SPAN * COUNT_CYCLES * 2^FRACTION), as a 16-bit fraction
    localparam longint KDCO_SCALE = longint'(500.0e6 * 65536.0 / (real'(SPAN * COUNT_CYCLES) * 2.0 ** FRACTION) + 0.5);

    typedef enum logic [2:0] {IDLE, LOW, HIGH, DIVIDE, TARGET} step_t;

    step_t                    step;
    logic [PHASE_WIDTH-1:0]   theta_previous;
    logic [PHASE_WIDTH-1:0]   advance;
    logic [SUM_WIDTH-1:0]     sum;
    logic [SUM_WIDTH-1:0]     sum_next;
    logic [SUM_WIDTH-1:0]     sum_low;
    logic [SUM_WIDTH-1:0]     spread;
    logic [4:0]               cycle;
    logic [NUMERATOR_WIDTH-1:0] dividend;
    logic [SUM_WIDTH:0]       remainder;
    logic [SUM_WIDTH:0]       remainder_next;
    logic [1:0]               quotient_bits;
    logic                     dividend_high;
    logic                     dividend_low;
    logic [QUOTIENT_BITS-1:0] quotient;
    logic [5:0]               bits_left;
    logic signed [PRODUCT_WIDTH-1:0] excess;
    logic signed [PRODUCT_WIDTH-1:0] offset;
    logic signed [PRODUCT_WIDTH-1:0] target_wide;

    assign advance  = theta - theta_previous;
    assign sum_next = sum + SUM_WIDTH'(advance);

    // Divide the numerator by dN, two quotient bits a cycle
    assign dividend_high = dividend[NUMERATOR_WIDTH-1];
    assign dividend_low  = dividend[NUMERATOR_WIDTH-2];

    always_comb begin
        logic [SUM_WIDTH+1:0] partial;
        logic                 high_bit;
        logic                 low_bit;
        partial  = {remainder, dividend_high};
        high_bit = partial >= (SUM_WIDTH+2)'(spread);
        if (high_bit) partial = partial - (SUM_WIDTH+2)'(spread);
        partial  = (partial << 1) | (SUM_WIDTH+2)'(dividend_low);
        low_bit  = partial >= (SUM_WIDTH+2)'(spread);
        if (low_bit) partial = partial - (SUM_WIDTH+2)'(spread);
        remainder_next = (SUM_WIDTH+1)'(partial);
        quotient_bits  = {high_bit, low_bit};
    end

    // Fine code that reaches the word: FINE_LOW + SPAN * (N_low - COUNT_CYCLES * FCW) / dN
    assign excess      = PRODUCT_WIDTH'($signed({1'b0, sum_low})) -
                         PRODUCT_WIDTH'($signed({1'b0, SUM_WIDTH'(fcw) * SUM_WIDTH'(COUNT_CYCLES) << (FRACTION - 15)}));
    assign offset      = (excess * PRODUCT_WIDTH'($signed({1'b0, quotient})) +
                          (PRODUCT_WIDTH'(1) <<< (GAIN_FRACTION + FRACTION + $clog2(COUNT_CYCLES) - 1)))
                         >>> (GAIN_FRACTION + FRACTION + $clog2(COUNT_CYCLES));
    assign target_wide = offset + PRODUCT_WIDTH'(FINE_LOW);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step           <= IDLE;
            fine           <= FINE_LOW;
            busy           <= 1'b0;
            done           <= 1'b0;
            fail           <= 1'b0;
            gain           <= '0;
            fine_target    <= 7'd64;
            fcw_centre     <= '0;
            kdco_hz        <= '0;
            theta_previous <= '0;
            sum            <= '0;
            sum_low        <= '0;
            spread         <= '0;
            cycle          <= '0;
            dividend       <= '0;
            remainder      <= '0;
            quotient       <= '0;
            bits_left      <= '0;
        end else begin
            done <= 1'b0;
            if (valid) theta_previous <= theta;

            if (start) begin
                step  <= LOW;
                fine  <= FINE_LOW;
                busy  <= 1'b1;
                fail  <= 1'b0;
                cycle <= '0;
                sum   <= '0;
            // Drop an estimate that the sequencer has left, so that it never reports done
            end else if (abort) begin
                step  <= IDLE;
                busy  <= 1'b0;
                cycle <= '0;
                sum   <= '0;
            end else begin
                case (step)
                    // Count at the low code, then at the high code
                    LOW, HIGH: if (valid) begin
                        cycle <= cycle + 1'b1;
                        if (cycle >= 5'(SETTLE_CYCLES)) sum <= sum_next;
                        if (cycle == 5'(LAST_CYCLE)) begin
                            cycle <= '0;
                            sum   <= '0;
                            if (step == LOW) begin
                                sum_low <= sum_next;
                                fine    <= FINE_HIGH;
                                step    <= HIGH;
                            end else if (sum_low <= sum_next) begin
                                fail <= 1'b1;
                                busy <= 1'b0;
                                done <= 1'b1;
                                step <= IDLE;
                            end else begin
                                spread    <= sum_low - sum_next;
                                dividend  <= NUMERATOR;
                                remainder <= '0;
                                quotient  <= '0;
                                bits_left <= 6'(NUMERATOR_WIDTH / 2);
                                step      <= DIVIDE;
                            end
                        end
                    end

                    // Divide, saturating the quotient at the gain width
                    DIVIDE: begin
                        dividend  <= dividend << 2;
                        remainder <= remainder_next;
                        if (quotient[QUOTIENT_BITS-1 -: 2] != 2'b00) quotient <= '1;
                        else quotient <= {quotient[QUOTIENT_BITS-3:0], quotient_bits};
                        bits_left <= bits_left - 1'b1;
                        if (bits_left == 6'd1) step <= TARGET;
                    end

                    // Load G, KDCO and the fine code that reaches the word
                    TARGET: begin
                        gain    <= -$signed({1'b0, quotient});
                        kdco_hz <= 32'((64'(spread) * 64'(KDCO_SCALE)) >> 16);
                        fcw_centre <= 19'((((SUM_WIDTH + 1)'(sum_low) << 1) - (SUM_WIDTH + 1)'(spread)) >> CENTRE_SHIFT);
                        if (target_wide < PRODUCT_WIDTH'(FINE_MARGIN) || target_wide > PRODUCT_WIDTH'(127 - FINE_MARGIN)) begin
                            fail <= 1'b1;
                        end else begin
                            fine_target <= 7'(target_wide);
                        end
                        busy <= 1'b0;
                        done <= 1'b1;
                        step <= IDLE;
                    end

                    default: step <= IDLE;
                endcase
            end
        end
    end

endmodule
