// ----------------------------------------------------------------------------
// lock_detector.sv  Lock and loss-of-lock decisions
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module lock_detector (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        enable,
    input  logic        bbpd_early,
    input  logic [9:0]  code,

    output logic        count_start,
    output logic [8:0]  count_window,
    input  logic        count_busy,
    input  logic        count_done,
    input  logic        count_timeout,
    input  logic [15:0] count_value,
    input  logic        fb_fault,

    output logic        lock,
    output logic        loss_of_lock
);

    localparam logic [5:0]  EARLY_LOW   = 6'd8;
    localparam logic [5:0]  EARLY_HIGH  = 6'd24;
    localparam logic [3:0]  WINDOWS     = 4'd8;
    localparam logic [8:0]  FB_WINDOW   = 9'd256;
    localparam logic [15:0] FB_EXPECTED = 16'd256;
    localparam logic [15:0] FB_MARGIN   = 16'd2;

    // ------------------------------------------------------------ retiming
    // Sampled on the falling edge for the same reason as in integral_path.
    logic early;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) early <= 1'b0;
        else          early <= bbpd_early;

    // ------------------------------------------------------------ windows
    logic       at_rail;
    logic [4:0] cycle;
    logic [5:0] early_count;
    logic       rail_touched;
    logic       rail_held;
    logic [3:0] good_windows;
    logic [5:0] early_total;
    logic       window_end;
    logic       balanced;

    assign at_rail     = code == 10'd0 || code == 10'd1023;
    assign window_end  = &cycle;
    assign early_total = early_count + {5'd0, early};
    assign balanced    = early_total >= EARLY_LOW && early_total <= EARLY_HIGH;

    // ------------------------------------------------------------ frequency check
    logic        counting;
    logic [15:0] fb_error;
    logic        fb_wrong;

    assign fb_error = (count_value > FB_EXPECTED) ? count_value - FB_EXPECTED
                                                  : FB_EXPECTED - count_value;
    assign fb_wrong = counting && (count_timeout || (count_done && fb_error > FB_MARGIN));

    assign count_window = FB_WINDOW;

    // ------------------------------------------------------------ decisions
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            cycle        <= '0;
            early_count  <= '0;
            rail_touched <= 1'b0;
            rail_held    <= 1'b1;
            good_windows <= '0;
            counting     <= 1'b0;
            count_start  <= 1'b0;
            lock         <= 1'b0;
            loss_of_lock <= 1'b0;
        end else begin
            count_start  <= 1'b0;
            loss_of_lock <= 1'b0;

            if (!enable) begin
                cycle        <= '0;
                early_count  <= '0;
                rail_touched <= 1'b0;
                rail_held    <= 1'b1;
                good_windows <= '0;
                counting     <= 1'b0;
                lock         <= 1'b0;
            end else begin
                cycle <= cycle + 1'b1;

                if (window_end) begin
                    early_count  <= '0;
                    rail_touched <= 1'b0;
                    rail_held    <= 1'b1;
                end else begin
                    early_count  <= early_total;
                    rail_touched <= rail_touched || at_rail;
                    rail_held    <= rail_held && at_rail;
                end

                if (!lock) begin
                    if (window_end) begin
                        if (balanced && !rail_touched && !at_rail) begin
                            if (good_windows == WINDOWS - 1'b1) lock <= 1'b1;
                            good_windows <= good_windows + 1'b1;
                        end else begin
                            good_windows <= '0;
                        end
                    end
                end else begin
                    // A count already under way when lock was lost is
                    // dropped by the enable going low, never judged.
                    if (!counting && !count_busy) begin
                        count_start <= 1'b1;
                        counting    <= 1'b1;
                    end
                    if (count_done || count_timeout) counting <= 1'b0;

                    if (fb_wrong || fb_fault || (window_end && rail_held && at_rail)) begin
                        lock         <= 1'b0;
                        loss_of_lock <= 1'b1;
                        good_windows <= '0;
                    end
                end
            end
        end

endmodule
