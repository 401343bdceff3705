// Closed-loop testbench around a real-number DCO

module tb_closed_loop;

    // Stand-in DCO, TDC and counter
    localparam real REFERENCE_PERIOD = 2.0e-9;
    localparam real CENTER_FREQUENCY = 3.0e9;
    localparam int  CENTER_FINE = 64;
    localparam real KDCO = 1.7e6;
    localparam real DITHER_STEP = 5.0e-12;
    localparam real CLOCK_TO_LSB = 0.1;
    localparam real CLOCK_TO_CKR = 0.1;
    localparam real PHASE_UI = 2.0 ** 20;
    localparam real FCW_UNIT = 2.0 ** 15;
    localparam real GAIN_UNIT = 2.0 ** 12;
    localparam real RAMP_HZ = 30.0e3;
    localparam real SLIP_STEPS [5] = '{1.25, -2.0, 4.0, 0.75, -0.75};

    logic               clk = 0;
    logic               rst_n = 0;
    logic [15:0]        q = 0;
    logic               q_lsb = 0;
    logic               q_lsb_fall = 0;
    logic [3:0]         rv = 0;
    logic [18:0]        fcw = 19'd196608;
    logic [4:0]         preset_band = 5'd12;
    logic [6:0]         preset_fine = 7'(CENTER_FINE);
    logic signed [23:0] preset_gain = 24'(-500.0e6 / KDCO * GAIN_UNIT);
    logic [18:0]        preset_fcw;
    assign preset_fcw = fcw;
    logic [17:0]        preset_dither_gain = 18'(0.015 * PHASE_UI);
    logic signed [23:0] preset_phase = 24'(0.5 * PHASE_UI);
    logic [7:0]         acq_cycles = 8'd20;
    logic               dither_enable = 1;
    logic               freeze = 0;
    logic               restart = 0;
    logic               rollback = 0;
    logic               realign = 0;
    logic               learn_enable = 1;
    logic               slip_enable = 1;
    logic               slip;
    logic [18:0]        word_in_use;
    logic               valid;
    logic [4:0]         cb;
    logic [6:0]         fb;
    logic [1:0]         dither;
    logic               sw_sel;
    logic               sw_force;
    logic signed [23:0] phase_error;
    logic               code_illegal;
    logic               tracking;
    logic               parity;
    logic [3:0]         count;
    logic [23:0]        theta;
    logic [17:0]        dither_gain;
    logic signed [23:0] gain;
    logic signed [29:0] control;
    logic               drive_up;
    logic               drive_down;
    logic               integral_high;
    logic               integral_low;

    real phase;
    real frequency;
    real retime_offset;
    real drift_hz = 0.0;
    int  cycle;
    int  failures = 0;

    heist_logic dut (.*);

    task automatic check(string name, bit condition, string detail);
        if (condition) $display("PASS %s (%s)", name, detail);
        else begin
            $display("FAIL %s (%s)", name, detail);
            failures++;
        end
    endtask

    function automatic real dco_frequency(logic [6:0] fine);
        return CENTER_FREQUENCY + drift_hz - KDCO * (real'(fine) - CENTER_FINE);
    endfunction

    function automatic logic [15:0] run_ending_at(int c);
        logic [15:0] bits = '0;
        for (int j = c - 7; j <= c; j++) bits[(j + 16) % 16] = 1'b1;
        return bits;
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real error_ui();
        return real'(phase_error) / PHASE_UI;
    endfunction

    // Run one reference period: sample, clock the logic on ckr, advance the DCO
    task automatic reference_cycle();
        real sample;
        real fraction;
        real to_ckr;
        int  last_edge;
        int  first_edge;
        int  c;
        logic [3:0] rv_next;

        sample = phase + frequency * DITHER_STEP * real'(dither);
        last_edge = $rtoi($floor(sample));
        fraction = sample - real'(last_edge);
        c = $rtoi($floor(16.0 * fraction));
        q = run_ending_at(c);
        q_lsb = 1'($rtoi($floor(sample - CLOCK_TO_LSB)) & 1);
        q_lsb_fall = 1'($rtoi($floor(sample - 0.5 - CLOCK_TO_LSB)) & 1);
        first_edge = $rtoi($floor(sample + retime_offset)) + 1;
        rv_next = 4'(first_edge);
        to_ckr = (real'(first_edge) + 1.0 + CLOCK_TO_CKR - phase) / frequency;

        #1 clk = 1;
        #1 clk = 0;
        rv = rv_next;
        phase = phase + frequency * to_ckr;
        frequency = dco_frequency(fb);
        phase = phase + frequency * (REFERENCE_PERIOD - to_ckr);
        cycle++;
    endtask

    task automatic start_loop(real offset, real start_phase);
        retime_offset = offset;
        phase = start_phase;
        cycle = 0;
        rst_n = 0;
        #1;
        frequency = dco_frequency(fb);
        repeat (3) reference_cycle();
        rst_n = 1;
    endtask

    // A slip cycle must leave the code as it was before its edge
    bit slip_before_edge = 0;
    always @(posedge clk) slip_before_edge <= slip;

    function automatic bit slip_seen_at_edge(int fine_then);
        return slip_before_edge && int'(fb) != fine_then;
    endfunction

    // Run until the word step reaches the filter, and through that cycle
    task automatic step_word(output int fine_before, output int latency);
        latency = 0;
        fine_before = fb;
        for (int k = 0; k < 128; k++) begin
            #1;
            fine_before = fb;
            reference_cycle();
            latency++;
            if (dut.fcw_previous == fcw) break;
        end
    endtask

    // Largest |phiE| over a number of cycles
    task automatic worst_error(int cycles, output real worst);
        worst = 0.0;
        repeat (cycles) begin
            reference_cycle();
            if (magnitude(error_ui()) > worst) worst = magnitude(error_ui());
        end
    endtask

    // Count the cycles with each drive flag while the DCO drifts by rate_hz a cycle
    task automatic drive_cycles(int cycles, real rate_hz, output int up_cycles, output int down_cycles);
        up_cycles = 0;
        down_cycles = 0;
        repeat (cycles) begin
            drift_hz += rate_hz;
            reference_cycle();
            if (drive_up) up_cycles++;
            if (drive_down) down_cycles++;
        end
    endtask

    initial begin
        real worst;
        int  fine_before;
        int  latency;
        int  move;
        int  up_cycles;
        int  down_cycles;

        // Lock from preset with half a UI of phase error
        $display("closed_loop: lock from preset at FCW 6.0");
        start_loop(0.0, 0.3);
        repeat (150) reference_cycle();
        check("lock_from_preset_tracking", tracking, "tracking gear reached");
        worst_error(150, worst);
        check("lock_from_preset", worst < 0.125, $sformatf("max |phiE| %.4f UI over 150 cycles", worst));
        check("no_illegal_code", !code_illegal, "last code legal");

        // Step FCW up by 0.2 in band
        $display("closed_loop: in-band step +0.2");
        fcw = 19'(6.2 * FCW_UNIT);
        step_word(fine_before, latency);
        move = int'(fb) - fine_before;
        check("D3_step_up_fine_move", move inside {[-65:-53]} && latency <= 80,
              $sformatf("fine %0d -> %0d, %0d cycles after the word", fine_before, fb, latency));
        worst_error(300, worst);
        check("D3_step_up_lock_held", worst < 0.25, $sformatf("max |phiE| %.4f UI", worst));
        $display("  gain after step %.2f LSB per FCW", real'(gain) / GAIN_UNIT);

        // Step back down by 0.2
        $display("closed_loop: in-band step -0.2");
        fcw = 19'(6.0 * FCW_UNIT);
        step_word(fine_before, latency);
        move = int'(fb) - fine_before;
        check("D3_step_down_fine_move", move inside {[53:65]} && latency <= 80,
              $sformatf("fine %0d -> %0d, %0d cycles after the word", fine_before, fb, latency));
        worst_error(300, worst);
        check("D3_step_down_lock_held", worst < 0.25, $sformatf("max |phiE| %.4f UI", worst));

        // Move the DCO phase by a whole UI and more, then by less
        // A move of 1.0 UI or more must hold the code for one cycle and realign on the next,
        // and a 0.75 UI move is an ordinary phase error that the loop corrects.
        foreach (SLIP_STEPS[i]) begin
            int slips;
            int held;
            $display("closed_loop: DCO phase moved by %.2f UI", SLIP_STEPS[i]);
            repeat (50) reference_cycle();
            fine_before = fb;
            phase = phase + SLIP_STEPS[i];
            slips = 0;
            held = 1;
            for (int k = 0; k < 3; k++) begin
                int fine_then;
                #1;
                fine_then = fb;
                if (slip) slips++;
                reference_cycle();
                if (slip_seen_at_edge(fine_then)) held = 0;
            end
            if (SLIP_STEPS[i] >= 1.0 || SLIP_STEPS[i] <= -1.0) worst_error(200, worst);
            else begin
                repeat (60) reference_cycle();
                worst_error(140, worst);
            end
            if (SLIP_STEPS[i] >= 1.0 || SLIP_STEPS[i] <= -1.0)
                check($sformatf("slip_%0d_held_and_realigned", i), slips == 1 && held == 1 && worst < 0.125,
                      $sformatf("%0d slips, code held %0b, then max |phiE| %.4f UI", slips, held, worst));
            else
                check($sformatf("no_slip_%0d_corrected", i), slips == 0 && worst < 0.125,
                      $sformatf("%0d slips, max |phiE| %.4f UI from 60 cycles on", slips, worst));
        end

        // Offset the retimer from the TDC both ways at FCW 6 + 1/32
        for (int side = 0; side < 2; side++) begin
            real   offset;
            string label;
            offset = side == 0 ? -0.2 : 0.2;
            label = side == 0 ? "early" : "late";
            $display("closed_loop: retimer offset %.2f UI at FCW 6 + 1/32", offset);
            fcw = 19'((6.0 + 1.0 / 32.0) * FCW_UNIT);
            start_loop(offset, 0.7);
            repeat (150) reference_cycle();
            worst_error(400, worst);
            check({"D1_retimer_offset_", label}, worst < 0.25,
                  $sformatf("max |phiE| %.4f UI over 400 cycles", worst));
        end

        // Learn the dither gain from 60% of its value
        $display("closed_loop: dither gain learning at FCW 6.0371");
        fcw = 19'(6.0371 * FCW_UNIT);
        preset_dither_gain = 18'(0.009 * PHASE_UI);
        start_loop(0.0, 0.3);
        for (int block = 0; block < 8; block++) begin
            repeat (500) reference_cycle();
            $display("  cycle %0d dither gain %.5f UI", cycle, real'(dither_gain) / PHASE_UI);
        end
        check("dither_gain_learns", magnitude(real'(dither_gain) / PHASE_UI - 0.015) < 0.003,
              $sformatf("%.5f UI against 0.015", real'(dither_gain) / PHASE_UI));

        // Drive flags: quiet in lock, set by a frequency ramp each way
        // The mean phase error follows a ramp with the integral path's time constant, about
        // alpha/rho = 92 cycles, so each ramp is judged over its last 100 of 300 cycles.
        $display("closed_loop: drive flags at FCW 6.0");
        fcw = 19'(6.0 * FCW_UNIT);
        preset_dither_gain = 18'(0.015 * PHASE_UI);
        start_loop(0.0, 0.3);
        repeat (300) reference_cycle();
        drive_cycles(2000, 0.0, up_cycles, down_cycles);
        check("drive_quiet_in_lock", up_cycles == 0 && down_cycles == 0,
              $sformatf("%0d up and %0d down cycles in 2000 locked cycles", up_cycles, down_cycles));
        for (int side = 0; side < 2; side++) begin
            real rate;
            rate = side == 0 ? RAMP_HZ : -RAMP_HZ;
            drive_cycles(200, rate, up_cycles, down_cycles);
            drive_cycles(100, rate, up_cycles, down_cycles);
            check(side == 0 ? "drive_up_on_rising_ramp" : "drive_down_on_falling_ramp",
                  side == 0 ? up_cycles == 100 && down_cycles == 0 : down_cycles == 100 && up_cycles == 0,
                  $sformatf("%0d up and %0d down cycles in the last 100 of 300 cycles of a %.0f kHz per cycle ramp, fine %0d",
                            up_cycles, down_cycles, rate / 1.0e3, fb));
        end
        drive_cycles(300, 0.0, up_cycles, down_cycles);
        drive_cycles(600, RAMP_HZ / 4.0, up_cycles, down_cycles);
        check("drive_quiet_on_slow_ramp", up_cycles == 0 && down_cycles == 0,
              $sformatf("%0d up and %0d down cycles in 600 cycles of a %.1f kHz per cycle ramp", up_cycles, down_cycles,
                        RAMP_HZ / 4.0e3));

        $display("closed_loop: %0d failures", failures);
        $finish;
    end

endmodule
