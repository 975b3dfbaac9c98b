// ----------------------------------------------------------------------------
// frequency_counter_tb.sv  Self-checking testbench of frequency_counter
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module frequency_counter_tb;

    localparam int  PERIOD  = 4000;
    localparam int  DRIVE   = 100;
    localparam real FREF_HZ = 250e6;

    // ------------------------------------------------------------ devices
    logic        clk = 1'b0;
    logic        reset_n = 1'b0;
    logic        counted_clk = 1'b0;
    logic        start = 1'b0;
    logic [8:0]  window_cycles = 9'd128;
    logic        busy;
    logic        done;
    logic        timeout;
    logic [15:0] count;

    frequency_counter counter (
        .clk           (clk),
        .reset_n       (reset_n),
        .counted_clk   (counted_clk),
        .start         (start),
        .window_cycles (window_cycles),
        .busy          (busy),
        .done          (done),
        .timeout       (timeout),
        .count         (count)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------ counted clock
    real counted_hz = 1e9;
    bit  stopped    = 1'b0;
    real phase_ps   = 0.0;

    initial forever begin
        if (stopped) #997;
        else begin
            #(0.5e12 / counted_hz);
            counted_clk = ~counted_clk;
        end
    end

    // ------------------------------------------------------------ bookkeeping
    `include "case_tasks.svh"

    task automatic next_cycle(input int count = 1);
        repeat (count) @(posedge clk);
        #DRIVE;
    endtask

    // ------------------------------------------------------------ one count
    // Starts the counter and waits for done or timeout.
    int  finished;
    bit  got_done;
    bit  got_timeout;
    int  stayed_busy;

    task automatic measure(input int cycles, input int limit);
        window_cycles = cycles;
        start = 1'b1;
        next_cycle();
        start = 1'b0;
        finished    = -1;
        got_done    = 1'b0;
        got_timeout = 1'b0;
        for (int cycle = 1; cycle <= limit; cycle++) begin
            if (done || timeout) begin
                finished    = cycle;
                got_done    = done;
                got_timeout = timeout;
                break;
            end
            next_cycle();
        end
        stayed_busy = busy;
    endtask

    task automatic expect_count(input int cycles, input string label);
        real expected = cycles * counted_hz / FREF_HZ;
        expect_true(got_done && !got_timeout, $sformatf("%s: done %0d timeout %0d", label, got_done, got_timeout));
        expect_true(count >= expected - 1.0 && count <= expected + 1.0,
                    $sformatf("%s: %0d, expected %.2f", label, count, expected));
        // Done crosses three counted-clock flops and three reference flops.
        expect_true(finished > cycles && finished <= cycles + 4 + $ceil(3.0 * FREF_HZ / counted_hz),
                    $sformatf("%s: done after %0d cycles", label, finished));
    endtask

    real frequencies[6] = '{200e6, 251.3e6, 2.5e9, 4.99e9, 7.3e9, 9.7e9};

    // ------------------------------------------------------------ cases
    initial begin
        next_cycle(3);
        begin_case("reset state");
        expect_true(!busy && !done && !timeout, "not idle in reset");
        expect_true(count == 0, "count not 0");
        end_case();
        reset_n = 1'b1;
        next_cycle(2);

        foreach (frequencies[f]) begin
            counted_hz = frequencies[f];
            begin_case($sformatf("%.4g Hz over 128 and 256 cycles", counted_hz));
            next_cycle(f);
            measure(128, 400);
            expect_count(128, "128");
            expect_true(stayed_busy == 0, "busy after done");
            measure(256, 400);
            expect_count(256, "256");
            end_case();
        end

        // Long windows at the top rate wrap the 16-bit counter several times.
        begin_case("difference across counter wrap");
        counted_hz = 9.7e9;
        repeat (12) begin
            measure(256, 400);
            expect_count(256, "wrap");
        end
        end_case();

        // A window of one cycle still opens and closes.
        begin_case("one-cycle window");
        counted_hz = 2.5e9;
        measure(1, 40);
        expect_count(1, "one");
        end_case();

        begin_case("start ignored while busy");
        counted_hz = 1e9;
        window_cycles = 9'd64;
        start = 1'b1;
        next_cycle();
        next_cycle(10);
        window_cycles = 9'd200;
        next_cycle();
        start = 1'b0;
        measure(64, 300);
        end_case();

        // A clock that never runs gives a timeout and no done.
        begin_case("stopped clock times out");
        next_cycle(20);
        stopped = 1'b1;
        #20000;
        measure(128, 400);
        expect_true(got_timeout && !got_done, "no timeout");
        expect_true(finished > 128 && finished <= 128 + 40, $sformatf("timeout after %0d cycles", finished));
        expect_true(stayed_busy == 0, "busy after the timeout");
        end_case();

        begin_case("clock that starts again counts right");
        stopped = 1'b0;
        counted_hz = 3.1e9;
        next_cycle(4);
        measure(128, 400);
        expect_count(128, "after stop");
        end_case();

        begin_case("clock stopping within the window");
        counted_hz = 5e9;
        window_cycles = 9'd128;
        start = 1'b1;
        next_cycle();
        start = 1'b0;
        next_cycle(60);
        stopped = 1'b1;
        for (int cycle = 0; cycle < 250; cycle++) begin
            expect_true(!done, "done from a stopped clock");
            if (timeout) break;
            next_cycle();
        end
        expect_true(!busy, "still busy");
        stopped = 1'b0;
        next_cycle(4);
        measure(128, 400);
        expect_count(128, "after a stop in the window");
        end_case();

        if (failed) $fatal(0, "frequency_counter checks failed");
        $finish(0);
    end

    final $display("%0d passed, %0d failed", passed, failed);

endmodule
