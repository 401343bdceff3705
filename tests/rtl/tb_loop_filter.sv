// Loop filter testbench

module tb_loop_filter;

    localparam real PHASE_UI = 2.0 ** 20;
    localparam real CONTROL_UNIT = 2.0 ** 30;
    localparam int  GAIN_FRACTION = 12;

    logic               clk = 0;
    logic               rst_n = 0;
    logic               update = 0;
    logic               clear = 0;
    logic               rollback = 0;
    logic               tracking = 0;
    logic signed [23:0] phase_error = 0;
    logic signed [19:0] fcw_step = 0;
    logic signed [23:0] gain = -24'sd1204706;
    logic signed [23:0] step_gain;
    assign step_gain = gain;
    logic [6:0]         fine_center = 7'd64;
    logic signed [43:0] control;
    logic [6:0]         fine_code;
    logic               fine_loaded;
    logic               drive_up;
    logic               drive_down;
    int                 failures = 0;

    loop_filter dut (.*);

    task automatic check(string name, bit condition);
        if (condition) $display("PASS %s", name);
        else begin
            $display("FAIL %s (control %f fine %0d)", name, control / CONTROL_UNIT, fine_code);
            failures++;
        end
    endtask

    // Scale an FCW-unit control word to fine LSB with the gain in use
    function automatic logic signed [43:0] scaled(logic signed [43:0] value);
        return 44'((68'(gain) * 68'(value)) >>> GAIN_FRACTION);
    endfunction

    function automatic bit near(logic signed [43:0] value, logic signed [43:0] expected);
        return value - expected <= 44'sd2 && expected - value <= 44'sd2;
    endfunction

    task automatic tick();
        #1 clk = 1;
        #1 clk = 0;
    endtask

    initial begin
        logic signed [43:0] earlier;
        logic [6:0]         fine_before;
        logic signed [23:0] drive_held;

        #1 rst_n = 1;

        // Acquisition gear known answer
        $display("loop_filter: acquisition gear");
        update = 1;
        phase_error = 24'sd524288;
        #1;
        check("acquire_control", control == scaled(44'sd134217728) + scaled(44'sd4194304));
        tick();
        check("acquire_fine_code", fine_code == 7'd26 && fine_loaded);

        // Change gear with a steady error
        $display("loop_filter: bumpless gear change");
        earlier = control;
        tick();
        tracking = 1;
        #1;
        check("gear_change_continuous", near(control - earlier, scaled(44'sd524288)));
        tick();
        #1 earlier = control;
        tick();
        #1;
        check("tracking_integral_step", near(control - earlier, scaled(44'sd524288)));

        // Step FCW by +0.2 from a cleared filter
        $display("loop_filter: feed-forward");
        rst_n = 0;
        phase_error = 0;
        #1 rst_n = 1;
        tick();
        #1 earlier = control;
        fine_before = fine_code;
        fcw_step = 20'sd6554;
        #1;
        check("feed_forward_through_gain", near(control - earlier, scaled(44'sd6554 <<< 15)));
        tick();
        fcw_step = 0;
        $display("  fine code %0d -> %0d", fine_before, fine_code);
        check("feed_forward_fine_move", int'(fine_code) - int'(fine_before) inside {[-60:-58]});

        // Hold the code while frozen
        $display("loop_filter: freeze");
        update = 0;
        fine_before = fine_code;
        phase_error = 24'sd2097152;
        tick();
        tick();
        check("freeze_holds_fine", fine_code == fine_before);
        phase_error = 0;
        update = 1;
        #1;
        check("freeze_holds_integral", near(control, earlier + scaled(44'sd6554 <<< 15)));

        // Change the gain with the integral away from zero
        $display("loop_filter: bumpless gain change");
        fine_before = fine_code;
        gain = -24'sd1000000;
        tick();
        check("gain_change_holds_fine", fine_code == fine_before);
        gain = -24'sd1204706;
        tick();
        check("gain_change_back_holds_fine", fine_code == fine_before);

        // Saturate at the ends of the bank
        $display("loop_filter: saturation");
        fcw_step = 20'sd65536;
        tick();
        check("saturate_low", fine_code == 7'd0);
        fcw_step = -20'sd131072;
        tick();
        check("saturate_high", fine_code == 7'd127);

        // Hold the integral on the rail while the error pushes into it, and let it leave
        $display("loop_filter: no wind-up at a rail");
        fcw_step = 0;
        phase_error = -24'sd524288;
        tick();
        #1 earlier = dut.integral;
        repeat (4) tick();
        check("rail_holds_integral", dut.integral == earlier && fine_code == 7'd127);
        phase_error = 24'sd524288;
        tick();
        check("rail_released", dut.integral < earlier);
        phase_error = 0;

        // Average the phase error into the drive flags
        // A steady -1/16 UI crosses the 1/32 UI threshold on the sixth update, because
        // 1 - (7/8)^5 is below one half and 1 - (7/8)^6 above it.
        $display("loop_filter: drive average");
        fcw_step = 0;
        clear = 1;
        tick();
        clear = 0;
        tracking = 1;
        gain = -24'sd1204706;
        phase_error = -24'sd65536;
        repeat (5) tick();
        check("drive_quiet_after_five", !drive_up && !drive_down);
        tick();
        check("drive_up_after_six", drive_up && !drive_down);

        // The direction in fine LSB follows the sign of the gain
        gain = 24'sd1204706;
        #1;
        check("drive_down_with_positive_gain", drive_down && !drive_up);
        gain = -24'sd1204706;

        // Hold the average while frozen, then reverse the error after twelve updates
        // From -0.0499 UI a steady +1/16 UI clears the drive on the second update and crosses
        // +1/32 UI on the tenth.
        repeat (6) tick();
        update = 0;
        phase_error = 24'sd65536;
        repeat (8) tick();
        check("drive_held_while_frozen", drive_up);
        update = 1;
        tick();
        check("drive_up_after_one_reversed", drive_up && !drive_down);
        tick();
        check("drive_quiet_after_two_reversed", !drive_up && !drive_down);
        repeat (7) tick();
        check("drive_quiet_after_nine_reversed", !drive_up && !drive_down);
        tick();
        check("drive_down_after_ten_reversed", drive_down && !drive_up);

        // Roll back the two updates before a hold request
        $display("loop_filter: rollback");
        update = 0;
        tick();
        tick();
        earlier = dut.integral;
        fine_before = fine_code;
        drive_held = dut.drive;
        update = 1;
        phase_error = 24'sd262144;
        tick();
        phase_error = -24'sd131072;
        tick();
        update = 0;
        check("updates_move_the_filter", dut.integral != earlier && dut.drive != drive_held);
        rollback = 1;
        tick();
        rollback = 0;
        check("rollback_restores_the_filter", dut.integral == earlier && fine_code == fine_before && dut.drive == drive_held);
        tick();
        tick();
        check("rollback_stays", dut.integral == earlier && fine_code == fine_before);

        // Clear with the presets
        clear = 1;
        tick();
        clear = 0;
        check("drive_cleared", !drive_up && !drive_down);

        $display("loop_filter: %0d failures", failures);
        $finish;
    end

endmodule
