// ----------------------------------------------------------------------------
// proportional_path_model.sv  PFD, charge pump and R with Cripple
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module proportional_path_model
    import model_parameters::*;
(
    input  logic       ref_clk,
    input  logic       fb,
    input  logic [4:0] icp_code,
    input  logic       pump_enable,
    output logic       up,
    output logic       down,
    output real        offset_start,
    output real        offset_final,
    output real        segment_start_s,
    output int         segment
);

    // ------------------------------------------------------------ tristate PFD
    initial begin
        up   = 1'b0;
        down = 1'b0;
    end

    always @(posedge ref_clk) up   = 1'b1;
    always @(posedge fb)      down = 1'b1;

    always @(posedge (up && down)) begin
        #(pfd_reset_s * 1e12);
        up   = 1'b0;
        down = 1'b0;
    end

    // ------------------------------------------------------------ pump into R with Cripple
    // vprop - vcm follows offset_final + (offset_start - offset_final)
    // * exp(-(t - segment_start_s) / RC) between changes of the pump current.
    // Every change starts a new segment, so the ring integrates it exactly.
    real tau_s;
    real now_s;
    real current_a;

    function automatic real offset_at(real time_s);
        return offset_final + (offset_start - offset_final) * $exp(-(time_s - segment_start_s) / tau_s);
    endfunction

    initial begin
        offset_start    = 0.0;
        offset_final    = 0.0;
        segment_start_s = 0.0;
        segment         = 0;
    end

    always @(up or down or pump_enable or icp_code) begin
        wait (loaded);
        tau_s     = r_ohm * c_ripple_f;
        now_s     = $realtime * 1e-12;
        current_a = 0.0;
        if (pump_enable === 1'b1 && !$isunknown(icp_code))
            current_a = icp_code * icp_unit_a
                      * ((up ? 1.0 + pump_mismatch / 2 : 0.0) - (down ? 1.0 - pump_mismatch / 2 : 0.0));
        offset_start    = offset_at(now_s);
        offset_final    = current_a * r_ohm;
        segment_start_s = now_s;
        segment         = segment + 1;
    end

endmodule
