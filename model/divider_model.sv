// ----------------------------------------------------------------------------
// divider_model.sv  Feedback divider and output divider
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module feedback_divider_model
    import model_parameters::*;
(
    input  logic       ring_clk,
    input  logic [4:0] divider_ratio,
    output logic       fb
);

    // Both ring edges are counted, so fb can stay high for an odd number of
    // half cycles and follow fb_duty at odd N.
    int ratio;
    int half_cycles;
    int high_half_cycles;
    bit started;

    initial begin
        fb               = 1'b0;
        ratio            = 20;
        half_cycles      = 0;
        high_half_cycles = 20;
        started          = 1'b0;
    end

    // Counting starts at the first rising edge, so the X-to-0 step of the
    // ring at time 0 is not taken for an edge.
    always @(ring_clk) if (started || ring_clk === 1'b1) begin
        started = 1'b1;
        if (ring_clk === 1'b1 && half_cycles == 0) begin
            if (!$isunknown(divider_ratio) && divider_ratio >= 10 && divider_ratio <= 20)
                ratio = divider_ratio;
            high_half_cycles = $rtoi(2.0 * ratio * fb_duty[ratio - 10] + 0.5);
            if (high_half_cycles < 1)             high_half_cycles = 1;
            if (high_half_cycles > 2 * ratio - 1) high_half_cycles = 2 * ratio - 1;
            fb <= #(divider_delay_s * 1e12) 1'b1;
        end
        if (half_cycles == high_half_cycles) fb <= #(divider_delay_s * 1e12) 1'b0;
        half_cycles = (half_cycles + 1) % (2 * ratio);
    end

endmodule


module output_divider_model (
    input  logic       ring_clk,
    input  logic [1:0] output_select,
    output logic       clk_out
);

    logic [2:0] count = 3'd0;
    logic [1:0] select = 2'd0;

    // The select is taken only when the counter wraps, so no short pulse
    // reaches the output.
    always @(posedge ring_clk) begin
        count <= count + 3'd1;
        if (count == 3'd7 && !$isunknown(output_select)) select <= output_select;
    end

    always_comb
        case (select)
            2'd0:    clk_out = ring_clk;
            2'd1:    clk_out = count[0];
            2'd2:    clk_out = count[1];
            default: clk_out = count[2];
        endcase

endmodule
