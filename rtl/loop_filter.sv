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
    localparam int PRODUCT_WIDTH = INTEGRATOR_WIDTH + GAIN_WIDTH;
    localparam int STATE_WIDTH = INTEGRATOR_WIDTH + 10 + 7 + 1 + PHASE_WIDTH + 2;
    localparam logic signed [INTEGRATOR_WIDTH-1:0] INTEGRAL_LIMIT = INTEGRATOR_WIDTH'(1024) <<< INTEGRATOR_FRACTION;

    logic signed [INTEGRATOR_WIDTH-1:0] integral;
    logic signed [INTEGRATOR_WIDTH-1:0] integral_sum;
    logic signed [INTEGRATOR_WIDTH-1:0] integral_next;
    logic signed [INTEGRATOR_WIDTH-1:0] error_wide;
    logic signed [INTEGRATOR_WIDTH-1:0] proportional;
    logic signed [INTEGRATOR_WIDTH-1:0] increment;
    logic signed [INTEGRATOR_WIDTH-1:0] gear_bridge;
    logic signed [INTEGRATOR_WIDTH-1:0] feed_forward;
    logic signed [INTEGRATOR_WIDTH-1:0] integral_input;
    logic signed [INTEGRATOR_WIDTH-1:0] error_step;
    logic                               wound;
    logic                               railed_high;
    logic                               railed_low;
    logic signed [9:0]                  alpha;
    logic signed [9:0]                  alpha_previous;
    logic signed [PRODUCT_WIDTH-1:0]    integral_product;
    logic signed [INTEGRATOR_WIDTH-1:0] step_product;
    logic signed [PRODUCT_WIDTH-1:0]    proportional_product;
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

    assign error_wide = INTEGRATOR_WIDTH'(phase_error) <<< PHASE_TO_INTEGRATOR;
    assign alpha = tracking ? ALPHA_TRACK : ALPHA_ACQUIRE;

    // Form the integral path's input in FCW units, with a gear change
    // The alpha difference goes into the integral on a gear change so that the control word
    // stays continuous.
    assign increment = tracking ? (error_wide >>> RHO_TRACK_SHIFT) : (error_wide >>> RHO_ACQUIRE_SHIFT);
    always_comb begin
        gear_bridge = (error_wide * INTEGRATOR_WIDTH'(alpha_previous - alpha)) >>> 8;
        if (!fine_loaded) gear_bridge = '0;
    end

    // Integrate in fine LSB, with the word step through the secant gain
    // Scaling each increment by the gain in use keeps the integral in fine LSB, which is the
    // integrator in FCW units rescaled by G_old/G_new on every change of G. A new gain then
    // moves the code only through the errors that follow, so it takes effect without a bump.
    // The FCW step, in FCW units, passes once through the secant gain between the two words.
    assign integral_input   = increment + gear_bridge;
    assign integral_product = PRODUCT_WIDTH'(gain) * PRODUCT_WIDTH'(integral_input);
    assign step_product     = INTEGRATOR_WIDTH'(step_gain) * INTEGRATOR_WIDTH'(fcw_step);
    assign feed_forward     = step_product <<< (INTEGRATOR_FRACTION - 15 - GAIN_FRACTION);
    assign error_step       = INTEGRATOR_WIDTH'(integral_product >>> GAIN_FRACTION);
    assign integral_sum     = integral + (wound ? '0 : error_step) + feed_forward;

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
    assign proportional         = (error_wide * INTEGRATOR_WIDTH'(alpha)) >>> 8;
    assign proportional_product = PRODUCT_WIDTH'(gain) * PRODUCT_WIDTH'(proportional);
    assign control              = INTEGRATOR_WIDTH'(proportional_product >>> GAIN_FRACTION) + integral_next;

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
    assign state_kept    = {integral, alpha_previous, fine_code, fine_loaded, drive, railed_high, railed_low};
    assign state_cleared = {{INTEGRATOR_WIDTH{1'b0}}, ALPHA_ACQUIRE, fine_code, 1'b0, {PHASE_WIDTH{1'b0}}, 2'b00};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral       <= '0;
            alpha_previous <= ALPHA_ACQUIRE;
            fine_code      <= '0;
            fine_loaded    <= 1'b0;
            drive          <= '0;
            railed_high    <= 1'b0;
            railed_low     <= 1'b0;
            history_1      <= {{INTEGRATOR_WIDTH{1'b0}}, ALPHA_ACQUIRE, 7'd0, 1'b0, {PHASE_WIDTH{1'b0}}, 2'b00};
            history_2      <= {{INTEGRATOR_WIDTH{1'b0}}, ALPHA_ACQUIRE, 7'd0, 1'b0, {PHASE_WIDTH{1'b0}}, 2'b00};
        end else if (rollback) begin
            {integral, alpha_previous, fine_code, fine_loaded, drive, railed_high, railed_low} <= history_2;
            history_1 <= history_2;
        end else if (clear) begin
            integral       <= '0;
            alpha_previous <= ALPHA_ACQUIRE;
            fine_loaded    <= 1'b0;
            drive          <= '0;
            railed_high    <= 1'b0;
            railed_low     <= 1'b0;
            history_1      <= state_cleared;
            history_2      <= state_cleared;
        end else begin
            if (update) begin
                integral       <= integral_next;
                alpha_previous <= alpha;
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
