// ----------------------------------------------------------------------------
// lock_detector_tb.sv  Self-checking testbench of lock_detector
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module lock_detector_tb;

    localparam int  PERIOD = 4000;
    localparam int  DRIVE  = 100;

    // ------------------------------------------------------------ devices
    logic        clk = 1'b0;
    logic        reset_n = 1'b0;
    logic        enable = 1'b0;
    logic        bbpd_early = 1'b0;
    logic [9:0]  code = 10'd512;
    logic        count_start;
    logic [8:0]  count_window;
    logic        count_busy;
    logic        count_done;
    logic        count_timeout;
    logic [15:0] count_value;
    logic        lock;
    logic        loss_of_lock;
    logic        fb = 1'b0;
    logic        fb_fault = 1'b0;

    lock_detector dut (.*);

    frequency_counter counter (
        .clk           (clk),
        .reset_n       (reset_n),
        .counted_clk   (fb),
        .start         (count_start),
        .window_cycles (count_window),
        .busy          (count_busy),
        .done          (count_done),
        .timeout       (count_timeout),
        .count         (count_value)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------ fb
    real fb_ratio   = 1.0;
    bit  fb_stopped = 1'b0;

    initial begin
        #1300;
        forever begin
            if (fb_stopped) #1000;
            else begin
                #(PERIOD / 2.0 / fb_ratio);
                fb = ~fb;
            end
        end
    end

    // ------------------------------------------------------------ bookkeeping
    `include "case_tasks.svh"

    task automatic next_cycle(input int count = 1);
        repeat (count) @(posedge clk);
        #DRIVE;
    endtask

    // ------------------------------------------------------------ stimulus
    // Drives early for the first `early` cycles of every 32-cycle window,
    // counted from the enable, and returns the cycle at which lock rose.
    // Lock comes back by itself after a loss while enable stays high, so the
    // cases check that lock fell with the loss rather than that it stays low.
    int losses;
    int lock_with_loss = 0;

    always @(posedge clk) begin
        #1;
        if (loss_of_lock) begin
            losses++;
            if (lock) lock_with_loss++;
        end
    end

    task automatic drive_windows(input int early, input int cycles, output int lock_cycle);
        lock_cycle = -1;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            bbpd_early = (cycle % 32) < early;
            next_cycle();
            if (lock && lock_cycle < 0) lock_cycle = cycle + 1;
        end
    endtask

    task automatic restart_detector;
        enable = 1'b0;
        next_cycle(2);
        enable = 1'b1;
    endtask

    int lock_cycle;

    // ------------------------------------------------------------ cases
    initial begin
        next_cycle(3);
        reset_n = 1'b1;
        next_cycle(2);

        begin_case("no lock while disabled");
        drive_windows(16, 400, lock_cycle);
        expect_true(lock_cycle < 0, "lock while disabled");
        end_case();

        begin_case("lock after 256 balanced cycles");
        enable = 1'b1;
        drive_windows(16, 400, lock_cycle);
        expect_true(lock_cycle == 256, $sformatf("lock after %0d cycles", lock_cycle));
        end_case();

        begin_case("balance limits of 8 and 24 early in 32");
        for (int early = 7; early <= 25; early++) begin
            restart_detector();
            drive_windows(early, 300, lock_cycle);
            if (early >= 8 && early <= 24)
                expect_true(lock_cycle == 256, $sformatf("%0d early: lock after %0d", early, lock_cycle));
            else
                expect_true(lock_cycle < 0, $sformatf("%0d early: lock", early));
        end
        end_case();

        begin_case("one unbalanced window restarts the count");
        restart_detector();
        drive_windows(16, 96, lock_cycle);
        drive_windows(30, 32, lock_cycle);
        drive_windows(16, 300, lock_cycle);
        expect_true(lock_cycle == 256, $sformatf("lock %0d cycles after the bad window", lock_cycle));
        end_case();

        begin_case("code at a rail prevents lock");
        for (int rail = 0; rail < 2; rail++) begin
            restart_detector();
            drive_windows(16, 100, lock_cycle);
            code = rail ? 10'd1023 : 10'd0;
            drive_windows(16, 1, lock_cycle);
            code = 10'd512;
            drive_windows(16, 300, lock_cycle);
            expect_true(lock_cycle < 0 || lock_cycle >= 250,
                        $sformatf("rail %0d: lock %0d cycles after touching it", rail, lock_cycle));
        end
        code = 10'd1;
        restart_detector();
        drive_windows(16, 300, lock_cycle);
        expect_true(lock_cycle == 256, "code 1 is off the rail");
        code = 10'd1022;
        restart_detector();
        drive_windows(16, 300, lock_cycle);
        expect_true(lock_cycle == 256, "code 1022 is off the rail");
        code = 10'd512;
        end_case();

        // frequency checks while locked
        begin_case("locked fb within 1/256 holds lock");
        losses = 0;
        restart_detector();
        drive_windows(16, 300, lock_cycle);
        fb_ratio = 1.0 + 1.0 / 256;
        drive_windows(16, 1500, lock_cycle);
        fb_ratio = 1.0 - 1.0 / 256;
        drive_windows(16, 1500, lock_cycle);
        expect_true(lock && losses == 0, $sformatf("%0d losses", losses));
        fb_ratio = 1.0;
        end_case();

        begin_case("fb off by 4/256 loses lock");
        for (int sign = -1; sign <= 1; sign += 2) begin
            losses = 0;
            restart_detector();
            drive_windows(16, 300, lock_cycle);
            expect_true(lock, "no lock");
            fb_ratio = 1.0 + sign * 4.0 / 256;
            drive_windows(16, 600, lock_cycle);
            expect_true(losses == 1, $sformatf("sign %0d: %0d losses", sign, losses));
            fb_ratio = 1.0;
        end
        end_case();

        begin_case("stopped fb loses lock");
        losses = 0;
        restart_detector();
        drive_windows(16, 300, lock_cycle);
        fb_stopped = 1'b1;
        drive_windows(16, 600, lock_cycle);
        expect_true(losses == 1, $sformatf("%0d losses", losses));
        fb_stopped = 1'b0;
        end_case();

        begin_case("code held at a rail loses lock");
        for (int rail = 0; rail < 2; rail++) begin
            losses = 0;
            restart_detector();
            drive_windows(16, 300, lock_cycle);
            code = rail ? 10'd1023 : 10'd0;
            drive_windows(16, 20, lock_cycle);
            code = 10'd512;
            drive_windows(16, 100, lock_cycle);
            expect_true(lock && losses == 0, $sformatf("rail %0d: 20 cycles at the rail lost lock", rail));
            code = rail ? 10'd1023 : 10'd0;
            drive_windows(16, 70, lock_cycle);
            expect_true(losses == 1, $sformatf("rail %0d: %0d losses", rail, losses));
            code = 10'd512;
        end
        end_case();

        begin_case("fb fault loses lock only while locked");
        losses = 0;
        restart_detector();
        drive_windows(16, 100, lock_cycle);
        fb_fault = 1'b1;
        next_cycle();
        fb_fault = 1'b0;
        drive_windows(16, 200, lock_cycle);
        expect_true(lock && losses == 0, $sformatf("fault before lock: lock %0d, %0d losses", lock, losses));
        fb_fault = 1'b1;
        next_cycle();
        fb_fault = 1'b0;
        expect_true(!lock && losses == 1, $sformatf("fault in lock: lock %0d, %0d losses", lock, losses));
        end_case();

        begin_case("enable low clears lock without a loss");
        losses = 0;
        restart_detector();
        drive_windows(16, 300, lock_cycle);
        enable = 1'b0;
        next_cycle();
        expect_true(!lock && losses == 0, "lock held or loss flagged");
        end_case();

        begin_case("lock falls with every loss");
        expect_true(lock_with_loss == 0, $sformatf("lock high with %0d losses", lock_with_loss));
        end_case();

        if (failed) $fatal(0, "lock_detector checks failed");
        $finish(0);
    end

    final $display("%0d passed, %0d failed", passed, failed);

endmodule
