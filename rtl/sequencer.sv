// Start-up and band-change sequencer

module sequencer #(
    parameter logic [4:0] RESET_BAND      = 5'd24,
    parameter logic [6:0] RESET_FINE      = 7'd64,
    parameter int         SWITCH_CYCLES   = 4,
    parameter int         RESUME_CYCLES   = 16,
    parameter int         DRIVE_CYCLES    = 64,
    parameter int         LEARN_PAUSE     = 64,
    parameter int         ACQUIRE_LIMIT   = 255,
    parameter int         FINE_GUARD      = 8,
    parameter int         GAIN_WIDTH      = 24,
    parameter int         GAIN_FRACTION   = 12
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic                         enable,
    input  logic                         preset_start,
    input  logic                         hold_code,
    input  logic [18:0]                  fcw_register,
    input  logic                         fcw_written,
    input  logic                         hold_request,
    input  logic                         search_done,
    input  logic                         search_fail,
    input  logic                         estimate_done,
    input  logic                         estimate_fail,
    input  logic                         locked,
    input  logic                         slip,
    input  logic                         error_small,
    input  logic [6:0]                   loop_fine,
    input  logic [18:0]                  word_in_use,
    input  logic                         drive_up,
    input  logic                         drive_down,
    input  logic                         integral_high,
    input  logic                         integral_low,
    input  logic [4:0]                   loop_band,
    input  logic signed [GAIN_WIDTH-1:0] gain,
    output logic [3:0]                   state,
    output logic [18:0]                  fcw_active,
    output logic                         from_preset,
    output logic                         offset_armed,
    output logic                         search_start,
    output logic                         search_abort,
    output logic                         estimate_start,
    output logic                         estimate_abort,
    output logic                         restart,
    output logic                         realign,
    output logic                         freeze,
    output logic                         learn_allow,
    output logic                         lock_enable,
    output logic                         lock_pause,
    output logic                         spine_dco,
    output logic                         cal_fail,
    output logic [4:0]                   restore_band,
    output logic [6:0]                   restore_fine
);

    localparam logic [3:0] IDLE     = 4'd0;
    localparam logic [3:0] SWITCH   = 4'd1;
    localparam logic [3:0] SEARCH   = 4'd2;
    localparam logic [3:0] ESTIMATE = 4'd3;
    localparam logic [3:0] ACQUIRE  = 4'd4;
    localparam logic [3:0] TRACK    = 4'd5;
    localparam logic [3:0] HOLDOVER = 4'd6;
    localparam logic [3:0] FAIL     = 4'd7;

    localparam int PRODUCT_WIDTH = GAIN_WIDTH + 2;
    localparam int ROUND_SHIFT   = GAIN_FRACTION + 15 - 20;
    localparam logic [3:0] LAST_STEP = 4'd10;

    logic [7:0]  wait_count;
    logic [6:0]  pause_count;
    logic [6:0]  drive_count;
    logic        word_locked;
    logic        word_waiting;
    logic        word_settled;
    logic        predicting;
    logic [3:0]  step;
    logic [18:0] word_next;
    logic signed [GAIN_WIDTH-1:0]    gain_held;
    logic        operand_load;
    logic [19:0] word_wide;
    logic [19:0] active_wide;
    logic [1:0]  word_pair;
    logic [1:0]  active_pair;
    logic [2:0]  change_pair;
    logic        borrow;
    logic        change_high;
    logic        change_low;
    logic        digit_one;
    logic        digit_two;
    logic        digit_negative;
    logic        booth_one;
    logic        booth_two;
    logic        booth_negative;
    logic signed [PRODUCT_WIDTH-1:0] multiple;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [PRODUCT_WIDTH-1:0] product_sum;
    /* verilator lint_on UNUSEDSIGNAL */
    logic signed [GAIN_WIDTH-1:0]    product;
    logic        fine_in_range;
    logic signed [9:0]               fine_predicted;
    logic        word_in_band;
    logic        saturated;
    logic        loop_running;
    logic        resume_time;
    logic [10:0] fine_sum;
    logic [3:0]  sum_count;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [10:0] fine_rounded;
    /* verilator lint_on UNUSEDSIGNAL */
    logic        resume_track;
    logic        search_taken;
    logic        estimate_taken;
    logic        acquire_timeout;
    logic        calibration_failed;
    logic        retried;

    // Judge a new word only once the last one is in use
    assign word_settled = word_in_use == fcw_active;
    assign word_waiting = fcw_register != fcw_active && word_settled;

    // Form the word change two bits a step, by a serial subtract
    // The word is latched and the active word cannot move during a prediction, so both are read
    // a bit pair at a time. Bit 19 of both is zero, which makes the change a 20-bit signed value.
    // Each step forms the next step's pair, and the load forms the first one from the register.
    assign operand_load = !predicting || fcw_written;
    assign word_wide    = {3'b000, word_next[18:2]};
    assign active_wide  = {3'b000, fcw_active[18:2]};
    assign word_pair    = operand_load ? fcw_register[1:0] : word_wide[{step, 1'b0} +: 2];
    assign active_pair  = operand_load ? fcw_active[1:0] : active_wide[{step, 1'b0} +: 2];
    assign change_pair  = {1'b0, word_pair} - {1'b0, active_pair} - 3'(borrow && !operand_load);
    assign change_low   = change_high && !operand_load;

    // Recode the change pair to a radix-4 Booth digit for the next step
    assign digit_one      = change_pair[0] ^ change_low;
    assign digit_two      = (change_pair[1] && !change_pair[0] && !change_low) ||
                            (!change_pair[1] && change_pair[0] && change_low);
    assign digit_negative = change_pair[1] && !(change_pair[0] && change_low);
    assign multiple       = booth_two ? PRODUCT_WIDTH'(gain_held) <<< 1 :
                            booth_one ? PRODUCT_WIDTH'(gain_held) : '0;

    // Add the digit's multiple of G and drop two product bits a step
    // After ten steps the product holds gain * change / 2^20 rounded down. The bits dropped only
    // lie below the rounding point, so the rounded fine change is the product's bits 14 to 7
    // plus its bit 6.
    assign product_sum = PRODUCT_WIDTH'(product) + (booth_negative ? ~multiple : multiple) +
                         PRODUCT_WIDTH'(booth_negative);

    // Add the live fine code and test the guard
    assign fine_in_range  = product[GAIN_WIDTH-1:ROUND_SHIFT+7] == '0 ||
                            product[GAIN_WIDTH-1:ROUND_SHIFT+7] == '1;
    assign fine_predicted = 10'(signed'(product[ROUND_SHIFT+7:ROUND_SHIFT])) +
                            10'({1'b0, loop_fine}) + 10'(product[ROUND_SHIFT-1]);
    assign word_in_band   = fine_in_range && fine_predicted >= $signed(10'(FINE_GUARD)) &&
                            fine_predicted <= $signed(10'(127 - FINE_GUARD));

    // Take a rail as saturation only after the integral path has driven towards it for a while
    // The proportional path and the dither put single codes on a rail at a band edge, but only a
    // demand that the rail cannot meet keeps the mean phase error on one side. A 0.75 UI reference
    // step also sets the drive, for up to about 60 cycles, so a shorter drive does not count. Its
    // proportional kick can reach a rail while the drive from acquisition is still set, so the
    // integral's own code must lie within the guard of that rail as well.
    assign saturated = drive_count == 7'(DRIVE_CYCLES) &&
                       ((loop_fine == 7'd127 && drive_up && integral_high) ||
                        (loop_fine == 7'd0 && drive_down && integral_low));

    // Take a search or estimate result only from the run that this state started
    // A run that is restarted or left is aborted, and the done of the cycle on which a restart is
    // issued may still be the old run's, so it is not taken either.
    assign search_taken   = state == SEARCH && search_done && !search_start;
    assign estimate_taken = state == ESTIMATE && estimate_done && !estimate_start;
    assign search_abort   = state != SEARCH;
    assign estimate_abort = state != ESTIMATE;

    // Retry a failed calibration once before the fail state
    assign acquire_timeout    = state == ACQUIRE && !from_preset && !locked && wait_count == 8'(ACQUIRE_LIMIT);
    assign calibration_failed = (search_taken && search_fail) || (estimate_taken && estimate_fail) || acquire_timeout;

    // Start from the presets straight out of reset, or on the first enable
    assign restart = (state == IDLE && enable && preset_start && !hold_request) ||
                     (estimate_taken && !estimate_fail && !fcw_written && !hold_request);

    // Leave holdover after 16 cycles of reference
    // Tracking resumes only in a band that was locked. RR is set to thetaV by the realign on the
    // way out, while the filter is still frozen, and the integrator is kept. A word written in
    // the meantime is then taken by tracking as any other word.
    assign resume_time  = state == HOLDOVER && !hold_request && wait_count == 8'(RESUME_CYCLES - 1);
    assign resume_track = enable && !cal_fail && (word_locked || from_preset);
    assign realign      = resume_time && resume_track;

    assign loop_running = state == ACQUIRE || state == TRACK;
    assign fine_rounded = fine_sum + 11'd8 + 11'(loop_fine);
    assign freeze       = hold_code || hold_request || !loop_running;
    assign lock_enable  = (loop_running || state == HOLDOVER) && !hold_code;
    assign lock_pause   = state == HOLDOVER || hold_request || realign;
    assign learn_allow  = state == TRACK && locked && error_small && pause_count == '0;

    // Load the operands until a prediction starts, then step the product
    // The load does not wait for the word test, which keeps that test off the wide enables. A
    // newer write loads again in the cycle that restarts the prediction.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step           <= '0;
            word_next      <= '0;
            gain_held      <= '0;
            product        <= '0;
            borrow         <= 1'b0;
            change_high    <= 1'b0;
            booth_one      <= 1'b0;
            booth_two      <= 1'b0;
            booth_negative <= 1'b0;
        end else if (operand_load || step != LAST_STEP) begin
            step           <= operand_load ? '0 : step + 1'b1;
            product        <= operand_load ? '0 : product_sum[PRODUCT_WIDTH-1:2];
            borrow         <= change_pair[2];
            change_high    <= change_pair[1];
            booth_one      <= digit_one;
            booth_two      <= digit_two;
            booth_negative <= digit_negative;
            if (operand_load) begin
                word_next <= fcw_register;
                gain_held <= gain;
            end
        end
    end

    // Search again with the same word after a first failure, else stop on fref with cal_fail
    task automatic retry_or_fail();
        if (!retried) begin
            state      <= SWITCH;
            wait_count <= '0;
            retried    <= 1'b1;
        end else begin
            state    <= FAIL;
            cal_fail <= 1'b1;
        end
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            fcw_active     <= '0;
            from_preset    <= 1'b0;
            search_start   <= 1'b0;
            estimate_start <= 1'b0;
            offset_armed   <= 1'b0;
            spine_dco      <= 1'b0;
            cal_fail       <= 1'b0;
            retried        <= 1'b0;
            wait_count     <= '0;
            pause_count    <= '0;
            drive_count    <= '0;
            word_locked    <= 1'b0;
            restore_band   <= RESET_BAND;
            restore_fine   <= RESET_FINE;
            fine_sum       <= '0;
            sum_count      <= '0;
            predicting     <= 1'b0;
        end else begin
            search_start   <= 1'b0;
            estimate_start <= 1'b0;
            if (slip)                   pause_count <= 7'(LEARN_PAUSE);
            else if (pause_count != '0) pause_count <= pause_count - 1'b1;
            if (fcw_written) retried <= 1'b0;

            // Drop a prediction once the state leaves tracking
            if (state != TRACK || saturated || hold_request || !enable) predicting <= 1'b0;

            // Time the drive in tracking
            if (state != TRACK || (!drive_up && !drive_down)) drive_count <= '0;
            else if (drive_count != 7'(DRIVE_CYCLES))       drive_count <= drive_count + 1'b1;

            // Keep the last locked code for holdover, as the mean of 16 tracking cycles
            // The mean leaves out the proportional path's cycle-to-cycle steps, so holdover
            // runs at the average locked frequency and resumes without a kick.
            if (state == TRACK && locked && !hold_request && !hold_code) begin
                sum_count <= sum_count + 1'b1;
                if (sum_count == 4'd15) begin
                    restore_band <= loop_band;
                    restore_fine <= fine_rounded[10:4];
                    fine_sum     <= '0;
                end else begin
                    fine_sum <= fine_sum + 11'(loop_fine);
                end
            end else begin
                sum_count <= '0;
                fine_sum  <= '0;
            end

            // Enter holdover from any state while the reference is missing
            // A disable returns every state to idle, except while the reference is still away,
            // where the spine must stay on the DCO.
            if (hold_request && state != HOLDOVER) begin
                state      <= HOLDOVER;
                wait_count <= '0;
            end else if (!enable && state != IDLE && !hold_request) begin
                state        <= IDLE;
                wait_count   <= '0;
                spine_dco    <= 1'b0;
                offset_armed <= 1'b0;
                cal_fail     <= 1'b0;
                retried      <= 1'b0;
            end else begin
                case (state)
                    // Keep the spine on the reference until a start
                    IDLE: begin
                        spine_dco <= 1'b0;
                        if (enable && preset_start) begin
                            state       <= ACQUIRE;
                            fcw_active  <= fcw_register;
                            from_preset  <= 1'b1;
                            offset_armed <= 1'b1;
                            spine_dco    <= 1'b1;
                            pause_count <= 7'(LEARN_PAUSE);
                        end else if (enable) begin
                            state      <= SWITCH;
                            wait_count <= '0;
                        end
                    end

                    // Move the spine to fref, then latch the word and search
                    SWITCH: begin
                        spine_dco  <= 1'b0;
                        wait_count <= wait_count + 1'b1;
                        if (wait_count == 8'(SWITCH_CYCLES - 1)) begin
                            state        <= SEARCH;
                            fcw_active   <= fcw_register;
                            from_preset  <= 1'b0;
                            offset_armed <= 1'b0;
                            word_locked  <= 1'b0;
                            search_start <= 1'b1;
                        end
                    end

                    // A new word restarts the search until the spine is back on the DCO
                    SEARCH, ESTIMATE: begin
                        if (fcw_written) begin
                            state        <= SEARCH;
                            fcw_active   <= fcw_register;
                            search_start <= 1'b1;
                        end else if (calibration_failed) begin
                            retry_or_fail();
                        end else if (search_taken) begin
                            state          <= ESTIMATE;
                            estimate_start <= 1'b1;
                        end else if (estimate_taken) begin
                            state       <= ACQUIRE;
                            wait_count  <= '0;
                            pause_count <= 7'(LEARN_PAUSE);
                        end
                    end

                    // Acquire, then move the spine back once locked
                    ACQUIRE: begin
                        if (!from_preset && fcw_written) begin
                            state        <= SEARCH;
                            fcw_active   <= fcw_register;
                            search_start <= 1'b1;
                        end else if (locked) begin
                            state       <= TRACK;
                            spine_dco   <= 1'b1;
                            word_locked <= 1'b1;
                            retried     <= 1'b0;
                        end else if (acquire_timeout) begin
                            retry_or_fail();
                        end else if (!from_preset) begin
                            wait_count <= wait_count + 1'b1;
                        end
                    end

                    // Follow in-band words, and leave the band on a far word or saturation
                    // A slip is mended in place by the realign and a loss of lock by the loop,
                    // because the band still reaches the word. Only a rail that the loop keeps
                    // driving into shows a frequency that the band cannot reach. A new word is
                    // judged only once the last one is in use, because the code that predicts it
                    // moves only then.
                    TRACK: begin
                        if (saturated) begin
                            state      <= SWITCH;
                            wait_count <= '0;
                        end else if (word_waiting && (!predicting || fcw_written)) begin
                            predicting <= 1'b1;
                        end else if (predicting && (fcw_written || !word_settled)) begin
                            predicting <= 1'b0;
                        end else if (predicting && step == LAST_STEP) begin
                            predicting <= 1'b0;
                            if (word_in_band) begin
                                fcw_active  <= word_next;
                                pause_count <= 7'(LEARN_PAUSE);
                            end else begin
                                state      <= SWITCH;
                                wait_count <= '0;
                            end
                        end
                    end

                    HOLDOVER: begin
                        wait_count <= hold_request ? '0 : wait_count + 1'b1;
                        if (resume_time) begin
                            wait_count   <= '0;
                            offset_armed <= 1'b0;
                            pause_count  <= 7'(LEARN_PAUSE);
                            if (cal_fail)                   state <= FAIL;
                            else if (!resume_track)         state <= SWITCH;
                            else if (from_preset && !word_locked) state <= ACQUIRE;
                            else                            state <= TRACK;
                        end
                    end

                    // Stay on fref until a word is written, even the same one, or a disable
                    FAIL: begin
                        spine_dco <= 1'b0;
                        retried   <= 1'b0;
                        if (fcw_written) begin
                            state        <= SEARCH;
                            fcw_active   <= fcw_register;
                            search_start <= 1'b1;
                            cal_fail     <= 1'b0;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
