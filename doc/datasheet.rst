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
output. It is a hybrid PLL. The proportional path is analog: a tristate PFD
drives a charge pump whose current flows through 2 kOhm to vcm, with a 250 fF
ripple capacitor, and the resulting vprop moves the ring through a fine
transconductor. This path has no integrating capacitor. The integral path is
digital: a StrongARM bang-bang detector samples fb at each reference edge, an
accumulator with 10 integer and 10 fraction bits integrates its decisions, and
a first-order delta-sigma on the fraction drives a current DAC into the ring's
tail. Band capacitors on every ring node place the ring near its target before
the loop closes.

The ring is current fed. Its four pseudo-differential stages run from the tail
node, whose current is the DAC's fixed base of 1.4 mA plus 0.6 uA per LSB of
code, plus the fine transconductor's output. Frequency follows that current and
falls as band capacitance is added, so the tail current, and with it the ring's
power, is the same in every band.

2. Blocks
=========

Each leaf is an xschem schematic in xschem/, with the reason for each size
beside the device. The levels above the leaves are hand-written SPICE in spice/.
The table below lists the blocks with their device counts.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Block
     - Source
     - Function
   * - bias
     - xschem/bias.sch
     - Constant-gm reference (6.2 kOhm, K = 4) with start-up, three 10 uA sinks, vcm buffer (18 transistors)
   * - proportional_filter
     - xschem/proportional_filter.sch
     - 2 kOhm from vprop to vcm, 250 fF ripple, 5 pF on vcm
   * - pfd
     - xschem/pfd.sch
     - Tristate PFD of dynamic flip-flops, reset pulse 33 ps at tt (38 transistors)
   * - charge_pump
     - xschem/charge_pump.sch
     - 2.5 uA per code, code 1 to 31, idle currents steered into a replica-held node (80 transistors)
   * - bang_bang_detector
     - xschem/bang_bang_detector.sch
     - Input inverters, StrongARM latch with regeneration switches, NOR SR latch (33 transistors)
   * - integral_dac
     - spice/integral_dac.spice
     - 63 unit cells of 16 LSB and binary cells of 1, 2, 4 and 8 LSB, active-low inputs (315 transistors)
   * - dac_unit_cell, dac_binary_cell, dac_bias
     - xschem/dac_*.sch
     - Two-device source stack, PMOS switch to the tail, NMOS dump, one shared gate voltage
   * - ring_oscillator
     - spice/ring_oscillator.spice
     - Four ring_stage cells, eight band_capacitor cells, ring_buffer (88 transistors)
   * - ring_stage, band_capacitor, ring_buffer
     - xschem/*.sch
     - Stage of 320-fin inverters with a 160-fin latch, 12 to 192 fF band capacitors, AC-coupled clock buffer
   * - fine_transconductor
     - xschem/fine_transconductor.sch
     - slvt pair on vprop against vcm, 16x output copies into the tail (13 transistors)
   * - feedback_divider
     - spice/feedback_divider.spice
     - Two TSPC 2/3 cells and an extension stage count alternate half periods, fb retimed by clk (136 transistors)
   * - divide_by_2_3, divider_*
     - xschem/*.sch
     - TSPC 2/3 cell, extension stage, ratio logic, output stage
   * - output_divider, output_buffer
     - xschem/output_*.sch
     - Divide by 1, 2, 4, 8 with a retimed select, four-inverter buffer into 20 fF (102 transistors)
   * - integral_path
     - rtl/integral_path.sv
     - Retiming on the falling edge, saturating accumulator, delta-sigma, thermometer decode

3. Ports
========

The analog top level (spice/clock_generator.spice) has the ports below. The
integral path drives the DAC bits and the pump enable through kit inverters.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 0.7 V +- 5%
   * - ref
     - input
     - 250 MHz reference, CMOS levels
   * - clk_out
     - output
     - Output clock into 20 fF
   * - band0 to band4
     - input
     - Band code, rising as frequency falls
   * - t0 to t62, b0 to b3
     - input
     - DAC thermometer and binary bits, active low
   * - icp0 to icp4, pump_enable
     - input
     - Charge pump code and enable
   * - n0 to n4, sel0, sel1
     - input
     - Feedback ratio N and output division select
   * - bbpd_early, bbpd_late
     - output
     - Detector decision and its complement

4. Results at tt
================

RESULTS_SECTION
