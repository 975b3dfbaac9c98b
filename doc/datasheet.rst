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

3.1 Logic
---------

The logic (rtl/, top clock_generator_logic) is synthesisable SystemVerilog
clocked by ref. Only two counters run in other domains, one on fb and one on
the undivided ring clock. reset_n is asserted asynchronously and released
through two flops on ref. From reset the bias settles for 250 reference cycles
(1 us), the band search and the DAC search place the ring within 1% of N times
the reference, and the loop closes at the acquisition gain of 1 LSB a cycle.
Once locked the integral path loads the mean code of its last 64 acquisition
cycles and steps down to the tracking gain. An accepted write of N or icp_base,
a write of the start bit, a loss of lock and an acquisition that does not lock
within 2048 cycles all restart the sequence at the band search. The modules
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Module
     - Function
   * - register_block
     - Registers below, icp_code = round(icp_base x N / 16) held within 1 to 31, tracking exponent k = k_base + round(2 log2(20 / N)) up to 10
   * - startup_sequencer
     - Bias wait, search, loop closing, acquisition, tracking and restarts; pump_enable changes on the falling edge of ref
   * - band_search
     - Binary search of the 5 band bits at mid-code with the pump off, then of the 6 thermometer bits, then the band records
   * - frequency_counter
     - Count of a foreign clock over a window of reference cycles, window in through two flops, done back through two flops, timeout 32 cycles after the window
   * - lock_detector
     - Lock and loss of lock from the detector decisions, the DAC code and an fb count
   * - integral_path
     - Accumulator, delta-sigma and DAC decoding

The band search counts the ring clock, because one fb cycle is N ring cycles
and a band record from fb counts would be 16 LSB coarse. A ring count over 128
reference cycles must reach 0.953 of N x 128 for a band bit to stay set, so the
target falls near the middle of the chosen band's DAC span. Each DAC step keeps
its bit while the ring count over 256 cycles is at most N x 256, and the DAC
code is the thermometer result with the binary bits at 8. A check count then
refuses a residual above N counts in 128 cycles (0.78%). The DAC gain is
counted 256 LSB below and above the result, and the band records hold the code
jump that keeps the frequency when the band moves to B-2, B-1, B+1 or B+2,
taken from the count of that band at the same code. The ring counter is a
ripple counter, so only its first flop runs at the ring frequency (up to about
10 GHz at ff). The fb counter is synchronous. A counter whose clock never runs
(a ring latched at power-up) gives a timeout in place of a count, which fails
the calibration during the search and is a loss of lock while locked.

The loop closes from a code 32 LSB below the search result, so the ring runs
slow, and the pump is enabled after the first reference interval without an fb
edge. The PFD then starts from a reference edge without a stale fb edge. No
such interval within 1024 cycles fails the calibration.

Lock is flagged after eight consecutive 32-cycle windows in which the detector
said early 8 to 24 times and the DAC code stayed off 0 and 1023. Lock is lost
when an fb count over 256 reference cycles is more than 2 away from 256, when
the count times out, or when the code sits at 0 or 1023 for a whole window.

The registers are listed below. A write of N outside 10 to 20, of icp_base of 0
or above 25, or of k_base above 10 is refused. The register keeps its value and
status bit 4 is set.

.. list-table::
   :header-rows: 1
   :widths: 10 18 46 26

   * - Address
     - Name
     - Fields
     - Reset value
   * - 0
     - control
     - bit 0 enable, bit 1 start (reads 0), bit 2 drift tracking enable, bit 3 band override enable, bit 4 code override enable
     - enable set, others clear
   * - 1
     - ratio
     - N, 10 to 20
     - 20
   * - 2
     - output
     - output_select, 0 to 3 for division by 1, 2, 4, 8
     - 0
   * - 3
     - pump
     - icp_base, 1 to 25
     - 16
   * - 4
     - gain
     - k_base, 0 to 10
     - 8
   * - 5
     - band
     - band override
     - 16
   * - 6, 7
     - code
     - DAC code override, low 8 and high 2 bits
     - 512
   * - 8
     - status
     - bit 0 lock, bit 1 calibration done, bit 2 calibration failed, bit 3 loss of lock seen, bit 4 refused write
     - 0
   * - 9
     - readback
     - band
     -
   * - 10, 11
     - readback
     - DAC code, low 8 and high 2 bits
     -

Bits 3 and 4 of the status register are sticky. Writing a one to either bit
clears it, and an event in the same cycle wins over the clear. An override
replaces its search result. With the code override the DAC search and the
residual check are skipped. Drift tracking enable is held for the drift
tracking that steps the band while locked, which is not built yet.

The logic testbenches (make rtl-test) close a behavioural loop around the top:
a banded ring model with unequal band steps of 3 to 7% and a DAC span of
+-12% with a slight bow, a proportional path that moves the ring by 18% for a
full-period phase error, and fb high at a reference edge read as early. These
are RTL figures with a behavioural ring, not schematic figures. The results
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Result
   * - Calibration time, every N at ring scales 0.75, 1.0 and 1.3
     - 3555 reference cycles (14.2 us)
   * - Residual frequency error after the search
     - 0.351% worst
   * - Band record error against the model
     - 33.3 LSB worst over two bands
   * - Lock after reset at N = 20
     - 16.80 us, phase error within 11.9 ps over the next 200 cycles
   * - Lock after a write of N = 11, N = 15
     - 15.45 us, 15.64 us
   * - Synthesis (make synth-check, Yosys generic cells)
     - 2930 cells, no latch

The records and their divider are not used by any output yet, so synthesis
removes them until drift tracking reads them.

4. Results
==========

The figures in this section are from the schematic at tt (transistor netlists
with estimated wire loads, no layout) unless a corner is named. Each names its
run. Block figures come from the blocks bench (section 4.3), except a few that
remain from first-cut block runs and are named there. Loop and tuning figures
come from the loop and tuning benches in the sign-off run of commit 8cfaa64.
Bandwidth, peaking and lock time come from the models (section 4.7) on the
parameters that the blocks bench fits at each corner. Random jitter and phase
noise (sections 4.6 and 4.7) are estimates from simulated sensitivities and
device noise.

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

The largest band step at ss is over the architecture's 10% budget and is
listed in signoff/pending (ring_band_step).
The DAC span is 17.6% of
the band centre at band 0 and 30% at band 8, so bands 0 and 1 fall short of
+-12% but lie above 7 GHz. doc/plots/tuning_tt.png shows the bands at tt and
doc/plots/lock_transient_tt.png the settling run at tt, both drawn by
doc/plots/make_plots.py from the sign-off run of commit 8cfaa64. The
ring draws 2.0 mA (1.4 mW) at band 16, and its tail sits at 0.34 to 0.37 V
(ring block run).

4.3 Blocks
----------

The blocks bench (benches/blocks.py) runs one plain ngspice deck per block from
benches/blocks/, each driven through kit inverters and loaded with its next
stage, at the corner that signoff hands it. `make blocks-decks CORNER=tt`
repeats it. DC and AC runs measure the pump, DAC, fine transconductor, bias
and filter with their outputs held at the next stage's running level (vprop
against vcm, the ring tail at the level of the ring run). Transient runs
measure the ring at bands 0, 4, 8, 16 and 31 at DAC codes 0 and 1023, the PFD,
the detector, the feedback divider at a 5 GHz clock and at the ring's top
frequency, and the output divider. The other 27 bands are a monotone cubic in
the period over the band code through the measured five. The bench writes the
model's parameter file (blocks.json) from these runs and runs the models on it
(section 4.7). The table below gives its figures from `signoff sim` at each
corner on commit db65145.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 19

   * - Quantity
     - tt
     - ss
     - ff
     - Run
   * - Band 0 at code 0 and 1023
     - 7.640, 9.372 GHz
     - 7.478, 9.128 GHz
     - 8.105, 9.971 GHz
     - ring run
   * - Band 31 at code 0 and 1023
     - 1.325, 1.681 GHz
     - 1.170, 1.526 GHz
     - 1.692, 2.157 GHz
     - ring run
   * - DAC span, bands 0 / 8 / 31
     - +-10.2 / 16.4 / 11.8%
     - +-9.9 / 13.3 / 13.2%
     - +-10.3 / 13.2 / 12.1%
     - ring run
   * - Band for 5 GHz (N = 20), DAC step there
     - band 8, 1.57 MHz (5.6 ps)
     - band 11, 1.80 MHz (10.3 ps)
     - band 8, 1.30 MHz (5.0 ps)
     - band fit; ps held by the proportional path
   * - Band for 2.5 GHz (N = 10), DAC step there
     - band 18, 0.67 MHz (9.6 ps)
     - band 20, 1.10 MHz (25.1 ps)
     - band 22, 0.61 MHz (9.4 ps)
     - band fit
   * - Pump current per code
     - 2.511 uA
     - 2.481 uA
     - 2.748 uA
     - pump DC sweep, codes 1 to 31
   * - Pump up / down at code 20, vcm
     - 49.97 / 50.64 uA
     - 49.53 / 50.11 uA
     - 54.39 / 55.65 uA
     - pump DC sweep
   * - Pump mismatch, codes 10 to 31, vcm +- 100 mV (budget 10%)
     - -7.6% (code 31)
     - -13.8% (code 31)
     - -7.9% (code 31)
     - pump DC sweep
   * - R, Cripple
     - 2029 Ohm, 254 fF
     - 2449 Ohm, 308 fF
     - 1620 Ohm, 202 fF
     - filter AC run
   * - Fine transconductor gm at vcm
     - 4.12 mS
     - 2.71 mS
     - 5.95 mS
     - DC run, tail held at the ring's level
   * - Kv_fine at band 8
     - 2.18 per volt
     - 1.15 per volt
     - 2.34 per volt
     - gm and the ring's frequency against tail current
   * - DAC at code 0 and 1023, LSB
     - 1.859, 2.479 mA, 0.606 uA
     - 1.894, 2.520 mA, 0.613 uA
     - 2.008, 2.677 mA, 0.654 uA
     - DAC DC sweep
   * - DAC step 15 to 16, 511 to 512, no mismatch
     - 1.45, 1.45 LSB
     - 1.42, 1.39 LSB
     - 1.45, 1.45 LSB
     - DAC DC sweep
   * - DAC step 15 to 16 over 20 seeds (project row, 4 LSB)
     - +0.17 to +4.54 LSB
     - +0.44 to +3.48 LSB
     - -0.08 to +6.08 LSB
     - DAC DC sweep, 10 mV delvtrand per device
   * - vcm, and its shift for 80 uA sourced / sunk
     - 349.4 mV, +3.15 / -2.03 mV
     - 331.3 mV, +5.44 / -3.49 mV
     - 367.1 mV, +2.07 / -1.39 mV
     - bias DC run
   * - PFD reset pulse
     - 35.1 ps
     - 47.2 ps
     - 27.0 ps
     - PFD run, pump as load
   * - Detector decision point, fb against ref
     - +3.69 ps
     - +5.05 ps
     - +2.61 ps
     - detector runs, PFD beside it
   * - Detector worst settle, within 0.2 ps of that point
     - 48.4 ps
     - 69.4 ps
     - 35.7 ps
     - detector runs
   * - fb duty, N = 10 to 20, either half high (45 to 55%)
     - 45.10 to 54.19%
     - 44.99 to 54.08%
     - 45.20 to 54.29%
     - divider run, 5 GHz clock
   * - fb duty at even N
     - 49.63 to 49.81%
     - 49.48 to 49.73%
     - 49.73 to 49.87%
     - divider run
   * - clk to fb delay
     - 34.4 ps
     - 46.3 ps
     - 26.2 ps
     - divider run
   * - Divide by 20 at the ring's top frequency
     - 9.37 GHz, 0 miscounts
     - 9.13 GHz, 0 miscounts
     - 9.97 GHz, 0 miscounts
     - divider run
   * - Output duty at divide by 1 / 2 / 4 / 8
     - 50.7 / 50.1 / 50.2 / 50.2%
     - 50.6 / 49.8 / 50.0 / 50.2%
     - 50.7 / 50.2 / 50.3 / 50.3%
     - output run, 20 fF, no mismatch

Where these figures differ from the first-cut block runs, the blocks bench
settles the figure. Without mismatch the DAC's 15 to 16 step is 1.45 LSB
at tt (first-cut runs 1.00 LSB), because the four binary cells together come
about 0.45 LSB short of 15 LSB against the unit cells at the ring's tail
level. Over 20 seeds
it spans +0.17 to +4.54 LSB at tt, +0.44 to +3.48 LSB at ss and
-0.08 to +6.08 LSB at ff, so the project row dac_step (4 LSB, by magnitude) is
missed and listed in signoff/pending. At N = 20 one LSB moves the ring by
1.57 MHz (313 ppm) at tt, which the proportional path holds as 5.6 ps at the
detector, against the planned 1.2 MHz (240 ppm) and 5.5 ps. These replace the
earlier listing of 1.59 MHz and 7.3 ps. At even N fb is high for 49.5
to 49.9% of its period. At odd N one half holds floor(N/2) clk cycles and
the other ceil(N/2), and which of them is high depends on the divider's state,
so fb reads 45.1% or 54.2% at N = 11 at tt. The first-cut runs saw one
state only (49.0 to 54.2%). The 45 to 55% of the architecture holds at tt and
ff with either state, and at ss fb reads 44.99% at N = 11 with the shorter
half high (listed in signoff/pending). The divider counted 20 clk cycles
in every fb period at the ring's top frequency, 9.97 GHz at ff. The detector
decides 50/50 with fb +3.69 ps late at its own pins at tt, where the first-cut
run gave 0.92 ps. The bench measures at the pins with the PFD beside the
detector on ref and fb, and the detector remembers its last decision, which
moves the point by about 0.1 ps between a rising sweep and an alternating one
(the figure is from alternating sweeps, as in lock).

At ss the ring ran faster at bands 4, 8 and 16 than at tt (band 8 at code 0
at 5.34 GHz against 4.08 GHz), and band 16 at code 1023 read 4.17 GHz, a DAC
span of +-24.7% against about +-13% at bands 8 and 31. The cause was not found.
The band fit at ss inherits it, and so does the DAC step that the model takes
for N = 10 to 16 at ss (1.10 MHz at N = 10, which the proportional path holds
as 25 ps), so the ss model figures at those N are uncertain.

The ring run gives the same figures on a repeat at one commit. Design runs
with other window orders moved band frequencies by up to 1% and Kv_fine by up
to 7% at tt, because the DAC's base current settles for about 1 ns after a
code step, so Kv_fine and the DAC step in Hz carry that uncertainty.

The figures below remain from the first-cut block runs (scratch decks, not
kept in the project), because the blocks bench does not measure them.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Result
     - Run
   * - Bias sink current, tt / ss / ff
     - 10.06 / 10.40 / 10.69 uA
     - bias block run
   * - Pump static offset, tt / ss / ff
     - -3.5 / -4.3 / -1.3 ps
     - pump block run with the PFD
   * - Detector worst settle, doubled wire load
     - 123 ps at ss
     - detector block run
   * - Highest divider input, tt / ss / ff
     - 13 / 10 / 19 GHz or more
     - divider block run
   * - Output rise / fall into 20 fF
     - 15.3 / 14.9 ps
     - output block run

4.4 Rows not yet met
--------------------

Every row that is not met or not yet built is listed in signoff/pending with its
reason. The pump's up/down mismatch under 10 mV per device is about 18% (one
sigma, from simulated sensitivities), and without mismatch it reaches 13.8% at
ss over vcm +- 100 mV (blocks bench). The DAC's 15 to 16 step reaches 4.54 LSB
at tt and 6.08 LSB at ff over 20 seeds against the project's 4 LSB (blocks
bench), so the project row dac_step is missed.

4.5 Real-number model and logic bench
-------------------------------------

The real-number model (model/, SystemVerilog run in Icarus 13) wraps the
logic of rtl/ with models of the analog blocks. Icarus was chosen because it
runs real variables and fractional delays in a femtosecond time step without a
C++ build, and it already runs the logic's own testbenches. The ring is a phase
integral in time. Its frequency is

    f = f(band, code) x (1 + Kv_fine x (vprop - vcm))

where f(band, code) runs linearly in the DAC code from the band's frequency at
code 0 to the one at code 1023. vprop follows the pump current through R with
Cripple exactly between pump events, and every ring edge is placed by Newton
steps on that integral, so no time step limits the phase. The feedback divider
counts both ring edges and delays fb by the recorded divider delay. The PFD is
tristate with its recorded reset delay, and the pump sources Icp x (1 + m/2)
and sinks Icp x (1 - m/2) for a mismatch m. The detector samples the fb
waveform at the reference edge plus its offset, and bbpd_early appears 75 ps
after the edge. A ring latched in common mode gives no edges at all.

The parameters of each corner are in model/parameters/tt.json, ss.json and
ff.json, written by model/parameters/make_parameters.py from the recorded
figures below. The 32-band table was not recorded, so the generator builds one
that holds exactly the recorded ends, least overlap, largest band step and lock
point. Every band has the same span ratio, 1/f at code 0 is a cubic in the band
code, and the largest step sits between bands 15 and 16, whose position is not
recorded. The blocks bench writes files of the same form from its own block
runs at its corner.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - Lowest band at code 0, highest band at code 1023
     - 1.316, 9.099 GHz
     - 1.134, 8.831 GHz
     - 1.738, 9.781 GHz
     - tuning bench, sign-off run of 8cfaa64
   * - Least overlap, largest band step
     - 13.8%, 9.04%
     - 15.4%, 10.10%
     - 12.1%, 8.06%
     - tuning bench, sign-off run of 8cfaa64
   * - Band and code for 5 GHz
     - 7, 357.9
     - 10, 423.5
     - 8, 395.3
     - loop bench, sign-off run of 8cfaa64
   * - Kv_fine, clk to fb delay
     - 1.69 /V, 36.6 ps
     - 1.13 /V, 49.2 ps
     - 2.06 /V, 27.8 ps
     - loop bench, sign-off run of 8cfaa64
   * - PFD reset, detector offset
     - 33.1, 0.92 ps
     - 44.2, 0.79 ps
     - 25.5, 1.04 ps
     - block runs (4.3)
   * - Pump mismatch
     - 7.3%
     - 13.7%
     - 7.3%
     - pump block run, ff not recorded
   * - R, Cripple
     - 2.0 kOhm, 250 fF
     - 2.4 kOhm, 300 fF
     - 1.6 kOhm, 200 fF
     - corner factors

The model checks the logic with assertions on every reference edge after
reset is released. They are listed below, and every case of the logic bench
counts any assertion that fires as a failure.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Assertion
     - Condition
   * - unknown_output
     - No logic output is unknown
   * - icp_range
     - icp_code lies within 1 to 31
   * - code_wrap
     - With the pump on in both cycles, the DAC code never moves by 512 LSB or more in one cycle
   * - band_outside_calibration
     - With the pump on in both cycles, a band change is a single step with the code moved the same way on the same edge
   * - pump_before_calibration
     - While the pump is on, the status register shows calibration done and not failed
   * - lock_without_pump
     - Lock is never high on two edges in a row while the pump is off

The logic bench (benches/logic.py, row logic_bench) builds model and logic and
runs the cases below. A case locks when lock is high and every reference cycle
has an fb edge within 25 ps of ref, and its lock time is the start of the first
such run that lasts 1024 cycles. Time limits are counted in reference cycles.
The lock cases also hold the settled run for 1024 more cycles, read the status
register and count clk_out at /1 and one other division.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Checks
   * - lock at N = 10, 14, 20 with tt, ss, ff
     - Lock within 25,000 cycles, held for 2048 cycles, status shows lock and calibration done only, clk_out counts
   * - refused_writes
     - N = 21, icp_base = 26 and k_base = 11 while locked at N = 20 set the refused bit, leave the registers at 20, 16 and 8 and do not restart
   * - relock_n10_to_n11, relock_n20_to_n14
     - A write of N while locked drops lock, and lock returns within 20 us of the write
   * - target_above_range, target_below_range
     - Every band at half (N = 20) or three times (N = 10) its tt frequency: calibration failed within 10,000 cycles, pump and lock never on
   * - ring_latched
     - No ring edges: calibration failed within 10,000 cycles, pump and lock never on
   * - upper_code_rail
     - Locked at N = 20 with k_base = 0 and drift tracking off, the ring slows by 0.0025% a cycle for 6000 cycles: the code reaches 1023, loss of lock is flagged, and code_wrap never fires

The results are listed below. All are model figures from `signoff sim
signoff/clockgen.toml logic --corner tt` on commit bbe2259, where every check
passed (failures = 0) in 124 s of CPU.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Case
     - tt
     - ss
     - ff
   * - Lock after reset, N = 10
     - 16.95 us
     - 16.91 us
     - 16.81 us
   * - Lock after reset, N = 14
     - 16.45 us
     - 16.42 us
     - 16.99 us
   * - Lock after reset, N = 20
     - 16.95 us
     - 16.47 us
     - 16.62 us
   * - Relock after a write of N = 11 at N = 10, N = 14 at N = 20
     - 15.69 us, 15.51 us
     -
     -
   * - Calibration failed flagged, target above or below every band
     - 10.8 us
     -
     -
   * - Calibration failed flagged, ring latched
     - 1.69 us
     -
     -
   * - Cycles at code 1023 before the sequence restarted
     - 65
     -
     -

With tests/faults/band_search_comparison.patch applied to a copy, the same
bench reported failures = 54: no lock case locked, and the failure cases still
passed.

4.6 Noise budget
----------------

Random jitter and phase noise are estimates from simulated sensitivities and
device noise. ngspice has no periodic noise analysis and its devices are silent
in a transient, so no figure here is a measured or simulated jitter.
benches/noise.py makes the runs and model/noise_budget.py combines them:

- one transient of the ring at band 7, DAC code 358, with its DAC, fine
  transconductor, bias, filter and the feedback divider as load (trap, 1 ps
  largest step, about 200 steps per cycle), carrying 24 charge kicks of 2 fC
  of alternating sign spread over the cycle at node1p, then a 20 uA step of
  tail current. The kicks give the node's impulse sensitivity (edge shift per
  unit charge) and the step gives the tail-current-to-frequency sensitivity.
- .noise of one ring stage and its band capacitor with every terminal held at
  the transient's voltages at 24 phases of the cycle. Each device's noise is
  taken as one stationary process scaled by its density at each phase
  (cyclostationary approximation). Its low-frequency part enters through the
  mean of the sensitivity, and its white part folds down from the harmonics.
  A PMOS device draws its noise current from the tail, so it is weighted by the
  node's sensitivity less the tail's. The eight ring nodes are taken as equal.
- .noise of the bias, filter, pump, DAC and fine transconductor into the tail
  held at its running voltage, with the pump idle and, for the 33 ps reset
  overlap of each reference period, with both pump switches on.
- .noise of a kit inverter with its output held at mid-supply, integrated
  over the duration of its edge, for the timing noise of the 11 gate edges
  between the ring clock and the detectors' decisions.

Sources that move the ring frequency are shaped by the oscillator transfer of
model/loop.py and those at the detector by its reference transfer. The
reference is taken at -125 dBc/Hz at 10 kHz, -145 dBc/Hz at 100 kHz and a floor
of -155 dBc/Hz. The delta-sigma error is taken as white and uniform. The jitter
is integrated from 12 kHz to 80 MHz at N = 20. The loop parameters for a run of
benches/noise.py on its own are those of the loop bench in the sign-off run of
8cfaa64 (Kv_fine 1.69 per volt, DAC step 1.59 MHz, icp_code 20, 3.5 ps at the
BBPD), which give 7.59 MHz of bandwidth and 0.28 dB of peaking. The DAC step
of the reworked DAC was not measured here, and it sets only the delta-sigma
share.

The table below gives the jitter of each source at tt. Run A is commit d521999
with the first-cut DAC and transconductor, and run B is commit 014d5dc with the
reworked ones. Both ran benches/noise.py under ``signoff sim`` at tt (run B as
``make noise``) on the schematic at band 7, code 358. In run A the frequency
before the tail step was still read over the last kick. Run A was not repeated
after that fix, which moved the reworked design by 0.1% in tail sensitivity
(5.918 ps at commit 1022ff8 against 5.911 ps at 014d5dc). The budget is that
of the architecture, whose integral path holds the DAC and its bias as well as
the delta-sigma.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Source
     - Budget
     - Run A
     - Run B
   * - Ring devices
     - 2.5 ps
     - 0.93 ps
     - 0.94 ps
   * - DAC and bias
     - 1.5 ps (integral path)
     - 28.63 ps
     - 5.43 ps
   * - Delta-sigma quantisation
     -
     - 0.27 ps
     - 0.26 ps
   * - Fine transconductor
     - 1.5 ps (with R and pump)
     - 3.44 ps
     - 1.86 ps
   * - R and pump
     -
     - 0.97 ps
     - 1.03 ps
   * - BBPD, PFD and divider edges
     - 1.0 ps
     - 0.04 ps
     - 0.04 ps
   * - Reference
     - 0.5 ps
     - 0.07 ps
     - 0.07 ps
   * - Total (limit 4 ps)
     - 3.5 ps
     - 28.87 ps
     - 5.91 ps

Neither run meets the 4 ps limit, and the tail feeders are the cause. In run B
the bias core's noise, which reaches the tail through the DAC's base source,
gives 4.9 ps, the DAC's own devices and its 100 kOhm gate resistor 2.2 ps and
the transconductor 1.9 ps (the bias core split from the DAC by a second bias
instance in a design run). With the other sources as they are, a flat tail
current noise of 0.090 nA/rtHz would give 4 ps.
The sensitivities and densities behind the table are listed below.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Quantity
     - Run A
     - Run B
   * - Ring frequency at code 358
     - 5.009 GHz
     - 5.036 GHz
   * - Tail current to frequency
     - 2.61 MHz/uA
     - 2.67 MHz/uA
   * - node1p sensitivity, rms (mean)
     - 0.456 (-0.303) ps/fC
     - 0.386 (-0.197) ps/fC
   * - Tail noise of DAC and bias at 10 kHz, 1 MHz, 10 MHz
     - 5.97, 1.21, 0.39 nA/rtHz
     - 5.87, 0.175, 0.026 nA/rtHz
   * - Tail noise of the transconductor at 10 kHz, 1 MHz, 10 MHz
     - 0.86, 0.110, 0.073 nA/rtHz
     - 0.41, 0.056, 0.040 nA/rtHz
   * - Timing noise of one gate edge
     - 37 fs
     - 37 fs
   * - CPU time of the estimate
     - 311 s
     - 302 s

doc/plots/phase_noise_tt.png shows the output phase noise of each source in
run B, drawn by doc/plots/phase_noise.py. The first-cut DAC with its bias alone,
at code 358 with the tail held at 0.35 V, drew 1.757 mA and gave 5.15, 1.08 and
0.31 nA/rtHz at 10 kHz, 1 MHz and 10 MHz (a design run of .noise on that deck).
The BBPD's edges act only through the slow integral path, so counting them with
the PFD's overstates them. Code 358 ran the reworked ring 0.7% above 5 GHz,
because the lock code moved with the DAC. The blocks bench passes its own code.

4.7 Loop model
--------------

The loop model (model/loop.py) follows the loop once per reference period T.
The timing error at the detector is te = t_fb - t_ref, positive when fb is
late, and a ring frequency offset df held for one period moves the next fb edge
by -T df / fvco. The proportional path puts the charge Icp te into R and
Cripple. The ring gains Kv_fine q R cycles from it, spread over the following
periods as (1 - p) p^j with p = exp(-T / RC), so each period removes
beta = Icp R Kv_fine / fvco of te, and the crossover is Icp R Kv_fine / (2 pi N).
The integral path takes the detector as sqrt(2/pi) / sigma (0.8 / sigma for a
jitter sigma at its input), adds 2^-k LSB per decision with
k = k_base + round(2 log2(20 / N)) (at most 10, k_base = 8), and moves the ring
by the DAC step of the band that holds N x 250 MHz (the band's span over its
1023 steps). The delta-sigma is unity in the mean. A decision reaches the DAC
two periods after its reference edge: retiming on the falling edge, the
accumulator on the next rising edge, then the DAC register. icp_code is
icp_base N / 16, which is N at the reset value icp_base = 16. Bandwidth is the
lowest offset at which the reference transfer falls 3 dB below N, and peaking
its largest rise, each at
the budget's 3.5 ps at the detector and at half of it, because the integral
zero rises as the jitter falls. A loop whose closed-loop poles leave the unit
circle is refused. The same file gives the phase error per reference cycle
after a reference step (step_response) for the loop bench's agreement figure.

The table below gives the model's bandwidth at 3.5 ps and the larger peaking
of the two jitters at every N, from the parameter files that the blocks bench
wrote at each corner (commit db65145). The limits are 1.5 to 12 MHz and 1.5 dB.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - N
     - tt
     - ss
     - ff
   * - 10
     - 4.77 MHz, 0.27 dB
     - 3.09 MHz, 0.92 dB
     - 4.46 MHz, 0.28 dB
   * - 11
     - 5.26 MHz, 0.23 dB
     - 3.37 MHz, 0.80 dB
     - 4.91 MHz, 0.23 dB
   * - 12
     - 5.83 MHz, 0.37 dB
     - 3.83 MHz, 1.27 dB
     - 5.44 MHz, 0.37 dB
   * - 13
     - 6.34 MHz, 0.35 dB
     - 4.13 MHz, 1.20 dB
     - 5.91 MHz, 0.33 dB
   * - 14
     - 6.86 MHz, 0.32 dB
     - 4.41 MHz, 1.05 dB
     - 6.38 MHz, 0.30 dB
   * - 15
     - 7.38 MHz, 0.29 dB
     - 4.69 MHz, 0.91 dB
     - 6.87 MHz, 0.26 dB
   * - 16
     - 7.91 MHz, 0.24 dB
     - 4.96 MHz, 0.78 dB
     - 7.36 MHz, 0.23 dB
   * - 17
     - 8.53 MHz, 0.43 dB
     - 5.47 MHz, 1.24 dB
     - 7.93 MHz, 0.39 dB
   * - 18
     - 9.08 MHz, 0.40 dB
     - 5.74 MHz, 1.08 dB
     - 8.43 MHz, 0.35 dB
   * - 19
     - 9.63 MHz, 0.37 dB
     - 6.01 MHz, 0.94 dB
     - 8.94 MHz, 0.33 dB
   * - 20
     - 10.19 MHz, 0.32 dB
     - 6.30 MHz, 0.81 dB
     - 9.46 MHz, 0.30 dB

Because the loop is sampled, the model's bandwidth lies 7 to 16% above
Icp R Kv_fine / (2 pi N) (the proportional path alone removes 22% of te per
period at N = 20, tt). At half the jitter the bandwidth rises by at most
8.7%. The bandwidth row takes the lowest figure at 3.5 ps and the highest at
1.75 ps over N.

At tt the blocks bench also runs the noise estimate of section 4.6 at N = 20
with the loop parameters above, and the budget gives 5.10 ps of random jitter
from 12 kHz to 80 MHz against the specification's 4 ps, 4.68 ps of it from the
DAC and its bias (an estimate from simulated sensitivities and device noise,
`signoff sim` at tt on commit db65145, 297 s of CPU). It runs at the noise
bench's lock band and code (band 7, code 358, where the ring ran at 5.036 GHz),
because at band 8, code 588, which the band fit gives for 5 GHz, its ring
analysis returned 47 ns from the ring alone (a design run at commit 9de27b1).

The real-number model (section 4.5) ran from reset on the same parameter files
(model/cold_start.py), and the table below gives its lock time at every N in
us. The limit is 20 us. Lock ends only once lock is high and the phase error
stays within 25 ps.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - N
     - tt
     - ss
     - ff
   * - 10
     - 16.49
     - 16.52
     - 16.75
   * - 11
     - 16.75
     - 16.60
     - 16.84
   * - 12
     - 16.61
     - 16.59
     - 16.85
   * - 13
     - 16.47
     - 16.66
     - 16.66
   * - 14
     - 16.63
     - 16.57
     - 16.58
   * - 15
     - 16.76
     - 16.54
     - 16.69
   * - 16
     - 16.56
     - 16.48
     - 16.63
   * - 17
     - 16.56
     - 16.64
     - 16.67
   * - 18
     - 16.60
     - 16.63
     - 16.53
   * - 19
     - 16.45
     - 16.54
     - 16.54
   * - 20
     - 16.54
     - 16.45
     - 16.77
