// Register block

module regs #(
    parameter logic [18:0] RESET_FCW                = 19'h30000,
    parameter logic [3:0]  RESET_CONTROL            = 4'b0100,
    parameter logic [7:0]  RESET_ACQ_CYCLES         = 8'd32,
    parameter logic [4:0]  RESET_PRESET_BAND        = 5'd16,
    parameter logic [6:0]  RESET_PRESET_FINE        = 7'd64,
    parameter logic [23:0] RESET_PRESET_GAIN        = -24'sd819200,
    parameter logic [17:0] RESET_PRESET_DITHER_GAIN = 18'd15729,
    parameter logic [23:0] RESET_PRESET_PHASE       = 24'd0
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               reg_write,
    input  logic [4:0]         reg_address,
    input  logic [31:0]        reg_write_data,
    output logic [31:0]        reg_read_data,

    input  logic               locked,
    input  logic               lock_lost,
    input  logic               holdover,
    input  logic               cal_fail,
    input  logic               slip,
    input  logic [3:0]         state,
    input  logic [4:0]         band,
    input  logic [6:0]         fine,
    input  logic [18:0]        fcw_active,
    input  logic [31:0]        kdco_hz,
    input  logic [23:0]        gain,
    input  logic [17:0]        dither_gain,

    output logic [18:0]        fcw,
    output logic               fcw_written,
    output logic               enable,
    output logic               preset_start,
    output logic               dither_enable,
    output logic               hold_code,
    output logic [7:0]         acq_cycles,
    output logic [4:0]         preset_band,
    output logic [6:0]         preset_fine,
    output logic [23:0]        preset_gain,
    output logic [17:0]        preset_dither_gain,
    output logic [23:0]        preset_phase,
    output logic               clear_lock_lost,
    output logic               word_refused
);

    localparam logic [4:0] FCW_ADDRESS         = 5'd0;
    localparam logic [4:0] CONTROL_ADDRESS     = 5'd1;
    localparam logic [4:0] ACQUIRE_ADDRESS     = 5'd2;
    localparam logic [4:0] PRESET_CODE_ADDRESS = 5'd3;
    localparam logic [4:0] PRESET_GAIN_ADDRESS = 5'd4;
    localparam logic [4:0] PRESET_DITHER_ADDRESS = 5'd5;
    localparam logic [4:0] PRESET_PHASE_ADDRESS = 5'd6;
    localparam logic [4:0] STATUS_ADDRESS      = 5'd7;
    localparam logic [4:0] KDCO_ADDRESS        = 5'd8;
    localparam logic [4:0] GAIN_ADDRESS        = 5'd9;
    localparam logic [4:0] DITHER_ADDRESS      = 5'd10;
    localparam logic [4:0] CODE_ADDRESS        = 5'd11;
    localparam logic [4:0] WORD_ADDRESS        = 5'd12;

    localparam logic [18:0] FCW_LOWEST  = 19'h20000;
    localparam logic [18:0] FCW_HIGHEST = 19'h40000;

    logic [3:0]  control;
    logic        word_in_range;
    logic [31:0] preset_gain_word;
    logic [31:0] preset_phase_word;
    logic [31:0] gain_word;
    logic        slip_seen;

    assign {hold_code, dither_enable, preset_start, enable} = control;
    assign word_in_range = reg_write_data[31:19] == '0 &&
                           reg_write_data[18:0] >= FCW_LOWEST && reg_write_data[18:0] <= FCW_HIGHEST;

    // Write the port
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fcw                <= RESET_FCW;
            fcw_written        <= 1'b0;
            control            <= RESET_CONTROL;
            acq_cycles         <= RESET_ACQ_CYCLES;
            preset_band        <= RESET_PRESET_BAND;
            preset_fine        <= RESET_PRESET_FINE;
            preset_gain        <= RESET_PRESET_GAIN;
            preset_dither_gain <= RESET_PRESET_DITHER_GAIN;
            preset_phase       <= RESET_PRESET_PHASE;
            clear_lock_lost    <= 1'b0;
            word_refused       <= 1'b0;
            slip_seen          <= 1'b0;
        end else begin
            if (slip) slip_seen <= 1'b1;
            fcw_written     <= 1'b0;
            clear_lock_lost <= 1'b0;
            if (reg_write) begin
                case (reg_address)
                    // Refuse a word outside 4.0 to 8.0 and keep the old one
                    FCW_ADDRESS: begin
                        if (word_in_range) begin
                            fcw         <= reg_write_data[18:0];
                            fcw_written <= 1'b1;
                        end else begin
                            word_refused <= 1'b1;
                        end
                    end
                    CONTROL_ADDRESS:       control            <= reg_write_data[3:0];
                    ACQUIRE_ADDRESS:       acq_cycles         <= reg_write_data[7:0];
                    PRESET_CODE_ADDRESS: begin
                        preset_band <= reg_write_data[4:0];
                        preset_fine <= reg_write_data[14:8];
                    end
                    PRESET_GAIN_ADDRESS:   preset_gain        <= reg_write_data[23:0];
                    PRESET_DITHER_ADDRESS: preset_dither_gain <= reg_write_data[17:0];
                    PRESET_PHASE_ADDRESS:  preset_phase       <= reg_write_data[23:0];
                    STATUS_ADDRESS: begin
                        clear_lock_lost <= reg_write_data[1];
                        if (reg_write_data[4]) word_refused <= 1'b0;
                        if (reg_write_data[5] && !slip) slip_seen <= 1'b0;
                    end
                    default: ;
                endcase
            end
        end
    end

    // Read the port
    assign preset_gain_word  = {{8{preset_gain[23]}}, preset_gain};
    assign preset_phase_word = {{8{preset_phase[23]}}, preset_phase};
    assign gain_word         = {{8{gain[23]}}, gain};

    always_comb begin
        case (reg_address)
            FCW_ADDRESS:           reg_read_data = {13'd0, fcw};
            CONTROL_ADDRESS:       reg_read_data = {28'd0, control};
            ACQUIRE_ADDRESS:       reg_read_data = {24'd0, acq_cycles};
            PRESET_CODE_ADDRESS:   reg_read_data = {17'd0, preset_fine, 3'd0, preset_band};
            PRESET_GAIN_ADDRESS:   reg_read_data = preset_gain_word;
            PRESET_DITHER_ADDRESS: reg_read_data = {14'd0, preset_dither_gain};
            PRESET_PHASE_ADDRESS:  reg_read_data = preset_phase_word;
            STATUS_ADDRESS:        reg_read_data = {20'd0, state, 2'd0, slip_seen, word_refused, cal_fail, holdover, lock_lost, locked};
            KDCO_ADDRESS:          reg_read_data = kdco_hz;
            GAIN_ADDRESS:          reg_read_data = gain_word;
            DITHER_ADDRESS:        reg_read_data = {14'd0, dither_gain};
            CODE_ADDRESS:          reg_read_data = {17'd0, fine, 3'd0, band};
            WORD_ADDRESS:          reg_read_data = {13'd0, fcw_active};
            default:               reg_read_data = '0;
        endcase
    end

endmodule
