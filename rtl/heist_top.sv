// Clock logic top

module heist_top #(
    parameter logic [18:0] RESET_FCW                = 19'h30000,
    parameter logic [3:0]  RESET_CONTROL            = 4'b0100,
    parameter logic [7:0]  RESET_ACQ_CYCLES         = 8'd32,
    parameter logic [4:0]  RESET_PRESET_BAND        = 5'd16,
    parameter logic [6:0]  RESET_PRESET_FINE        = 7'd64,
    parameter logic [23:0] RESET_PRESET_GAIN        = -24'sd819200,
    parameter logic [17:0] RESET_PRESET_DITHER_GAIN = 18'd15729,
    parameter logic [23:0] RESET_PRESET_PHASE       = 24'd0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div16,
    input  logic [15:0] q,
    input  logic        q_lsb,
    input  logic        q_lsb_fall,
    input  logic [3:0]  rv,
    input  logic        reg_write,
    input  logic [4:0]  reg_address,
    input  logic [31:0] reg_write_data,
    output logic [31:0] reg_read_data,
    output logic [4:0]  cb,
    output logic [6:0]  fb,
    output logic [1:0]  dither,
    output logic        sw_sel,
    output logic        sw_force,
    output logic        locked,
    output logic        lock_lost,
    output logic        holdover,
    output logic        cal_fail,
    output logic        word_refused
);

    localparam logic [4:0] RESET_BAND  = 5'd24;
    localparam logic [6:0] RESET_FINE  = 7'd64;
    localparam logic [6:0] SEARCH_FINE = 7'd24;

    localparam logic [3:0] IDLE     = 4'd0;
    localparam logic [3:0] SWITCH   = 4'd1;
    localparam logic [3:0] SEARCH   = 4'd2;
    localparam logic [3:0] ESTIMATE = 4'd3;
    localparam logic [3:0] ACQUIRE  = 4'd4;
    localparam logic [3:0] TRACK    = 4'd5;
    localparam logic [3:0] HOLDOVER = 4'd6;

    logic [1:0]  reset_sync;
    logic        running;
    logic [18:0] fcw_register;
    logic        fcw_written;
    logic        enable;
    logic        preset_start;
    logic        dither_enable;
    logic        hold_code;
    logic [7:0]  acq_cycles;
    logic [4:0]  preset_band;
    logic [6:0]  preset_fine;
    logic [23:0] preset_gain;
    logic [17:0] preset_dither_gain;
    logic [23:0] preset_phase;
    logic        clear_lock_lost;

    logic [3:0]  state;
    logic [18:0] fcw_active;
    logic        from_preset;
    logic        offset_armed;
    logic        search_start;
    logic        estimate_start;
    logic        restart;
    logic        realign;
    logic        freeze;
    logic        learn_allow;
    logic        lock_enable;
    logic        lock_pause;
    logic        lock_pause_late;
    logic        search_abort;
    logic        estimate_abort;
    logic        slip;
    logic        slip_late;
    logic        slip_enable;
    logic [18:0] word_in_use;
    logic        spine_dco;
    logic [4:0]  restore_band;
    logic [6:0]  restore_fine;
    logic        select_preset;

    logic [4:0]  search_band;
    logic        search_done;
    logic        search_fail;
    logic [6:0]  estimate_fine;
    logic        estimate_done;
    logic        estimate_fail;
    logic signed [23:0] estimate_gain;
    logic [6:0]  estimate_target;
    logic [18:0] estimate_fcw;
    logic [18:0] core_fcw;
    logic [31:0] kdco_hz;

    logic        lock_found;
    logic        error_small;

    logic [4:0]  loop_band;
    logic [6:0]  loop_centre;
    logic signed [23:0] loop_gain;
    logic [6:0]  loop_fine;
    logic signed [23:0] phase_error;
    logic [23:0] theta;
    logic [17:0] dither_gain;
    logic signed [23:0] gain;
    logic        theta_valid;
    logic        drive_up;
    logic        drive_down;
    logic        integral_high;
    logic        integral_low;

    // Core outputs that heist_top does not use
    /* verilator lint_off UNUSEDSIGNAL */
    logic [4:0]  core_cb;
    logic        core_sw_sel;
    logic        core_sw_force;
    logic        core_code_illegal;
    logic        core_tracking;
    logic        core_parity;
    logic [3:0]  core_count;
    logic signed [29:0] core_control;
    logic        search_busy;
    logic        estimate_busy;
    logic        loss;
    /* verilator lint_on UNUSEDSIGNAL */

    logic [2:0]  activity_count;
    logic [1:0]  activity;
    logic        stopped;
    logic        force_dco;
    logic [4:0]  hold_band;
    logic [6:0]  hold_fine;
    logic [2:0]  hold_sync;
    logic        hold_request;
    logic        rollback;

    logic [4:0]  code_band;
    logic [6:0]  code_fine;

    // Release reset in step with ckr
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign running = reset_sync[1];

    // Registers
    // The register block takes rst_n itself, not its synchronised release, so that a write on
    // the first ckr edge after release is kept. The state machines still wait for the release.
    regs #(
        .RESET_FCW                (RESET_FCW),
        .RESET_CONTROL            (RESET_CONTROL),
        .RESET_ACQ_CYCLES         (RESET_ACQ_CYCLES),
        .RESET_PRESET_BAND        (RESET_PRESET_BAND),
        .RESET_PRESET_FINE        (RESET_PRESET_FINE),
        .RESET_PRESET_GAIN        (RESET_PRESET_GAIN),
        .RESET_PRESET_DITHER_GAIN (RESET_PRESET_DITHER_GAIN),
        .RESET_PRESET_PHASE       (RESET_PRESET_PHASE)
    ) registers (
        .clk                (clk),
        .rst_n              (rst_n),
        .reg_write          (reg_write),
        .reg_address        (reg_address),
        .reg_write_data     (reg_write_data),
        .reg_read_data      (reg_read_data),
        .locked             (locked),
        .lock_lost          (lock_lost),
        .holdover           (holdover),
        .cal_fail           (cal_fail),
        .slip               (slip),
        .state              (state),
        .band               (cb),
        .fine               (fb),
        .fcw_active         (fcw_active),
        .kdco_hz            (kdco_hz),
        .gain               (gain),
        .dither_gain        (dither_gain),
        .fcw                (fcw_register),
        .fcw_written        (fcw_written),
        .enable             (enable),
        .preset_start       (preset_start),
        .dither_enable      (dither_enable),
        .hold_code          (hold_code),
        .acq_cycles         (acq_cycles),
        .preset_band        (preset_band),
        .preset_fine        (preset_fine),
        .preset_gain        (preset_gain),
        .preset_dither_gain (preset_dither_gain),
        .preset_phase       (preset_phase),
        .clear_lock_lost    (clear_lock_lost),
        .word_refused       (word_refused)
    );

    // Sequencer
    // The error is below 1/8 UI in size when its bits from 1/8 UI up are all clear, or all set
    // with some lower bit set.
    assign error_small = phase_error[23:17] == '0 || (phase_error[23:17] == '1 && phase_error[16:0] != '0);

    sequencer #(
        .RESET_BAND (RESET_BAND),
        .RESET_FINE (RESET_FINE)
    ) control (
        .clk            (clk),
        .rst_n          (running),
        .enable         (enable),
        .preset_start   (preset_start),
        .hold_code      (hold_code),
        .fcw_register   (fcw_register),
        .fcw_written    (fcw_written),
        .hold_request   (hold_request),
        .search_done    (search_done),
        .search_fail    (search_fail),
        .estimate_done  (estimate_done),
        .estimate_fail  (estimate_fail),
        .locked         (lock_found),
        .slip           (slip),
        .error_small    (error_small),
        .loop_fine      (loop_fine),
        .word_in_use    (word_in_use),
        .drive_up       (drive_up),
        .drive_down     (drive_down),
        .integral_high  (integral_high),
        .integral_low   (integral_low),
        .loop_band      (loop_band),
        .gain           (gain),
        .state          (state),
        .fcw_active     (fcw_active),
        .from_preset    (from_preset),
        .offset_armed   (offset_armed),
        .search_start   (search_start),
        .search_abort   (search_abort),
        .estimate_start (estimate_start),
        .estimate_abort (estimate_abort),
        .restart        (restart),
        .realign        (realign),
        .freeze         (freeze),
        .learn_allow    (learn_allow),
        .lock_enable    (lock_enable),
        .lock_pause     (lock_pause),
        .spine_dco      (spine_dco),
        .cal_fail       (cal_fail),
        .restore_band   (restore_band),
        .restore_fine   (restore_fine)
    );

    // Search the band, then estimate the gain in it
    band_search search (
        .clk    (clk),
        .rst_n  (running),
        .start  (search_start),
        .abort  (search_abort),
        .valid  (theta_valid),
        .theta  (theta),
        .fcw    (fcw_active),
        .band   (search_band),
        .busy   (search_busy),
        .done   (search_done),
        .fail   (search_fail)
    );

    gain_estimate estimate (
        .clk         (clk),
        .rst_n       (running),
        .start       (estimate_start),
        .abort       (estimate_abort),
        .valid       (theta_valid),
        .theta       (theta),
        .fcw         (fcw_active),
        .fine        (estimate_fine),
        .busy        (estimate_busy),
        .done        (estimate_done),
        .fail        (estimate_fail),
        .gain        (estimate_gain),
        .fine_target (estimate_target),
        .fcw_centre  (estimate_fcw),
        .kdco_hz     (kdco_hz)
    );

    // Choose the loop's start values
    assign select_preset = state == IDLE ? preset_start : from_preset;
    assign loop_band     = select_preset ? preset_band : search_band;
    assign loop_centre   = select_preset ? preset_fine : estimate_target;
    assign loop_gain     = select_preset ? $signed(preset_gain) : estimate_gain;
    assign core_fcw      = state == IDLE ? fcw_register : fcw_active;

    // Loop core
    heist_logic #(
        .LEARN_SHIFT (10)
    ) core (
        .clk                (clk),
        .rst_n              (rst_n),
        .q                  (q),
        .q_lsb              (q_lsb),
        .q_lsb_fall         (q_lsb_fall),
        .rv                 (rv),
        .fcw                (core_fcw),
        .preset_band        (loop_band),
        .preset_fine        (loop_centre),
        .preset_gain        (loop_gain),
        .preset_fcw         (select_preset ? core_fcw : estimate_fcw),
        .preset_dither_gain (preset_dither_gain),
        .preset_phase       (offset_armed ? preset_phase : 24'd0),
        .acq_cycles         (acq_cycles),
        .dither_enable      (dither_enable && !hold_code),
        .freeze             (freeze),
        .restart            (restart),
        .realign            (realign),
        .rollback           (rollback),
        .learn_enable       (learn_allow),
        .slip_enable        (slip_enable),
        .cb                 (core_cb),
        .fb                 (loop_fine),
        .dither             (dither),
        .sw_sel             (core_sw_sel),
        .sw_force           (core_sw_force),
        .phase_error        (phase_error),
        .code_illegal       (core_code_illegal),
        .tracking           (core_tracking),
        .parity             (core_parity),
        .count              (core_count),
        .theta              (theta),
        .dither_gain        (dither_gain),
        .gain               (gain),
        .control            (core_control),
        .drive_up           (drive_up),
        .drive_down         (drive_down),
        .integral_high      (integral_high),
        .integral_low       (integral_low),
        .slip               (slip),
        .word_in_use        (word_in_use),
        .valid              (theta_valid)
    );

    // Detect lock
    // The core's phase error is registered, so a pause lasts one cycle longer here. A slip
    // pauses the detector over the slip and the realign that follows it, so it is no loss.
    assign slip_enable = (state == ACQUIRE || state == TRACK) && !hold_code;

    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            slip_late       <= 1'b0;
            lock_pause_late <= 1'b0;
        end else begin
            slip_late       <= slip;
            lock_pause_late <= lock_pause || slip || slip_late;
        end
    end

    lock_detect lock (
        .clk         (clk),
        .rst_n       (running),
        .enable      (lock_enable),
        .pause       (lock_pause || slip || slip_late || lock_pause_late),
        .clear_lost  (clear_lock_lost),
        .phase_error (phase_error),
        .locked      (lock_found),
        .loss        (loss),
        .lock_lost   (lock_lost)
    );

    // Count reference activity in Gray code, a step every eight ckr cycles
    // A div16 period can be longer than one 16 ns step (up to 28 ns at the slowest code at ss and
    // 125 C) but never as long as four, so the count that div16 samples always differs from the
    // last one when a step has passed and can never alias to a still count. Only one bit moves
    // at a step, so a sample taken during a step reads either value. The watchdog's eight div16
    // cycles outlast a step while the DCO runs below 8 GHz, which every search trial does.
    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            activity_count <= '0;
            activity       <= 2'b00;
        end else begin
            activity_count <= activity_count + 1'b1;
            if (activity_count == 3'd7) activity <= {activity[0], !activity[1]};
        end
    end

    watchdog guard (
        .div16        (div16),
        .rst_n        (rst_n),
        .activity     (activity),
        .restore_band (restore_band),
        .restore_fine (restore_fine),
        .stopped      (stopped),
        .force_dco    (force_dco),
        .hold_band    (hold_band),
        .hold_fine    (hold_fine)
    );

    // Bring the stop into the ckr domain
    // The watchdog can raise stopped at any point of a running ckr cycle when the reference
    // returns inside its count, so the request passes two flops. The DCO code takes the stop at
    // once through the code mux below, and the loop core rolls back the two updates that it made
    // on the edges before the request.
    always_ff @(posedge clk or negedge running) begin
        if (!running) hold_sync <= 3'b000;
        else          hold_sync <= {hold_sync[1:0], stopped};
    end

    assign hold_request = hold_sync[1];
    assign rollback     = hold_sync[1] && !hold_sync[2];

    // Pick the DCO code for the state
    always_comb begin
        case (state)
            IDLE:     {code_band, code_fine} = preset_start ? {preset_band, preset_fine} : {RESET_BAND, RESET_FINE};
            SEARCH:   {code_band, code_fine} = {search_band, SEARCH_FINE};
            ESTIMATE: {code_band, code_fine} = {search_band, estimate_fine};
            ACQUIRE,
            TRACK:    {code_band, code_fine} = {loop_band, loop_fine};
            SWITCH,
            HOLDOVER: {code_band, code_fine} = {restore_band, restore_fine};
            default:  {code_band, code_fine} = {RESET_BAND, RESET_FINE};
        endcase
    end

    // Drive the DCO and the switch
    // While the watchdog holds, the code comes from the div16 domain because ckr has stopped.
    // Only the watchdog forces the switch. In holdover the reference runs again, so the select
    // moves the spine by the switch's handshake.
    assign cb       = stopped ? hold_band : code_band;
    assign fb       = stopped ? hold_fine : code_fine;
    assign sw_sel   = spine_dco || state == HOLDOVER || (state == IDLE && enable && preset_start);
    assign sw_force = force_dco;
    assign holdover = stopped || state == HOLDOVER;
    assign locked   = lock_found && !holdover;

endmodule
