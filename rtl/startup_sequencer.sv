// ----------------------------------------------------------------------------
// startup_sequencer.sv  Start-up, loop closing and restarts
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module startup_sequencer #(
    parameter int BIAS_CYCLES    = 250,
    parameter int CLOSE_SETTLE   = 8,
    parameter int CLOSE_LIMIT    = 1024,
    parameter int ACQUIRE_LIMIT  = 2048,
    parameter int STEP_SETTLE    = 192
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       restart,
    input  logic       fb,

    output logic       search_start,
    output logic       search_abort,
    input  logic       search_done,
    input  logic       search_failed,
    input  logic [9:0] search_code,

    input  logic       lock,
    input  logic       loss_of_lock,
    input  logic       band_step,
    output logic       step_settled,
    output logic       detector_enable,

    output logic       pump_enable,
    output logic       hold,
    output logic       tracking,
    output logic       code_load,
    output logic [9:0] code_value,

    output logic       calibration_done,
    output logic       calibration_failed,
    output logic       acquisition_timeout
);

    localparam logic [9:0] MID_CODE      = 10'd512;
    localparam logic [9:0] CLOSE_MARGIN  = 10'd32;

    typedef enum logic [3:0] {OFF, BIAS, LAUNCH, SEARCH, CLOSE, ACQUIRE, TRACK, RESETTLE, FAILED} state_t;

    state_t      state;
    logic [11:0] timer;
    logic [1:0]  settled_delay;

    // ------------------------------------------------------------ fb edges
    // fb toggles a flop in its own domain, and a change of the synchronised
    // toggle between two reference edges marks an fb edge in that interval.
    logic       fb_toggle;
    logic [2:0] fb_sync;
    logic       fb_edge_seen;

    always_ff @(posedge fb or negedge reset_n)
        if (!reset_n) fb_toggle <= 1'b0;
        else          fb_toggle <= ~fb_toggle;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) fb_sync <= 3'b000;
        else          fb_sync <= {fb_sync[1:0], fb_toggle};

    assign fb_edge_seen = fb_sync[2] != fb_sync[1];

    // ------------------------------------------------------------ closing code
    // The loop closes from 32 LSB below the search result. The ring then runs
    // slow, so a reference interval without an fb edge comes within about
    // 1 us, and the pump starts with the detector one edge in step.
    logic [9:0] closing_code;

    assign closing_code = (search_code > CLOSE_MARGIN) ? search_code - CLOSE_MARGIN : 10'd0;

    // ------------------------------------------------------------ states
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state               <= OFF;
            timer               <= '0;
            calibration_done    <= 1'b0;
            calibration_failed  <= 1'b0;
            acquisition_timeout <= 1'b0;
        end else begin
            acquisition_timeout <= 1'b0;

            if (!enable) begin
                state              <= OFF;
                calibration_done   <= 1'b0;
                calibration_failed <= 1'b0;
            end else if (restart && state != OFF && state != BIAS) begin
                state              <= LAUNCH;
                calibration_done   <= 1'b0;
                calibration_failed <= 1'b0;
            end else case (state)
                OFF: begin
                    timer <= 12'(BIAS_CYCLES - 1);
                    state <= BIAS;
                end

                BIAS:
                    if (timer == 0) state <= LAUNCH;
                    else            timer <= timer - 1'b1;

                LAUNCH: state <= SEARCH;

                SEARCH:
                    if (search_failed) begin
                        calibration_failed <= 1'b1;
                        state              <= FAILED;
                    end else if (search_done) begin
                        calibration_done <= 1'b1;
                        timer            <= 12'(CLOSE_LIMIT - 1);
                        state            <= CLOSE;
                    end

                CLOSE:
                    if (timer < 12'(CLOSE_LIMIT - CLOSE_SETTLE) && !fb_edge_seen) begin
                        timer <= 12'(ACQUIRE_LIMIT - 1);
                        state <= ACQUIRE;
                    end else if (timer == 0) begin
                        calibration_failed <= 1'b1;
                        state              <= FAILED;
                    end else begin
                        timer <= timer - 1'b1;
                    end

                // An acquisition that never locks is handled as a loss of
                // lock and starts the search again.
                ACQUIRE:
                    if (lock) begin
                        state <= TRACK;
                    end else if (timer == 0) begin
                        acquisition_timeout <= 1'b1;
                        state               <= LAUNCH;
                    end else begin
                        timer <= timer - 1'b1;
                    end

                // After a band step the loop runs at the acquisition gain
                // for three 64-cycle windows, and tracking resumes from the
                // last window's mean, the settled code of the new band.
                TRACK:
                    if (loss_of_lock) begin
                        state <= LAUNCH;
                    end else if (band_step) begin
                        timer <= 12'(STEP_SETTLE - 1);
                        state <= RESETTLE;
                    end

                RESETTLE:
                    if (loss_of_lock)    state <= LAUNCH;
                    else if (timer == 0) state <= TRACK;
                    else                 timer <= timer - 1'b1;

                FAILED: ;

                default: state <= OFF;
            endcase
        end

    // ------------------------------------------------------------ outputs
    assign search_start    = state == LAUNCH;
    assign search_abort    = !enable || restart || ((state == TRACK || state == RESETTLE) && loss_of_lock);
    assign detector_enable = state == ACQUIRE || state == TRACK || state == RESETTLE;
    assign tracking        = state == TRACK;
    assign hold            = state == FAILED;
    assign code_load       = state == OFF || state == BIAS || state == LAUNCH
                          || state == SEARCH || state == CLOSE;
    assign code_value      = (state == CLOSE)                      ? closing_code
                           : (state == LAUNCH || state == SEARCH)  ? search_code
                           :                                         MID_CODE;

    // The accumulator takes the window mean on the first tracking edge, so
    // the settled code is out two edges after the state returns to TRACK.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) settled_delay <= 2'b00;
        else          settled_delay <= {settled_delay[0], state == RESETTLE && timer == 0 && !loss_of_lock
                                                          && enable && !restart};

    assign step_settled = settled_delay[1];

    // The pump changes state on the falling edge of ref, when no pump pulse
    // from a rising edge can be in flight.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) pump_enable <= 1'b0;
        else          pump_enable <= detector_enable;

endmodule
