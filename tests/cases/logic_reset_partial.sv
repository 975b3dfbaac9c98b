// ----------------------------------------------------------------------------
// logic_reset_partial.sv  Top with known unknown outputs for the reset bench
// ----------------------------------------------------------------------------
// Written for tests/test_logic_reset.py. floating (3 bits) is never driven,
// and late (2 bits) is unknown in reset because it is loaded only after it.

`timescale 1ps/1ps

module partial_top (
    input  logic        ref_clk,
    input  logic        reset_n,
    input  logic [1:0]  address,
    input  logic        fb,
    input  logic        bbpd_early,
    output logic        lock,
    output logic [4:0]  band,
    output logic [62:0] dac_thermometer,
    output logic [3:0]  dac_binary,
    output logic [4:0]  divider_ratio,
    output logic        pump_enable,
    output logic [2:0]  floating,
    output logic [1:0]  late
);

    assign lock            = 1'b0;
    assign band            = 5'd8;
    assign dac_thermometer = {31'd0, {32{1'b1}}};
    assign dac_binary      = 4'd0;
    assign divider_ratio   = 5'd20;
    assign pump_enable     = 1'b0;

    always_ff @(posedge ref_clk)
        if (reset_n) late <= address;

endmodule
