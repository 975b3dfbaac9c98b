// ----------------------------------------------------------------------------
// logic_stub.sv  Scripted stand-in for the logic in assertion tests
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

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

    // set by the testbench
    logic [7:0] status = 8'd0;
    int         code = 512;

    initial begin
        lock          = 1'b0;
        band          = 5'd16;
        icp_code      = 5'd20;
        pump_enable   = 1'b0;
        divider_ratio = 5'd20;
        output_select = 2'd0;
    end

    assign read_data = (address == 4'd8) ? status : 8'd0;

    always_comb begin
        for (int i = 0; i < 63; i++) dac_thermometer[i] = (code / 16) > i;
        dac_binary = code % 16;
    end

endmodule
