// ----------------------------------------------------------------------------
// clock_generator_logic.sv  Logic of the clock generator
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module clock_generator_logic (
    input  logic        ref_clk,
    input  logic        reset_n,
    input  logic [3:0]  address,
    input  logic [7:0]  write_data,
    input  logic        write,
    output logic [7:0]  read_data,
    output logic        lock,
    input  logic        bbpd_early,
    input  logic        fb,
    output logic [4:0]  band,
    output logic [62:0] dac_thermometer,
    output logic [3:0]  dac_binary,
    output logic [4:0]  icp_code,
    output logic        pump_enable,
    output logic [4:0]  divider_ratio,
    output logic [1:0]  output_select
);

    // ------------------------------------------------------------ reset
    logic [1:0] reset_sync;
    logic       rst_n;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) reset_sync <= 2'b00;
        else          reset_sync <= {reset_sync[0], 1'b1};

    assign rst_n = reset_sync[1];

    // ------------------------------------------------------------ registers
    logic       enable;
    logic       drift_enable;
    logic       band_override_enable;
    logic       code_override_enable;
    logic [4:0] band_override;
    logic [9:0] code_override;
    logic [4:0] icp_base;
    logic [3:0] k_base;
    logic [3:0] k;
    logic       restart;
    logic       calibration_done;
    logic       calibration_failed;
    logic       loss_of_lock;
    logic       acquisition_timeout;
    logic [9:0] dac_code;
    logic       drift_limit;

    register_block registers (
        .clk                  (ref_clk),
        .reset_n              (rst_n),
        .address              (address),
        .write_data           (write_data),
        .write                (write),
        .read_data            (read_data),
        .lock                 (lock),
        .calibration_done     (calibration_done),
        .calibration_failed   (calibration_failed),
        .loss_of_lock         (loss_of_lock || acquisition_timeout),
        .drift_limit          (drift_limit),
        .band_readback        (band),
        .code_readback        (dac_code),
        .enable               (enable),
        .drift_enable         (drift_enable),
        .band_override_enable (band_override_enable),
        .code_override_enable (code_override_enable),
        .band_override        (band_override),
        .code_override        (code_override),
        .divider_ratio        (divider_ratio),
        .output_select        (output_select),
        .icp_base             (icp_base),
        .k_base               (k_base),
        .icp_code             (icp_code),
        .k                    (k),
        .restart              (restart)
    );

    // ------------------------------------------------------------ search counter
    // The search has its own counter of fb, so a restart never waits on the
    // lock detector's count.
    logic        search_count_start;
    logic [8:0]  search_count_window;
    logic        search_count_busy;
    logic        search_count_done;
    logic        search_count_timeout;
    logic [15:0] search_count;

    frequency_counter search_counter (
        .clk           (ref_clk),
        .reset_n       (rst_n),
        .counted_clk   (fb),
        .start         (search_count_start),
        .window_cycles (search_count_window),
        .busy          (search_count_busy),
        .done          (search_count_done),
        .timeout       (search_count_timeout),
        .count         (search_count)
    );

    // ------------------------------------------------------------ band search
    logic                    search_start;
    logic                    search_abort;
    logic                    search_busy;
    logic                    search_done;
    logic                    search_failed;
    logic [9:0]              search_code;
    logic signed [3:0][11:0] code_jump;
    logic [3:0]              code_jump_valid;
    logic                    step_down;
    logic                    step_up;
    logic                    band_step_down;
    logic                    band_step_up;
    logic                    band_step_trial;
    logic                    step_settled;
    logic [9:0]              settled_code;
    logic [19:0]             accumulator;

    band_search search (
        .clk                  (ref_clk),
        .reset_n              (rst_n),
        .start                (search_start),
        .abort                (search_abort),
        .band_override_enable (band_override_enable),
        .band_override        (band_override),
        .code_override_enable (code_override_enable),
        .code_override        (code_override),
        .step_down            (band_step_down),
        .step_up              (band_step_up),
        .step_trial           (band_step_trial),
        .jump_code            (accumulator[19:10]),
        .settled_code         (settled_code),
        .step_settled         (step_settled),
        .count_start          (search_count_start),
        .count_window         (search_count_window),
        .count_busy           (search_count_busy),
        .count_done           (search_count_done),
        .count_timeout        (search_count_timeout),
        .count_value          (search_count),
        .band                 (band),
        .code                 (search_code),
        .busy                 (search_busy),
        .done                 (search_done),
        .failed               (search_failed),
        .code_jump            (code_jump),
        .code_jump_valid      (code_jump_valid)
    );

    // ------------------------------------------------------------ fb counter
    logic        fb_count_start;
    logic [8:0]  fb_count_window;
    logic        fb_count_busy;
    logic        fb_count_done;
    logic        fb_count_timeout;
    logic [15:0] fb_count;

    frequency_counter fb_counter (
        .clk           (ref_clk),
        .reset_n       (rst_n),
        .counted_clk   (fb),
        .start         (fb_count_start),
        .window_cycles (fb_count_window),
        .busy          (fb_count_busy),
        .done          (fb_count_done),
        .timeout       (fb_count_timeout),
        .count         (fb_count)
    );

    // ------------------------------------------------------------ fb monitor
    logic fb_fault;
    logic reference_lost;

    fb_monitor monitor (
        .ref_clk        (ref_clk),
        .fb             (fb),
        .reset_n        (rst_n),
        .fault          (fb_fault),
        .reference_lost (reference_lost)
    );

    // ------------------------------------------------------------ lock detector
    // Lock is shown once the trial steps of the calibration are over. The
    // watchdog's flag drops the lock output at once while ref is stopped.
    // The drift tracker takes the lock before that gate, because the flag
    // changes with fb.
    logic detector_enable;
    logic detector_lock;
    logic lock_enable;
    logic lock_shown;

    assign lock_shown = detector_lock && lock_enable;
    assign lock       = lock_shown && !reference_lost;

    lock_detector detector (
        .clk           (ref_clk),
        .reset_n       (rst_n),
        .enable        (detector_enable),
        .bbpd_early    (bbpd_early),
        .code          (dac_code),
        .count_start   (fb_count_start),
        .count_window  (fb_count_window),
        .count_busy    (fb_count_busy),
        .count_done    (fb_count_done),
        .count_timeout (fb_count_timeout),
        .count_value   (fb_count),
        .fb_fault      (fb_fault),
        .lock          (detector_lock),
        .loss_of_lock  (loss_of_lock)
    );

    // ------------------------------------------------------------ sequencer
    logic        jump_load;
    logic [11:0] jump;
    logic        hold;
    logic        tracking;
    logic        loop_tracking;
    logic        gain_override;
    logic [3:0]  gain_exponent;
    logic [3:0]  loop_k;
    logic        trial_down;
    logic        trial_up;
    logic [1:0]  trial_room;
    logic        code_load;
    logic [9:0]  code_value;

    startup_sequencer sequencer (
        .clk                 (ref_clk),
        .reset_n             (rst_n),
        .enable              (enable),
        .restart             (restart),
        .fb                  (fb),
        .code_override_enable (code_override_enable),
        .bbpd_early          (bbpd_early),
        .k                   (k),
        .search_start        (search_start),
        .search_abort        (search_abort),
        .search_done         (search_done),
        .search_failed       (search_failed),
        .search_busy         (search_busy),
        .search_code         (search_code),
        .neighbour_valid     (trial_room),
        .lock                (detector_lock),
        .loss_of_lock        (loss_of_lock),
        .band_step           (jump_load),
        .trial_down          (trial_down),
        .trial_up            (trial_up),
        .loop_code           (accumulator[19:8]),
        .settled_code        (settled_code),
        .step_settled        (step_settled),
        .detector_enable     (detector_enable),
        .lock_enable         (lock_enable),
        .pump_enable         (pump_enable),
        .hold                (hold),
        .tracking            (tracking),
        .loop_tracking       (loop_tracking),
        .gain_override       (gain_override),
        .gain_exponent       (gain_exponent),
        .code_load           (code_load),
        .code_value          (code_value),
        .calibration_done    (calibration_done),
        .calibration_failed  (calibration_failed),
        .acquisition_timeout (acquisition_timeout)
    );

    // ------------------------------------------------------------ drift tracking

    drift_tracker drift (
        .enable          (drift_enable),
        .tracking        (tracking),
        .lock            (lock_shown),
        .search_busy     (search_busy),
        .band            (band),
        .code            (accumulator[19:10]),
        .code_jump       (code_jump),
        .code_jump_valid (code_jump_valid),
        .trial_down      (trial_down),
        .trial_up        (trial_up),
        .step_down       (step_down),
        .step_up         (step_up),
        .jump_load       (jump_load),
        .jump            (jump),
        .limit           (drift_limit),
        .trial_room      (trial_room)
    );

    // The DAC bits leave the integral path one cycle after its accumulator,
    // so the band follows the jump one cycle later to change on the same edge.
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            band_step_down  <= 1'b0;
            band_step_up    <= 1'b0;
            band_step_trial <= 1'b0;
        end else begin
            band_step_down  <= step_down;
            band_step_up    <= step_up;
            band_step_trial <= trial_down || trial_up;
        end

    // ------------------------------------------------------------ integral path
    // The sequencer sets the gain while the loop settles after a step. Its
    // ladder to tracking already holds no rung slower than the tracking gain.
    assign loop_k = (!gain_override)                            ? k
                  : (gain_exponent <= 4'd2 || gain_exponent < k) ? gain_exponent
                  :                                                k;

    integral_path integral (
        .clk             (ref_clk),
        .reset_n         (rst_n),
        .bbpd_early      (bbpd_early),
        .tracking        (loop_tracking),
        .k               (loop_k),
        .hold            (hold),
        .code_load       (code_load),
        .code_value      (code_value),
        .jump_load       (jump_load),
        .jump            (jump),
        .dac_thermometer (dac_thermometer),
        .dac_binary      (dac_binary),
        .dac_code        (dac_code),
        .accumulator     (accumulator)
    );

endmodule
