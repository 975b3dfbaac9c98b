// ----------------------------------------------------------------------------
// gain_ladder_probe.sv  Sequencer gains from lock to tracking
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

// No neighbour band is valid, so the sequencer climbs straight from the
// settle after lock. fb never toggles, so the loop closes after the close
// settle. The detector's decisions alternate, which balances every window of
// the gain ladder, or with +held=1 stay early, which holds every rung to its
// bound. Each line gives the gain in force at one reference edge.
module gain_ladder_probe;

    localparam int PERIOD = 4000;
    localparam int LIMIT  = 2000;

    logic        clk = 1'b0;
    logic        reset_n = 1'b1;
    logic        enable = 1'b1;
    logic        restart = 1'b0;
    logic        fb = 1'b0;
    logic        code_override_enable = 1'b0;
    logic        bbpd_early = 1'b0;
    logic [3:0]  k = 4'd15;
    logic        search_start;
    logic        search_abort;
    logic        search_done = 1'b1;
    logic        search_failed = 1'b0;
    logic        search_busy = 1'b0;
    logic [9:0]  search_code = 10'd512;
    logic [1:0]  neighbour_valid = 2'b00;
    logic        lock = 1'b0;
    logic        loss_of_lock = 1'b0;
    logic        band_step = 1'b0;
    logic        trial_down;
    logic        trial_up;
    logic [11:0] loop_code = 12'd2048;
    logic [9:0]  settled_code;
    logic        step_settled;
    logic        detector_enable;
    logic        lock_enable;
    logic        pump_enable;
    logic        hold;
    logic        tracking;
    logic        loop_tracking;
    logic        gain_override;
    logic [3:0]  gain_exponent;
    logic        code_load;
    logic [9:0]  code_value;
    logic        calibration_done;
    logic        calibration_failed;
    logic        acquisition_timeout;

    startup_sequencer sequencer (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------ decisions
    int held = 0;

    initial void'($value$plusargs("held=%d", held));

    always @(posedge clk) #(PERIOD / 8) bbpd_early <= held != 0 || !bbpd_early;

    // ------------------------------------------------------------ lock
    // Lock is asserted once the loop acquires and held from then on.
    always @(negedge clk)
        if (detector_enable && !loop_tracking) lock <= 1'b1;

    // ------------------------------------------------------------ gains
    int edges = 0;
    int after = 0;

    always @(posedge clk) begin
        edges++;
        if (loop_tracking || calibration_failed) begin
            $display("gain_ladder_probe: edge %0d override %0d exponent %0d tracking %0d ladder %0d failed %0d",
                     edges, gain_override, gain_exponent, tracking, sequencer.ladder.run, calibration_failed);
            if (tracking || calibration_failed) after++;
        end
        if (after == 4) $finish;
        if (edges == LIMIT) begin
            $display("gain_ladder_probe: no tracking or failure after %0d edges", LIMIT);
            $finish;
        end
    end

    // Reset falls after time 0, so the flops clocked by fb see its edge.
    initial begin
        #1 reset_n = 1'b0;
        #(PERIOD) reset_n = 1'b1;
    end

endmodule
