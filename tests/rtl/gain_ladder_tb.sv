// ----------------------------------------------------------------------------
// gain_ladder_tb.sv  Self-checking testbench of gain_ladder
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module gain_ladder_tb;

    localparam int PERIOD = 4000;
    localparam int DRIVE  = 100;

    // ------------------------------------------------------------ device
    logic       clk = 1'b0;
    logic       reset_n = 1'b0;
    logic       run = 1'b0;
    logic       bbpd_early = 1'b0;
    logic [3:0] k = 4'd10;
    logic [3:0] exponent;
    logic       done;

    gain_ladder dut (
        .clk        (clk),
        .reset_n    (reset_n),
        .run        (run),
        .bbpd_early (bbpd_early),
        .k          (k),
        .exponent   (exponent),
        .done       (done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------ bookkeeping
    `include "case_tasks.svh"

    task automatic next_cycle(input int count = 1);
        repeat (count) @(posedge clk);
        #DRIVE;
    endtask

    // ------------------------------------------------------------ decisions
    // Each window is driven as a pattern of 32 decisions, early first. The
    // decision driven after an edge is taken at the next one.
    int early_per_window = 16;
    int position = 0;

    always @(posedge clk) begin
        #(DRIVE / 2);
        bbpd_early <= position < early_per_window;
        position = (position + 1) % 32;
    end

    // Gains in force at each edge while the ladder runs, with the edges of
    // done, counted from the edge that starts the run.
    int exponents [$];
    int done_edges [$];

    always @(posedge clk)
        if (run) begin
            exponents.push_back(exponent);
            if (done) done_edges.push_back(exponents.size());
        end

    // Starts the ladder on a window boundary of the decision pattern.
    task automatic start_ladder;
        run = 1'b0;
        wait (position == 0);
        @(posedge clk);
        #DRIVE;
        exponents.delete();
        done_edges.delete();
        run = 1'b1;
    endtask

    function automatic int rung_length(input int value);
        int count = 0;
        foreach (exponents[index]) if (exponents[index] == value) count++;
        return count;
    endfunction

    // ------------------------------------------------------------ cases
    int bounds [6]             = '{7, 25, 8, 24, 25, 7};
    int tracking_exponents [4] = '{5, 8, 3, 10};

    initial begin
        next_cycle(2);
        reset_n = 1'b1;
        next_cycle(2);

        begin_case("idle ladder at the first rung");
        expect_true(exponent == 4'd4 && !done, $sformatf("exponent %0d, done %0d", exponent, done));
        end_case();

        begin_case("balanced windows step every rung after 32 cycles");
        early_per_window = 16;
        start_ladder();
        next_cycle(100);
        expect_true(done_edges.size() == 1 && done_edges[0] == 96, $sformatf("done at edge %0d",
                    done_edges.size() ? done_edges[0] : -1));
        expect_true(rung_length(4) == 32 && rung_length(6) == 32 && rung_length(8) == 36,
                    $sformatf("rungs of %0d, %0d and %0d cycles", rung_length(4), rung_length(6), rung_length(8)));
        end_case();

        begin_case("no step before the window is full");
        start_ladder();
        next_cycle(31);
        expect_true(exponent == 4'd4 && !done, $sformatf("exponent %0d after 31 balanced cycles", exponent));
        next_cycle();
        expect_true(exponent == 4'd6, $sformatf("exponent %0d after 32 balanced cycles", exponent));
        end_case();

        // 8 and 24 early decisions of 32 are the bound, 7 and 25 lie outside.
        begin_case("window bound of 8 to 24 early decisions");
        foreach (bounds[index]) begin
            int count;
            count = bounds[index];
            early_per_window = count;
            start_ladder();
            next_cycle(33);
            if (count == 8 || count == 24)
                expect_true(exponent == 4'd6, $sformatf("held at 2^-%0d with %0d early", exponent, count));
            else
                expect_true(exponent == 4'd4, $sformatf("stepped to 2^-%0d with %0d early", exponent, count));
        end
        end_case();

        begin_case("unbalanced window holds the rung, a balanced one then steps it");
        early_per_window = 32;
        start_ladder();
        next_cycle(64);
        early_per_window = 16;
        next_cycle(40);
        expect_true(rung_length(4) == 96, $sformatf("first rung of %0d cycles", rung_length(4)));
        expect_true(exponent == 4'd6 && done_edges.size() == 0, $sformatf("exponent %0d", exponent));
        end_case();

        begin_case("rung unbalanced for four windows steps on at the bound");
        early_per_window = 0;
        start_ladder();
        next_cycle(140);
        expect_true(rung_length(4) == 128 && exponent == 4'd6 && done_edges.size() == 0,
                    $sformatf("first rung of %0d cycles, exponent %0d", rung_length(4), exponent));
        end_case();

        begin_case("bound counted per rung, done at the last rung's bound");
        early_per_window = 32;
        start_ladder();
        next_cycle(96);
        early_per_window = 16;
        next_cycle(32);
        early_per_window = 0;
        next_cycle(140);
        expect_true(rung_length(4) == 128 && rung_length(6) == 128 && exponent == 4'd8,
                    $sformatf("rungs of %0d and %0d cycles, exponent %0d", rung_length(4), rung_length(6), exponent));
        next_cycle(130);
        expect_true(done_edges.size() >= 1 && done_edges[0] == 384,
                    $sformatf("done at edge %0d", done_edges.size() ? done_edges[0] : -1));
        end_case();

        begin_case("run low restarts the ladder");
        run = 1'b0;
        next_cycle();
        expect_true(exponent == 4'd4 && !done, $sformatf("exponent %0d", exponent));
        end_case();

        begin_case("no rung slower than the tracking gain");
        early_per_window = 16;
        foreach (tracking_exponents[index]) begin
            k = 4'(tracking_exponents[index]);
            start_ladder();
            next_cycle(100);
            case (k)
                4'd5:  expect_true(rung_length(4) == 32 && rung_length(5) == 68, "at k 5");
                4'd8:  expect_true(rung_length(4) == 32 && rung_length(6) == 32 && rung_length(8) == 36, "at k 8");
                4'd3:  expect_true(rung_length(3) == 100, "at k 3");
                default: expect_true(rung_length(4) == 32 && rung_length(6) == 32 && rung_length(8) == 36, "at k 10");
            endcase
            expect_true(done_edges.size() == 1 && done_edges[0] == 96, $sformatf("done at edge %0d at k %0d",
                        done_edges.size() ? done_edges[0] : -1, k));
        end
        end_case();

        if (failed) $fatal(0, "gain_ladder checks failed");
        $finish(0);
    end

    final $display("%0d passed, %0d failed", passed, failed);

endmodule
