// Ring DCO model

`timescale 1ps/1fs

module dco (
    input  logic [4:0] cb,
    input  logic [6:0] fb,
    input  real        drift,
    output logic       ckv,
    output real        frequency
);

    real k;
    real c0;
    real coarse_weight [5];
    real fine_weight [7];
    real fmin_hz;
    real fmax_hz;
    real update_s;
    real code_hz;
    logic [11:0] applied = '0;
    int errors = 0;

    // Phase of the ring, read by the loop at the reference edges
    longint  half_cycles = 0;
    realtime toggle_ps = 0.0;
    real     half_ps = 1.0;

    // Read one key of the parameter file
    function automatic real parameter_value(string key);
        string file_name;
        string line;
        string name;
        real   value;
        int    handle;
        int    found;
        if (!$value$plusargs("params=%s", file_name)) $fatal(1, "dco: no +params=FILE");
        handle = $fopen(file_name, "r");
        if (handle == 0) $fatal(1, "dco: cannot open %s", file_name);
        found = 0;
        // Comment lines never match a key, so only the key's own line is parsed
        while ($fgets(line, handle) > 0) begin
            int fields;
            fields = $sscanf(line, "%s %f", name, value);
            if (fields >= 1 && name == key) begin
                if (fields != 2) $fatal(1, "dco: unparsed line in %s: %s", file_name, line);
                found = 1;
                break;
            end
        end
        $fclose(handle);
        if (found == 0) $fatal(1, "dco: key %s missing from %s", key, file_name);
        return value;
    endfunction

    // Frequency of a code from the fitted bank weights
    function automatic real code_frequency(logic [11:0] code);
        real load;
        load = c0;
        for (int i = 0; i < 5; i++) if (code[7 + i]) load += coarse_weight[i];
        for (int i = 0; i < 7; i++) if (code[i]) load += fine_weight[i];
        if (load <= 0.0) $fatal(1, "dco: code %0d %0d gives a load of %g", code[11:7], code[6:0], load);
        return k / load;
    endfunction

    initial begin
        k        = parameter_value("dco_k");
        c0       = parameter_value("dco_c0");
        for (int i = 0; i < 5; i++) coarse_weight[i] = parameter_value($sformatf("dco_coarse_w%0d", i));
        for (int i = 0; i < 7; i++) fine_weight[i]   = parameter_value($sformatf("dco_fine_w%0d", i));
        fmin_hz  = parameter_value("dco_fmin_hz");
        fmax_hz  = parameter_value("dco_fmax_hz");
        update_s = parameter_value("dco_update_s");
    end

    // Apply a code change after the bank's update time
    // The first check waits 1 ps so that a reset asserted at time zero has reached the code.
    always begin
        #1;
        if ((^{cb, fb}) === 1'bx) begin
            errors++;
            $error("dco: unknown code %b %b at %0t", cb, fb, $time);
        end
        applied <= #(update_s * 1.0e12) {cb, fb};
        @(cb or fb);
    end

    // Run the ring, one half period at a time
    initial begin
        ckv = 1'b0;
        #1;
        toggle_ps = $realtime;
        forever begin
            code_hz = code_frequency(applied);
            if (code_hz < fmin_hz * (1.0 - 1.0e-6) || code_hz > fmax_hz * (1.0 + 1.0e-6)) begin
                errors++;
                $error("dco: %.4g Hz for code %0d %0d is outside the fitted %.4g to %.4g Hz",
                       code_hz, applied[11:7], applied[6:0], fmin_hz, fmax_hz);
            end
            frequency = code_hz * (1.0 + drift);
            half_ps = 0.5e12 / frequency;
            #(half_ps);
            half_cycles++;
            toggle_ps = $realtime;
            ckv = !ckv;
        end
    end

    // Return the phase in UI since the ring started, ckv rising at 0.5, 1.5 and so on
    function automatic real phase_ui(realtime now);
        return 0.5 * (real'(half_cycles) + (now - toggle_ps) / half_ps);
    endfunction

endmodule
