// ----------------------------------------------------------------------------
// drift_tracker.sv  Band steps that keep the DAC code in range
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module drift_tracker (
    input  logic                    enable,
    input  logic                    tracking,
    input  logic                    lock,
    input  logic                    search_busy,
    input  logic [4:0]              band,
    input  logic [9:0]              code,
    input  logic signed [3:0][11:0] code_jump,
    input  logic [3:0]              code_jump_valid,

    output logic                    step_down,
    output logic                    step_up,
    output logic                    jump_load,
    output logic [11:0]             jump,
    output logic                    limit
);

    // ------------------------------------------------------------ thresholds
    // A step lands the code at least 290 LSB inside the opposite threshold
    // for band steps up to 10.1%, the largest at any corner, so the loop
    // never steps back and forth. 128 LSB to each rail covers the record
    // error and the code's travel while the records are recomputed.
    localparam logic [9:0] LOW_CODE  = 10'd128;
    localparam logic [9:0] HIGH_CODE = 10'd896;

    logic active;
    logic high;
    logic low;

    assign active = enable && tracking && lock && !search_busy;
    assign high   = code >= HIGH_CODE;
    assign low    = code < LOW_CODE;

    // ------------------------------------------------------------ steps
    // Frequency falls as band rises, so a code near the top steps to the
    // faster band below it.
    assign step_down = active && high && band != 5'd0  && code_jump_valid[1];
    assign step_up   = active && low  && band != 5'd31 && code_jump_valid[2];
    assign jump_load = step_down || step_up;
    assign jump      = step_down ? code_jump[1] : code_jump[2];

    // At band 0 or 31, or past the recorded neighbours, no step is possible.
    assign limit = active && ((high && !step_down) || (low && !step_up));

endmodule
