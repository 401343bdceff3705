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

    localparam logic signed [PHASE_WIDTH-1:0] LOCK_BOUND = PHASE_WIDTH'(1) <<< (FRACTION - 2);
    localparam logic signed [PHASE_WIDTH-1:0] LOSS_BOUND = PHASE_WIDTH'(1) <<< FRACTION;

    logic signed [PHASE_WIDTH-1:0] error_previous;
    logic signed [PHASE_WIDTH:0]   error_change;
    logic [PHASE_WIDTH-1:0]        error_size;
    logic [PHASE_WIDTH:0]          change_size;
    logic [$clog2(LOCK_CYCLES+1)-1:0] window_count;
    logic [$clog2(LOSS_CYCLES+1)-1:0] beyond_count;
    logic                          in_window;
    logic                          out_of_window;
    logic                          slip;
    logic                          have_previous;

    assign error_size   = phase_error < 0 ? PHASE_WIDTH'(-phase_error) : PHASE_WIDTH'(phase_error);
    assign error_change = (PHASE_WIDTH+1)'(phase_error) - (PHASE_WIDTH+1)'(error_previous);
    assign change_size  = error_change < 0 ? (PHASE_WIDTH+1)'(-error_change) : (PHASE_WIDTH+1)'(error_change);
    assign in_window  = error_size < PHASE_WIDTH'(LOCK_BOUND);
    assign out_of_window = error_size > PHASE_WIDTH'(LOSS_BOUND);
    // A jump of a whole UI from one cycle to the next is a cycle slip
    assign slip    = have_previous && change_size >= (PHASE_WIDTH+1)'(LOSS_BOUND);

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
                error_previous <= phase_error;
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
