// ----------------------------------------------------------------------------
// integral_path.sv  Accumulator, delta-sigma and DAC decoding
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module integral_path (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        bbpd_early,
    input  logic        tracking,
    input  logic [3:0]  k,
    input  logic        hold,
    input  logic        code_load,
    input  logic [9:0]  code_value,
    input  logic        jump_load,
    input  logic [11:0] jump,
    output logic [62:0] dac_thermometer,
    output logic [3:0]  dac_binary,
    output logic [9:0]  dac_code,
    output logic [19:0] accumulator
);

    localparam int          FRACTION_BITS = 10;
    localparam logic [19:0] ONE_LSB       = 20'h00400;
    localparam logic [19:0] MID_CODE      = 20'h80000;
    localparam logic [21:0] UPPER_RAIL    = 22'h0ffc00;
    localparam int          WINDOW_BITS   = 6;

    // ------------------------------------------------------------ retiming
    // bbpd_early settles 50 to 100 ps after the rising edge of clk, so it is
    // sampled on the falling edge to keep it out of the rising-edge window.
    logic early_retimed;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) early_retimed <= 1'b0;
        else          early_retimed <= bbpd_early;

    // ------------------------------------------------------------ gain
    logic [3:0]  exponent;
    logic [19:0] gain;

    assign exponent = (k > 4'd10) ? 4'd10 : k;
    assign gain     = tracking ? (ONE_LSB >> exponent) : ONE_LSB;

    // ------------------------------------------------------------ saturating sum
    // The sum is clamped to 1023.0 with a zero fraction, so the delta-sigma
    // carry can never lift the code past 1023 and wrap it to 0.
    logic [21:0] sum;
    logic [19:0] sum_saturated;

    assign sum = early_retimed ? {2'b00, accumulator} - {2'b00, gain}
                               : {2'b00, accumulator} + {2'b00, gain};

    assign sum_saturated = sum[21]            ? 20'h00000
                         : (sum > UPPER_RAIL) ? UPPER_RAIL[19:0]
                         :                      sum[19:0];

    // ------------------------------------------------------------ band step jump
    // A drift step moves the whole accumulator, fraction included, so the
    // delta-sigma carries on where it was.
    logic [22:0] jumped;
    logic [19:0] jumped_saturated;

    assign jumped = {3'b000, accumulator} + {jump[11], jump, {FRACTION_BITS{1'b0}}};

    assign jumped_saturated = jumped[22]                      ? 20'h00000
                            : (jumped > {1'b0, UPPER_RAIL}) ? UPPER_RAIL[19:0]
                            :                                 jumped[19:0];

    // ------------------------------------------------------------ acquisition window
    logic                    tracking_previous;
    logic                    tracking_entry;
    logic                    window_step;
    logic [WINDOW_BITS-1:0]  window_count;
    logic [19+WINDOW_BITS:0] window_sum;
    logic [19+WINDOW_BITS:0] window_total;
    logic [19:0]             window_mean;
    logic                    window_valid;

    assign tracking_entry = tracking && !tracking_previous;
    assign window_step    = !tracking && !hold && !code_load;
    assign window_total   = window_sum + {{WINDOW_BITS{1'b0}}, accumulator};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            tracking_previous <= 1'b0;
            window_count      <= '0;
            window_sum        <= '0;
            window_mean       <= MID_CODE;
            window_valid      <= 1'b0;
        end else begin
            tracking_previous <= tracking;

            if (window_step) begin
                window_count <= window_count + 1'b1;
                if (&window_count) begin
                    window_sum   <= '0;
                    window_mean  <= window_total[19+WINDOW_BITS:WINDOW_BITS];
                    window_valid <= 1'b1;
                end else begin
                    window_sum <= window_total;
                end
            end else begin
                window_count <= '0;
                window_sum   <= '0;
                if (code_load || tracking) window_valid <= 1'b0;
            end
        end

    // ------------------------------------------------------------ accumulator
    // On entry to tracking the accumulator takes the mean over the last full
    // window instead of its current value, which may sit at one end of a hunt.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)                            accumulator <= MID_CODE;
        else if (code_load)                      accumulator <= {code_value, {FRACTION_BITS{1'b0}}};
        else if (hold)                           accumulator <= accumulator;
        else if (jump_load)                      accumulator <= jumped_saturated;
        else if (tracking_entry && window_valid) accumulator <= window_mean;
        else                                     accumulator <= sum_saturated;

    // ------------------------------------------------------------ delta-sigma
    logic [FRACTION_BITS-1:0] residue;
    logic [FRACTION_BITS:0]   residue_sum;
    logic [9:0]               code_next;

    assign residue_sum = {1'b0, residue} + {1'b0, accumulator[FRACTION_BITS-1:0]};
    assign code_next   = accumulator[19:FRACTION_BITS] + {9'd0, residue_sum[FRACTION_BITS]};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) residue <= '0;
        else          residue <= residue_sum[FRACTION_BITS-1:0];

    // ------------------------------------------------------------ DAC decoding
    // The decoded bits are registered beside dac_code rather than decoded from
    // it, so the DAC sees every bit change on the same edge without glitches.
    logic [62:0] thermometer_next;

    for (genvar i = 0; i < 63; i++) begin : decode
        assign thermometer_next[i] = (code_next[9:4] > i);
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            dac_code        <= MID_CODE[19:FRACTION_BITS];
            dac_thermometer <= {31'd0, {32{1'b1}}};
            dac_binary      <= 4'd0;
        end else begin
            dac_code        <= code_next;
            dac_thermometer <= thermometer_next;
            dac_binary      <= code_next[3:0];
        end

endmodule
