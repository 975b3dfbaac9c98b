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

The figures in this section are from the schematic at tt (transistor netlists
with estimated wire loads, no layout) unless a corner is named. Each names its
run. Block figures come from first-cut block runs (scratch characterisation
decks, not kept in the project, with kit inverters as drivers and the next stage
as load). Loop figures come from the loop bench (signoff sim, tt). No figure
comes from a model yet, and no random jitter or phase noise is given, because
the noise budget is not built.

4.1 Loop
--------

The loop bench finds the band and a model code on the ring bench (a survey of
bands 2, 6, 10 and 14 at code 512, then one run that confirms the band and
measures it at codes 256, 512 and 768), then the deck's own lock code from two
open-loop runs of the whole transistor deck 32 LSB either side of the model
code, beside a ring-bench fit of the fine gain. The table below lists the loop
figures at N = 20.

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - Quantity
     - Result
     - Run
   * - Band for 5 GHz, model code
     - band 7, code 369
     - loop bench, ring fit
   * - Frequency at codes 337 and 401 (open loop)
     - 4.946 and 5.048 GHz
     - loop bench, open-loop transistor runs
   * - Lock code
     - 370.8
     - loop bench, open-loop transistor runs
   * - DAC gain at band 7
     - 1.59 MHz per LSB (0.032% of 5 GHz)
     - loop bench, open-loop transistor runs
   * - Fine gain Kv_fine
     - 1.74 per volt
     - loop bench, ring fit with the pump forcing vprop up 94 mV
   * - clk to fb delay
     - 36.6 ps
     - loop bench, open-loop transistor runs
   * - Phase error after closing with 100 ps
     - 99.9, 84.3, 71.2, 59.9 ps ..., about 15% less each cycle
     - loop bench settling run, sign-off run at tt
   * - Largest phase error over the last 10 cycles before the step
     - 5.2 ps (limit 25 ps)
     - loop bench settling run, sign-off run at tt
   * - Phase error after a 40 ps reference step
     - -36.5 ps, back to 4.3 ps after 40 cycles
     - loop bench settling run, sign-off run at tt
   * - Whole transistor deck started 10 ps from lock
     - 9.4, 6.6, 4.6, 3.2 ps ... 1.6 ps; 0 miscounted fb periods; 0 wrong-sign corrections
     - loop bench transistor run, sign-off run at tt
   * - Reference spur at 5 GHz, last five cycles
     - -53.0 dBc (limit -35 dBc)
     - loop bench transistor run, sign-off run at tt
   * - Power at 5 GHz, every analog block and the 20 fF load
     - 2.51 mW (limit 20 mW)
     - loop bench transistor run, sign-off run at tt
   * - Supply current of the whole deck, open loop
     - 3.4 mA (2.4 mW)
     - loop bench, open-loop transistor run

4.2 Ring and tuning
-------------------

The tuning bench steps every band through DAC code 0 and 1023 in one transient,
with the ring driving the feedback divider. The table below gives its figures
from the sign-off run on a clean clone. The ss point of that run failed on its
first window, because the ring's start-up fell into it. The bench now starts
with a 1 ns lead-in, and the ss figures are not yet measured.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - tt
     - ff
     - Limit
   * - Lowest band at code 0
     - 1.316 GHz
     - 1.738 GHz
     - at most 2.5 GHz
   * - Highest band at code 1023
     - 9.093 GHz
     - 9.780 GHz
     - at least 5.0 GHz
   * - Least overlap of adjacent bands
     - 14.3%
     - 12.4%
     - at least 5%
   * - Highest band, every wire load doubled
     - 8.945 GHz
     - 9.627 GHz
     - at least 5.0 GHz
   * - Least overlap, every wire load doubled
     - 14.9%
     - 12.7%
     - at least 5%
   * - Start from the common-mode latched state, band 31
     - oscillates
     - oscillates
     - oscillates

The largest band step is 9.07% at tt (band 7 to 8). The DAC span is 17.6% of
the band centre at band 0 and 30% at band 8, so bands 0 and 1 fall short of
+-12% but lie above 7 GHz. doc/plots/tuning_tt.png shows the bands at tt and doc/plots/lock_transient_tt.png the settling run at tt, both from the sign-off run by doc/plots/make_plots.py. The
ring draws 2.0 mA (1.4 mW) at band 16, and its tail sits at 0.34 to 0.37 V
(ring block run).

4.3 Blocks
----------

The table below gives the first-cut block figures.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Result
     - Run
   * - Bias sink current, tt / ss / ff
     - 10.06 / 10.40 / 10.69 uA
     - bias block run
   * - vcm, tt / ss / ff
     - 349.6 / 331.5 / 367.2 mV
     - bias block run
   * - vcm shift for +80 / -80 uA, ss
     - +5.4 / -3.5 mV
     - bias block run
   * - PFD reset pulse, tt / ss / ff
     - 33.1 / 44.2 / 25.5 ps
     - PFD block run (3 fF loads)
   * - Pump current at code 20, up / down at vcm
     - 49.05 / 49.68 uA
     - pump block run
   * - Pump mismatch over vcm +- 100 mV
     - at most 7.3% at tt, 13.7% at ss (out at 0.45 V)
     - pump block run
   * - Pump static offset, tt / ss / ff
     - -3.5 / -4.3 / -1.3 ps
     - pump block run with the PFD
   * - Detector offset, tt / ss / ff
     - 0.92 / 0.79 / 1.04 ps
     - detector block run, bisection
   * - Detector worst settle within 1 ps
     - 77.7 ps tt, 123 ps ss with doubled wire load
     - detector block run
   * - DAC step 15 to 16 and 511 to 512
     - 1.00 LSB at tt, ss and ff, tail 0.25 to 0.55 V
     - DAC block run
   * - DAC step 15 to 16 over 20 mismatch seeds
     - -4.57 to +5.80 LSB (sigma 2.83 LSB)
     - DAC block run, 10 mV sigma per device
   * - fb duty, N = 10 to 20
     - 49.6 to 54.2%
     - divider block run, 5 GHz
   * - Highest divider input, tt / ss / ff
     - 13 / 10 / 19 GHz or more
     - divider block run
   * - Output duty at divide-by-1, tt / ss / ff
     - 49.39 / 48.08 / 50.01%
     - output block run, no mismatch
   * - Output rise / fall into 20 fF
     - 15.3 / 14.9 ps
     - output block run

4.4 Rows not yet met
--------------------

Every row that is not met or not yet built is listed in signoff/pending with its
reason. The pump's up/down mismatch under 10 mV per device is about 18% (one
sigma, from simulated sensitivities), and the DAC's 15 to 16 step reaches 5.8
LSB over 20 seeds against the project's 4 LSB, so both blocks will need more
devices or a different bias when the mismatch benches are built.
