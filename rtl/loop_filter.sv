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

    // Coefficients, each a product with the phase error in integrator LSB
    // P = G alpha e / 2^(GAIN_FRACTION + 8 + ERROR_FRACTION - INTEGRATOR_FRACTION), and the integral
    // step is G e 2^-rho on the same scale. K_I keeps 8 bits more than the track step needs, so the
    // products shift right by the rho of the gear. Across a gear change the alpha difference goes
    // into the integral too, so the control word stays continuous, with its own coefficient K_B.
    localparam int POINT_SHIFT  = GAIN_FRACTION + ERROR_FRACTION - INTEGRATOR_FRACTION;
    localparam int K_P_SHIFT    = POINT_SHIFT + 8;
    localparam int K_I_SHIFT    = POINT_SHIFT + RHO_TRACK_SHIFT - 6;
    localparam int K_B_SHIFT    = POINT_SHIFT + RHO_TRACK_SHIFT;
    localparam int WEIGHT_INTO_TRACK = 1 + (1 << (RHO_TRACK_SHIFT - 8)) * (ALPHA_ACQUIRE - ALPHA_TRACK);
    localparam int COEFFICIENT_WIDTH = 18;
    localparam int PRODUCT_WIDTH     = COEFFICIENT_WIDTH + ERROR_WIDTH;
    localparam int GAIN_LIMIT        = (1 << 22) - 1;
    localparam logic signed [INTEGRATOR_WIDTH-1:0] INTEGRAL_LIMIT =
        INTEGRATOR_WIDTH'(256) <<< INTEGRATOR_FRACTION;
    localparam int DRIVE_WIDTH     = ERROR_WIDTH + DRIVE_SHIFT;
    localparam int DRIVE_THRESHOLD = 1 << (ERROR_FRACTION + DRIVE_SHIFT - 5);
    localparam int STATE_WIDTH     = INTEGRATOR_WIDTH + 1 + 7 + 1 + DRIVE_WIDTH + 2;

    logic signed [INTEGRATOR_WIDTH-1:0]  integral;
    logic signed [INTEGRATOR_WIDTH+2:0]  integral_sum;
    logic signed [INTEGRATOR_WIDTH-1:0]  integral_next;
    logic signed [INTEGRATOR_WIDTH+1:0]  error_step;
    logic                                gain_negative;
    logic signed [COEFFICIENT_WIDTH-1:0] k_p_track;
    logic signed [COEFFICIENT_WIDTH-1:0] k_p_acquire;
    logic signed [COEFFICIENT_WIDTH-1:0] k_i;
    logic signed [COEFFICIENT_WIDTH-1:0] k_b;
    logic signed [COEFFICIENT_WIDTH-1:0] k_p;
    logic signed [COEFFICIENT_WIDTH-1:0] k_step;
    logic signed [PRODUCT_WIDTH-1:0]     proportional;
    logic signed [PRODUCT_WIDTH-1:0]     step_product;
    logic                                wound;
    logic                                step_positive;
    logic                                step_negative;
    logic                                railed_high;
    logic                                railed_low;
    logic                                tracking_previous;
    logic                                gear_change;
    logic signed [CONTROL_WIDTH-1:0]     control_rounded;
    logic signed [CONTROL_WIDTH-1:0]     fine_wide;
    logic [6:0]                          fine_next;
    logic signed [INTEGRATOR_WIDTH-INTEGRATOR_FRACTION+1:0] integral_code;
    logic signed [DRIVE_WIDTH-1:0]       drive;
    logic signed [DRIVE_WIDTH:0]         drive_error;
    logic signed [DRIVE_WIDTH-1:0]       drive_step;
    logic                                drive_high;
    logic                                drive_low;
    logic [STATE_WIDTH-1:0]              state_kept;
    logic [STATE_WIDTH-1:0]              state_cleared;
    logic [STATE_WIDTH-1:0]              history_1;
    logic [STATE_WIDTH-1:0]              history_2;

    // Scale a gain by a constant weight, rounded, with the gain first limited to 2^22
    // The limit is a KDCO of 0.49 MHz per fine LSB, below any band of the DCO.
    function automatic logic signed [COEFFICIENT_WIDTH-1:0] coefficient(logic signed [GAIN_WIDTH-1:0] value,
                                                                        int weight, int shift);
        logic signed [GAIN_WIDTH-1:0] limited;
        logic signed [GAIN_WIDTH+9:0] weighted;
        if (value > GAIN_WIDTH'(GAIN_LIMIT))       limited = GAIN_WIDTH'(GAIN_LIMIT);
        else if (value < -GAIN_WIDTH'(GAIN_LIMIT)) limited = -GAIN_WIDTH'(GAIN_LIMIT);
        else                                       limited = value;
        weighted = (GAIN_WIDTH + 10)'(limited) * (GAIN_WIDTH + 10)'(weight) + ((GAIN_WIDTH + 10)'(1) <<< (shift - 1));
        return COEFFICIENT_WIDTH'(weighted >>> shift);
    endfunction

    // Form the coefficients of the gain that the next edge brings
    // The gain changes on a preload, a rescale, a commit and its undo, and gain_upcoming is the
    // value that it takes on the next edge, so these registers always match the gain in use.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            k_p_track   <= '0;
            k_p_acquire <= '0;
            k_i         <= '0;
            k_b         <= '0;
            gain_negative <= 1'b0;
        end else begin
            k_p_track   <= coefficient(gain_upcoming, ALPHA_TRACK, K_P_SHIFT);
            k_p_acquire <= coefficient(gain_upcoming, ALPHA_ACQUIRE, K_P_SHIFT);
            k_i         <= coefficient(gain_upcoming, 1, K_I_SHIFT);
            k_b         <= coefficient(gain_upcoming, WEIGHT_INTO_TRACK, K_B_SHIFT);
            gain_negative <= gain_upcoming < 0;
        end
    end

    // Multiply the phase error by the gear's coefficients
    assign gear_change  = fine_loaded && tracking != tracking_previous;
    assign k_p          = tracking ? k_p_track : k_p_acquire;
    assign k_step       = gear_change ? k_b : k_i;
    assign proportional = PRODUCT_WIDTH'(k_p) * PRODUCT_WIDTH'(phase_error);
    assign step_product = PRODUCT_WIDTH'(k_step) * PRODUCT_WIDTH'(phase_error);
    always_comb begin
        if (gear_change)   error_step = (INTEGRATOR_WIDTH + 2)'(step_product);
        else if (tracking) error_step = (INTEGRATOR_WIDTH + 2)'(step_product >>> 6);
        else               error_step = (INTEGRATOR_WIDTH + 2)'(step_product >>> (6 - (RHO_TRACK_SHIFT - RHO_ACQUIRE_SHIFT)));
    end

    // Stop winding the integral into a rail that the code already sits on
    // A phase step in acquisition can put the proportional path past a rail, and the integral
    // would otherwise grow there and overshoot once the error turns. The rail of the last update
    // is used, and the step's sign comes from the signs of the error and the coefficient, which
    // keeps the product out of this path.
    assign step_positive = phase_error != '0 && k_step != '0 && phase_error[ERROR_WIDTH-1] == k_step[COEFFICIENT_WIDTH-1];
    assign step_negative = phase_error != '0 && k_step != '0 && phase_error[ERROR_WIDTH-1] != k_step[COEFFICIENT_WIDTH-1];
    assign wound = (railed_high && step_positive) || (railed_low && step_negative);

    // Integrate in fine LSB, with a committed word's feed-forward step
    // Scaling each increment by the gain in use keeps the integral in fine LSB, so a new gain
    // moves the code only through the errors that follow, and it takes effect without a bump.
    assign integral_sum = (INTEGRATOR_WIDTH + 3)'(integral) + (wound ? '0 : (INTEGRATOR_WIDTH + 3)'(error_step)) +
                          (commit ? (INTEGRATOR_WIDTH + 3)'(feed_forward) : '0);
    always_comb begin
        if (integral_sum > (INTEGRATOR_WIDTH + 3)'(INTEGRAL_LIMIT))       integral_next = INTEGRAL_LIMIT;
        else if (integral_sum < -(INTEGRATOR_WIDTH + 3)'(INTEGRAL_LIMIT)) integral_next = -INTEGRAL_LIMIT;
        else                                                              integral_next = INTEGRATOR_WIDTH'(integral_sum);
    end

    // Add the proportional path, round and saturate to the fine code
    assign control         = CONTROL_WIDTH'(integral_next) + CONTROL_WIDTH'(proportional);
    assign control_rounded = (control + (CONTROL_WIDTH'(1) <<< (INTEGRATOR_FRACTION - 1))) >>> INTEGRATOR_FRACTION;
    assign fine_wide       = control_rounded + CONTROL_WIDTH'({1'b0, fine_center});

    always_comb begin
        if (fine_wide < 0)                         fine_next = 7'd0;
        else if (fine_wide > CONTROL_WIDTH'(127))  fine_next = 7'd127;
        else                                       fine_next = 7'(fine_wide);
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
                railed_high       <= fine_wide > CONTROL_WIDTH'(127);
                railed_low        <= fine_wide < 0;
            end
            history_1 <= state_kept;
            history_2 <= history_1;
        end
    end

endmodule
