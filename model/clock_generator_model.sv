// ----------------------------------------------------------------------------
// clock_generator_model.sv  Real-number model around the clock generator logic
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module clock_generator_model
    import model_parameters::*;
(
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic [3:0] address,
    input  logic [7:0] write_data,
    input  logic       write,
    output logic [7:0] read_data,
    output logic       lock,
    output logic       clk_out,
    input  logic       latched,
    input  real        drift
);

    localparam logic [3:0] STATUS = 4'd8;

    // ------------------------------------------------------------ internal buses
    logic        bbpd_early;
    logic        fb_divided;
    wire         fb;
    logic        ring_clk;
    logic [4:0]  band;
    logic [62:0] dac_thermometer;
    logic [3:0]  dac_binary;
    logic [4:0]  icp_code;
    logic        pump_enable;
    logic [4:0]  divider_ratio;
    logic [1:0]  output_select;
    int          dac_code;

    // ------------------------------------------------------------ logic
    clock_generator_logic logic_core (
        .ref_clk         (ref_clk),
        .reset_n         (reset_n),
        .address         (address),
        .write_data      (write_data),
        .write           (write),
        .read_data       (read_data),
        .lock            (lock),
        .bbpd_early      (bbpd_early),
        .fb              (fb),
        .band            (band),
        .dac_thermometer (dac_thermometer),
        .dac_binary      (dac_binary),
        .icp_code        (icp_code),
        .pump_enable     (pump_enable),
        .divider_ratio   (divider_ratio),
        .output_select   (output_select)
    );

    // ------------------------------------------------------------ analog blocks
    logic up;
    logic down;
    real  offset_start;
    real  offset_final;
    real  segment_start_s;
    int   segment;

    proportional_path_model proportional (
        .ref_clk         (ref_clk),
        .fb              (fb),
        .icp_code        (icp_code),
        .pump_enable     (pump_enable),
        .up              (up),
        .down            (down),
        .offset_start    (offset_start),
        .offset_final    (offset_final),
        .segment_start_s (segment_start_s),
        .segment         (segment)
    );

    ring_oscillator_model ring (
        .latched         (latched),
        .band            (band),
        .dac_thermometer (dac_thermometer),
        .dac_binary      (dac_binary),
        .offset_start    (offset_start),
        .offset_final    (offset_final),
        .segment_start_s (segment_start_s),
        .segment         (segment),
        .drift           (drift),
        .ring_clk        (ring_clk),
        .dac_code        (dac_code)
    );

    // fb is a net of its own after the divider, so a bench can force a
    // fault onto it while the divider runs on.
    feedback_divider_model feedback_divider (
        .ring_clk      (ring_clk),
        .divider_ratio (divider_ratio),
        .fb            (fb_divided)
    );

    assign fb = fb_divided;

    output_divider_model output_divider (
        .ring_clk      (ring_clk),
        .output_select (output_select),
        .clk_out       (clk_out)
    );

    bang_bang_detector_model detector (
        .ref_clk    (ref_clk),
        .fb         (fb),
        .bbpd_early (bbpd_early)
    );

    // ------------------------------------------------------------ assertions
    // Each assertion counts its failures and prints the first few, so one
    // stuck condition cannot flood the log. report() lists the counts.
    typedef enum int {UNKNOWN_OUTPUT, ICP_RANGE, CODE_WRAP, BAND_OUTSIDE_CALIBRATION,
                      PUMP_BEFORE_CALIBRATION, LOCK_WITHOUT_PUMP, ASSERTION_COUNT} assertion_t;

    string names [ASSERTION_COUNT];
    int    failures [ASSERTION_COUNT];
    bit    reset_seen;
    int    released_edges;
    int    previous_code;
    int    previous_band;
    bit    previous_pump;
    bit    previous_lock;

    initial begin
        names = '{"unknown_output", "icp_range", "code_wrap", "band_outside_calibration",
                  "pump_before_calibration", "lock_without_pump"};
        foreach (failures[i]) failures[i] = 0;
        reset_seen     = 1'b0;
        released_edges = 0;
        previous_pump  = 1'b0;
        previous_lock  = 1'b0;
    end

    function automatic void fail(assertion_t which, string message);
        failures[which]++;
        if (failures[which] <= 3) $error("assertion %s: %s at %0.3f us", names[which], message, $realtime * 1e-6);
    endfunction

    always @(negedge reset_n) reset_seen = 1'b1;

    // Sampled on the rising edge of ref, before the logic's own updates, so
    // every check sees one settled cycle.
    always @(posedge ref_clk) begin
        if (reset_n !== 1'b1) released_edges = 0;
        else if (reset_seen)  released_edges++;

        if (released_edges > 0) begin

            // Icarus 13 reports any vector over 64 bits as unknown in
            // $isunknown, so the reduction XOR is tested instead.
            assert ((^{read_data, lock, band, dac_thermometer, dac_binary, icp_code,
                       pump_enable, divider_ratio, output_select}) !== 1'bx)
                else fail(UNKNOWN_OUTPUT, $sformatf("read_data %b lock %b band %b code %b %b icp %b pump %b N %b select %b",
                                                    read_data, lock, band, dac_thermometer, dac_binary, icp_code,
                                                    pump_enable, divider_ratio, output_select));

            // pump code
            assert (icp_code >= 1 && icp_code <= 31)
                else fail(ICP_RANGE, $sformatf("icp_code %0d", icp_code));

            // The delta-sigma and one gain step move the code by a few LSB a cycle. A
            // move of half the range with the pump on both cycles is a wrap,
            // unless the band steps on that edge: at ss a drift step's jump is
            // about half the range (488 to 646 LSB), and the next check judges it.
            if (released_edges > 1 && pump_enable && previous_pump && band == previous_band)
                assert (dac_code - previous_code < 512 && previous_code - dac_code < 512)
                    else fail(CODE_WRAP, $sformatf("code %0d after %0d", dac_code, previous_code));

            // A band change with the pump on must be a drift-tracking step:
            // one band, with the code moved the same way on the same edge.
            if (released_edges > 1 && pump_enable && previous_pump && band != previous_band)
                assert ((band == previous_band + 1 && dac_code > previous_code + 16)
                     || (band == previous_band - 1 && dac_code < previous_code - 16))
                    else fail(BAND_OUTSIDE_CALIBRATION,
                              $sformatf("band %0d after %0d, code %0d after %0d",
                                        band, previous_band, dac_code, previous_code));

            // The status register is visible whenever the bus rests on it.
            if (pump_enable && address == STATUS && !write)
                assert (read_data[1] && !read_data[2])
                    else fail(PUMP_BEFORE_CALIBRATION, $sformatf("status %08b", read_data));

            // The pump switches on the falling edge of ref and lock on the
            // rising edge, so lock may trail the pump by one edge.
            if (lock && previous_lock)
                assert (pump_enable || previous_pump) else fail(LOCK_WITHOUT_PUMP, "lock with the pump off");
        end

        previous_code = dac_code;
        previous_band = band;
        previous_pump = pump_enable === 1'b1;
        previous_lock = lock === 1'b1;
    end

    function automatic void report();
        for (int i = 0; i < ASSERTION_COUNT; i++)
            $display("assertion %s failures %0d", names[i], failures[i]);
    endfunction

endmodule
