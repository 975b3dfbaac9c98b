// ----------------------------------------------------------------------------
// logic_reset_broken.sv  Top that does not compile, for the reset bench
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module partial_top (
    input  logic ref_clk,
    input  logic reset_n,
    output logic known
);

    assign known = ref_clk +;

endmodule
