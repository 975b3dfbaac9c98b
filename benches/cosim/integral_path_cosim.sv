// ----------------------------------------------------------------------------
// integral_path_cosim.sv  integral_path wrapped for ngspice d_cosim
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

// The 88 output bits dout[87:0] leave as three ports of at most 32 bits,
// because ivlng carries each port in one 32-bit word and scrambles wider ones.
// ivlng places the ports one after another, so the d_cosim output list is
// still dout[87] first and dout[0] last.
module integral_path_cosim (
    input  logic [1:0]  din,
    output logic [23:0] dout_high,
    output logic [31:0] dout_middle,
    output logic [31:0] dout_low
);

    // ------------------------------------------------------------ inputs
    // Every input bit arrives through a kit inverter, so it is inverted back.
    logic ref_clock;
    logic early;

    assign ref_clock = ~din[1];
    assign early     = ~din[0];

    // ------------------------------------------------------------ register values
    // The plusargs +code, +k, +tracking and +close of the model card stand in
    // for the register block's writes and the sequencer's loop closing, which
    // this wrapper does not contain.
    int code_preset     = 512;
    int gain_exponent   = 8;
    int tracking_preset = 0;
    int close_edge      = 2;

    initial begin
        void'($value$plusargs("code=%d", code_preset));
        void'($value$plusargs("k=%d", gain_exponent));
        void'($value$plusargs("tracking=%d", tracking_preset));
        void'($value$plusargs("close=%d", close_edge));
        $display("integral_path_cosim: code %0d, k %0d, tracking %0d, close %0d",
                 code_preset, gain_exponent, tracking_preset, close_edge);
    end

    // ------------------------------------------------------------ reset and preset
    // The register writes are replaced by two clock pulses of the wrapper's own
    // at 40 and 50 ps, after the bridges first drive din (about 21 ps) and
    // before any reference edge, so the preset code is on the DAC from the
    // start whatever the reference phase. Reset is asserted at 1 ps rather
    // than at time 0, where the flops could miss it.
    logic reset_n     = 1'b1;
    logic load_pulse  = 1'b0;
    logic code_load   = 1'b1;
    logic pump_enable = 1'b0;
    int   edges       = 0;

    initial begin
        #1  reset_n    = 1'b0;
        #2  reset_n    = 1'b1;
        #37 load_pulse = 1'b1;
        #2  load_pulse = 1'b0;
        #8  load_pulse = 1'b1;
        #2  load_pulse = 1'b0;
        #5  code_load  = 1'b0;
    end

    // ------------------------------------------------------------ loop closing
    // The pump and the accumulator start on the falling edge after reference
    // edge close_edge, when no pump pulse is in flight.
    always @(posedge ref_clock)
        if ($time > 100 && edges < close_edge) edges <= edges + 1;

    always @(negedge ref_clock)
        if ($time > 100 && edges >= close_edge) pump_enable <= 1'b1;

    // ------------------------------------------------------------ integral path
    logic [62:0] dac_thermometer;
    logic [3:0]  dac_binary;
    logic [9:0]  dac_code;
    logic [19:0] accumulator;

    integral_path integral (
        .clk             (ref_clock | load_pulse),
        .reset_n         (reset_n),
        .bbpd_early      (early),
        .tracking        (tracking_preset[0]),
        .k               (gain_exponent[3:0]),
        .hold            (!pump_enable),
        .code_load       (code_load),
        .code_value      (code_preset[9:0]),
        .dac_thermometer (dac_thermometer),
        .dac_binary      (dac_binary),
        .dac_code        (dac_code),
        .accumulator     (accumulator)
    );

    // ------------------------------------------------------------ outputs
    // Each DAC bit and the pump enable pass a dac_bridge and then a kit
    // inverter. The DAC inputs are active low, so its bits leave as they are,
    // and the pump enable leaves inverted. The accumulator is a monitor on
    // digital nodes and is never bridged.
    logic [87:0] dout;

    assign dout        = {accumulator, ~pump_enable, dac_binary, dac_thermometer};
    assign dout_high   = dout[87:64];
    assign dout_middle = dout[63:32];
    assign dout_low    = dout[31:0];

endmodule
