// Loop logic for ngspice d_cosim

`timescale 1ps/1ps

module heist_cosim (
    input  logic [23:0] in_bits,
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
    localparam bit HOLD = 1'b1;
`else
    localparam bit HOLD = 1'b0;
`endif

    logic               rst_n;
    logic               ckr;
    logic [15:0]        q;
    logic               q_lsb;
    logic               q_lsb_fall;
    logic [3:0]         rv;
    logic [4:0]         cb;
    logic [6:0]         fb;
    logic [1:0]         dither;
    logic               sw_sel;
    logic               sw_force;
    logic signed [23:0] phase_error;
    logic               code_illegal;
    logic               tracking;
    logic               parity;
    logic [3:0]         count;
    logic [23:0]        theta;
    logic [17:0]        dither_gain;
    logic signed [23:0] gain;
    logic signed [43:0] control;

    assign {rst_n, ckr, q, q_lsb, q_lsb_fall, rv} = in_bits;
    // Drive complements, because kit inverters carry the bits to the blocks
    assign out_bits = ~{cb, fb, dither, sw_sel, sw_force};

    heist_logic logic_top (
        .clk                (ckr),
        .rst_n              (rst_n),
        .q                  (q),
        .q_lsb              (q_lsb),
        .q_lsb_fall         (q_lsb_fall),
        .rv                 (rv),
        .fcw                (19'(`FCW)),
        .preset_band        (5'(`PRESET_BAND)),
        .preset_fine        (7'(`PRESET_FINE)),
        .preset_gain        (24'(`PRESET_GAIN)),
        .preset_dither_gain (18'(`PRESET_DITHER_GAIN)),
        .preset_phase       (24'(`PRESET_PHASE)),
        .acq_cycles         (8'(`ACQ_CYCLES)),
        .dither_enable      (!HOLD),
        .freeze             (HOLD),
        .cb                 (cb),
        .fb                 (fb),
        .dither             (dither),
        .sw_sel             (sw_sel),
        .sw_force           (sw_force),
        .phase_error        (phase_error),
        .code_illegal       (code_illegal),
        .tracking           (tracking),
        .parity             (parity),
        .count              (count),
        .theta              (theta),
        .dither_gain        (dither_gain),
        .gain               (gain),
        .control            (control)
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
        if (logic_top.sample_valid) begin
            cycle = cycle + 1;
            $fdisplay(trace, "%0d %0t %0d %0d %0d %0d %0d %.6f %.6f %0d %0d %.6f %0d %0d",
                      cycle, $time, rv, logic_top.code, parity, count, logic_top.dither_sample,
                      theta / PHASE_UI, $itor(logic_top.error_now) / PHASE_UI, logic_top.filter.fine_next,
                      cb, dither_gain / PHASE_UI, logic_top.align, tracking);
            $fflush(trace);
        end
    end

endmodule
