// Loop logic for ngspice d_cosim

`timescale 1ps/1ps

module heist_cosim (
    input  logic [24:0] in_bits,
    output logic [15:0] out_bits
);

    // Require every preset macro
    // The gain G = -f_R/KDCO_est comes times 2^12, the dither gain and the phase in UI times 2^20,
    // and FCW as unsigned 4.15 (6.0 is 196608).
`ifndef PRESET_BAND
    initial $fatal(1, "heist_cosim: define PRESET_BAND");
    `define PRESET_BAND 0
`endif
`ifndef PRESET_FINE
    initial $fatal(1, "heist_cosim: define PRESET_FINE");
    `define PRESET_FINE 0
`endif
`ifndef PRESET_GAIN
    initial $fatal(1, "heist_cosim: define PRESET_GAIN");
    `define PRESET_GAIN 0
`endif
`ifndef PRESET_DITHER_GAIN
    initial $fatal(1, "heist_cosim: define PRESET_DITHER_GAIN");
    `define PRESET_DITHER_GAIN 0
`endif
`ifndef PRESET_PHASE
    initial $fatal(1, "heist_cosim: define PRESET_PHASE");
    `define PRESET_PHASE 0
`endif
`ifndef FCW
    initial $fatal(1, "heist_cosim: define FCW");
    `define FCW 0
`endif
`ifndef ACQ_CYCLES
    initial $fatal(1, "heist_cosim: define ACQ_CYCLES");
    `define ACQ_CYCLES 0
`endif
`ifndef TRACE_FILE
    initial $fatal(1, "heist_cosim: define TRACE_FILE");
    `define TRACE_FILE "/dev/null"
`endif

    localparam real PHASE_UI = 2.0 ** 20;

    // Hold the preset code with the dither off, for runs that measure the DCO in place
`ifdef HOLD_CODE
    localparam logic [3:0] CONTROL = 4'b1011;
`else
    localparam logic [3:0] CONTROL = 4'b0111;
`endif

    logic               rst_n;
    logic               ckr;
    logic               div16;
    logic [15:0]        q;
    logic               q_lsb;
    logic               q_lsb_fall;
    logic [3:0]         rv;
    logic [4:0]         cb;
    logic [6:0]         fb;
    logic [1:0]         dither;
    logic               sw_sel;
    logic               sw_force;
    logic [31:0]        reg_read_data;
    logic               locked;
    logic               lock_lost;
    logic               holdover;
    logic               cal_fail;
    logic               word_refused;

    assign {rst_n, ckr, div16, q, q_lsb, q_lsb_fall, rv} = in_bits;
    // Drive complements, because kit inverters carry the bits to the blocks
    assign out_bits = ~{cb, fb, dither, sw_sel, sw_force};

    // Start from the presets straight out of reset
    heist_top #(
        .RESET_FCW                (19'(`FCW)),
        .RESET_CONTROL            (CONTROL),
        .RESET_ACQ_CYCLES         (8'(`ACQ_CYCLES)),
        .RESET_PRESET_BAND        (5'(`PRESET_BAND)),
        .RESET_PRESET_FINE        (7'(`PRESET_FINE)),
        .RESET_PRESET_GAIN        (24'(`PRESET_GAIN)),
        .RESET_PRESET_DITHER_GAIN (18'(`PRESET_DITHER_GAIN)),
        .RESET_PRESET_PHASE       (24'(`PRESET_PHASE))
    ) logic_top (
        .clk            (ckr),
        .rst_n          (rst_n),
        .div16          (div16),
        .q              (q),
        .q_lsb          (q_lsb),
        .q_lsb_fall     (q_lsb_fall),
        .rv             (rv),
        .reg_write      (1'b0),
        .reg_address    (5'd0),
        .reg_write_data (32'd0),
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

    // Trace every compared sample
    // The values are read before the edge updates the registers, so each line holds the sample,
    // the phases and the fine code that this edge loads.
    integer trace;
    integer cycle = 0;

    initial begin
        trace = $fopen(`TRACE_FILE, "w");
        $fdisplay(trace, "cycle time_ps rv c parity rvn d theta_ui phie_ui fine band g_ui align tracking");
    end

    always @(posedge ckr) begin
        if (logic_top.core.sample_valid) begin
            cycle = cycle + 1;
            $fdisplay(trace, "%0d %0t %0d %0d %0d %0d %0d %.6f %.6f %0d %0d %.6f %0d %0d",
                      cycle, $time, rv, logic_top.core.code, logic_top.core.parity, logic_top.core.count,
                      logic_top.core.dither_sample, logic_top.core.theta / PHASE_UI,
                      $itor(logic_top.core.error_now) / PHASE_UI, logic_top.core.filter.fine_next,
                      cb, logic_top.core.dither_gain / PHASE_UI, logic_top.core.align,
                      logic_top.core.tracking);
            $fflush(trace);
        end
    end

endmodule
