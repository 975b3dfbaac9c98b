// ----------------------------------------------------------------------------
// logic_reset_partial.sv  Top with known unknown outputs for the reset bench
// ----------------------------------------------------------------------------
// Written for tests/test_logic_reset.py. After reset, floating (3 bits) is
// never driven. In reset, late (2 bits) is unknown as well, because it is
// only loaded once reset is released.

`timescale 1ps/1ps

module partial_top (
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic [1:0] data,
    output logic       known,
    output logic [2:0] floating,
    output logic [1:0] late
);

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) known <= 1'b0;
        else          known <= ~known;

    always_ff @(posedge ref_clk)
        if (reset_n) late <= data;

endmodule
