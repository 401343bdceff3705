// Coarse band search

module band_search #(
    parameter int         FRACTION      = 20,
    parameter int         SETTLE_CYCLES = 2,
    parameter int         COUNT_CYCLES  = 8,
    localparam int        PHASE_WIDTH   = FRACTION + 4
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic                   abort,
    input  logic                   valid,
    input  logic [PHASE_WIDTH-1:0] theta,
    input  logic [18:0]            fcw,
    output logic [4:0]             band,
    output logic                   busy,
    output logic                   done,
    output logic                   fail
);

    localparam int SUM_WIDTH = PHASE_WIDTH + $clog2(COUNT_CYCLES) + 1;
    localparam int LAST_CYCLE = SETTLE_CYCLES + COUNT_CYCLES - 1;

    logic [PHASE_WIDTH-1:0] theta_previous;
    logic [PHASE_WIDTH-1:0] advance;
    logic                   counted;
    logic                   deciding;
    logic [SUM_WIDTH-1:0]   sum;
    logic [SUM_WIDTH-1:0]   sum_next;
    logic [SUM_WIDTH-1:0]   sum_start;
    logic [4:0]             result;
    logic [4:0]             bit_mask;
    logic [4:0]             cycle;
    logic                   confirming;
    logic                   fast_enough;

    // Count RV steps plus the fraction, modulo 16 UI a cycle
    // The sum starts from minus the target, so the trial's result is the sign of its last sum.
    assign sum_start   = -(SUM_WIDTH'(fcw) * SUM_WIDTH'(COUNT_CYCLES) << (FRACTION - 15));
    assign sum_next    = sum + SUM_WIDTH'(advance);
    assign fast_enough = !sum_next[SUM_WIDTH-1];

    // Try each band bit from the top, keeping it while the DCO is still fast enough
    // A higher band code is slower, so the result is the slowest band that still reaches the
    // word. Band 0 is never a trial of its own, so a result of 0 is measured once more. The band
    // resets to the first trial, because the DCO runs on it during the first search cycle. The
    // last advance of a trial is registered before it is added, so each trial is decided one
    // cycle after its last count, and the next trial counts from the cycle after that.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band           <= 5'b10000;
            busy           <= 1'b0;
            done           <= 1'b0;
            fail           <= 1'b0;
            result         <= '0;
            bit_mask       <= '0;
            cycle          <= '0;
            confirming     <= 1'b0;
            deciding       <= 1'b0;
            counted        <= 1'b0;
            sum            <= '0;
            advance        <= '0;
            theta_previous <= '0;
        end else begin
            done    <= 1'b0;
            counted <= 1'b0;
            if (valid) begin
                theta_previous <= theta;
                advance        <= theta - theta_previous;
            end

            if (start) begin
                busy       <= 1'b1;
                fail       <= 1'b0;
                result     <= '0;
                bit_mask   <= 5'b10000;
                band       <= 5'b10000;
                cycle      <= '0;
                confirming <= 1'b0;
                deciding   <= 1'b0;
                sum        <= sum_start;
            // Drop a search that the sequencer has left, so that it never reports done
            end else if (abort) begin
                busy       <= 1'b0;
                confirming <= 1'b0;
                deciding   <= 1'b0;
                cycle      <= '0;
                sum        <= '0;
            end else if (deciding) begin
                deciding <= 1'b0;
                sum      <= sum_start;
                if (confirming) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    fail <= !fast_enough;
                end else begin
                    logic [4:0] kept;
                    kept = fast_enough ? band : result;
                    result <= kept;
                    if (bit_mask == 5'b00001) begin
                        band <= kept;
                        if (kept == 5'd0) begin
                            confirming <= 1'b1;
                        end else begin
                            busy <= 1'b0;
                            done <= 1'b1;
                        end
                    end else begin
                        bit_mask <= bit_mask >> 1;
                        band     <= kept | (bit_mask >> 1);
                    end
                end
            end else if (busy) begin
                if (counted) sum <= sum_next;
                if (valid) begin
                    cycle   <= cycle + 1'b1;
                    counted <= cycle >= 5'(SETTLE_CYCLES);
                    if (cycle == 5'(LAST_CYCLE)) begin
                        cycle    <= '0;
                        deciding <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
