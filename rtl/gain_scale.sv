// Gain rescaling and in-band word moves

module gain_scale #(
    parameter int GAIN_WIDTH     = 24,
    parameter int RATIO_FRACTION = 22
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic                         preload,
    input  logic                         enable,
    input  logic                         rollback,
    input  logic [18:0]                  fcw,
    input  logic signed [GAIN_WIDTH-1:0] preset_gain,
    input  logic [18:0]                  preset_fcw,
    output logic [18:0]                  fcw_now,
    output logic                         commit,
    output logic signed [25:0]           feed_forward,
    output logic signed [GAIN_WIDTH-1:0] step_gain,
    output logic signed [GAIN_WIDTH-1:0] gain,
    output logic signed [GAIN_WIDTH-1:0] gain_upcoming
);

    localparam int QUOTIENT_WIDTH     = RATIO_FRACTION + 4;
    localparam int MULTIPLICAND_WIDTH = QUOTIENT_WIDTH + 1;
    localparam int SUM_WIDTH          = MULTIPLICAND_WIDTH + 2;
    localparam int SERIAL_WIDTH       = 32;
    localparam int QUOTIENT_DIGITS    = QUOTIENT_WIDTH / 2;
    localparam int RATIO_DIGITS       = QUOTIENT_WIDTH / 2 + 1;
    localparam int SCALE_DIGITS       = SERIAL_WIDTH / 2;
    localparam int STEP_DIGITS        = 10;
    localparam int FEED_WIDTH         = 26;
    localparam int FEED_SHIFT         = 11;
    localparam int ROUNDED_WIDTH      = 33;
    localparam int SQUARE_LOW         = 2 * RATIO_DIGITS - RATIO_FRACTION;
    localparam int SQUARE_HIGH        = SERIAL_WIDTH - 2 - SQUARE_LOW;
    localparam int GAIN_LOW           = SERIAL_WIDTH - RATIO_FRACTION;
    localparam int FEED_LOW           = SERIAL_WIDTH - 2 * STEP_DIGITS + FEED_SHIFT;
    localparam int FEED_RESULT        = 32;
    localparam logic [QUOTIENT_WIDTH-1:0] UNITY = QUOTIENT_WIDTH'(1) << RATIO_FRACTION;
    localparam logic [SUM_WIDTH-1:0]      GAIN_HALF = SUM_WIDTH'(1) << (RATIO_FRACTION - 1);
    localparam logic [SUM_WIDTH-1:0]      FEED_HALF = SUM_WIDTH'(1) << (FEED_SHIFT - 1);

    typedef enum logic [3:0] {
        IDLE, PREPARE, DIVIDE, SQUARE, SCALE, LIMIT, FEED, ROUND, READY, SETTLE, SETTLE_LAST
    } step_t;

    step_t                         step;
    logic                          moving;
    logic [18:0]                   fcw_used;
    logic [18:0]                   target;
    logic [18:0]                   fcw_estimate;
    logic signed [GAIN_WIDTH-1:0]  gain_estimate;
    logic signed [GAIN_WIDTH-1:0]  gain_next;
    logic [QUOTIENT_WIDTH-1:0]     ratio;
    logic [QUOTIENT_WIDTH-1:0]     ratio_used;
    logic [4:0]                    count;
    logic [SUM_WIDTH-1:0]          accumulator_1;
    logic [SUM_WIDTH-1:0]          accumulator_2;
    logic [SERIAL_WIDTH-1:0]       serial_1;
    logic [SERIAL_WIDTH-1:0]       serial_2;
    logic                          previous_1;
    logic                          previous_2;
    logic                          word_whole;
    logic                          start;
    logic                          rescale;
    logic signed [GAIN_WIDTH-1:0]  gain_scaled;
    logic signed [GAIN_WIDTH-1:0]  step_scaled;
    logic                          undo;
    step_t                         step_next;
    logic                          idle;
    logic                          ready;
    logic                          settling;
    logic                          preparing;
    logic                          dividing;
    logic                          multiplying;
    logic                          squaring;
    logic                          scaling;
    logic                          limiting;
    logic                          feeding;

    // Start a move, apply a rescale, commit a move or undo a commit that a rollback reaches
    // A commit swaps the new gain, word and ratio with the ones in use, so the swapped-out set
    // is what a rollback restores. The two settle steps keep a new move from overwriting it
    // until the commit is older than the rollback depth.
    assign word_whole = fcw[18:15] != 4'd0;
    assign start   = idle && fcw != fcw_used && word_whole;
    assign rescale = limiting && !moving;
    assign commit  = ready && moving && enable && !rollback && !preload;
    assign undo    = rollback && !preload && settling;
    assign fcw_now = preload ? fcw : (commit || undo) ? target : fcw_used;
    assign gain_upcoming = preload ? preset_gain : rescale ? gain_scaled : (commit || undo) ? gain_next : gain;

    // Step through the rescale or move
    always_comb begin
        step_next = step;
        if (preload) begin
            if (preset_fcw != fcw && word_whole) step_next = PREPARE;
            else                                 step_next = IDLE;
        end else begin
            case (step)
                IDLE:    if (start) step_next = PREPARE;
                PREPARE: step_next = DIVIDE;
                DIVIDE:  if (count == 5'd0) step_next = SQUARE;
                SQUARE:  if (count == 5'd0) step_next = SCALE;
                SCALE:   if (count == 5'd0) step_next = LIMIT;
                LIMIT: begin
                    if (moving) step_next = FEED;
                    else        step_next = IDLE;
                end
                FEED:    if (count == 5'd0) step_next = ROUND;
                ROUND:   step_next = READY;
                READY: begin
                    if (commit) step_next = SETTLE;
                end

                // Hold a commit for the rollback depth, and take it again after a rollback
                SETTLE, SETTLE_LAST: begin
                    if (undo)                 step_next = READY;
                    else if (step == SETTLE)  step_next = SETTLE_LAST;
                    else                      step_next = IDLE;
                end
                default: step_next = IDLE;
            endcase
        end
    end

    // Decode the datapath's steps a cycle early
    // Each select then starts at a flop of its own instead of at a decode of the step.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {preparing, dividing, multiplying, squaring, scaling, limiting, feeding} <= '0;
            {idle, ready, settling} <= 3'b100;
        end else begin
            idle        <= step_next == IDLE;
            ready       <= step_next == READY;
            settling    <= step_next == SETTLE || step_next == SETTLE_LAST;
            preparing   <= step_next == PREPARE;
            dividing    <= step_next == DIVIDE;
            multiplying <= step_next == SQUARE || step_next == SCALE;
            squaring    <= step_next == SQUARE;
            scaling     <= step_next == SCALE;
            limiting    <= step_next == LIMIT;
            feeding     <= step_next == FEED;
        end
    end

    // Decode a radix-4 Booth digit as {negative, double, nonzero}
    function automatic logic [2:0] booth(logic [1:0] pair, logic previous);
        case ({pair, previous})
            3'b000, 3'b111: return 3'b000;
            3'b001, 3'b010: return 3'b001;
            3'b011:         return 3'b011;
            3'b100:         return 3'b111;
            default:        return 3'b101;
        endcase
    endfunction

    // Form the digit's multiple, inverted when negative
    function automatic logic [SUM_WIDTH-1:0] multiple(logic signed [MULTIPLICAND_WIDTH-1:0] multiplicand,
                                                      logic [2:0] digit);
        logic [SUM_WIDTH-1:0] row;
        row = digit[1] ? SUM_WIDTH'(multiplicand) << 1 : SUM_WIDTH'(multiplicand);
        row = digit[0] ? row : '0;
        return digit[2] ? ~row : row;
    endfunction

    // Add with a Kogge-Stone carry tree
    // The flow maps plain adders to ripple chains of about 33 ps a bit at the slow corner.
    function automatic logic [SUM_WIDTH-1:0] prefix_sum(logic [SUM_WIDTH-1:0] a, logic [SUM_WIDTH-1:0] b, logic carry_in);
        logic [SUM_WIDTH-1:0] propagate;
        logic [SUM_WIDTH-1:0] group_generate;
        logic [SUM_WIDTH-1:0] group_propagate;
        logic [SUM_WIDTH-1:0] next_generate;
        logic [SUM_WIDTH-1:0] next_propagate;
        propagate         = a ^ b;
        group_generate    = a & b;
        group_generate[0] = group_generate[0] | (propagate[0] & carry_in);
        group_propagate   = propagate;
        for (int span = 1; span < SUM_WIDTH; span = span * 2) begin
            next_generate  = group_generate;
            next_propagate = group_propagate;
            for (int i = span; i < SUM_WIDTH; i++) begin
                next_generate[i]  = group_generate[i] | (group_propagate[i] & group_generate[i - span]);
                next_propagate[i] = group_propagate[i] & group_propagate[i - span];
            end
            group_generate  = next_generate;
            group_propagate = next_propagate;
        end
        return propagate ^ {group_generate[SUM_WIDTH-2:0], carry_in};
    endfunction

    // Saturate a rounded gain to +-(2^23 - 1)
    function automatic logic signed [GAIN_WIDTH-1:0] saturate(logic [ROUNDED_WIDTH-1:0] rounded);
        logic                                negative;
        logic [ROUNDED_WIDTH-GAIN_WIDTH-1:0] upper;
        negative = rounded[ROUNDED_WIDTH-1];
        upper    = rounded[ROUNDED_WIDTH-2:GAIN_WIDTH-1];
        if (!negative && |upper)
            return {1'b0, {(GAIN_WIDTH - 1){1'b1}}};
        else if (negative && (!(&upper) || rounded[GAIN_WIDTH-2:0] == '0))
            return {1'b1, {(GAIN_WIDTH - 2){1'b0}}, 1'b1};
        else
            return rounded[GAIN_WIDTH-1:0];
    endfunction

    // Saturate the feed-forward to its width
    function automatic logic signed [FEED_WIDTH-1:0] limit_feed(logic [FEED_RESULT-1:0] value);
        logic [FEED_RESULT-FEED_WIDTH:0] upper;
        upper = value[FEED_RESULT-1:FEED_WIDTH-1];
        if (!value[FEED_RESULT-1] && |upper)
            return {1'b0, {(FEED_WIDTH - 1){1'b1}}};
        else if (value[FEED_RESULT-1] && !(&upper))
            return {1'b1, {(FEED_WIDTH - 1){1'b0}}};
        else
            return value[FEED_WIDTH-1:0];
    endfunction

    // Round both scaled gains to the gain's point
    assign gain_scaled = saturate({accumulator_1[ROUNDED_WIDTH-GAIN_LOW-1:0], serial_1[SERIAL_WIDTH-1:RATIO_FRACTION]});
    assign step_scaled = saturate({accumulator_2[ROUNDED_WIDTH-GAIN_LOW-1:0], serial_2[SERIAL_WIDTH-1:RATIO_FRACTION]});

    // Pick each unit's operands
    // The division takes two quotient bits a cycle, unit 1 forming the trial minus the word, unit 2
    // the trial minus twice the word and a third subtractor the trial minus the triple, which
    // unit 2 forms first. Unit 1 then squares the ratio, scales G by the square and forms
    // fcw_used - target. Unit 2 multiplies the ratio by ratio_used, scales G by that product and
    // then forms the feed-forward with negated digits, which gives step_gain * (target - fcw_used).
    logic [3:0]                           estimate_low;
    logic [1:0]                           dividend_bits;
    logic [20:0]                          trial;
    // Hold the whole difference, whose upper bits go unused
    /* verilator lint_off UNUSEDSIGNAL */
    logic [21:0]                          less_three;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [1:0]                           quotient_digit;
    logic [18:0]                          remainder_next;
    logic [SUM_WIDTH-1:0]                 operand_2;
    logic [2:0]                           digit_1;
    logic [2:0]                           digit_2;
    logic [SUM_WIDTH-1:0]                 operand_1;
    logic signed [MULTIPLICAND_WIDTH-1:0] multiplicand_1;
    logic signed [MULTIPLICAND_WIDTH-1:0] multiplicand_2;
    logic [SUM_WIDTH-1:0]                 sum_1;
    logic [SUM_WIDTH-1:0]                 sum_2;

    assign estimate_low  = fcw_estimate[3:0];
    assign dividend_bits = count == 5'(QUOTIENT_DIGITS - 1) ? estimate_low[3:2] :
                           count == 5'(QUOTIENT_DIGITS - 2) ? estimate_low[1:0] : 2'b00;
    assign trial         = {accumulator_1[18:0], dividend_bits};
    assign less_three    = 22'(prefix_sum(SUM_WIDTH'(trial), ~SUM_WIDTH'({accumulator_2[18:0], serial_2[SERIAL_WIDTH-1 -: 2]}), 1'b1));

    assign quotient_digit = !less_three[21] ? 2'd3 : !sum_2[SUM_WIDTH-1] ? 2'd2 : !sum_1[SUM_WIDTH-1] ? 2'd1 : 2'd0;
    assign remainder_next = !less_three[21]       ? less_three[18:0] :
                            !sum_2[SUM_WIDTH-1]   ? sum_2[18:0] :
                            !sum_1[SUM_WIDTH-1]   ? sum_1[18:0] : trial[18:0];

    assign digit_2   = preparing ? 3'b011 : dividing ? 3'b111 : booth(serial_2[1:0], previous_2) ^ {feeding, 2'b00};

    assign digit_1   = (dividing || limiting) ? 3'b101 : booth(serial_1[1:0], previous_1);
    assign operand_1 = dividing ? SUM_WIDTH'(trial) : limiting ? SUM_WIDTH'(fcw_used) : accumulator_1;
    assign operand_2 = dividing ? SUM_WIDTH'(trial) : preparing ? SUM_WIDTH'(target) : accumulator_2;

    always_comb begin
        if (squaring)     multiplicand_1 = MULTIPLICAND_WIDTH'(ratio);
        else if (scaling) multiplicand_1 = MULTIPLICAND_WIDTH'(gain_estimate);
        else              multiplicand_1 = MULTIPLICAND_WIDTH'(target);
        if (squaring)                   multiplicand_2 = MULTIPLICAND_WIDTH'(ratio);
        else if (scaling)               multiplicand_2 = MULTIPLICAND_WIDTH'(gain_estimate);
        else if (preparing || dividing) multiplicand_2 = MULTIPLICAND_WIDTH'(target);
        else                            multiplicand_2 = MULTIPLICAND_WIDTH'(step_gain);
    end

    // Add one row a cycle in each unit
    assign sum_1 = prefix_sum(operand_1, multiple(multiplicand_1, digit_1), digit_1[2]);
    assign sum_2 = prefix_sum(operand_2, multiple(multiplicand_2, digit_2), digit_2[2]);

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
            feed_forward  <= '0;
            ratio         <= '0;
            ratio_used    <= UNITY;

        // Take the preset gain with the word at which it holds, and scale it to the present word
        // The gain estimate measures KDCO between two fine codes, at their mean frequency, while
        // the loop locks where the word puts it in the band, up to about 8% away. A preload drops
        // any rescale or move under way.
        end else if (preload) begin
            step          <= step_next;
            moving        <= 1'b0;
            fcw_used      <= fcw;
            target        <= fcw;
            fcw_estimate  <= preset_fcw;
            gain_estimate <= preset_gain;
            gain          <= preset_gain;
            ratio_used    <= UNITY;
        end else begin
            step <= step_next;

            // Apply a rescale as soon as it is ready
            if (rescale) begin
                gain       <= gain_scaled;
                ratio_used <= ratio;
            end

            // Swap a move's results with the set in use
            if (commit || undo) begin
                gain       <= gain_next;
                gain_next  <= gain;
                fcw_used   <= target;
                target     <= fcw_used;
                ratio_used <= ratio;
                ratio      <= ratio_used;
            end

            case (step)
                // Start the ratio FCW_est / FCW_new for a new word
                // Words below 1.0 are never taken, because the quotient would overflow its width.
                IDLE: begin
                    if (start) begin
                        moving <= 1'b1;
                        target <= fcw;
                    end
                end
                DIVIDE: ratio <= {ratio[QUOTIENT_WIDTH-3:0], quotient_digit};

                // Round and saturate both gains, then form the feed-forward of a move
                LIMIT: begin
                    gain_next <= gain_scaled;
                    step_gain <= step_scaled;
                end
                ROUND: begin
                    feed_forward <= limit_feed({accumulator_2[FEED_RESULT-(SERIAL_WIDTH-FEED_LOW)-1:0],
                                                serial_2[SERIAL_WIDTH-1:FEED_LOW]});
                end

                // Commit a move on the first cycle that the filter updates
                READY: if (commit) moving <= 1'b0;
                SETTLE, SETTLE_LAST: if (undo) moving <= 1'b1;
                default: ;
            endcase
        end
    end

    // Run the division and the products
    // These registers have no reset, because the step after a preload or the start of a move
    // loads the division, and each later step loads what the next one reads.
    logic [SUM_WIDTH+SERIAL_WIDTH:0] next_1;
    logic [SUM_WIDTH+SERIAL_WIDTH:0] next_2;

    // Shift each sum down by a digit, its two low bits into the serial register
    assign next_1 = {SUM_WIDTH'($signed(sum_1) >>> 2), sum_1[1:0], serial_1[SERIAL_WIDTH-1:2], serial_1[1]};
    assign next_2 = {SUM_WIDTH'($signed(sum_2) >>> 2), sum_2[1:0], serial_2[SERIAL_WIDTH-1:2], serial_2[1]};

    always_ff @(posedge clk) begin
        if (!preload) begin
            // Start the division, and triple the word in unit 2 as a product step would
            if (preparing) begin
                accumulator_1 <= SUM_WIDTH'(fcw_estimate >> (QUOTIENT_WIDTH - RATIO_FRACTION));
                {accumulator_2, serial_2, previous_2} <= next_2;
                count <= 5'(QUOTIENT_DIGITS - 1);
            end

            // Take two quotient bits, and load both units after the last
            if (dividing) begin
                accumulator_1 <= SUM_WIDTH'(remainder_next);
                count         <= count - 1'b1;
                if (count == 5'd0) begin
                    accumulator_1 <= '0;
                    accumulator_2 <= '0;
                    serial_1      <= SERIAL_WIDTH'({ratio[QUOTIENT_WIDTH-3:0], quotient_digit});
                    serial_2      <= SERIAL_WIDTH'(ratio_used);
                    previous_1    <= 1'b0;
                    previous_2    <= 1'b0;
                    count         <= 5'(RATIO_DIGITS - 1);
                end
            end

            // Add a digit's row in both units
            // After the last digit of the ratio terms, each term's fraction goes straight into the
            // serial register, with half an LSB of the gain added in the accumulator.
            if (multiplying) begin
                {accumulator_1, serial_1, previous_1} <= next_1;
                {accumulator_2, serial_2, previous_2} <= next_2;
                count <= count - 1'b1;
                if (squaring && count == 5'd0) begin
                    serial_1      <= SERIAL_WIDTH'({sum_1[SQUARE_HIGH+1:0], serial_1[SERIAL_WIDTH-1 -: SQUARE_LOW-2]});
                    serial_2      <= SERIAL_WIDTH'({sum_2[SQUARE_HIGH+1:0], serial_2[SERIAL_WIDTH-1 -: SQUARE_LOW-2]});
                    accumulator_1 <= GAIN_HALF;
                    accumulator_2 <= GAIN_HALF;
                    previous_1    <= 1'b0;
                    previous_2    <= 1'b0;
                    count         <= 5'(SCALE_DIGITS - 1);
                end
            end

            // Load the word step into unit 2, with half an LSB of the feed-forward added
            if (limiting) begin
                serial_2      <= SERIAL_WIDTH'($signed(sum_1));
                accumulator_2 <= FEED_HALF;
                previous_2    <= 1'b0;
                count         <= 5'(STEP_DIGITS - 1);
            end
            if (feeding) begin
                {accumulator_2, serial_2, previous_2} <= next_2;
                count <= count - 1'b1;
            end
        end
    end

endmodule
