// ----------------------------------------------------------------------------
// model_bench.sv  Self-checking cases of the logic around the model
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module model_bench;

    import model_parameters::*;

    localparam logic [3:0] CONTROL   = 4'd0;
    localparam logic [3:0] RATIO     = 4'd1;
    localparam logic [3:0] OUTPUT    = 4'd2;
    localparam logic [3:0] PUMP      = 4'd3;
    localparam logic [3:0] GAIN      = 4'd4;
    localparam logic [3:0] BAND      = 4'd5;
    localparam logic [3:0] CODE_LOW  = 4'd6;
    localparam logic [3:0] CODE_HIGH = 4'd7;
    localparam logic [3:0] STATUS    = 4'd8;

    localparam real LOCK_WINDOW_S   = 25e-12;
    localparam int  SETTLED_CYCLES  = 1024;
    localparam int  LOCK_LIMIT      = 25000;
    localparam int  FAIL_LIMIT      = 10000;
    localparam int  RELOCK_LIMIT_US = 20;
    localparam int  STEP_LIMIT      = 20000;

    // ------------------------------------------------------------ device
    logic       ref_clk = 1'b0;
    logic       reset_n = 1'b1;
    logic [3:0] address = STATUS;
    logic [7:0] write_data = 8'd0;
    logic       write = 1'b0;
    logic [7:0] read_data;
    logic       lock;
    logic       clk_out;
    logic       latched = 1'b0;
    real        drift = 0.0;

    clock_generator_model model (
        .ref_clk    (ref_clk),
        .reset_n    (reset_n),
        .address    (address),
        .write_data (write_data),
        .write      (write),
        .read_data  (read_data),
        .lock       (lock),
        .clk_out    (clk_out),
        .latched    (latched),
        .drift      (drift)
    );

    // ------------------------------------------------------------ reference
    // A held period keeps ref low.
    real period_ps;
    int  ref_hold = 0;

    initial begin
        string path;
        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters=FILE");
        load(path);
        period_ps = 1e12 / fref_hz;
        forever begin
            #(period_ps / 2);
            if (ref_hold > 0) ref_hold--;
            else              ref_clk = 1'b1;
            #(period_ps / 2) ref_clk = 1'b0;
        end
    end

    // ------------------------------------------------------------ phase monitor
    // Each fb edge is compared with the nearest reference edge. A cycle is
    // good when lock is high and an fb edge of the last period lay within
    // 25 ps of ref. settled_s is the start of the current run of good cycles.
    real   reference_s;
    real   last_fb_s;
    real   last_error_s;
    real   settled_s;
    real   release_s;
    real   worst_error_s;
    int    good_cycles;
    int    cycle;

    initial begin
        reference_s  = -1.0;
        last_fb_s    = -1.0;
        last_error_s  = 1.0;
        worst_error_s = 0.0;
        good_cycles   = 0;
        cycle        = 0;
        settled_s    = 0.0;
        release_s    = 0.0;
    end

    always @(posedge ref_clk) begin
        reference_s = $realtime * 1e-12;
        cycle++;
    end

    always @(posedge model.fb) begin
        real period_s;
        period_s  = period_ps * 1e-12;
        last_fb_s = $realtime * 1e-12;
        last_error_s = last_fb_s - reference_s;
        if (last_error_s > period_s / 2) last_error_s -= period_s;
        if (last_error_s > worst_error_s)  worst_error_s = last_error_s;
        if (-last_error_s > worst_error_s) worst_error_s = -last_error_s;
    end

    always @(negedge ref_clk) begin
        if (lock === 1'b1 && last_fb_s >= 0.0 && reference_s - last_fb_s < period_ps * 0.5e-12
                && last_error_s <= LOCK_WINDOW_S && last_error_s >= -LOCK_WINDOW_S) begin
            if (good_cycles == 0) settled_s = reference_s;
            good_cycles++;
        end else begin
            good_cycles = 0;
        end
    end

    // ------------------------------------------------------------ reporting
    int  failed_checks = 0;
    real reset_gain_error_s;

    function automatic void check(string name, bit passed, string detail);
        $display("check %s %s %s", name, passed ? "pass" : "fail", detail);
        if (!passed) failed_checks++;
    endfunction

    function automatic void figure(string name, real value);
        $display("figure %s %0.6g", name, value);
    endfunction

    // ------------------------------------------------------------ bus
    task automatic write_register(input logic [3:0] where, input logic [7:0] value);
        @(negedge ref_clk);
        address    = where;
        write_data = value;
        write      = 1'b1;
        @(negedge ref_clk);
        write      = 1'b0;
        address    = STATUS;
    endtask

    task automatic read_register(input logic [3:0] where, output logic [7:0] value);
        @(negedge ref_clk);
        address = where;
        #1;
        value   = read_data;
        address = STATUS;
    endtask

    // A k_base that the register refuses is forced at the edge where a write
    // would have taken it.
    logic [3:0] forced_gain;

    task automatic force_gain(input logic [3:0] value);
        @(negedge ref_clk);
        @(posedge ref_clk);
        #1;
        forced_gain = value;
        force model.logic_core.registers.k_base = forced_gain;
        @(negedge ref_clk);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    // ------------------------------------------------------------ steps
    task automatic start(input int ratio);
        reset_n = 1'b0;
        cycles(10);
        @(negedge ref_clk);
        reset_n   = 1'b1;
        release_s = $realtime * 1e-12;

        // The logic leaves reset two reference edges after reset_n rises and
        // ignores writes until then.
        cycles(3);
        if (ratio != 20) write_register(RATIO, 8'(ratio));
    endtask

    // An assertion of the model that has fired fails the case.
    function automatic bit assertion_fired();
        for (int i = 0; i < $size(model.failures); i++) if (model.failures[i] > 0) return 1'b1;
        return 1'b0;
    endfunction

    // Waits for lock and then for SETTLED_CYCLES good cycles, within limit
    // cycles. Gives the time from `from_s` to the start of the settled run.
    // A failed calibration holds until a restart, which no case gives while
    // it waits, and a fired assertion has already failed the case, so the
    // wait stops there unless the case needs the full wait.
    task automatic settle(input int limit, input real from_s, output bit locked, output real lock_us,
                          input bit full_wait = 1'b0);
        int waited;
        waited = 0;
        while (good_cycles < SETTLED_CYCLES && waited < limit
               && (full_wait || (model.logic_core.calibration_failed !== 1'b1 && !assertion_fired()))) begin
            @(posedge ref_clk);
            waited++;
        end
        locked  = good_cycles >= SETTLED_CYCLES;
        lock_us = locked ? (settled_s - from_s) * 1e6 : -1.0;
        if (!locked && waited < limit)
            check("ran_to_end", 1'b0, $sformatf("stopped after %0d of %0d cycles: %s", waited, limit,
                                                assertion_fired() ? "an assertion of the model fired"
                                                                  : "calibration failed"));
    endtask

    // ------------------------------------------------------------ band records
    // The jump that holds the frequency from one band to another at a code,
    // from the model's own band table. The drift scales both bands alike.
    function automatic real true_jump(input int from_band, input int to_band, input int code);
        real frequency;
        frequency = band_frequency(from_band, code);
        return (frequency - band_low_hz[to_band]) * 1023.0 / (band_high_hz[to_band] - band_low_hz[to_band]) - code;
    endfunction

    // Largest error of the records of B-1 and B+1 at the present code
    function automatic real record_error_lsb();
        real worst;
        real error;
        int  code;
        int  band;
        worst = 0.0;
        code  = model.logic_core.accumulator[19:10];
        band  = model.band;
        for (int i = 1; i <= 2; i++)
            if (model.logic_core.code_jump_valid[i]) begin
                error = $signed(model.logic_core.code_jump[i]) - true_jump(band, (i == 1) ? band - 1 : band + 1, code);
                if ($abs(error) > worst) worst = $abs(error);
            end
        return worst;
    endfunction

    // Every band step with its record and the jump that was due
    real step_error_lsb;
    real trial_error_lsb;
    int  step_count;

    initial begin
        step_error_lsb  = 0.0;
        trial_error_lsb = 0.0;
        step_count      = 0;
    end

    always @(posedge ref_clk)
        if (model.logic_core.jump_load === 1'b1) begin
            int  band;
            int  code;
            int  jump;
            bit  trial;
            real due;
            band  = model.band;
            code  = model.logic_core.accumulator[19:10];
            jump  = $signed(model.logic_core.jump);
            trial = model.logic_core.trial_down || model.logic_core.trial_up;
            due   = true_jump(band, model.logic_core.step_down ? band - 1 : band + 1, code);
            step_count++;
            $display("step %0d %s band %0d to %0d at code %0d: jump %0d LSB, due %0.1f, record error %0.1f LSB at %0.3f us",
                     step_count, trial ? "trial" : "drift", band, model.logic_core.step_down ? band - 1 : band + 1,
                     code, jump, due, jump - due, $realtime * 1e-6);
            if (trial && $abs(jump - due) > trial_error_lsb) trial_error_lsb = $abs(jump - due);
            if (!trial && $abs(jump - due) > step_error_lsb) step_error_lsb = $abs(jump - due);
        end

    // Launches of the band search, of any cause
    int launch_count = 0;

    always @(posedge ref_clk) if (model.logic_core.search_start === 1'b1) launch_count++;

    task automatic status(output logic [7:0] value);
        read_register(STATUS, value);
    endtask

    // clk_out rising edges over 256 reference cycles
    task automatic count_output(output int edges);
        @(posedge ref_clk);
        edges = 0;
        fork
            cycles(256);
            forever @(posedge clk_out) edges++;
        join_any
        disable fork;
    endtask

    // ------------------------------------------------------------ cases
    // icp_base and k_base are written before the bias wait ends. A lock
    // limit above zero is checked against the lock time from reset.
    task automatic case_lock(input int ratio, input int icp_base, input int k_base, input real limit_us);
        bit         locked;
        real        lock_us;
        logic [7:0] value;
        int         select;
        int         edges;

        start(ratio);
        if (icp_base != 16) write_register(PUMP, 8'(icp_base));
        if (k_base != 8)    write_register(GAIN, 8'(k_base));
        settle(LOCK_LIMIT, release_s, locked, lock_us);
        check("lock", locked, $sformatf("N = %0d, icp_base %0d, k_base %0d, %0d cycles within 25 ps", ratio,
                                        icp_base, k_base, good_cycles));
        if (locked) figure("lock_us", lock_us);
        if (limit_us > 0)
            check("lock_time", locked && lock_us <= limit_us, $sformatf("lock in %0.2f us against %0.1f us",
                                                                         lock_us, limit_us));
        if (locked) figure("record_error_lsb", record_error_lsb());

        // hold the settled run a second length
        worst_error_s = 0.0;
        cycles(SETTLED_CYCLES);
        check("held", good_cycles >= 2 * SETTLED_CYCLES, $sformatf("%0d good cycles", good_cycles));
        figure("worst_error_ps", worst_error_s * 1e12);
        status(value);
        check("status", value[1:0] == 2'b11 && value[4:2] == 3'b000, $sformatf("status %08b", value));

        // output division at /1 and at one other select per N
        count_output(edges);
        check("output_division_1", edges >= ratio * 256 - 1 && edges <= ratio * 256 + 1,
              $sformatf("%0d edges in 256 cycles", edges));
        select = (ratio / 2) % 4;
        write_register(OUTPUT, 8'(select));
        cycles(64);
        count_output(edges);
        check("output_division", edges >= (ratio * 256 >> select) - 1 && edges <= (ratio * 256 >> select) + 1,
              $sformatf("select %0d, %0d edges in 256 cycles", select, edges));
    endtask

    // Cold start alone, for the lock time at each N
    task automatic case_cold_start(input int ratio);
        bit  locked;
        real lock_us;

        start(ratio);
        settle(LOCK_LIMIT, release_s, locked, lock_us, 1'b1);
        check("lock", locked, $sformatf("N = %0d, %0d cycles within 25 ps", ratio, good_cycles));
        if (locked) figure("lock_us", lock_us);
        else        figure("waited_us", LOCK_LIMIT * period_ps * 1e-6);
    endtask

    // One value past each end of the icp_base and k_base ranges
    task automatic case_refused(input int pump_below, input int pump_above, input int gain_below, input int gain_above);
        bit         locked;
        real        lock_us;
        logic [7:0] value;
        logic [7:0] readback;
        int         refused_pumps [2];
        int         refused_gains [2];

        refused_pumps = '{pump_below, pump_above};
        refused_gains = '{gain_below, gain_above};
        start(20);
        settle(LOCK_LIMIT, release_s, locked, lock_us);
        check("lock", locked, "N = 20 before the writes");

        write_register(RATIO, 8'd21);
        status(value);
        read_register(RATIO, readback);
        check("refused_ratio", value[4] && readback == 8'd20, $sformatf("status %08b, N %0d", value, readback));
        write_register(STATUS, 8'b0001_0000);

        foreach (refused_pumps[i]) begin
            write_register(PUMP, 8'(refused_pumps[i]));
            status(value);
            read_register(PUMP, readback);
            check($sformatf("refused_pump_%0d", refused_pumps[i]), value[4] && readback == 8'd16,
                  $sformatf("status %08b, icp_base %0d", value, readback));
            write_register(STATUS, 8'b0001_0000);
        end

        foreach (refused_gains[i]) begin
            write_register(GAIN, 8'(refused_gains[i]));
            status(value);
            read_register(GAIN, readback);
            check($sformatf("refused_gain_%0d", refused_gains[i]), value[4] && readback == 8'd8,
                  $sformatf("status %08b, k_base %0d", value, readback));
            if (i == 0) write_register(STATUS, 8'b0001_0000);
        end

        cycles(256);
        status(value);
        check("no_restart", lock && value[3] == 1'b0 && good_cycles > SETTLED_CYCLES + 256,
              $sformatf("status %08b, %0d good cycles", value, good_cycles));
        check("codes_unchanged", model.divider_ratio == 5'd20 && model.icp_code == 5'd20,
              $sformatf("N %0d, icp_code %0d", model.divider_ratio, model.icp_code));
    endtask

    task automatic case_relock(input int first, input int second);
        bit  locked;
        real lock_us;
        real write_s;

        start(first);
        settle(LOCK_LIMIT, release_s, locked, lock_us);
        check("lock", locked, $sformatf("N = %0d before the write", first));

        write_register(RATIO, 8'(second));
        write_s = $realtime * 1e-12;
        cycles(4);
        check("restart", lock === 1'b0, "lock falls after the write");
        settle(LOCK_LIMIT, write_s, locked, lock_us);
        check("relock", locked && lock_us <= RELOCK_LIMIT_US,
              $sformatf("N = %0d to %0d, relock in %0.2f us", first, second, lock_us));
        if (locked) figure("relock_us", lock_us);
    endtask

    // A write of icp_base restarts the search while its counter still runs a
    // count of the given step (0 band, 1 DAC, 3 gain, 5 neighbour record),
    // two cycles after that count opened. The search must wait for the count
    // and relock.
    task automatic case_write_in_count(input int ratio, input int step);
        bit         locked;
        real        lock_us;
        real        write_s;
        logic [7:0] value;
        int         waited;

        start(ratio);
        settle(LOCK_LIMIT, release_s, locked, lock_us);
        check("lock", locked, $sformatf("N = %0d before the writes", ratio));

        write_register(PUMP, 8'd20);
        waited = 0;
        while (!(model.logic_core.search.state == 3'd2 && model.logic_core.search.step == 3'(step)
                 && model.logic_core.search_count_busy) && waited < LOCK_LIMIT
               && model.logic_core.calibration_failed !== 1'b1 && !assertion_fired()) begin
            @(posedge ref_clk);
            waited++;
        end
        check("count_reached", waited < LOCK_LIMIT, $sformatf("no count of step %0d", step));
        cycles(2);
        write_register(PUMP, 8'd16);
        write_s = $realtime * 1e-12;
        settle(LOCK_LIMIT, write_s, locked, lock_us);
        status(value);
        check("relock", locked && lock_us <= RELOCK_LIMIT_US && value[2:0] == 3'b011,
              $sformatf("step %0d: relock in %0.2f us, status %08b", step, lock_us, value));
        if (locked) figure("relock_us", lock_us);
    endtask

    // A fault on fb or ref while locked: fb held low for one reference
    // period, one extra fb pulse, or ref held low for 10 periods. The fault
    // is forced onto the model's fb net after the divider, so the logic, the
    // pump and the detector all see the same edges. Lock must fall within 4
    // periods of a fault on fb, and within 10 periods of the last ref edge
    // while ref is still held. The loss must be flagged, and the loop must
    // relock within the cold-start limit of the end of the fault.
    task automatic case_fault(input int ratio, input string fault);
        bit         locked;
        real        lock_us;
        real        begin_s;
        real        end_s;
        real        fell_s;
        bit         begun;
        bit         held_at_fall;
        int         fall_periods;
        logic [7:0] value;

        start(ratio);
        settle(LOCK_LIMIT, release_s, locked, lock_us);
        check("lock", locked, $sformatf("N = %0d before the fault", ratio));

        begun        = 1'b0;
        held_at_fall = 1'b0;
        fell_s       = -1.0;
        fall_periods = (fault == "ref_held") ? 10 : 4;
        fork
            begin
                if (fault == "fb_held") begin
                    @(negedge model.fb_divided);
                    force model.fb = 1'b0;
                    begin_s = $realtime * 1e-12;
                    begun   = 1'b1;
                    @(negedge model.fb_divided);
                    release model.fb;
                end else if (fault == "fb_extra") begin
                    @(negedge model.fb_divided);
                    #(period_ps / 8) force model.fb = 1'b1;
                    begin_s = $realtime * 1e-12;
                    begun   = 1'b1;
                    #(period_ps / 16) release model.fb;
                end else begin
                    @(posedge ref_clk);
                    ref_hold = 10;
                    begin_s  = $realtime * 1e-12;
                    begun    = 1'b1;
                    wait (ref_hold == 0);
                end
                end_s = $realtime * 1e-12;
            end
            begin
                wait (begun);
                for (int step = 0; step < 64 * 40 && lock === 1'b1; step++) #(period_ps / 40);
                if (lock !== 1'b1) begin
                    fell_s       = $realtime * 1e-12 - begin_s;
                    held_at_fall = ref_hold > 0;
                end
            end
        join
        cycles(4);
        status(value);
        if (fell_s >= 0.0) figure("lock_fall_ns", fell_s * 1e9);
        check("lock_fell", fell_s >= 0.0 && fell_s <= fall_periods * period_ps * 1e-12
                           && (fault != "ref_held" || held_at_fall),
              $sformatf("%s: lock fell %0.2f ns after the fault began, ref held then %0d", fault, fell_s * 1e9,
                        held_at_fall));
        check("loss_flagged", value[3] == 1'b1, $sformatf("%s: status %08b", fault, value));

        settle(LOCK_LIMIT, end_s, locked, lock_us);
        status(value);
        check("relock", locked && lock_us > 0.0 && lock_us <= RELOCK_LIMIT_US && value[2:0] == 3'b011,
              $sformatf("%s: relock in %0.2f us, status %08b", fault, lock_us, value));
        if (locked) figure("relock_us", lock_us);
    endtask

    // Calibration that cannot succeed must be flagged within the limit and
    // leave the loop open.
    task automatic case_failure(input int ratio);
        logic [7:0] value;
        bit         locked_ever;
        bit         pump_ever;
        int         waited;

        start(ratio);
        locked_ever = 1'b0;
        pump_ever   = 1'b0;
        waited      = 0;
        value       = 8'd0;
        while (!value[2] && waited < FAIL_LIMIT) begin
            @(posedge ref_clk);
            #1;
            value = read_data;
            locked_ever |= lock;
            pump_ever   |= model.pump_enable;
            waited++;
        end
        check("failure_flagged", value[2] == 1'b1, $sformatf("status %08b after %0d cycles", value, waited));
        if (value[2]) figure("failure_us", waited * period_ps * 1e-6);
        cycles(1000);
        locked_ever |= lock;
        check("loop_open", !locked_ever && !pump_ever && !lock && !model.pump_enable,
              $sformatf("lock seen %0d, pump seen %0d", locked_ever, pump_ever));
    endtask

    // A band and code from the override registers that cannot give the
    // target. The search does not check an overridden code, so the sequencer
    // must flag calibration failed within its launch bound, never show lock,
    // and hold with the loop open.
    task automatic case_override(input int ratio, input int band, input int code);
        logic [7:0] value;
        bit         locked_ever;
        int         launches;
        int         waited;
        int         later;

        start(ratio);
        write_register(BAND, 8'(band));
        write_register(CODE_LOW, 8'(code % 256));
        write_register(CODE_HIGH, 8'(code / 256));
        write_register(CONTROL, 8'h19);
        locked_ever = 1'b0;
        launches    = launch_count;
        waited      = 0;
        value       = 8'd0;
        while (!value[2] && waited < LOCK_LIMIT) begin
            @(posedge ref_clk);
            #1;
            value = read_data;
            locked_ever |= lock;
            waited++;
        end
        check("failure_flagged", value[2] == 1'b1, $sformatf("status %08b after %0d cycles", value, waited));
        if (value[2]) figure("failure_us", waited * period_ps * 1e-6);
        launches = launch_count - launches;
        check("launch_bound", launches <= model.logic_core.sequencer.LAUNCH_LIMIT,
              $sformatf("%0d launches against %0d", launches, model.logic_core.sequencer.LAUNCH_LIMIT));

        later = launch_count;
        repeat (1000) begin
            @(posedge ref_clk);
            #1;
            locked_ever |= lock;
        end
        later = launch_count - later;
        status(value);
        check("lock_never_shown", !locked_ever, locked_ever ? "lock seen" : "lock low throughout");
        check("held", later == 0 && !model.pump_enable && value[2:0] == 3'b100,
              $sformatf("%0d launches after the failure, pump %0d, status %08b", later, model.pump_enable, value));
    endtask

    // The ring drifts slow with the full tracking gain and drift tracking off,
    // so the code runs into its upper rail, where it must stay. The register
    // refuses k_base 0, so it is forced.
    task automatic case_rail();
        bit         locked;
        real        lock_us;
        logic [7:0] value;
        int         highest;
        int         rail_cycles;

        start(20);
        settle(LOCK_LIMIT, release_s, locked, lock_us);
        check("lock", locked, "N = 20 before the drift");
        force_gain(4'd0);

        highest     = 0;
        rail_cycles = 0;
        repeat (6000) begin
            @(posedge ref_clk);
            drift = drift - 2.5e-5;
            if (model.pump_enable && model.dac_code > highest) highest = model.dac_code;
            if (model.pump_enable && model.dac_code == 1023) rail_cycles++;
        end
        status(value);
        figure("rail_cycles", rail_cycles);
        check("rail_reached", highest == 1023, $sformatf("highest code %0d", highest));
        check("loss_flagged", value[3] == 1'b1, $sformatf("status %08b", value));
    endtask

    // ------------------------------------------------------------ drift tracking
    // Drift that moves the lock code by one LSB at the present band and code.
    function automatic real drift_per_lsb();
        int code;
        code = model.dac_code;
        return (band_high_hz[model.band] - band_low_hz[model.band]) / 1023.0 / band_frequency(model.band, code)
               * (1.0 + drift);
    endfunction

    function automatic real drift_at(input real celsius, input real drift_cold, input real drift_hot);
        return (celsius <= 25.0) ? drift_cold * (25.0 - celsius) / 65.0 : drift_hot * (celsius - 25.0) / 85.0;
    endfunction

    // Temperature ramp from -40 to 110 C and back, twice, with drift tracking
    // on. The ring's drift is its measured frequency against 25 C, drift_cold
    // at -40 C and drift_hot at 110 C, with straight lines in between. The
    // band search runs at -40 C. The tracking gain is 2^-k_base LSB a cycle,
    // because at the reset gain the code moves 1 LSB a microsecond and the
    // ramp would take milliseconds of simulated time. The register refuses so
    // low a k_base, so it is forced. Once a cycle has left
    // the window or lock has dropped, the case has failed, and the ramp stops
    // 256 cycles later.
    task automatic case_ramp(input int ratio, input real drift_cold, input real drift_hot, input int leg_cycles,
                             input int k_base);
        bit         locked;
        real        lock_us;
        logic [7:0] value;
        real        temperature;
        int         slower;
        int         faster;
        int         lost;
        int         bad;
        int         start_good;
        int         previous_band;
        int         since_step;
        int         ramped;
        int         after_failure;
        int         lowest_code;
        int         highest_code;
        real        step_error_s;

        drift = drift_at(-40.0, drift_cold, drift_hot);
        start(ratio);
        force_gain(4'(k_base));
        write_register(CONTROL, 8'h05);
        settle(LOCK_LIMIT, release_s, locked, lock_us);
        check("lock", locked, $sformatf("N = %0d at -40 C, %0d cycles within 25 ps", ratio, good_cycles));
        if (locked) figure("record_error_lsb", record_error_lsb());

        slower        = 0;
        faster        = 0;
        lost          = 0;
        bad           = 0;
        ramped        = 0;
        after_failure = 0;
        start_good    = good_cycles;
        previous_band = model.band;
        worst_error_s = 0.0;
        step_error_s  = 0.0;
        since_step    = SETTLED_CYCLES;
        lowest_code   = model.logic_core.accumulator[19:10];
        highest_code  = lowest_code;
        for (int leg = 0; leg < 4 && after_failure < 256; leg++)
            for (int cycle = 1; cycle <= leg_cycles && after_failure < 256; cycle++) begin
                temperature = (leg % 2 == 0) ? -40.0 + 150.0 * cycle / leg_cycles : 110.0 - 150.0 * cycle / leg_cycles;
                @(posedge ref_clk);
                drift = drift_at(temperature, drift_cold, drift_hot);
                ramped++;
                if (lock !== 1'b1) lost++;
                if (good_cycles == 0) bad++;
                if (lost > 0 || bad > 0) after_failure++;
                if (model.band > previous_band) slower++;
                if (model.band < previous_band) faster++;
                since_step = (model.band != previous_band) ? 0 : since_step + 1;
                if (since_step < 256 && $abs(last_error_s) > step_error_s) step_error_s = $abs(last_error_s);
                previous_band = model.band;
                if (model.logic_core.accumulator[19:10] < lowest_code) lowest_code = model.logic_core.accumulator[19:10];
                if (model.logic_core.accumulator[19:10] > highest_code) highest_code = model.logic_core.accumulator[19:10];
            end
        @(negedge ref_clk);
        status(value);
        figure("steps_slower", slower);
        figure("steps_faster", faster);
        figure("lowest_code", lowest_code);
        figure("highest_code", highest_code);
        figure("worst_error_ps", worst_error_s * 1e12);
        figure("worst_step_error_ps", step_error_s * 1e12);
        figure("drift_record_error_lsb", step_error_lsb);
        figure("trial_record_error_lsb", trial_error_lsb);
        figure("ramp_us", ramped * period_ps * 1e-6);
        if (ramped < 4 * leg_cycles)
            check("ran_to_end", 1'b0, $sformatf("stopped after %0d of %0d ramp cycles: %0d cycles without lock, %0d outside the window",
                                                ramped, 4 * leg_cycles, lost, bad));
        check("lock_held", lost == 0 && bad == 0 && good_cycles >= start_good + ramped,
              $sformatf("%0d cycles without lock, %0d outside the window, %0d good cycles of %0d",
                        lost, bad, good_cycles - start_good, ramped));
        check("two_steps_each_way", slower >= 2 && faster >= 2, $sformatf("%0d steps slower, %0d faster", slower, faster));
        check("status", value[5:2] == 4'b0000 && value[1:0] == 2'b11, $sformatf("status %08b", value));
    endtask

    // One band step to a slower band and one back at the reset gain. Each
    // threshold is approached to 10 LSB at 1 LSB a cycle (k_base 0, forced
    // because the register refuses it), then the gain is
    // restored and the drift moves the code at half the tracking slew until
    // the step. The disturbance is the largest phase error over the 1024
    // cycles after the step, taken against its mean over the 64 cycles before
    // it. worst_error_s covers the cycles at the reset gain alone.
    task automatic step_once(input bit to_slower, output real disturbance_s, output int jump,
                             output bit approached);
        real history [64];
        real before_s;
        int  band_before;
        int  accumulator_before;
        int  accumulator_previous;
        int  accumulator_now;
        int  waited;

        force_gain(4'd0);
        band_before = model.band;
        while (to_slower ? model.logic_core.accumulator[19:10] > 10'd138 : model.logic_core.accumulator[19:10] < 10'd886) begin
            @(posedge ref_clk);
            drift += (to_slower ? 0.25 : -0.25) * drift_per_lsb();
        end
        release model.logic_core.registers.k_base;
        write_register(GAIN, 8'd8);
        cycles(SETTLED_CYCLES);
        approached    = model.band == band_before;
        worst_error_s = 0.0;

        waited               = 0;
        accumulator_previous = model.logic_core.accumulator[19:10];
        accumulator_now      = accumulator_previous;
        foreach (history[i]) history[i] = 0.0;
        while (model.band == band_before && waited < STEP_LIMIT) begin
            @(negedge ref_clk);
            history[waited % 64] = last_error_s;
            accumulator_before   = accumulator_previous;
            accumulator_previous = accumulator_now;
            accumulator_now      = model.logic_core.accumulator[19:10];
            drift += (to_slower ? 1.0 : -1.0) / 512.0 * drift_per_lsb();
            if (worst_error_s > reset_gain_error_s) reset_gain_error_s = worst_error_s;
            waited++;
        end
        check(to_slower ? "step_to_slower_band" : "step_to_faster_band",
              model.band == band_before + (to_slower ? 1 : -1), $sformatf("band %0d after %0d, %0d cycles", model.band,
                                                                       band_before, waited));
        // The jump lands one edge before the band moves.
        jump = accumulator_previous - accumulator_before;

        before_s = 0.0;
        foreach (history[i]) before_s += history[i] / 64.0;
        disturbance_s = 0.0;
        repeat (SETTLED_CYCLES) begin
            @(posedge ref_clk);
            drift += (to_slower ? 1.0 : -1.0) / 512.0 * drift_per_lsb();
            if ($abs(last_error_s - before_s) > disturbance_s) disturbance_s = $abs(last_error_s - before_s);
        end
        if (worst_error_s > reset_gain_error_s) reset_gain_error_s = worst_error_s;
    endtask

    task automatic case_band_step(input int ratio);
        bit         locked;
        real        lock_us;
        logic [7:0] value;
        real        slower_s;
        real        faster_s;
        int         slower_jump;
        int         faster_jump;
        bit         slower_approached;
        bit         faster_approached;
        int         lost;

        start(ratio);
        write_register(CONTROL, 8'h05);
        settle(LOCK_LIMIT, release_s, locked, lock_us);
        check("lock", locked, $sformatf("N = %0d, %0d cycles within 25 ps", ratio, good_cycles));

        reset_gain_error_s = 0.0;
        lost               = 0;
        fork
            begin
                step_once(1'b1, slower_s, slower_jump, slower_approached);
                step_once(1'b0, faster_s, faster_jump, faster_approached);
            end
            forever @(posedge ref_clk) if (lock !== 1'b1) lost++;
        join_any
        disable fork;
        status(value);
        figure("band_step_slower_ps", slower_s * 1e12);
        figure("band_step_faster_ps", faster_s * 1e12);
        figure("jump_slower_lsb", slower_jump);
        figure("jump_faster_lsb", faster_jump);
        figure("band_step_ps", (slower_s > faster_s ? slower_s : faster_s) * 1e12);
        figure("worst_error_ps", reset_gain_error_s * 1e12);
        check("approach_without_step", slower_approached && faster_approached,
              $sformatf("band kept while nearing the threshold: %0d to the slower, %0d to the faster band",
                        slower_approached, faster_approached));
        check("lock_held", lost == 0, $sformatf("%0d cycles without lock", lost));
        check("window_at_reset_gain", reset_gain_error_s <= LOCK_WINDOW_S,
              $sformatf("phase error %.2f ps at the reset gain", reset_gain_error_s * 1e12));
        check("status", value[5:2] == 4'b0000 && value[1:0] == 2'b11, $sformatf("status %08b", value));
    endtask

    // ------------------------------------------------------------ run
    initial begin
        string name;
        int    ratio;
        int    second;
        int    step;
        real   drift_cold;
        real   drift_hot;
        int    leg_cycles;
        int    k_base;
        string fault;
        int    icp_base;
        real   lock_limit_us;
        int    band;
        int    code;
        int    pump_below;
        int    pump_above;
        int    gain_below;
        int    gain_above;

        if (!$value$plusargs("case=%s", name)) $fatal(1, "no +case=NAME");
        if (!$value$plusargs("ratio=%d", ratio)) ratio = 20;
        if (!$value$plusargs("second=%d", second)) second = 14;
        if (!$value$plusargs("step=%d", step)) step = 0;
        if (!$value$plusargs("drift_cold=%f", drift_cold)) drift_cold = 0.0;
        if (!$value$plusargs("drift_hot=%f", drift_hot)) drift_hot = 0.0;
        if (!$value$plusargs("leg_cycles=%d", leg_cycles)) leg_cycles = 4000;
        if (!$value$plusargs("k_base=%d", k_base)) k_base = 8;
        if (!$value$plusargs("icp_base=%d", icp_base)) icp_base = 16;
        if (!$value$plusargs("lock_limit_us=%f", lock_limit_us)) lock_limit_us = 0.0;
        if (!$value$plusargs("band=%d", band)) band = 16;
        if (!$value$plusargs("code=%d", code)) code = 512;
        if (!$value$plusargs("pump_below=%d", pump_below)) pump_below = 13;
        if (!$value$plusargs("pump_above=%d", pump_above)) pump_above = 25;
        if (!$value$plusargs("gain_below=%d", gain_below)) gain_below = 7;
        if (!$value$plusargs("gain_above=%d", gain_above)) gain_above = 11;
        if (!$value$plusargs("fault=%s", fault)) fault = "fb_held";
        latched = $test$plusargs("ring_latched");
        wait (loaded);

        if      (name == "lock")    case_lock(ratio, icp_base, k_base, lock_limit_us);
        else if (name == "cold")    case_cold_start(ratio);
        else if (name == "refused") case_refused(pump_below, pump_above, gain_below, gain_above);
        else if (name == "override") case_override(ratio, band, code);
        else if (name == "relock")  case_relock(ratio, second);
        else if (name == "write_in_count") case_write_in_count(ratio, step);
        else if (name == "failure") case_failure(ratio);
        else if (name == "rail")    case_rail();
        else if (name == "ramp")    case_ramp(ratio, drift_cold, drift_hot, leg_cycles, k_base);
        else if (name == "band_step") case_band_step(ratio);
        else if (name == "fault")   case_fault(ratio, fault);
        else $fatal(1, "unknown case %s", name);

        model.report();
        figure("launches", launch_count);
        figure("simulated_us", $realtime * 1e-6);
        $display("case done, %0d checks failed", failed_checks);
        $finish;
    end

endmodule
