// Phase detector testbench

module tb_phase_detector;

    localparam int FRACTION = 20;
    localparam real UI = 2.0 ** FRACTION;
    real clock_to_lsb = 0.1;

    logic               clk = 0;
    logic               rst_n = 0;
    logic               preload = 0;
    logic               sample_valid = 0;
    logic               align = 0;
    logic               learn = 0;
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
    task automatic present(int count_at_edge, int c, int rv_offset, int d);
        real position;
        position = count_at_edge + (c + 0.5) / 16.0;
        code = 4'(c);
        q_lsb = 1'($rtoi($floor(position - clock_to_lsb)) & 1);
        q_lsb_fall = 1'($rtoi($floor(position - 0.5 - clock_to_lsb)) & 1);
        rv = 4'(count_at_edge + rv_offset);
        dither_code = 2'(d);
        #1;
    endtask

    initial begin
        bit window_ok [3];
        static real lag [3] = '{0.05, 0.15, 0.3};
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
        foreach (window_ok[i]) window_ok[i] = 1;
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
        $display("phase_detector: parity windows");
        // The counter's LSB and its falling copy lag the ring by 0.05 to 0.3 UI over corners and rates
        foreach (lag[j]) begin
          clock_to_lsb = lag[j];
          for (int c = 0; c < 16; c++) begin
            for (int n = 0; n < 16; n += 3) begin
                for (int k = 0; k < 2; k++) begin
                    int rv_offset;
                    int window;
                    rv_offset = (c < 8) ? k : k + 1;
                    present(n, c, rv_offset, 0);
                    window = (c >= 7 && c <= 14) ? 0 : (c > 14) ? 1 : 2;
                    if (count != 4'(n) || theta != 24'((n * 16 + c) << 16)) begin
                        $display("  code %0d count %0d rv %0d gave count %0d", c, n, rv, count);
                        window_ok[window] = 0;
                    end
                end
            end
          end
        end
        clock_to_lsb = 0.1;
        check("window_lsb_codes_7_to_14", window_ok[0]);
        check("window_lsb_fall_code_15", window_ok[1]);
        check("window_inverted_lsb_fall_codes_0_to_6", window_ok[2]);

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
