// ----------------------------------------------------------------------------
// register_block.sv  Control, status and readback registers
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module register_block (
    input  logic       clk,
    input  logic       reset_n,
    input  logic [3:0] address,
    input  logic [7:0] write_data,
    input  logic       write,
    output logic [7:0] read_data,

    input  logic       lock,
    input  logic       calibration_done,
    input  logic       calibration_failed,
    input  logic       loss_of_lock,
    input  logic       drift_limit,
    input  logic [4:0] band_readback,
    input  logic [9:0] code_readback,

    output logic       enable,
    output logic       drift_enable,
    output logic       band_override_enable,
    output logic       code_override_enable,
    output logic [4:0] band_override,
    output logic [9:0] code_override,
    output logic [4:0] divider_ratio,
    output logic [1:0] output_select,
    output logic [4:0] icp_base,
    output logic [3:0] k_base,
    output logic [4:0] icp_code,
    output logic [3:0] k,
    output logic       restart
);

    // ------------------------------------------------------------ addresses
    localparam logic [3:0] CONTROL      = 4'd0;
    localparam logic [3:0] RATIO        = 4'd1;
    localparam logic [3:0] OUTPUT       = 4'd2;
    localparam logic [3:0] PUMP         = 4'd3;
    localparam logic [3:0] GAIN         = 4'd4;
    localparam logic [3:0] BAND         = 4'd5;
    localparam logic [3:0] CODE_LOW     = 4'd6;
    localparam logic [3:0] CODE_HIGH    = 4'd7;
    localparam logic [3:0] STATUS       = 4'd8;
    localparam logic [3:0] READ_BAND    = 4'd9;
    localparam logic [3:0] READ_LOW     = 4'd10;
    localparam logic [3:0] READ_HIGH    = 4'd11;

    // ------------------------------------------------------------ write checks
    // Outside these ranges the loop model misses its bandwidth or peaking
    // limit, or is unstable, at some corner and N, so such writes are refused.
    localparam logic [7:0] PUMP_LOW  = 8'd14;
    localparam logic [7:0] PUMP_HIGH = 8'd24;
    localparam logic [7:0] GAIN_LOW  = 8'd8;
    localparam logic [7:0] GAIN_HIGH = 8'd10;

    logic ratio_valid;
    logic pump_valid;
    logic gain_valid;
    logic refused;

    assign ratio_valid = write_data >= 8'd10     && write_data <= 8'd20;
    assign pump_valid  = write_data >= PUMP_LOW  && write_data <= PUMP_HIGH;
    assign gain_valid  = write_data >= GAIN_LOW  && write_data <= GAIN_HIGH;

    assign refused = write && ((address == RATIO && !ratio_valid)
                            || (address == PUMP  && !pump_valid)
                            || (address == GAIN  && !gain_valid));

    // ------------------------------------------------------------ registers
    logic loss_seen;
    logic refused_seen;
    logic limit_seen;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            enable               <= 1'b1;
            drift_enable         <= 1'b0;
            band_override_enable <= 1'b0;
            code_override_enable <= 1'b0;
            divider_ratio        <= 5'd20;
            output_select        <= 2'd0;
            icp_base             <= 5'd16;
            k_base               <= 4'd8;
            band_override        <= 5'd16;
            code_override        <= 10'd512;
            restart              <= 1'b0;
            loss_seen            <= 1'b0;
            refused_seen         <= 1'b0;
            limit_seen           <= 1'b0;
        end else begin
            restart <= 1'b0;

            if (write)
                case (address)
                    CONTROL: begin
                        enable               <= write_data[0];
                        restart              <= write_data[1];
                        drift_enable         <= write_data[2];
                        band_override_enable <= write_data[3];
                        code_override_enable <= write_data[4];
                    end
                    RATIO:
                        if (ratio_valid) begin
                            divider_ratio <= write_data[4:0];
                            restart       <= 1'b1;
                        end
                    OUTPUT:    output_select       <= write_data[1:0];
                    PUMP:
                        if (pump_valid) begin
                            icp_base <= write_data[4:0];
                            restart  <= 1'b1;
                        end
                    GAIN:      if (gain_valid) k_base <= write_data[3:0];
                    BAND:      band_override       <= write_data[4:0];
                    CODE_LOW:  code_override[7:0]  <= write_data;
                    CODE_HIGH: code_override[9:8]  <= write_data[1:0];
                    default:   ;
                endcase

            // Sticky flags are cleared by writing a one to their status bit.
            // A new event in the same cycle wins over the clear.
            if (write && address == STATUS) begin
                if (write_data[3]) loss_seen    <= 1'b0;
                if (write_data[4]) refused_seen <= 1'b0;
                if (write_data[5]) limit_seen   <= 1'b0;
            end
            if (loss_of_lock) loss_seen    <= 1'b1;
            if (refused)      refused_seen <= 1'b1;
            if (drift_limit)  limit_seen   <= 1'b1;
        end

    // ------------------------------------------------------------ derived codes
    // icp_code = round(icp_base * N / 16), held within 1 to 31. The tracking
    // exponent adds round(2 log2(20 / N)), which is 2 up to N = 11, 1 up to
    // N = 16 and 0 above.
    logic [9:0] pump_product;
    logic [5:0] pump_rounded;
    logic [1:0] gain_offset;
    logic [4:0] gain_sum;

    assign pump_product = icp_base * divider_ratio + 10'd8;
    assign pump_rounded = pump_product[9:4];
    assign gain_offset  = (divider_ratio <= 5'd11) ? 2'd2
                        : (divider_ratio <= 5'd16) ? 2'd1
                        :                            2'd0;
    assign gain_sum     = {1'b0, k_base} + {3'd0, gain_offset};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            icp_code <= 5'd20;
            k        <= 4'd8;
        end else begin
            icp_code <= (pump_rounded > 6'd31) ? 5'd31
                      : (pump_rounded == 6'd0) ? 5'd1
                      :                          pump_rounded[4:0];
            k        <= (gain_sum > 5'd10) ? 4'd10 : gain_sum[3:0];
        end

    // ------------------------------------------------------------ read mux
    logic [7:0] code_override_low;
    logic [1:0] code_override_high;
    logic [7:0] code_readback_low;
    logic [1:0] code_readback_high;

    assign code_override_low  = code_override[7:0];
    assign code_override_high = code_override[9:8];
    assign code_readback_low  = code_readback[7:0];
    assign code_readback_high = code_readback[9:8];

    always_comb
        case (address)
            CONTROL:   read_data = {3'd0, code_override_enable, band_override_enable, drift_enable, 1'b0, enable};
            RATIO:     read_data = {3'd0, divider_ratio};
            OUTPUT:    read_data = {6'd0, output_select};
            PUMP:      read_data = {3'd0, icp_base};
            GAIN:      read_data = {4'd0, k_base};
            BAND:      read_data = {3'd0, band_override};
            CODE_LOW:  read_data = code_override_low;
            CODE_HIGH: read_data = {6'd0, code_override_high};
            STATUS:    read_data = {2'd0, limit_seen, refused_seen, loss_seen, calibration_failed, calibration_done, lock};
            READ_BAND: read_data = {3'd0, band_readback};
            READ_LOW:  read_data = code_readback_low;
            READ_HIGH: read_data = {6'd0, code_readback_high};
            default:   read_data = 8'd0;
        endcase

endmodule
