// Saturation exit testbench

module tb_saturation;

    // Stand-in DCO, TDC and counter in one band
    localparam real REFERENCE_PERIOD = 2.0e-9;
    localparam real CENTER_FREQUENCY = 3.0e9;
    localparam int  CENTER_FINE = 64;
    localparam real KDCO = 1.7e6;
    localparam real DITHER_STEP = 5.0e-12;
    localparam real CLOCK_TO_LSB = 0.1;
    localparam real CLOCK_TO_CKR = 0.1;
    localparam real GAIN_UNIT = 2.0 ** 12;
    localparam logic [23:0] PRESET_GAIN = 24'($rtoi(-500.0e6 / KDCO * GAIN_UNIT));
    localparam int  TRACK = 5;

    // 30 kHz a cycle is 5000 ppm per us at 3 GHz, the logic bench's drift
    localparam real DRIFT_HZ = 30.0e3;
    localparam int  EXIT_BOUND = 12;
    // A pinned code sets the drive in about 20 cycles, which must then last the sequencer's 64
    localparam int  PINNED_BOUND = 96;
    localparam int  HOLD_CYCLES = 4000;

    logic        clk = 0;
    logic        rst_n = 0;
    logic        div16 = 0;
    logic [15:0] q = 0;
    logic        q_lsb = 0;
    logic        q_lsb_fall = 0;
    logic [3:0]  rv = 0;
    logic        reg_write = 0;
    logic [4:0]  reg_address = 0;
    logic [31:0] reg_write_data = 0;
    logic [31:0] reg_read_data;
    logic [4:0]  cb;
    logic [6:0]  fb;
    logic [1:0]  dither;
    logic        sw_sel;
    logic        sw_force;
    logic        locked;
    logic        lock_lost;
    logic        holdover;
    logic        cal_fail;
    logic        word_refused;

    real phase;
    real frequency;
    real drift_hz;
    int  cycle;
    int  failures = 0;

    // Start from the preset at FCW 6.0 straight out of reset, with dither
    // div16 stays low, so the watchdog is never released and plays no part here.
    heist_top #(
        .RESET_CONTROL     (4'b0111),
        .RESET_PRESET_BAND (5'd12),
        .RESET_PRESET_FINE (7'(CENTER_FINE)),
        .RESET_PRESET_GAIN (PRESET_GAIN)
    ) dut (.*);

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
        first_edge = $rtoi($floor(sample)) + 1;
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

    // Reset, start from the preset and wait for tracking in lock
    task automatic start_locked(output bit ok);
        phase = 0.3;
        drift_hz = 0.0;
        cycle = 0;
        rst_n = 0;
        #1;
        frequency = dco_frequency(fb);
        repeat (3) reference_cycle();
        rst_n = 1;
        ok = 1'b0;
        for (int i = 0; i < 400 && !ok; i++) begin
            reference_cycle();
            ok = dut.state == 4'(TRACK) && locked;
        end
        repeat (64) reference_cycle();
    endtask

    function automatic bit on_rail(int direction);
        return direction > 0 ? fb == 7'd127 : fb == 7'd0;
    endfunction

    // Drift at the logic bench's rate until tracking is left
    task automatic drift_case(int direction);
        bit    ok;
        int    rail_at;
        int    left_at;
        real   error;
        string side;
        side = direction > 0 ? "up" : "down";
        $display("saturation: drift %s at %.0f kHz a cycle", side, DRIFT_HZ / 1.0e3);
        start_locked(ok);
        rail_at = -1;
        left_at = -1;
        for (int i = 0; i < 20000 && left_at < 0; i++) begin
            drift_hz += real'(direction) * DRIFT_HZ;
            reference_cycle();
            if (rail_at < 0 && on_rail(direction)) rail_at = i;
            if (dut.state != 4'(TRACK)) left_at = i;
        end
        error = frequency / CENTER_FREQUENCY - 1.0;
        check({"drift_", side, "_leaves_band"}, ok && rail_at >= 0 && left_at >= rail_at && left_at - rail_at <= EXIT_BOUND &&
              !lock_lost && magnitude(error) < 1.0e-3,
              $sformatf("fine at the rail in cycle %0d, tracking left in cycle %0d, %.0f ppm off, lock_lost %0b",
                        rail_at, left_at, error * 1.0e6, lock_lost));
    endtask

    // Bring the mean code over 64 cycles to a level, fast and then for the last 8 LSB at a tenth
    // of the rate, and return the cycle in which tracking was left or -1
    task automatic approach(int direction, real level, output real mean, output int left_at);
        real history [64];
        for (int i = 0; i < 64; i++) history[i] = real'(fb);
        mean = real'(fb);
        left_at = -1;
        for (int i = 0; i < 60000 && left_at < 0; i++) begin
            if (direction > 0 ? mean >= level : mean <= level) break;
            drift_hz += real'(direction) * (magnitude(mean - level) > 8.0 ? DRIFT_HZ : DRIFT_HZ / 10.0);
            reference_cycle();
            history[i % 64] = real'(fb);
            mean = 0.0;
            for (int k = 0; k < 64; k++) mean += history[k] / 64.0;
            if (dut.state != 4'(TRACK)) left_at = i;
        end
    endtask

    // Hold the mean code half an LSB inside a rail, then push it past the rail
    task automatic edge_case(int direction);
        bit    ok;
        int    left_at;
        int    pinned_at;
        int    rail_cycles;
        real   mean;
        string side;
        side = direction > 0 ? "high" : "low";
        $display("saturation: loop held at the %s rail", side);
        start_locked(ok);
        approach(direction, direction > 0 ? 126.5 : 0.5, mean, left_at);
        check({"edge_", side, "_reached"}, ok && left_at < 0,
              $sformatf("mean fine %.3f reached in tracking, left in cycle %0d", mean, left_at));

        // Hold the drift where the noise keeps putting the code on the rail
        rail_cycles = 0;
        for (int i = 0; i < HOLD_CYCLES && left_at < 0; i++) begin
            reference_cycle();
            if (on_rail(direction)) rail_cycles++;
            if (dut.state != 4'(TRACK)) left_at = i;
        end
        check({"edge_", side, "_stays_in_band"}, left_at < 0 && rail_cycles >= HOLD_CYCLES / 4 && !lock_lost,
              $sformatf("%0d of %0d cycles on the rail, tracking left in cycle %0d, lock_lost %0b", rail_cycles,
                        HOLD_CYCLES, left_at, lock_lost));

        // Ask for 1.5 LSB more than the rail gives
        drift_hz += real'(direction) * 1.5 * KDCO;
        pinned_at = -1;
        for (int i = 0; i < 1000 && left_at < 0 && pinned_at < 0; i++) begin
            reference_cycle();
            if (dut.state != 4'(TRACK)) pinned_at = i;
        end
        check({"pinned_", side, "_leaves_band"}, left_at < 0 && pinned_at >= 0 && pinned_at <= PINNED_BOUND && !lock_lost,
              $sformatf("tracking left %0d cycles after the code was pinned, lock_lost %0b", pinned_at, lock_lost));
    endtask

    // Step the reference by 0.75 UI towards a rail 6 LSB away
    task automatic step_case(int direction);
        bit    ok;
        int    left_at;
        int    rail_cycles;
        real   mean;
        string side;
        side = direction > 0 ? "high" : "low";
        $display("saturation: reference phase step towards the %s rail", side);
        start_locked(ok);
        approach(direction, direction > 0 ? 121.0 : 6.0, mean, left_at);
        repeat (300) reference_cycle();
        phase += real'(direction) * 0.75;
        rail_cycles = 0;
        for (int i = 0; i < 400 && left_at < 0; i++) begin
            reference_cycle();
            if (on_rail(direction)) rail_cycles++;
            if (dut.state != 4'(TRACK)) left_at = i;
        end
        check({"step_", side, "_stays_in_band"}, ok && left_at < 0 && rail_cycles >= 20 && !lock_lost,
              $sformatf("mean fine %.3f before the step, %0d cycles on the rail after it, tracking left in cycle %0d, lock_lost %0b",
                        mean, rail_cycles, left_at, lock_lost));
    endtask

    initial begin
        drift_case(1);
        drift_case(-1);
        edge_case(1);
        edge_case(-1);
        step_case(1);
        step_case(-1);
        $display("saturation: %0d failures", failures);
        $finish;
    end

endmodule
