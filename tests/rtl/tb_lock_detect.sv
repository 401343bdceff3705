// Lock detector and register testbench

module tb_lock_detect;

    localparam real UI = 2.0 ** 20;

    logic               clk = 0;
    logic               rst_n = 0;
    logic               enable = 0;
    logic               pause = 0;
    logic               clear_lost = 0;
    logic signed [23:0] phase_error = 0;
    logic               locked;
    logic               loss;
    logic               lock_lost;
    int                 failures = 0;

    lock_detect dut (.*);

    // Register block with its status inputs tied off
    logic        reg_write = 0;
    logic [4:0]  reg_address = 0;
    logic [31:0] reg_write_data = 0;
    logic [31:0] reg_read_data;
    logic [18:0] fcw;
    logic        fcw_written;
    logic        word_refused;
    logic        slip = 0;

    regs registers (
        .clk (clk), .rst_n (rst_n), .reg_write (reg_write), .reg_address (reg_address),
        .reg_write_data (reg_write_data), .reg_read_data (reg_read_data),
        .locked (1'b0), .lock_lost (1'b0), .holdover (1'b0), .cal_fail (1'b0), .slip (slip), .state (4'd0),
        .band (5'd0), .fine (7'd0), .fcw_active (19'd0), .kdco_hz (32'd0), .gain (24'd0),
        .dither_gain (18'd0), .fcw (fcw), .fcw_written (fcw_written), .enable (), .preset_start (),
        .dither_enable (), .hold_code (), .acq_cycles (), .preset_band (), .preset_fine (),
        .preset_gain (), .preset_dither_gain (), .preset_phase (), .clear_lock_lost (),
        .word_refused (word_refused)
    );

    task automatic check(string name, bit condition, string detail);
        if (condition) $display("PASS %s (%s)", name, detail);
        else begin
            $display("FAIL %s (%s)", name, detail);
            failures++;
        end
    endtask

    task automatic tick();
        #1 clk = 1;
        #1 clk = 0;
    endtask

    task automatic cycles_at(real error_ui, int cycles);
        phase_error = 24'($rtoi(error_ui * UI));
        repeat (cycles) tick();
    endtask

    task automatic write(logic [4:0] address, logic [31:0] data);
        reg_write = 1;
        reg_address = address;
        reg_write_data = data;
        tick();
        reg_write = 0;
    endtask

    initial begin
        int lock_cycle;
        #1 rst_n = 1;
        enable = 1;

        // Lock after 32 cycles within a quarter UI, alternating sign
        lock_cycle = -1;
        for (int i = 0; i < 40 && lock_cycle < 0; i++) begin
            cycles_at(i % 2 == 0 ? 0.2 : -0.2, 1);
            if (locked) lock_cycle = i + 1;
        end
        check("lock_after_32", lock_cycle == 32, $sformatf("locked after %0d cycles", lock_cycle));

        // A cycle at 0.3 UI restarts the count
        enable = 0;
        tick();
        enable = 1;
        cycles_at(0.1, 20);
        cycles_at(0.3, 1);
        cycles_at(0.1, 31);
        check("lock_count_restarts", !locked, "31 good cycles after a bad one");
        cycles_at(0.1, 1);
        check("lock_after_restart", locked, "32nd good cycle");

        // Three cycles beyond 1 UI keep lock, the fourth loses it, and the flag sticks
        cycles_at(0.9, 1);
        cycles_at(1.05, 3);
        check("loss_not_after_3", locked && !lock_lost, "three cycles at 1.05 UI");
        cycles_at(1.05, 1);
        check("loss_after_4", !locked && lock_lost, "fourth cycle at 1.05 UI");
        cycles_at(-1.05, 4);
        cycles_at(0.0, 40);
        check("lost_flag_sticky", locked && lock_lost, "relocked with the flag kept");
        clear_lost = 1;
        tick();
        clear_lost = 0;
        check("lost_flag_cleared", !lock_lost, "cleared");

        // A one-UI jump between cycles is a slip, in either direction
        cycles_at(0.5, 1);
        cycles_at(-0.55, 1);
        check("slip_down", !locked && lock_lost, "0.5 to -0.55 UI");
        clear_lost = 1;
        tick();
        clear_lost = 0;
        cycles_at(0.0, 40);
        cycles_at(-0.5, 1);
        cycles_at(0.55, 1);
        check("slip_up", !locked && lock_lost, "-0.5 to 0.55 UI");

        // A pause holds the state and forgets the previous error
        clear_lost = 1;
        tick();
        clear_lost = 0;
        cycles_at(0.0, 40);
        pause = 1;
        cycles_at(3.0, 6);
        pause = 0;
        cycles_at(0.0, 1);
        check("pause_holds_lock", locked && !lock_lost, "six paused cycles at 3 UI");

        // Words outside 4.0 to 8.0 are refused and the old one kept
        write(5'd0, 32'h28000);
        check("word_accepted", fcw == 19'h28000 && !word_refused, "5.0");
        write(5'd0, 32'h1ffff);
        check("word_below_refused", fcw == 19'h28000 && word_refused, "just below 4.0");
        write(5'd7, 32'h10);
        check("refused_flag_cleared", !word_refused, "write 1 to clear");
        write(5'd0, 32'h40001);
        check("word_above_refused", fcw == 19'h28000 && word_refused, "just above 8.0");
        write(5'd0, 32'h20000);
        check("word_4p0_accepted", fcw == 19'h20000, "4.0");
        write(5'd0, 32'h40000);
        check("word_8p0_accepted", fcw == 19'h40000, "8.0");
        reg_address = 5'd0;
        #1;
        check("word_read_back", reg_read_data == 32'h40000, $sformatf("read %h", reg_read_data));

        // Hold a slip in the sticky status bit until it is cleared
        slip = 1;
        tick();
        slip = 0;
        reg_address = 5'd7;
        #1;
        check("slip_flag_set", reg_read_data[5], $sformatf("status %h", reg_read_data));
        write(5'd7, 32'h20);
        reg_address = 5'd7;
        #1;
        check("slip_flag_cleared", !reg_read_data[5], $sformatf("status %h", reg_read_data));

        // Take a write on the first edge after reset release
        rst_n = 0;
        #1 rst_n = 1;
        write(5'd0, 32'h24000);
        check("write_on_first_edge", fcw == 19'h24000, $sformatf("FCW %h", fcw));

        $display("lock_detect: %0d failures", failures);
        $finish;
    end

endmodule
