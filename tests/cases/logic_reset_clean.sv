// ----------------------------------------------------------------------------
// logic_reset_clean.sv  Top that locks on the reset bench's clocks
// ----------------------------------------------------------------------------
// Written for tests/test_logic_reset.py. lock rises once 64 fb edges and both
// levels of the detector have been seen after reset.

`timescale 1ps/1ps

module clean_top (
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
    output logic        pump_enable
);

    logic [6:0] fb_edges;
    logic       early_high;
    logic       early_low;

    assign band            = 5'd8;
    assign dac_thermometer = {31'd0, {32{1'b1}}};
    assign dac_binary      = 4'd0;
    assign divider_ratio   = 5'd20;
    assign pump_enable     = 1'b0;

    always_ff @(posedge fb or negedge reset_n)
        if (!reset_n)          fb_edges <= '0;
        else if (!fb_edges[6]) fb_edges <= fb_edges + 1'b1;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            early_high <= 1'b0;
            early_low  <= 1'b0;
            lock       <= 1'b0;
        end else begin
            early_high <= early_high || bbpd_early;
            early_low  <= early_low || !bbpd_early;
            lock       <= fb_edges[6] && early_high && early_low;
        end

endmodule
