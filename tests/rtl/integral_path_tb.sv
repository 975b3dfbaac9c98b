// ----------------------------------------------------------------------------
// integral_path_tb.sv  Self-checking testbench of integral_path
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module integral_path_tb;

    localparam int PERIOD     = 4000;
    localparam int DRIVE      = 100;
    localparam int ONE        = 1024;
    localparam int UPPER_RAIL = 1023 * ONE;
    localparam int MID_CODE   = 512 * ONE;

    // ------------------------------------------------------------ device
    logic        clk = 1'b0;
    logic        reset_n = 1'b0;
    logic        bbpd_early = 1'b0;
    logic        tracking = 1'b0;
    logic [3:0]  k = 4'd8;
    logic        hold = 1'b0;
    logic        code_load = 1'b0;
    logic [9:0]  code_value = 10'd0;
    logic        jump_load = 1'b0;
    logic [11:0] jump = 12'd0;
    logic [62:0] dac_thermometer;
    logic [3:0]  dac_binary;
    logic [9:0]  dac_code;
    logic [19:0] accumulator;

    integral_path dut (
        .clk             (clk),
        .reset_n         (reset_n),
        .bbpd_early      (bbpd_early),
        .tracking        (tracking),
        .k               (k),
        .hold            (hold),
        .code_load       (code_load),
        .code_value      (code_value),
        .jump_load       (jump_load),
        .jump            (jump),
        .dac_thermometer (dac_thermometer),
        .dac_binary      (dac_binary),
        .dac_code        (dac_code),
        .accumulator     (accumulator)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------ bookkeeping
    `include "case_tasks.svh"

    function automatic string lsb(input int raw);
        return $sformatf("%0d+%0d/1024", raw / ONE, raw % ONE);
    endfunction

    // ------------------------------------------------------------ reference model
    int model_early;
    int model_accumulator;
    int model_residue;
    int model_code;
    int model_tracking_previous;
    int model_mean;
    int model_mean_valid;
    int run_values[$];

    always @(negedge clk or negedge reset_n)
        if (!reset_n)  model_early = 0;
        else if (!clk) model_early = bbpd_early;

    always @(posedge clk or negedge reset_n) begin : model_step
        int total, step, entry_mean, entry_valid, sum;

        if (!reset_n) begin
            model_accumulator       = MID_CODE;
            model_residue           = 0;
            model_code              = 512;
            model_tracking_previous = 0;
            model_mean              = MID_CODE;
            model_mean_valid        = 0;
            run_values.delete();
        end else begin
            total         = model_residue + model_accumulator % ONE;
            model_code    = model_accumulator / ONE + (total >= ONE);
            model_residue = total % ONE;

            entry_valid = model_mean_valid;
            entry_mean  = model_mean;
            if (!tracking && !hold && !code_load) begin
                run_values.push_back(model_accumulator);
                if (run_values.size() == 64) begin
                    sum = 0;
                    foreach (run_values[i]) sum += run_values[i];
                    model_mean       = sum / 64;
                    model_mean_valid = 1;
                    run_values.delete();
                end
            end else begin
                run_values.delete();
                if (code_load || tracking) model_mean_valid = 0;
            end

            step = tracking ? (ONE >> ((k > 10) ? 10 : k)) : ONE;
            if (code_load)
                model_accumulator = code_value * ONE;
            else if (hold)
                model_accumulator = model_accumulator;
            else if (jump_load) begin
                model_accumulator += $signed(jump) * ONE;
                if (model_accumulator < 0)          model_accumulator = 0;
                if (model_accumulator > UPPER_RAIL) model_accumulator = UPPER_RAIL;
            end
            else if (tracking && !model_tracking_previous && entry_valid)
                model_accumulator = entry_mean;
            else begin
                model_accumulator += model_early ? -step : step;
                if (model_accumulator < 0)          model_accumulator = 0;
                if (model_accumulator > UPPER_RAIL) model_accumulator = UPPER_RAIL;
            end
            model_tracking_previous = tracking;
        end
    end

    // ------------------------------------------------------------ output monitor
    // The outputs are compared just after each rising edge and again just
    // before the next one, which also shows that they hold between edges.
    logic [62:0] thermometer_expected;
    logic [62:0] thermometer_sampled;
    logic [9:0]  code_sampled;

    always @(posedge clk) begin
        #50;
        if (reset_n) begin
            for (int i = 0; i < 63; i++) thermometer_expected[i] = (model_code / 16) > i;
            expect_true(accumulator == model_accumulator,
                        $sformatf("accumulator %s, model %s", lsb(accumulator), lsb(model_accumulator)));
            expect_true(dac_code == model_code,
                        $sformatf("dac_code %0d, model %0d", dac_code, model_code));
            expect_true(dac_binary == model_code % 16,
                        $sformatf("dac_binary %0d for code %0d", dac_binary, model_code));
            expect_true(dac_thermometer == thermometer_expected,
                        $sformatf("dac_thermometer %h for code %0d", dac_thermometer, model_code));
            thermometer_sampled = dac_thermometer;
            code_sampled        = dac_code;
            #(PERIOD - 150);
            if (reset_n)
                expect_true(dac_thermometer == thermometer_sampled && dac_code == code_sampled,
                            "DAC outputs moved between edges");
        end
    end

    // ------------------------------------------------------------ stimulus helpers
    task automatic next_cycle(input int count = 1);
        repeat (count) @(posedge clk);
        #DRIVE;
    endtask

    task automatic load(input int code, input bit with_tracking = 1'b0);
        code_load  = 1'b1;
        code_value = code;
        tracking   = with_tracking;
        hold       = 1'b0;
        next_cycle();
        code_load  = 1'b0;
    endtask

    int seed = 20240601;

    function automatic int unsigned draw;
        return $unsigned($random(seed));
    endfunction
    int first, last, lowest, highest, sum, mean;
    int values[$];

    // ------------------------------------------------------------ cases
    initial begin
        next_cycle(3);

        begin_case("reset values");
        expect_true(accumulator == MID_CODE, "accumulator not 512.0");
        expect_true(dac_code == 10'd512, "dac_code not 512");
        expect_true(dac_thermometer == 63'h0000_0000_ffff_ffff, "thermometer not 32 ones");
        expect_true(dac_binary == 4'd0, "dac_binary not 0");
        end_case();

        reset_n = 1'b1;
        next_cycle();

        // acquisition gain
        begin_case("acquisition steps of 1 LSB");
        load(300);
        bbpd_early = 1'b1;
        next_cycle(4);
        first = accumulator;
        next_cycle(10);
        expect_true(accumulator == first - 10 * ONE, $sformatf("early gave %s", lsb(accumulator)));
        bbpd_early = 1'b0;
        next_cycle(4);
        first = accumulator;
        next_cycle(25);
        expect_true(accumulator == first + 25 * ONE, $sformatf("late gave %s", lsb(accumulator)));
        end_case();

        // falling-edge retiming
        begin_case("bbpd_early retimed on falling edge");
        load(400);
        next_cycle(3);
        first = accumulator;
        bbpd_early = 1'b1;
        next_cycle();
        expect_true(accumulator == first - ONE, "change 100 ps after the edge missed the next edge");
        bbpd_early = 1'b0;
        next_cycle();
        first = accumulator;
        @(negedge clk);
        #500 bbpd_early = 1'b1;
        #(PERIOD / 2 - 700) bbpd_early = 1'b0;
        next_cycle();
        expect_true(accumulator == first + ONE, "pulse between falling and rising edge was used");
        end_case();

        // tracking gains
        begin_case("tracking gain 2^-k");
        for (int exponent = 0; exponent < 16; exponent++) begin
            k = exponent;
            load(200, 1'b1);
            bbpd_early = 1'b0;
            next_cycle(2);
            first = accumulator;
            next_cycle(8);
            expect_true(accumulator - first == 8 * (ONE >> ((exponent > 10) ? 10 : exponent)),
                        $sformatf("k = %0d moved %0d/1024 in 8 cycles", exponent, accumulator - first));
        end
        k = 4'd8;
        end_case();

        // upper rail
        begin_case("upper rail at 1023.0");
        bbpd_early = 1'b0;
        load(1023);
        lowest = 1023;
        repeat (100) begin
            next_cycle();
            if (dac_code < lowest) lowest = dac_code;
        end
        expect_true(accumulator == UPPER_RAIL, $sformatf("acquisition rail %s", lsb(accumulator)));
        expect_true(lowest == 1023, $sformatf("dac_code fell to %0d", lowest));
        k = 4'd10;
        load(1023, 1'b1);
        repeat (200) begin
            next_cycle();
            if (dac_code < lowest) lowest = dac_code;
        end
        expect_true(accumulator == UPPER_RAIL, $sformatf("tracking rail %s", lsb(accumulator)));
        expect_true(lowest == 1023, $sformatf("dac_code fell to %0d at k = 10", lowest));
        k = 4'd6;
        load(1022, 1'b1);
        lowest  = 1023;
        highest = 0;
        repeat (120) begin
            next_cycle();
            if (dac_code < lowest)  lowest = dac_code;
            if (dac_code > highest) highest = dac_code;
        end
        expect_true(accumulator == UPPER_RAIL, $sformatf("approach from 1022 ended at %s", lsb(accumulator)));
        expect_true(lowest >= 1022 && highest == 1023, $sformatf("codes %0d to %0d", lowest, highest));
        k = 4'd8;
        end_case();

        // lower rail
        begin_case("lower rail at 0");
        bbpd_early = 1'b1;
        load(0);
        next_cycle(50);
        expect_true(accumulator == 0 && dac_code == 0, "acquisition below 0");
        k = 4'd2;
        load(1, 1'b1);
        next_cycle(10);
        expect_true(accumulator == 0 && dac_code == 0, "tracking below 0");
        k = 4'd8;
        end_case();

        // hold and load
        begin_case("hold freezes the accumulator");
        load(700);
        hold = 1'b1;
        first = accumulator;
        repeat (50) begin
            bbpd_early = draw();
            next_cycle();
            expect_true(accumulator == first, "accumulator moved under hold");
        end
        end_case();

        begin_case("code load under hold");
        code_load  = 1'b1;
        code_value = 10'd123;
        next_cycle();
        code_load = 1'b0;
        expect_true(accumulator == 123 * ONE, $sformatf("load gave %s", lsb(accumulator)));
        next_cycle();
        expect_true(dac_code == 10'd123, "dac_code did not follow the load");
        hold = 1'b0;
        end_case();

        // decoding of every code
        begin_case("decoding of all 1024 codes");
        hold = 1'b1;
        for (int code = 0; code < 1024; code++) begin
            code_load  = 1'b1;
            code_value = code;
            next_cycle();
            code_load = 1'b0;
            next_cycle();
            expect_true(dac_code == code, $sformatf("dac_code %0d for %0d", dac_code, code));
            expect_true(dac_binary == code % 16, $sformatf("dac_binary %0d for %0d", dac_binary, code));
            expect_true(dac_thermometer == (63'h1 << (code / 16)) - 63'h1,
                        $sformatf("dac_thermometer %h for %0d", dac_thermometer, code));
        end
        hold = 1'b0;
        end_case();

        // delta-sigma average
        begin_case("delta-sigma mean of 500.25");
        k = 4'd2;
        bbpd_early = 1'b0;
        next_cycle(2);
        load(500, 1'b1);
        next_cycle();
        hold = 1'b1;
        expect_true(accumulator == 500 * ONE + 256, $sformatf("accumulator %s", lsb(accumulator)));
        next_cycle();
        sum = 0;
        lowest  = 1023;
        highest = 0;
        repeat (64) begin
            next_cycle();
            sum += dac_code;
            if (dac_code < lowest)  lowest = dac_code;
            if (dac_code > highest) highest = dac_code;
        end
        expect_true(sum == 64 * 500 + 16, $sformatf("sum %0d over 64 cycles", sum));
        expect_true(lowest == 500 && highest == 501, $sformatf("codes %0d to %0d", lowest, highest));
        hold = 1'b0;
        end_case();

        begin_case("delta-sigma mean of 500+3/1024");
        k = 4'd10;
        bbpd_early = 1'b0;
        load(500, 1'b1);
        next_cycle(3);
        hold = 1'b1;
        expect_true(accumulator == 500 * ONE + 3, $sformatf("accumulator %s", lsb(accumulator)));
        next_cycle();
        sum = 0;
        repeat (1024) begin
            next_cycle();
            sum += dac_code;
        end
        expect_true(sum == 1024 * 500 + 3, $sformatf("sum %0d over 1024 cycles", sum));
        hold = 1'b0;
        k = 4'd8;
        end_case();

        // entry into tracking
        begin_case("tracking entry takes the window mean");
        bbpd_early = 1'b0;
        load(600);
        values.delete();
        for (int cycle = 0; cycle < 1000; cycle++) begin
            values.push_back(accumulator);
            if (values.size() >= 150 && accumulator >= 603 * ONE) break;
            bbpd_early = (cycle % 6) >= 3;
            next_cycle();
        end
        highest = accumulator;
        tracking = 1'b1;
        next_cycle();

        // values[0 .. size-2] were used by acquisition cycles
        last  = ((values.size() - 1) / 64) * 64;
        first = last - 64;
        sum   = 0;
        lowest = UPPER_RAIL;
        for (int i = first; i < last; i++) begin
            sum += values[i];
            if (values[i] < lowest) lowest = values[i];
        end
        mean = sum / 64;
        expect_true(mean % ONE != 0, "hunt gives an integer mean, so the fraction is not exercised");
        expect_true(highest - lowest >= 3 * ONE, "hunt too small");
        expect_true(accumulator == mean, $sformatf("entry gave %s, window mean %s", lsb(accumulator), lsb(mean)));
        expect_true(highest - accumulator >= ONE, "entry value at the end of the hunt");
        tracking = 1'b0;
        end_case();

        begin_case("tracking entry without a full window");
        load(400);
        bbpd_early = 1'b0;
        next_cycle(30);
        first = accumulator;
        tracking = 1'b1;
        next_cycle();
        expect_true(accumulator == first + (ONE >> 8), $sformatf("entry gave %s from %s", lsb(accumulator), lsb(first)));
        tracking = 1'b0;
        end_case();

        // band step jumps
        begin_case("band step jump keeps the fraction, both signs");
        k = 4'd2;
        bbpd_early = 1'b0;
        load(700, 1'b1);
        next_cycle();
        first = accumulator;
        jump_load = 1'b1;
        jump      = -12'sd311;
        next_cycle();
        expect_true(accumulator == first - 311 * ONE, $sformatf("jump down gave %s from %s", lsb(accumulator), lsb(first)));
        first = accumulator;
        jump  = 12'sd287;
        next_cycle();
        jump_load = 1'b0;
        expect_true(accumulator == first + 287 * ONE, $sformatf("jump up gave %s from %s", lsb(accumulator), lsb(first)));
        next_cycle();
        expect_true(dac_code == 676 || dac_code == 677, $sformatf("dac_code %0d after the jumps", dac_code));
        end_case();

        begin_case("band step jump clamped at both rails");
        load(100, 1'b1);
        jump_load = 1'b1;
        jump      = -12'sd400;
        next_cycle();
        expect_true(accumulator == 0, $sformatf("jump below 0 gave %s", lsb(accumulator)));
        load(900, 1'b1);
        jump_load = 1'b1;
        jump      = 12'sd2047;
        next_cycle();
        jump_load = 1'b0;
        expect_true(accumulator == UPPER_RAIL, $sformatf("jump above 1023 gave %s", lsb(accumulator)));
        k = 4'd8;
        end_case();

        begin_case("code load wins over a jump");
        jump_load  = 1'b1;
        jump       = 12'sd100;
        code_load  = 1'b1;
        code_value = 10'd345;
        next_cycle();
        code_load = 1'b0;
        jump_load = 1'b0;
        expect_true(accumulator == 345 * ONE, $sformatf("load with a jump gave %s", lsb(accumulator)));
        end_case();

        // asynchronous reset
        begin_case("asynchronous reset");
        load(100);
        next_cycle(3);
        #1200 reset_n = 1'b0;
        #1;
        expect_true(accumulator == MID_CODE && dac_code == 10'd512, "outputs not reset before the next edge");
        expect_true(dac_thermometer == 63'h0000_0000_ffff_ffff && dac_binary == 4'd0, "DAC bits not reset");
        next_cycle(2);
        reset_n = 1'b1;
        next_cycle();
        end_case();

        // random stimulus against the model
        begin_case("20000 random cycles against the model");
        repeat (20000) begin
            if (draw() % 4 == 0) bbpd_early = ~bbpd_early;
            if (draw() % 300 == 0) tracking = ~tracking;
            if (draw() % 500 == 0) k = draw();
            hold = (draw() % 100 == 0) ? ~hold : hold && (draw() % 8 != 0);
            code_load = (draw() % 400 == 0);
            jump_load = (draw() % 200 == 0);
            jump      = draw();
            case (draw() % 4)
                0:       code_value = 10'd0;
                1:       code_value = 10'd1023;
                default: code_value = draw();
            endcase
            next_cycle();
        end
        end_case();

        if (failed) $fatal(0, "integral_path checks failed");
        $finish(0);
    end

    final $display("%0d passed, %0d failed", passed, failed);

endmodule
