// Phase detector

module phase_detector #(
    parameter int FRACTION           = 20,
    parameter int DITHER_GAIN_WIDTH  = 18,
    parameter int LSB_LOW            = 7,
    parameter int LSB_HIGH           = 14,
    parameter int LSB_LATE_BANDS     = 6,
    parameter int LSB_LATEST_BANDS   = 1,
    parameter int EARLY_RETIME_CODES = 8,
    parameter int LEARN_SHIFT        = 8,
    localparam int PHASE_WIDTH       = FRACTION + 4
) (
    input  logic                          clk,
    input  logic                          rst_n,
    input  logic                          preload,
    input  logic                          rollback = 1'b0,
    input  logic                          sample_valid,
    input  logic                          align,
    input  logic                          learn,
    input  logic [4:0]                    band,
    input  logic [3:0]                    code,
    input  logic                          q_lsb,
    input  logic                          q_lsb_fall,
    input  logic [3:0]                    rv,
    input  logic [1:0]                    dither_code,
    input  logic [18:0]                   fcw,
    input  logic signed [PHASE_WIDTH-1:0] phase_offset,
    input  logic [DITHER_GAIN_WIDTH-1:0]  preset_dither_gain,
    output logic                          parity,
    output logic [3:0]                    count,
    output logic [PHASE_WIDTH-1:0]        theta,
    output logic signed [PHASE_WIDTH-1:0] phase_error,
    output logic [DITHER_GAIN_WIDTH-1:0]  dither_gain
);

    localparam logic [DITHER_GAIN_WIDTH-1:0] GAIN_LIMIT = {DITHER_GAIN_WIDTH{1'b1}};
    localparam int CORRECTION_WIDTH = PHASE_WIDTH + 4;
    localparam logic signed [CORRECTION_WIDTH-1:0] GAIN_CEILING = CORRECTION_WIDTH'({1'b0, GAIN_LIMIT});

    logic [PHASE_WIDTH-1:0] reference;
    logic [PHASE_WIDTH-1:0] reference_next;
    logic [PHASE_WIDTH-1:0] dither_phase;
    logic [4:0]             lsb_last;
    logic                   next_period;
    logic [3:0]             count_early;
    logic                   early_parity;
    logic signed [3:0]      dither_weight;
    logic signed [CORRECTION_WIDTH-1:0] correction;
    logic signed [CORRECTION_WIDTH-1:0] gain_next;
    logic [DITHER_GAIN_WIDTH-1:0] gain_history_1;
    logic [DITHER_GAIN_WIDTH-1:0] gain_history_2;

    // Choose the parity sample far from its own transition
    // Both copies lag the ring by more codes in the low bands, so q_lsb is read up to code 15
    // below LSB_LATE_BANDS and on into code 0 below LSB_LATEST_BANDS. LSB_LOW stays the same in
    // every band, because the block models toggle lsb_fall at exactly mid-period.
    always_comb begin
        if (band < 5'(LSB_LATEST_BANDS))    lsb_last = 5'(LSB_HIGH + 2);
        else if (band < 5'(LSB_LATE_BANDS)) lsb_last = 5'(LSB_HIGH + 1);
        else                                lsb_last = 5'(LSB_HIGH);
    end

    // Invert below LSB_LOW, where the copies have not toggled yet for the count being recovered
    assign next_period = code < 4'(LSB_LOW);
    assign parity = ({next_period, code} <= lsb_last ? q_lsb : q_lsb_fall) ^ next_period;

    // Recover the count at the edge that starts the fraction
    // An early retimer gives rv = count near code 0 and a late one rv = count + 2 near code 15,
    // so the second candidate depends on the half of the period that the code lies in.
    assign count_early = rv - 4'd1;
    assign early_parity = count_early[0];

    always_comb begin
        if (early_parity == parity)                count = count_early;
        else if (code < 4'(EARLY_RETIME_CODES))    count = rv;
        else                                       count = rv - 4'd2;
    end

    // Form the variable phase less the dither
    assign dither_phase = PHASE_WIDTH'(dither_gain) * PHASE_WIDTH'(dither_code);
    assign theta = {count, code, {(FRACTION - 4){1'b0}}} - dither_phase;

    // Advance the reference phase, or align it to the variable phase
    assign reference_next = align ? theta + PHASE_WIDTH'(phase_offset)
                                  : reference + (PHASE_WIDTH'(fcw) << (FRACTION - 15));
    assign phase_error = reference_next - theta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reference <= '0;
        else if (sample_valid) reference <= reference_next;
    end

    // Learn the dither gain by LMS on the squared phase error
    // The correlation of phase_error with the centred dither code (2d - 3) drives the gain. A
    // sign-sign update settles far from the true gain here, because the dither spans less than
    // one TDC step and the quantiser output is then not symmetric about the dither.
    assign dither_weight = $signed({1'b0, dither_code, 1'b0}) - 4'sd3;
    assign correction = (CORRECTION_WIDTH'(phase_error) * CORRECTION_WIDTH'(dither_weight)) >>> LEARN_SHIFT;
    assign gain_next = CORRECTION_WIDTH'($signed({1'b0, dither_gain})) - correction;

    // Roll the gain back over the two cycles before a hold request, as the filter does
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dither_gain    <= '0;
            gain_history_1 <= '0;
            gain_history_2 <= '0;
        end else if (rollback) begin
            dither_gain    <= gain_history_2;
            gain_history_1 <= gain_history_2;
        end else if (preload) begin
            dither_gain    <= preset_dither_gain;
            gain_history_1 <= preset_dither_gain;
            gain_history_2 <= preset_dither_gain;
        end else begin
            if (sample_valid && learn) begin
                if (gain_next < 0)                 dither_gain <= '0;
                else if (gain_next > GAIN_CEILING) dither_gain <= GAIN_LIMIT;
                else                               dither_gain <= gain_next[DITHER_GAIN_WIDTH-1:0];
            end
            gain_history_1 <= dither_gain;
            gain_history_2 <= gain_history_1;
        end
    end

endmodule
