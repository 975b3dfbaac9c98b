// ----------------------------------------------------------------------------
// frequency_counter.sv  Edge count of a foreign clock over a window
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module frequency_counter #(
    parameter int WIDTH   = 16,
    parameter int TIMEOUT = 32
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic             counted_clk,
    input  logic             start,
    input  logic [8:0]       window_cycles,
    output logic             busy,
    output logic             done,
    output logic             timeout,
    output logic [WIDTH-1:0] count
);

    // ============================================================ counted domain
    // The counter is never cleared. The reference side reads it before the
    // window opens and after it closes, when it is still in both cases, and
    // takes the difference, so no clear has to cross into this domain.
    logic             window;
    logic [1:0]       window_sync;
    logic             window_late;
    logic             done_toggle;
    logic [WIDTH-1:0] edges;

    always_ff @(posedge counted_clk or negedge reset_n)
        if (!reset_n) begin
            window_sync <= 2'b00;
            window_late <= 1'b0;
            done_toggle <= 1'b0;
        end else begin
            window_sync <= {window_sync[0], window};
            window_late <= window_sync[1];
            if (window_late && !window_sync[1]) done_toggle <= ~done_toggle;
        end

    always_ff @(posedge counted_clk or negedge reset_n)
        if (!reset_n)            edges <= '0;
        else if (window_sync[1]) edges <= edges + 1'b1;

    // ============================================================ reference domain
    typedef enum logic [1:0] {IDLE, OPEN, CLOSING} phase_t;

    phase_t           phase;
    logic [2:0]       done_sync;
    logic             done_seen;
    logic [8:0]       cycles;
    logic [WIDTH-1:0] first;

    assign done_seen = done_sync[2] != done_sync[1];
    assign busy      = phase != IDLE;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            done_sync <= 3'b000;
            phase     <= IDLE;
            window    <= 1'b0;
            cycles    <= '0;
            first     <= '0;
            count     <= '0;
            done      <= 1'b0;
            timeout   <= 1'b0;
        end else begin
            done_sync <= {done_sync[1:0], done_toggle};
            done      <= 1'b0;
            timeout   <= 1'b0;

            case (phase)
                IDLE:
                    if (start) begin
                        first  <= edges;
                        window <= 1'b1;
                        cycles <= window_cycles - 1'b1;
                        phase  <= OPEN;
                    end

                OPEN:
                    if (cycles == 0) begin
                        window <= 1'b0;
                        cycles <= 9'(TIMEOUT);
                        phase  <= CLOSING;
                    end else begin
                        cycles <= cycles - 1'b1;
                    end

                // A counted clock that never runs, such as a ring latched at
                // power-up, gives no done toggle, so the wait is bounded.
                CLOSING:
                    if (done_seen) begin
                        count <= edges - first;
                        done  <= 1'b1;
                        phase <= IDLE;
                    end else if (cycles == 0) begin
                        timeout <= 1'b1;
                        phase   <= IDLE;
                    end else begin
                        cycles <= cycles - 1'b1;
                    end

                default: phase <= IDLE;
            endcase
        end

endmodule
