// Counter and retimer model

`timescale 1ps/1fs

module counter (
    input  logic       ckv,
    input  logic       fref_d,
    output logic       ckr,
    output logic [3:0] rv,
    output logic       div16,
    output logic       lsb,
    output logic       lsb_fall
);

    real fmax_hz;
    real delay_s;
    real offset_s;
    realtime last_rise = -1.0;
    logic [3:0] count = '0;
    logic [3:0] count_copy = '0;
    logic       fref_seen = 1'b0;
    logic       first_stage = 1'b0;
    int errors = 0;

    // Read one key of the parameter file
    function automatic real parameter_value(string key);
        string file_name;
        string line;
        string name;
        real   value;
        int    handle;
        int    found;
        if (!$value$plusargs("params=%s", file_name)) $fatal(1, "counter: no +params=FILE");
        handle = $fopen(file_name, "r");
        if (handle == 0) $fatal(1, "counter: cannot open %s", file_name);
        found = 0;
        // Comment lines never match a key, so only the key's own line is parsed
        while ($fgets(line, handle) > 0) begin
            int fields;
            fields = $sscanf(line, "%s %f", name, value);
            if (fields >= 1 && name == key) begin
                if (fields != 2) $fatal(1, "counter: unparsed line in %s: %s", file_name, line);
                found = 1;
                break;
            end
        end
        $fclose(handle);
        if (found == 0) $fatal(1, "counter: key %s missing from %s", key, file_name);
        return value;
    endfunction

    initial begin
        ckr      = 1'b0;
        rv       = '0;
        lsb_fall = 1'b0;
        fmax_hz  = parameter_value("counter_fmax_hz");
        delay_s  = parameter_value("counter_delay_s");
        if (!$value$plusargs("retimer_offset_s=%f", offset_s)) offset_s = 0.0;
        offset_s = offset_s > 0.0 ? offset_s : 0.0;
    end

    // Count ckv, each bit settling after the counter delay
    always @(posedge ckv) begin
        if ((^fref_d) === 1'bx) begin
            errors++;
            $error("counter: unknown fref_d at %0t", $time);
        end
        if (last_rise >= 0.0 && ($realtime - last_rise) * 1.0e-12 < 1.0 / fmax_hz) begin
            errors++;
            $error("counter: ckv at %.4g Hz is above the fitted %.4g Hz", 1.0e12 / ($realtime - last_rise), fmax_hz);
        end
        last_rise = $realtime;
        count <= #(delay_s * 1.0e12) count + 4'd1;
    end

    assign lsb   = count[0];
    assign div16 = count[3];

    // Copy the bits on the falling edge
    always @(negedge ckv) begin
        lsb_fall   <= lsb;
        count_copy <= count;
    end

    // Retime fref_d with two flops on ckv, then sample the copy on ckr
    always @(posedge fref_d) fref_seen <= #(offset_s * 1.0e12) 1'b1;
    always @(negedge fref_d) fref_seen <= #(offset_s * 1.0e12) 1'b0;

    always @(posedge ckv) begin
        first_stage <= fref_seen;
        ckr         <= first_stage;
    end

    always @(posedge ckr) rv <= count_copy;

endmodule
