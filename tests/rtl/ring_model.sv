// ----------------------------------------------------------------------------
// ring_model.sv  Banded ring oscillator for the logic testbenches
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module ring_model (
    input  logic [4:0] band,
    input  logic [9:0] code,
    output logic       ring_clk
);

    localparam real TOP_HZ   = 7.5e9;
    localparam real DAC_SPAN = 0.24;

    real scale        = 1.0;
    real proportional = 1.0;
    bit  latched      = 1'b0;

    // ------------------------------------------------------------ tuning
    // Band steps of 3 to 7%, unequal from band to band, and a DAC that
    // moves the frequency by a fixed fraction with a small bow.
    function automatic real band_step(input int index);
        return 0.03 + 0.04 * ((index * 7) % 11) / 10.0;
    endfunction

    function automatic real band_hz(input int index);
        real frequency = TOP_HZ * scale;
        for (int i = 0; i < index; i++) frequency *= 1.0 - band_step(i);
        return frequency;
    endfunction

    function automatic real frequency_hz(input int band_index, input real code_value);
        real x = (code_value - 512.0) / 512.0;
        return band_hz(band_index) * (1.0 + DAC_SPAN / 2.0 * x + 0.01 * x * x);
    endfunction

    // Code change that brings band to_band to the frequency of from_band at
    // from_code, found by bisection.
    function automatic real jump_lsb(input int from_band, input int from_code, input int to_band);
        real goal = frequency_hz(from_band, from_code);
        real low  = -4096.0;
        real high = 4096.0;
        repeat (60) begin
            if (frequency_hz(to_band, from_code + (low + high) / 2.0) < goal) low = (low + high) / 2.0;
            else                                                               high = (low + high) / 2.0;
        end
        return (low + high) / 2.0;
    endfunction

    // ------------------------------------------------------------ clock
    initial begin
        ring_clk = 1'b0;
        forever begin
            if (latched) begin
                #1000;
            end else begin
                #(0.5e12 / (frequency_hz(band, code) * proportional));
                ring_clk = ~ring_clk;
            end
        end
    end

endmodule

// ============================================================ feedback divider
// fb high for the first N/2 of every N ring cycles
module ring_divider (
    input  logic       ring_clk,
    input  logic [4:0] ratio,
    output logic       fb
);

    int ring_edges = 0;

    initial fb = 1'b0;

    always @(posedge ring_clk) begin
        ring_edges++;
        if (ring_edges >= ratio)    ring_edges = 0;
        if (ring_edges == 0)         fb <= 1'b1;
        if (ring_edges == ratio / 2) fb <= 1'b0;
    end

endmodule
