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
     - 2.5 uA per code, code 1 to 31, gate-switched degenerated branches, sink bias trimmed by a replica at vprop (128 transistors)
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
     - Stage of 320-fin inverters with a 160-fin latch, 10.5 to 168 fF band capacitors, AC-coupled clock buffer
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

4. Results
==========

The figures in this section are from the schematic at tt (transistor netlists
with estimated wire loads, no layout) unless a corner is named. Each names its
run. Block figures come from first-cut block runs (scratch characterisation
decks, not kept in the project, with kit inverters as drivers and the next stage
as load), except the pump figures, which come from the pump testbench
benches/blocks/charge_pump.spice at commit 8241861 (vprop held about vcm by a
source, the PFD and the proportional filter for the static offset). Loop and tuning figures come from the loop and tuning benches in the
sign-off run of commit 8cfaa64. No figure comes from a model yet, and no random
jitter or phase noise is given, because the noise budget is not built; when it
is, they will be estimates from simulated sensitivities and device noise.

4.1 Loop
--------

The loop bench finds the band and a model code on the ring bench (a survey of
bands 2, 6, 10 and 14 at code 512, then one run that confirms the band and
measures it at codes 256, 512 and 768), then the deck's own lock code from two
open-loop runs of the whole transistor deck 32 LSB either side of the model
code, beside a ring-bench fit of the fine gain. The table below lists the loop
figures at N = 20.
All figures are from the sign-off run of commit 8cfaa64 (.ci/run on a clean
clone).

.. list-table::
   :header-rows: 1
   :widths: 31 17 17 17 18

   * - Quantity
     - tt
     - ss
     - ff
     - Run
   * - Band for 5 GHz, model code
     - band 7, 343.8
     - band 10, 420.0
     - band 8, 378.7
     - ring fit
   * - Open-loop frequency 32 LSB either side
     - 4.927 GHz at 312, 5.029 GHz at 376
     - 4.929 GHz at 388, 5.057 GHz at 452
     - 4.938 GHz at 347, 5.020 GHz at 411
     - open-loop transistor runs
   * - Lock code
     - 357.9
     - 423.5
     - 395.3
     - open-loop transistor runs
   * - Fine gain Kv_fine
     - 1.69 per volt
     - 1.13 per volt
     - 2.06 per volt
     - ring fit, pump forcing vprop up about 100 mV
   * - clk to fb delay
     - 36.6 ps
     - 49.2 ps
     - 27.8 ps
     - open-loop transistor runs
   * - Phase error after closing with 100 ps
     - 99.9, 84.3, 70.9, 59.6 ps ...
     - 100.0, 88.7, 78.6, 69.8 ps ...
     - 99.6, 85.0, 72.3, 61.4 ps ...
     - settling run
   * - Largest phase error over the last 10 cycles before the step (limit 25 ps)
     - 2.3 ps
     - 11.7 ps
     - 4.7 ps
     - settling run
   * - Phase error after a 40 ps reference step, then 40 cycles later
     - -38.5 ps, 3.1 ps
     - -31.1 ps, 9.0 ps
     - -36.5 ps, 3.3 ps
     - settling run
   * - Whole transistor deck started near 10 ps from lock, 10 cycles
     - 8.8, 5.6, 3.3, 1.6 ... -0.4 ps
     - 9.2, 7.6, 6.8, 6.6 ... 9.7 ps
     - 7.8, 5.1, 2.9, 1.0 ... -5.4 ps
     - transistor run
   * - fb periods without 20 ring cycles; corrections of the wrong sign
     - 0; 0
     - 0; 0
     - 0; 0
     - transistor run
   * - Reference spur at 5 GHz, last five cycles (limit -35 dBc)
     - -49.1 dBc
     - -50.6 dBc
     - -44.0 dBc
     - transistor run
   * - Power at 5 GHz, every analog block and the 20 fF load (limit 20 mW at tt)
     - 2.52 mW
     - 2.30 mW
     - 3.02 mW
     - transistor run

At ss the settling run holds about 10 ps: the behavioural oscillator starts at
the preset code 423, 0.5 LSB (about 1 MHz) from the lock code, and at tracking
gain the integral path removes that slowly, so the proportional path holds the
phase error that offsets it. The transistor run at ss shows the same drift
(6.6 ps rising to 9.7 ps).

4.2 Ring and tuning
-------------------

The tuning bench steps every band through DAC code 0 and 1023 in one transient,
with the ring driving the feedback divider. The table below gives its figures
from the sign-off run of commit 8cfaa64 on a clean clone (.ci/run).

.. list-table::
   :header-rows: 1
   :widths: 31 17 17 17 18

   * - Quantity
     - tt
     - ss
     - ff
     - Limit
   * - Lowest band at code 0
     - 1.316 GHz
     - 1.134 GHz
     - 1.738 GHz
     - at most 2.5 GHz
   * - Highest band at code 1023
     - 9.099 GHz
     - 8.831 GHz
     - 9.781 GHz
     - at least 5.0 GHz
   * - Least overlap of adjacent bands
     - 13.8%
     - 15.4%
     - 12.1%
     - at least 5%
   * - Highest band, every wire load doubled
     - 8.955 GHz
     - 8.682 GHz
     - 9.637 GHz
     - at least 5.0 GHz
   * - Least overlap, every wire load doubled
     - 14.0%
     - 15.4%
     - 12.4%
     - at least 5%
   * - Largest band step (geometric band centres)
     - 9.04%
     - 10.10%
     - 8.06%
     - architecture budget 10%
   * - Largest band step, every wire load doubled
     - 9.34%
     - 10.15%
     - 8.20%
     - architecture budget 10%
   * - Start from the common-mode latched state, band 31
     - oscillates
     - oscillates
     - oscillates
     - oscillates

The table above is from band capacitors of 12 to 192 fF. With the present
10.5 to 168 fF, the tuning bench at ss (signoff sim at the nominal wire load,
commit 8241861) gives the figures below. The other corners and the doubled
wire load have not been rerun, so the row ring_band_step stays in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Quantity at ss
     - 12 to 192 fF
     - 10.5 to 168 fF
   * - Lowest band at code 0
     - 1.134 GHz
     - 1.265 GHz
   * - Highest band at code 1023
     - 8.831 GHz
     - 8.830 GHz
   * - Least overlap of adjacent bands
     - 15.4%
     - 15.3%
   * - Largest band step (bands 15 to 16)
     - 10.10%
     - 8.67%
The DAC span is 17.6% of
the band centre at band 0 and 30% at band 8, so bands 0 and 1 fall short of
+-12% but lie above 7 GHz. doc/plots/tuning_tt.png shows the bands at tt and
doc/plots/lock_transient_tt.png the settling run at tt, both drawn by
doc/plots/make_plots.py from the sign-off run of commit 8cfaa64. The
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
   * - Pump current at code 20, up / down at vcm, tt
     - 48.57 / 48.49 uA
     - pump testbench
   * - Pump current at code 1 and 31, up, tt
     - 2.44 / 75.00 uA
     - pump testbench
   * - Pump mismatch over vcm +- 100 mV, code 20
     - at most 0.4% at tt, 2.8% at ss, 0.2% at ff
     - pump testbench
   * - Pump mismatch at vcm over 20 seeds, tt
     - sigma 5.0%, -9.1 to +10.2%
     - pump scratch run, 10 mV sigma per device
   * - Pump static offset, tt / ss / ff
     - -1.8 / -3.0 / -1.1 ps
     - pump testbench with the PFD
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
reason. The pump's up/down mismatch under 10 mV per device reaches 10.2% in
20 seeds at tt (5.0% one sigma), just over the architecture's 10%, and the
DAC's 15 to 16 step reaches 5.8 LSB over 20 seeds against the project's
4 LSB.
