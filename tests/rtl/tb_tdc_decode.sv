// TDC decoder testbench

module tb_tdc_decode;

    logic [15:0] pattern;
    logic [3:0]  code;
    logic        illegal;
    int          failures = 0;

    tdc_decode dut (.pattern(pattern), .code(code), .illegal(illegal));

    function automatic logic [15:0] run_ending_at(int c);
        logic [15:0] bits = '0;
        for (int j = c - 7; j <= c; j++) bits[(j + 16) % 16] = 1'b1;
        return bits;
    endfunction

    task automatic check(string name, bit condition);
        if (condition) $display("PASS %s", name);
        else begin
            $display("FAIL %s (pattern %h code %0d illegal %0b)", name, pattern, code, illegal);
            failures++;
        end
    endtask

    initial begin
        bit bubbles_ok;

        // Decode every clean run
        $display("tdc_decode: clean runs");
        for (int c = 0; c < 16; c++) begin
            pattern = run_ending_at(c);
            #1;
            check($sformatf("clean_code_%0d", c), code == 4'(c) && !illegal);
        end

        // Flip each bit of each run once
        $display("tdc_decode: single bubbles");
        bubbles_ok = 1;
        for (int c = 0; c < 16; c++) begin
            for (int j = 0; j < 16; j++) begin
                int offset;
                pattern = run_ending_at(c) ^ (16'h1 << j);
                #1;
                offset = (int'(code) - c + 16) % 16;
                if (illegal || !(offset == 0 || offset == 1 || offset == 15)) begin
                    $display("  bubble at bit %0d of code %0d decoded as %0d", j, c, code);
                    bubbles_ok = 0;
                end
            end
        end
        pattern = '0;
        check("single_bubbles_within_one_code", bubbles_ok);

        // Flag patterns with no matching run
        $display("tdc_decode: illegal patterns");
        pattern = 16'h0000; #1; check("illegal_all_zero", illegal);
        pattern = 16'hffff; #1; check("illegal_all_one", illegal);
        pattern = 16'h0f0f; #1; check("illegal_two_runs", illegal);
        pattern = 16'h5555; #1; check("illegal_alternating", illegal);
        pattern = run_ending_at(5) ^ 16'h0101; #1; check("illegal_double_bubble_far", illegal);

        $display("tdc_decode: %0d failures", failures);
        $finish;
    end

endmodule
