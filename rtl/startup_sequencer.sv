// ----------------------------------------------------------------------------
// startup_sequencer.sv  Start-up, loop closing and restarts
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module startup_sequencer #(
    parameter int BIAS_CYCLES    = 250,
    parameter int CLOSE_SETTLE   = 8,
    parameter int CLOSE_LIMIT    = 1024,
    parameter int ACQUIRE_LIMIT  = 2048,
    parameter int STEP_SETTLE    = 192,
    parameter int TRIAL_CYCLES   = 64,
    parameter int TRIAL_RUNG     = 64,
    parameter int CHECK_CYCLES   = 320,
    // Launches that end before lock is shown, of any cause. Every start of
    // the logic bench locks at its first launch, so four leave three more
    // for a start that is upset, and a wrong band override (band 16, code 480
    // at N = 20) is still flagged within 23 us.
    parameter int LAUNCH_LIMIT   = 4
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        enable,
    input  logic        restart,
    input  logic        fb,
    input  logic        code_override_enable,
    input  logic        bbpd_early,
    input  logic [3:0]  k,

    output logic        search_start,
    output logic        search_abort,
    input  logic        search_done,
    input  logic        search_failed,
    input  logic        search_busy,
    input  logic [9:0]  search_code,
    input  logic [1:0]  neighbour_valid,

    input  logic        lock,
    input  logic        loss_of_lock,
    input  logic        band_step,
    output logic        trial_down,
    output logic        trial_up,
    input  logic [11:0] loop_code,
    output logic [9:0]  settled_code,
    output logic        step_settled,
    output logic        detector_enable,
    output logic        lock_enable,

    output logic        pump_enable,
    output logic        hold,
    output logic        tracking,
    output logic        loop_tracking,
    output logic        gain_override,
    output logic [3:0]  gain_exponent,
    output logic        code_load,
    output logic [9:0]  code_value,

    output logic        calibration_done,
    output logic        calibration_failed,
    output logic        acquisition_timeout
);

    localparam logic [9:0] MID_CODE     = 10'd512;
    localparam logic [9:0] CLOSE_MARGIN = 10'd32;
    localparam logic [3:0] SETTLE_GAIN  = 4'd2;

    typedef enum logic [3:0] {OFF, BIAS, LAUNCH, SEARCH, CLOSE, ACQUIRE, CHECK, TRIAL_SETTLE, TRIAL_WAIT,
                              LADDER, TRACK, RESETTLE, FAILED} state_t;

    state_t      state;
    logic [11:0] timer;
    logic [2:0]  trial;
    logic        rung;
    logic        ladder_shown;
    logic [2:0]  launches;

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

    // ------------------------------------------------------------ settled code
    // While the loop settles after a step, the code (two fraction bits) is
    // averaged over 64-cycle windows. The settled code is the last window's
    // mean. After a drift step the code also follows the drift, so the mean
    // is carried back to the step along the slope of the last two windows,
    // whose centres lie 2.5 and 1.5 windows after it.
    logic        settling;
    logic [7:0]  settle_count;
    logic [17:0] window_sum;
    logic [17:0] window_total;
    logic [11:0] mean_last;
    logic [11:0] mean_before;
    logic        window_end;

    // A trial step jumps the accumulator one edge after the request, so the
    // request cycle is left out.
    assign settling     = (state == TRIAL_SETTLE && !trial_up && !trial_down) || state == RESETTLE;
    assign window_total = window_sum + {6'd0, loop_code};
    assign window_end   = &settle_count[5:0];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            settle_count <= '0;
            window_sum   <= '0;
            mean_last    <= '0;
            mean_before  <= '0;
        end else if (!settling) begin
            settle_count <= '0;
            window_sum   <= '0;
        end else begin
            settle_count <= settle_count + 1'b1;
            if (window_end) begin
                window_sum  <= '0;
                mean_before <= mean_last;
                mean_last   <= window_total[17:6];
            end else begin
                window_sum <= window_total;
            end
        end

    logic signed [14:0] slope;
    logic signed [14:0] carried;
    logic signed [14:0] carried_rounded;
    logic [9:0]         carried_code;
    logic [9:0]         last_code;

    assign slope           = $signed({3'b000, mean_last}) - $signed({3'b000, mean_before});
    assign carried         = $signed({3'b000, mean_last}) - (slope <<< 1) - (slope >>> 1);
    assign carried_rounded = (carried + 15'sd2) >>> 2;
    assign carried_code    = (carried_rounded < 0)        ? 10'd0
                           : (carried_rounded > 15'sd1023) ? 10'd1023
                           :                                 carried_rounded[9:0];
    assign last_code       = (mean_last > 12'hffd) ? 10'd1023 : 10'(({1'b0, mean_last} + 13'd2) >> 2);

    // ------------------------------------------------------------ trial steps
    // Before lock is declared the loop steps to each neighbour band and back,
    // and each step's record is learned from the settled codes. The trial
    // index runs from the settled start (0) through B+1 (1), back (2), B-1
    // (3) and back (4). A step out uses a counted record, so its first window
    // runs at 1 LSB a cycle to take up the record's error.
    task automatic settle_trial(input logic [2:0] next, input logic up, input logic with_rung);
        trial      <= next;
        trial_up   <= up;
        trial_down <= !up;
        rung       <= with_rung;
        state      <= TRIAL_SETTLE;
    endtask

    // At 2^-2 LSB a cycle the accumulator dithers by about half an LSB, which
    // a tracking gain of 2^-10 would hold as a phase offset for microseconds.
    // The gain therefore climbs through 2^-4, 2^-6 and 2^-8 on the way to
    // tracking, each rung held until the detector's window is balanced or
    // for at most four windows (rtl/gain_ladder.sv).
    task automatic climb(input logic shown);
        ladder_shown <= shown;
        state        <= LADDER;
    endtask

    // ------------------------------------------------------------ launch bound
    // Every launch that ends before lock is shown counts, whatever its cause.
    // A loss after lock was shown starts a new calibration with a fresh count.
    task automatic relaunch(input logic counted);
        if (counted && launches >= 3'(LAUNCH_LIMIT)) begin
            calibration_done   <= 1'b0;
            calibration_failed <= 1'b1;
            state              <= FAILED;
        end else begin
            launches <= counted ? launches + 1'b1 : 3'd1;
            state    <= LAUNCH;
        end
    endtask

    // ------------------------------------------------------------ gain ladder
    logic [3:0] ladder_exponent;
    logic       ladder_done;

    gain_ladder ladder (
        .clk        (clk),
        .reset_n    (reset_n),
        .run        (state == LADDER),
        .bbpd_early (bbpd_early),
        .k          (k),
        .exponent   (ladder_exponent),
        .done       (ladder_done)
    );

    // ------------------------------------------------------------ states
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state               <= OFF;
            timer               <= '0;
            trial               <= '0;
            rung                <= 1'b0;
            ladder_shown        <= 1'b0;
            launches            <= 3'd1;
            trial_up            <= 1'b0;
            trial_down          <= 1'b0;
            settled_code        <= MID_CODE;
            step_settled        <= 1'b0;
            calibration_done    <= 1'b0;
            calibration_failed  <= 1'b0;
            acquisition_timeout <= 1'b0;
        end else begin
            acquisition_timeout <= 1'b0;
            trial_up            <= 1'b0;
            trial_down          <= 1'b0;
            step_settled        <= 1'b0;

            if (!enable) begin
                state              <= OFF;
                calibration_done   <= 1'b0;
                calibration_failed <= 1'b0;
            end else if (restart && state != OFF && state != BIAS) begin
                state              <= LAUNCH;
                launches           <= 3'd1;
                calibration_done   <= 1'b0;
                calibration_failed <= 1'b0;
            end else case (state)
                OFF: begin
                    timer    <= 12'(BIAS_CYCLES - 1);
                    launches <= 3'd1;
                    state    <= BIAS;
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
                // lock and starts the search again. With the code override
                // the search has not checked the frequency, so the detector's
                // first fb count is awaited before the trial steps.
                ACQUIRE:
                    if (lock && code_override_enable) begin
                        timer <= 12'(CHECK_CYCLES - 1);
                        state <= CHECK;
                    end else if (lock) begin
                        trial <= 3'd0;
                        rung  <= 1'b0;
                        state <= TRIAL_SETTLE;
                    end else if (timer == 0) begin
                        acquisition_timeout <= 1'b1;
                        relaunch(1'b1);
                    end else begin
                        timer <= timer - 1'b1;
                    end

                // The count opens one cycle after lock and closes within
                // 256 + 32 cycles, and a wrong count drops lock.
                CHECK:
                    if (loss_of_lock || !lock) begin
                        relaunch(1'b1);
                    end else if (timer == 0) begin
                        trial <= 3'd0;
                        rung  <= 1'b0;
                        state <= TRIAL_SETTLE;
                    end else begin
                        timer <= timer - 1'b1;
                    end

                TRIAL_SETTLE:
                    if (loss_of_lock) begin
                        relaunch(1'b1);
                    end else if (settle_count == 8'(rung ? TRIAL_RUNG + 2 * TRIAL_CYCLES : TRIAL_CYCLES)) begin
                        settled_code <= last_code;
                        step_settled <= trial != 3'd0;
                        timer        <= 12'd3;
                        state        <= TRIAL_WAIT;
                    end

                // The search takes the record over in the new band and then
                // learns the record of the band left, and is busy meanwhile.
                TRIAL_WAIT:
                    if (loss_of_lock) begin
                        relaunch(1'b1);
                    end else if (timer != 0) begin
                        timer <= timer - 1'b1;
                    end else if (!search_busy) begin
                        case (trial)
                            3'd0:
                                if (neighbour_valid[1])      settle_trial(3'd1, 1'b1, 1'b1);
                                else if (neighbour_valid[0]) settle_trial(3'd3, 1'b0, 1'b1);
                                else                         climb(1'b0);
                            3'd1:
                                if (neighbour_valid[0])      settle_trial(3'd2, 1'b0, 1'b0);
                                else                         climb(1'b0);
                            3'd2:
                                if (neighbour_valid[0])      settle_trial(3'd3, 1'b0, 1'b1);
                                else                         climb(1'b0);
                            3'd3:
                                if (neighbour_valid[1])      settle_trial(3'd4, 1'b1, 1'b0);
                                else                         climb(1'b0);
                            default:                         climb(1'b0);
                        endcase
                    end

                LADDER:
                    if (loss_of_lock) begin
                        relaunch(!ladder_shown);
                    end else if (ladder_done) begin
                        state <= TRACK;
                    end

                // After a drift step the loop settles for three windows at
                // the settling gain and climbs back to the tracking gain.
                TRACK:
                    if (loss_of_lock) begin
                        relaunch(1'b0);
                    end else if (band_step) begin
                        rung  <= 1'b0;
                        state <= RESETTLE;
                    end

                RESETTLE:
                    if (loss_of_lock) begin
                        relaunch(1'b0);
                    end else if (settle_count == 8'(STEP_SETTLE)) begin
                        settled_code <= carried_code;
                        step_settled <= 1'b1;
                        climb(1'b1);
                    end

                FAILED: ;

                default: state <= OFF;
            endcase
        end

    // ------------------------------------------------------------ outputs
    logic closed;

    assign closed          = state == TRIAL_SETTLE || state == TRIAL_WAIT || state == LADDER || state == TRACK
                          || state == RESETTLE;
    assign search_start    = state == LAUNCH;
    assign search_abort    = !enable || restart || (closed && loss_of_lock);
    assign detector_enable = state == ACQUIRE || state == CHECK || closed;
    assign lock_enable     = state == TRACK || state == RESETTLE || (state == LADDER && ladder_shown);
    assign tracking        = state == TRACK;
    assign loop_tracking   = closed;
    assign gain_override   = closed && state != TRACK;
    assign gain_exponent   = (state == LADDER)                                    ? ladder_exponent
                           : (settling && rung && settle_count < 8'(TRIAL_RUNG)) ? 4'd0
                           :                                                       SETTLE_GAIN;
    assign hold            = state == FAILED;
    assign code_load       = state == OFF || state == BIAS || state == LAUNCH
                          || state == SEARCH || state == CLOSE;
    assign code_value      = (state == CLOSE)                      ? closing_code
                           : (state == LAUNCH || state == SEARCH)  ? search_code
                           :                                         MID_CODE;

    // The pump changes state on the falling edge of ref, when no pump pulse
    // from a rising edge can be in flight.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) pump_enable <= 1'b0;
        else          pump_enable <= detector_enable;

endmodule
