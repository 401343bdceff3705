// Lock and loss-of-lock detector

module lock_detect #(
    parameter int FRACTION     = 20,
    parameter int LOCK_CYCLES  = 32,
    parameter int LOSS_CYCLES  = 4,
    localparam int PHASE_WIDTH = FRACTION + 4
) (
    input  logic                          clk,
    input  logic                          rst_n,
    input  logic                          enable,
    input  logic                          pause,
    input  logic                          clear_lost,
    input  logic signed [PHASE_WIDTH-1:0] phase_error,
    output logic                          locked,
    output logic                          loss,
    output logic                          lock_lost
);

    localparam int JUMP_SHIFT = FRACTION - 6;
    localparam int JUMP_WIDTH = PHASE_WIDTH - JUMP_SHIFT;
    localparam logic signed [JUMP_WIDTH:0] JUMP_BOUND = (JUMP_WIDTH+1)'(64);

    logic [JUMP_WIDTH-1:0]         error_previous;
    logic signed [JUMP_WIDTH:0]    error_change;
    logic [$clog2(LOCK_CYCLES+1)-1:0] window_count;
    logic [$clog2(LOSS_CYCLES+1)-1:0] beyond_count;
    logic                          error_high_clear;
    logic                          error_high_set;
    logic                          in_window;
    logic                          out_of_window;
    logic                          slip;
    logic                          have_previous;

    // Test the error against 1/4 UI and 1 UI by its top bits
    assign error_high_clear = phase_error[PHASE_WIDTH-1:FRACTION-2] == '0;
    assign error_high_set   = phase_error[PHASE_WIDTH-1:FRACTION-2] == '1;
    assign in_window        = error_high_clear || (error_high_set && phase_error[FRACTION-3:0] != '0);
    assign out_of_window    = phase_error[PHASE_WIDTH-1] ?
                              phase_error[PHASE_WIDTH-2:FRACTION] != '1 :
                              phase_error[PHASE_WIDTH-2:FRACTION+1] != '0 ||
                              (phase_error[FRACTION] && phase_error[FRACTION-1:0] != '0);

    // Take a jump of a whole UI from one cycle to the next as a cycle slip
    // The jump is formed from the errors' bits down to 1/64 UI only, which keeps the subtract
    // short. Every jump of 1 UI or more is a slip, and so can be one down to 63/64 UI.
    assign error_change = (JUMP_WIDTH+1)'($signed(phase_error[PHASE_WIDTH-1:JUMP_SHIFT])) -
                          (JUMP_WIDTH+1)'($signed(error_previous));
    assign slip         = have_previous && (error_change >= JUMP_BOUND || error_change <= -JUMP_BOUND);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked         <= 1'b0;
            loss           <= 1'b0;
            lock_lost      <= 1'b0;
            window_count   <= '0;
            beyond_count  <= '0;
            error_previous <= '0;
            have_previous  <= 1'b0;
        end else begin
            loss <= 1'b0;
            if (clear_lost) lock_lost <= 1'b0;

            if (!enable) begin
                locked        <= 1'b0;
                window_count  <= '0;
                beyond_count <= '0;
                have_previous <= 1'b0;
            end else if (pause) begin
                have_previous <= 1'b0;
            end else begin
                error_previous <= phase_error[PHASE_WIDTH-1:JUMP_SHIFT];
                have_previous  <= 1'b1;

                // Count in-window cycles towards lock
                if (!locked) begin
                    if (in_window) window_count <= window_count + 1'b1;
                    else        window_count <= '0;
                    if (in_window && window_count == $bits(window_count)'(LOCK_CYCLES - 1)) locked <= 1'b1;

                // Count out-of-window cycles towards loss
                end else begin
                    if (out_of_window) beyond_count <= beyond_count + 1'b1;
                    else         beyond_count <= '0;
                    if (slip || (out_of_window && beyond_count == $bits(beyond_count)'(LOSS_CYCLES - 1))) begin
                        locked        <= 1'b0;
                        loss          <= 1'b1;
                        lock_lost     <= 1'b1;
                        window_count  <= '0;
                        beyond_count <= '0;
                    end
                end
            end
        end
    end

endmodule
