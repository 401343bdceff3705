// Loop filter

module loop_filter #(
    parameter int ERROR_FRACTION      = 8,
    parameter int INTEGRATOR_FRACTION = 16,
    parameter int INTEGRATOR_WIDTH    = 26,
    parameter int GAIN_WIDTH          = 24,
    parameter int GAIN_FRACTION       = 12,
    parameter int DRIVE_SHIFT         = 3,
    parameter int RAIL_GUARD          = 8,
    localparam int ERROR_WIDTH        = ERROR_FRACTION + 4,
    localparam int CONTROL_WIDTH      = INTEGRATOR_WIDTH + 4
) (
    input  logic                               clk,
    input  logic                               rst_n,
    input  logic                               update,
    input  logic                               clear = 1'b0,
    input  logic                               rollback = 1'b0,
    input  logic                               tracking,
    input  logic signed [ERROR_WIDTH-1:0]      phase_error,
    input  logic                               commit = 1'b0,
    input  logic signed [INTEGRATOR_WIDTH-1:0] feed_forward = '0,
    input  logic signed [GAIN_WIDTH-1:0]       gain_upcoming,
    input  logic [6:0]                         fine_center,
    output logic signed [CONTROL_WIDTH-1:0]    control,
    output logic [6:0]                         fine_code,
    output logic                               fine_loaded,
    output logic                               drive_up,
    output logic                               drive_down,
    output logic                               integral_high,
    output logic                               integral_low
);

    // Gears: alpha in steps of 2^-8, rho as a right shift
    // The code reaches the DCO 1.2 to 1.45 cycles after its sample, not one, so 25/256 put the
    // bandwidth over 12 MHz at the edges of the gain estimate's spread. 23/256 keeps 8 to 12 MHz.
    localparam int ALPHA_ACQUIRE     = 64;
    localparam int ALPHA_TRACK       = 23;
    localparam int RHO_ACQUIRE_SHIFT = 7;
    localparam int RHO_TRACK_SHIFT   = 10;

    // Coefficients, each a product with the phase error
    // P = G alpha e / 2^(GAIN_FRACTION + 8 + ERROR_FRACTION - INTEGRATOR_FRACTION) in integrator
    // LSB, and the integral step G e 2^-rho is formed LOW_BITS finer, so that the track step
    // keeps its precision and the sums drop those bits at the end. Across a gear change the alpha
    // difference goes into the integral too, so the control word stays continuous, with its own
    // coefficient K_B, rounded to the integrator's LSB.
    localparam int LOW_BITS      = 6;
    localparam int POINT_SHIFT   = GAIN_FRACTION + ERROR_FRACTION - INTEGRATOR_FRACTION;
    localparam int K_P_SHIFT     = POINT_SHIFT + 8;
    localparam int K_I_SHIFT     = POINT_SHIFT + RHO_TRACK_SHIFT - LOW_BITS;
    localparam int WEIGHT_INTO_TRACK = 1 + (1 << (RHO_TRACK_SHIFT - 8)) * (ALPHA_ACQUIRE - ALPHA_TRACK);
    localparam int P_WIDTH       = 18;
    localparam int STEP_WIDTH    = 23;
    localparam int GAIN_LIMIT    = (1 << 22) - 1;
    localparam int DIGITS        = ERROR_WIDTH / 2;
    localparam int SUM_WIDTH     = CONTROL_WIDTH + LOW_BITS;
    localparam int CODE_POINT    = INTEGRATOR_FRACTION + LOW_BITS;
    localparam logic signed [INTEGRATOR_WIDTH-1:0] INTEGRAL_LIMIT =
        INTEGRATOR_WIDTH'(256) <<< INTEGRATOR_FRACTION;
    localparam int DRIVE_WIDTH     = ERROR_WIDTH + DRIVE_SHIFT;
    localparam int DRIVE_THRESHOLD = 1 << (ERROR_FRACTION + DRIVE_SHIFT - 5);
    localparam int STATE_WIDTH     = INTEGRATOR_WIDTH + 1 + 7 + 1 + DRIVE_WIDTH + 2;

    // Rows of the two carry-save trees
    // The integral tree adds the integral, the feed-forward and the step's Booth rows. The control
    // tree adds its two outputs to the proportional rows, the centre and the rounding.
    localparam int INTEGRAL_ROWS = 2 + DIGITS + 2;
    localparam int CONTROL_ROWS  = 2 + DIGITS + 3;

    typedef logic [SUM_WIDTH-1:0] row_t;

    logic signed [INTEGRATOR_WIDTH-1:0] integral;
    // The sum's fraction below the integrator's LSB is dropped
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [SUM_WIDTH-1:0]        integral_sum;
    /* verilator lint_on UNUSEDSIGNAL */
    logic signed [SUM_WIDTH-LOW_BITS-1:0] integral_whole;
    logic signed [INTEGRATOR_WIDTH-1:0] integral_next;
    logic                               gain_negative;
    logic signed [P_WIDTH-1:0]          k_p_track;
    logic signed [P_WIDTH-1:0]          k_p_acquire;
    logic signed [STEP_WIDTH-1:0]       k_i;
    logic signed [STEP_WIDTH-1:0]       k_b;
    logic signed [P_WIDTH-1:0]          k_p;
    logic signed [STEP_WIDTH-1:0]       k_step;
    logic                               wound;
    logic                               step_positive;
    logic                               step_negative;
    logic                               railed_high;
    logic                               railed_low;
    logic                               tracking_previous;
    logic                               gear_change;
    logic [DIGITS-1:0][2:0]             digits;
    logic [DIGITS-1:0][2:0]             step_digits;
    row_t [CONTROL_ROWS-1:0]            integral_rows;
    row_t [CONTROL_ROWS-1:0]            control_rows;
    row_t [1:0]                         integral_pair;
    row_t [1:0]                         control_pair;
    logic signed [SUM_WIDTH-1:0]        control_sum;
    logic signed [SUM_WIDTH-CODE_POINT-1:0] fine_wide;
    logic [6:0]                         fine_next;
    logic signed [INTEGRATOR_WIDTH-INTEGRATOR_FRACTION+1:0] integral_code;
    logic signed [DRIVE_WIDTH-1:0]      drive;
    logic signed [DRIVE_WIDTH:0]        drive_error;
    logic signed [DRIVE_WIDTH-1:0]      drive_step;
    logic                               drive_high;
    logic                               drive_low;
    logic [STATE_WIDTH-1:0]             state_kept;
    logic [STATE_WIDTH-1:0]             state_cleared;
    logic [STATE_WIDTH-1:0]             history_1;
    logic [STATE_WIDTH-1:0]             history_2;

    // Scale a gain by a constant weight, rounded, with the gain first limited to 2^22
    // The limit is a KDCO of 0.49 MHz per fine LSB, below any band of the DCO.
    function automatic logic signed [STEP_WIDTH-1:0] coefficient(logic signed [GAIN_WIDTH-1:0] value,
                                                                 int weight, int shift);
        logic signed [GAIN_WIDTH-1:0] limited;
        logic signed [GAIN_WIDTH+9:0] weighted;
        if (value > GAIN_WIDTH'(GAIN_LIMIT))       limited = GAIN_WIDTH'(GAIN_LIMIT);
        else if (value < -GAIN_WIDTH'(GAIN_LIMIT)) limited = -GAIN_WIDTH'(GAIN_LIMIT);
        else                                       limited = value;
        weighted = (GAIN_WIDTH + 10)'(limited) * (GAIN_WIDTH + 10)'(weight) + ((GAIN_WIDTH + 10)'(1) <<< (shift - 1));
        return STEP_WIDTH'(weighted >>> shift);
    endfunction

    // Recode a pair of error bits and the bit below into a radix-4 digit {negative, double, nonzero}
    function automatic logic [2:0] booth(logic [2:0] bits);
        case (bits)
            3'b001, 3'b010: return 3'b001;
            3'b011:         return 3'b011;
            3'b100:         return 3'b111;
            3'b101, 3'b110: return 3'b101;
            default:        return 3'b000;
        endcase
    endfunction

    // Place a digit's multiple of an n-bit coefficient at a column, its sign bit inverted
    // A row of d K is n + 1 bits wide. Inverting its sign bit adds 2^n, which the constant row
    // takes back, so no row is sign-extended. A negative digit takes the inverted multiple and
    // adds one in its own column, in the row of such ones.
    function automatic row_t booth_row(logic signed [STEP_WIDTH-1:0] multiplicand, int width,
                                       logic [2:0] digit, int column);
        logic [STEP_WIDTH:0] multiple;
        row_t                row;
        multiple = digit[1] ? {multiplicand, 1'b0} : {multiplicand[STEP_WIDTH-1], multiplicand};
        multiple = digit[0] ? multiple : '0;
        multiple = digit[2] ? ~multiple : multiple;
        row = '0;
        for (int b = 0; b < width; b++) row[column + b] = multiple[b];
        row[column + width] = ~multiple[width];
        return row;
    endfunction

    // Place each digit's negative one in its own column
    function automatic row_t spread(logic [DIGITS-1:0] ones, int column);
        row_t row;
        row = '0;
        for (int digit = 0; digit < DIGITS; digit++) row[column + 2 * digit] = ones[digit];
        return row;
    endfunction

    // Take back the inverted sign bits of a tree's Booth rows
    function automatic row_t booth_offset(int width, int column);
        row_t offset;
        offset = '0;
        for (int digit = 0; digit < DIGITS; digit++) offset = offset - (row_t'(1) << (column + 2 * digit + width));
        return offset;
    endfunction

    // Reduce rows to two by levels of full adders
    function automatic row_t [1:0] compress(row_t [CONTROL_ROWS-1:0] rows, int count);
        row_t [CONTROL_ROWS-1:0] next;
        int                      kept;
        next = '0;
        while (count > 2) begin
            kept = 0;
            for (int i = 0; i + 2 < count; i += 3) begin
                next[kept]     = rows[i] ^ rows[i + 1] ^ rows[i + 2];
                next[kept + 1] = ((rows[i] & rows[i + 1]) | (rows[i] & rows[i + 2]) | (rows[i + 1] & rows[i + 2])) << 1;
                kept += 2;
            end
            for (int i = count - count % 3; i < count; i++) begin
                next[kept] = rows[i];
                kept += 1;
            end
            rows  = next;
            count = kept;
        end
        return {rows[1], rows[0]};
    endfunction

    // Form the coefficients of the gain that the next edge brings
    // The gain changes on a preload, a rescale, a commit and its undo, and gain_upcoming is the
    // value that it takes on the next edge, so these registers always match the gain in use.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            k_p_track     <= '0;
            k_p_acquire   <= '0;
            k_i           <= '0;
            k_b           <= '0;
            gain_negative <= 1'b0;
        end else begin
            k_p_track     <= P_WIDTH'(coefficient(gain_upcoming, ALPHA_TRACK, K_P_SHIFT));
            k_p_acquire   <= P_WIDTH'(coefficient(gain_upcoming, ALPHA_ACQUIRE, K_P_SHIFT));
            k_i           <= coefficient(gain_upcoming, 1, K_I_SHIFT);
            k_b           <= coefficient(gain_upcoming, WEIGHT_INTO_TRACK, K_I_SHIFT + LOW_BITS) <<< LOW_BITS;
            gain_negative <= gain_upcoming < 0;
        end
    end

    // Pick the gear's coefficients and recode the error
    assign gear_change = fine_loaded && tracking != tracking_previous;
    assign k_p         = tracking ? k_p_track : k_p_acquire;
    always_comb begin
        if (gear_change)   k_step = k_b;
        else if (tracking) k_step = k_i;
        else               k_step = k_i <<< (RHO_TRACK_SHIFT - RHO_ACQUIRE_SHIFT);
    end

    for (genvar d = 0; d < DIGITS; d++) begin : recode
        if (d == 0) begin : first
            assign digits[d] = booth({phase_error[1:0], 1'b0});
        end else begin : later
            assign digits[d] = booth(phase_error[2 * d + 1 -: 3]);
        end
        assign step_digits[d] = wound ? 3'b000 : digits[d];
    end

    // Stop winding the integral into a rail that the code already sits on
    // A phase step in acquisition can put the proportional path past a rail, and the integral
    // would otherwise grow there and overshoot once the error turns. The rail of the last update
    // is used, and the step's sign comes from the signs of the error and the coefficient, which
    // keeps the product out of this path.
    assign step_positive = phase_error != '0 && k_step != '0 && phase_error[ERROR_WIDTH-1] == k_step[STEP_WIDTH-1];
    assign step_negative = phase_error != '0 && k_step != '0 && phase_error[ERROR_WIDTH-1] != k_step[STEP_WIDTH-1];
    assign wound = (railed_high && step_positive) || (railed_low && step_negative);

    // Integrate in fine LSB, with a committed word's feed-forward step
    // Scaling each increment by the gain in use keeps the integral in fine LSB, so a new gain
    // moves the code only through the errors that follow, and it takes effect without a bump.
    logic [DIGITS-1:0] step_negatives;
    logic [DIGITS-1:0] negatives;

    assign integral_rows[0] = row_t'({~integral[INTEGRATOR_WIDTH-1], integral[INTEGRATOR_WIDTH-2:0]}) << LOW_BITS;
    assign integral_rows[1] = row_t'({~(commit && feed_forward[INTEGRATOR_WIDTH-1]),
                                      commit ? feed_forward[INTEGRATOR_WIDTH-2:0] : '0}) << LOW_BITS;
    for (genvar d = 0; d < DIGITS; d++) begin : step_rows
        assign integral_rows[2 + d] = booth_row(k_step, STEP_WIDTH, step_digits[d], 2 * d);
        assign step_negatives[d]    = step_digits[d][2];
    end
    assign integral_rows[2 + DIGITS] = spread(step_negatives, 0);
    assign integral_rows[3 + DIGITS] = booth_offset(STEP_WIDTH, 0) - (row_t'(2) << (INTEGRATOR_WIDTH - 1 + LOW_BITS));
    for (genvar r = INTEGRAL_ROWS; r < CONTROL_ROWS; r++) begin : unused_rows
        assign integral_rows[r] = '0;
    end

    assign integral_pair  = compress(integral_rows, INTEGRAL_ROWS);
    assign integral_sum   = integral_pair[0] + integral_pair[1];
    assign integral_whole = integral_sum[SUM_WIDTH-1:LOW_BITS];

    always_comb begin
        if (integral_whole > (SUM_WIDTH - LOW_BITS)'(INTEGRAL_LIMIT))       integral_next = INTEGRAL_LIMIT;
        else if (integral_whole < -(SUM_WIDTH - LOW_BITS)'(INTEGRAL_LIMIT)) integral_next = -INTEGRAL_LIMIT;
        else                                                                integral_next = INTEGRATOR_WIDTH'(integral_whole);
    end

    // Add the proportional path, the centre and half a code, and saturate to the fine code
    // The control adds the integral's sum before its limit, which differs from the limited one
    // only beyond 256 codes, where the code sits on a rail either way.
    assign control_rows[0] = integral_pair[0];
    assign control_rows[1] = integral_pair[1];
    for (genvar d = 0; d < DIGITS; d++) begin : proportional_rows
        assign control_rows[2 + d] = booth_row(STEP_WIDTH'(k_p), P_WIDTH, digits[d], 2 * d + LOW_BITS);
        assign negatives[d]        = digits[d][2];
    end
    assign control_rows[2 + DIGITS] = spread(negatives, LOW_BITS);
    assign control_rows[3 + DIGITS] = booth_offset(P_WIDTH, LOW_BITS) + (row_t'(1) << (CODE_POINT - 1));
    assign control_rows[4 + DIGITS] = row_t'({1'b0, fine_center}) << CODE_POINT;

    assign control_pair = compress(control_rows, CONTROL_ROWS);
    assign control_sum  = control_pair[0] + control_pair[1];
    assign fine_wide    = control_sum[SUM_WIDTH-1:CODE_POINT];
    assign control      = CONTROL_WIDTH'(control_sum >>> LOW_BITS) -
                          (CONTROL_WIDTH'({1'b0, fine_center}) <<< INTEGRATOR_FRACTION) -
                          (CONTROL_WIDTH'(1) <<< (INTEGRATOR_FRACTION - 1));

    always_comb begin
        if (fine_wide < 0)                                          fine_next = 7'd0;
        else if (fine_wide > (SUM_WIDTH - CODE_POINT)'(127))        fine_next = 7'd127;
        else                                                        fine_next = 7'(fine_wide);
    end

    // Average the phase error that the integral path integrates
    // A drift of r Hz a cycle holds this mean at r * 2^10 / f_R UI in tracking (0.061 UI for 30 kHz),
    // while TDC and dither noise average out, so the threshold is half a TDC step (1/32 UI). The
    // average keeps DRIVE_SHIFT bits below the error's LSB, and the direction in fine LSB carries
    // the sign of the gain.
    assign drive_error = ((DRIVE_WIDTH + 1)'(phase_error) <<< DRIVE_SHIFT) - (DRIVE_WIDTH + 1)'(drive);
    assign drive_step  = DRIVE_WIDTH'(drive_error >>> DRIVE_SHIFT);
    assign drive_high  = drive > DRIVE_WIDTH'(DRIVE_THRESHOLD);
    assign drive_low   = drive < -DRIVE_WIDTH'(DRIVE_THRESHOLD);
    assign drive_up    = gain_negative ? drive_low : drive_high;
    assign drive_down  = gain_negative ? drive_high : drive_low;

    // Flag an integral whose own code lies within the guard of a rail
    // Only then is a rail the integral path's demand rather than a proportional kick, such as
    // the one that a phase step gives.
    assign integral_code = (INTEGRATOR_WIDTH - INTEGRATOR_FRACTION + 2)'(integral >>> INTEGRATOR_FRACTION) +
                           (INTEGRATOR_WIDTH - INTEGRATOR_FRACTION + 2)'({1'b0, fine_center});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral_high <= 1'b0;
            integral_low  <= 1'b0;
        end else begin
            integral_high <= integral_code >= (INTEGRATOR_WIDTH - INTEGRATOR_FRACTION + 2)'(127 - RAIL_GUARD);
            integral_low  <= integral_code <= (INTEGRATOR_WIDTH - INTEGRATOR_FRACTION + 2)'(RAIL_GUARD);
        end
    end

    // Keep the state of the last two cycles
    // A hold request reaches the filter two ckr edges after the reference returns, because it
    // crosses from div16 through two flops. The updates of those two edges used a phase error
    // taken across the gap, so the request rolls the filter back to its state before them.
    assign state_kept    = {integral, tracking_previous, fine_code, fine_loaded, drive, railed_high, railed_low};
    assign state_cleared = {{INTEGRATOR_WIDTH{1'b0}}, 1'b0, fine_code, 1'b0, {DRIVE_WIDTH{1'b0}}, 2'b00};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral          <= '0;
            tracking_previous <= 1'b0;
            fine_code         <= '0;
            fine_loaded       <= 1'b0;
            drive             <= '0;
            railed_high       <= 1'b0;
            railed_low        <= 1'b0;
            history_1         <= '0;
            history_2         <= '0;
        end else if (rollback) begin
            {integral, tracking_previous, fine_code, fine_loaded, drive, railed_high, railed_low} <= history_2;
            history_1 <= history_2;
        end else if (clear) begin
            integral          <= '0;
            tracking_previous <= 1'b0;
            fine_loaded       <= 1'b0;
            drive             <= '0;
            railed_high       <= 1'b0;
            railed_low        <= 1'b0;
            history_1         <= state_cleared;
            history_2         <= state_cleared;
        end else begin
            if (update) begin
                integral          <= integral_next;
                tracking_previous <= tracking;
                fine_code         <= fine_next;
                fine_loaded       <= 1'b1;
                drive             <= drive + drive_step;
                railed_high       <= fine_wide > (SUM_WIDTH - CODE_POINT)'(127);
                railed_low        <= fine_wide < 0;
            end
            history_1 <= state_kept;
            history_2 <= history_1;
        end
    end

endmodule
