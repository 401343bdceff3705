// Loss-of-reference watchdog

module watchdog #(
    parameter int STOP_CYCLES  = 8,
    parameter int FORCE_CYCLES = 10
) (
    input  logic       div16,
    input  logic       rst_n,
    input  logic [1:0] activity,
    input  logic [4:0] restore_band,
    input  logic [6:0] restore_fine,
    output logic       stopped,
    output logic       force_dco,
    output logic [4:0] hold_band,
    output logic [6:0] hold_fine
);

    logic [1:0] reset_sync;
    logic       running;
    logic [2:0][1:0] activity_sync;
    logic       active;
    logic [3:0] count;
    logic       armed;
    logic [2:0][11:0] restore_sync;

    // Release reset in step with div16
    always_ff @(posedge div16 or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign running = reset_sync[1];

    // Count div16 cycles since the activity count last changed
    // Counting starts at the first change, so a slow start of ckr after reset is not a stop.
    assign active = activity_sync[2] != activity_sync[1];

    always_ff @(posedge div16 or negedge running) begin
        if (!running) begin
            activity_sync <= '0;
            count         <= '0;
            armed         <= 1'b0;
        end else begin
            activity_sync <= {activity_sync[1:0], activity};
            if (active) begin
                count <= '0;
                armed <= 1'b1;
            end else if (armed && count != 4'hf) begin
                count <= count + 1'b1;
            end
        end
    end

    // Follow the restore code while the reference runs
    // The code comes from the ckr domain, which can change it on any div16 edge. It is taken only
    // when two successive samples behind a first flop agree, so a capture made during a change is
    // never held. The restore code moves at most once in 16 ckr cycles, far slower than div16.
    always_ff @(posedge div16 or negedge running) begin
        if (!running) begin
            restore_sync <= '0;
            hold_band    <= '0;
            hold_fine    <= '0;
        end else begin
            restore_sync <= {restore_sync[1:0], {restore_band, restore_fine}};
            if (!stopped && restore_sync[1] == restore_sync[2]) {hold_band, hold_fine} <= restore_sync[2];
        end
    end

    // Flag the stop, then force the spine to the DCO
    // Both are judged on div16 alone. The ckr domain takes stopped through its own two flops,
    // and the switch takes force at any time.
    always_ff @(posedge div16 or negedge running) begin
        if (!running) begin
            stopped   <= 1'b0;
            force_dco <= 1'b0;
        end else begin
            stopped   <= count >= 4'(STOP_CYCLES - 1) && !active;
            force_dco <= count >= 4'(FORCE_CYCLES - 1) && !active;
        end
    end

endmodule
