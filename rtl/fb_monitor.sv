// ----------------------------------------------------------------------------
// fb_monitor.sv  fb edge check and reference watchdog
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module fb_monitor #(
    parameter int WATCHDOG_EDGES = 4
) (
    input  logic ref_clk,
    input  logic fb,
    input  logic reset_n,
    output logic fault,
    output logic reference_lost
);

    // ------------------------------------------------------------ edge counts
    // Both counts are two-bit Gray codes, so a sample taken while a count
    // changes reads either the old or the new value.
    logic [1:0] fb_gray;
    logic [1:0] ref_gray;

    always_ff @(posedge fb or negedge reset_n)
        if (!reset_n) fb_gray <= 2'b00;
        else          fb_gray <= {fb_gray[0], ~fb_gray[1]};

    // ------------------------------------------------------------ fb edges a reference period
    // In lock the fb edges fall next to the rising edges of ref, where a
    // sample would read 0 and 2 edges in turn. The count is therefore sampled
    // on the falling edge of ref, about 2 ns from them.
    logic [1:0] fb_meta;
    logic [1:0] fb_sampled;
    logic [1:0] fb_previous;
    logic       edge_error;

    always_ff @(negedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            fb_meta     <= 2'b00;
            fb_sampled  <= 2'b00;
            fb_previous <= 2'b00;
        end else begin
            fb_meta     <= fb_gray;
            fb_sampled  <= fb_meta;
            fb_previous <= fb_sampled;
        end

    assign edge_error = fb_sampled != {fb_previous[0], ~fb_previous[1]};

    // ------------------------------------------------------------ reference domain
    logic [1:0] lost_sync;
    logic       acknowledge;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            ref_gray    <= 2'b00;
            lost_sync   <= 2'b00;
            acknowledge <= 1'b0;
        end else begin
            ref_gray    <= {ref_gray[0], ~ref_gray[1]};
            lost_sync   <= {lost_sync[0], reference_lost};
            acknowledge <= lost_sync[1];
        end

    assign fault = edge_error || lost_sync[1];

    // ------------------------------------------------------------ watchdog
    // The watchdog trips on the fourth fb edge in a row that finds the
    // reference count unchanged. In lock an fb edge can read the count as it
    // changes and take the old value, but never twice in a row. Before lock
    // fb can run up to about four times faster than ref, and a trip there
    // only holds down a lock that is already low. The flag holds until the
    // reference domain has seen it, so lock cannot rise again before the
    // detector has dropped it.
    logic [1:0] ref_meta;
    logic [1:0] ref_seen;
    logic [1:0] ref_previous;
    logic [1:0] acknowledge_sync;
    logic [2:0] quiet_edges;
    logic       quiet;

    assign quiet = ref_seen == ref_previous;

    always_ff @(posedge fb or negedge reset_n)
        if (!reset_n) begin
            ref_meta         <= 2'b00;
            ref_seen         <= 2'b00;
            ref_previous     <= 2'b00;
            acknowledge_sync <= 2'b00;
            quiet_edges      <= '0;
            reference_lost   <= 1'b0;
        end else begin
            ref_meta         <= ref_gray;
            ref_seen         <= ref_meta;
            ref_previous     <= ref_seen;
            acknowledge_sync <= {acknowledge_sync[0], acknowledge};

            if (!quiet)                                  quiet_edges <= '0;
            else if (quiet_edges != 3'(WATCHDOG_EDGES)) quiet_edges <= quiet_edges + 1'b1;

            if (acknowledge_sync[1])                                 reference_lost <= 1'b0;
            else if (quiet && quiet_edges >= 3'(WATCHDOG_EDGES - 1)) reference_lost <= 1'b1;
        end

endmodule
