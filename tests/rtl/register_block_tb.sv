// ----------------------------------------------------------------------------
// register_block_tb.sv  Self-checking testbench of register_block
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module register_block_tb;

    localparam int PERIOD = 4000;
    localparam int DRIVE  = 100;

    // ------------------------------------------------------------ device
    logic       clk = 1'b0;
    logic       reset_n = 1'b0;
    logic [3:0] address = 4'd0;
    logic [7:0] write_data = 8'd0;
    logic       write = 1'b0;
    logic [7:0] read_data;
    logic       lock = 1'b0;
    logic       calibration_done = 1'b0;
    logic       calibration_failed = 1'b0;
    logic       loss_of_lock = 1'b0;
    logic       drift_limit = 1'b0;
    logic [4:0] band_readback = 5'd0;
    logic [9:0] code_readback = 10'd0;
    logic       enable;
    logic       drift_enable;
    logic       band_override_enable;
    logic       code_override_enable;
    logic [4:0] band_override;
    logic [9:0] code_override;
    logic [4:0] divider_ratio;
    logic [1:0] output_select;
    logic [4:0] icp_base;
    logic [3:0] k_base;
    logic [4:0] icp_code;
    logic [3:0] k;
    logic       restart;

    register_block dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------ bookkeeping
    `include "case_tasks.svh"

    task automatic next_cycle(input int count = 1);
        repeat (count) @(posedge clk);
        #DRIVE;
    endtask

    // ------------------------------------------------------------ bus
    // restart is sampled on the cycle after the write, where it must be high
    // for exactly one cycle.
    bit restart_seen;

    task automatic write_register(input logic [3:0] where, input logic [7:0] value);
        address    = where;
        write_data = value;
        write      = 1'b1;
        next_cycle();
        write        = 1'b0;
        restart_seen = restart;
        next_cycle();
        expect_true(!restart, "restart longer than one cycle");
    endtask

    task automatic expect_read(input logic [3:0] where, input logic [7:0] value);
        address = where;
        #1;
        expect_true(read_data === value, $sformatf("address %0d reads %h, expected %h", where, read_data, value));
    endtask

    task automatic expect_refused(input bit flagged, input string message);
        address = 4'd8;
        #1;
        expect_true(read_data[4] === flagged, message);
    endtask

    // ------------------------------------------------------------ reference model
    function automatic int pump_model(input int base, input int ratio);
        int rounded = (base * ratio + 8) / 16;
        return (rounded < 1) ? 1 : (rounded > 31) ? 31 : rounded;
    endfunction

    function automatic int gain_model(input int base, input int ratio);
        int total = base + $rtoi($floor(2.0 * $ln(20.0 / ratio) / $ln(2.0) + 0.5));
        return (total > 10) ? 10 : total;
    endfunction

    int ratios_refused[7] = '{0, 9, 21, 31, 32, 148, 255};
    int pumps_refused[7]  = '{0, 1, 13, 25, 31, 64, 255};
    int gains_refused[7]  = '{0, 5, 7, 11, 15, 16, 200};

    // ------------------------------------------------------------ cases
    initial begin
        next_cycle(2);

        begin_case("reset values");
        expect_read(4'd0, 8'h01);
        expect_read(4'd1, 8'd20);
        expect_read(4'd2, 8'd0);
        expect_read(4'd3, 8'd16);
        expect_read(4'd4, 8'd8);
        expect_read(4'd8, 8'd0);
        expect_true(enable && !drift_enable && !band_override_enable && !code_override_enable,
                    "control outputs");
        expect_true(divider_ratio == 5'd20 && output_select == 2'd0 && icp_code == 5'd20 && k == 4'd8,
                    "derived outputs");
        expect_true(!restart, "restart during reset");
        end_case();

        reset_n = 1'b1;
        next_cycle();

        begin_case("sequence starts without a write");
        expect_true(enable && !restart, "enable low or restart high after reset");
        end_case();

        // plain registers
        begin_case("write and read back");
        write_register(4'd0, 8'b0001_1101);
        expect_read(4'd0, 8'b0001_1101);
        expect_true(enable && drift_enable && band_override_enable && code_override_enable, "control bits");
        expect_true(!restart_seen, "restart without start");
        write_register(4'd0, 8'b0000_0001);
        expect_read(4'd0, 8'b0000_0001);
        for (int value = 0; value < 4; value++) begin
            write_register(4'd2, value);
            expect_true(output_select == value, $sformatf("output_select %0d", output_select));
            expect_read(4'd2, value);
        end
        write_register(4'd2, 8'd0);
        write_register(4'd5, 8'd27);
        expect_true(band_override == 5'd27, "band override");
        expect_read(4'd5, 8'd27);
        write_register(4'd6, 8'hA5);
        write_register(4'd7, 8'h02);
        expect_true(code_override == 10'h2A5, $sformatf("code override %h", code_override));
        expect_read(4'd6, 8'hA5);
        expect_read(4'd7, 8'h02);
        expect_true(!restart_seen, "restart from a plain register");
        expect_read(4'd12, 8'd0);
        expect_read(4'd15, 8'd0);
        end_case();

        begin_case("start bit restarts and reads 0");
        write_register(4'd0, 8'b0000_0011);
        expect_true(restart_seen, "no restart");
        expect_read(4'd0, 8'b0000_0001);
        end_case();

        begin_case("enable low");
        write_register(4'd0, 8'b0000_0000);
        expect_true(!enable, "enable still high");
        write_register(4'd0, 8'b0000_0001);
        expect_true(enable, "enable not back");
        end_case();

        // accepted and refused writes
        begin_case("N 10 to 20 accepted with a restart");
        for (int value = 10; value <= 20; value++) begin
            write_register(4'd1, value);
            expect_true(divider_ratio == value && restart_seen, $sformatf("N = %0d", value));
        end
        end_case();

        begin_case("N outside 10 to 20 refused");
        write_register(4'd1, 8'd13);
        write_register(4'd8, 8'h18);
        foreach (ratios_refused[i]) begin
            write_register(4'd1, ratios_refused[i]);
            expect_true(divider_ratio == 5'd13, $sformatf("N changed to %0d", divider_ratio));
            expect_true(!restart_seen, "restart on a refused write");
            expect_refused(1'b1, "refused write not flagged");
        end
        end_case();

        begin_case("icp_base 14 to 24 accepted, 13 and 25 refused");
        write_register(4'd8, 8'h10);
        for (int value = 14; value <= 24; value++) begin
            write_register(4'd3, value);
            expect_true(icp_base == value && restart_seen, $sformatf("icp_base %0d", value));
        end
        expect_refused(1'b0, "flag set by accepted writes");
        foreach (pumps_refused[i]) begin
            write_register(4'd3, pumps_refused[i]);
            expect_true(icp_base == 5'd24 && !restart_seen,
                        $sformatf("write of %0d left icp_base %0d", pumps_refused[i], icp_base));
            expect_refused(1'b1, "refused write not flagged");
        end
        end_case();

        begin_case("k_base 8 to 10 accepted, 7 and 11 refused");
        write_register(4'd8, 8'h10);
        for (int value = 10; value >= 8; value--) begin
            write_register(4'd4, value);
            expect_true(k_base == value && !restart_seen, $sformatf("k_base %0d", value));
        end
        expect_refused(1'b0, "flag set by accepted writes");
        foreach (gains_refused[i]) begin
            write_register(4'd4, gains_refused[i]);
            expect_true(k_base == 4'd8, $sformatf("write of %0d left k_base %0d", gains_refused[i], k_base));
            expect_refused(1'b1, "refused write not flagged");
        end
        end_case();

        begin_case("refused flag sticky until cleared");
        write_register(4'd1, 8'd30);
        next_cycle(20);
        expect_refused(1'b1, "flag lost");
        write_register(4'd8, 8'h08);
        expect_refused(1'b1, "cleared by the wrong bit");
        write_register(4'd8, 8'h10);
        expect_refused(1'b0, "not cleared");
        end_case();

        // derived codes
        begin_case("icp_code over icp_base and N");
        for (int ratio = 10; ratio <= 20; ratio++) begin
            write_register(4'd1, ratio);
            for (int base = 14; base <= 24; base++) begin
                write_register(4'd3, base);
                expect_true(icp_code == pump_model(base, ratio),
                            $sformatf("icp_base %0d N %0d gave %0d, model %0d",
                                      base, ratio, icp_code, pump_model(base, ratio)));
            end
        end
        end_case();

        begin_case("tracking exponent over k_base and N");
        for (int ratio = 10; ratio <= 20; ratio++) begin
            write_register(4'd1, ratio);
            for (int base = 8; base <= 10; base++) begin
                write_register(4'd4, base);
                expect_true(k == gain_model(base, ratio),
                            $sformatf("k_base %0d N %0d gave %0d, model %0d",
                                      base, ratio, k, gain_model(base, ratio)));
            end
        end
        end_case();

        // status and readback
        begin_case("status bits follow their inputs");
        write_register(4'd8, 8'h18);
        lock = 1'b1;
        expect_read(4'd8, 8'h01);
        lock = 1'b0;
        calibration_done = 1'b1;
        expect_read(4'd8, 8'h02);
        calibration_done   = 1'b0;
        calibration_failed = 1'b1;
        expect_read(4'd8, 8'h04);
        calibration_failed = 1'b0;
        end_case();

        begin_case("loss of lock sticky until cleared");
        loss_of_lock = 1'b1;
        next_cycle();
        loss_of_lock = 1'b0;
        next_cycle(10);
        expect_read(4'd8, 8'h08);
        write_register(4'd8, 8'h10);
        expect_read(4'd8, 8'h08);
        write_register(4'd8, 8'h08);
        expect_read(4'd8, 8'h00);
        address      = 4'd8;
        write_data   = 8'h08;
        write        = 1'b1;
        loss_of_lock = 1'b1;
        next_cycle();
        write        = 1'b0;
        loss_of_lock = 1'b0;
        expect_read(4'd8, 8'h08);
        write_register(4'd8, 8'h08);
        end_case();

        begin_case("drift limit sticky until cleared");
        drift_limit = 1'b1;
        next_cycle();
        drift_limit = 1'b0;
        next_cycle(10);
        expect_read(4'd8, 8'h20);
        write_register(4'd8, 8'h08);
        expect_read(4'd8, 8'h20);
        write_register(4'd8, 8'h20);
        expect_read(4'd8, 8'h00);
        address     = 4'd8;
        write_data  = 8'h20;
        write       = 1'b1;
        drift_limit = 1'b1;
        next_cycle();
        write       = 1'b0;
        drift_limit = 1'b0;
        expect_read(4'd8, 8'h20);
        write_register(4'd8, 8'h20);
        end_case();

        begin_case("readback of band and code");
        for (int value = 0; value < 1024; value += 37) begin
            band_readback = value % 32;
            code_readback = value;
            expect_read(4'd9, value % 32);
            expect_read(4'd10, value % 256);
            expect_read(4'd11, value / 256);
        end
        end_case();

        begin_case("asynchronous reset");
        write_register(4'd1, 8'd11);
        write_register(4'd0, 8'h1C);
        @(negedge clk);
        reset_n = 1'b0;
        #1;
        expect_true(divider_ratio == 5'd20 && enable && !drift_enable && icp_code == 5'd20,
                    "outputs not reset before the next edge");
        next_cycle(2);
        reset_n = 1'b1;
        next_cycle();
        end_case();

        if (failed) $fatal(0, "register_block checks failed");
        $finish(0);
    end

    final $display("%0d passed, %0d failed", passed, failed);

endmodule
