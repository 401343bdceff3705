// Loop filter testbench

module tb_loop_filter;

    localparam real ERROR_UI = 2.0 ** 8;
    localparam real CONTROL_UNIT = 2.0 ** 16;
    localparam real GAIN_UNIT = 2.0 ** 12;
    // Coefficient rounding moves a product by under a thousandth of an LSB at these errors
    localparam real TOLERANCE_LSB = 0.005;

    logic               clk = 0;
    logic               rst_n = 0;
    logic               update = 0;
    logic               clear = 0;
    logic               rollback = 0;
    logic               tracking = 0;
    logic signed [11:0] phase_error = 0;
    logic               commit = 0;
    logic signed [25:0] feed_forward = 0;
    logic signed [23:0] gain_upcoming = -24'sd1204706;
    logic [6:0]         fine_center = 7'd64;
    logic signed [29:0] control;
    logic [6:0]         fine_code;
    logic               fine_loaded;
    logic               drive_up;
    logic               drive_down;
    logic               integral_high;
    logic               integral_low;
    int                 failures = 0;

    loop_filter dut (.*);

    task automatic check(string name, bit condition);
        if (condition) $display("PASS %s", name);
        else begin
            $display("FAIL %s (control %f LSB, fine %0d)", name, real'(control) / CONTROL_UNIT, fine_code);
            failures++;
        end
    endtask

    // Expected filter terms in fine LSB, from the gain in LSB per UI and the error in UI
    function automatic real gain_lsb();
        return real'(gain_upcoming) / GAIN_UNIT;
    endfunction

    function automatic real proportional_lsb(real error_ui, int alpha);
        return gain_lsb() * error_ui * real'(alpha) / 256.0;
    endfunction

    function automatic real integral_step_lsb(real error_ui, int rho_shift);
        return gain_lsb() * error_ui / (2.0 ** rho_shift);
    endfunction

    function automatic real lsb(logic signed [29:0] value);
        return real'(value) / CONTROL_UNIT;
    endfunction

    function automatic bit near(real value, real expected);
        return value - expected <= TOLERANCE_LSB && expected - value <= TOLERANCE_LSB;
    endfunction

    task automatic tick();
        #1 clk = 1;
        #1 clk = 0;
    endtask

    initial begin
        logic signed [29:0] earlier;
        logic signed [25:0] integral_held;
        logic [6:0]         fine_before;
        logic signed [14:0] drive_held;
        real                expected;

        // Load the coefficients of the gain before the first update
        #1 rst_n = 1;
        tick();

        // Acquisition gear known answer
        // At -294.1 LSB per UI and 0.5 UI, P is -36.76 LSB and the step -1.149 LSB.
        $display("loop_filter: acquisition gear");
        update = 1;
        phase_error = 12'sd128;
        #1;
        expected = proportional_lsb(0.5, 64) + integral_step_lsb(0.5, 7);
        check("acquire_control", near(lsb(control), expected));
        tick();
        check("acquire_fine_code", fine_code == 7'd26 && fine_loaded);

        // Change gear with a steady error
        $display("loop_filter: bumpless gear change");
        earlier = control;
        tick();
        tracking = 1;
        #1;
        check("gear_change_continuous", near(lsb(control - earlier), integral_step_lsb(0.5, 10)));
        tick();
        #1 earlier = control;
        tick();
        #1;
        check("tracking_integral_step", near(lsb(control - earlier), integral_step_lsb(0.5, 10)));
        check("tracking_proportional", near(lsb(control) - lsb(30'(dut.integral)) - integral_step_lsb(0.5, 10),
                                            proportional_lsb(0.5, 23)));

        // Add a committed feed-forward step of -58.82 LSB to a cleared filter
        $display("loop_filter: feed-forward");
        rst_n = 0;
        phase_error = 0;
        #1 rst_n = 1;
        tick();
        tick();
        #1 earlier = control;
        fine_before = fine_code;
        feed_forward = -26'sd3854852;
        #1;
        check("feed_forward_needs_commit", control == earlier);
        commit = 1;
        #1;
        check("feed_forward_added", control - earlier == 30'(feed_forward));
        tick();
        commit = 0;
        feed_forward = 0;
        $display("  fine code %0d -> %0d", fine_before, fine_code);
        check("feed_forward_fine_move", int'(fine_code) - int'(fine_before) == -59);

        // Hold the code while frozen
        $display("loop_filter: freeze");
        update = 0;
        fine_before = fine_code;
        integral_held = dut.integral;
        phase_error = 12'sd512;
        tick();
        tick();
        check("freeze_holds_fine", fine_code == fine_before);
        check("freeze_holds_integral", dut.integral == integral_held);
        phase_error = 0;
        update = 1;

        // Change the gain with the integral away from zero
        $display("loop_filter: bumpless gain change");
        fine_before = fine_code;
        gain_upcoming = -24'sd1000000;
        tick();
        tick();
        check("gain_change_holds_fine", fine_code == fine_before && dut.integral == integral_held);
        gain_upcoming = -24'sd1204706;
        tick();
        tick();
        check("gain_change_back_holds_fine", fine_code == fine_before);

        // Saturate at the ends of the bank, with the integral held at 256 LSB
        $display("loop_filter: saturation");
        commit = 1;
        feed_forward = -26'sd19660800;
        tick();
        check("saturate_low", fine_code == 7'd0 && dut.integral == -26'sd16777216);
        check("integral_low_flag", !integral_high && integral_low);
        feed_forward = 26'sd33554431;
        tick();
        check("saturate_high", fine_code == 7'd127 && dut.integral == 26'sd16777215);
        commit = 0;
        feed_forward = 0;
        tick();
        check("integral_high_flag", integral_high && !integral_low);

        // Hold the integral on the rail while the error pushes into it, and let it leave
        $display("loop_filter: no wind-up at a rail");
        phase_error = -12'sd128;
        tick();
        #1 integral_held = dut.integral;
        repeat (4) tick();
        check("rail_holds_integral", dut.integral == integral_held && fine_code == 7'd127);
        phase_error = 12'sd128;
        tick();
        check("rail_released", dut.integral < integral_held);
        phase_error = 0;

        // Flag the integral's code only within eight codes of a rail
        $display("loop_filter: integral flags");
        clear = 1;
        tick();
        clear = 0;
        commit = 1;
        feed_forward = 26'sd3538944;
        tick();
        commit = 0;
        feed_forward = 0;
        tick();
        check("integral_118_not_high", fine_code == 7'd118 && !integral_high && !integral_low);
        commit = 1;
        feed_forward = 26'sd65536;
        tick();
        commit = 0;
        feed_forward = 0;
        tick();
        check("integral_119_high", fine_code == 7'd119 && integral_high && !integral_low);

        // Average the phase error into the drive flags
        // A steady -1/16 UI crosses the 1/32 UI threshold on the sixth update: the average, in
        // 2^-11 UI and rounded down each update, reads -64 after five and -72 after six.
        $display("loop_filter: drive average");
        clear = 1;
        tick();
        clear = 0;
        tracking = 1;
        phase_error = -12'sd16;
        repeat (5) tick();
        check("drive_quiet_after_five", !drive_up && !drive_down);
        tick();
        check("drive_up_after_six", drive_up && !drive_down);

        // The direction in fine LSB follows the sign of the gain
        update = 0;
        gain_upcoming = 24'sd1204706;
        tick();
        check("drive_down_with_positive_gain", drive_down && !drive_up);
        gain_upcoming = -24'sd1204706;
        tick();
        update = 1;

        // Hold the average while frozen, then reverse the error after twelve updates
        // From -105 a steady +1/16 UI reads -76 after one update, -51 after two, 56 after nine
        // and 65 after ten.
        repeat (6) tick();
        update = 0;
        phase_error = 12'sd16;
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
        integral_held = dut.integral;
        fine_before = fine_code;
        drive_held = dut.drive;
        update = 1;
        phase_error = 12'sd64;
        tick();
        phase_error = -12'sd32;
        tick();
        update = 0;
        check("updates_move_the_filter", dut.integral != integral_held && dut.drive != drive_held);
        rollback = 1;
        tick();
        rollback = 0;
        check("rollback_restores_the_filter", dut.integral == integral_held && fine_code == fine_before &&
              dut.drive == drive_held);
        tick();
        tick();
        check("rollback_stays", dut.integral == integral_held && fine_code == fine_before);

        // Clear with the presets
        clear = 1;
        tick();
        clear = 0;
        check("drive_cleared", !drive_up && !drive_down);

        $display("loop_filter: %0d failures", failures);
        $finish;
    end

endmodule
