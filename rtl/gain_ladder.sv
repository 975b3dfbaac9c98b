// ----------------------------------------------------------------------------
// gain_ladder.sv  Integral gain rungs stepped on the detector's balance
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module gain_ladder #(
    parameter int WINDOW  = 32,
    parameter int WINDOWS = 4,
    parameter int RUNGS   = 3
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       run,
    input  logic       bbpd_early,
    input  logic [3:0] k,

    output logic [3:0] exponent,
    output logic       done
);

    localparam int CYCLE_BITS  = $clog2(WINDOW);
    localparam int WINDOW_BITS = $clog2(WINDOWS + 1);
    localparam int RUNG_BITS   = $clog2(RUNGS + 1);

    // The lock detector's own bound, 8 to 24 early decisions of 32
    localparam logic [CYCLE_BITS:0] EARLY_LOW  = (CYCLE_BITS + 1)'(WINDOW / 4);
    localparam logic [CYCLE_BITS:0] EARLY_HIGH = (CYCLE_BITS + 1)'(3 * WINDOW / 4);

    // ------------------------------------------------------------ retiming
    // Sampled on the falling edge, as in integral_path, so every window counts
    // exactly the decisions that the accumulator took at the rung's gain.
    logic early;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) early <= 1'b0;
        else          early <= bbpd_early;

    // ------------------------------------------------------------ windows
    // Windows are counted whole from the start of each rung, so a rung lasts
    // at least one window and steps only at a window's end.
    logic [CYCLE_BITS-1:0]  cycle;
    logic [CYCLE_BITS:0]    early_count;
    logic [CYCLE_BITS:0]    early_total;
    logic [WINDOW_BITS-1:0] windows;
    logic [RUNG_BITS-1:0]   rung;
    logic                   window_end;
    logic                   balanced;
    logic                   last_rung;
    logic                   last_window;

    assign early_total = early_count + {{CYCLE_BITS{1'b0}}, early};
    assign window_end  = run && cycle == CYCLE_BITS'(WINDOW - 1);
    assign balanced    = early_total >= EARLY_LOW && early_total <= EARLY_HIGH;
    assign last_rung   = rung == RUNG_BITS'(RUNGS - 1);
    assign last_window = windows == WINDOW_BITS'(WINDOWS - 1);

    // A rung steps on a balanced window, or after WINDOWS windows whether or
    // not the last was balanced: the lock detector, not the ladder, judges
    // lock in tracking, and a slow limit cycle at a weak pump (the loop model
    // at ss, N = 10, icp_base 14) holds a rung unbalanced for longer.
    logic step;

    assign step = window_end && (balanced || last_window);
    assign done = step && last_rung;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            cycle       <= '0;
            early_count <= '0;
            windows     <= '0;
            rung        <= '0;
        end else if (!run) begin
            cycle       <= '0;
            early_count <= '0;
            windows     <= '0;
            rung        <= '0;
        end else if (!window_end) begin
            cycle       <= cycle + 1'b1;
            early_count <= early_total;
        end else begin
            cycle       <= '0;
            early_count <= '0;
            if (step) begin
                windows <= '0;
                if (!last_rung) rung <= rung + 1'b1;
            end else begin
                windows <= windows + 1'b1;
            end
        end

    // ------------------------------------------------------------ gain
    // 2^-4, 2^-6 and 2^-8, none slower than the tracking gain
    logic [3:0] rung_exponent;

    assign rung_exponent = 4'(4 + 2 * rung);
    assign exponent      = (rung_exponent < k) ? rung_exponent : k;

endmodule
