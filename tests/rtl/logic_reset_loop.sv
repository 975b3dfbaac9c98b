// ----------------------------------------------------------------------------
// logic_reset_loop.sv  Ring, divider and detector around the reset test
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module logic_reset_loop #(
    parameter int  PERIOD         = 4000,
    parameter real PUMP_GAIN      = 0.18,
    parameter real DETECTOR_DELAY = 80.0
) (
    input  logic        ref_clk,
    input  logic [4:0]  band,
    input  logic [62:0] dac_thermometer,
    input  logic [3:0]  dac_binary,
    input  logic [4:0]  divider_ratio,
    input  logic        pump_enable,
    output logic        ring,
    output logic        fb,
    output logic        early
);

    // ------------------------------------------------------------ held codes
    // An unknown code keeps the ring at the last known one, so the clocks
    // run at plausible rates whatever the logic drives.
    logic [4:0] band_held  = 5'd16;
    logic [9:0] code_held  = 10'd512;
    int         ratio_held = 20;

    // Unknown bits are found by reduction XOR, because Icarus 13 reads a
    // concatenation over 64 bits as unknown in $isunknown.
    always @(band)
        if ((^band) !== 1'bx) band_held = band;

    always @(dac_thermometer or dac_binary)
        if ((^{dac_thermometer, dac_binary}) !== 1'bx)
            code_held = 10'($countones(dac_thermometer) * 16 + dac_binary);

    always @(divider_ratio)
        if ((^divider_ratio) !== 1'bx && divider_ratio >= 5'd2) ratio_held = divider_ratio;

    // ------------------------------------------------------------ ring
    ring_model oscillator (
        .band     (band_held),
        .code     (code_held),
        .ring_clk (ring)
    );

    // ------------------------------------------------------------ feedback divider
    int ring_edges = 0;

    initial fb = 1'b0;

    always @(posedge ring) begin
        ring_edges = (ring_edges + 1) % ratio_held;
        if (ring_edges == 0)              fb <= 1'b1;
        if (ring_edges == ratio_held / 2) fb <= 1'b0;
    end

    // ------------------------------------------------------------ detector and pump
    // The proportional path acts as a frequency offset over the fb period
    // that follows, a full period late giving PUMP_GAIN. A pump held off or
    // unknown leaves the ring on its codes.
    realtime reference_edge = 0;
    real     late_ps;

    initial early = 1'b0;

    always @(posedge ref_clk) begin
        reference_edge = $realtime;
        early <= #(DETECTOR_DELAY) fb;
    end

    always @(posedge fb) begin
        late_ps = $realtime - reference_edge;
        if (late_ps > PERIOD / 2) late_ps -= PERIOD;
        oscillator.proportional = (pump_enable === 1'b1) ? 1.0 + PUMP_GAIN * late_ps / PERIOD : 1.0;
    end

endmodule
