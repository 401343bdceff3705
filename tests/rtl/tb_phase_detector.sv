// Phase detector testbench

module tb_phase_detector;

    localparam int FRACTION = 20;
    localparam real UI = 2.0 ** FRACTION;
    real lsb_lag = 0.1;
    real fall_lag = 0.6;

    logic               clk = 0;
    logic               rst_n = 0;
    logic               preload = 0;
    logic               rollback = 0;
    logic               sample_valid = 0;
    logic               align = 0;
    logic               learn = 0;
    logic [4:0]         band = 5'd10;
    logic [3:0]         code = 0;
    logic               q_lsb = 0;
    logic               q_lsb_fall = 0;
    logic [3:0]         rv = 0;
    logic [1:0]         dither_code = 0;
    logic [18:0]        fcw = 19'd196608;
    logic signed [23:0] phase_offset = 0;
    logic [17:0]        preset_dither_gain = 18'd15729;
    logic               parity;
    logic [3:0]         count;
    logic [23:0]        theta;
    logic signed [23:0] phase_error;
    logic [17:0]        dither_gain;
    int                 failures = 0;

    phase_detector dut (.*);

    task automatic check(string name, bit condition);
        if (condition) $display("PASS %s", name);
        else begin
            $display("FAIL %s (count %0d theta %f phase_error %f)", name, count, theta / UI, phase_error / UI);
            failures++;
        end
    endtask

    task automatic tick();
        #1 clk = 1;
        #1 clk = 0;
    endtask

    // Drive the TDC and counter for a fref_d edge at count + (code + 1/2)/16
    // Each copy of the LSB toggles lsb_lag or fall_lag UI after the ring edge that starts code 0.
    task automatic present(int count_at_edge, int c, int rv_offset, int d);
        real position;
        position = count_at_edge + (c + 0.5) / 16.0;
        code = 4'(c);
        q_lsb = 1'($rtoi($floor(position - lsb_lag)) & 1);
        q_lsb_fall = 1'($rtoi($floor(position - fall_lag)) & 1);
        rv = 4'(count_at_edge + rv_offset);
        dither_code = 2'(d);
        #1;
    endtask

    // Band classes and the transition codes of lsb and lsb_fall in each
    // Band 0 is ss at 4 GHz, bands 1 to 5 are tt at 4 GHz and ss at 3 GHz, and the others run
    // from tt at 2 GHz to ff at 4 GHz. The models put lsb 0.6 to 3.4 codes late and lsb_fall at 8.
    localparam string classes [3] = '{"band_0", "bands_1_to_5", "bands_6_to_31"};
    localparam string window_names [4] = '{"q_lsb", "inverted_q_lsb", "q_lsb_fall", "inverted_q_lsb_fall"};
    real edges [3][6][2] = '{
        '{'{5.83, 13.5}, '{5.83, 15.64}, '{6.83, 13.5}, '{6.83, 15.64}, '{1.0, 8.0}, '{3.4, 8.0}},
        '{'{4.0, 12.0}, '{4.0, 14.1}, '{5.5, 12.0}, '{5.5, 14.1}, '{0.8, 8.0}, '{3.4, 8.0}},
        '{'{1.3, 9.3}, '{1.3, 12.1}, '{3.9, 9.3}, '{3.9, 12.1}, '{0.6, 8.0}, '{2.9, 8.0}}
    };

    // Window of each code: q_lsb, inverted q_lsb, q_lsb_fall or inverted q_lsb_fall
    function automatic int window_of(int band_class, int c);
        int last;
        last = band_class == 0 ? 16 : band_class == 1 ? 15 : 14;
        if (c >= 7) return (c <= last) ? 0 : 2;
        return (c + 16 <= last) ? 1 : 3;
    endfunction

    initial begin
        bit window_ok [3][4];
        bit window_seen [3][4];
        bit table_ok;
        int expected;

        // Reset and preload
        $display("phase_detector: reset and preload");
        #1 rst_n = 1;
        preload = 1;
        tick();
        preload = 0;
        check("preload_dither_gain", dither_gain == preset_dither_gain);

        // Known answer on the alignment cycle
        $display("phase_detector: alignment known answer");
        sample_valid = 1;
        align = 1;
        for (int rv_offset = 1; rv_offset <= 2; rv_offset++) begin
            present(3, 12, rv_offset, 0);
            check($sformatf("D10_count_rv_plus_%0d", rv_offset), count == 4'd3);
            check($sformatf("D10_theta_rv_plus_%0d", rv_offset), theta == 24'(3.75 * UI));
            check($sformatf("D10_phase_error_rv_plus_%0d", rv_offset), phase_error == 0);
        end
        tick();
        align = 0;

        // Advance one cycle at FCW 6.0 and land 0.125 UI late
        $display("phase_detector: one cycle after alignment");
        present(9, 14, 1, 0);
        check("phase_error_after_one_cycle", phase_error == -24'sd131072);
        tick();

        // Sweep codes, counts and retimer outcomes over the parity windows
        // Each band class is driven with the copies' transitions measured in the fref_d sweep
        // decks, widened by half a code either way, and with those of the block models, whose
        // lsb_fall toggles at mid-period. Every band, code, count and retimer outcome is run.
        $display("phase_detector: parity windows");
        foreach (classes[k]) begin
            window_ok[k] = '{1, 1, 1, 1};
            window_seen[k] = '{0, 0, 0, 0};
        end
        for (int b = 0; b < 32; b++) begin
            int k;
            band = 5'(b);
            k = b < 1 ? 0 : b < 6 ? 1 : 2;
            for (int e = 0; e < 6; e++) begin
                lsb_lag = edges[k][e][0] / 16.0;
                fall_lag = edges[k][e][1] / 16.0;
                for (int c = 0; c < 16; c++) begin
                    int window;
                    window = window_of(k, c);
                    window_seen[k][window] = 1;
                    for (int n = 0; n < 16; n += 3) begin
                        for (int outcome = 0; outcome < 2; outcome++) begin
                            present(n, c, (c < 8) ? outcome : outcome + 1, 0);
                            if (count != 4'(n) || theta != 24'((n * 16 + c) << 16)) begin
                                if (window_ok[k][window])
                                    $display("  band %0d code %0d count %0d rv %0d edges %.2f %.2f gave count %0d",
                                             b, c, n, rv, edges[k][e][0], edges[k][e][1], count);
                                window_ok[k][window] = 0;
                            end
                        end
                    end
                end
            end
        end
        band = 5'd10;
        lsb_lag = 0.1;
        fall_lag = 0.6;
        foreach (classes[k])
            foreach (window_names[w])
                if (window_seen[k][w])
                    check($sformatf("window_%s_%s", classes[k], window_names[w]), window_ok[k][w]);

        // Compare every input against the split table
        $display("phase_detector: split table");
        table_ok = 1;
        for (int b = 0; b < 32; b++) begin
            for (int c = 0; c < 16; c++) begin
                for (int inputs = 0; inputs < 4; inputs++) begin
                    band = 5'(b);
                    q_lsb = inputs[0];
                    q_lsb_fall = inputs[1];
                    code = 4'(c);
                    #1;
                    case (window_of(b < 1 ? 0 : b < 6 ? 1 : 2, c))
                        0: expected = q_lsb;
                        1: expected = !q_lsb;
                        2: expected = q_lsb_fall;
                        default: expected = !q_lsb_fall;
                    endcase
                    if (parity != 1'(expected)) begin
                        if (table_ok) $display("  band %0d code %0d q_lsb %0d q_lsb_fall %0d gave parity %0d",
                                               b, c, q_lsb, q_lsb_fall, parity);
                        table_ok = 0;
                    end
                end
            end
        end
        band = 5'd10;
        check("split_table_every_band_code_and_sample", table_ok);

        // Subtract the dither
        $display("phase_detector: dither subtraction");
        present(7, 5, 1, 2);
        expected = ((7 * 16 + 5) << 16) - 2 * int'(preset_dither_gain);
        check("dither_subtracted", theta == 24'(expected));

        // Wrap 15.75 UI of phase error to -0.25 UI
        $display("phase_detector: cyclic adjustment");
        present(0, 0, 1, 0);
        check("phase_error_wraps", phase_error == -24'sd262144);

        $display("phase_detector: %0d failures", failures);
        $finish;
    end

endmodule
