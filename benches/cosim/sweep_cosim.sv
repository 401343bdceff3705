// Sweep logic for ngspice d_cosim

`timescale 1ps/10fs

module sweep_cosim (
    input  logic [24:0] in_bits,
    output logic [13:0] out_bits
);

    // Require the band, fine code and trace name
`ifndef PRESET_BAND
    initial $fatal(1, "sweep_cosim: define PRESET_BAND");
    `define PRESET_BAND 0
`endif
`ifndef PRESET_FINE
    initial $fatal(1, "sweep_cosim: define PRESET_FINE");
    `define PRESET_FINE 0
`endif
`ifndef TRACE_FILE
    initial $fatal(1, "sweep_cosim: define TRACE_FILE");
    `define TRACE_FILE "/dev/null"
`endif

    logic               rst_n;
    logic               ckr;
    logic               fref_d;
    logic [15:0]        q;
    logic               q_lsb;
    logic               q_lsb_fall;
    logic [3:0]         rv;
    logic [4:0]         cb;
    logic [6:0]         fb;
    logic [1:0]         dither;
    logic               parity;
    logic [3:0]         count;
    logic [23:0]        theta;

    assign {rst_n, ckr, fref_d, q, q_lsb, q_lsb_fall, rv} = in_bits;
    // Drive complements, because kit inverters carry the bits to the blocks
    assign out_bits = ~{cb, fb, dither};

    // Hold the code and the dither still
    heist_logic logic_top (
        .clk                (ckr),
        .rst_n              (rst_n),
        .q                  (q),
        .q_lsb              (q_lsb),
        .q_lsb_fall         (q_lsb_fall),
        .rv                 (rv),
        .fcw                (19'd196608),
        .preset_band        (5'(`PRESET_BAND)),
        .preset_fine        (7'(`PRESET_FINE)),
        .preset_gain        ('0),
        .preset_fcw         (19'd196608),
        .preset_dither_gain ('0),
        .preset_phase       ('0),
        .acq_cycles         (8'd0),
        .dither_enable      (1'b0),
        .freeze             (1'b1),
        .slip_enable        (1'b0),
        .cb                 (cb),
        .fb                 (fb),
        .dither             (dither),
        .sw_sel             (),
        .sw_force           (),
        .phase_error        (),
        .code_illegal       (),
        .tracking           (),
        .parity             (parity),
        .count              (count),
        .theta              (theta),
        .dither_gain        (),
        .gain               (),
        .control            ()
    );

    // Time the TDC outputs against fref_d
    // A sample is closed at the next fref_d edge, so a change that comes after ckr still
    // counts. A sample whose outputs keep their old values is traced with a change time of -1.
    realtime fref_time = -1.0;
    realtime change_time = -1.0;
    realtime closed_fref = -1.0;
    realtime closed_change = -1.0;
    realtime capture_ckr = -1.0;

    always @(posedge fref_d) begin
        closed_fref   = fref_time;
        closed_change = change_time;
        fref_time     = $realtime;
        change_time   = -1.0;
    end

    always @(q or q_lsb or q_lsb_fall) begin
        if (fref_time >= 0.0) change_time = $realtime;
    end

    integer trace;

    initial begin
        trace = $fopen(`TRACE_FILE, "w");
        $fdisplay(trace, "ckr_ps fref_ps change_ps capture_ps rv c parity rvn theta16 illegal q");
    end

    // Trace each decoded sample
    // The edge that decodes a sample comes one ckr cycle after the edge that captured it.
    always @(posedge ckr) begin
        if (logic_top.sample_valid) begin
            $fdisplay(trace, "%.3f %.3f %.3f %.3f %0d %0d %0d %0d %0d %0d %h",
                      $realtime, closed_fref, closed_change, capture_ckr, rv,
                      logic_top.code, parity, count, theta[23:16],
                      logic_top.illegal, logic_top.q_sample);
            $fflush(trace);
        end
        capture_ckr = $realtime;
    end

endmodule
