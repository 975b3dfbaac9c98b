// ----------------------------------------------------------------------------
// clock_generator_logic_tb.sv  Self-checking testbench of the logic top
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module clock_generator_logic_tb;

    localparam int  PERIOD      = 4000;
    localparam int  DRIVE       = 100;
    localparam real PUMP_GAIN   = 0.18;
    localparam real BBPD_DELAY  = 80.0;
    localparam int  LOCK_LIMIT  = 5000;

    // ------------------------------------------------------------ device
    logic        ref_clk = 1'b0;
    logic        reset_n = 1'b0;
    logic [3:0]  address = 4'd0;
    logic [7:0]  write_data = 8'd0;
    logic        write = 1'b0;
    logic [7:0]  read_data;
    logic        lock;
    logic        bbpd_early = 1'b0;
    logic        fb;
    logic        fb_divided;
    logic        ring_clk;
    logic [4:0]  band;
    logic [62:0] dac_thermometer;
    logic [3:0]  dac_binary;
    logic [4:0]  icp_code;
    logic        pump_enable;
    logic [4:0]  divider_ratio;
    logic [1:0]  output_select;

    clock_generator_logic dut (.*);

    // A held period keeps ref low, and an extra pulse sits in the low half
    // of a period. Both are asked for while ref is high.
    int ref_hold  = 0;
    bit ref_extra = 1'b0;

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
            ref_clk = 1'b1;
            #(PERIOD / 2) ref_clk = 1'b0;
        end
    end

    // ------------------------------------------------------------ loop around the logic
    // The ring follows band and DAC code. The proportional path is averaged
    // over each reference cycle: a phase error of one full period moves the
    // ring by PUMP_GAIN. The detector reads fb high at the reference edge as
    // early, as the bang-bang detector does.
    logic [9:0] dac_value;
    logic [4:0] band_model;
    real        last_ref_ps = 0.0;
    real        phase_error_ps = 0.0;

    always_comb begin
        int ones;
        ones = 0;
        for (int i = 0; i < 63; i++) ones += dac_thermometer[i];
        dac_value = ones * 16 + dac_binary;
    end

    assign band_model = band;

    ring_model ring (
        .band     (band_model),
        .code     (dac_value),
        .ring_clk (ring_clk)
    );

    ring_divider divider (
        .ring_clk (ring_clk),
        .ratio    (divider_ratio),
        .fb       (fb_divided)
    );

    // The divider's output can lose one edge or gain one on its way to the
    // logic and the detector.
    bit fb_held  = 1'b0;
    bit fb_extra = 1'b0;

    assign fb = (fb_divided && !fb_held) || fb_extra;

    always @(posedge ref_clk) begin
        last_ref_ps = $realtime;
        bbpd_early <= #(BBPD_DELAY) fb;
    end

    // Phase error taken at each fb edge against the nearest reference edge,
    // positive when fb is late.
    always @(posedge fb) begin
        phase_error_ps = $realtime - last_ref_ps;
        if (phase_error_ps > PERIOD / 2) phase_error_ps -= PERIOD;
        ring.proportional = pump_enable ? 1.0 + PUMP_GAIN * phase_error_ps / PERIOD : 1.0;
    end

    // ------------------------------------------------------------ bookkeeping
    `include "case_tasks.svh"

    task automatic next_cycle(input int count = 1);
        repeat (count) @(posedge ref_clk);
        #DRIVE;
    endtask

    task automatic write_register(input logic [3:0] where, input logic [7:0] value);
        address    = where;
        write_data = value;
        write      = 1'b1;
        next_cycle();
        write = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] where, output logic [7:0] value);
        address = where;
        #1;
        value = read_data;
    endtask

    // Waits for lock and then for 200 cycles of tracking, returning the
    // cycles to lock and the largest phase error after it.
    task automatic settle(input int limit, output int cycles, output real worst_ps);
        worst_ps = 0.0;
        for (cycles = 0; cycles < limit && !lock; cycles++) next_cycle();
        if (!lock) begin
            cycles = -1;
            return;
        end
        repeat (200) begin
            next_cycle();
            if ($abs(phase_error_ps) > worst_ps) worst_ps = $abs(phase_error_ps);
        end
    endtask

    // Ramps the ring scale by rate a cycle until count band steps have come
    // or limit cycles have passed. A step loads the accumulator with the jump
    // on one edge, and band and DAC code change together on the next, the
    // code the way the band went. Lock must hold throughout.
    task automatic drift_ramp(input real rate, input int count, input int limit,
                              output int steps, output real worst_ps);
        logic [4:0] band_before;
        int         code_before;
        int         accumulator_before;
        real        expected;
        int         moved;
        bit         loading;

        steps    = 0;
        worst_ps = 0.0;
        for (int cycle = 0; cycle < limit && steps < count; cycle++) begin
            band_before        = band;
            code_before        = dac_value;
            accumulator_before = dut.accumulator[19:10];
            loading            = dut.jump_load;
            ring.scale += rate;
            next_cycle();
            expect_true(lock, "lock lost in the ramp");
            if ($abs(phase_error_ps) > worst_ps) worst_ps = $abs(phase_error_ps);
            expect_true(band == band_before, "band moved before the accumulator");
            moved = dut.accumulator[19:10];
            moved = moved - accumulator_before;
            expect_true(loading || (moved < 32 && moved > -32), $sformatf("accumulator moved %0d without a jump", moved));
            if (loading) begin
                steps++;
                expected = ring.jump_lsb(band_before, accumulator_before, band_before + (rate > 0.0 ? 1 : -1));
                // A counted record carries up to about 70 LSB and 12%. A
                // learned one carries the ramp's drift over the 192 cycles
                // of settling, about 30 LSB here.
                expect_true($abs(moved - expected) <= 0.15 * $abs(expected) + 70.0,
                            $sformatf("accumulator %0d to %0d, model jump %.1f", accumulator_before,
                                      dut.accumulator[19:10], expected));
                expect_true(dac_value <= code_before + 2 && dac_value + 2 >= code_before,
                            $sformatf("DAC code %0d to %0d with the accumulator", code_before, dac_value));
                next_cycle();
                expect_true(band == band_before + (rate > 0.0 ? 1 : -1), $sformatf("band %0d to %0d", band_before, band));
                expect_true((rate > 0.0) ? dac_value > code_before + 100 : dac_value + 100 < code_before,
                            $sformatf("DAC code %0d to %0d with the band", code_before, dac_value));
                $display("drift step: band %0d to %0d, accumulator %0d to %0d (model jump %.1f), DAC %0d to %0d",
                         band_before, band, accumulator_before, dut.accumulator[19:10], expected, code_before, dac_value);
            end
        end
    endtask

    // A write of icp_base restarts the search while its counter still runs a
    // count of the given step, two cycles after that count opened.
    task automatic restart_in_count(input logic [2:0] step, input string name);
        int         waited;
        int         locked_after;
        real        worst;
        logic [7:0] status;

        write_register(4'd3, 8'd20);
        for (waited = 0; waited < LOCK_LIMIT; waited++) begin
            if (dut.search.state == 3'd2 && dut.search.step == step && dut.search_count_busy) break;
            next_cycle();
        end
        expect_true(waited < LOCK_LIMIT, $sformatf("no %s count", name));
        next_cycle(2);
        write_register(4'd3, 8'd16);
        settle(LOCK_LIMIT, locked_after, worst);
        read_register(4'd8, status);
        expect_true(locked_after > 0 && status[2:0] == 3'b011,
                    $sformatf("restart in a %s count: lock after %0d cycles, status %b, band %0d, code %0d",
                              name, locked_after, status, band, dac_value));
        $display("restart in a %s count: lock after %.2f us", name, locked_after * PERIOD * 1e-6);
    endtask

    int         steps;
    int         cycles;
    real        worst_ps;
    real        scales[2] = '{0.75, 1.3};
    logic [7:0] value;
    logic [7:0] code_low;
    logic [7:0] code_high;
    real        held_ps;

    // A fault on fb or ref while locked must drop lock within a few cycles,
    // flag the loss and relock. Lock may not be high again before the loss.
    task automatic fault_relocks(input string name, input int fall_limit);
        int  fell;
        int  locked_after;
        real worst;
        bit  relocked_early;

        fell = -1;
        relocked_early = 1'b0;
        for (int cycle = 0; cycle < fall_limit + 20; cycle++) begin
            next_cycle();
            if (fell < 0 && !lock) fell = cycle;
            if (fell >= 0 && lock) relocked_early = 1'b1;
        end
        read_register(4'd8, value);
        expect_true(fell >= 0 && fell < fall_limit && !relocked_early && value[3],
                    $sformatf("%s: lock fell after %0d cycles, back early %0d, status %b", name, fell,
                              relocked_early, value));
        settle(LOCK_LIMIT, locked_after, worst);
        read_register(4'd8, value);
        expect_true(locked_after > 0 && value[2:0] == 3'b011,
                    $sformatf("%s: relock after %0d cycles, status %b", name, locked_after, value));
        $display("%s: lock fell after %0d cycles, relock after %.2f us", name, fell,
                 locked_after * PERIOD * 1e-6);
        write_register(4'd8, 8'h18);
    endtask

    // fb edges within 100 ps of ref, before and after it
    int close_early = 0;
    int close_late  = 0;

    always @(posedge fb) begin
        #0;
        if (phase_error_ps < 0.0 && phase_error_ps > -100.0) close_early++;
        if (phase_error_ps >= 0.0 && phase_error_ps < 100.0) close_late++;
    end

    // ------------------------------------------------------------ cases
    initial begin
        next_cycle(3);

        begin_case("outputs known in reset");
        // Reduction XOR, because $isunknown misreads a concatenation over 64 bits in Icarus.
        expect_true((^{read_data, lock, band, dac_thermometer, dac_binary, icp_code,
                       pump_enable, divider_ratio, output_select}) !== 1'bx, "unknown output");
        expect_true(!pump_enable && divider_ratio == 5'd20 && output_select == 2'd0 && icp_code == 5'd20,
                    "reset values");
        end_case();

        reset_n = 1'b1;

        begin_case("cold start locks at N = 20");
        settle(LOCK_LIMIT, cycles, worst_ps);
        expect_true(cycles > 0, "no lock");
        $display("cold start: lock after %.2f us, worst phase error %.1f ps in tracking",
                 cycles * PERIOD * 1e-6, worst_ps);
        expect_true(worst_ps < 200.0, $sformatf("phase error %.1f ps", worst_ps));
        read_register(4'd8, value);
        expect_true(value[1:0] == 2'b11 && !value[2], $sformatf("status %b", value));
        end_case();

        begin_case("readback matches the DAC and band");
        read_register(4'd9, value);
        expect_true(value == band, $sformatf("band %0d read %0d", band, value));
        read_register(4'd10, code_low);
        read_register(4'd11, code_high);
        expect_true($abs(int'({code_high[1:0], code_low}) - int'(dac_value)) <= 1,
                    $sformatf("code %0d read %0d", dac_value, {code_high[1:0], code_low}));
        end_case();

        begin_case("refused icp_base keeps lock");
        write_register(4'd3, 8'd26);
        next_cycle(300);
        read_register(4'd8, value);
        expect_true(lock && value[4] && icp_code == 5'd20, $sformatf("lock %0d status %b icp_code %0d",
                                                                   lock, value, icp_code));
        write_register(4'd8, 8'h18);
        end_case();

        // Each kind of count: band, DAC, gain and neighbour record.
        begin_case("icp_base written during every kind of count relocks");
        restart_in_count(3'd0, "band");
        restart_in_count(3'd1, "DAC");
        restart_in_count(3'd3, "gain record");
        restart_in_count(3'd5, "neighbour record");
        end_case();

        begin_case("write of N = 11 relocks");
        write_register(4'd1, 8'd11);
        next_cycle(2);
        expect_true(!lock && !pump_enable, "lock or pump held after the write");
        settle(LOCK_LIMIT, cycles, worst_ps);
        expect_true(cycles > 0 && divider_ratio == 5'd11 && icp_code == 5'd11, "no lock at N = 11");
        $display("N = 11: lock after %.2f us, worst phase error %.1f ps", cycles * PERIOD * 1e-6, worst_ps);
        expect_true(worst_ps < 400.0, $sformatf("phase error %.1f ps", worst_ps));
        end_case();

        begin_case("write of N = 15 relocks");
        write_register(4'd1, 8'd15);
        next_cycle(2);
        settle(LOCK_LIMIT, cycles, worst_ps);
        expect_true(cycles > 0, "no lock at N = 15");
        $display("N = 15: lock after %.2f us, worst phase error %.1f ps", cycles * PERIOD * 1e-6, worst_ps);
        end_case();

        // Slow and fast rings at both ends of N. The scale is changed while the
        // sequence is stopped, so each run starts from the band search.
        foreach (scales[s])
            for (int ratio = 10; ratio <= 20; ratio += 10) begin
                begin_case($sformatf("ring scale %.2f, N = %0d", scales[s], ratio));
                write_register(4'd0, 8'h00);
                ring.scale = scales[s];
                write_register(4'd1, ratio);
                write_register(4'd0, 8'h01);
                settle(LOCK_LIMIT, cycles, worst_ps);
                expect_true(cycles > 0, "no lock");
                $display("ring scale %.2f, N = %0d: lock after %.2f us, worst phase error %.1f ps",
                         scales[s], ratio, cycles * PERIOD * 1e-6, worst_ps);
                expect_true(worst_ps < 400.0, $sformatf("phase error %.1f ps", worst_ps));
                end_case();
            end
        ring.scale = 1.0;
        write_register(4'd1, 8'd15);
        next_cycle(2);
        settle(LOCK_LIMIT, cycles, worst_ps);

        begin_case("latched ring flags loss of lock and calibration failed");
        ring.latched = 1'b1;
        for (cycles = 0; cycles < 2000 && lock; cycles++) next_cycle();
        expect_true(!lock, "lock held without a ring");
        next_cycle(1000);
        read_register(4'd8, value);
        expect_true(value[3] && value[2] && !pump_enable, $sformatf("status %b, pump %0d", value, pump_enable));
        end_case();

        begin_case("start bit relocks once the ring runs");
        ring.latched = 1'b0;
        write_register(4'd8, 8'h18);
        write_register(4'd0, 8'h03);
        settle(LOCK_LIMIT, cycles, worst_ps);
        expect_true(cycles > 0, "no lock");
        read_register(4'd8, value);
        expect_true(value[2:0] == 3'b011, $sformatf("status %b", value));
        end_case();

        begin_case("enable low stops the loop");
        write_register(4'd0, 8'h00);
        next_cycle(3);
        expect_true(!lock && !pump_enable, "still running");
        write_register(4'd0, 8'h01);
        settle(LOCK_LIMIT + 300, cycles, worst_ps);
        expect_true(cycles > 0, "no lock after enable");
        end_case();

        // Drift tracking at the acquisition gain, so the ramps stay short. The
        // steps stay within the searched band's neighbours, whose records the
        // trial steps learned. The testbench ring's band steps run from 3 to 7%
        // unequally, so a band two away has no useful first guess. The register
        // refuses k_base 0, so it is forced here and written back to 8 after
        // the band override cases.
        begin_case("drift tracking steps the band both ways while locked");
        write_register(4'd0, 8'h00);
        ring.scale = 1.0;
        write_register(4'd1, 8'd20);
        force dut.registers.k_base = 4'd0;
        write_register(4'd0, 8'h05);
        settle(LOCK_LIMIT, cycles, worst_ps);
        expect_true(cycles > 0, "no lock");
        write_register(4'd8, 8'h38);
        drift_ramp(4e-5, 1, 40000, steps, worst_ps);
        expect_true(steps == 1, $sformatf("%0d steps to a slower band", steps));
        drift_ramp(-4e-5, 2, 40000, steps, worst_ps);
        expect_true(steps == 2, $sformatf("%0d steps to faster bands", steps));
        drift_ramp(4e-5, 1, 40000, steps, worst_ps);
        expect_true(steps == 1, $sformatf("%0d steps back to the searched band", steps));
        read_register(4'd8, value);
        expect_true(value[5:3] == 3'b000 && lock, $sformatf("status %b", value));
        $display("drift ramps: worst phase error %.1f ps", worst_ps);
        expect_true(worst_ps < 400.0, $sformatf("phase error %.1f ps", worst_ps));
        end_case();

        begin_case("drift tracking off keeps the band");
        write_register(4'd0, 8'h01);
        value = band;
        for (cycles = 0; cycles < 40000 && band == value && lock; cycles++) begin
            ring.scale += 4e-5;
            next_cycle();
        end
        expect_true(band == value, "band stepped with drift tracking off");
        next_cycle(2);
        read_register(4'd8, value);
        expect_true(value[3] && !value[5], $sformatf("status %b, the code should reach its rail", value));
        end_case();

        // Band overrides hold the loop at either end of the bands.
        begin_case("band 31 flags the limit and keeps its band");
        write_register(4'd0, 8'h00);
        write_register(4'd1, 8'd10);
        write_register(4'd5, 8'd31);
        ring.scale = 2.5e9 / ring.frequency_hz(31, 600) * ring.scale;
        write_register(4'd0, 8'h0D);
        settle(LOCK_LIMIT, cycles, worst_ps);
        expect_true(cycles > 0 && band == 5'd31, $sformatf("no lock at band %0d", band));
        write_register(4'd8, 8'h38);
        for (cycles = 0; cycles < 40000 && dac_value > 100; cycles++) begin
            ring.scale += 4e-5;
            next_cycle();
        end
        read_register(4'd8, value);
        expect_true(band == 5'd31 && value[5], $sformatf("band %0d, status %b", band, value));
        end_case();

        begin_case("band 0 flags the limit and keeps its band");
        write_register(4'd0, 8'h00);
        write_register(4'd1, 8'd20);
        write_register(4'd5, 8'd0);
        ring.scale = 5e9 / ring.frequency_hz(0, 400) * ring.scale;
        write_register(4'd0, 8'h0D);
        settle(LOCK_LIMIT, cycles, worst_ps);
        expect_true(cycles > 0 && band == 5'd0, $sformatf("no lock at band %0d", band));
        write_register(4'd8, 8'h38);
        for (cycles = 0; cycles < 40000 && dac_value < 920; cycles++) begin
            ring.scale -= 4e-5;
            next_cycle();
        end
        read_register(4'd8, value);
        expect_true(band == 5'd0 && value[5], $sformatf("band %0d, status %b", band, value));
        write_register(4'd0, 8'h00);
        ring.scale = 1.0;
        release dut.registers.k_base;
        write_register(4'd4, 8'd8);
        write_register(4'd8, 8'h38);
        write_register(4'd0, 8'h01);
        settle(LOCK_LIMIT, cycles, worst_ps);
        expect_true(cycles > 0, "no lock after the overrides");
        end_case();

        // Faults on fb and ref while locked at N = 20
        begin_case("long locked run with fb on both sides of ref keeps lock");
        write_register(4'd8, 8'h38);
        close_early = 0;
        close_late  = 0;
        cycles      = 0;
        repeat (20000) begin
            next_cycle();
            if (!lock) cycles++;
        end
        read_register(4'd8, value);
        expect_true(cycles == 0 && !value[3], $sformatf("%0d cycles without lock, status %b", cycles, value));
        expect_true(close_early > 1000 && close_late > 1000,
                    $sformatf("%0d fb edges within 100 ps before ref, %0d after", close_early, close_late));
        $display("long run: %0d fb edges within 100 ps before ref, %0d after, %0d cycles without lock",
                 close_early, close_late, cycles);
        end_case();

        begin_case("fb held for one reference period loses lock and relocks");
        @(negedge fb_divided);
        fb_held = 1'b1;
        @(negedge fb_divided);
        fb_held = 1'b0;
        fault_relocks("fb held", 6);
        end_case();

        begin_case("an extra fb edge loses lock and relocks");
        @(negedge fb_divided);
        #500 fb_extra = 1'b1;
        #300 fb_extra = 1'b0;
        fault_relocks("extra fb edge", 6);
        end_case();

        begin_case("an extra ref edge loses lock and relocks");
        @(posedge ref_clk);
        ref_extra = 1'b1;
        fault_relocks("extra ref edge", 6);
        end_case();

        // Lock must fall while ref is still stopped, within a few fb periods
        // of its last edge.
        begin_case("ref held for 10 periods drops lock at once, flags the loss and relocks");
        @(posedge ref_clk);
        ref_hold = 10;
        held_ps  = $realtime;
        wait (!lock);
        held_ps = $realtime - held_ps;
        expect_true(ref_hold > 0 && held_ps < 40000.0,
                    $sformatf("lock fell %.1f ns after the last ref edge", held_ps / 1000.0));
        $display("reference held: lock fell %.1f ns after the last ref edge", held_ps / 1000.0);
        wait (ref_hold == 0);
        fault_relocks("ref held", 6);
        end_case();

        if (failed) $fatal(0, "clock_generator_logic checks failed");
        $finish(0);
    end

    final $display("%0d passed, %0d failed", passed, failed);

endmodule
