// Sequencer word prediction testbench

module tb_sequencer;

    localparam int TRACK    = 5;
    localparam int SWITCH   = 1;
    localparam int HOLDOVER = 6;
    localparam int IDLE     = 0;
    localparam int DECISION_EDGE = 12;
    localparam logic [18:0] START_WORD = 19'h30000;
    localparam logic signed [23:0] GAIN = -24'sd819200;

    logic        clk = 0;
    logic        rst_n = 0;
    logic        enable = 0;
    logic        preset_start = 0;
    logic [18:0] fcw_register = START_WORD;
    logic        fcw_written = 0;
    logic        hold_request = 0;
    logic        locked = 0;
    logic [6:0]  loop_fine = 7'd64;
    logic        drive_up = 0;
    logic        integral_high = 0;
    logic signed [23:0] gain = GAIN;
    logic [3:0]  state;
    logic [18:0] fcw_active;
    logic [4:0]  restore_band;
    logic [6:0]  restore_fine;
    /* verilator lint_off UNUSEDSIGNAL */
    logic        from_preset, offset_armed, search_start, search_abort, estimate_start, estimate_abort;
    logic        restart, realign, freeze, learn_allow, lock_enable, lock_pause, spine_dco, cal_fail;
    /* verilator lint_on UNUSEDSIGNAL */

    int failures = 0;

    always #5 clk = !clk;

    sequencer dut (
        .clk, .rst_n, .enable, .preset_start, .hold_code(1'b0), .fcw_register, .fcw_written, .hold_request,
        .search_done(1'b0), .search_fail(1'b0), .estimate_done(1'b0), .estimate_fail(1'b0), .locked,
        .slip(1'b0), .error_small(1'b1), .loop_fine, .word_in_use(fcw_active), .drive_up, .drive_down(1'b0),
        .integral_high, .integral_low(1'b0),
        .loop_band(5'd12), .gain, .state, .fcw_active, .from_preset, .offset_armed, .search_start,
        .search_abort, .estimate_start, .estimate_abort, .restart, .realign, .freeze, .learn_allow,
        .lock_enable, .lock_pause, .spine_dco, .cal_fail, .restore_band, .restore_fine
    );

    task automatic check(string name, bit condition, string detail);
        if (condition) $display("PASS %s (%s)", name, detail);
        else begin
            $display("FAIL %s (%s)", name, detail);
            failures++;
        end
    endtask

    // Predict the fine code as a single wide sum, for the expected decision
    function automatic bit in_band(logic [18:0] word, logic [18:0] active, logic signed [23:0] g, logic [6:0] fine);
        longint change;
        longint predicted;
        change = longint'(word) - longint'(active);
        predicted = ((longint'(g) * change + (longint'(1) <<< 26)) >>> 27) + longint'(fine);
        return predicted >= 8 && predicted <= 119;
    endfunction

    function automatic logic [18:0] word_after(real step);
        return 19'(int'(START_WORD) + $rtoi(step * 32768.0));
    endfunction

    // Bring the sequencer to tracking at the start word from the preset
    task automatic to_track();
        rst_n = 0;
        enable = 0;
        preset_start = 0;
        locked = 0;
        hold_request = 0;
        drive_up = 0;
        integral_high = 0;
        loop_fine = 7'd64;
        fcw_register = START_WORD;
        @(negedge clk);
        rst_n = 1;
        enable = 1;
        preset_start = 1;
        @(negedge clk);
        @(negedge clk);
        locked = 1;
        @(negedge clk);
        @(negedge clk);
    endtask

    // Write a word as the register block does, the word and its pulse on the same edge
    task automatic write_word(logic [18:0] word);
        fcw_register = word;
        fcw_written = 1;
        @(negedge clk);
        fcw_written = 0;
    endtask

    // Count the edges until the word is taken or the state leaves tracking
    task automatic wait_decision(logic [18:0] old_word, int limit, output int edges, output bit taken);
        edges = 1;
        taken = 0;
        while (edges <= limit) begin
            if (fcw_active != old_word) begin
                taken = 1;
                return;
            end
            if (state != 4'(TRACK)) return;
            @(negedge clk);
            edges++;
        end
        edges = -1;
    endtask

    initial begin
        int  edges;
        bit  taken;
        logic [18:0] near_word;
        logic [18:0] far_word;
        logic [18:0] other_word;
        near_word  = word_after(0.2);
        far_word   = word_after(0.45);
        other_word = word_after(-0.25);
        $display("tb_sequencer: in-band %0b at +0.2, %0b at +0.45 and %0b at -0.25 from FCW 6.0",
                 in_band(near_word, START_WORD, GAIN, 7'd64), in_band(far_word, START_WORD, GAIN, 7'd64),
                 in_band(other_word, START_WORD, GAIN, 7'd64));

        // Take an in-band word, and leave for a far one, on the same edge
        to_track();
        write_word(near_word);
        wait_decision(START_WORD, 40, edges, taken);
        check("in_band_taken", taken && edges == DECISION_EDGE && fcw_active == near_word && state == 4'(TRACK),
              $sformatf("taken %0b on edge %0d after the write, state %0d", taken, edges, state));
        to_track();
        write_word(far_word);
        wait_decision(START_WORD, 40, edges, taken);
        check("out_of_band_switch", !taken && edges == DECISION_EDGE && state == 4'(SWITCH),
              $sformatf("taken %0b, state %0d on edge %0d after the write", taken, state, edges));

        // Judge the fine code of the decision's cycle
        for (int fine = 0; fine < 128; fine += 7) begin
            to_track();
            write_word(near_word);
            repeat (DECISION_EDGE - 2) @(negedge clk);
            loop_fine = 7'(fine);
            @(negedge clk);
            check($sformatf("fine_of_decision_%0d", fine),
                  (fcw_active == near_word) == in_band(near_word, START_WORD, GAIN, 7'(fine)) &&
                  (state == 4'(SWITCH)) != in_band(near_word, START_WORD, GAIN, 7'(fine)),
                  $sformatf("fine %0d, word taken %0b, state %0d", fine, fcw_active == near_word, state));
        end

        // A newer write on each cycle of a prediction replaces it
        $display("tb_sequencer: newer writes on each cycle of a prediction");
        for (int cycle = 1; cycle < DECISION_EDGE; cycle++) begin
            bit early;
            to_track();
            write_word(far_word);
            early = 0;
            repeat (cycle - 1) begin
                if (fcw_active != START_WORD || state != 4'(TRACK)) early = 1;
                @(negedge clk);
            end
            write_word(near_word);
            wait_decision(START_WORD, 40, edges, taken);
            check($sformatf("newer_in_band_on_cycle_%0d", cycle),
                  !early && taken && edges == DECISION_EDGE && fcw_active == near_word && state == 4'(TRACK),
                  $sformatf("first word judged %0b, newer taken %0b on edge %0d after its write, state %0d",
                            early, taken, edges, state));

            to_track();
            write_word(near_word);
            repeat (cycle - 1) @(negedge clk);
            write_word(far_word);
            wait_decision(START_WORD, 40, edges, taken);
            check($sformatf("newer_out_of_band_on_cycle_%0d", cycle),
                  !taken && edges == DECISION_EDGE && state == 4'(SWITCH),
                  $sformatf("taken %0b, state %0d on edge %0d after the newer write", taken, state, edges));

            to_track();
            write_word(near_word);
            repeat (cycle - 1) @(negedge clk);
            write_word(START_WORD);
            wait_decision(START_WORD, 40, edges, taken);
            check($sformatf("write_back_on_cycle_%0d", cycle), !taken && edges < 0 && state == 4'(TRACK),
                  $sformatf("taken %0b, state %0d, edge %0d", taken, state, edges));
        end

        // Leaving tracking on each cycle of a prediction drops it
        $display("tb_sequencer: holdover, disable and saturation on each cycle of a prediction");
        for (int cycle = 1; cycle < DECISION_EDGE; cycle++) begin
            to_track();
            write_word(near_word);
            repeat (cycle - 1) @(negedge clk);
            hold_request = 1;
            repeat (20) @(negedge clk);
            check($sformatf("holdover_on_cycle_%0d", cycle), state == 4'(HOLDOVER) && fcw_active == START_WORD,
                  $sformatf("state %0d, word %h", state, fcw_active));
            hold_request = 0;
            for (int i = 0; i < 100 && state != 4'(TRACK); i++) @(negedge clk);
            wait_decision(START_WORD, 40, edges, taken);
            check($sformatf("resumed_prediction_on_cycle_%0d", cycle), taken && edges == DECISION_EDGE + 1,
                  $sformatf("taken %0b on edge %0d from the return to tracking", taken, edges));

            to_track();
            write_word(near_word);
            repeat (cycle - 1) @(negedge clk);
            enable = 0;
            repeat (20) @(negedge clk);
            check($sformatf("disable_on_cycle_%0d", cycle), state == 4'(IDLE) && fcw_active == START_WORD,
                  $sformatf("state %0d, word %h", state, fcw_active));

            // Drive into the upper rail so that the saturation lands on the cycle
            to_track();
            loop_fine = 7'd127;
            drive_up = 1;
            integral_high = 1;
            repeat (64 - cycle) @(negedge clk);
            write_word(word_after(0.1));
            while (state == 4'(TRACK) && fcw_active == START_WORD) @(negedge clk);
            check($sformatf("saturation_on_cycle_%0d", cycle), state == 4'(SWITCH) && fcw_active == START_WORD,
                  $sformatf("state %0d, word %h", state, fcw_active));
            drive_up = 0;
            integral_high = 0;
        end

        // Keep the band on a rail that only the proportional path reaches
        // The drive lasts the sequencer's 64 cycles while the integral's own code stays clear of
        // the rail, as after a phase step, and the rail counts once the integral reaches it too.
        to_track();
        loop_fine = 7'd127;
        drive_up = 1;
        repeat (100) @(negedge clk);
        check("rail_kick_kept", state == 4'(TRACK), $sformatf("state %0d after 100 cycles", state));
        integral_high = 1;
        @(negedge clk);
        @(negedge clk);
        check("rail_with_integral_leaves", state == 4'(SWITCH), $sformatf("state %0d", state));

        $display("tb_sequencer: %0d failed", failures);
        $finish;
    end

endmodule
