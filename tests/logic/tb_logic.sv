// Logic bench around the block models

`timescale 1ps/1fs

module tb_logic;

    localparam real PHASE_UI   = 2.0 ** 20;
    localparam real FCW_UNIT   = 2.0 ** 15;
    localparam real GAIN_UNIT  = 2.0 ** 12;
    localparam real PERIOD_PS  = 2000.0;
    localparam real FREF_HZ    = 500.0e6;
    localparam real SPINE_LIMIT_HZ = 4.04e9;

    localparam int IDLE     = 0;
    localparam int SWITCH   = 1;
    localparam int SEARCH   = 2;
    localparam int ESTIMATE = 3;
    localparam int ACQUIRE  = 4;
    localparam int TRACK    = 5;
    localparam int HOLDOVER = 6;
    localparam int FAIL     = 7;

    // Tile signals
    logic        fref = 1'b0;
    logic        rst_n;
    logic        reg_write = 1'b0;
    logic [4:0]  reg_address = '0;
    logic [31:0] reg_write_data = '0;
    logic [31:0] reg_read_data;
    logic        ckv;
    logic        ckr;
    logic        fref_d;
    logic        div16;
    logic        lsb;
    logic        lsb_fall;
    logic [15:0] q;
    logic        q_lsb;
    logic        q_lsb_fall;
    logic [3:0]  rv;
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
    real         drift = 0.0;
    real         frequency;

    // Direct drive of the logic, for known-answer cycles without the models
    logic        direct = 1'b0;
    logic        ckr_direct = 1'b0;
    logic [15:0] q_direct = '0;
    logic        q_lsb_direct = 1'b0;
    logic        q_lsb_fall_direct = 1'b0;
    logic [3:0]  rv_direct = '0;
    logic        ckr_logic;

    assign ckr_logic = direct ? ckr_direct : ckr;

    dco dco_model (
        .cb        (cb),
        .fb        (fb),
        .drift     (drift),
        .ckv       (ckv),
        .frequency (frequency)
    );

    tdc tdc_model (
        .fref       (fref),
        .dither     (dither),
        .ckv        (ckv),
        .lsb        (lsb),
        .lsb_fall   (lsb_fall),
        .fref_d     (fref_d),
        .q          (q),
        .q_lsb      (q_lsb),
        .q_lsb_fall (q_lsb_fall)
    );

    counter counter_model (
        .ckv      (ckv),
        .fref_d   (fref_d),
        .ckr      (ckr),
        .rv       (rv),
        .div16    (div16),
        .lsb      (lsb),
        .lsb_fall (lsb_fall)
    );

    heist_top logic_top (
        .clk            (ckr_logic),
        .rst_n          (rst_n),
        .div16          (div16),
        .q              (direct ? q_direct : q),
        .q_lsb          (direct ? q_lsb_direct : q_lsb),
        .q_lsb_fall     (direct ? q_lsb_fall_direct : q_lsb_fall),
        .rv             (direct ? rv_direct : rv),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .cb             (cb),
        .fb             (fb),
        .dither         (dither),
        .sw_sel         (sw_sel),
        .sw_force       (sw_force),
        .locked         (locked),
        .lock_lost      (lock_lost),
        .holdover       (holdover),
        .cal_fail       (cal_fail),
        .word_refused   (word_refused)
    );

    // Bench state
    string case_name;
    int    failures = 0;
    int    checks = 0;
    int    unknown_outputs = 0;
    int    spine_overspeed = 0;
    int    search_on_dco = 0;
    bit    reference_on = 1'b1;
    real   reference_shift_ps = 0.0;
    real   drift_rate = 0.0;
    real   drift_start_ps = 0.0;
    bit    reset_seen = 1'b0;

    task automatic check(string name, bit condition, string detail);
        checks++;
        if (condition) $display("PASS %s (%s)", name, detail);
        else begin
            failures++;
            $display("FAIL %s (%s)", name, detail);
        end
    endtask

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Make the reference, with stops and phase shifts
    initial begin
        real edge_ps;
        edge_ps = 0.0;
        for (int k = 1; k < 200000; k++) begin
            edge_ps = real'(k) * PERIOD_PS + reference_shift_ps;
            if (edge_ps > $realtime) #(edge_ps - $realtime);
            if (drift_rate != 0.0) drift = drift_rate * 1.0e-6 * ($realtime - drift_start_ps) * 1.0e-6;
            if (reference_on) begin
                fref = 1'b1;
                #(PERIOD_PS / 2.0) fref = 1'b0;
            end
        end
    end

    // Watch the outputs for unknown bits once reset has been asserted
    // The outputs are read 1 ps after the event, so that a reset edge has reached them, and
    // the reduction idiom is used because Icarus was seen to flag known values with $isunknown.
    always @(posedge ckr_logic or posedge div16 or negedge rst_n) begin
        #1;
        if (reset_seen && (^{cb, fb, dither, sw_sel, sw_force, locked, lock_lost, holdover,
                             cal_fail, word_refused, reg_read_data}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs < 5) $display("  unknown output at %0t ps: code %b %b, dither %b, switch %b%b, flags %b%b%b%b%b, read %h",
                                              $time, cb, fb, dither, sw_sel, sw_force, locked, lock_lost, holdover,
                                              cal_fail, word_refused, reg_read_data);
        end
    end

    // Watch the spine for an over-speed DCO and for the DCO during a search
    always @(posedge div16) begin
        if ((sw_sel || sw_force) && frequency > SPINE_LIMIT_HZ) begin
            spine_overspeed++;
            if (spine_overspeed < 5) $display("  %.4f GHz on the spine at %0t ps (state %0d)", frequency / 1.0e9, $time, logic_top.state);
        end
    end

    always @(posedge ckr_logic) begin
        if ((logic_top.state == SEARCH || logic_top.state == ESTIMATE) && sw_sel) search_on_dco++;
    end

    // Print every ckr cycle with +debug
    bit debug = 1'b0;
    initial debug = $test$plusargs("debug");

    always @(posedge ckr_logic) begin
        if (debug) $display("  %0t state %0d align %0b valid %0b rv %0d c %0d rvn %0d theta %.4f phiE %.4f fine %0d band %0d locked %0b hold %0b g %.5f learn %0b d %0d",
                            $time, logic_top.state, logic_top.core.align, logic_top.core.sample_valid, rv, logic_top.core.code,
                            logic_top.core.count, real'(logic_top.core.theta) / PHASE_UI, real'(logic_top.core.error_now) / PHASE_UI,
                            fb, cb, locked, logic_top.hold_request, real'(logic_top.dither_gain) / PHASE_UI, logic_top.learn_allow, logic_top.core.dither_sample);
    end

    // Bench steps
    task automatic wait_cycles(int cycles);
        #(real'(cycles) * PERIOD_PS);
    endtask

    task automatic write_register(logic [4:0] address, logic [31:0] data);
        @(negedge ckr_logic);
        reg_write      = 1'b1;
        reg_address    = address;
        reg_write_data = data;
        @(negedge ckr_logic);
        reg_write      = 1'b0;
    endtask

    function automatic logic [31:0] word(real fcw);
        return 32'($rtoi(fcw * FCW_UNIT + 0.5));
    endfunction

    task automatic write_word(real fcw);
        write_register(5'd0, word(fcw));
    endtask

    task automatic hold_reset();
        rst_n = 1'b0;
        reset_seen = 1'b1;
    endtask

    // Reset, program the word and the dither gain, and enable
    task automatic start(real fcw, bit enable);
        hold_reset();
        #20000;
        rst_n = 1'b1;
        repeat (4) @(posedge ckr_logic);
        write_word(fcw);
        write_register(5'd5, 32'($rtoi(tdc_model.dither_s[1] * fcw * FREF_HZ * PHASE_UI + 0.5)));
        if (enable) write_register(5'd1, 32'b0101);
    endtask

    task automatic wait_state(int target, int cycles, output bit found);
        found = 1'b0;
        for (int i = 0; i < 4 * cycles; i++) begin
            if (logic_top.state == 4'(target)) begin
                found = 1'b1;
                break;
            end
            #(PERIOD_PS / 4.0);
        end
    endtask

    // Wait for lock in tracking at a word, returning the cycles taken or -1
    task automatic wait_lock_at(logic [18:0] target, int cycles, output int taken);
        taken = -1;
        for (int i = 0; i < cycles; i++) begin
            if (logic_top.state == 4'(TRACK) && locked && sw_sel && logic_top.fcw_active == target) begin
                taken = i;
                break;
            end
            wait_cycles(1);
        end
    endtask

    // Average the DCO frequency over reference cycles
    task automatic average_frequency(int cycles, output real average);
        average = 0.0;
        for (int i = 0; i < cycles; i++) begin
            average += frequency / real'(cycles);
            wait_cycles(1);
        end
    endtask

    function automatic real code_frequency(int band, int fine);
        real load;
        load = dco_model.c0;
        for (int i = 0; i < 5; i++) if (((band >> i) & 1) != 0) load += dco_model.coarse_weight[i];
        for (int i = 0; i < 7; i++) if (((fine >> i) & 1) != 0) load += dco_model.fine_weight[i];
        return dco_model.k / load;
    endfunction

    // Lock at a word and check the frequency
    task automatic lock_at(string name, real fcw, int cycles, output bit ok);
        int  taken;
        real average;
        wait_lock_at(19'(word(fcw)), cycles, taken);
        ok = taken >= 0;
        if (!ok) begin
            check(name, 1'b0, $sformatf("no lock at FCW %.4f within %0d cycles, state %0d", fcw, cycles, logic_top.state));
            return;
        end
        wait_cycles(32);
        average_frequency(16, average);
        ok = magnitude(average / (fcw * FREF_HZ) - 1.0) < 1.0e-3 && logic_top.fcw_active == 19'(word(fcw));
        check(name, ok, $sformatf("locked after %0d cycles, %.5f GHz against %.5f GHz", taken,
                                  average / 1.0e9, fcw * FREF_HZ / 1.0e9));
    endtask

    // Run until a sequencer state, for the write and reset cases
    task automatic reach_state(int target, output bit found);
        bit ok;
        found = 1'b0;
        case (target)
            IDLE: begin
                start(6.0, 1'b0);
                found = logic_top.state == 4'(IDLE);
            end
            SWITCH, SEARCH, ESTIMATE, ACQUIRE: begin
                start(4.0, 1'b1);
                lock_at("reach_lock_4p0", 4.0, 400, ok);
                write_word(8.0);
                wait_state(target, 400, found);
                if (target == ESTIMATE || target == ACQUIRE) wait_cycles(3);
            end
            TRACK: begin
                start(6.0, 1'b1);
                lock_at("reach_lock_6p0", 6.0, 400, ok);
                found = logic_top.state == 4'(TRACK);
            end
            HOLDOVER: begin
                start(4.0, 1'b1);
                lock_at("reach_lock_4p0", 4.0, 400, ok);
                reference_on = 1'b0;
                wait_cycles(100);
                reference_on = 1'b1;
                wait_state(HOLDOVER, 100, found);
                wait_cycles(4);
                found = found && logic_top.state == 4'(HOLDOVER);
            end
            FAIL: begin
                start(8.0, 1'b1);
                wait_state(FAIL, 800, found);
            end
            default: found = 1'b0;
        endcase
    endtask

    // Cases
    task automatic case_startup(real fcw);
        bit ok;
        start(fcw, 1'b1);
        lock_at($sformatf("startup_%0d", $rtoi(fcw * 10.0)), fcw, 400, ok);
        check($sformatf("startup_%0d_flags", $rtoi(fcw * 10.0)), !cal_fail && !lock_lost && !holdover && sw_sel && !sw_force,
              $sformatf("cal_fail %0b lock_lost %0b holdover %0b sw_sel %0b sw_force %0b", cal_fail, lock_lost, holdover, sw_sel, sw_force));
    endtask

    task automatic case_out_of_band();
        bit ok;
        bit found;
        start(4.0, 1'b1);
        lock_at("out_of_band_lock_4p0", 4.0, 400, ok);
        for (int pass = 0; pass < 2; pass++) begin
            real target;
            target = pass == 0 ? 8.0 : 4.0;
            write_word(target);
            wait_state(SEARCH, 20, found);
            check($sformatf("out_of_band_to_%0d_spine_on_fref", $rtoi(target * 10.0)), found && !sw_sel,
                  $sformatf("search reached %0b, sw_sel %0b", found, sw_sel));
            lock_at($sformatf("out_of_band_relock_%0d", $rtoi(target * 10.0)), target, 600, ok);
        end
        check("out_of_band_no_dco_during_search", search_on_dco == 0, $sformatf("%0d search cycles with sw_sel high", search_on_dco));
    endtask

    // The first step goes the way the band has room for, and the second one comes back
    task automatic case_in_band_step();
        bit  ok;
        bit  up_first;
        int  lost_cycles;
        start(6.0, 1'b1);
        lock_at("in_band_lock_6p0", 6.0, 400, ok);
        wait_cycles(64);
        up_first = fb >= 7'd64;
        for (int order = 0; order < 2; order++) begin
            int  pass;
            real step;
            real gain_before;
            real expected;
            real gain_after;
            int  fine_before;
            int  move;
            string direction;
            pass = (order == 0) == up_first ? 0 : 1;
            if (pass == 0) direction = "up";
            else           direction = "down";
            step = pass == 0 ? 0.2 : -0.2;
            gain_before = real'(logic_top.gain) / GAIN_UNIT;
            expected = gain_before * step;
            @(posedge ckr_logic);
            fine_before = fb;
            write_word(real'(logic_top.fcw_active) / FCW_UNIT + step);
            repeat (2) @(posedge ckr_logic);
            #1;
            move = int'(fb) - fine_before;
            check({"D3_step_", direction, "_fine_move"},
                  (move < 0) == (expected < 0) && magnitude(real'(move) - expected) <= 0.25 * magnitude(expected),
                  $sformatf("fine %0d -> %0d, expected %.1f LSB", fine_before, fb, expected));
            lost_cycles = 0;
            for (int i = 0; i < 300; i++) begin
                if (!locked || logic_top.state != 4'(TRACK)) lost_cycles++;
                wait_cycles(1);
            end
            gain_after = real'(logic_top.gain) / GAIN_UNIT;
            check({"D3_step_", direction, "_lock_held"}, lost_cycles == 0 && !lock_lost,
                  $sformatf("%0d cycles out of lock, lock_lost %0b", lost_cycles, lock_lost));
            check({"D9_step_", direction, "_gain_scaled"},
                  magnitude(gain_after / (gain_before * ((real'(logic_top.fcw_active) / FCW_UNIT - step) /
                                                         (real'(logic_top.fcw_active) / FCW_UNIT)) ** 2) - 1.0) < 0.01,
                  $sformatf("G %.2f -> %.2f LSB per FCW", gain_before, gain_after));
        end
    endtask

    task automatic case_cal_fail();
        bit found;
        start(8.0, 1'b1);
        wait_state(FAIL, 800, found);
        wait_cycles(100);
        check("cal_fail_flagged", found && cal_fail && !sw_sel && !sw_force && !locked && logic_top.state == 4'(FAIL),
              $sformatf("state %0d, cal_fail %0b, sw_sel %0b, sw_force %0b", logic_top.state, cal_fail, sw_sel, sw_force));
    endtask

    task automatic case_stop_mid_lock();
        bit  ok;
        bit  frozen;
        int  band_held;
        int  fine_held;
        int  fine_before;
        logic signed [43:0] integral_before;
        real frequency_before;
        start(6.0, 1'b1);
        lock_at("stop_lock_6p0", 6.0, 400, ok);
        wait_cycles(64);
        @(posedge ckr_logic);
        #1;
        fine_before = fb;
        frequency_before = frequency;
        integral_before = logic_top.core.filter.integral;
        reference_on = 1'b0;
        wait_cycles(30);
        band_held = cb;
        fine_held = fb;
        frozen = 1'b1;
        for (int i = 0; i < 70; i++) begin
            if (cb != 5'(band_held) || fb != 7'(fine_held) || !holdover || !sw_force) frozen = 1'b0;
            wait_cycles(1);
        end
        check("holdover_flagged", holdover && sw_force, $sformatf("holdover %0b, sw_force %0b", holdover, sw_force));
        check("holdover_code_frozen", frozen && band_held == int'(logic_top.restore_band) && fine_held == int'(logic_top.restore_fine) &&
              magnitude(real'(fine_held - fine_before)) <= 2.0 && magnitude(frequency / frequency_before - 1.0) < 2.0e-3,
              $sformatf("code %0d %0d held, fine %0d before the stop, %.5f against %.5f GHz", band_held, fine_held, fine_before,
                        frequency / 1.0e9, frequency_before / 1.0e9));

        // Bring the reference back at another phase and check the filter stayed frozen
        reference_shift_ps += 0.37 * PERIOD_PS;
        reference_on = 1'b1;
        wait_state(HOLDOVER, 40, ok);
        check("holdover_filter_frozen", ok && logic_top.core.filter.integral == integral_before,
              $sformatf("holdover state %0b, integral %s", ok, logic_top.core.filter.integral == integral_before ? "kept" : "changed"));
        wait_lock_at(19'(word(6.0)), 200, fine_held);
        check("holdover_resumed", fine_held >= 0 && !lock_lost, $sformatf("tracking again after %0d cycles", fine_held));
    endtask

    task automatic case_stop_in_search(int step);
        bit  ok;
        bit  found;
        real locked_hz;
        string name;
        if (step < 5)       name = $sformatf("D6_stop_search_step%0d", step);
        else if (step == 5) name = "D6_stop_estimate_low";
        else                name = "D6_stop_estimate_high";
        start(4.0, 1'b1);
        lock_at({name, "_lock_4p0"}, 4.0, 400, ok);
        wait_cycles(32);
        locked_hz = code_frequency(logic_top.restore_band, logic_top.restore_fine);
        write_word(8.0);
        found = 1'b0;
        for (int i = 0; i < 2000 && !found; i++) begin
            if (step < 5) found = logic_top.state == 4'(SEARCH) && logic_top.search.bit_mask == 5'(16 >> step) && logic_top.search.cycle == 5'd5;
            else found = logic_top.state == 4'(ESTIMATE) && logic_top.estimate.fine == (step == 5 ? 7'd16 : 7'd112) && logic_top.estimate.cycle == 5'd8;
            #(PERIOD_PS / 8.0);
        end
        reference_on = 1'b0;
        wait_cycles(100);
        check({name, "_holdover"}, found && holdover && sw_force &&
              magnitude(code_frequency(cb, fb) / locked_hz - 1.0) < 1.0e-6 && spine_overspeed == 0,
              $sformatf("step reached %0b, holdover %0b, sw_force %0b, %.5f GHz held against %.5f GHz locked, %0d over-speed div16 cycles",
                        found, holdover, sw_force, code_frequency(cb, fb) / 1.0e9, locked_hz / 1.0e9, spine_overspeed));
        reference_on = 1'b1;
        lock_at({name, "_S1_relock_8p0"}, 8.0, 800, ok);
        check({name, "_spine"}, spine_overspeed == 0 && search_on_dco == 0,
              $sformatf("%0d over-speed div16 cycles, %0d search cycles on the DCO", spine_overspeed, search_on_dco));
    endtask

    task automatic case_return_phase(real fcw, int phase);
        bit ok;
        int fine_held;
        int worst;
        int lost;
        int lowest;
        int highest;
        string name;
        name = $sformatf("D5_return_%0d_phase%0d", $rtoi(fcw * 10.0), phase);
        start(fcw, 1'b1);
        lock_at({name, "_lock"}, fcw, 400, ok);
        wait_cycles(96);
        lowest = 127;
        highest = 0;
        for (int i = 0; i < 32; i++) begin
            @(posedge ckr_logic);
            #1;
            if (int'(fb) < lowest) lowest = int'(fb);
            if (int'(fb) > highest) highest = int'(fb);
        end
        reference_on = 1'b0;
        wait_cycles(500);
        reference_shift_ps += real'(phase) * PERIOD_PS / 16.0;
        reference_on = 1'b1;
        wait_state(HOLDOVER, 40, ok);
        wait_state(TRACK, 100, ok);
        @(posedge ckr_logic);
        fine_held = int'(logic_top.restore_fine);
        worst = 0;
        lost = 0;
        for (int i = 0; i < 32; i++) begin
            @(posedge ckr_logic);
            #1;
            if (magnitude(real'(int'(fb) - fine_held)) > real'(worst)) worst = $rtoi(magnitude(real'(int'(fb) - fine_held)));
            if (!locked) lost++;
        end
        check(name, ok && worst <= 2 && !lock_lost && lost == 0,
              $sformatf("tracking again %0b, fine moved at most %0d LSB from %0d (%0d to %0d in 32 locked cycles before the stop), lock_lost %0b, %0d cycles unlocked",
                        ok, worst, fine_held, lowest, highest, lock_lost, lost));
    endtask

    task automatic case_drift();
        bit ok;
        bit found;
        int saturated_at;
        int left_at;
        real left_hz;
        start(6.0, 1'b1);
        lock_at("S2_lock_6p0", 6.0, 400, ok);
        drift_start_ps = $realtime;
        drift_rate = 5000.0;
        saturated_at = -1;
        left_at = -1;
        for (int i = 0; i < 10000 && left_at < 0; i++) begin
            if (saturated_at < 0 && (fb == 7'd127 || fb == 7'd0)) saturated_at = i;
            if (logic_top.state != 4'(TRACK)) begin
                left_at = i;
                left_hz = frequency;
            end
            wait_cycles(1);
        end
        check("S2_saturation_leaves_band", saturated_at >= 0 && left_at >= saturated_at && left_at - saturated_at <= 12 &&
              !lock_lost && magnitude(left_hz / (6.0 * FREF_HZ) - 1.0) < 1.0e-3,
              $sformatf("fine saturated at cycle %0d, tracking left at %0d at %.5f GHz, lock_lost %0b", saturated_at, left_at,
                        left_hz / 1.0e9, lock_lost));
        lock_at("S2_relock", 6.0, 800, ok);
        check("S2_fine_inside", fb > 7'd4 && fb < 7'd123, $sformatf("band %0d fine %0d", cb, fb));
        drift_rate = 0.0;
    endtask

    task automatic case_write_in_state(int target);
        bit  found;
        bit  ok;
        real word_new;
        string name;
        name = $sformatf("S4_write_in_state%0d", target);
        reach_state(target, found);
        word_new = target == FAIL ? 6.0 : 7.0;
        if (!found) begin
            check(name, 1'b0, "state not reached");
            return;
        end
        if (target == IDLE) begin
            write_word(word_new);
            write_register(5'd1, 32'b0101);
        end else begin
            write_word(word_new);
        end
        lock_at(name, word_new, 900, ok);
        check({name, "_flags"}, !cal_fail && sw_sel && !sw_force && logic_top.registers.fcw == 19'(word(word_new)),
              $sformatf("cal_fail %0b, sw_sel %0b, sw_force %0b", cal_fail, sw_sel, sw_force));
    endtask

    task automatic case_refused_word();
        bit ok;
        start(6.0, 1'b1);
        lock_at("refused_lock_6p0", 6.0, 400, ok);
        write_register(5'd0, word(3.5));
        check("refused_low_word", word_refused && logic_top.registers.fcw == 19'(word(6.0)),
              $sformatf("word_refused %0b, FCW %.5f", word_refused, real'(logic_top.registers.fcw) / FCW_UNIT));
        write_register(5'd7, 32'h10);
        check("refused_flag_cleared", !word_refused, $sformatf("word_refused %0b", word_refused));
        write_register(5'd0, word(8.0) + 32'd1);
        write_register(5'd0, 32'h8003_0000);
        check("refused_high_word", word_refused && logic_top.registers.fcw == 19'(word(6.0)),
              $sformatf("word_refused %0b, FCW %.5f", word_refused, real'(logic_top.registers.fcw) / FCW_UNIT));
        wait_cycles(100);
        check("refused_lock_held", locked && !lock_lost && logic_top.fcw_active == 19'(word(6.0)),
              $sformatf("locked %0b, lock_lost %0b", locked, lock_lost));
        write_word(8.0);
        lock_at("refused_then_8p0_accepted", 8.0, 800, ok);
    endtask

    task automatic case_reset_in_state(int target);
        bit found;
        bit ok;
        string name;
        name = $sformatf("reset_in_state%0d", target);
        reach_state(target, found);
        if (!found) begin
            check(name, 1'b0, "state not reached");
            return;
        end
        #333;
        hold_reset();
        #5000;
        check(name, (^{cb, fb, sw_sel, sw_force, locked, lock_lost, holdover, cal_fail, word_refused}) !== 1'bx &&
              logic_top.state == 4'(IDLE) && cb == 5'd24 && fb == 7'd64 && !sw_sel && !sw_force && !locked &&
              !lock_lost && !holdover && !cal_fail && !word_refused && dither == 2'd0,
              $sformatf("state %0d, code %0d %0d, sw_sel %0b, sw_force %0b, flags %0b%0b%0b%0b%0b", logic_top.state, cb, fb,
                        sw_sel, sw_force, locked, lock_lost, holdover, cal_fail, word_refused));
        #15000;
        rst_n = 1'b1;
        repeat (4) @(posedge ckr_logic);
        write_word(6.0);
        write_register(5'd1, 32'b0101);
        lock_at({name, "_relock"}, 6.0, 400, ok);
    endtask

    // D10: RVn = 3 and c = 12 give phiE = 0 on the align cycle
    task automatic case_align();
        direct = 1'b1;
        hold_reset();
        repeat (3) begin
            #1000 ckr_direct = 1'b1;
            #1000 ckr_direct = 1'b0;
        end
        rst_n = 1'b1;
        q_direct = 16'b0001_1111_1110_0000;
        rv_direct = 4'd4;
        q_lsb_fall_direct = 1'b1;
        q_lsb_direct = 1'b1;
        fork
            begin
                for (int i = 0; i < 40; i++) begin
                    #1000 ckr_direct = 1'b1;
                    #1000 ckr_direct = 1'b0;
                end
            end
            begin
                repeat (3) @(posedge ckr_direct);
                write_register(5'd3, 32'h0000_4007);
                write_register(5'd5, 32'd0);
                write_register(5'd6, 32'd0);
                write_register(5'd1, 32'b0011);
                @(posedge ckr_direct);
                #1;
                check("D10_align_cycle", logic_top.core.align && logic_top.core.count == 4'd3 && logic_top.core.code == 4'd12 &&
                      logic_top.core.error_now == 24'sd0 && logic_top.core.theta == 24'($rtoi(3.75 * PHASE_UI)),
                      $sformatf("align %0b, RVn %0d, c %0d, theta %.4f UI, phiE %.4f UI", logic_top.core.align,
                                logic_top.core.count, logic_top.core.code, real'(logic_top.core.theta) / PHASE_UI,
                                real'(logic_top.core.error_now) / PHASE_UI));
            end
        join
        direct = 1'b0;
    endtask

    task automatic case_gain_estimate(int phase);
        bit  ok;
        real slope;
        real estimate;
        string name;
        name = $sformatf("D11_gain_ff_4p0_phase%0d", phase);
        reference_shift_ps = real'(phase) * PERIOD_PS / 8.0 + 37.0;
        start(4.0, 1'b1);
        lock_at({name, "_lock"}, 4.0, 400, ok);
        slope = (code_frequency(cb, int'(fb) - 4) - code_frequency(cb, int'(fb) + 4)) / 8.0;
        estimate = real'(logic_top.kdco_hz);
        check(name, magnitude(estimate / slope - 1.0) < 0.10,
              $sformatf("KDCO_est %.4f MHz against %.4f MHz at band %0d fine %0d (%.1f%%)", estimate / 1.0e6,
                        slope / 1.0e6, cb, fb, 100.0 * (estimate / slope - 1.0)));
    endtask

    task automatic case_retimer_offset(string side);
        bit  ok;
        real worst;
        start(6.03125, 1'b1);
        lock_at({"D1_retimer_", side, "_lock"}, 6.03125, 400, ok);
        worst = 0.0;
        for (int i = 0; i < 400; i++) begin
            @(posedge ckr_logic);
            if (magnitude(real'(logic_top.core.error_now) / PHASE_UI) > worst) worst = magnitude(real'(logic_top.core.error_now) / PHASE_UI);
        end
        check({"D1_retimer_", side}, worst < 0.25 && !lock_lost, $sformatf("max |phiE| %.4f UI over 400 cycles, lock_lost %0b", worst, lock_lost));
    endtask

    task automatic case_dither_learning();
        bit  ok;
        real truth;
        real worst;
        start(6.0371, 1'b1);
        lock_at("R5_lock", 6.0371, 400, ok);
        wait_cycles(400);
        for (int pass = 0; pass < 2; pass++) begin
            truth = tdc_model.dither_s[1] * frequency;
            if (pass == 0) reference_shift_ps += 0.75 * PERIOD_PS / 6.0371;
            else write_word(6.1371);
            worst = 0.0;
            for (int i = 0; i < 300; i++) begin
                @(posedge ckr_logic);
                if (magnitude(real'(logic_top.dither_gain) / PHASE_UI / truth - 1.0) > worst)
                    worst = magnitude(real'(logic_top.dither_gain) / PHASE_UI / truth - 1.0);
            end
            check(pass == 0 ? "R5_phase_step_dither_gain" : "R5_word_step_dither_gain", worst < 0.2 && !lock_lost,
                  $sformatf("dither gain within %.1f%% of %.5f UI over 300 cycles, lock_lost %0b", 100.0 * worst, truth, lock_lost));
        end
    endtask

    // Pick the case and run it
    initial begin
        int  value;
        real fcw;
        hold_reset();
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb_logic: no +case=NAME");
        $display("tb_logic: case %s", case_name);
        if (!$value$plusargs("value=%d", value)) value = 0;
        if (!$value$plusargs("fcw=%f", fcw)) fcw = 6.0;
        if (case_name == "startup") case_startup(fcw);
        else if (case_name == "out_of_band") case_out_of_band();
        else if (case_name == "in_band_step") case_in_band_step();
        else if (case_name == "cal_fail") case_cal_fail();
        else if (case_name == "stop_mid_lock") case_stop_mid_lock();
        else if (case_name == "stop_in_search") case_stop_in_search(value);
        else if (case_name == "return_phase") case_return_phase(fcw, value);
        else if (case_name == "drift") case_drift();
        else if (case_name == "write_in_state") case_write_in_state(value);
        else if (case_name == "refused_word") case_refused_word();
        else if (case_name == "reset_in_state") case_reset_in_state(value);
        else if (case_name == "align") case_align();
        else if (case_name == "gain_estimate") case_gain_estimate(value);
        else if (case_name == "retimer_early") case_retimer_offset("early");
        else if (case_name == "retimer_late") case_retimer_offset("late");
        else if (case_name == "dither_learning") case_dither_learning();
        else $fatal(1, "tb_logic: unknown case %s", case_name);
        check("model_assertions", dco_model.errors + tdc_model.errors + counter_model.errors == 0,
              $sformatf("%0d model assertions failed", dco_model.errors + tdc_model.errors + counter_model.errors));
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("tb_logic: %0d checks, %0d failed", checks, failures);
        $finish;
    end

endmodule
