// Loop of the logic around the block models

`timescale 1ps/1fs

module model_loop;

    localparam real PHASE_UI  = 2.0 ** 20;
    localparam real FCW_UNIT  = 2.0 ** 15;
    localparam real GAIN_UNIT = 2.0 ** 12;

    // Run settings
    real   fref_hz;
    real   dither_step_s;
    real   preset_dither_ui;
    real   fcw;
    real   fcw_new;
    real   preset_gain;
    real   phase_offset_ui;
    real   step_ui;
    real   drift_ppm_per_us;
    string start_mode;
    string trace_name;
    string phase_name;
    int    preset_band;
    int    preset_fine;
    int    step_cycle;
    int    fcw_change_cycle;
    int    fref_stop_cycle;
    int    fref_stop_cycles;
    int    acq_cycles;
    int    cycles;
    int    seed;

    logic        fref = 1'b0;
    logic        rst_n = 1'b0;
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

    int      trace;
    int      phase_trace = 0;
    int      cycle = 0;
    int      reference_cycle = 0;
    int      cycle_offset = 1 << 30;
    bit      tracing = 1'b0;
    bit      word_changed = 1'b0;

    // DCO phase at the last fref_d edge, and at the one before the last ckr edge, which the
    // logic's next traced cycle sampled
    realtime fref_d_ps = 0.0;
    real     fref_d_phase = 0.0;
    realtime sampled_ps = 0.0;
    real     sampled_phase = 0.0;

    // Read one key of the parameter file
    function automatic real parameter_value(string key);
        string file_name;
        string line;
        string name;
        real   value;
        int    handle;
        int    found;
        if (!$value$plusargs("params=%s", file_name)) $fatal(1, "model_loop: no +params=FILE");
        handle = $fopen(file_name, "r");
        if (handle == 0) $fatal(1, "model_loop: cannot open %s", file_name);
        found = 0;
        // Comment lines never match a key, so only the key's own line is parsed
        while ($fgets(line, handle) > 0) begin
            int fields;
            fields = $sscanf(line, "%s %f", name, value);
            if (fields >= 1 && name == key) begin
                if (fields != 2) $fatal(1, "model_loop: unparsed line in %s: %s", file_name, line);
                found = 1;
                break;
            end
        end
        $fclose(handle);
        if (found == 0) $fatal(1, "model_loop: key %s missing from %s", key, file_name);
        return value;
    endfunction

    // Blocks and logic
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

    // Keep the dither off from reset until the run's own control write, so that the PRBS leaves
    // its seed on the first loop cycle, as it does in the transistor runs that start out of reset.
    heist_top #(
        .RESET_CONTROL (4'b0000)
    ) logic_top (
        .clk            (ckr),
        .rst_n          (rst_n),
        .div16          (div16),
        .q              (q),
        .q_lsb          (q_lsb),
        .q_lsb_fall     (q_lsb_fall),
        .rv             (rv),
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

    // Read the plusargs
    function automatic real real_plusarg(string name, real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value)) return value;
        return fallback;
    endfunction

    function automatic int int_plusarg(string name, int fallback);
        int value;
        if ($value$plusargs({name, "=%d"}, value)) return value;
        return fallback;
    endfunction

    initial begin
        fref_hz          = parameter_value("fref_hz");
        dither_step_s    = parameter_value("tdc_dither1_s");
        fcw              = real_plusarg("fcw", 6.0);
        preset_dither_ui = real_plusarg("preset_dither_ui", dither_step_s * fcw * fref_hz);
        fcw_new          = real_plusarg("fcw_new", fcw);
        preset_gain      = real_plusarg("preset_gain", -200.0);
        phase_offset_ui  = real_plusarg("phase_offset_ui", 0.0);
        step_ui          = real_plusarg("step_ui", 0.0);
        drift_ppm_per_us = real_plusarg("drift_ppm_per_us", 0.0);
        preset_band      = int_plusarg("preset_band", 16);
        preset_fine      = int_plusarg("preset_fine", 64);
        step_cycle       = int_plusarg("step_cycle", -1);
        fcw_change_cycle = int_plusarg("fcw_change_cycle", -1);
        fref_stop_cycle  = int_plusarg("fref_stop_cycle", -1);
        fref_stop_cycles = int_plusarg("fref_stop_cycles", 0);
        acq_cycles       = int_plusarg("acq_cycles", 32);
        cycles           = int_plusarg("cycles", 400);
        seed             = int_plusarg("seed", 1);
        if (!$value$plusargs("start=%s", start_mode)) start_mode = "reset";
        if (start_mode != "reset" && start_mode != "preset") $fatal(1, "model_loop: +start must be reset or preset");
        if (!$value$plusargs("trace=%s", trace_name)) trace_name = "model_trace.txt";
        if (fcw < 4.0 || fcw > 8.0) $fatal(1, "model_loop: +fcw=%g is outside 4.0 to 8.0", fcw);
        trace = $fopen(trace_name, "w");
        if (trace == 0) $fatal(1, "model_loop: cannot write %s", trace_name);
        $fdisplay(trace, "cycle time_ps fcw phie_ui fine band freq_hz locked lock_lost holdover cal_fail state kdco_est_hz sw_sel");
        if ($value$plusargs("phase_trace=%s", phase_name)) begin
            phase_trace = $fopen(phase_name, "w");
            if (phase_trace == 0) $fatal(1, "model_loop: cannot write %s", phase_name);
            $fdisplay(phase_trace, "cycle fref_d_ps phase_ui");
        end
        $display("model_loop: start %s, fcw %.6f, %0d cycles, seed %0d", start_mode, fcw, cycles, seed);
    end

    // Read the DCO phase at each fref_d edge
    always @(posedge fref_d) begin
        fref_d_ps    = $realtime;
        fref_d_phase = dco_model.phase_ui($realtime);
    end

    // Make the reference, with its stop and phase step
    // The phase step delays every later edge by step_ui periods of the DCO at the word.
    initial begin
        realtime period_ps;
        realtime edge_ps;
        #1;
        period_ps = 1.0e12 / fref_hz;
        for (int k = 1; k < cycles + fref_stop_cycles + 1000; k++) begin
            edge_ps = real'(k) * period_ps;
            if (step_cycle >= 0 && k >= step_cycle + cycle_offset) edge_ps += step_ui * period_ps / fcw;
            if (edge_ps > $realtime) #(edge_ps - $realtime);
            reference_cycle = k;
            drift = drift_ppm_per_us * 1.0e-6 * ($realtime * 1.0e-6);
            if (!(fref_stop_cycle >= 0 && k >= fref_stop_cycle + cycle_offset &&
                  k < fref_stop_cycle + cycle_offset + fref_stop_cycles)) begin
                fref = 1'b1;
                #(period_ps / 2.0) fref = 1'b0;
            end
        end
        $display("model_loop: reference ran out before %0d traced cycles", cycles);
        $fatal(1, "model_loop: run incomplete");
    end

    // Write a register through the port on ckr
    task automatic write_register(logic [4:0] address, logic [31:0] data);
        @(negedge ckr);
        reg_write      = 1'b1;
        reg_address    = address;
        reg_write_data = data;
        @(negedge ckr);
        reg_write      = 1'b0;
    endtask

    // Reset, program the registers, start
    initial begin
        int control;
        #1;
        rst_n = 1'b0;
        #20000;
        rst_n = 1'b1;
        repeat (4) @(posedge ckr);
        write_register(5'd0, 32'($rtoi(fcw * FCW_UNIT + 0.5)));
        write_register(5'd2, 32'(acq_cycles));
        write_register(5'd3, 32'((preset_fine << 8) | preset_band));
        write_register(5'd4, 32'($rtoi(preset_gain * GAIN_UNIT + (preset_gain < 0.0 ? -0.5 : 0.5))));
        write_register(5'd5, 32'($rtoi(preset_dither_ui * PHASE_UI + 0.5)));
        write_register(5'd6, 32'($rtoi(phase_offset_ui * PHASE_UI + (phase_offset_ui < 0.0 ? -0.5 : 0.5))));
        // Let the DCO settle on the preset code before the loop starts from it, dither still off
        if (start_mode == "preset") begin
            write_register(5'd1, 32'b0010);
            repeat (8) @(posedge ckr);
            control = 32'b0111;
        end else begin
            control = 32'b0101;
        end
        write_register(5'd1, 32'(control));
        tracing = 1'b1;
    end

    // Change the word on its cycle
    always @(negedge ckr) begin
        if (tracing && !word_changed && fcw_change_cycle >= 0 && cycle >= fcw_change_cycle) begin
            word_changed   = 1'b1;
            fcw            = fcw_new;
            reg_write      = 1'b1;
            reg_address    = 5'd0;
            reg_write_data = 32'($rtoi(fcw_new * FCW_UNIT + 0.5));
            @(negedge ckr);
            reg_write      = 1'b0;
        end
    end

    // Trace one line a reference cycle
    always @(posedge ckr) begin
        if (tracing && logic_top.core.valid && !(logic_top.restart && cycle_offset == 1 << 30)) begin
            // Number lines by reference cycle, so that a stopped reference leaves a gap
            if (cycle_offset == 1 << 30) cycle_offset = reference_cycle - 1;
            cycle = reference_cycle - cycle_offset;
            $fdisplay(trace, "%0d %0d %.6f %.6f %0d %0d %.1f %0d %0d %0d %0d %0d %0d %0d",
                      cycle, longint'($realtime), real'(logic_top.registers.fcw) / FCW_UNIT,
                      real'(logic_top.core.error_now) / PHASE_UI, fb, cb, frequency,
                      locked, lock_lost, holdover, cal_fail, logic_top.state, logic_top.kdco_hz, sw_sel);
            if (phase_trace != 0) $fdisplay(phase_trace, "%0d %.3f %.6f", cycle, sampled_ps, sampled_phase);
            if (cycle >= cycles) begin
                $fclose(trace);
                if (phase_trace != 0) $fclose(phase_trace);
                if (dco_model.errors + tdc_model.errors + counter_model.errors != 0) begin
                    $fatal(1, "model_loop: %0d model assertions failed", dco_model.errors + tdc_model.errors + counter_model.errors);
                end
                $display("model_loop: %0d cycles traced", cycle);
                $finish;
            end
        end
        sampled_ps    = fref_d_ps;
        sampled_phase = fref_d_phase;
    end

endmodule
