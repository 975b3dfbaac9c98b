// ----------------------------------------------------------------------------
// integral_path_cosim.sv  integral_path wrapped for ngspice d_cosim
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

// The 88 output bits dout[87:0] leave as three ports of at most 32 bits,
// because ivlng carries each port in one 32-bit word and scrambles wider ones.
// ivlng places the ports one after another, so the d_cosim output list is
// still dout[87] first and dout[0] last.
module integral_path_cosim (
    input  logic [1:0]  din,
    output logic [23:0] dout_high,
    output logic [31:0] dout_middle,
    output logic [31:0] dout_low
);

    // ------------------------------------------------------------ inputs
    // Every input bit arrives through a kit inverter, so it is inverted back.
    logic ref_clock;
    logic early;

    assign ref_clock = ~din[1];
    assign early     = ~din[0];

    // ------------------------------------------------------------ register values
    // The plusargs of the model card stand in for the register block's writes
    // and the sequencer's loop closing and gear shift, which this wrapper does
    // not contain. +shift counts reference cycles after the loop closes, and
    // +switch is the time in ps of a second code load (+code2), open loop only.
    // +ladder holds the exponents of the sequencer's fixed rungs between the
    // gear shift and its gain ladder, one hex digit each, first rung in the
    // lowest digit, and +lengths the cycles of each rung, three hex digits
    // each in the same order. +climb=1 then runs the sequencer's own
    // gain_ladder on the decisions until it hands over to 2^-k.
    int code_preset     = 512;
    int gain_exponent   = 8;
    int tracking_preset = 0;
    int close_edge      = 2;
    int shift_cycles    = 0;
    int switch_time     = 0;
    int code_second     = 512;
    int ladder          = 0;
    int climb           = 0;
    logic [95:0] lengths = '0;

    initial begin
        void'($value$plusargs("code=%d", code_preset));
        void'($value$plusargs("k=%d", gain_exponent));
        void'($value$plusargs("tracking=%d", tracking_preset));
        void'($value$plusargs("close=%d", close_edge));
        void'($value$plusargs("shift=%d", shift_cycles));
        void'($value$plusargs("switch=%d", switch_time));
        void'($value$plusargs("code2=%d", code_second));
        void'($value$plusargs("ladder=%h", ladder));
        void'($value$plusargs("lengths=%h", lengths));
        void'($value$plusargs("climb=%d", climb));
        $display("integral_path_cosim: code %0d, k %0d, tracking %0d, close %0d, shift %0d, switch %0d, code2 %0d, ladder %0h, lengths %0h, climb %0d",
                 code_preset, gain_exponent, tracking_preset, close_edge, shift_cycles, switch_time,
                 code_second, ladder, lengths, climb);
    end

    // ------------------------------------------------------------ reset and preset
    // The register writes are replaced by two clock pulses of the wrapper's own
    // at 40 and 50 ps, after the bridges first drive din (about 21 ps) and
    // before any reference edge, so the preset code is on the DAC from the
    // start whatever the reference phase. Reset is asserted at 1 ps rather
    // than at time 0, where the flops could miss it.
    logic reset_n     = 1'b1;
    logic load_pulse  = 1'b0;
    logic code_load   = 1'b1;
    logic pump_enable = 1'b0;
    logic tracking    = 1'b0;
    int   edges       = 0;
    int   cycles      = 0;
    int   load_code   = 512;

    initial begin
        #1  reset_n    = 1'b0;
        load_code      = code_preset;
        #2  reset_n    = 1'b1;
        #37 load_pulse = 1'b1;
        #2  load_pulse = 1'b0;
        #8  load_pulse = 1'b1;
        #2  load_pulse = 1'b0;
        #5  code_load  = 1'b0;
    end

    // ------------------------------------------------------------ second code
    // Two pulses again, 10 ps apart, load the second code and carry it to the
    // DAC bits. The caller places them clear of any reference edge.
    initial begin
        #60;
        if (switch_time > 60) begin
            #(switch_time - 60);
            load_code  = code_second;
            code_load  = 1'b1;
            #1  load_pulse = 1'b1;
            #2  load_pulse = 1'b0;
            #8  load_pulse = 1'b1;
            #2  load_pulse = 1'b0;
            #5  code_load  = 1'b0;
        end
    end

    // ------------------------------------------------------------ loop closing
    // The pump and the accumulator start on the falling edge after reference
    // edge close_edge, when no pump pulse is in flight.
    always @(posedge ref_clock)
        if ($time > 100 && edges < close_edge) edges <= edges + 1;

    always @(negedge ref_clock)
        if ($time > 100 && edges >= close_edge) pump_enable <= 1'b1;

    // ------------------------------------------------------------ gear shift
    always @(posedge ref_clock)
        if (pump_enable) cycles <= cycles + 1;

    always @(negedge ref_clock)
        tracking <= tracking_preset[0] || (shift_cycles > 0 && cycles >= shift_cycles);

    // ------------------------------------------------------------ gain ladder
    // After the gear shift each fixed rung holds its gain for exactly its
    // length, as the sequencer's timers do. The gain ladder then runs as in
    // the sequencer, each rung stepped on a balanced window or at its bound.
    logic [62:0] dac_thermometer;
    logic [3:0]  dac_binary;
    logic [9:0]  dac_code;
    logic [19:0] accumulator;
    logic [3:0]  exponent;
    logic [3:0]  used_exponent = '0;
    logic [3:0]  climb_exponent;
    logic        climb_run;
    logic        climb_done;
    logic        climbed       = 1'b0;
    int          rung          = 0;
    int          rung_cycles   = 0;
    int          recorded      = 0;

    function automatic int ladder_exponent(int index);
        return (ladder >> (4 * index)) & 15;
    endfunction

    function automatic int rung_length(int index);
        return int'(lengths[12 * index +: 12]);
    endfunction

    function automatic int ladder_length();
        int count = 0;
        while (count < 8 && ladder_exponent(count) != 0 && rung_length(count) > 0) count++;
        return count;
    endfunction

    assign climb_run = climb != 0 && tracking && rung >= ladder_length() && !climbed;

    gain_ladder climber (
        .clk        (ref_clock | load_pulse),
        .reset_n    (reset_n),
        .run        (climb_run),
        .bbpd_early (early),
        .k          (gain_exponent[3:0]),
        .exponent   (climb_exponent),
        .done       (climb_done)
    );

    always @* begin
        int chosen;
        if (!tracking)                   chosen = gain_exponent;
        else if (rung < ladder_length()) chosen = ladder_exponent(rung);
        else if (climb_run)              chosen = climb_exponent;
        else                             chosen = gain_exponent;
        exponent = chosen[3:0];
    end

    // The gain and the rung end of each edge are kept for its record, because
    // the ladder's exponent changes on the edge that it steps.
    logic rung_end = 1'b0;

    always @(posedge ref_clock) begin
        used_exponent <= exponent;
        rung_end      <= climb_run && climber.step;
        if (climb_run && climb_done) climbed <= 1'b1;
    end

    always @(negedge ref_clock) begin
        if (pump_enable && cycles > 0 && recorded < cycles) begin
            recorded = cycles;
            $display("integral_path_cosim: cycle %0d tracking %0d k %0d accumulator %0d residue %0d code %0d",
                     cycles, tracking, tracking ? used_exponent : 0, accumulator, integral.residue, dac_code);
            if (tracking && rung < ladder_length()) begin
                rung_cycles++;
                if (rung_cycles >= rung_length(rung)) begin
                    rung++;
                    rung_cycles = 0;
                    $display("integral_path_cosim: gain step at cycle %0d to k %0d", cycles,
                             rung < ladder_length() ? ladder_exponent(rung) : climb != 0 ? climb_exponent
                                                                                         : gain_exponent);
                end
            end else if (rung_end) begin
                $display("integral_path_cosim: gain step at cycle %0d to k %0d", cycles,
                         climbed ? gain_exponent : climb_exponent);
                if (climbed) $display("integral_path_cosim: ladder done at cycle %0d", cycles);
            end
        end
    end

    // ------------------------------------------------------------ integral path
    integral_path integral (
        .clk             (ref_clock | load_pulse),
        .reset_n         (reset_n),
        .bbpd_early      (early),
        .tracking        (tracking),
        .k               (exponent),
        .hold            (!pump_enable),
        .code_load       (code_load),
        .code_value      (load_code[9:0]),
        .jump_load       (1'b0),
        .jump            (12'd0),
        .dac_thermometer (dac_thermometer),
        .dac_binary      (dac_binary),
        .dac_code        (dac_code),
        .accumulator     (accumulator)
    );

    // ------------------------------------------------------------ outputs
    // Each DAC bit and the pump enable pass a dac_bridge and then a kit
    // inverter. The DAC inputs are active low, so its bits leave as they are,
    // and the pump enable leaves inverted. The accumulator is a monitor on
    // digital nodes and is never bridged.
    // Until the preset is loaded at 55 ps, the outputs carry the preset code
    // and the pump off, so the DAC never sees the logic's reset state and a
    // deck started from the preset's operating point stays on it.
    logic [87:0] dout;
    logic        preset_out = 1'b1;
    logic [62:0] preset_thermometer;
    logic [3:0]  preset_binary;

    initial #55 preset_out = 1'b0;

    always_comb
        for (int index = 0; index < 63; index++)
            preset_thermometer[index] = index < code_preset[9:4];

    assign preset_binary = code_preset[3:0];
    assign dout = preset_out ? {accumulator, 1'b1, preset_binary, preset_thermometer}
                             : {accumulator, ~pump_enable, dac_binary, dac_thermometer};
    assign dout_high   = dout[87:64];
    assign dout_middle = dout[63:32];
    assign dout_low    = dout[31:0];

endmodule
