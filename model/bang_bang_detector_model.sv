// ----------------------------------------------------------------------------
// bang_bang_detector_model.sv  Sampling phase detector on fb
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module bang_bang_detector_model
    import model_parameters::*;
#(
    parameter real SETTLE_S = 75e-12
) (
    input  logic ref_clk,
    input  logic fb,
    output logic bbpd_early
);

    // ------------------------------------------------------------ fb history
    real rise_s [2];
    real fall_s [2];

    initial begin
        rise_s     = '{-1.0, -1.0};
        fall_s     = '{-1.0, -1.0};
        bbpd_early = 1'b0;
    end

    always @(posedge fb) rise_s = '{$realtime * 1e-12, rise_s[0]};
    always @(negedge fb) fall_s = '{$realtime * 1e-12, fall_s[0]};

    // fb level at a past time, from its last two edges of each kind
    function automatic logic level_at(real time_s);
        real latest;
        logic value;
        latest = -1.0;
        value  = 1'b0;
        for (int i = 0; i < 2; i++) begin
            if (rise_s[i] >= 0.0 && rise_s[i] <= time_s && rise_s[i] > latest) begin
                latest = rise_s[i];
                value  = 1'b1;
            end
            if (fall_s[i] >= 0.0 && fall_s[i] <= time_s && fall_s[i] > latest) begin
                latest = fall_s[i];
                value  = 1'b0;
            end
        end
        return value;
    endfunction

    // ------------------------------------------------------------ decision
    // fb is sampled at ref + bbpd_offset_s, so an fb edge exactly there is the
    // 50/50 point. The decision appears SETTLE_S after ref, as the latch's does.
    real sample_s;

    always @(posedge ref_clk) begin
        sample_s = $realtime * 1e-12 + bbpd_offset_s;
        #(SETTLE_S * 1e12);
        bbpd_early = level_at(sample_s);
    end

endmodule
