// ----------------------------------------------------------------------------
// clock_generator_logic.sv  Logic of the clock generator
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module clock_generator_logic (
    input  logic        ref_clk,
    input  logic        reset_n,
    input  logic [3:0]  address,
    input  logic [7:0]  write_data,
    input  logic        write,
    output logic [7:0]  read_data,
    output logic        lock,
    input  logic        bbpd_early,
    input  logic        fb,
    input  logic        ring_clk,
    output logic [4:0]  band,
    output logic [62:0] dac_thermometer,
    output logic [3:0]  dac_binary,
    output logic [4:0]  icp_code,
    output logic        pump_enable,
    output logic [4:0]  divider_ratio,
    output logic [1:0]  output_select
);

    // Placeholder internals: the integral path runs open loop at mid-code.
    logic [9:0]  dac_code;
    logic [19:0] accumulator;

    integral_path integral (
        .clk             (ref_clk),
        .reset_n         (reset_n),
        .bbpd_early      (bbpd_early),
        .tracking        (1'b0),
        .k               (4'd8),
        .hold            (1'b1),
        .code_load       (1'b0),
        .code_value      (10'd512),
        .dac_thermometer (dac_thermometer),
        .dac_binary      (dac_binary),
        .dac_code        (dac_code),
        .accumulator     (accumulator)
    );

    assign read_data     = 8'd0;
    assign lock          = 1'b0;
    assign band          = 5'd16;
    assign icp_code      = 5'd20;
    assign pump_enable   = 1'b0;
    assign divider_ratio = 5'd20;
    assign output_select = 2'd0;

endmodule
