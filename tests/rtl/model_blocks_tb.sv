// ----------------------------------------------------------------------------
// model_blocks_tb.sv  Known answers of the real-number model's blocks
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module model_blocks_tb;

    import model_parameters::*;

    // ------------------------------------------------------------ ring
    logic [4:0]  band = 5'd7;
    logic [62:0] thermometer = '0;
    logic [3:0]  binary = 4'd0;
    real         offset_start = 0.0;
    real         offset_final = 0.0;
    real         segment_start_s = 0.0;
    int          segment = 0;
    real         drift = 0.0;
    logic        ring_clk;
    int          dac_code;

    ring_oscillator_model ring (
        .latched         (1'b0),
        .band            (band),
        .dac_thermometer (thermometer),
        .dac_binary      (binary),
        .offset_start    (offset_start),
        .offset_final    (offset_final),
        .segment_start_s (segment_start_s),
        .segment         (segment),
        .drift           (drift),
        .ring_clk        (ring_clk),
        .dac_code        (dac_code)
    );

    // ------------------------------------------------------------ feedback divider
    logic divided;

    feedback_divider_model divider (
        .ring_clk      (ring_clk),
        .divider_ratio (5'd11),
        .fb            (divided)
    );

    // ------------------------------------------------------------ detector and PFD
    logic ref_clk = 1'b0;
    logic fb = 1'b0;
    logic early;
    logic up;
    logic down;
    real  pump_start;
    real  pump_final;
    real  pump_segment_s;
    int   pump_segment;

    bang_bang_detector_model detector (
        .ref_clk    (ref_clk),
        .fb         (fb),
        .bbpd_early (early)
    );

    proportional_path_model proportional (
        .ref_clk         (ref_clk),
        .fb              (fb),
        .icp_code        (5'd20),
        .pump_enable     (1'b1),
        .up              (up),
        .down            (down),
        .offset_start    (pump_start),
        .offset_final    (pump_final),
        .segment_start_s (pump_segment_s),
        .segment         (pump_segment)
    );

    int failures = 0;

    function automatic void check(string name, bit passed, string detail);
        $display("check %s %s %s", name, passed ? "pass" : "fail", detail);
        if (!passed) failures++;
    endfunction

    // ring frequency over 200 rising edges
    task automatic ring_frequency(output real hz);
        real first_s;
        @(posedge ring_clk);
        first_s = $realtime * 1e-12;
        repeat (200) @(posedge ring_clk);
        hz = 200.0 / ($realtime * 1e-12 - first_s);
    endtask

    // ------------------------------------------------------------ checks
    initial begin
        real expected;
        real measured;
        real high_s;
        string path;

        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters=FILE");
        load(path);

        // code 0 and code 16 * 20 + 5 = 325 in band 7
        #1000;
        ring_frequency(measured);
        expected = band_low_hz[7];
        check("ring_code_0", measured / expected - 1.0 < 1e-4 && expected / measured - 1.0 < 1e-4,
              $sformatf("%0.6g Hz against %0.6g Hz", measured, expected));
        thermometer = {43'd0, {20{1'b1}}};
        binary      = 4'd5;
        ring_frequency(measured);
        ring_frequency(measured);
        expected = band_frequency(7, 325);
        check("ring_code_325", dac_code == 325 && measured / expected - 1.0 < 1e-4 && expected / measured - 1.0 < 1e-4,
              $sformatf("code %0d, %0.6g Hz against %0.6g Hz", dac_code, measured, expected));

        // 10 mV on vprop raises the frequency by Kv_fine * 10 mV
        offset_start    = 0.010;
        offset_final    = 0.010;
        segment_start_s = $realtime * 1e-12;
        segment++;
        ring_frequency(measured);
        expected = band_frequency(7, 325) * (1.0 + kv_fine_per_v * 0.010);
        check("ring_fine_gain", measured / expected - 1.0 < 1e-4 && expected / measured - 1.0 < 1e-4,
              $sformatf("%0.6g Hz against %0.6g Hz", measured, expected));

        // fb period of 11 ring periods, high for 11 of its 22 half periods
        begin
            real rise_s;
            real fall_s;
            real next_s;
            @(posedge divided) rise_s = $realtime * 1e-12;
            @(negedge divided) fall_s = $realtime * 1e-12;
            @(posedge divided) next_s = $realtime * 1e-12;
            expected = 11.0 / (band_frequency(7, 325) * (1.0 + kv_fine_per_v * 0.010));
            check("divider_period", (next_s - rise_s) / expected - 1.0 < 1e-4 && expected / (next_s - rise_s) - 1.0 < 1e-4,
                  $sformatf("%0.2f ps against %0.2f ps", (next_s - rise_s) * 1e12, expected * 1e12));
            check("divider_duty", (fall_s - rise_s) / (next_s - rise_s) > 0.4999 && (fall_s - rise_s) / (next_s - rise_s) < 0.5001,
                  $sformatf("%0.4f", (fall_s - rise_s) / (next_s - rise_s)));
        end

        // fb 20 ps ahead of ref reads early, 20 ps behind reads late
        #(4000 - $realtime % 4000);
        #1000 fb = 1'b0;
        #980  fb = 1'b1;
        #20   ref_clk = 1'b1;
        #500  check("bbpd_fb_leads", early === 1'b1, $sformatf("early %b", early));
        #1500 ref_clk = 1'b0; fb = 1'b0;
        #2000 ref_clk = 1'b1;
        #20   fb = 1'b1;
        #500  check("bbpd_fb_lags", early === 1'b0, $sformatf("early %b", early));
        #1480 ref_clk = 1'b0; fb = 1'b0;

        // ref 100 ps ahead of fb: up for 100 ps plus the reset delay, vprop rises
        #2000 ref_clk = 1'b1;
        high_s = $realtime * 1e-12;
        #100  fb = 1'b1;
        @(negedge up);
        measured = $realtime * 1e-12 - high_s;
        expected = 100e-12 + pfd_reset_s;
        check("pfd_up_width", measured > expected - 0.5e-12 && measured < expected + 0.5e-12,
              $sformatf("%0.2f ps against %0.2f ps", measured * 1e12, expected * 1e12));
        check("pump_sign", proportional.offset_at($realtime * 1e-12) > 0.0,
              $sformatf("vprop - vcm %0.3g V", proportional.offset_at($realtime * 1e-12)));

        $display("done, %0d checks failed", failures);
        $finish;
    end

endmodule
