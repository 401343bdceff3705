// Loop filter

module loop_filter #(
    parameter int PHASE_FRACTION       = 20,
    parameter int INTEGRATOR_FRACTION  = 30,
    parameter int INTEGRATOR_WIDTH     = 44,
    parameter int GAIN_WIDTH           = 24,
    parameter int GAIN_FRACTION        = 12,
    parameter int DRIVE_SHIFT          = 3,
    parameter int DRIVE_THRESHOLD      = 1 << (PHASE_FRACTION - 5),
    localparam int PHASE_WIDTH         = PHASE_FRACTION + 4
) (
    input  logic                               clk,
    input  logic                               rst_n,
    input  logic                               update,
    input  logic                               clear = 1'b0,
    input  logic                               rollback = 1'b0,
    input  logic                               tracking,
    input  logic signed [PHASE_WIDTH-1:0]      phase_error,
    input  logic signed [19:0]                 fcw_step,
    input  logic signed [GAIN_WIDTH-1:0]       step_gain,
    input  logic signed [GAIN_WIDTH-1:0]       gain,
    input  logic [6:0]                         fine_center,
    output logic signed [INTEGRATOR_WIDTH-1:0] control,
    output logic [6:0]                         fine_code,
    output logic                               fine_loaded,
    output logic                               drive_up,
    output logic                               drive_down
);

    // Gears: alpha in steps of 2^-8, rho as a right shift
    localparam logic signed [9:0] ALPHA_ACQUIRE = 10'sd64;
    // The code reaches the DCO 1.2 to 1.45 cycles after its sample, not one, so 25/256 put the
    // bandwidth over 12 MHz at the edges of the gain estimate's spread. 23/256 keeps 8 to 12 MHz.
    localparam logic signed [9:0] ALPHA_TRACK   = 10'sd23;
    localparam int RHO_ACQUIRE_SHIFT = 7;
    localparam int RHO_TRACK_SHIFT   = 10;
    localparam int PHASE_TO_INTEGRATOR = INTEGRATOR_FRACTION - PHASE_FRACTION;
    localparam logic signed [INTEGRATOR_WIDTH-1:0] INTEGRAL_LIMIT = INTEGRATOR_WIDTH'(1024) <<< INTEGRATOR_FRACTION;
    localparam int PRODUCT_WIDTH = GAIN_WIDTH + PHASE_WIDTH;
    localparam int WEIGHTED_WIDTH = PRODUCT_WIDTH + 8;
    localparam int STATE_WIDTH = INTEGRATOR_WIDTH + 1 + 7 + 1 + PHASE_WIDTH + 2;

    // Integral weights in units of the phase error: 2^(10 - rho), and across a gear change the
    // alpha difference, 4 * (alpha_previous - alpha), as well
    localparam int WEIGHT_TRACK   = 1 << (PHASE_TO_INTEGRATOR - RHO_TRACK_SHIFT);
    localparam int WEIGHT_ACQUIRE = 1 << (PHASE_TO_INTEGRATOR - RHO_ACQUIRE_SHIFT);
    localparam int BRIDGE_SCALE   = 1 << (PHASE_TO_INTEGRATOR - 8);
    localparam int WEIGHT_INTO_TRACK   = WEIGHT_TRACK + BRIDGE_SCALE * (int'(ALPHA_ACQUIRE) - int'(ALPHA_TRACK));
    localparam int WEIGHT_INTO_ACQUIRE = WEIGHT_ACQUIRE + BRIDGE_SCALE * (int'(ALPHA_TRACK) - int'(ALPHA_ACQUIRE));

    logic signed [INTEGRATOR_WIDTH-1:0] integral;
    logic signed [INTEGRATOR_WIDTH-1:0] integral_sum;
    logic signed [INTEGRATOR_WIDTH-1:0] integral_next;
    logic signed [INTEGRATOR_WIDTH-1:0] feed_forward;
    logic signed [INTEGRATOR_WIDTH-1:0] error_step;
    logic                               wound;
    logic                               railed_high;
    logic                               railed_low;
    logic                               tracking_previous;
    logic                               gear_change;
    logic signed [PRODUCT_WIDTH-1:0]    gain_phase;
    logic signed [WEIGHTED_WIDTH-1:0]   integral_weighted;
    logic signed [WEIGHTED_WIDTH-1:0]   proportional_weighted;
    logic signed [INTEGRATOR_WIDTH-1:0] step_product;
    logic signed [INTEGRATOR_WIDTH-1:0] control_rounded;
    logic signed [INTEGRATOR_WIDTH-1:0] fine_wide;
    logic [6:0]                         fine_next;
    logic signed [PHASE_WIDTH-1:0]      drive;
    logic signed [PHASE_WIDTH:0]        drive_error;
    logic signed [PHASE_WIDTH-1:0]      drive_step;
    logic                               drive_high;
    logic                               drive_low;
    logic [STATE_WIDTH-1:0]             state_kept;
    logic [STATE_WIDTH-1:0]             state_cleared;
    logic [STATE_WIDTH-1:0]             history_1;
    logic [STATE_WIDTH-1:0]             history_2;

    // Multiply the phase error by the gain once, for both paths
    // The integral input (error_wide >>> rho, plus the gear bridge) and the proportional term
    // (error_wide * alpha >>> 8) are the phase error times small constants, so each path's
    // product with G is this product times a constant, exactly.
    assign gain_phase = PRODUCT_WIDTH'(gain) * PRODUCT_WIDTH'(phase_error);

    // Integrate in fine LSB, with the word step through the secant gain
    // Scaling each increment by the gain in use keeps the integral in fine LSB, which is the
    // integrator in FCW units rescaled by G_old/G_new on every change of G. A new gain then
    // moves the code only through the errors that follow, so it takes effect without a bump.
    // On a gear change the alpha difference goes into the integral as well, so that the control
    // word stays continuous. The FCW step, in FCW units, passes once through the secant gain
    // between the two words.
    assign gear_change = fine_loaded && tracking != tracking_previous;
    always_comb begin
        case ({tracking, gear_change})
            2'b10:   integral_weighted = WEIGHTED_WIDTH'(gain_phase) * WEIGHTED_WIDTH'(WEIGHT_TRACK);
            2'b11:   integral_weighted = WEIGHTED_WIDTH'(gain_phase) * WEIGHTED_WIDTH'(WEIGHT_INTO_TRACK);
            2'b00:   integral_weighted = WEIGHTED_WIDTH'(gain_phase) * WEIGHTED_WIDTH'(WEIGHT_ACQUIRE);
            default: integral_weighted = WEIGHTED_WIDTH'(gain_phase) * WEIGHTED_WIDTH'(WEIGHT_INTO_ACQUIRE);
        endcase
    end
    assign step_product = INTEGRATOR_WIDTH'(step_gain) * INTEGRATOR_WIDTH'(fcw_step);
    assign feed_forward = step_product <<< (INTEGRATOR_FRACTION - 15 - GAIN_FRACTION);
    assign error_step   = INTEGRATOR_WIDTH'(integral_weighted >>> GAIN_FRACTION);
    assign integral_sum = integral + (wound ? '0 : error_step) + feed_forward;

    // Stop winding the integral into a rail that the code already sits on
    // A phase step in acquisition can put the proportional path past a rail, and the integral
    // would otherwise grow there and overshoot once the error turns. The rail of the last update
    // is used, which keeps the adders out of their own path.
    assign wound = (railed_high && error_step > 0) || (railed_low && error_step < 0);
    always_comb begin
        if (integral_sum > INTEGRAL_LIMIT)       integral_next = INTEGRAL_LIMIT;
        else if (integral_sum < -INTEGRAL_LIMIT) integral_next = -INTEGRAL_LIMIT;
        else                                     integral_next = integral_sum;
    end

    // Add the proportional path, in fine LSB
    assign proportional_weighted = tracking ? WEIGHTED_WIDTH'(gain_phase) * WEIGHTED_WIDTH'(ALPHA_TRACK)
                                            : WEIGHTED_WIDTH'(gain_phase) * WEIGHTED_WIDTH'(ALPHA_ACQUIRE);
    assign control = INTEGRATOR_WIDTH'(proportional_weighted >>> (GAIN_FRACTION + 8 - PHASE_TO_INTEGRATOR)) + integral_next;

    // Round and saturate to the fine code
    assign control_rounded = (control + (INTEGRATOR_WIDTH'(1) <<< (INTEGRATOR_FRACTION - 1))) >>> INTEGRATOR_FRACTION;
    assign fine_wide       = control_rounded + INTEGRATOR_WIDTH'({1'b0, fine_center});

    always_comb begin
        if (fine_wide < 0)                            fine_next = 7'd0;
        else if (fine_wide > INTEGRATOR_WIDTH'(127))  fine_next = 7'd127;
        else                                          fine_next = 7'(fine_wide);
    end

    // Average the phase error that the integral path integrates
    // A drift of r Hz a cycle holds this mean at r * 2^10 / f_R UI in tracking (0.061 UI for 30 kHz),
    // while TDC and dither noise average out, so the threshold is half a TDC step (1/32 UI). The
    // direction in fine LSB carries the sign of the gain.
    assign drive_error = (PHASE_WIDTH + 1)'(phase_error) - (PHASE_WIDTH + 1)'(drive);
    assign drive_step  = PHASE_WIDTH'(drive_error >>> DRIVE_SHIFT);
    assign drive_high = drive > PHASE_WIDTH'(DRIVE_THRESHOLD);
    assign drive_low  = drive < -PHASE_WIDTH'(DRIVE_THRESHOLD);
    assign drive_up   = gain < 0 ? drive_low : drive_high;
    assign drive_down = gain < 0 ? drive_high : drive_low;

    // Keep the state of the last two cycles
    // A hold request reaches the filter two ckr edges after the reference returns, because it
    // crosses from div16 through two flops. The updates of those two edges used a phase error
    // taken across the gap, so the request rolls the filter back to its state before them.
    assign state_kept    = {integral, tracking_previous, fine_code, fine_loaded, drive, railed_high, railed_low};
    assign state_cleared = {{INTEGRATOR_WIDTH{1'b0}}, 1'b0, fine_code, 1'b0, {PHASE_WIDTH{1'b0}}, 2'b00};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral       <= '0;
            tracking_previous <= 1'b0;
            fine_code      <= '0;
            fine_loaded    <= 1'b0;
            drive          <= '0;
            railed_high    <= 1'b0;
            railed_low     <= 1'b0;
            history_1      <= {{INTEGRATOR_WIDTH{1'b0}}, 1'b0, 7'd0, 1'b0, {PHASE_WIDTH{1'b0}}, 2'b00};
            history_2      <= {{INTEGRATOR_WIDTH{1'b0}}, 1'b0, 7'd0, 1'b0, {PHASE_WIDTH{1'b0}}, 2'b00};
        end else if (rollback) begin
            {integral, tracking_previous, fine_code, fine_loaded, drive, railed_high, railed_low} <= history_2;
            history_1 <= history_2;
        end else if (clear) begin
            integral       <= '0;
            tracking_previous <= 1'b0;
            fine_loaded    <= 1'b0;
            drive          <= '0;
            railed_high    <= 1'b0;
            railed_low     <= 1'b0;
            history_1      <= state_cleared;
            history_2      <= state_cleared;
        end else begin
            if (update) begin
                integral       <= integral_next;
                tracking_previous <= tracking;
                fine_code      <= fine_next;
                fine_loaded    <= 1'b1;
                drive          <= drive + drive_step;
                railed_high    <= fine_wide > INTEGRATOR_WIDTH'(127);
                railed_low     <= fine_wide < 0;
            end
            history_1 <= state_kept;
            history_2 <= history_1;
        end
    end

endmodule
