// ----------------------------------------------------------------------------
// startup_sequencer_tb.sv  Self-checking testbench of startup_sequencer
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module startup_sequencer_tb;

    localparam int PERIOD = 4000;
    localparam int DRIVE  = 100;

    // ------------------------------------------------------------ device
    logic       clk = 1'b0;
    logic       reset_n = 1'b0;
    logic       enable = 1'b1;
    logic       restart = 1'b0;
    logic       fb = 1'b0;
    logic       code_override_enable = 1'b0;
    logic       bbpd_early = 1'b0;
    logic [3:0] k = 4'd8;
    logic       search_start;
    logic       search_abort;
    logic       search_done = 1'b0;
    logic       search_failed = 1'b0;
    logic       search_busy = 1'b0;
    logic [9:0] search_code = 10'd512;
    logic [1:0] neighbour_valid = 2'b11;
    logic       lock = 1'b0;
    logic       loss_of_lock = 1'b0;
    logic       band_step = 1'b0;
    logic       trial_down;
    logic       trial_up;
    logic [11:0] loop_code = 12'd2000;
    logic [9:0] settled_code;
    logic       step_settled;
    logic       detector_enable;
    logic       lock_enable;
    logic       pump_enable;
    logic       hold;
    logic       tracking;
    logic       loop_tracking;
    logic       gain_override;
    logic [3:0] gain_exponent;
    logic       code_load;
    logic [9:0] code_value;
    logic       calibration_done;
    logic       calibration_failed;
    logic       acquisition_timeout;

    startup_sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------ fb
    real fb_ratio   = 0.99;
    bit  fb_stopped = 1'b0;

    initial begin
        #1700;
        forever begin
            if (fb_stopped) #1000;
            else begin
                #(PERIOD / 2.0 / fb_ratio);
                fb = ~fb;
            end
        end
    end

    // ------------------------------------------------------------ detector
    // The decisions alternate, so every window of the gain ladder is
    // balanced, unless they are held to one side.
    bit early_held = 1'b0;

    always @(posedge clk) #(DRIVE / 2) bbpd_early <= early_held ? 1'b1 : !bbpd_early;

    // ------------------------------------------------------------ monitors
    // fb edges per reference interval, and the rising edges of pump_enable
    // with the intervals seen before each. The falling edges of clk fall on
    // whole periods.
    int  edges_in_interval = 0;
    int  empty_intervals [$];
    int  pump_rises = 0;
    int  pump_early = 0;
    int  pump_off_phase = 0;
    int  since_empty = 1000;

    always @(posedge fb) edges_in_interval++;

    always @(posedge clk) begin
        since_empty = (edges_in_interval == 0) ? 0 : since_empty + 1;
        edges_in_interval = 0;
    end

    always @(posedge pump_enable or negedge pump_enable) begin
        if ($time % PERIOD != 0) pump_off_phase++;
        if (pump_enable) begin
            pump_rises++;
            if (!fb_stopped && since_empty > 6) pump_early++;
        end
    end

    // ------------------------------------------------------------ bookkeeping
    `include "case_tasks.svh"

    task automatic next_cycle(input int count = 1);
        repeat (count) @(posedge clk);
        #DRIVE;
    endtask

    // Waits for a signal, giving the cycles waited or -1.
    `define WAIT_FOR(signal, limit, cycles) \
        for (cycles = 0; cycles < (limit) && !(signal); cycles++) next_cycle(); \
        if (!(signal)) cycles = -1;

    `define PULSE(signal) \
        signal = 1'b1; \
        next_cycle(); \
        signal = 1'b0;

    // Runs from a search start to tracking, through the trial steps.
    task automatic run_to_tracking;
        int cycles;
        next_cycle(20);
        `PULSE(search_done)
        `WAIT_FOR(pump_enable, 1500, cycles)
        expect_true(cycles >= 0, "pump never enabled");
        next_cycle(30);
        lock = 1'b1;
        `WAIT_FOR(tracking, 1000, cycles)
        expect_true(tracking, "no tracking after lock");
    endtask

    // Trial step requests, settled pulses and the gain while they run
    int trial_order [$];
    int settled_pulses = 0;
    int rung_cycles = 0;
    int shown_in_trials = 0;

    always @(posedge clk) begin
        if (trial_up)   trial_order.push_back(1);
        if (trial_down) trial_order.push_back(-1);
        if (step_settled) settled_pulses++;
        if (gain_override && gain_exponent == 4'd0) rung_cycles++;
        if (loop_tracking && !tracking && lock_enable && !gain_override) shown_in_trials++;
    end

    // Gains of the ladder, one for each edge
    int ladder_gains [$];

    always @(posedge clk)
        if (gain_override && gain_exponent > 4'd2) ladder_gains.push_back(gain_exponent);

    function automatic int gain_cycles(input int value);
        int count = 0;
        foreach (ladder_gains[index]) if (ladder_gains[index] == value) count++;
        return count;
    endfunction

    int cycles;
    int starts;

    always @(posedge clk) if (search_start) starts++;

    // ------------------------------------------------------------ cases
    initial begin
        next_cycle(2);

        begin_case("reset state");
        expect_true(!pump_enable && !detector_enable && !search_start && !tracking, "active in reset");
        expect_true(code_load && code_value == 10'd512, "DAC not at mid-code");
        end_case();

        reset_n = 1'b1;
        next_cycle();

        begin_case("bias wait of 1 us before the search");
        `WAIT_FOR(search_start, 400, cycles)
        expect_true(cycles >= 249 && cycles <= 252, $sformatf("search started after %0d cycles", cycles));
        expect_true(!pump_enable && code_load, "pump on or DAC free during the search");
        end_case();

        begin_case("DAC follows the search");
        search_code = 10'd345;
        next_cycle();
        expect_true(code_load && code_value == 10'd345, $sformatf("code_value %0d", code_value));
        end_case();

        begin_case("loop closes 32 LSB low after an empty interval");
        pump_rises = 0;
        `PULSE(search_done)
        expect_true(calibration_done && !calibration_failed, "calibration flags");
        expect_true(code_load && code_value == 10'd313, $sformatf("closing code %0d", code_value));
        `WAIT_FOR(pump_enable, 1100, cycles)
        expect_true(cycles >= 8, $sformatf("pump enabled after %0d cycles", cycles));
        expect_true(pump_rises == 1 && pump_early == 0, $sformatf("%0d rises, %0d without an empty interval",
                                                                  pump_rises, pump_early));
        expect_true(detector_enable && !hold && !code_load && !tracking, "not acquiring");
        end_case();

        // Lock starts the trial steps at 2^-2 LSB a cycle, out to B+1 and
        // back and out to B-1 and back. Each step out opens with 64 cycles at
        // 1 LSB a cycle. The gain then climbs through 2^-4, 2^-6 and 2^-8,
        // and lock is shown and tracking starts after the last rung.
        begin_case("trial steps on lock, then tracking");
        next_cycle(100);
        trial_order.delete();
        settled_pulses = 0;
        rung_cycles    = 0;
        loop_code      = 12'd2002;
        lock = 1'b1;
        next_cycle();
        expect_true(!tracking && loop_tracking && gain_override && gain_exponent == 4'd2 && !lock_enable,
                    "not settling at 2^-2 LSB a cycle");
        `WAIT_FOR(tracking, 1000, cycles)
        expect_true(cycles >= 672 && cycles <= 716, $sformatf("tracking after %0d cycles", cycles));
        expect_true(trial_order.size() == 4 && trial_order[0] == 1 && trial_order[1] == -1
                    && trial_order[2] == -1 && trial_order[3] == 1, $sformatf("%0d trial steps", trial_order.size()));
        expect_true(settled_pulses == 4, $sformatf("%0d settled pulses", settled_pulses));
        expect_true(rung_cycles == 128, $sformatf("%0d cycles at 1 LSB a cycle", rung_cycles));
        expect_true(settled_code == 10'd501, $sformatf("settled code %0d for a code of 500.5", settled_code));
        expect_true(tracking && lock_enable && loop_tracking && !gain_override && detector_enable && pump_enable
                    && !code_load && !hold, "not tracking");
        end_case();

        begin_case("trial step skipped where the search has no neighbour");
        // At B - 1 the band above is recorded again.
        neighbour_valid = 2'b01;
        trial_order.delete();
        fork
            begin
                @(posedge trial_down);
                neighbour_valid = 2'b11;
            end
        join_none
        restart = 1'b1;
        next_cycle();
        restart = 1'b0;
        lock    = 1'b0;
        run_to_tracking();
        expect_true(trial_order.size() == 2 && trial_order[0] == -1 && trial_order[1] == 1,
                    $sformatf("%0d trial steps", trial_order.size()));
        end_case();

        begin_case("loss of lock restarts at the search");
        starts = 0;
        `PULSE(loss_of_lock)
        lock = 1'b0;
        expect_true(!tracking && !detector_enable, "still tracking");
        next_cycle();
        expect_true(starts == 1 && !pump_enable, $sformatf("%0d starts, pump %0d", starts, pump_enable));
        end_case();

        begin_case("abort with the loss");
        run_to_tracking();
        loss_of_lock = 1'b1;
        #1;
        expect_true(search_abort, "no abort");
        next_cycle();
        loss_of_lock = 1'b0;
        lock = 1'b0;
        end_case();

        begin_case("register restart from tracking skips the bias wait");
        run_to_tracking();
        starts = 0;
        restart = 1'b1;
        #1;
        expect_true(search_abort, "no abort");
        next_cycle();
        restart = 1'b0;
        lock = 1'b0;
        expect_true(!calibration_done && !tracking, "flags not cleared");
        next_cycle();
        expect_true(starts == 1, $sformatf("%0d starts", starts));
        end_case();

        begin_case("restart within the search");
        next_cycle(50);
        starts = 0;
        `PULSE(restart)
        next_cycle(2);
        expect_true(starts == 1, $sformatf("%0d starts", starts));
        end_case();

        begin_case("acquisition without lock times out");
        starts = 0;
        `PULSE(search_done)
        `WAIT_FOR(pump_enable, 1100, cycles)
        `WAIT_FOR(acquisition_timeout, 2100, cycles)
        expect_true(cycles >= 2040, $sformatf("timeout after %0d cycles", cycles));
        next_cycle(2);
        expect_true(starts == 1 && !pump_enable, "no restart after the timeout");
        end_case();

        begin_case("fb in step never closes and fails");
        fb_ratio = 1.0;
        next_cycle(10);
        `PULSE(search_done)
        `WAIT_FOR(calibration_failed, 1100, cycles)
        expect_true(cycles >= 1000 && !pump_enable, $sformatf("failed after %0d cycles, pump %0d", cycles, pump_enable));
        fb_ratio = 0.99;
        end_case();

        begin_case("failed state holds until a restart");
        next_cycle(500);
        expect_true(calibration_failed && hold && !pump_enable && !detector_enable, "not holding");
        starts = 0;
        `PULSE(restart)
        next_cycle();
        expect_true(starts == 1 && !calibration_failed, "restart from failed");
        end_case();

        begin_case("search failure");
        next_cycle(30);
        `PULSE(search_failed)
        expect_true(calibration_failed && !calibration_done && hold, "failure not flagged");
        next_cycle(100);
        expect_true(!pump_enable, "pump on after a failure");
        end_case();

        begin_case("closing code clamps at 0");
        `PULSE(restart)
        next_cycle(5);
        search_code = 10'd20;
        `PULSE(search_done)
        expect_true(code_value == 10'd0, $sformatf("closing code %0d", code_value));
        search_code = 10'd512;
        end_case();

        begin_case("enable low stops, enable high waits for bias again");
        run_to_tracking();
        enable = 1'b0;
        next_cycle();
        lock = 1'b0;
        expect_true(!detector_enable && !tracking && !calibration_done, "still active");
        next_cycle();
        expect_true(!pump_enable, "pump on");
        next_cycle(50);
        starts = 0;
        enable = 1'b1;
        `WAIT_FOR(search_start, 400, cycles)
        expect_true(cycles >= 249 && cycles <= 253, $sformatf("search after %0d cycles", cycles));
        end_case();

        begin_case("restart in the bias wait keeps the wait");
        enable = 1'b0;
        next_cycle(2);
        enable = 1'b1;
        starts = 0;
        next_cycle(100);
        `PULSE(restart)
        next_cycle(100);
        expect_true(starts == 0, "search inside the bias wait");
        next_cycle(100);
        expect_true(starts == 1, $sformatf("%0d starts", starts));
        end_case();

        // The code rises 0.25 LSB a cycle from 400.0 at the step, and the
        // settled code is carried back to the step along that slope.
        begin_case("band step resettles at 2^-2 LSB a cycle");
        run_to_tracking();
        loop_code = 12'd1600;
        `PULSE(band_step)
        expect_true(!tracking && loop_tracking && gain_override && gain_exponent == 4'd2 && lock_enable
                    && detector_enable && pump_enable && !code_load, "not resettling");
        for (cycles = 0; cycles < 400 && !step_settled; cycles++) begin
            next_cycle();
            loop_code = loop_code + 1'b1;
        end
        expect_true(cycles == 193, $sformatf("settled after %0d cycles", cycles));
        expect_true(settled_code >= 10'd400 && settled_code <= 10'd401,
                    $sformatf("settled code %0d, the code at the step was 400", settled_code));
        expect_true(!tracking && gain_override && gain_exponent == 4'd4 && lock_enable, "not on the first rung");
        next_cycle();
        expect_true(!step_settled, "settled pulse longer than a cycle");
        `WAIT_FOR(tracking, 200, cycles)
        expect_true(cycles == 95, $sformatf("tracking %0d cycles after the first rung", cycles));
        end_case();

        begin_case("loss of lock while resettling restarts the search");
        `PULSE(band_step)
        next_cycle(50);
        starts = 0;
        lock   = 1'b0;
        `PULSE(loss_of_lock)
        next_cycle(2);
        expect_true(starts == 1 && !detector_enable, $sformatf("%0d starts, detector %0d", starts, detector_enable));
        next_cycle(300);
        expect_true(!step_settled && !tracking, "settled or tracking after the loss");
        end_case();

        // ------------------------------------------------------------ launch bound
        begin_case("launches that time out end in failure at the bound");
        starts = 0;
        `PULSE(restart)
        next_cycle(3);
        for (int launch = 1; launch <= dut.LAUNCH_LIMIT; launch++) begin
            `PULSE(search_done)
            `WAIT_FOR(acquisition_timeout, 3200, cycles)
            expect_true(cycles >= 0, $sformatf("no timeout in launch %0d", launch));
            expect_true(!calibration_failed || launch == dut.LAUNCH_LIMIT, $sformatf("failed at launch %0d", launch));
            next_cycle(3);
        end
        expect_true(calibration_failed && !calibration_done && hold && !pump_enable && !detector_enable,
                    "not failed and holding after the last launch");
        expect_true(starts == dut.LAUNCH_LIMIT, $sformatf("%0d launches", starts));
        next_cycle(3000);
        expect_true(starts == dut.LAUNCH_LIMIT && calibration_failed, "launched again after the failure");
        end_case();

        // One launch each: a time-out, a loss of lock in the trial steps, a
        // loss on the gain ladder before lock is shown and, with the code
        // override, a loss from the first fb count.
        begin_case("a launch of every cause counts");
        starts = 0;
        `PULSE(restart)
        next_cycle(3);
        `PULSE(search_done)
        `WAIT_FOR(acquisition_timeout, 3200, cycles)
        next_cycle(3);

        `PULSE(search_done)
        `WAIT_FOR(pump_enable, 1100, cycles)
        next_cycle(30);
        lock = 1'b1;
        next_cycle(100);
        expect_true(loop_tracking && !lock_enable, "not in the trial steps");
        lock = 1'b0;
        `PULSE(loss_of_lock)
        next_cycle(3);

        neighbour_valid = 2'b00;
        `PULSE(search_done)
        `WAIT_FOR(pump_enable, 1100, cycles)
        next_cycle(30);
        lock = 1'b1;
        `WAIT_FOR(gain_override && gain_exponent == 4'd4, 200, cycles)
        expect_true(cycles >= 0 && !lock_enable, "not on the ladder before lock is shown");
        lock = 1'b0;
        `PULSE(loss_of_lock)
        neighbour_valid = 2'b11;
        next_cycle(3);
        expect_true(!calibration_failed && starts == 4, $sformatf("%0d launches, failed %0d", starts, calibration_failed));

        code_override_enable = 1'b1;
        `PULSE(search_done)
        `WAIT_FOR(pump_enable, 1100, cycles)
        next_cycle(30);
        lock = 1'b1;
        next_cycle(260);
        expect_true(!loop_tracking && detector_enable && !lock_enable, "trial steps before the fb count");
        lock = 1'b0;
        `PULSE(loss_of_lock)
        next_cycle(2);
        code_override_enable = 1'b0;
        expect_true(calibration_failed && hold && starts == 4, $sformatf("%0d launches, failed %0d", starts,
                                                                         calibration_failed));
        end_case();

        begin_case("lock shown in tracking starts a fresh count");
        starts = 0;
        `PULSE(restart)
        next_cycle(3);
        for (int launch = 1; launch < dut.LAUNCH_LIMIT; launch++) begin
            `PULSE(search_done)
            `WAIT_FOR(acquisition_timeout, 3200, cycles)
            next_cycle(3);
        end
        run_to_tracking();
        lock = 1'b0;
        `PULSE(loss_of_lock)
        next_cycle(3);
        expect_true(!calibration_failed && starts == dut.LAUNCH_LIMIT + 1, $sformatf("%0d launches", starts));
        for (int launch = 1; launch < dut.LAUNCH_LIMIT; launch++) begin
            `PULSE(search_done)
            `WAIT_FOR(acquisition_timeout, 3200, cycles)
            next_cycle(3);
        end
        expect_true(!calibration_failed, "failed before the bound after tracking");
        `PULSE(search_done)
        `WAIT_FOR(acquisition_timeout, 3200, cycles)
        next_cycle(3);
        expect_true(calibration_failed && starts == 2 * dut.LAUNCH_LIMIT, $sformatf("%0d launches, failed %0d",
                                                                                  starts, calibration_failed));
        end_case();

        begin_case("code override waits for the first fb count");
        `PULSE(restart)
        code_override_enable = 1'b1;
        next_cycle(5);
        `PULSE(search_done)
        `WAIT_FOR(pump_enable, 1100, cycles)
        next_cycle(30);
        lock = 1'b1;
        `WAIT_FOR(loop_tracking, 400, cycles)
        expect_true(cycles >= 318 && cycles <= 322, $sformatf("trial steps %0d cycles after lock", cycles));
        `WAIT_FOR(tracking, 1000, cycles)
        expect_true(tracking && lock_enable, "no tracking after the count");
        code_override_enable = 1'b0;
        lock = 1'b0;
        `PULSE(loss_of_lock)
        next_cycle(3);
        // The ladder after a band step, with the decisions held early for
        // the first rung's first window and balanced after it.
        begin_case("unbalanced window holds the first rung");
        lock = 1'b0;
        `PULSE(restart)
        run_to_tracking();
        `PULSE(band_step)
        `WAIT_FOR(step_settled, 400, cycles)
        early_held = 1'b1;
        ladder_gains.delete();
        next_cycle(32);
        early_held = 1'b0;
        `WAIT_FOR(tracking, 300, cycles)
        expect_true(ladder_gains.size() == 128 && gain_cycles(4) == 64 && gain_cycles(6) == 32
                    && gain_cycles(8) == 32, $sformatf("%0d ladder cycles, %0d at 2^-4", ladder_gains.size(),
                                                       gain_cycles(4)));
        expect_true(tracking && !calibration_failed, "not tracking after the ladder");
        end_case();

        begin_case("tracking gain follows the last rung");
        k = 4'd6;
        `PULSE(band_step)
        `WAIT_FOR(step_settled, 400, cycles)
        ladder_gains.delete();
        `WAIT_FOR(tracking, 300, cycles)
        expect_true(ladder_gains.size() == 96 && gain_cycles(4) == 32 && gain_cycles(6) == 64,
                    $sformatf("%0d ladder cycles, %0d at 2^-6", ladder_gains.size(), gain_cycles(6)));
        expect_true(tracking && !gain_override, "tracking gain not handed back");
        k = 4'd8;
        end_case();

        begin_case("rungs unbalanced for four windows step on at the bound");
        `PULSE(band_step)
        `WAIT_FOR(step_settled, 400, cycles)
        early_held = 1'b1;
        ladder_gains.delete();
        `WAIT_FOR(tracking, 500, cycles)
        expect_true(cycles >= 0 && gain_cycles(4) == 128 && gain_cycles(6) == 128 && gain_cycles(8) == 128,
                    $sformatf("tracking after %0d cycles, %0d, %0d and %0d at 2^-4, 2^-6 and 2^-8", cycles,
                              gain_cycles(4), gain_cycles(6), gain_cycles(8)));
        expect_true(tracking && !calibration_failed && !hold, "failed or holding after the ladder's bound");
        early_held = 1'b0;
        end_case();

        begin_case("pump switches on falling edges only");
        expect_true(pump_off_phase == 0, $sformatf("%0d pump changes away from the falling edge", pump_off_phase));
        end_case();

        if (failed) $fatal(0, "startup_sequencer checks failed");
        $finish(0);
    end

    final $display("%0d passed, %0d failed", passed, failed);

endmodule
