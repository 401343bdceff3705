// Loop logic top

module heist_logic #(
    parameter int FRACTION          = 20,
    parameter int DITHER_GAIN_WIDTH = 18,
    parameter int GAIN_WIDTH        = 24,
    parameter int INTEGRATOR_WIDTH  = 26,
    parameter int LEARN_SHIFT       = 8,
    localparam int PHASE_WIDTH      = FRACTION + 4,
    localparam int ERROR_FRACTION   = 8,
    localparam int ERROR_WIDTH      = ERROR_FRACTION + 4,
    localparam int CONTROL_WIDTH    = INTEGRATOR_WIDTH + 4
) (
    input  logic                               clk,
    input  logic                               rst_n,
    input  logic [15:0]                        q,
    input  logic                               q_lsb,
    input  logic                               q_lsb_fall,
    input  logic [3:0]                         rv,
    input  logic [18:0]                        fcw,
    input  logic [4:0]                         preset_band,
    input  logic [6:0]                         preset_fine,
    input  logic signed [GAIN_WIDTH-1:0]       preset_gain,
    input  logic [18:0]                        preset_fcw,
    input  logic [DITHER_GAIN_WIDTH-1:0]       preset_dither_gain,
    input  logic signed [PHASE_WIDTH-1:0]      preset_phase,
    input  logic [7:0]                         acq_cycles,
    input  logic                               dither_enable,
    input  logic                               freeze,
    input  logic                               restart = 1'b0,
    input  logic                               realign = 1'b0,
    input  logic                               rollback = 1'b0,
    input  logic                               learn_enable = 1'b1,
    input  logic                               slip_enable,
    output logic [4:0]                         cb,
    output logic [6:0]                         fb,
    output logic [1:0]                         dither,
    output logic                               sw_sel,
    output logic                               sw_force,
    output logic signed [PHASE_WIDTH-1:0]      phase_error,
    output logic                               code_illegal,
    output logic                               tracking,
    output logic                               parity,
    output logic [3:0]                         count,
    output logic [PHASE_WIDTH-1:0]             theta,
    output logic [DITHER_GAIN_WIDTH-1:0]       dither_gain,
    output logic signed [GAIN_WIDTH-1:0]       gain,
    output logic signed [CONTROL_WIDTH-1:0]    control,
    output logic                               drive_up,
    output logic                               drive_down,
    output logic                               integral_high,
    output logic                               integral_low,
    output logic                               slip,
    output logic [18:0]                        word_in_use,
    output logic                               valid
);

    logic [1:0]                   reset_sync;
    logic                         running;
    logic                         sample_valid;
    logic                         aligned;
    logic                         preload;
    logic                         align;
    logic                         update;
    logic                         first_alignment;
    logic [PHASE_WIDTH-1:0]       error_size;
    logic [15:0]                  q_sample;
    logic                         lsb_sample;
    logic                         lsb_fall_sample;
    logic [1:0]                   dither_sample;
    logic [18:0]                  fcw_previous;
    logic [18:0]                  fcw_applied;
    logic [18:0]                  fcw_now;
    // The step gain is gain_scale's own, read by its feed-forward product
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [GAIN_WIDTH-1:0] step_gain;
    /* verilator lint_on UNUSEDSIGNAL */
    logic                         word_commit;
    logic signed [INTEGRATOR_WIDTH-1:0] feed_forward;
    logic signed [GAIN_WIDTH-1:0] gain_upcoming;
    logic [7:0]                   acquire_count;
    logic [3:0]                   code;
    logic                         illegal;
    logic signed [PHASE_WIDTH-1:0] error_now;
    logic signed [ERROR_WIDTH-1:0] error_rounded;
    logic [6:0]                   fine_code;
    logic                         fine_loaded;

    // Release reset in step with the clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign running = reset_sync[1];

    // Capture the TDC sample and the dither that delayed it
    // The counter sample rv is launched by this same edge, so it pairs with this capture on
    // the next edge and is used directly there. The reference phase takes FCW two edges late,
    // which is when a new fine code first shows in the phase that is being compared. On a
    // rollback fcw_now shows the word in use before any move that the rollback undoes, and both
    // word registers take it.
    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            q_sample        <= '0;
            lsb_sample      <= 1'b0;
            lsb_fall_sample <= 1'b0;
            dither_sample   <= '0;
            fcw_previous    <= '0;
            fcw_applied     <= '0;
            sample_valid    <= 1'b0;
        end else begin
            q_sample        <= q;
            lsb_sample      <= q_lsb;
            lsb_fall_sample <= q_lsb_fall;
            dither_sample   <= dither;
            fcw_previous    <= fcw_now;
            fcw_applied     <= (sample_valid && !restart && !rollback) ? fcw_previous : fcw_now;
            sample_valid    <= 1'b1;
        end
    end

    // Sequence preload, alignment and gears
    // A restart loads the presets again as after reset, and a realign only sets RR to thetaV
    // on the next update, so the integrator and the gear are kept.
    assign preload  = !sample_valid || restart;
    assign align    = sample_valid && !aligned;
    assign update   = sample_valid && !freeze && !restart && !slip;
    assign valid    = sample_valid;
    // Report a word as in use from the cycle after its step, when the fine code shows it
    assign word_in_use = fcw_previous;

    // Catch a slip before it reaches the code
    // A phase error of a whole UI or more is a missing, extra or moved reference edge, not a
    // frequency error, so the code is held on that cycle and RR is set to thetaV on the next.
    assign error_size = error_now[PHASE_WIDTH-1] ? PHASE_WIDTH'(-error_now) : PHASE_WIDTH'(error_now);
    assign slip       = slip_enable && sample_valid && aligned && !freeze && !restart &&
                        error_size >= PHASE_WIDTH'(1 << FRACTION);

    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            aligned       <= 1'b0;
            tracking      <= 1'b0;
            acquire_count <= '0;
        end else if (preload) begin
            aligned       <= 1'b0;
            tracking      <= acq_cycles == 8'd0;
            acquire_count <= '0;
        end else if (realign || slip) begin
            aligned       <= 1'b0;
        end else if (update) begin
            aligned <= 1'b1;
            if (!tracking) begin
                acquire_count <= acquire_count + 1'b1;
                if (acquire_count + 1'b1 >= acq_cycles) tracking <= 1'b1;
            end
        end
    end

    // Offset RR only on the first alignment after a preload
    always_ff @(posedge clk or negedge running) begin
        if (!running)      first_alignment <= 1'b1;
        else if (preload)  first_alignment <= 1'b1;
        else if (align)    first_alignment <= 1'b0;
    end

    // Decode and compare phases
    tdc_decode decoder (
        .pattern (q_sample),
        .code    (code),
        .illegal (illegal)
    );

    phase_detector #(
        .FRACTION          (FRACTION),
        .DITHER_GAIN_WIDTH (DITHER_GAIN_WIDTH),
        .LEARN_SHIFT       (LEARN_SHIFT)
    ) detector (
        .clk                (clk),
        .rst_n              (running),
        .preload            (preload),
        .rollback           (rollback),
        .sample_valid       (sample_valid),
        .align              (align),
        .learn              (tracking && dither_enable && !freeze && learn_enable && !restart),
        .band               (preset_band),
        .code               (code),
        .q_lsb              (lsb_sample),
        .q_lsb_fall         (lsb_fall_sample),
        .rv                 (rv),
        .dither_code        (dither_sample),
        .fcw                (fcw_applied),
        .phase_offset       (first_alignment ? preset_phase : '0),
        .preset_dither_gain (preset_dither_gain),
        .parity             (parity),
        .count              (count),
        .theta              (theta),
        .phase_error        (error_now),
        .dither_gain        (dither_gain)
    );

    // Rescale the gain and move the word in use
    gain_scale #(
        .GAIN_WIDTH (GAIN_WIDTH)
    ) scaler (
        .clk           (clk),
        .rst_n         (running),
        .preload       (preload),
        .enable        (update),
        .rollback      (rollback),
        .fcw           (fcw),
        .preset_gain   (preset_gain),
        .preset_fcw    (preset_fcw),
        .fcw_now       (fcw_now),
        .commit        (word_commit),
        .feed_forward  (feed_forward),
        .step_gain     (step_gain),
        .gain          (gain),
        .gain_upcoming (gain_upcoming)
    );

    // Round the phase error to the filter's 2^-8 UI, short of the positive end
    assign error_rounded = (error_now[PHASE_WIDTH-1 -: ERROR_WIDTH] == {1'b0, {(ERROR_WIDTH - 1){1'b1}}}) ?
                           error_now[PHASE_WIDTH-1 -: ERROR_WIDTH] :
                           error_now[PHASE_WIDTH-1 -: ERROR_WIDTH] + ERROR_WIDTH'(error_now[FRACTION-ERROR_FRACTION-1]);

    // Filter to the fine code
    loop_filter #(
        .ERROR_FRACTION   (ERROR_FRACTION),
        .INTEGRATOR_WIDTH (INTEGRATOR_WIDTH),
        .GAIN_WIDTH       (GAIN_WIDTH)
    ) filter (
        .clk         (clk),
        .rst_n       (running),
        .update      (update),
        .clear       (preload),
        .rollback    (rollback),
        .tracking    (tracking),
        .phase_error   (error_rounded),
        .commit        (word_commit),
        .feed_forward  (feed_forward),
        .gain_upcoming (gain_upcoming),
        .fine_center   (preset_fine),
        .control       (control),
        .fine_code     (fine_code),
        .fine_loaded   (fine_loaded),
        .drive_up      (drive_up),
        .drive_down    (drive_down),
        .integral_high (integral_high),
        .integral_low  (integral_low)
    );

    // Dither the reference edge
    prbs dither_source (
        .clk    (clk),
        .rst_n  (running),
        .enable (dither_enable),
        .dither (dither)
    );

    // Hold status
    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            phase_error  <= '0;
            code_illegal <= 1'b0;
        end else if (sample_valid) begin
            phase_error  <= error_now;
            code_illegal <= illegal;
        end
    end

    // Drive the DCO, band held at its preset in this loop
    assign cb       = preset_band;
    assign fb       = fine_loaded ? fine_code : preset_fine;
    assign sw_sel   = 1'b1;
    assign sw_force = 1'b0;

endmodule
