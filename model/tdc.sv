// TDC model

`timescale 1ps/1fs

module tdc (
    input  logic        fref,
    input  logic [1:0]  dither,
    input  logic        ckv,
    input  logic        lsb,
    input  logic        lsb_fall,
    output logic        fref_d,
    output logic [15:0] q,
    output logic        q_lsb,
    output logic        q_lsb_fall
);

    real threshold [16];
    real delay_s;
    real dither_s [4];
    real fmin_hz;
    real fmax_hz;
    real late_s;
    real fall_s;
    realtime last_rise = -1.0;
    realtime previous_rise = -1.0;
    int errors = 0;

    // Read one key of the parameter file
    function automatic real parameter_value(string key);
        string file_name;
        string line;
        string name;
        real   value;
        int    handle;
        int    found;
        if (!$value$plusargs("params=%s", file_name)) $fatal(1, "tdc: no +params=FILE");
        handle = $fopen(file_name, "r");
        if (handle == 0) $fatal(1, "tdc: cannot open %s", file_name);
        found = 0;
        // Comment lines never match a key, so only the key's own line is parsed
        while ($fgets(line, handle) > 0) begin
            int fields;
            fields = $sscanf(line, "%s %f", name, value);
            if (fields >= 1 && name == key) begin
                if (fields != 2) $fatal(1, "tdc: unparsed line in %s: %s", file_name, line);
                found = 1;
                break;
            end
        end
        $fclose(handle);
        if (found == 0) $fatal(1, "tdc: key %s missing from %s", key, file_name);
        return value;
    endfunction

    initial begin
        fref_d     = 1'b0;
        q          = 16'h00ff;
        q_lsb      = 1'b0;
        q_lsb_fall = 1'b0;
        for (int j = 0; j < 16; j++) threshold[j] = parameter_value($sformatf("tdc_threshold%0d", j));
        delay_s     = parameter_value("tdc_delay_s");
        dither_s[0] = 0.0;
        for (int j = 1; j < 4; j++) dither_s[j] = parameter_value($sformatf("tdc_dither%0d_s", j));
        fmin_hz     = parameter_value("tdc_fmin_hz");
        fmax_hz     = parameter_value("tdc_fmax_hz");

        // A retimer that decides later than the TDC is set in the counter model. One that
        // decides earlier is modelled here by sampling the phases late by the same amount.
        if (!$value$plusargs("retimer_offset_s=%f", late_s)) late_s = 0.0;
        late_s = late_s < 0.0 ? -late_s : 0.0;
    end

    // Delay fref by the base delay plus the dither step, each edge on its own
    // The delay is passed to a task by value, because an intra-assignment delay on a variable
    // written in the same process was seen to use the previous edge's value in Verilator.
    always @(posedge fref) begin
        if ((^dither) === 1'bx) begin
            errors++;
            $error("tdc: unknown dither code at %0t", $time);
        end
        fall_s = delay_s + dither_s[dither];
        fork
            drive_later(1'b1, fall_s * 1.0e12);
        join_none
    end

    always @(negedge fref) begin
        fork
            drive_later(1'b0, fall_s * 1.0e12);
        join_none
    end

    task automatic drive_later(logic level, real delay_ps);
        #(delay_ps) fref_d = level;
    endtask

    // Track the ckv rising edges
    always @(posedge ckv) begin
        previous_rise = last_rise;
        last_rise     = $realtime;
    end

    // Sample the phase on fref_d
    always @(posedge fref_d) begin
        real period;
        real share;
        int  code;
        if (late_s > 0.0) #(late_s * 1.0e12);
        if ((^{ckv, lsb, lsb_fall}) === 1'bx) begin
            errors++;
            $error("tdc: unknown input at %0t (ckv %b, lsb %b, lsb_fall %b)", $time, ckv, lsb, lsb_fall);
        end
        if (previous_rise >= 0.0) begin
            period = (last_rise - previous_rise) * 1.0e-12;
            if (1.0 / period < fmin_hz || 1.0 / period > fmax_hz) begin
                errors++;
                $error("tdc: ckv at %.4g Hz is outside the fitted %.4g to %.4g Hz", 1.0 / period, fmin_hz, fmax_hz);
            end
            share = ($realtime - last_rise) * 1.0e-12 / period;
            code = 0;
            for (int j = 1; j < 16; j++) if (share >= threshold[j]) code = j;
            q = ideal_pattern(4'(code));
        end
        q_lsb      = lsb;
        q_lsb_fall = lsb_fall;
    end

    // Pattern of code c: ones at c-7 .. c, modulo 16
    function automatic logic [15:0] ideal_pattern(logic [3:0] c);
        logic [15:0] bits;
        bits = '0;
        for (int j = 0; j < 8; j++) bits[4'(c - 4'(j))] = 1'b1;
        return bits;
    endfunction

endmodule
