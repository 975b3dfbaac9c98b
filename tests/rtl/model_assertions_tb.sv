// ----------------------------------------------------------------------------
// model_assertions_tb.sv  Each model assertion fires on its own fault
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module model_assertions_tb;

    import model_parameters::*;

    logic       ref_clk = 1'b0;
    logic       reset_n = 1'b1;
    logic [7:0] read_data;
    logic       lock;
    logic       clk_out;

    clock_generator_model model (
        .ref_clk    (ref_clk),
        .reset_n    (reset_n),
        .address    (4'd8),
        .write_data (8'd0),
        .write      (1'b0),
        .read_data  (read_data),
        .lock       (lock),
        .clk_out    (clk_out),
        .latched    (1'b0),
        .drift      (0.0)
    );

    always #2000 ref_clk = ~ref_clk;

    // in the order of the model's assertion list
    localparam int UNKNOWN_OUTPUT           = 0;
    localparam int ICP_RANGE                = 1;
    localparam int CODE_WRAP                = 2;
    localparam int BAND_OUTSIDE_CALIBRATION = 3;
    localparam int PUMP_BEFORE_CALIBRATION  = 4;
    localparam int LOCK_WITHOUT_PUMP        = 5;

    int failures = 0;
    int counts_before [6];

    // Changes are made on the falling edge, so the model samples them at the
    // next rising edge.
    task automatic step(input int count);
        repeat (count) @(negedge ref_clk);
    endtask

    task automatic snapshot();
        foreach (counts_before[i]) counts_before[i] = model.failures[i];
    endtask

    // only the named assertion may have fired since the snapshot
    task automatic expect_only(input int which, input string name);
        bit passed;
        step(2);
        passed = 1'b1;
        foreach (counts_before[i]) begin
            if (i == which && model.failures[i] == counts_before[i]) passed = 1'b0;
            if (i != which && which >= 0 && model.failures[i] != counts_before[i]) passed = 1'b0;
            if (which < 0 && model.failures[i] != counts_before[i]) passed = 1'b0;
        end
        $display("check %s %s", name, passed ? "pass" : "fail");
        if (!passed) failures++;
    endtask

    initial begin
        string path;
        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters=FILE");
        load(path);

        reset_n = 1'b0;
        step(3);
        reset_n = 1'b1;
        step(3);

        // calibration then a running loop, no assertion
        snapshot();
        model.logic_core.status      = 8'b0000_0010;
        step(1);
        model.logic_core.pump_enable = 1'b1;
        repeat (8) begin
            step(1);
            model.logic_core.code = model.logic_core.code + 1;
        end
        model.logic_core.lock = 1'b1;
        step(4);
        expect_only(-1, "clean_loop");

        // faults, each set and cleared again
        snapshot();
        model.logic_core.code = 1023;
        step(1);
        model.logic_core.code = 0;
        expect_only(CODE_WRAP, "code_wrap");
        model.logic_core.code = 512;
        step(2);

        snapshot();
        model.logic_core.icp_code = 5'd0;
        expect_only(ICP_RANGE, "icp_range");
        model.logic_core.icp_code = 5'd20;

        snapshot();
        model.logic_core.output_select = 2'bx0;
        expect_only(UNKNOWN_OUTPUT, "unknown_output");
        model.logic_core.output_select = 2'd0;

        snapshot();
        model.logic_core.band = 5'd18;
        expect_only(BAND_OUTSIDE_CALIBRATION, "band_outside_calibration");

        snapshot();
        model.logic_core.band = 5'd19;
        model.logic_core.code = 512 + 100;
        expect_only(-1, "drift_tracking_step");

        snapshot();
        model.logic_core.status = 8'b0000_0000;
        expect_only(PUMP_BEFORE_CALIBRATION, "pump_before_calibration");
        model.logic_core.status = 8'b0000_0010;

        snapshot();
        model.logic_core.pump_enable = 1'b0;
        expect_only(LOCK_WITHOUT_PUMP, "lock_without_pump");

        $display("done, %0d checks failed", failures);
        $finish;
    end

endmodule
