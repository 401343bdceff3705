// Cosim wrapper check around the block models

`timescale 1ps/1fs

module tb_cosim;

    logic        fref = 1'b0;
    logic        rst_n;
    logic        ckv;
    logic        ckr;
    logic        fref_d;
    logic        div16;
    logic        lsb;
    logic        lsb_fall;
    logic [15:0] q;
    logic        q_lsb;
    logic        q_lsb_fall;
    logic [3:0]  rv;
    logic [15:0] out_bits;
    logic [4:0]  cb;
    logic [6:0]  fb;
    logic [1:0]  dither;
    logic        sw_sel;
    logic        sw_force;
    real         frequency;

    assign {cb, fb, dither, sw_sel, sw_force} = ~out_bits;

    dco dco_model (.cb(cb), .fb(fb), .drift(0.0), .ckv(ckv), .frequency(frequency));
    tdc tdc_model (.fref(fref), .dither(dither), .ckv(ckv), .lsb(lsb), .lsb_fall(lsb_fall),
                   .fref_d(fref_d), .q(q), .q_lsb(q_lsb), .q_lsb_fall(q_lsb_fall));
    counter counter_model (.ckv(ckv), .fref_d(fref_d), .ckr(ckr), .rv(rv), .div16(div16),
                           .lsb(lsb), .lsb_fall(lsb_fall));
    heist_cosim wrapper (.in_bits({rst_n, ckr, div16, q, q_lsb, q_lsb_fall, rv}), .out_bits(out_bits));

    localparam real PHASE_UI = 2.0 ** 20;
`ifdef HOLD_CODE
    localparam bit HOLD = 1'b1;
`else
    localparam bit HOLD = 1'b0;
`endif

    int  failures = 0;
    int  aligns = 0;
    int  samples = 0;
    int  tracking_from = -1;
    int  code_changes = 0;
    int  dither_cycles = 0;
    real first_error = 99.0;
    int  first_align = -1;

    task automatic check(string name, bit condition, string detail);
        if (condition) $display("PASS %s (%s)", name, detail);
        else begin
            failures++;
            $display("FAIL %s (%s)", name, detail);
        end
    endtask

    // Follow the samples that the trace records
    always @(posedge ckr) begin
        if (wrapper.logic_top.core.sample_valid) begin
            samples++;
            if (wrapper.logic_top.core.align) begin
                aligns++;
                if (first_align < 0) begin
                    first_align = samples;
                    first_error = $itor(wrapper.logic_top.core.error_now) / PHASE_UI;
                end
            end
            if (tracking_from < 0 && wrapper.logic_top.core.tracking) tracking_from = samples;
            if (wrapper.logic_top.core.dither_sample != 2'd0) dither_cycles++;
        end
    end

    always @(cb or fb) if (rst_n === 1'b1) code_changes++;

    // Run 200 reference cycles after a short reset, then check the preset path
    initial begin
        rst_n = 1'b0;
        #3000 rst_n = 1'b1;
    end

    initial begin
        repeat (200) begin
            #1000 fref = 1'b1;
            #1000 fref = 1'b0;
        end
        $display("tb_cosim: code %0d %0d, sw_sel %0b, sw_force %0b", cb, fb, sw_sel, sw_force);
        if (HOLD) begin
            check("cosim_hold_code", code_changes == 0 && cb == 5'(`PRESET_BAND) && fb == 7'(`PRESET_FINE),
                  $sformatf("code %0d %0d, %0d code changes", cb, fb, code_changes));
            check("cosim_hold_dither_off", dither_cycles == 0 && samples > 150, $sformatf("%0d samples with dither", dither_cycles));
        end else begin
            check("cosim_preset_align_once", aligns == 1 && first_align == 1 &&
                  first_error > real'(`PRESET_PHASE) / PHASE_UI - 1.0e-6 && first_error < real'(`PRESET_PHASE) / PHASE_UI + 1.0e-6,
                  $sformatf("%0d aligns, first on sample %0d with phiE %.6f UI", aligns, first_align, first_error));
            check("cosim_preset_gears", tracking_from == `ACQ_CYCLES + 1,
                  $sformatf("tracking from sample %0d after %0d acquisition cycles", tracking_from, `ACQ_CYCLES));
            check("cosim_preset_band", cb == 5'(`PRESET_BAND) && sw_sel && !sw_force,
                  $sformatf("band %0d, sw_sel %0b, sw_force %0b", cb, sw_sel, sw_force));
        end
        check("model_assertions", dco_model.errors + tdc_model.errors + counter_model.errors == 0,
              $sformatf("%0d model assertions failed", dco_model.errors + tdc_model.errors + counter_model.errors));
        $display("tb_cosim: %0d failed", failures);
        $finish;
    end

endmodule
