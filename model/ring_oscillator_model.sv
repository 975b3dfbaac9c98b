// ----------------------------------------------------------------------------
// ring_oscillator_model.sv  Banded ring with integral DAC and fine gain
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module ring_oscillator_model
    import model_parameters::*;
(
    input  logic        latched,
    input  logic [4:0]  band,
    input  logic [62:0] dac_thermometer,
    input  logic [3:0]  dac_binary,
    input  real         offset_start,
    input  real         offset_final,
    input  real         segment_start_s,
    input  int          segment,
    input  real         drift,
    output logic        ring_clk,
    output int          dac_code
);

    // ------------------------------------------------------------ DAC code
    assign dac_code = 16 * $countones(dac_thermometer) + dac_binary;

    // ------------------------------------------------------------ held state
    // The ring keeps its own copy of every input, because on a change it must
    // first integrate up to now with the values that held before.
    real base_hz;
    real start_v;
    real final_v;
    real segment_s;
    real tau_s;
    real phase;
    real last_s;

    function automatic real offset_at(real time_s);
        return final_v + (start_v - final_v) * $exp(-(time_s - segment_s) / tau_s);
    endfunction

    // cycles from from_s to to_s
    function automatic real cycles(real from_s, real to_s);
        real decay;
        decay = (start_v - final_v) * tau_s
              * ($exp(-(from_s - segment_s) / tau_s) - $exp(-(to_s - segment_s) / tau_s));
        return base_hz * ((1.0 + kv_fine_per_v * final_v) * (to_s - from_s) + kv_fine_per_v * decay);
    endfunction

    function automatic real rate(real time_s);
        return base_hz * (1.0 + kv_fine_per_v * offset_at(time_s));
    endfunction

    task automatic take_inputs();
        int code;
        code = ((^{dac_thermometer, dac_binary}) === 1'bx) ? 512 : 16 * $countones(dac_thermometer) + dac_binary;
        base_hz   = $isunknown(band) ? band_low_hz[31] : band_frequency(band, code);
        base_hz   = base_hz * (1.0 + drift);
        start_v   = offset_start;
        final_v   = offset_final;
        segment_s = segment_start_s;
        tau_s     = r_ohm * c_ripple_f;
    endtask

    // time to the next half cycle, by Newton on the exact phase integral
    function automatic real half_cycle_time(real now_s, real remaining);
        real span;
        span = remaining / rate(now_s);
        repeat (4) span = span - (cycles(now_s, now_s + span) - remaining) / rate(now_s + span);
        return span;
    endfunction

    // ------------------------------------------------------------ ring
    real now_s;
    real wait_s;

    initial begin
        ring_clk = 1'b0;
        phase    = 0.0;
        wait (loaded);
        last_s = $realtime * 1e-12;
        take_inputs();

        // A ring latched in common mode never starts, so it has no edges at all.
        if (latched) wait (!latched);

        forever begin
            now_s  = $realtime * 1e-12;
            phase  = phase + cycles(last_s, now_s);
            last_s = now_s;
            take_inputs();

            // Delays round to the 1 fs step, so an edge may come up to a few
            // fs early. The shortfall stays in the phase and does not add up.
            if (phase >= 0.5 - 1e-5) begin
                ring_clk = ~ring_clk;
                phase    = phase - 0.5;
            end

            wait_s = half_cycle_time(now_s, 0.5 - phase);
            if (wait_s < 1e-15) wait_s = 1e-15;
            fork
                #(wait_s * 1e12);
                @(band or dac_thermometer or dac_binary or segment or drift);
            join_any
            disable fork;
        end
    end

endmodule
