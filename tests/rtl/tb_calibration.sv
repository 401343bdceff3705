// Band search and gain estimate testbench

module tb_calibration;

    localparam real UI = 2.0 ** 20;
    localparam real FREF = 500.0e6;

    logic        clk = 0;
    logic        rst_n = 0;
    logic        search_start = 0;
    logic        estimate_start = 0;
    logic        search_abort = 0;
    logic        estimate_abort = 0;
    logic        valid = 1;
    logic [23:0] theta = 0;
    logic [18:0] fcw = 19'h30000;
    logic [4:0]  band;
    logic        search_busy;
    logic        search_done;
    logic        search_fail;
    logic [6:0]  fine;
    logic        estimate_busy;
    logic        estimate_done;
    logic        estimate_fail;
    logic signed [23:0] gain;
    logic [6:0]  fine_target;
    logic [18:0] fcw_centre;
    logic [31:0] kdco_hz;
    int          failures = 0;
    real         phase = 0.0;
    real         top_hz = 5.0e9;
    real         kdco = 2.0e6;
    bit          searching = 0;
    real         target_words [4] = '{4.0, 5.1, 6.0, 8.0};

    band_search search (
        .clk (clk), .rst_n (rst_n), .start (search_start), .abort (search_abort), .valid (valid), .theta (theta), .fcw (fcw),
        .band (band), .busy (search_busy), .done (search_done), .fail (search_fail)
    );

    gain_estimate estimate (
        .clk (clk), .rst_n (rst_n), .start (estimate_start), .abort (estimate_abort), .valid (valid), .theta (theta), .fcw (fcw),
        .fine (fine), .busy (estimate_busy), .done (estimate_done), .fail (estimate_fail), .gain (gain),
        .fine_target (fine_target), .fcw_centre (fcw_centre), .kdco_hz (kdco_hz)
    );

    task automatic check(string name, bit condition, string detail);
        if (condition) $display("PASS %s (%s)", name, detail);
        else begin
            $display("FAIL %s (%s)", name, detail);
            failures++;
        end
    endtask

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Stand-in DCO: bands slow by 8% each, fine codes by kdco each
    function automatic real band_hz(int code);
        return top_hz / (1.0 + 0.08 * real'(code));
    endfunction

    function automatic real dco_hz();
        return searching ? band_hz(band) - kdco * 24.0 : 3.0e9 - kdco * real'(fine);
    endfunction

    // Advance the variable phase by one reference period of the present code
    task automatic tick();
        phase = phase + dco_hz() / FREF;
        if (phase >= 16.0) phase = phase - 16.0;
        theta = 24'($rtoi(phase * UI));
        #1 clk = 1;
        #1 clk = 0;
    endtask

    task automatic search_for(real word, output int result, output bit failed);
        fcw = 19'($rtoi(word * 32768.0));
        searching = 1;
        search_start = 1;
        tick();
        search_start = 0;
        for (int i = 0; i < 100 && !search_done; i++) tick();
        result = band;
        failed = search_fail;
        searching = 0;
    endtask

    initial begin
        int  result;
        bit  failed;
        int  expected;
        real target;
        #1 rst_n = 1;
        tick();

        // The slowest band still at or above the word at the search code
        foreach (target_words[i]) begin
            target = target_words[i] * FREF;
            expected = -1;
            for (int b = 0; b < 32; b++) if (band_hz(b) - kdco * 24.0 >= target) expected = b;
            search_for(target_words[i], result, failed);
            check($sformatf("search_word_%0d", i), !failed && result == expected,
                  $sformatf("FCW %.3f: band %0d, expected %0d", target_words[i], result, expected));
        end

        // A word above the fastest band fails
        top_hz = 3.5e9;
        search_for(8.0, result, failed);
        check("search_fails_above_range", failed && result == 0, $sformatf("band %0d, fail %0b", result, failed));
        top_hz = 5.0e9;

        // KDCO and G from two codes 96 apart, and the fine code that reaches the word
        fcw = 19'($rtoi(3.0e9 / FREF * 32768.0)) - 19'd2000;
        estimate_start = 1;
        tick();
        estimate_start = 0;
        for (int i = 0; i < 100 && !estimate_done; i++) tick();
        check("estimate_kdco", !estimate_fail && real'(kdco_hz) > 0.995 * kdco && real'(kdco_hz) < 1.005 * kdco,
              $sformatf("%0d Hz per LSB against %.0f", kdco_hz, kdco));
        check("estimate_gain", real'(gain) / 4096.0 < -0.995 * FREF / kdco && real'(gain) / 4096.0 > -1.005 * FREF / kdco,
              $sformatf("G %.2f against %.2f", real'(gain) / 4096.0, -FREF / kdco));
        expected = $rtoi((3.0e9 - real'(fcw) / 32768.0 * FREF) / kdco + 0.5);
        // The stand-in runs 3.0 GHz less kdco per code, so codes 16 and 112 average to code 64
        check("estimate_centre_word", magnitude(real'(fcw_centre) / 32768.0 - (3.0e9 - 64.0 * kdco) / FREF) < 0.001,
              $sformatf("FCW %.5f against %.5f", real'(fcw_centre) / 32768.0, (3.0e9 - 64.0 * kdco) / FREF));
        check("estimate_fine_target", int'(fine_target) >= expected - 1 && int'(fine_target) <= expected + 1,
              $sformatf("fine %0d against %0d", fine_target, expected));

        // An aborted run never reports done, at any cycle
        $display("calibration: aborted runs");
        begin
            int done_seen;
            done_seen = 0;
            for (int at = 0; at < 70; at++) begin
                searching = 1;
                search_start = 1;
                estimate_start = 1;
                tick();
                search_start = 0;
                estimate_start = 0;
                repeat (at) tick();
                search_abort = 1;
                estimate_abort = 1;
                tick();
                for (int i = 0; i < 100; i++) begin
                    if (search_done || estimate_done || search_busy || estimate_busy) done_seen++;
                    tick();
                end
                search_abort = 0;
                estimate_abort = 0;
                searching = 0;
            end
            check("abort_never_done", done_seen == 0, $sformatf("%0d cycles with done or busy after an abort", done_seen));
        end

        // A restart on the last edge of a search gives the new run's done only
        searching = 1;
        search_start = 1;
        tick();
        search_start = 0;
        begin
            int first_done;
            first_done = -1;
            for (int cycle = 1; cycle < 200 && first_done < 0; cycle++) begin
                if (search_done) first_done = cycle;
                search_start = cycle == 55;
                tick();
            end
            search_start = 0;
            check("restart_gives_one_done", first_done > 100 && !search_fail,
                  $sformatf("first done %0d cycles after the first start, restarted on cycle 55, fail %0b", first_done, search_fail));
        end
        searching = 0;

        $display("calibration: %0d failures", failures);
        $finish;
    end

endmodule
