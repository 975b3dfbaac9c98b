// ----------------------------------------------------------------------------
// fb_monitor_tb.sv  Self-checking testbench of fb_monitor
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module fb_monitor_tb;

    localparam int PERIOD = 4000;
    localparam int SEED   = 31;

    // ------------------------------------------------------------ device
    logic ref_clk = 1'b0;
    logic fb      = 1'b0;
    logic reset_n = 1'b0;
    logic fault;
    logic reference_lost;

    fb_monitor dut (.*);

    // ------------------------------------------------------------ reference
    // A held period keeps ref low, and an extra pulse sits in the low half
    // of a period. Both are asked for while ref is high.
    int  ref_hold    = 0;
    bit  ref_extra   = 1'b0;
    real last_ref_ps = 0.0;

    initial forever begin
        if (ref_extra) begin
            ref_extra = 1'b0;
            #750 ref_clk = 1'b1;
            #500 ref_clk = 1'b0;
            #750;
        end else begin
            #(PERIOD / 2);
        end
        if (ref_hold > 0) begin
            ref_hold--;
            #(PERIOD / 2);
        end else begin
            ref_clk     = 1'b1;
            last_ref_ps = $realtime;
            #(PERIOD / 2) ref_clk = 1'b0;
        end
    end

    // ------------------------------------------------------------ fb
    // Locked, each fb edge lies offset_ps from the rising edge of ref. A
    // skipped edge holds fb low for one period, and an extra pulse falls in
    // its low half. Unlocked, fb runs free at ratio times the reference.
    bit  free_running = 1'b0;
    real ratio        = 1.0;
    real offset_ps    = 0.0;
    bit  fb_skip      = 1'b0;
    bit  fb_extra     = 1'b0;
    int  early_edges  = 0;
    int  late_edges   = 0;

    initial begin
        #(PERIOD / 2 - 500);
        forever begin
            if (free_running) begin
                #(PERIOD / 2.0 / ratio) fb = ~fb;
                if (!free_running) begin
                    fb = 1'b0;
                    #((PERIOD / 2 - 500 - $time % PERIOD + PERIOD) % PERIOD);
                end
            end else begin
                real offset;
                offset = offset_ps;
                #(500 + offset);
                if (fb_skip) fb_skip = 1'b0;
                else begin
                    fb = 1'b1;
                    if (offset < 0.0) early_edges++;
                    else              late_edges++;
                end
                #(PERIOD / 2) fb = 1'b0;
                if (fb_extra) begin
                    fb_extra = 1'b0;
                    #600 fb = 1'b1;
                    #400 fb = 1'b0;
                    #(PERIOD / 2 - 1500 - offset);
                end else begin
                    #(PERIOD / 2 - 500 - offset);
                end
            end
        end
    end

    // ------------------------------------------------------------ bookkeeping
    `include "case_tasks.svh"

    int faults = 0;
    int lost_cycles = 0;

    always @(posedge ref_clk) begin
        if (fault) faults++;
        if (reference_lost) lost_cycles++;
    end

    task automatic next_cycle(input int count = 1);
        repeat (count) @(posedge ref_clk);
    endtask

    task automatic clear_counts;
        faults      = 0;
        lost_cycles = 0;
    endtask

    int  seed = SEED;
    int  edges;
    real stop_ps;

    // ------------------------------------------------------------ cases
    initial begin
        #(10 * PERIOD);
        reset_n = 1'b1;
        next_cycle(8);

        // The offsets straddle the rising edge of ref, where a rising-edge
        // sample of the count would read 0 and 2 edges in turn.
        begin_case("no fault with fb on both sides of the ref edge");
        clear_counts();
        for (int cycle = 0; cycle < 2000; cycle++) begin
            offset_ps = (cycle % 2) ? 8.0 : -8.0;
            next_cycle();
        end
        for (int cycle = 0; cycle < 8000; cycle++) begin
            offset_ps = $dist_uniform(seed, -200, 200);
            next_cycle();
        end
        offset_ps = 0.0;
        next_cycle(4);
        expect_true(faults == 0 && lost_cycles == 0, $sformatf("%0d faults, %0d cycles lost", faults, lost_cycles));
        expect_true(early_edges > 4000 && late_edges > 4000,
                    $sformatf("%0d edges before ref, %0d after", early_edges, late_edges));
        $display("both sides: %0d fb edges before ref, %0d after, %0d faults", early_edges, late_edges, faults);
        end_case();

        begin_case("one missing fb edge is a fault");
        clear_counts();
        fb_skip = 1'b1;
        next_cycle(8);
        expect_true(faults >= 1 && faults <= 2 && lost_cycles == 0,
                    $sformatf("%0d faults, %0d cycles lost", faults, lost_cycles));
        end_case();

        begin_case("an extra fb edge is a fault");
        clear_counts();
        fb_extra = 1'b1;
        next_cycle(8);
        expect_true(faults >= 1 && faults <= 2 && lost_cycles == 0,
                    $sformatf("%0d faults, %0d cycles lost", faults, lost_cycles));
        end_case();

        begin_case("an extra ref edge is a fault");
        clear_counts();
        ref_extra = 1'b1;
        next_cycle(8);
        expect_true(faults >= 1 && faults <= 3 && lost_cycles == 0,
                    $sformatf("%0d faults, %0d cycles lost", faults, lost_cycles));
        end_case();

        begin_case("ref held for 10 periods trips the watchdog");
        next_cycle(8);
        clear_counts();
        ref_hold = 10;
        stop_ps  = last_ref_ps;
        edges    = 0;
        fork
            forever @(posedge fb) edges++;
            wait (reference_lost);
        join_any
        disable fork;
        expect_true(edges <= 7, $sformatf("lost after %0d fb edges", edges));
        $display("reference stopped: watchdog after %0d fb edges, %.1f ns after the last ref edge",
                 edges, ($realtime - stop_ps) / 1000.0);
        wait (ref_hold == 0);
        @(posedge ref_clk);
        next_cycle(10);
        expect_true(faults >= 1 && !reference_lost, $sformatf("%0d faults, lost %0d", faults, reference_lost));
        clear_counts();
        next_cycle(200);
        expect_true(faults == 0 && lost_cycles == 0, $sformatf("after return: %0d faults, %0d cycles lost",
                                                               faults, lost_cycles));
        end_case();

        begin_case("free-running fb from 0.3 to 2.8 times ref keeps the watchdog quiet");
        for (int step = 0; step < 4; step++) begin
            ratio        = (step == 0) ? 0.3 : (step == 1) ? 1.013 : (step == 2) ? 2.0 : 2.8;
            free_running = 1'b1;
            next_cycle(4);
            clear_counts();
            next_cycle(1000);
            expect_true(lost_cycles == 0, $sformatf("fb at %.3f times ref: %0d cycles lost", ratio, lost_cycles));
        end
        free_running = 1'b0;
        end_case();

        begin_case("reset clears the watchdog with ref held");
        next_cycle(8);
        ref_hold = 10;
        wait (reference_lost);
        reset_n = 1'b0;
        #1;
        expect_true(reference_lost === 1'b0, "watchdog flag after reset");
        wait (ref_hold == 0);
        next_cycle(2);
        reset_n = 1'b1;
        end_case();

        if (failed) $fatal(0, "fb_monitor checks failed");
        $finish(0);
    end

    final $display("%0d passed, %0d failed", passed, failed);

endmodule
