.. ----------------------------------------------------------------------------
.. datasheet.rst  Hybrid-PLL clock generator on ASAP7
.. ----------------------------------------------------------------------------

==============================================
Hybrid-PLL clock generator, ASAP7, 0.7 V
==============================================

1. Design
=========

The clock generator multiplies a 250 MHz reference by N = 10 to 20 into a ring
oscillator at 2.5 to 5.0 GHz and divides the ring clock by 1, 2, 4 or 8 at its
output. It is a hybrid PLL. The proportional path is analog. A tristate PFD
drives a charge pump whose current flows through 2 kOhm to vcm, with a 250 fF
ripple capacitor, and the resulting vprop moves the ring through a fine
transconductor. This path has no integrating capacitor. The integral path is
digital. A StrongARM bang-bang detector samples fb at each reference edge, an
accumulator with 10 integer and 10 fraction bits integrates its decisions, and
a first-order delta-sigma on the fraction drives a current DAC into the ring's
tail. Band capacitors on every ring node place the ring near its target before
the loop closes, and the logic steps the band while locked when the integral
code nears either end of its range.

The ring is current fed. Its four pseudo-differential stages run from the tail
node, whose current is the DAC's fixed base of about 1.86 mA plus about
0.59 uA per LSB of code, plus the fine transconductor's output, which is zero
at vprop = vcm. Frequency follows that current and falls as band capacitance is
added, so the tail current, and with it the ring's power, is the same in every
band.

The bias block is a constant-gm reference (6.2 kOhm, K = 4) with a start-up
circuit. It sinks three 10 uA currents for the charge pump, the DAC and the
fine transconductor, and a buffer drives vcm.

The design is pre-layout. Leaf cells are xschem schematics simulated with
junction areas and an estimated wire load on every local net, and the levels
above them are hand-written SPICE. The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Block
     - Source
     - Function
   * - bias
     - xschem/bias.sch
     - Constant-gm reference with 160 mV on its 15.8 kOhm (lvt diode against a slvt device) and start-up, three 10 uA sinks that copy the degenerated device, vcm buffer (18 transistors)
   * - proportional_filter
     - xschem/proportional_filter.sch
     - 2 kOhm from vprop to vcm, 250 fF ripple, 5 pF on vcm
   * - pfd
     - xschem/pfd.sch
     - Tristate PFD of dynamic flip-flops with a delayed reset
   * - charge_pump
     - xschem/charge_pump.sch
     - 2.5 uA per code, code 1 to 31, gate-switched degenerated branches
   * - bang_bang_detector
     - xschem/bang_bang_detector.sch
     - StrongARM latch with input inverters and a NOR SR latch
   * - integral_dac
     - spice/integral_dac.spice
     - 63 unit cells of 16 LSB, binary cells of 1, 2, 4 and 8 LSB, base current, gate line filtered at 40 kHz
   * - ring_oscillator
     - spice/ring_oscillator.spice
     - Four ring_stage cells, eight band_capacitor cells (5 band bits), ring_buffer
   * - fine_transconductor
     - xschem/fine_transconductor.sch
     - slvt pair on vprop against vcm, 8x output copies into the tail
   * - feedback_divider
     - spice/feedback_divider.spice
     - Two TSPC 2/3 cells and an extension stage, N = 10 to 20, fb retimed by the ring clock
   * - output_divider, output_buffer
     - xschem/output_divider.sch, xschem/output_buffer.sch
     - Divide by 1, 2, 4 or 8 with a retimed select, four-inverter buffer
   * - clock_generator_logic
     - rtl/\*.sv
     - Sequencer, band search, lock detector, integral path, drift tracker, registers

2. Ports
========

2.1 Analog top level
--------------------

The analog top level is the subcircuit clock_generator in
spice/clock_generator.spice. Its ports are listed below. Every digital input
swings from vss to vdd.

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - Analog supply and ground
   * - ref
     - input
     - 250 MHz reference
   * - clk_out
     - output
     - Output clock
   * - band0 to band4
     - input
     - Band code, rising as frequency falls (logic output band)
   * - t0 to t62, b0 to b3
     - input
     - DAC thermometer and binary bits, active low (logic outputs dac_thermometer and dac_binary, inverted)
   * - icp0 to icp4
     - input
     - Charge pump code (logic output icp_code)
   * - pump_enable
     - input
     - Charge pump enable (logic output pump_enable)
   * - n0 to n4
     - input
     - Feedback ratio N (logic output divider_ratio)
   * - sel0, sel1
     - input
     - Output division select (logic output output_select)
   * - bbpd_early, bbpd_late
     - output
     - Detector decision and its complement (bbpd_early to the logic)
   * - fb_out
     - output
     - Divided clock through two kit inverters, to the logic input fb

2.2 Logic
---------

The logic is the module clock_generator_logic in rtl/. It is synthesisable
SystemVerilog, clocked by the reference, and its ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - Port
     - Direction
     - Description
   * - ref_clk
     - input
     - Reference clock, 250 MHz
   * - reset_n
     - input
     - Asynchronous reset, active low, released through two flops on ref_clk
   * - address[3:0]
     - input
     - Register address
   * - write_data[7:0]
     - input
     - Register write data
   * - write
     - input
     - Register write strobe, one ref_clk cycle
   * - read_data[7:0]
     - output
     - Register read data, combinational from address
   * - lock
     - output
     - Lock flag (status bit 0)
   * - bbpd_early
     - input
     - Detector decision, sampled on the falling edge of ref_clk
   * - fb
     - input
     - Feedback divider output, counted in its own clock domain
   * - band[4:0]
     - output
     - Band code
   * - dac_thermometer[62:0], dac_binary[3:0]
     - output
     - DAC bits, active high
   * - icp_code[4:0]
     - output
     - Charge pump code, round(icp_base x N / 16) held within 1 to 31
   * - pump_enable
     - output
     - Charge pump enable, changed on the falling edge of ref_clk
   * - divider_ratio[4:0]
     - output
     - N, 10 to 20
   * - output_select[1:0]
     - output
     - Output division, 0 to 3 for 1, 2, 4 and 8

3. Registers
============

The register map is listed below. Access is read/write (RW), read-only (RO)
or self-clearing (SC). Sticky status bits are cleared by writing a one to
them (W1C). An event in the same cycle as the clear wins. Reads have no side
effect.

.. list-table::
   :header-rows: 1
   :widths: 8 12 10 44 10 16

   * - Address
     - Register
     - Bits
     - Field
     - Access
     - Reset value
   * - 0
     - control
     - 0
     - enable. Clearing it stops the sequencer and holds the codes at mid-range
     - RW
     - 1
   * - 0
     - control
     - 1
     - start. A one restarts the sequence at the band search, reads 0
     - SC
     - 0
   * - 0
     - control
     - 2
     - drift tracking enable
     - RW
     - 0
   * - 0
     - control
     - 3
     - band override enable
     - RW
     - 0
   * - 0
     - control
     - 4
     - code override enable
     - RW
     - 0
   * - 1
     - ratio
     - 4:0
     - N, 10 to 20. A write restarts the sequence
     - RW
     - 20
   * - 2
     - output
     - 1:0
     - output_select, 0 to 3 for division by 1, 2, 4 and 8
     - RW
     - 0
   * - 3
     - pump
     - 4:0
     - icp_base, 1 to 25. A write restarts the sequence
     - RW
     - 16
   * - 4
     - gain
     - 3:0
     - k_base, 0 to 10
     - RW
     - 8
   * - 5
     - band
     - 4:0
     - band override
     - RW
     - 16
   * - 6
     - code
     - 7:0
     - DAC code override, low bits
     - RW
     - 0
   * - 7
     - code
     - 1:0
     - DAC code override, high bits
     - RW
     - 2
   * - 8
     - status
     - 0
     - lock
     - RO
     - 0
   * - 8
     - status
     - 1
     - calibration done
     - RO
     - 0
   * - 8
     - status
     - 2
     - calibration failed
     - RO
     - 0
   * - 8
     - status
     - 3
     - loss of lock seen, also set by an acquisition timeout
     - RO, W1C
     - 0
   * - 8
     - status
     - 4
     - refused write seen
     - RO, W1C
     - 0
   * - 8
     - status
     - 5
     - drift limit seen
     - RO, W1C
     - 0
   * - 9
     - band readback
     - 4:0
     - band in use
     - RO
     - 16
   * - 10
     - code readback
     - 7:0
     - DAC code in use, low bits
     - RO
     - 0
   * - 11
     - code readback
     - 1:0
     - DAC code in use, high bits
     - RO
     - 2

A write of N outside 10 to 20, of icp_base of 0 or above 25, or of k_base above
10 is refused. The register keeps its value and status bit 4 is set. Unused
bits read 0 and unused addresses read 0. The pump code follows N as
icp_code = round(icp_base x N / 16), held within 1 to 31, and the tracking
gain is 2^-k with k = k_base + round(2 log2(20 / N)), at most 10.

4. Operation
============

4.1 Start-up
------------

reset_n is asserted asynchronously and released through two flops on ref_clk.
With enable set, the sequencer then runs through the states below. One cycle
is one reference period (4 ns).

.. list-table::
   :header-rows: 1
   :widths: 16 58 26

   * - State
     - Action
     - Duration
   * - OFF
     - Codes held at band 16 and code 512, pump off
     - 1 cycle, or while enable is clear
   * - BIAS
     - Bias settles
     - 250 cycles (1 us)
   * - SEARCH
     - Binary search of the 5 band bits at code 512 with the pump off, then of the 6 thermometer bits, a check count, the DAC gain count and the counts of bands B-1 and B+1
     - at most 3147 cycles (12.6 us)
   * - CLOSE
     - Code set 32 LSB below the search result, pump enabled after the first reference interval without an fb edge
     - at least 8, at most 1024 cycles
   * - ACQUIRE
     - Loop closed at 1 LSB a cycle until the lock detector sees lock
     - at most 2048 cycles
   * - TRIAL
     - Settles at 2^-2 LSB a cycle in 64-cycle windows, steps the band to B+1 and back, then to B-1 and back, and learns each band record from the settled codes
     - 64 cycles, then 192 for each step out and 64 for each step back, each followed by the record update
   * - LADDER
     - Gain stepped through 2^-4, 2^-6 and 2^-8 LSB a cycle
     - 96 cycles
   * - TRACK
     - Tracking gain 2^-k, lock shown
     - until a restart or a loss of lock
   * - RESETTLE
     - After a drift step (section 4.5), settles at 2^-2 LSB a cycle and learns the record of the band left, then climbs the ladder, lock shown
     - 192 cycles, then 96
   * - FAILED
     - Calibration failed (status bit 2), code held, pump off
     - until a restart or a change of enable

The search time is from the band_search testbench over every N at ring scales
0.75, 1.0 and 1.3 (make rtl-test on the logic of commit 0685342, behavioural
ring). The time from reset to lock shown is given for each corner and N in the
logic bench table of section 6.4. The sequencer stops in a failed state, with
status bit 2 set, when the search cannot reach the target within 1.6% or no
reference interval without an fb edge comes within 1024 cycles of CLOSE.

4.2 Lock and loss of lock
-------------------------

The lock detector counts detector decisions in 32-cycle windows. Lock is
flagged after eight consecutive windows in which the detector said early 8 to
24 times and the DAC code stayed off 0 and 1023. The flag is held low during
the trial steps and the gain ladder after start-up, so lock is shown only
once the band records have been learned.

Lock is lost when an fb count over 256 reference cycles is more than 2 away
from 256, when that count times out (a ring latched at power-up never clocks
the counter), or when the code sits at 0 or 1023 for a whole window. Loss of
lock and an acquisition without lock within 2048 cycles set status bit 3 and
restart the sequence at the band search.

4.3 Change of N and relock
--------------------------

A write of N (ratio) or icp_base (pump), or a one written to the start bit,
restarts the sequence at the band search with the new settings. The bias wait
is not repeated. A write accepted while a count is running is taken once the
counter is idle, so the search never reads a stale count. The output select
and k_base can be written at any time without a restart. The relock times
after a write, including writes during each kind of count, are given in the
logic bench table of section 6.4.

4.4 Overrides
-------------

With the band override enabled, the band search is skipped and the band
register (address 5) is used. With the code override enabled, the DAC search
and the residual check are skipped and the code registers (addresses 6 and 7)
give the starting code. An override is read when the search starts, so it
must be written before the start bit or the write of N that starts it.

4.5 Drift tracking
------------------

With drift tracking enabled (control bit 2) and the loop in TRACK, the logic
keeps the integral code inside the DAC's range by stepping the band while the
loop stays closed. When the integer part of the accumulator reaches 896, the
band steps down by one to the faster band, and below 128 it steps up by one to
the slower band. The accumulator moves by the recorded jump to that band,
taken at the present code, with its fraction kept, and band and DAC bits
change together on the next reference edge. Lock, the pump and the detector
are not touched.

After a step the loop resettles for 192 cycles at 2^-2 LSB a cycle, the record
of the band left is learned again from the codes before and after the step,
and the gain climbs back through the ladder. With the band steps of the
model's parameter files, at most 10.1% (ss), a step lands at least 290 LSB
inside the opposite threshold, so the band cannot step back and forth. No
step is taken past band 0 or band 31, or to a band without a record. Status
bit 5 is then set and the code goes on following the drift, and if it reaches
a rail for a whole window lock is lost as with drift tracking off.

5. Operating conditions
=======================

5.1 Recommended operating conditions
------------------------------------

The conditions below are those of the sign-off corners. Section 6 gives every
result at each of these corners unless it names one corner.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Parameter
     - ss
     - tt
     - ff
   * - Transistors
     - slow
     - typical
     - fast
   * - Supply vdd
     - 0.665 V
     - 0.70 V
     - 0.735 V
   * - Junction temperature
     - 110 C
     - 25 C
     - -40 C
   * - Resistors and capacitors
     - +20%
     - nominal
     - -20%
   * - Output frequency of the ring
     - 2.5 to 5.0 GHz
     - 2.5 to 5.0 GHz
     - 2.5 to 5.0 GHz

The crossings that the corners leave out (ss at -40 C, ff at 110 C and
0.665 V, and the passives 20% high or low at tt) were run once outside CI.
Their results are in doc/crossings.rst, and their misses are listed in
section 10.

5.2 Reference input
-------------------

The reference must run at 250 MHz with rail-to-rail CMOS levels. The benches
drive ref through two kit inverters (INVx1_ASAP7_75t_R) from an edge of 20 ps,
so an edge of that order is assumed. The jitter estimate takes the reference
phase noise below, and a noisier reference adds to the jitter at offsets
inside the loop bandwidth.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Offset
     - Reference phase noise at 250 MHz
   * - 10 kHz
     - -125 dBc/Hz
   * - 100 kHz
     - -145 dBc/Hz
   * - 1 MHz and above
     - -155 dBc/Hz

5.3 Output drive
----------------

clk_out is driven by a four-inverter buffer, and every output figure is taken
into 20 fF. Duty is measured at half supply and edges from 20 to 80% of the
supply. A larger load slows the edges and must be buffered outside the IP.

6. Characteristics
==================

6.1 Specification rows
----------------------

Every figure below comes from one sign-off run. Model figures come from the
loop model and the real-number model on the parameters that the blocks bench
fits at each corner. The random jitter is an estimate from simulated
sensitivities and device noise, not a simulated jitter. Wire study rows double
every estimated wire load (0.15 to 0.3 fF on every local net).

.. BEGIN GENERATED results

.. Generated by tools/datasheet_tables.py from the sign-off run of commit 0685342 (a clean-clone .ci/run on 8 cores). Do not edit.

The table below gives every row that signoff judges, from the sign-off run of commit 0685342 (a clean-clone .ci/run on 8 cores). A row marked listed stands in signoff/pending with its reason (section 10).

.. list-table::
   :header-rows: 1
   :widths: 14 30 11 9 9 9 9 9

   * - Row
     - Quantity
     - Limit
     - tt
     - ss
     - ff
     - Source
     - Status
   * - band_bottom
     - Lowest band at the lowest integral code (transistors)
     - at most 2.5 GHz
     - 1.4796 GHz
     - 1.302 GHz
     - 1.8778 GHz
     - schematic
     - met
   * - band_top
     - Highest band at the highest integral code (transistors)
     - at least 5 GHz
     - 9.2607 GHz
     - 8.9322 GHz
     - 9.8284 GHz
     - schematic
     - met
   * - band_overlap
     - Least overlap of adjacent bands (transistors)
     - at least 5 %
     - 14.478 %
     - 14.081 %
     - 14.709 %
     - schematic
     - met
   * - band_top_doubled_wire
     - Highest band with every wire load doubled (transistors)
     - at least 5 GHz
     - 9.11 GHz
     - 8.7827 GHz
     - 9.6764 GHz
     - wire study
     - met
   * - band_overlap_doubled_wire
     - Least band overlap with every wire load doubled (transistors)
     - at least 5 %
     - 14.646 %
     - 14.156 %
     - 14.973 %
     - wire study
     - met
   * - cold_start_lock
     - Lock from cold start, worst N (model)
     - at most 20 us
     - 18.602 us
     - 18.402 us
     - 18.626 us
     - model
     - met
   * - closed_loop_bandwidth
     - Closed-loop bandwidth at every N (model)
     - 1.5 to 12 MHz
     - 3.6606 to 8.6632 MHz
     - 4.1147 to 8.1307 MHz
     - 3.8958 to 8.6511 MHz
     - model
     - met
   * - closed_loop_peaking
     - Closed-loop peaking at every N (model)
     - at most 1.5 dB
     - 0.5156 dB
     - 0.6168 dB
     - 0.4489 dB
     - model
     - met
   * - random_jitter
     - Random jitter, 12 kHz to 80 MHz at 5 GHz (estimate from simulated sensitivities and device noise)
     - at most 4 ps
     - 2.7254 ps
     -
     -
     - estimate
     - met
   * - band_step_disturbance
     - Output phase disturbance of a band step while locked (model)
     - at most 20 ps
     - 17.41 ps
     - 220.69 ps
     - 10.44 ps
     - model
     - missed (stretch)
   * - transistor_lock_typical
     - Settled phase error at the detector inputs, transistor loop at typical
     - at most 25 ps
     - 6.505 ps
     -
     -
     - schematic
     - met
   * - transistor_lock
     - Settled phase error at the detector inputs, transistor loop
     - at most 25 ps
     - 6.505 ps
     - 7.255 ps
     - 4.167 ps
     - schematic
     - met
   * - reference_spur
     - Reference spur at 5 GHz (transistor loop)
     - at most -35 dBc
     - -51.65 dBc
     - -56.24 dBc
     - -50.95 dBc
     - schematic
     - met
   * - power
     - Power at 5 GHz (transistors)
     - at most 20 mW
     - 2.1109 mW
     -
     -
     - schematic
     - met
   * - model_agreement
     - Model against transistors on a reference phase step
     - at most 20 %
     - 7.76 %
     - 5.36 %
     - 3.11 %
     - schematic
     - met
   * - static_phase_error
     - Static phase error at the detector inputs, untrimmed, under mismatch
     - at most 15 ps
     - 5.017 ps
     - 6.663 ps
     - 5.022 ps
     - schematic
     - met
   * - static_phase_error_doubled_wire
     - Static phase error with every wire load doubled
     - at most 15 ps
     - 6.152 ps
     - 7.993 ps
     - 3.789 ps
     - wire study
     - met
   * - duty_cycle
     - Output duty cycle at divide-by-1 under mismatch (ring and buffer)
     - 47 to 53 %
     - 49.03 %
     - 48.604 %
     - 51.454 %
     - schematic
     - met
   * - duty_cycle_doubled_wire
     - Output duty cycle with every wire load doubled
     - 47 to 53 %
     - 49.043 %
     - 46.89 %
     - 51.639 %
     - wire study
     - missed, listed
   * - logic_bench
     - Failures of the self-checking logic bench
     - at most 0
     - 0
     -
     -
     - RTL
     - met
   * - logic_reset
     - Unknown outputs after reset in Icarus
     - at most 0
     - 0
     -
     -
     - RTL
     - met
   * - flow_setup_slack
     - Worst setup slack of the routed logic, slow and fast corners
     - at least 0 ns
     - 0.148 ns
     -
     -
     - routed logic
     - met
   * - flow_hold_slack
     - Worst hold slack of the routed logic, slow and fast corners
     - at least 0 ns
     - 0.0176 ns
     -
     -
     - routed logic
     - met
   * - flow_violations
     - Routing violations of the logic
     - at most 0
     - 0
     -
     -
     - routed logic
     - met
   * - dac_step
     - Largest 15 to 16 step of the integral DAC over 20 seeds of 10 mV delvtrand per device, magnitude (transistors)
     - at most 4 LSB
     - 3.128 LSB
     - 2.565 LSB
     - 3.882 LSB
     - schematic
     - met
   * - model_band_table
     - Largest difference of the committed model parameter file's band table from the measured one, both ends of every band, in percent of band frequency
     - at most 1 %
     - 0 %
     - 0 %
     - 0 %
     - schematic
     - met
   * - ring_common_mode_start
     - Ring oscillates from the common-mode latched state, fastest and slowest band (transistors)
     - at least 1
     - 1
     - 1
     - 1
     - schematic
     - met
   * - integral_direction
     - Cycles over 15 ps of phase error in which the accumulator does not move to shrink it, acquisition gain (settling run)
     - at most 0
     - 0
     - 0
     - 0
     - schematic
     - met
   * - transistor_count
     - fb periods without exactly N ring cycles, nine reference cycles on transistors started in lock (transistor run)
     - at most 0
     - 0
     - 0
     - 0
     - schematic
     - met
   * - transistor_correction_sign
     - Corrections of the wrong sign by pump or accumulator, at about 25 ps late and early, five or more of each (transistor run)
     - at most 0
     - 0
     - 0
     - 0
     - schematic
     - met
   * - output_ratio_count
     - Output periods without exactly 1, 2, 4 or 8 ring cycles at the selected ratio, ring at 5 GHz, 20 fF (transistors)
     - at most 0
     - 0
     - 0
     - 0
     - schematic
     - met
   * - output_path_power
     - Supply power of ring, DAC, bias, filter, dividers and output buffer at 5 GHz, no mismatch (transistors)
     - at most 20 mW
     - 2.0231 mW
     - 1.942 mW
     - 2.3447 mW
     - schematic
     - met (stretch)
   * - output_path_power_doubled_wire
     - Supply power of ring, DAC, bias, filter, dividers and output buffer at 5 GHz with every wire load doubled (transistors)
     - at most 20 mW
     - 2.0364 mW
     - 1.9617 mW
     - 2.3785 mW
     - wire study
     - met (stretch)

.. END GENERATED results

.. BEGIN GENERATED jitter

.. Generated by tools/datasheet_tables.py from the sign-off run of commit 0685342 (a clean-clone .ci/run on 8 cores). Do not edit.

The table below splits the random jitter estimate at tt (12 kHz to 80 MHz, ps rms) by source, from the blocks bench in the sign-off run of commit 0685342 (a clean-clone .ci/run on 8 cores).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Source
     - Jitter (ps)
   * - Ring
     - 0.887
   * - DAC and its bias
     - 1.78
   * - Fine transconductor
     - 1.6
   * - Filter and charge pump
     - 0.909
   * - Integral path quantisation
     - 0.224
   * - Detector and feedback divider
     - 0.0384
   * - Reference
     - 0.0723
   * - Total
     - 2.73

.. END GENERATED jitter

6.2 Loop at 5 GHz
-----------------

The loop bench finds the band and code for 5 GHz on the transistor deck at
each corner and closes the loop there. The table below is generated from its
log.

.. BEGIN GENERATED loop

.. Generated by tools/datasheet_tables.py from the sign-off run of commit 0685342 (a clean-clone .ci/run on 8 cores). Do not edit.

The table below gives the loop's operating point at 5 GHz from the loop bench in the sign-off run of commit 0685342 (a clean-clone .ci/run on 8 cores).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Quantity
     - tt
     - ss
     - ff
   * - Band at 5 GHz
     - 7
     - 10
     - 8
   * - Integral code at lock (open-loop runs) (LSB)
     - 288.19
     - 412.91
     - 338.90
   * - DAC step at the lock code (MHz)
     - 1.415
     - 1.706
     - 1.218
   * - Fine transconductor gain (GHz/V)
     - 1.718
     - 1.234
     - 2.01
   * - Charge pump current at the reset code (uA)
     - 46.29
     - 42.28
     - 51.51

.. END GENERATED loop

6.3 Output at every ratio
-------------------------

The select bits step through divide-by-8, 4, 2 and 1 in one transient, with
the ring without mismatch at 5 GHz, and the last two output periods of each
setting are measured. A new select takes effect 0.5 to 1.7 ns after its bits
change at 5 GHz, because the divider samples it once every eight ring cycles
and then retimes it (ratios bench at commit 913f5aa).

.. BEGIN GENERATED ratios

.. Generated by tools/datasheet_tables.py from the sign-off run of commit 0685342 (a clean-clone .ci/run on 8 cores). Do not edit.

The table below gives the output at every ratio, ring at 5 GHz into 20 fF, from the ratios bench in the sign-off run of commit 0685342 (a clean-clone .ci/run on 8 cores) (schematic). Each cell holds the frequency, the duty and the 20 to 80% rise and fall times.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Ratio
     - tt
     - ss
     - ff
   * - Divide-by-1
     - 5 GHz, 50.05%, 9.02 / 10.61 ps
     - 5.001 GHz, 49.37%, 13.32 / 14.74 ps
     - 4.961 GHz, 50.42%, 6.27 / 7.75 ps
   * - Divide-by-2
     - 2.5 GHz, 50.26%, 9.02 / 10.61 ps
     - 2.5 GHz, 50.05%, 13.33 / 14.74 ps
     - 2.481 GHz, 50.38%, 6.28 / 7.76 ps
   * - Divide-by-4
     - 1.25 GHz, 50.42%, 9.01 / 10.61 ps
     - 1.25 GHz, 50.28%, 13.33 / 14.74 ps
     - 1.24 GHz, 50.44%, 6.26 / 7.75 ps
   * - Divide-by-8
     - 0.6248 GHz, 50.39%, 9.02 / 10.62 ps
     - 0.6235 GHz, 50.49%, 13.32 / 14.75 ps
     - 0.6196 GHz, 50.39%, 6.28 / 7.75 ps
   * - Periods with a wrong count
     - 0
     - 0
     - 0

.. END GENERATED ratios

With the ring at 2.5 GHz divide-by-8 gives the lowest output of the
specification, 312.5 MHz. This run takes about twice the time of the 5 GHz
one, so CI leaves it out and `make ratios RATIOS_CLOCK_GHZ=2.5` runs it. The
table below gives its figures from the ratios bench with RATIOS_CLOCK_GHZ=2.5
at commit 913f5aa (signoff sim at each corner, schematic), in the same form as
above.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Ratio
     - tt
     - ss
     - ff
   * - Ring clock
     - 2.485 GHz, band 19, code 400
     - 2.476 GHz, band 20, code 591
     - 2.490 GHz, band 24, code 336
   * - Divide-by-1
     - 2.485 GHz, 49.74%, 9.02 / 10.60 ps
     - 2.476 GHz, 49.36%, 13.32 / 14.74 ps
     - 2.490 GHz, 49.84%, 6.26 / 7.74 ps
   * - Divide-by-2
     - 1.2426 GHz, 50.14%, 9.02 / 10.61 ps
     - 1.2381 GHz, 50.03%, 13.33 / 14.74 ps
     - 1.2449 GHz, 50.18%, 6.28 / 7.74 ps
   * - Divide-by-4
     - 0.6213 GHz, 50.20%, 9.03 / 10.61 ps
     - 0.6191 GHz, 50.15%, 13.33 / 14.75 ps
     - 0.6224 GHz, 50.21%, 6.27 / 7.75 ps
   * - Divide-by-8
     - 0.3106 GHz, 50.19%, 9.00 / 10.61 ps
     - 0.3096 GHz, 50.20%, 13.33 / 14.75 ps
     - 0.3112 GHz, 50.17%, 6.26 / 7.75 ps

Every output period held exactly the selected count of ring cycles, and the
ring stayed within 1% of 2.5 GHz without retuning.

6.4 Logic on the real-number model
----------------------------------

The logic bench runs clock_generator_logic around the real-number model of the
analog blocks at the model's tt, ss and ff parameter files, with assertions on
every cycle. These are model figures.

.. BEGIN GENERATED logic

.. Generated by tools/datasheet_tables.py from the sign-off run of commit 0685342 (a clean-clone .ci/run on 8 cores). Do not edit.

The table below gives the cases of the logic bench in the sign-off run of commit 0685342 (a clean-clone .ci/run on 8 cores), run on the real-number model. The time is to lock, to relock after a write or to the failure flag.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Case
     - Checks passed
     - Time (us)
     - Worst phase error (ps)
   * - lock tt n10
     - 5 of 5
     - 18.48
     - 3.83
   * - lock tt n14
     - 5 of 5
     - 18.15
     - 4.61
   * - lock tt n20
     - 5 of 5
     - 18.60
     - 4.22
   * - lock ss n10
     - 5 of 5
     - 18.27
     - 5.43
   * - lock ss n14
     - 5 of 5
     - 18.37
     - 5.94
   * - lock ss n20
     - 5 of 5
     - 18.40
     - 5.54
   * - lock ff n10
     - 5 of 5
     - 18.63
     - 2.98
   * - lock ff n14
     - 5 of 5
     - 17.13
     - 2.93
   * - lock ff n20
     - 5 of 5
     - 18.59
     - 3.20
   * - lock ss n10 fb duty 54
     - 5 of 5
     - 18.27
     - 5.43
   * - refused writes
     - 6 of 6
     -
     -
   * - relock n10 to n11
     - 3 of 3
     - 17.18
     -
   * - relock n20 to n14
     - 3 of 3
     - 17.15
     -
   * - write in band count
     - 3 of 3
     - 17.76
     -
   * - write in dac count
     - 3 of 3
     - 18.27
     -
   * - write in gain count
     - 3 of 3
     - 17.65
     -
   * - write in neighbour count
     - 3 of 3
     - 17.76
     -
   * - target above range
     - 2 of 2
     - 10.95
     -
   * - target below range
     - 2 of 2
     - 10.84
     -
   * - ring latched
     - 2 of 2
     - 1.69
     -
   * - upper code rail
     - 3 of 3
     -
     -
   * - temperature ramp n18
     - 4 of 4
     -
     - 19.38

.. END GENERATED logic

6.5 Wire study
--------------

The table below compares the rows that the wire study moves at the default and
the doubled wire load. It is generated by tools/wire_study_table.py from the
same run.

.. include:: wire_study.rst

No analog block is drawn on this kit, and an extracted ring runs at 0.45 to 0.8
of its bare schematic. The last lines of the table give the share of the
schematic's speed at which the top band still reaches 5.0 GHz at the slowest
corner, which bounds what a drawn ring may lose.

7. Power
========

The analog supply is measured in the loop bench's transistor run, locked at
5 GHz, and holds every analog block of clock_generator and the 20 fF load. The
duty bench measures the ring, DAC, fine transconductor, bias, filter,
dividers and output buffer, without mismatch. The PFD, charge pump and
detector are not measured alone, and their line below is the difference of
the two runs. The logic, its interface inverters and the reference driver
are on another supply, which no bench simulates. The logic's line is the
flow's vectorless estimate at the slow corner of the routed layout, not a
simulated power.

.. BEGIN GENERATED power

.. Generated by tools/datasheet_tables.py from the sign-off run of commit 0685342 (a clean-clone .ci/run on 8 cores). Do not edit.

The table below gives the supply power at 5 GHz in mW from the benches in the sign-off run of commit 0685342 (a clean-clone .ci/run on 8 cores) (schematic, and the routed logic for the last line).

.. list-table::
   :header-rows: 1
   :widths: 55 15 15 15

   * - Supply and blocks
     - tt
     - ss
     - ff
   * - Analog supply, every analog block and 20 fF (loop bench, transistor run)
     - 2.111
     - 2.020
     - 2.459
   * - Ring, DAC, fine transconductor, bias, filter, dividers and output buffer (duty bench, no mismatch)
     - 2.023
     - 1.942
     - 2.345
   * - PFD, charge pump and detector (difference of the two runs)
     - 0.088
     - 0.078
     - 0.114
   * - Logic, vectorless estimate of the routed layout at 0.63 V (flow)
     - 1.37 at the slow corner
     -
     -

.. END GENERATED power

8. Logic implementation
=======================

The logic is placed and routed by the kit's stock OpenROAD flow (ORFS,
platform asap7) through flow/flow.py on four threads. Yosys synthesises at the
slow corner, and the flow repairs setup and hold at the slow and fast corners
with a hold margin of 10 ps. OpenSTA then times the routed netlist with
extracted parasitics one corner at a time, under a derate of 0.95 early and
1.05 late. The slow corner is the SS Liberty (0.63 V, 100 C) and the fast one
the FF Liberty (0.77 V, 25 C). The clocks are listed below. They are
asynchronous to each other, because every crossing goes through two flops and
a count is read only while it stands still.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Clock
     - Period
     - Reason
   * - ref_clk
     - 4000 ps
     - 250 MHz reference
   * - fb
     - 1000 ps
     - The ring's top over N = 10

Data ports are constrained at 800 ps against ref_clk, inputs are driven by
BUFx2_ASAP7_75t_R, and outputs carry 2 fF.

.. BEGIN GENERATED flow

.. Generated by tools/datasheet_tables.py from the sign-off run of commit 0685342 (a clean-clone .ci/run on 8 cores). Do not edit.

The table below gives the routed logic's slack from the flow bench in the sign-off run of commit 0685342 (a clean-clone .ci/run on 8 cores).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Path group
     - Slow
     - Fast
   * - Setup slack, ref_clk
     - +0.7052 ns
     - +1.0220 ns
   * - Setup slack, fb
     - +0.1480 ns
     - +0.5858 ns
   * - Hold slack, ref_clk
     - +0.0511 ns
     - +0.0176 ns
   * - Hold slack, fb
     - +0.0639 ns
     - +0.0280 ns

The table below gives the routed logic's size and the flow's run time from the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - Die
     - 70.24 by 70.24 um
   * - Core area
     - 4358 um2
   * - Cells without fill and tap cells
     - 11910, 1392 um2 (32% of the core)
   * - Flip-flops
     - 929, 352 um2
   * - Flow run time (four threads)
     - 1212 s of wall time, 2736 s of CPU

.. END GENERATED flow

9. Views delivered
==================

The views of the IP are listed below. No layout, LEF or Liberty view of the
analog blocks exists, because nothing analog is drawn on this kit.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - View
     - Files
   * - Schematics
     - xschem/\*.sch and the device symbols in xschem/symbols/
   * - Netlists
     - spice/\*.spice, and build/netlist/\*.spice written by make netlist with the wire load on every net
   * - Logic
     - rtl/\*.sv
   * - Logic constraints and flow
     - flow/clock_generator_logic.sdc, flow/config.mk, flow/flow.py (the routed layout is written to build/flow by make flow)
   * - Models
     - model/loop.py (loop model), model/noise_budget.py, the real-number model model/\*.sv and its parameter files model/parameters/\*.json
   * - Sign-off
     - signoff/clockgen.toml with the locked limits, and the benches in benches/

10. Rows not met
================

The rows missed in the sign-off run are marked in the table of section 6.1.
Every row of the specification and every part of the project that is not met
or not built stands in signoff/pending with its reason, and the list is
repeated below.

.. BEGIN GENERATED pending

.. Generated by tools/datasheet_tables.py from the sign-off run of commit 0685342 (a clean-clone .ci/run on 8 cores). Do not edit.

The table below lists every row of signoff/pending, the rows of the specification and the project's own parts that are not met or not built.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Key
     - Reason
   * - blocks_bench_cpu
     - the blocks bench's decks take 562 s of CPU at tt, 555 s at ss and 580 s at ff, with 99 to 132 s of it in the models, against 360 s (CI run of 0685342); the fb duty run at every N, the ring run and the 20 DAC seeds take most of it, and the noise estimate at tt comes on top
   * - ring_band_ss
     - at ss the blocks bench's ring run reads bands 4, 8 and 16 faster than at tt, and band 16 at 2.64 to 3.94 GHz (DAC span +-19.7% against +-12.2 to 14.5% at bands 8 and 31) at e6ef25d; cause not found, and the ss band fit, the model's DAC step for N = 10 to 16 at ss and model/parameters/ss.json, which the logic bench runs, inherit it
   * - fb_duty_odd_n
     - at odd N fb is high for floor(N/2) or ceil(N/2) clk cycles depending on the divider's state, which gives 44.995% at ss, 45.099% at tt and 45.196% at ff against the architecture's 45 to 55% (blocks bench in the CI run of 0685342)
   * - clockgen:spec:duty_cycle_doubled_wire
     - 46.89% at ss with the doubled wire load, worst of 20 seeds, under 47% (duty bench in the CI run of 0685342); each seed starts from its own bias operating point (design note 7.43), so the bias spread under mismatch (bias_mismatch_range, R14) moves its tail and lock code, which the nominal start hid (47.49% before)
   * - matching_cpu_budget
     - the duty bench's ngspice runs took 1087 s of CPU at tt, 881 s at ss and 1250 s at ff, and the detector bench's 157, 156 and 240 s, against 3 CPU-minutes in the architecture (CI run of 0685342); each duty seed runs a frequency run, twice where it runs under 2 GHz, and a retuned run (doc/design_notes.rst 7.42)
   * - duty_bench_retuning
     - with each seed's slow blocks at its own operating point the duty seeds run 1.366 to 9.325 GHz at the lock code at tt, one retuning step leaves them at 3.229 to 6.157 GHz, and four seeds at tt and one at ss reach no 5 GHz setting and are measured at band 0, code 1023 (CI run of 0685342, doc/design_notes.rst 7.40)
   * - flow_cpu_budget
     - the flow bench took 1212 s of wall time and 2736 s of CPU on four threads in the CI run of 0685342, met at +0.148 ns setup, +0.0176 ns hold and no violations, against the architecture's 10 minutes; synthesis takes 448 s of the wall time and detailed routing 491 s (doc/design_notes.rst 8.30)
   * - top_level_fb_port
     - fb is internal to spice/clock_generator.spice, so the logic's fb input, which the band search, the lock detector and the sequencer count, has no port to connect to on the analog top level; the logic is joined to the circuit only through the real-number model and the loop bench's d_cosim of the integral path
   * - band_step_records
     - the records of B-1 and B+1 are learned by trial steps in lock (0.18 to 0.82 LSB off after lock in the logic bench of the CI run of 0685342), but a trial step whose counted record would land the code outside 128 to 896 is skipped and keeps that record (ff, N = 14: 26.31 LSB); bands two away take the last step's ratio as a guess (doc/design_notes.rst 8.20)
   * - lock_time_budget
     - calibration with the trial steps and the gain ladder takes about 4600 reference cycles against 9 us in the budget; the worst cold start over N = 10 to 20 locks in 18.626 us at ff, inside the 20 us limit (cold_start_lock, blocks bench in the CI run of 0685342, doc/design_notes.rst 8.24)
   * - drift_ramp_gain
     - the temperature ramp case tracks at k_base = 1 (2^-1 LSB a cycle) with legs of 6000 cycles to keep its CPU time near 45 s; at the reset gain (k_base = 8) only single band steps are run (blocks bench model run), and a ramp at that gain has not been run
   * - drift_ramp_corners
     - the ramp case runs on the tt tables at N = 18 alone, with the drift taken from the ff and ss tables as a stand-in for a temperature coefficient; at N = 20 that stand-in never reaches a threshold, and other N and the ss and ff tables with their own drift have not been run
   * - band_step_stretch
     - the stretch row band_step_disturbance (20 ps, gates nothing) reads 220.69 ps at ss in the CI run of 0685342, met at tt and ff; at ss the records learned at the lock code are off at the thresholds, because the ss table's DAC step per LSB does not follow the band frequency (ring_band_ss, doc/design_notes.rst 8.12, 8.26)
   * - charge_pump_mismatch
     - without mismatch the blocks bench reads a pump mismatch of 1.305% at tt, 3.993% at ss and 1.107% at ff (CI run of 0685342); under 10 mV per device 20 seeds at tt span -9.1 to +10.2% (sigma 5.0%) in a scratch run with its own draws, over the architecture's 10%, not yet through benches/mismatch.py
   * - dac_span
     - the DAC spans 18.5% of the band centre at band 0 and 22.9% at band 31 at tt, 16.0% at band 0 at ss and 23.2% at band 31 at ff (5e3581f), so the outer bands fall short of the architecture's +-12%; widening it at band 0 would raise the LSB at the 5 GHz band by about a third (doc/design_notes.rst 4.9)
   * - bias_mismatch_range
     - under 10 mV per device the bias block's 10 uA reference spreads the tail current at code 1023 from 0.53 to 4.75 mA at tt and 0.43 to 6.07 mA at ff over 20 seeds, so each seed moves the whole tuning range and no row checks it (DAC block run of 5e3581f, doc/design_notes.rst 4.10)
   * - loop_acquisition_window
     - the settling run acquires for 24 cycles at 1 LSB a cycle and steps the gain through 2^-2 and 2^-4 to 2^-8 (doc/design_notes.rst 7.33), not the sequencer's 125 cycles and 64-cycle window mean, which do not fit the CI budget; at tt and ss both rungs stepped before the accumulator had stopped, and at tt it drifted 0.1 LSB at the tracking gain (f24a786)
   * - loop_spur_mismatch
     - the reference spur with mismatch seeds is not run; it does not fit the loop bench's CPU budget
   * - loop_power_logic
     - power_mw counts the analog supply alone; the logic, its interface inverters and the reference driver are on a supply that no bench simulates, and the flow's vectorless estimate of the routed logic, 1.37 mW at the slow corner (CI run of 0685342), is not a simulated power
   * - ring_deck_start
     - the loop bench's ring fits, the blocks bench's ring run and the noise estimate's ring deck still solve their operating point with the 100 MOhm node shunt and its seeds, which ran the whole deck's ring 0.41% fast at tt (doc/design_notes.rst 7.10); the tuning, duty and ratios decks start from the slow blocks' operating point with no shunt (7.40)
   * - loop_cpu_budget
     - the loop point took 36.7, 35.1 and 47.0 CPU-minutes at tt, ss and ff in the CI run of 0685342 (40.6, 39.0 and 45.3 minutes of wall), against its 25-minute share; its settling run, queued beside the transistor run, found no idle core and ran after it (doc/design_notes.rst 7.36, 7.44)
   * - loop_model_blocks_rerun
     - the loop model takes Kv_fine at the band that holds fvco and each PFD pulse's gain (doc/design_notes.rst 7.34), but the real-number model of cold start and band step still takes the band-8 kv_fine_per_v; the blocks bench meets its rows on the new loop model at tt, ss and ff (CI run of 0685342)
   * - loop_long_run
     - make loop-long (17 transistor cycles) has not been run, so no result of it is recorded
   * - ci_time
     - the clean-clone .ci/run of 0685342 took 4,822 s (spec check 3,222 s, faults 1,237 s) on an idle 8-core machine, against the 3,540 s of ce656be and the 45-minute target; loop ff (45.3 minutes from minute 7.7) sets the spec check and the flow fault (20.6 minutes) the faults (doc/design_notes.rst 7.44)
   * - crossing_ss_cold_operating_point
     - at ss, 0.665 V and -40 C the blocks bench's ring run still solves the whole ring deck's operating point with the 100 MOhm shunt, which fails there (doc/design_notes.rst 11.4); the tuning bench now starts from the slow blocks and runs to its end at f2b9431 (7.40), and the duty bench, started alike, has not been run there
   * - crossing_ff_hot_low_band_bottom
     - with ff transistors at 110 C and 0.665 V the lowest band runs at 2.822 GHz at code 0, over the 2.5 GHz bottom, and the blocks bench's model finds no band for N = 10, so none of its rows is measured there (doc/design_notes.rst 11.5)
   * - crossing_rc_high_bandwidth
     - with tt transistors and the passives 20% high the model's closed-loop bandwidth is 12.24 MHz at N = 20, over the 12 MHz limit (blocks bench, doc/design_notes.rst 11.6)
   * - crossing_duty
     - worst of 20 seeds 46.33% with ff transistors hot at 0.665 V and 46.21% with the passives 20% low, under the 47% limit (duty bench at 5 GHz, doc/design_notes.rst 11.7); in the CI run of 0685342 only ss with the doubled wire load is under it among the sign-off corners
   * - crossing_random_jitter
     - the jitter estimate runs at the tt lock band and code, which do not give 5 GHz with the passives 20% off, so random_jitter is not estimated at the crossings; the specification states it at tt only

.. END GENERATED pending
