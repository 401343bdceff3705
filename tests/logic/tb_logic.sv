// Logic bench around the block models

`timescale 1ps/1fs

module tb_logic;

    localparam real PHASE_UI   = 2.0 ** 20;
    localparam real FCW_UNIT   = 2.0 ** 15;
    localparam real GAIN_UNIT  = 2.0 ** 12;
    localparam real PERIOD_PS  = 2000.0;
    localparam real FREF_HZ    = 500.0e6;
    localparam real SPINE_LIMIT_HZ = 4.04e9;
    localparam real SIMULATION_LIMIT_PS = 5.0e9;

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

    // Internal signals that the cases read
    // The logic's own names can change, so every hierarchical read of heist_top is made here.
    wire [3:0]         state_now        = logic_top.state;
    wire [18:0]        word_active      = logic_top.fcw_active;
    wire [18:0]        word_register    = logic_top.registers.fcw;
    wire [31:0]        kdco_estimate    = logic_top.kdco_hz;
    wire signed [23:0] gain_now         = logic_top.gain;
    wire [18:0]        word_in_use      = logic_top.core.fcw_previous;
    wire [17:0]        dither_gain_now  = logic_top.dither_gain;
    wire [4:0]         restore_band     = logic_top.restore_band;
    wire [6:0]         restore_fine     = logic_top.restore_fine;
    wire               hold_request     = logic_top.hold_request;
    wire               stopped_now      = logic_top.stopped;
    wire               stop_taken       = logic_top.hold_sync[0];
    wire [4:0]         hold_band_now    = logic_top.hold_band;
    wire [6:0]         hold_fine_now    = logic_top.hold_fine;
    wire               learn_allow      = logic_top.learn_allow;
    wire [4:0]         search_mask      = logic_top.search.bit_mask;
    wire [4:0]         search_cycle     = logic_top.search.cycle;
    wire [6:0]         estimate_fine    = logic_top.estimate.fine;
    wire [4:0]         estimate_cycle   = logic_top.estimate.cycle;
    wire [2:0]         estimate_step    = logic_top.estimate.step;
    wire               core_valid       = logic_top.core.sample_valid;
    wire               core_align       = logic_top.core.align;
    wire               core_tracking    = logic_top.core.tracking;
    wire [3:0]         core_code        = logic_top.core.code;
    wire [3:0]         core_count       = logic_top.core.count;
    wire [23:0]        core_theta       = logic_top.core.theta;
    wire [1:0]         core_dither      = logic_top.core.dither_sample;
    wire signed [23:0] phase_error_now  = logic_top.core.error_now;
    wire signed [43:0] integral_now     = logic_top.core.filter.integral;
    wire [3:0]         shadow_state     = shadow_top.state;
    wire [18:0]        shadow_active    = shadow_top.fcw_active;
    wire [18:0]        shadow_register  = shadow_top.registers.fcw;
    wire [31:0]        shadow_kdco      = shadow_top.kdco_hz;
    wire signed [23:0] shadow_gain      = shadow_top.gain;

    // Shadow of the logic that never sees a refused word
    // A refused word may set word_refused and nothing else, so the shadow, which takes the same
    // inputs and every other write, must stay in step with the logic under test.
    logic        mask_write = 1'b0;
    logic [31:0] shadow_read_data;
    logic [4:0]  shadow_cb;
    logic [6:0]  shadow_fb;
    logic [1:0]  shadow_dither;
    logic        shadow_sw_sel;
    logic        shadow_sw_force;
    logic        shadow_locked;
    logic        shadow_lock_lost;
    logic        shadow_holdover;
    logic        shadow_cal_fail;
    /* verilator lint_off UNUSEDSIGNAL */
    logic        shadow_word_refused;
    /* verilator lint_on UNUSEDSIGNAL */

    heist_top shadow_top (
        .clk            (ckr_logic),
        .rst_n          (rst_n),
        .div16          (div16),
        .q              (direct ? q_direct : q),
        .q_lsb          (direct ? q_lsb_direct : q_lsb),
        .q_lsb_fall     (direct ? q_lsb_fall_direct : q_lsb_fall),
        .rv             (direct ? rv_direct : rv),
        .reg_write      (reg_write && !mask_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_read_data  (shadow_read_data),
        .cb             (shadow_cb),
        .fb             (shadow_fb),
        .dither         (shadow_dither),
        .sw_sel         (shadow_sw_sel),
        .sw_force       (shadow_sw_force),
        .locked         (shadow_locked),
        .lock_lost      (shadow_lock_lost),
        .holdover       (shadow_holdover),
        .cal_fail       (shadow_cal_fail),
        .word_refused   (shadow_word_refused)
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
    int    skip_edges = 0;
    bit    search_seen = 1'b0;
    bit    runt_pending = 1'b0;
    bit    shadow_diverged = 1'b0;
    string shadow_note = "";
    int    trace_fine [256];
    real   trace_error [256];
    int    trace_gain [256];
    logic [18:0] trace_word [256];
    bit    trace_locked [256];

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

    // Make the reference, with stops, missing edges, runt pulses and phase shifts
    // A runt is a 100 ps pulse in the low half of its period. It is placed so that its delayed
    // copy spans a ckv rising edge, because the retimer would miss it otherwise and the case
    // would test nothing.
    initial begin
        real edge_ps;
        real delay_ps;
        real period_ps;
        real runt_ps;
        edge_ps = 0.0;
        for (int k = 1; k < 3000000; k++) begin
            edge_ps = real'(k) * PERIOD_PS + reference_shift_ps;
            if (edge_ps > $realtime) #(edge_ps - $realtime);
            if (drift_rate != 0.0) drift = drift_rate * 1.0e-6 * ($realtime - drift_start_ps) * 1.0e-6;
            if (reference_on && skip_edges > 0) begin
                skip_edges--;
            end else if (reference_on) begin
                fref = 1'b1;
                #(PERIOD_PS / 2.0) fref = 1'b0;
                if (runt_pending) begin
                    runt_pending = 1'b0;
                    #(PERIOD_PS / 10.0);
                    delay_ps  = (tdc_model.delay_s + tdc_model.dither_s[dither]) * 1.0e12;
                    period_ps = 1.0e12 / frequency;
                    runt_ps   = tdc_model.last_rise - 50.0 - delay_ps +
                                period_ps * $ceil(($realtime + delay_ps + 50.0 - tdc_model.last_rise) / period_ps);
                    if (runt_ps > $realtime) #(runt_ps - $realtime);
                    fref = 1'b1;
                    #100.0 fref = 1'b0;
                end
            end
        end
    end

    // Stop a case that hangs, by simulated time so that the limit does not depend on the machine
    initial begin
        #(SIMULATION_LIMIT_PS);
        $fatal(1, "tb_logic: case %s ran past %.1f ms of simulated time", case_name, SIMULATION_LIMIT_PS * 1.0e-9);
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
            if (spine_overspeed < 5) $display("  %.4f GHz on the spine at %0t ps (state %0d)", frequency / 1.0e9, $time, state_now);
        end
    end

    always @(posedge ckr_logic) begin
        if ((state_now == SEARCH || state_now == ESTIMATE) && sw_sel) search_on_dco++;
        if (state_now == SEARCH) search_seen = 1'b1;
    end

    // Watch the hold code against the restore code that it was taken from
    // The watchdog takes the code from the ckr domain only on two agreeing samples, so whenever it
    // holds the DCO the code must be a restore code that the sequencer really kept.
    int  hold_code_wrong = 0;
    int  force_live = 0;
    bit  watch_hold = 1'b0;
    logic [11:0] restore_last = '0;
    logic [11:0] restore_before = '0;

    always @(restore_band or restore_fine) begin
        restore_before = restore_last;
        restore_last = {restore_band, restore_fine};
    end

    always @(posedge div16) begin
        #1;
        if (watch_hold && stopped_now && {cb, fb} != restore_last && {cb, fb} != restore_before) begin
            hold_code_wrong++;
            if (hold_code_wrong < 4) $display("  hold code %0d %0d at %0t ps, restore code %0d %0d", cb, fb, $time,
                                              restore_band, restore_fine);
        end
    end

    // Count force edges that meet a running reference, which the switch must take cleanly
    always @(posedge sw_force) if (reference_on && skip_edges == 0) force_live++;

    // Compare the logic with its shadow on every ckr cycle, except for word_refused
    always @(posedge ckr_logic) begin
        logic [31:0] read_mask;
        #1;
        read_mask = reg_address == 5'd7 ? ~32'h10 : '1;
        if (rst_n === 1'b1 && !shadow_diverged &&
            ({cb, fb, dither, sw_sel, sw_force, locked, lock_lost, holdover, cal_fail, state_now, word_active,
              word_register, kdco_estimate, gain_now, reg_read_data & read_mask} !==
             {shadow_cb, shadow_fb, shadow_dither, shadow_sw_sel, shadow_sw_force, shadow_locked, shadow_lock_lost,
              shadow_holdover, shadow_cal_fail, shadow_state, shadow_active, shadow_register, shadow_kdco, shadow_gain,
              shadow_read_data & read_mask})) begin
            shadow_diverged = 1'b1;
            shadow_note = $sformatf("at %0t ps state %0d/%0d, word %h/%h, code %0d %0d/%0d %0d, flags %b/%b", $time,
                                    state_now, shadow_state, word_active, shadow_active, cb, fb, shadow_cb, shadow_fb,
                                    {sw_sel, sw_force, locked, lock_lost, holdover, cal_fail},
                                    {shadow_sw_sel, shadow_sw_force, shadow_locked, shadow_lock_lost, shadow_holdover, shadow_cal_fail});
        end
    end

    // Print every ckr cycle with +debug
    bit debug = 1'b0;
    initial debug = $test$plusargs("debug");

    always @(posedge ckr_logic) begin
        if (debug) $display("  %0t state %0d align %0b valid %0b rv %0d c %0d rvn %0d theta %.4f phiE %.4f fine %0d band %0d locked %0b hold %0b g %.5f learn %0b d %0d sel %0b force %0b stopped %0b",
                            $time, state_now, core_align, core_valid, rv, core_code,
                            core_count, real'(core_theta) / PHASE_UI, real'(phase_error_now) / PHASE_UI,
                            fb, cb, locked, hold_request, real'(dither_gain_now) / PHASE_UI, learn_allow, core_dither,
                            sw_sel, sw_force, stopped_now);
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
        reference_on = 1'b1;
        skip_edges = 0;
        runt_pending = 1'b0;
        #20000;
        shadow_diverged = 1'b0;
        shadow_note = "";
        rst_n = 1'b1;
        repeat (4) @(posedge ckr_logic);
        write_word(fcw);
        write_register(5'd5, 32'($rtoi(tdc_model.dither_s[1] * fcw * FREF_HZ * PHASE_UI + 0.5)));
        if (enable) write_register(5'd1, 32'b0101);
    endtask

    task automatic wait_state(int target, int cycles, output bit found);
        found = 1'b0;
        for (int i = 0; i < 4 * cycles; i++) begin
            if (state_now == 4'(target)) begin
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
            if (state_now == 4'(TRACK) && locked && sw_sel && word_active == target) begin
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

    // KDCO that the loop's gain in use stands for, G = -f_R/KDCO
    function automatic real gain_kdco();
        return -FREF_HZ / (real'(gain_now) / GAIN_UNIT);
    endfunction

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
            check(name, 1'b0, $sformatf("no lock at FCW %.4f within %0d cycles, state %0d", fcw, cycles, state_now));
            return;
        end
        wait_cycles(32);
        average_frequency(16, average);
        ok = magnitude(average / (fcw * FREF_HZ) - 1.0) < 1.0e-3 && word_active == 19'(word(fcw));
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
                found = state_now == 4'(IDLE);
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
                found = state_now == 4'(TRACK);
            end
            HOLDOVER: begin
                start(4.0, 1'b1);
                lock_at("reach_lock_4p0", 4.0, 400, ok);
                reference_on = 1'b0;
                wait_cycles(100);
                reference_on = 1'b1;
                wait_state(HOLDOVER, 100, found);
                wait_cycles(4);
                found = found && state_now == 4'(HOLDOVER);
            end
            FAIL: begin
                start(8.0, 1'b1);
                wait_state(FAIL, 2000, found);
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
            int  latency;
            int  move;
            string direction;
            pass = (order == 0) == up_first ? 0 : 1;
            if (pass == 0) direction = "up";
            else           direction = "down";
            step = pass == 0 ? 0.2 : -0.2;
            gain_before = real'(gain_now) / GAIN_UNIT;
            expected = gain_before * step;
            @(posedge ckr_logic);
            write_word(real'(word_active) / FCW_UNIT + step);

            // Take the move on the edge at which the word comes into use
            // The sequencer takes the word 12 cycles after the write, once its code is predicted,
            // and the word then waits for its gains, so it reaches the filter some 70 cycles after
            // the write.
            latency = -1;
            for (int i = 0; i < 128 && latency < 0; i++) begin
                @(negedge ckr_logic);
                fine_before = fb;
                @(posedge ckr_logic);
                #1;
                if (word_in_use == word_register) latency = i;
            end
            move = int'(fb) - fine_before;
            check({"D3_step_", direction, "_fine_move"},
                  latency >= 0 && latency <= 92 && (move < 0) == (expected < 0) &&
                  magnitude(real'(move) - expected) <= 0.25 * magnitude(expected),
                  $sformatf("fine %0d -> %0d %0d cycles after the write, expected %.1f LSB", fine_before, fb, latency, expected));
            lost_cycles = 0;
            for (int i = 0; i < 300; i++) begin
                if (!locked || state_now != 4'(TRACK)) lost_cycles++;
                wait_cycles(1);
            end
            gain_after = real'(gain_now) / GAIN_UNIT;
            check({"D3_step_", direction, "_lock_held"}, lost_cycles == 0 && !lock_lost,
                  $sformatf("%0d cycles out of lock, lock_lost %0b", lost_cycles, lock_lost));
            check({"D9_step_", direction, "_gain_scaled"},
                  magnitude(gain_after / (gain_before * ((real'(word_active) / FCW_UNIT - step) /
                                                         (real'(word_active) / FCW_UNIT)) ** 2) - 1.0) < 0.01,
                  $sformatf("G %.2f -> %.2f LSB per FCW", gain_before, gain_after));
        end
    endtask

    task automatic case_cal_fail();
        bit found;
        start(8.0, 1'b1);
        wait_state(FAIL, 2000, found);
        wait_cycles(100);
        check("cal_fail_flagged", found && cal_fail && !sw_sel && !sw_force && !locked && state_now == 4'(FAIL),
              $sformatf("state %0d, cal_fail %0b, sw_sel %0b, sw_force %0b", state_now, cal_fail, sw_sel, sw_force));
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
        integral_before = integral_now;
        // Wait out the watchdog before sampling the held code
        // The force comes 10 div16 cycles after the last activity step that the watchdog saw,
        // which can be as late as 35 ckr cycles after the stop at 3 GHz.
        reference_on = 1'b0;
        wait_cycles(40);
        band_held = cb;
        fine_held = fb;
        frozen = 1'b1;
        for (int i = 0; i < 70; i++) begin
            if (cb != 5'(band_held) || fb != 7'(fine_held) || !holdover || !sw_force) frozen = 1'b0;
            wait_cycles(1);
        end
        check("holdover_flagged", holdover && sw_force, $sformatf("holdover %0b, sw_force %0b", holdover, sw_force));
        check("holdover_code_frozen", frozen && band_held == int'(restore_band) && fine_held == int'(restore_fine) &&
              magnitude(real'(fine_held - fine_before)) <= 2.0 && magnitude(frequency / frequency_before - 1.0) < 2.0e-3,
              $sformatf("code %0d %0d held, fine %0d before the stop, %.5f against %.5f GHz", band_held, fine_held, fine_before,
                        frequency / 1.0e9, frequency_before / 1.0e9));

        // Bring the reference back at another phase and check the filter stayed frozen
        reference_shift_ps += 0.37 * PERIOD_PS;
        reference_on = 1'b1;
        wait_state(HOLDOVER, 40, ok);
        check("holdover_filter_frozen", ok && integral_now == integral_before,
              $sformatf("holdover state %0b, integral %s", ok, pick(integral_now == integral_before, "kept", "changed")));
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
        locked_hz = code_frequency(restore_band, restore_fine);
        write_word(8.0);
        found = 1'b0;
        for (int i = 0; i < 2000 && !found; i++) begin
            if (step < 5) found = state_now == 4'(SEARCH) && search_mask == 5'(16 >> step) && search_cycle == 5'd5;
            else found = state_now == 4'(ESTIMATE) && estimate_fine == (step == 5 ? 7'd16 : 7'd112) && estimate_cycle == 5'd8;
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
        bit  ok;
        int  fine_held;
        int  lost;
        real worst;
        string name;
        name = $sformatf("D5_return_%0d_phase%0d", $rtoi(fcw * 10.0), phase);
        start(fcw, 1'b1);
        lock_at({name, "_lock"}, fcw, 400, ok);
        wait_cycles(128);
        reference_on = 1'b0;
        wait_cycles(500);
        reference_shift_ps += real'(phase) * PERIOD_PS / 16.0;
        reference_on = 1'b1;
        wait_state(HOLDOVER, 40, ok);
        wait_state(TRACK, 100, ok);
        @(posedge ckr_logic);
        fine_held = int'(restore_fine);
        worst = 0.0;
        lost = 0;
        for (int i = 0; i < 32; i++) begin
            @(posedge ckr_logic);
            #1;
            if (magnitude(real'(phase_error_now) / PHASE_UI) > worst) worst = magnitude(real'(phase_error_now) / PHASE_UI);
            if (!locked || state_now != 4'(TRACK)) lost++;
        end
        check(name, ok && worst < 0.25 && !lock_lost && lost == 0,
              $sformatf("tracking again %0b, max |phiE| %.4f UI in 32 cycles against 0.25, fine %0d held, lock_lost %0b, %0d cycles unlocked",
                        ok, worst, fine_held, lock_lost, lost));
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
        for (int i = 0; i < 40000 && left_at < 0; i++) begin
            if (saturated_at < 0 && (fb == 7'd127 || fb == 7'd0)) saturated_at = i;
            if (state_now != 4'(TRACK)) begin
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
        check({name, "_flags"}, !cal_fail && sw_sel && !sw_force && word_register == 19'(word(word_new)),
              $sformatf("cal_fail %0b, sw_sel %0b, sw_force %0b", cal_fail, sw_sel, sw_force));
    endtask

    task automatic case_refused_word();
        bit ok;
        start(6.0, 1'b1);
        lock_at("refused_lock_6p0", 6.0, 400, ok);
        write_register(5'd0, word(3.5));
        check("refused_low_word", word_refused && word_register == 19'(word(6.0)),
              $sformatf("word_refused %0b, FCW %.5f", word_refused, real'(word_register) / FCW_UNIT));
        write_register(5'd7, 32'h10);
        check("refused_flag_cleared", !word_refused, $sformatf("word_refused %0b", word_refused));
        write_register(5'd0, word(8.0) + 32'd1);
        write_register(5'd0, 32'h8003_0000);
        check("refused_high_word", word_refused && word_register == 19'(word(6.0)),
              $sformatf("word_refused %0b, FCW %.5f", word_refused, real'(word_register) / FCW_UNIT));
        wait_cycles(100);
        check("refused_lock_held", locked && !lock_lost && word_active == 19'(word(6.0)),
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
              state_now == 4'(IDLE) && cb == 5'd24 && fb == 7'd64 && !sw_sel && !sw_force && !locked &&
              !lock_lost && !holdover && !cal_fail && !word_refused && dither == 2'd0,
              $sformatf("state %0d, code %0d %0d, sw_sel %0b, sw_force %0b, flags %0b%0b%0b%0b%0b", state_now, cb, fb,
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
                check("D10_align_cycle", core_align && core_count == 4'd3 && core_code == 4'd12 &&
                      phase_error_now == 24'sd0 && core_theta == 24'($rtoi(3.75 * PHASE_UI)),
                      $sformatf("align %0b, RVn %0d, c %0d, theta %.4f UI, phiE %.4f UI", core_align,
                                core_count, core_code, real'(core_theta) / PHASE_UI,
                                real'(phase_error_now) / PHASE_UI));
            end
        join
        direct = 1'b0;
    endtask

    task automatic case_gain_estimate(int phase);
        bit  ok;
        real slope;
        real estimate;
        string name;
        name = $sformatf("D11_gain_4p0_phase%0d", phase);
        reference_shift_ps = real'(phase) * PERIOD_PS / 8.0 + 37.0;
        start(4.0, 1'b1);
        lock_at({name, "_lock"}, 4.0, 400, ok);
        slope = (code_frequency(cb, int'(fb) - 4) - code_frequency(cb, int'(fb) + 4)) / 8.0;
        estimate = gain_kdco();
        check(name, magnitude(estimate / slope - 1.0) < 0.10,
              $sformatf("KDCO of the G in use %.4f MHz against %.4f MHz at band %0d fine %0d (%.1f%%), KDCO_est %.4f MHz",
                        estimate / 1.0e6, slope / 1.0e6, cb, fb, 100.0 * (estimate / slope - 1.0), real'(kdco_estimate) / 1.0e6));
    endtask

    task automatic case_retimer_offset(string side);
        bit  ok;
        real worst;
        start(6.03125, 1'b1);
        lock_at({"D1_retimer_", side, "_lock"}, 6.03125, 400, ok);
        worst = 0.0;
        for (int i = 0; i < 400; i++) begin
            @(posedge ckr_logic);
            if (magnitude(real'(phase_error_now) / PHASE_UI) > worst) worst = magnitude(real'(phase_error_now) / PHASE_UI);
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
                if (magnitude(real'(dither_gain_now) / PHASE_UI / truth - 1.0) > worst)
                    worst = magnitude(real'(dither_gain_now) / PHASE_UI / truth - 1.0);
            end
            check(pick(pass == 0, "R5_phase_step_dither_gain", "R5_word_step_dither_gain"), worst < 0.2 && !lock_lost,
                  $sformatf("dither gain within %.1f%% of %.5f UI over 300 cycles, lock_lost %0b", 100.0 * worst, truth, lock_lost));
        end
    endtask

    // Choose between two strings, which a conditional operator would pad to one width
    function automatic string pick(bit condition, string chosen, string other);
        if (condition) return chosen;
        return other;
    endfunction


    // Names for the sweep and slip cases
    localparam int IN_BAND     = 0;
    localparam int OUT_OF_BAND = 1;
    localparam int REFUSED     = 2;
    localparam real NEAR_STEP  = 1.0 / 32.0;
    // An in-band move of about 20 to 40 fine LSB, and the cycles swept while it waits for its gains
    localparam real MOVE_STEP    = 0.15;
    localparam int  MOVE_OFFSETS = 60;
    localparam int  MOVE_STOP_OFFSETS = 84;
    string sweep_setting = "";
    localparam int DISTURBANCES = 7;

    function automatic string state_name(int value);
        case (value)
            IDLE:     return "idle";
            SWITCH:   return "switch";
            SEARCH:   return "search";
            ESTIMATE: return "estimate";
            ACQUIRE:  return "acquire";
            TRACK:    return "track";
            HOLDOVER: return "holdover";
            FAIL:     return "fail";
            default:  return "unknown";
        endcase
    endfunction

    function automatic string kind_name(int kind);
        case (kind)
            IN_BAND:     return "in_band";
            OUT_OF_BAND: return "out_of_band";
            default:     return "refused";
        endcase
    endfunction

    function automatic string disturbance_name(int disturbance);
        case (disturbance)
            0:       return "miss1";
            1:       return "miss2";
            2:       return "runt";
            3:       return "step0p75";
            4:       return "step1p25";
            5:       return "step2";
            default: return "step4";
        endcase
    endfunction

    function automatic real disturbance_step(int disturbance);
        case (disturbance)
            3:       return 0.75;
            4:       return 1.25;
            5:       return 2.0;
            6:       return 4.0;
            default: return 0.0;
        endcase
    endfunction

    function automatic string estimate_step_name(int step);
        case (step)
            1:       return "LOW";
            2:       return "HIGH";
            3:       return "DIVIDE";
            4:       return "TARGET";
            default: return "IDLE";
        endcase
    endfunction

    task automatic read_register(logic [4:0] address, output logic [31:0] data);
        reg_address = address;
        #1;
        data = reg_read_data;
    endtask

    // Wait on ckr edges for a state, looking 1 ps after each edge
    task automatic wait_edges(int target, int edges, output bit found);
        found = 1'b0;
        for (int i = 0; i < edges && !found; i++) begin
            @(posedge ckr_logic);
            #1;
            found = state_now == 4'(target);
        end
    endtask

    // Slope of the model DCO at a code, in Hz per fine LSB
    function automatic real code_slope(int band, int fine);
        int low;
        int high;
        low  = fine < 4 ? 0 : fine - 4;
        high = fine > 123 ? 127 : fine + 4;
        return (code_frequency(band, low) - code_frequency(band, high)) / real'(high - low);
    endfunction

    // Start from a preset code with the gain of a DCO slope
    // The preset bit goes in one write ahead of enable, so that the DCO settles on the code first.
    task automatic start_preset_code(real fcw, int band, int fine, real slope);
        start(fcw, 1'b0);
        write_register(5'd3, 32'((fine << 8) | band));
        write_register(5'd4, 32'($rtoi(-FREF_HZ / slope * GAIN_UNIT)) & 32'h00ff_ffff);
        write_register(5'd6, 32'd0);
        write_register(5'd1, 32'b0110);
        wait_cycles(8);
        write_register(5'd1, 32'b0111);
    endtask

    // Start from the preset code nearest the word
    task automatic start_preset(real fcw);
        int  band;
        int  fine;
        real best;
        real miss;
        best = 1.0e30;
        band = 0;
        fine = 64;
        for (int b = 0; b < 32; b++) begin
            for (int c = 32; c <= 96; c++) begin
                miss = magnitude(code_frequency(b, c) - fcw * FREF_HZ);
                if (miss < best) begin
                    best = miss;
                    band = b;
                    fine = c;
                end
            end
        end
        start_preset_code(fcw, band, fine, code_slope(band, fine));
    endtask

    // Bring the loop to the first ckr edge of a state for the write sweep
    task automatic sweep_entry(string setting, int target, output bit found);
        int taken;
        found = 1'b0;
        if (setting == "startup") begin
            start(6.0, target != IDLE);
            if (target == IDLE) begin
                @(posedge ckr_logic);
                #1;
                found = state_now == 4'(IDLE);
            end else begin
                wait_edges(target, 1500, found);
            end
        end else if (setting == "relock") begin
            start(4.0, 1'b1);
            wait_lock_at(19'(word(4.0)), 800, taken);
            if (taken < 0) return;
            wait_cycles(8);
            write_word(8.0);
            wait_edges(SWITCH, 20, found);
            if (found && target != SWITCH) wait_edges(target, 1500, found);
        end else if (setting == "holdover") begin
            start(6.0, 1'b1);
            wait_lock_at(19'(word(6.0)), 800, taken);
            if (taken < 0) return;
            wait_cycles(64);
            reference_on = 1'b0;
            wait_cycles(500);
            reference_on = 1'b1;
            wait_edges(HOLDOVER, 4, found);
        end else if (setting == "fail") begin
            start(8.0, 1'b1);
            wait_edges(FAIL, 3000, found);
        end else if (setting == "move") begin
            start(6.0, 1'b1);
            wait_lock_at(19'(word(6.0)), 800, taken);
            if (taken < 0) return;
            wait_cycles(64);
            write_word(fb >= 7'd64 ? 6.0 + MOVE_STEP : 6.0 - MOVE_STEP);
            found = state_now == 4'(TRACK);
        end
    endtask

    // Offsets swept in a state, -1 once the list is done
    // Tracking takes its first 32 cycles and a few later ones, idle and fail their first eight,
    // and every other state is swept until the write lands outside it.
    function automatic int sweep_offset(int target, int index);
        if (target == TRACK && sweep_setting == "move") return index < MOVE_OFFSETS ? index : -1;
        if (target == TRACK) begin
            if (index < 32) return index;
            case (index)
                32:      return 40;
                33:      return 64;
                34:      return 128;
                35:      return 256;
                default: return -1;
            endcase
        end
        if (target == IDLE || target == FAIL) return index < 8 ? index : -1;
        return index;
    endfunction

    // The word that a sweep writes
    function automatic logic [31:0] sweep_data(string setting, int kind, int offset, logic [18:0] old_word);
        real old_fcw;
        real near;
        old_fcw = real'(old_word) / FCW_UNIT;
        if (kind == REFUSED) begin
            case (offset % 3)
                0:       return word(3.5);
                1:       return word(8.0) + 32'd1;
                default: return 32'h8000_0000 | 32'(old_word);
            endcase
        end
        if (setting == "fail")   return kind == IN_BAND ? word(6.5) : word(4.0);
        if (kind == OUT_OF_BAND) return setting == "relock" ? word(6.0) : word(4.0);
        near = fb >= 7'd64 ? old_fcw + NEAR_STEP : old_fcw - NEAR_STEP;
        if (near > 8.0) near = old_fcw - NEAR_STEP;
        if (near < 4.0) near = old_fcw + NEAR_STEP;
        return word(near);
    endfunction

    function automatic string position(int target, int offset);
        if (target == SEARCH)
            return $sformatf("search offset %0d (bit mask %b, cycle %0d)", offset, search_mask, search_cycle);
        if (target == ESTIMATE)
            return $sformatf("estimate offset %0d (%s, cycle %0d)", offset, estimate_step_name(estimate_step), estimate_cycle);
        return $sformatf("%s offset %0d", state_name(target), offset);
    endfunction

    // Bring the loop to an offset of a state, or report that the state ends before it
    // A state never reached is a failed check, and one left before the offset ends the sweep.
    task automatic reach_offset(string setting, int target, int offset, string name, output bit beyond);
        bit found;
        beyond = 1'b1;
        sweep_entry(setting, target, found);
        if (!found) begin
            check(name, 1'b0, $sformatf("%s never reached, state %0d", state_name(target), state_now));
            return;
        end
        repeat (offset) @(posedge ckr_logic);
        #1;
        if (state_now != 4'(target)) begin
            $display("  %s ended before offset %0d in %s (state %0d)", state_name(target), offset, setting, state_now);
            return;
        end
        beyond = 1'b0;
    endtask

    // Write one word at one offset and judge where the loop ends
    task automatic sweep_point(string setting, int target, int offset, int kind, output bit beyond);
        int    taken;
        logic [18:0] old_word;
        logic [18:0] expected;
        logic [31:0] data;
        real   slope;
        real   secant;
        real   kdco_error;
        string name;
        string where;
        string wrong;
        string outcome;
        string gain_note;
        beyond = 1'b0;
        gain_note = "";
        kdco_error = 0.0;
        name = $sformatf("sweep_%s_%s_%s_%0d", setting, state_name(target), kind_name(kind), offset);
        reach_offset(setting, target, offset, name, beyond);
        if (beyond) return;

        // Write on the next edge, hiding a refused word from the shadow
        where = position(target, offset);
        old_word = word_register;
        data = sweep_data(setting, kind, offset, old_word);
        expected = kind == REFUSED ? old_word : data[18:0];
        mask_write = kind == REFUSED;
        write_register(5'd0, data);
        mask_write = 1'b0;
        search_seen = 1'b0;
        if (target == IDLE) write_register(5'd1, 32'b0101);

        // Judge the end: locked at the last accepted word, or still in fail after a refused one
        wrong = "";
        outcome = "";
        if (setting == "fail" && kind == REFUSED) begin
            wait_cycles(100);
            if (state_now != 4'(FAIL) || !cal_fail) wrong = {wrong, $sformatf("; left fail (state %0d, cal_fail %0b)", state_now, cal_fail)};
            outcome = "still in fail";
        end else begin
            wait_lock_at(expected, 2500, taken);
            if (taken < 0) begin
                wrong = {wrong, $sformatf("; no lock in 2500 cycles (state %0d, word in use %.5f, cal_fail %0b)", state_now,
                                          real'(word_active) / FCW_UNIT, cal_fail)};
            end else begin
                wait_cycles(16);
                if (state_now != 4'(TRACK) || !locked || !sw_sel || sw_force)
                    wrong = {wrong, $sformatf("; lock not held (state %0d, locked %0b, sw_sel %0b, sw_force %0b)", state_now, locked, sw_sel, sw_force)};
                slope = code_slope(cb, fb);
                secant = (code_frequency(cb, 16) - code_frequency(cb, 112)) / 96.0;
                kdco_error = gain_kdco() / slope - 1.0;
                gain_note = $sformatf("KDCO of the G in use %.3f MHz against the slope %.3f MHz at band %0d fine %0d (%.1f%%), KDCO_est %.3f MHz, secant 16 to 112 %.3f MHz",
                                      gain_kdco() / 1.0e6, slope / 1.0e6, cb, fb, 100.0 * kdco_error,
                                      real'(kdco_estimate) / 1.0e6, secant / 1.0e6);
                outcome = $sformatf("locked after %0d cycles", taken);
            end
            if (cal_fail) wrong = {wrong, "; cal_fail"};

            // An in-band word in tracking, or in the wait after holdover, is taken without a search
            if (kind == IN_BAND && (target == TRACK || target == HOLDOVER) && search_seen) wrong = {wrong, "; searched for an in-band word"};
        end
        if (word_active != expected) wrong = {wrong, $sformatf("; word in use %.5f", real'(word_active) / FCW_UNIT)};
        if (word_register != expected) wrong = {wrong, $sformatf("; FCW register %.5f", real'(word_register) / FCW_UNIT)};
        if (kind == REFUSED) begin
            if (!word_refused)  wrong = {wrong, "; word_refused clear"};
            if (shadow_diverged) wrong = {wrong, "; the refused word changed the logic ", shadow_note};
        end else if (word_refused) begin
            wrong = {wrong, "; word_refused set"};
        end
        check(name, wrong == "", $sformatf("%h written at %s%s%s", data, where, pick(outcome == "", "", {", ", outcome}), wrong));
        if (gain_note != "") check({name, "_gain"}, magnitude(kdco_error) < 0.10, gain_note);
    endtask

    task automatic case_write_sweep(string setting, int target);
        bit beyond;
        int offset;
        int points;
        points = 0;
        beyond = 1'b0;
        $display("tb_logic: writes at every offset of %s, %s", state_name(target), setting);
        sweep_setting = setting;
        for (int index = 0; index < 400 && !beyond; index++) begin
            offset = sweep_offset(target, index);
            if (offset < 0) break;
            for (int kind = 0; kind < 3 && !beyond; kind++) sweep_point(setting, target, offset, kind, beyond);
            if (!beyond) points++;
        end
        $display("tb_logic: %0d offsets of %s swept, %s", points, state_name(target), setting);
    endtask

    // One slip in a state in which the loop runs
    task automatic slip_point(string setting, real fcw, int disturbance);
        bit    found;
        int    taken;
        int    fine_sum;
        int    bad_states;
        int    spine_wrong;
        int    unlocked;
        int    seen_at;
        int    resume_at;
        int    from;
        real   fine_before;
        real   spread;
        real   error_ui;
        real   worst_late;
        real   excursion;
        int    fine_seen;
        int    held;
        bit    realigned;
        real   allowed;
        logic [31:0] status;
        string name;
        string first_bad;
        string seen_note;
        string wrong;
        name = $sformatf("slip_%s_%0d_%s", setting, $rtoi(fcw * 10.0), disturbance_name(disturbance));
        found = 1'b0;
        if (setting == "track") begin
            start(fcw, 1'b1);
            wait_lock_at(19'(word(fcw)), 800, taken);
            found = taken >= 0;
            if (found) wait_cycles(64);
        end else if (setting == "acquire_search") begin
            start(fcw, 1'b1);
            wait_edges(ACQUIRE, 1500, found);
        end else if (setting == "acquire_preset") begin
            start_preset(fcw);
            wait_edges(ACQUIRE, 100, found);
        end else begin
            start(fcw, 1'b1);
            wait_lock_at(19'(word(fcw)), 800, taken);
            if (taken >= 0) begin
                wait_cycles(64);
                reference_on = 1'b0;
                wait_cycles(500);
                reference_on = 1'b1;
                wait_edges(HOLDOVER, 4, found);
            end
        end
        if (!found) begin
            check(name, 1'b0, $sformatf("%s never reached, state %0d", setting, state_now));
            return;
        end

        // Clear the sticky flags and take the fine code's mean and spread
        write_register(5'd7, 32'h22);
        fine_sum = 0;
        for (int i = 0; i < 16; i++) begin
            @(posedge ckr_logic);
            #1;
            trace_fine[i] = int'(fb);
            fine_sum += int'(fb);
        end
        fine_before = real'(fine_sum) / 16.0;
        spread = 0.0;
        for (int i = 0; i < 16; i++) if (magnitude(real'(trace_fine[i]) - fine_before) > spread) spread = magnitude(real'(trace_fine[i]) - fine_before);

        // Disturb the reference from its next edge
        @(negedge ckr_logic);
        case (disturbance)
            0:       skip_edges = 1;
            1:       skip_edges = 2;
            2:       runt_pending = 1'b1;
            default: reference_shift_ps += disturbance_step(disturbance) * PERIOD_PS / fcw;
        endcase

        // Follow 160 cycles
        bad_states = 0;
        spine_wrong = 0;
        unlocked = 0;
        seen_at = -1;
        resume_at = -1;
        worst_late = 0.0;
        excursion = 0.0;
        first_bad = "";
        fine_seen = 0;
        held = 1;
        realigned = 1'b0;
        allowed = 0.0;
        for (int i = 0; i < 160; i++) begin
            @(posedge ckr_logic);
            #1;
            error_ui = magnitude(real'(phase_error_now) / PHASE_UI);
            if (state_now == 4'(IDLE) || state_now == 4'(SWITCH) || state_now == 4'(SEARCH) ||
                state_now == 4'(ESTIMATE) || state_now == 4'(FAIL)) begin
                bad_states++;
                if (first_bad == "") first_bad = $sformatf("%s at cycle %0d", state_name(state_now), i);
            end
            if (state_now == 4'(TRACK) && !(sw_sel && !sw_force)) spine_wrong++;
            if (state_now == 4'(ACQUIRE) && (setting == "acquire_preset" ? !(sw_sel && !sw_force) : (sw_sel || sw_force))) spine_wrong++;
            if (state_now == 4'(HOLDOVER) && !(sw_sel || sw_force)) spine_wrong++;
            if (state_now == 4'(TRACK) && !locked) unlocked++;
            if (resume_at < 0 && state_now == 4'(TRACK)) resume_at = i;
            if (seen_at >= 0 && i == seen_at + 1) begin
                if (int'(fb) != fine_seen) held = 0;
                realigned = core_align;
            end
            if (seen_at < 0 && error_ui >= 1.0) begin
                seen_at = i;
                fine_seen = int'(fb);
                allowed = (core_tracking ? 23.0 / 256.0 : 0.25) * magnitude(real'(gain_now) / GAIN_UNIT) / 16.0;
            end
            if (setting == "holdover" && resume_at == i)
                allowed = (core_tracking ? 23.0 / 256.0 : 0.25) * magnitude(real'(gain_now) / GAIN_UNIT) / 16.0;
            from = setting == "holdover" ? resume_at : seen_at;
            if (from >= 0 && i - from < 16 && magnitude(real'(fb) - fine_before) > excursion) excursion = magnitude(real'(fb) - fine_before);
            if (i >= 96 && error_ui > worst_late) worst_late = error_ui;
        end
        read_register(5'd7, status);

        // Judge
        seen_note = "not seen";
        if (seen_at >= 0) seen_note = $sformatf("seen on cycle %0d", seen_at);
        wrong = "";
        if (bad_states > 0) wrong = {wrong, $sformatf("; left the loop for %s (%0d cycles)", first_bad, bad_states)};
        if (spine_wrong > 0) wrong = {wrong, $sformatf("; spine wrong on %0d cycles", spine_wrong)};
        if (unlocked > 0) wrong = {wrong, $sformatf("; %0d tracking cycles unlocked", unlocked)};
        if (lock_lost) wrong = {wrong, "; lock_lost set"};
        if (state_now != 4'(TRACK) || !locked) wrong = {wrong, $sformatf("; not locked in tracking at the end (state %0d)", state_now)};
        if (worst_late >= 0.25) wrong = {wrong, $sformatf("; |phiE| %.3f UI after 96 cycles", worst_late)};
        if (!held) wrong = {wrong, "; code not held on the slip cycle"};
        if (seen_at >= 0 && setting != "holdover" && !realigned) wrong = {wrong, "; no realign on the cycle after the slip"};
        // Allow the fine code its spread before the slip, at least 4 LSB, and the proportional step of
        // one TDC code, because the error is quantised afresh from the realign on.
        allowed += spread > 4.0 ? spread : 4.0;
        if (disturbance != 3 && excursion > allowed)
            wrong = {wrong, $sformatf("; fine %.1f LSB from its mean %.1f, %.1f allowed", excursion, fine_before, allowed)};
        if (setting != "holdover" && status[5] != (seen_at >= 0))
            wrong = {wrong, $sformatf("; STATUS slip %0b with %s", status[5], pick(seen_at >= 0, "a slip", "no slip"))};
        check(name, wrong == "",
              $sformatf("slip %s, fine within %.1f LSB of its mean %.1f after it and %.1f before, |phiE| %.3f UI after 96 cycles (%s 1/8)%s",
                        seen_note, excursion, fine_before, spread, worst_late,
                        pick(worst_late < 0.125, "within", "over"), wrong));
    endtask

    // A disturbance while an in-band move waits for its gains
    // The move must still come into use once, and the loop must end locked at the new word in
    // tracking without a search, whatever cycle of the wait the disturbance lands on.
    task automatic move_disturbance_point(int disturbance, int offset);
        int    taken;
        int    bad_states;
        int    gain_changes;
        int    gain_before;
        real   new_fcw;
        real   slope;
        string name;
        string wrong;
        name = $sformatf("move_%s_%0d", pick(disturbance == DISTURBANCES, "stop", disturbance_name(disturbance)), offset);
        start(6.0, 1'b1);
        wait_lock_at(19'(word(6.0)), 800, taken);
        if (taken < 0) begin
            check(name, 1'b0, "no lock at FCW 6.0");
            return;
        end
        wait_cycles(64);
        new_fcw = fb >= 7'd64 ? 6.0 + MOVE_STEP : 6.0 - MOVE_STEP;
        gain_before = int'(gain_now);
        write_word(new_fcw);
        repeat (offset) @(posedge ckr_logic);
        @(negedge ckr_logic);
        case (disturbance)
            0:            skip_edges = 1;
            1:            skip_edges = 2;
            2:            runt_pending = 1'b1;
            DISTURBANCES: reference_on = 1'b0;
            default:      reference_shift_ps += disturbance_step(disturbance) * PERIOD_PS / 6.0;
        endcase
        if (disturbance == DISTURBANCES) begin
            wait_cycles(500);
            reference_on = 1'b1;
        end

        // Follow until lock at the new word, counting searches and changes of G
        bad_states = 0;
        gain_changes = 0;
        taken = -1;
        for (int i = 0; i < 600 && taken < 0; i++) begin
            @(posedge ckr_logic);
            #1;
            if (state_now == 4'(SWITCH) || state_now == 4'(SEARCH) || state_now == 4'(ESTIMATE) || state_now == 4'(FAIL))
                bad_states++;
            if (int'(gain_now) != gain_before) begin
                gain_changes++;
                gain_before = int'(gain_now);
            end
            if (state_now == 4'(TRACK) && locked && word_in_use == 19'(word(new_fcw)) && i > 64) taken = i;
        end
        slope = code_slope(cb, fb);
        wrong = "";
        if (taken < 0) wrong = {wrong, $sformatf("; no lock at FCW %.5f in 600 cycles (state %0d, word in use %.5f)", new_fcw,
                                                 state_now, real'(word_in_use) / FCW_UNIT)};
        if (bad_states > 0) wrong = {wrong, $sformatf("; %0d cycles in a search state", bad_states)};
        if (gain_changes != 1) wrong = {wrong, $sformatf("; G changed %0d times", gain_changes)};
        if (cal_fail || lock_lost) wrong = {wrong, $sformatf("; cal_fail %0b, lock_lost %0b", cal_fail, lock_lost)};
        if (magnitude(gain_kdco() / slope - 1.0) >= 0.10)
            wrong = {wrong, $sformatf("; KDCO of the G in use %.1f%% off the slope", 100.0 * (gain_kdco() / slope - 1.0))};
        check(name, wrong == "", $sformatf("%s on cycle %0d of the wait for FCW %.5f%s", pick(disturbance == DISTURBANCES,
                                           "reference stopped for 1 us", disturbance_name(disturbance)), offset, new_fcw, wrong));
    endtask

    // A word beyond the band while an in-band move to near the band's end waits for its gains
    // The new word must be judged from the code that the pending move gives, so it starts a
    // search and the spine never carries the DCO on a rail.
    task automatic move_beyond_point(int offset);
        int    taken;
        int    railed;
        real   fine_mean;
        real   near_fcw;
        real   far_fcw;
        string name;
        name = $sformatf("move_beyond_%0d", offset);
        start(6.0, 1'b1);
        wait_lock_at(19'(word(6.0)), 800, taken);
        if (taken < 0) begin
            check(name, 1'b0, "no lock at FCW 6.0");
            return;
        end
        wait_cycles(64);
        band_fine_mean(fine_mean);
        near_fcw = 6.0 + (20.0 - fine_mean) / (real'(gain_now) / GAIN_UNIT);
        far_fcw = 6.0 + (-20.0 - fine_mean) / (real'(gain_now) / GAIN_UNIT);
        write_word(near_fcw);
        repeat (offset) @(posedge ckr_logic);
        write_word(far_fcw);
        railed = 0;
        taken = -1;
        for (int i = 0; i < 1500 && taken < 0; i++) begin
            @(posedge ckr_logic);
            #1;
            if (sw_sel && !sw_force && (fb == 7'd0 || fb == 7'd127)) railed++;
            if (state_now == 4'(TRACK) && locked && sw_sel && word_in_use == 19'(word(far_fcw)) && i > 64) taken = i;
        end
        check(name, taken >= 0 && railed == 0 && !cal_fail,
              $sformatf("FCW 6.0 -> %.5f (fine 20), then %.5f on cycle %0d of the wait: %0d cycles on a rail with the spine on the DCO, %s",
                        near_fcw, far_fcw, offset, railed, pick(taken >= 0, $sformatf("locked after %0d cycles", taken), "no lock")));
    endtask

    task automatic case_move_disturbance();
        for (int offset = 0; offset < MOVE_OFFSETS; offset++) move_beyond_point(offset);
        $display("tb_logic: disturbances while an in-band move waits for its gains");
        for (int disturbance = 0; disturbance <= DISTURBANCES; disturbance++)
            for (int offset = 0; offset < MOVE_OFFSETS; offset += (disturbance == DISTURBANCES ? 5 : 1))
                move_disturbance_point(disturbance, offset);
    endtask

    task automatic case_slip(string setting, real fcw);
        $display("tb_logic: slips in %s at FCW %.1f", setting, fcw);
        for (int disturbance = 0; disturbance < DISTURBANCES; disturbance++) slip_point(setting, fcw, disturbance);
    endtask

    // A write of FCW on one of the first ckr edges after reset release, and of CONTROL on the next
    task automatic early_write_point(int edge_index);
        real   fcw;
        int    taken;
        logic [31:0] fcw_read;
        logic [31:0] control_read;
        fcw = 4.25 + 0.5 * real'(edge_index);
        hold_reset();
        reference_on = 1'b1;
        skip_edges = 0;
        runt_pending = 1'b0;
        #20000;
        @(negedge ckr_logic);
        shadow_diverged = 1'b0;
        rst_n = 1'b1;
        if (edge_index > 0) begin
            repeat (edge_index) @(posedge ckr_logic);
            @(negedge ckr_logic);
        end
        reg_write      = 1'b1;
        reg_address    = 5'd0;
        reg_write_data = word(fcw);
        @(negedge ckr_logic);
        reg_address    = 5'd1;
        reg_write_data = 32'b0101;
        @(negedge ckr_logic);
        reg_write      = 1'b0;
        read_register(5'd0, fcw_read);
        read_register(5'd1, control_read);
        wait_lock_at(19'(word(fcw)), 800, taken);
        check($sformatf("early_write_edge%0d", edge_index), fcw_read == word(fcw) && control_read == 32'b0101 && taken >= 0,
              $sformatf("FCW %h read back against %h, CONTROL %h, %s", fcw_read, word(fcw), control_read,
                        taken >= 0 ? $sformatf("locked at FCW %.2f after %0d cycles", fcw, taken) :
                                     $sformatf("no lock at FCW %.2f (state %0d, word in use %.5f)", fcw, state_now, real'(word_active) / FCW_UNIT)));
    endtask

    task automatic case_early_writes();
        for (int edge_index = 0; edge_index < 8; edge_index++) early_write_point(edge_index);
    endtask

    // An in-band word that moves the fine code to 12 or 115, then the rescaled gain
    // The sequencer predicts the code from the fine code of the moment, which moves by a few LSB
    // from cycle to cycle, so the target keeps 4 LSB clear of its 8 LSB guard.
    task automatic band_edge_point(real fcw, int side);
        int    taken;
        int    target;
        int    gain_before;
        int    changed_at;
        int    moved_at;
        int    gain_changes;
        int    settled_at;
        int    worst_at;
        int    unlocked;
        real   fine_mean;
        real   start_fcw;
        int    start_fine;
        real   slope;
        real   new_fcw;
        int    band;
        bit    arrival;
        real   worst_settled;
        real   worst_first;
        real   fine_end;
        string name;
        string wrong;
        target = side == 0 ? 12 : 115;
        name = $sformatf("band_edge_%0d_%s", $rtoi(fcw * 10.0), pick(side == 0, "low", "high"));
        start(fcw, 1'b1);
        wait_lock_at(19'(word(fcw)), 800, taken);
        if (taken < 0) begin
            check(name, 1'b0, $sformatf("no lock at FCW %.1f", fcw));
            return;
        end
        wait_cycles(128);
        band_fine_mean(fine_mean);
        new_fcw = fcw + (real'(target) - fine_mean) / (real'(gain_now) / GAIN_UNIT);
        start_fcw = fcw;

        // Past the word range, start in the band that has the word nearest that end and move to the word
        // At FCW 8 the low end, and at FCW 4 the high end, lie beyond the word range in the band
        // that the search picks, so the loop starts from a preset 64 LSB from the end code in the
        // band that has the word nearest that end.
        arrival = new_fcw > 8.0 || new_fcw < 4.0;
        if (arrival) begin
            nearest_band(fcw, target, band, target);
            start_fine = side == 0 ? target + 64 : target - 64;
            if (start_fine > 115) start_fine = 115;
            if (start_fine < 12) start_fine = 12;
            start_fcw = code_frequency(band, start_fine) / FREF_HZ;
            if (start_fcw > 8.0) start_fcw = 8.0;
            if (start_fcw < 4.0) start_fcw = 4.0;

            // Take G as the gain estimate gives it in that band, scaled to the start word
            // The estimate takes the secant from fine 16 to 112 at its mean frequency, and the
            // logic scales G by the square of the frequency ratio to the word it locks at.
            slope = (code_frequency(band, 16) - code_frequency(band, 112)) / 96.0 *
                    (start_fcw * FREF_HZ / (0.5 * (code_frequency(band, 16) + code_frequency(band, 112)))) ** 2;
            start_preset_code(start_fcw, band, start_fine, slope);
            wait_lock_at(19'(word(start_fcw)), 800, taken);
            if (taken < 0) begin
                check(name, 1'b0, $sformatf("no lock from the preset at band %0d fine %0d at FCW %.5f", band, start_fine, start_fcw));
                return;
            end
            wait_cycles(128);
            band_fine_mean(fine_mean);
            new_fcw = fcw;
        end
        gain_before = int'(gain_now);
        write_word(new_fcw);

        // Follow 256 cycles from the write
        for (int i = 0; i < 256; i++) begin
            @(posedge ckr_logic);
            #1;
            trace_fine[i]   = int'(fb);
            trace_error[i]  = magnitude(real'(phase_error_now) / PHASE_UI);
            trace_gain[i]   = int'(gain_now);
            trace_word[i]   = word_in_use;
            trace_locked[i] = locked && state_now == 4'(TRACK);
        end

        // Find the cycle at which the word and its gain come into use, and the first settle after it
        changed_at = -1;
        moved_at = -1;
        settled_at = -1;
        gain_changes = 0;
        unlocked = 0;
        for (int i = 0; i < 256; i++) begin
            if (changed_at < 0 && trace_gain[i] != gain_before) changed_at = i;
            if (i > 0 && trace_gain[i] != trace_gain[i - 1]) gain_changes++;
            if (moved_at < 0 && trace_word[i] == 19'(word(new_fcw))) moved_at = i;
            if (!trace_locked[i]) unlocked++;
        end
        for (int i = moved_at < 0 ? 0 : moved_at; i + 8 <= 256 && settled_at < 0; i++) begin
            bit calm;
            calm = 1'b1;
            for (int j = i; j < i + 8; j++) if (trace_error[j] >= 0.125) calm = 1'b0;
            if (calm) settled_at = i;
        end
        worst_settled = 0.0;
        worst_first = 0.0;
        worst_at = -1;
        if (moved_at >= 0) begin
            for (int i = moved_at; i < 256; i++) if (trace_error[i] > worst_first) worst_first = trace_error[i];
        end
        if (settled_at >= 0) begin
            for (int i = settled_at; i < 256; i++) begin
                if (trace_error[i] > worst_settled) begin
                    worst_settled = trace_error[i];
                    worst_at = i;
                end
            end
        end
        fine_end = 0.0;
        for (int i = 240; i < 256; i++) fine_end += real'(trace_fine[i]) / 16.0;

        wrong = "";
        if (unlocked > 0 || lock_lost) wrong = {wrong, $sformatf("; %0d cycles out of lock in tracking, lock_lost %0b", unlocked, lock_lost)};
        if (moved_at < 0) wrong = {wrong, "; the word never came into use"};
        if (settled_at < 0) wrong = {wrong, "; never within 1/8 UI for 8 cycles"};
        else if (worst_settled >= 0.125) wrong = {wrong, $sformatf("; |phiE| %.3f UI on cycle %0d, after the first settle", worst_settled, worst_at)};
        if (changed_at < 0) wrong = {wrong, "; G never rescaled"};
        else if (changed_at != moved_at) wrong = {wrong, $sformatf("; G rescaled on cycle %0d and the word taken on cycle %0d", changed_at, moved_at)};
        if (gain_changes > 1) wrong = {wrong, $sformatf("; G changed %0d times", gain_changes)};
        check(name, wrong == "",
              $sformatf("FCW %.5f -> %.5f%s, fine %.1f -> %.1f with %0d the end code, word and G taken on cycle %0d, |phiE| up to %.3f UI after it, first settle on cycle %0d and up to %.3f UI after (%s 1/8), G %.1f -> %.1f%s",
                        start_fcw, new_fcw, pick(arrival, $sformatf(" from a preset in band %0d", band), ""), fine_mean, fine_end, target,
                        moved_at, worst_first, settled_at, worst_settled,
                        pick(worst_settled < 0.125, "within", "over"), real'(gain_before) / GAIN_UNIT, real'(gain_now) / GAIN_UNIT, wrong));
    endtask

    task automatic band_fine_mean(output real mean);
        int sum;
        sum = 0;
        for (int i = 0; i < 16; i++) begin
            @(posedge ckr_logic);
            #1;
            sum += int'(fb);
        end
        mean = real'(sum) / 16.0;
    endtask

    // Band in which a word's code lies nearest a fine target, at least 12 LSB inside the range
    task automatic nearest_band(real fcw, int target, output int band, output int fine);
        int  best;
        int  code;
        real miss;
        real closest;
        best = 1 << 30;
        band = 0;
        fine = target;
        for (int b = 0; b < 32; b++) begin
            closest = 1.0e30;
            code = 0;
            for (int c = 0; c < 128; c++) begin
                miss = magnitude(code_frequency(b, c) - fcw * FREF_HZ);
                if (miss < closest) begin
                    closest = miss;
                    code = c;
                end
            end
            if (code >= 12 && code <= 115 && (code - target) * (code - target) < best) begin
                best = (code - target) * (code - target);
                band = b;
                fine = code;
            end
        end
    endtask

    task automatic case_band_edge(real fcw);
        for (int side = 0; side < 2; side++) band_edge_point(fcw, side);
    endtask


    // One reference gap in tracking or in the search, judged over the 300 cycles that follow
    // The reference stops after a falling edge and comes back gap_ns later than its next rising
    // edge would have been, so an odd gap also moves its phase by half a period.
    task automatic gap_point(string setting, real fcw, int gap_ns);
        bit    found;
        int    taken;
        int    offset;
        int    hold_cycles;
        int    failed_states;
        int    spine_wrong;
        int    cycles;
        bit    holdover_seen;
        bit    resumed;
        bit    integral_taken;
        bit    stop_seen;
        logic [3:0]  state_before;
        logic signed [43:0] integral_last;
        logic signed [43:0] integral_expected;
        logic signed [43:0] integral_before;
        logic signed [43:0] integral_resumed;
        logic [7:0]  visited;
        string name;
        string where;
        string wrong;
        string path;
        name = $sformatf("gap_%s_%0d_%0dns", setting, $rtoi(fcw * 10.0), gap_ns);
        start(fcw, 1'b1);
        offset = 0;
        if (setting == "track") begin
            wait_lock_at(19'(word(fcw)), 800, taken);
            found = taken >= 0;
            if (found) wait_cycles(64);
        end else begin
            wait_edges(SEARCH, 1500, found);
            offset = (gap_ns * 5) % 31;
            repeat (offset) @(posedge ckr_logic);
        end
        if (!found) begin
            check(name, 1'b0, $sformatf("%s never reached, state %0d", setting, state_now));
            return;
        end
        write_register(5'd7, 32'h22);
        spine_overspeed = 0;
        search_on_dco = 0;
        hold_code_wrong = 0;
        force_live = 0;
        watch_hold = 1'b1;

        // Stop the reference after its next falling edge
        @(negedge fref);
        #1;
        reference_on = 1'b0;
        reference_shift_ps += real'((gap_ns % 2) * 1000);
        where = $sformatf("%s offset %0d", state_name(state_now), offset);
        integral_before = integral_now;
        #(real'(gap_ns) * 1000.0 + PERIOD_PS / 2.0 - 500.0);
        reference_on = 1'b1;

        // Follow the loop until it has tracked the word for a while
        visited = '0;
        failed_states = 0;
        spine_wrong = 0;
        holdover_seen = 1'b0;
        resumed = 1'b0;
        integral_taken = 1'b0;
        integral_resumed = '0;
        stop_seen = 1'b0;
        integral_last = integral_before;
        integral_expected = integral_before;
        hold_cycles = 0;
        cycles = 0;
        state_before = state_now;
        for (int i = 0; i < 2500 && !(resumed && i >= 300); i++) begin
            @(posedge ckr_logic);
            #1;
            cycles++;
            visited[state_now[2:0]] = 1'b1;
            if (state_now == 4'(FAIL) || cal_fail) failed_states++;
            if (state_now == 4'(HOLDOVER)) begin
                holdover_seen = 1'b1;
                hold_cycles++;
                if (!(sw_sel || sw_force)) spine_wrong++;
            end
            // Force may stay on into tracking only while the watchdog still flags the stop
            if (state_now == 4'(TRACK) && (!sw_sel || (sw_force && !stopped_now))) spine_wrong++;
            // The filter must end holdover as it was before the first edge that took the stop
            if (!stop_seen && stop_taken) begin
                stop_seen = 1'b1;
                integral_expected = integral_last;
            end
            integral_last = integral_now;
            if (!integral_taken && state_before == 4'(HOLDOVER) && state_now == 4'(TRACK)) begin
                integral_taken = 1'b1;
                integral_resumed = integral_now;
            end
            state_before = state_now;
            resumed = state_now == 4'(TRACK) && locked && word_active == 19'(word(fcw));
        end
        watch_hold = 1'b0;

        // Judge
        path = "";
        for (int k = 0; k < 8; k++) if (visited[k]) path = {path, " ", state_name(k)};
        wrong = "";
        if (!resumed) wrong = {wrong, $sformatf("; not tracking at the word at the end (state %0d)", state_now)};
        if (failed_states > 0) wrong = {wrong, "; fail state or cal_fail"};
        if (spine_wrong > 0) wrong = {wrong, $sformatf("; spine wrong on %0d cycles", spine_wrong)};
        if (spine_overspeed > 0) wrong = {wrong, $sformatf("; %0d over-speed div16 cycles", spine_overspeed)};
        if (search_on_dco > 0) wrong = {wrong, $sformatf("; %0d search cycles on the DCO", search_on_dco)};
        if (hold_code_wrong > 0) wrong = {wrong, $sformatf("; hold code off the restore code on %0d div16 cycles", hold_code_wrong)};
        if (setting == "track" && visited[SEARCH]) wrong = {wrong, "; searched again"};

        // A gap that leaves the phase just under 1 UI is a loss of lock by design, so lock_lost is shown only
        check(name, wrong == "", $sformatf("gap of %0d ns at %s, states%s, %0d holdover cycles, %0d force edges on a running reference, lock_lost %0b, %s after %0d cycles%s",
                                           gap_ns, where, path, hold_cycles, force_live, lock_lost, pick(resumed, "tracking", "not tracking"), cycles, wrong));
        if (setting == "track" && holdover_seen)
            check({"holdover_filter_frozen_", name}, integral_taken && stop_seen && integral_resumed == integral_expected,
                  $sformatf("integral %s across holdover, %s", pick(integral_taken && stop_seen && integral_resumed == integral_expected, "kept", "changed"),
                            pick(integral_expected == integral_before, "as before the gap", "as on the edge before the stop was taken")));
    endtask

    // An in-band word written some cycles before the reference stops, judged as the loop comes back
    // The move commits on one of the two edges that the rollback after the stop undoes when the
    // offset is near the move's own wait, so the offsets run past it. An undone move must be taken
    // again, and the loop must end locked at the new word without a search or a loss of lock.
    task automatic move_stop_point(real fcw, int offset, int gap_ns);
        int    taken;
        int    bad_states;
        int    hold_cycles;
        int    undone;
        int    cycles;
        bit    resumed;
        bit    lost;
        real   new_fcw;
        real   shift;
        string name;
        string wrong;
        if (gap_ns > 0) name = $sformatf("move_gap_%0d_%0d_%0dns", $rtoi(fcw * 10.0), offset, gap_ns);
        else            name = $sformatf("move_stop_%0d_%0d", $rtoi(fcw * 10.0), offset);
        start(fcw, 1'b1);
        wait_lock_at(19'(word(fcw)), 800, taken);
        if (taken < 0) begin
            check(name, 1'b0, $sformatf("no lock at FCW %.1f", fcw));
            return;
        end
        wait_cycles(64);

        // Move the code by 20 LSB towards the middle, or by less away from it at the ends of the range
        shift = fb >= 7'd64 ? -20.0 : 20.0;
        if (fcw + shift / (real'(gain_now) / GAIN_UNIT) > 8.0 || fcw + shift / (real'(gain_now) / GAIN_UNIT) < 4.0)
            shift = fb >= 7'd64 ? real'(115 - int'(fb)) : real'(12 - int'(fb));
        if (magnitude(shift) > 20.0) shift = shift > 0.0 ? 20.0 : -20.0;
        new_fcw = fcw + shift / (real'(gain_now) / GAIN_UNIT);
        write_word(new_fcw);
        repeat (offset) @(posedge ckr_logic);

        // Stop the reference after its next falling edge, for 1 us or for the gap
        @(negedge fref);
        #1;
        reference_on = 1'b0;
        if (gap_ns > 0) begin
            reference_shift_ps += real'((gap_ns % 2) * 1000);
            #(real'(gap_ns) * 1000.0 + PERIOD_PS / 2.0 - 500.0);
        end else begin
            wait_cycles(500);
        end
        reference_on = 1'b1;

        // Follow until the loop has tracked the new word for a while
        bad_states = 0;
        hold_cycles = 0;
        undone = 0;
        cycles = 0;
        resumed = 1'b0;
        lost = 1'b0;
        for (int i = 0; i < 2500 && !(resumed && i >= 300); i++) begin
            @(posedge ckr_logic);
            #1;
            cycles++;
            if (state_now == 4'(SWITCH) || state_now == 4'(SEARCH) || state_now == 4'(ESTIMATE) || state_now == 4'(FAIL))
                bad_states++;
            if (state_now == 4'(HOLDOVER)) hold_cycles++;
            if (logic_top.core.scaler.undo) undone++;
            if (lock_lost || cal_fail) lost = 1'b1;
            resumed = state_now == 4'(TRACK) && locked && word_in_use == 19'(word(new_fcw));
        end
        wrong = "";
        if (!resumed) wrong = {wrong, $sformatf("; not tracking at FCW %.5f at the end (state %0d, word in use %.5f)", new_fcw,
                                                state_now, real'(word_in_use) / FCW_UNIT)};
        if (gap_ns == 0 && hold_cycles == 0) wrong = {wrong, "; no holdover"};
        if (bad_states > 0) wrong = {wrong, $sformatf("; %0d cycles in a search state", bad_states)};
        if (lost) wrong = {wrong, $sformatf("; lock_lost %0b, cal_fail %0b", lock_lost, cal_fail)};
        check(name, wrong == "", $sformatf("FCW %.1f -> %.5f written %0d cycles before %s, %0d holdover cycles, %s, %s after %0d cycles%s",
                                           fcw, new_fcw, offset, pick(gap_ns > 0, $sformatf("a gap of %0d ns", gap_ns), "a 1 us stop"),
                                           hold_cycles, pick(undone > 0, "commit undone", "no commit undone"),
                                           pick(resumed, "tracking", "not tracking"), cycles, wrong));
    endtask

    task automatic case_move_stop(real fcw, bit gap);
        if (gap) $display("tb_logic: in-band words before reference gaps of 18 to 40 ns at FCW %.1f", fcw);
        else     $display("tb_logic: in-band words before a reference stop at FCW %.1f", fcw);
        for (int offset = 0; offset < MOVE_STOP_OFFSETS; offset++)
            move_stop_point(fcw, offset, gap ? 18 + offset % 23 : 0);
    endtask

    task automatic case_gap(string setting, real fcw);
        $display("tb_logic: reference gaps of 8 to 40 ns in %s at FCW %.1f", setting, fcw);
        for (int gap_ns = 8; gap_ns <= 40; gap_ns++) gap_point(setting, fcw, gap_ns);
    endtask

    // Clear enable at one offset of a state and judge the way to idle and the next start
    task automatic disable_point(string setting, int target, int offset, output bit beyond);
        bit    found;
        int    taken;
        int    reached;
        bit    on_reference;
        logic [18:0] expected;
        string name;
        string where;
        string wrong;
        beyond = 1'b0;
        name = $sformatf("disable_%s_%s_%0d", setting, state_name(target), offset);
        reach_offset(setting, target, offset, name, beyond);
        if (beyond) return;
        where = position(target, offset);
        spine_overspeed = 0;
        write_register(5'd1, 32'b0100);

        // Idle within a few cycles, with the spine handed to the reference
        reached = -1;
        for (int i = 0; i < 40 && reached < 0; i++) begin
            @(posedge ckr_logic);
            #1;
            if (state_now == 4'(IDLE)) reached = i;
        end
        wait_cycles(8);
        on_reference = !sw_sel && !sw_force;
        wrong = "";
        if (reached < 0) wrong = {wrong, $sformatf("; not idle after 40 cycles (state %0d)", state_now)};
        if (!on_reference) wrong = {wrong, $sformatf("; spine not on the reference (sw_sel %0b, sw_force %0b)", sw_sel, sw_force)};
        if (locked || cal_fail || holdover) wrong = {wrong, $sformatf("; flags locked %0b cal_fail %0b holdover %0b", locked, cal_fail, holdover)};
        if (spine_overspeed > 0) wrong = {wrong, $sformatf("; %0d over-speed div16 cycles", spine_overspeed)};

        // Enable again and lock at the word in the register, or fail again on the narrow set
        expected = word_register;
        write_register(5'd1, 32'b0101);
        if (setting == "fail") begin
            wait_edges(FAIL, 3000, found);
            taken = found ? 0 : -1;
            if (!found || !cal_fail || sw_sel || sw_force)
                wrong = {wrong, $sformatf("; no fail after enable (state %0d, cal_fail %0b)", state_now, cal_fail)};
        end else begin
            wait_lock_at(expected, 2500, taken);
            if (taken < 0) wrong = {wrong, $sformatf("; no lock after enable (state %0d, cal_fail %0b)", state_now, cal_fail)};
        end
        check(name, wrong == "", $sformatf("enable cleared at %s, idle after %0d cycles, %s%s", where, reached,
                                           pick(taken >= 0, pick(setting == "fail", "in fail again after enable",
                                                                 $sformatf("locked %0d cycles after enable", taken)), "no lock"), wrong));
    endtask

    task automatic case_disable_sweep(string setting, int target);
        bit beyond;
        int offset;
        int points;
        points = 0;
        beyond = 1'b0;
        $display("tb_logic: enable cleared at every offset of %s, %s", state_name(target), setting);
        sweep_setting = setting;
        for (int index = 0; index < 400 && !beyond; index++) begin
            offset = sweep_offset(target, index);
            if (offset < 0) break;
            disable_point(setting, target, offset, beyond);
            if (!beyond) points++;
        end
        $display("tb_logic: %0d offsets of %s swept, %s", points, state_name(target), setting);
    endtask

    // Pick the case and run it
    initial begin
        int    value;
        real   fcw;
        string setting;
        hold_reset();
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb_logic: no +case=NAME");
        $display("tb_logic: case %s", case_name);
        if (!$value$plusargs("value=%d", value)) value = 0;
        if (!$value$plusargs("fcw=%f", fcw)) fcw = 6.0;
        if (!$value$plusargs("setting=%s", setting)) setting = "startup";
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
        else if (case_name == "write_sweep") case_write_sweep(setting, value);
        else if (case_name == "slip") case_slip(setting, fcw);
        else if (case_name == "early_writes") case_early_writes();
        else if (case_name == "band_edge") case_band_edge(fcw);
        else if (case_name == "move_disturbance") case_move_disturbance();
        else if (case_name == "gap") case_gap(setting, fcw);
        else if (case_name == "move_stop") case_move_stop(fcw, setting == "gap");
        else if (case_name == "disable_sweep") case_disable_sweep(setting, value);
        else $fatal(1, "tb_logic: unknown case %s", case_name);
        check("model_assertions", dco_model.errors + tdc_model.errors + counter_model.errors == 0,
              $sformatf("%0d model assertions failed", dco_model.errors + tdc_model.errors + counter_model.errors));
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("tb_logic: %0d checks, %0d failed", checks, failures);
        $finish;
    end

endmodule
