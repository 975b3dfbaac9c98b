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

4. Results
==========

The figures in this section are from the schematic at tt (transistor netlists
with estimated wire loads, no layout) unless a corner is named. Each names its
run. Block figures come from first-cut block runs (scratch characterisation
decks, not kept in the project, with kit inverters as drivers and the next stage
as load). Loop and tuning figures come from the loop and tuning benches in the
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

4.5 Detector and output duty under mismatch
-------------------------------------------

Both benches give every transistor its own threshold offset (delvtrand, 10 mV
sigma, seeds 1 to 20, benches/mismatch.py), kit inverters included, and the
figure of a row is the worst seed. The detector bench drives fb and fbb from
the divider output stage clocked at 5 GHz and ref through two kit inverters,
loads fb and ref with the PFD and a logic input, and finds the fb-against-ref
time at the detector pins at which the decision flips, untrimmed, within a
bracket of under 1 ps. The table below gives its figures (positive means the
detector reads early until fb lags ref by that much).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner and wire load
     - No mismatch
     - Mean, sigma
     - Worst seed
     - CPU
   * - tt
     - +4.60 ps
     - +4.47, 0.38 ps
     - +5.02 ps
     - 151 s
   * - tt, doubled wire
     - +5.47 ps
     - +5.44, 0.37 ps
     - +6.15 ps
     - 149 s
   * - ss
     - +6.19 ps
     - +5.88, 0.45 ps
     - +6.66 ps
     - 163 s
   * - ss, doubled wire
     - +7.07 ps
     - +6.94, 0.55 ps
     - +8.09 ps
     - 162 s
   * - ff
     - +3.81 ps
     - +4.00, 0.55 ps
     - +5.02 ps
     - 235 s
   * - ff, doubled wire
     - +3.30 ps
     - +3.16, 0.38 ps
     - +3.84 ps
     - 256 s

The limit is 15 ps. The tt rows come from the detector bench of commit
885701b, the ss rows from commits f6735c0 and 6acfdb3, the doubled-wire ff
row from commit cd37646 and the ff row from commit e7dac96, each from `signoff
sim` of the detector bench on the schematic. The later commits only added the
reruns at a shorter step limit, the initial state of the output stage and the
tolerance for mixed decisions. At ff many runs collapse their time step at the
5 ps limit and are repeated at 3 ps, which costs the extra CPU. The step limit
itself moves the flip by up to 0.9 ps at ff (seed 2 gave +4.36 ps with rounds
at 5 ps and +3.43 ps with every round at 3 ps), so each figure carries about
1 ps of numerical uncertainty, and no run at 1 ps has checked tt or ss. Mismatch moves
the flip by only 0.37 to 0.55 ps (one sigma), so the offset without mismatch
is most of each figure. That offset is 2.8 to 5.4 ps later than in the first-cut
block run of section 4.3 (design notes 8.5).

The duty bench runs the ring with its DAC, fine transconductor, bias and
filter, loaded by the feedback divider, through the output divider at
divide-by-1 and the output buffer into 20 fF. At the lock code of the loop
bench the seeds ran from 2.95 to 5.62 GHz at tt (first 0.8 ns after the
start), because mismatch in the bias
and DAC mirrors moves the whole tail current, so each seed is retuned to about
5 GHz (band and code predicted from its frequency at the lock code) before its
duty is measured. The run without mismatch settles for 6 ns, and every seed
starts from its last point. The table below gives the duty of clk_out at
half supply, averaged over the complete cycles of the last 0.8 ns.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 14 16

   * - Corner and wire load
     - No mismatch
     - Mean, sigma
     - Worst seed
     - CPU
     - Seed frequencies
   * - tt
     - 48.83%
     - 48.21, 0.96%
     - 46.47%
     - 613 s
     - 4.87 to 5.49 GHz
   * - tt, doubled wire
     - 48.56%
     - 49.10, 1.05%
     - 47.13%
     - 619 s
     - 4.75 to 5.18 GHz
   * - ss
     - 48.08%
     - 47.15, 1.12%
     - 45.16%
     - 542 s
     - 4.99 to 5.56 GHz
   * - ss, doubled wire
     - 47.43%
     - 47.60, 1.24%
     - 45.34%
     - 602 s
     - 4.90 to 5.21 GHz
   * - ff
     - 49.48%
     - 48.98, 0.84%
     - 47.59%
     - 670 s
     - 4.36 to 5.34 GHz
   * - ff, doubled wire
     - 49.37%
     - 49.97, 0.96%
     - +51.88%
     - 677 s
     - 4.33 to 5.28 GHz

The limits are 47% and 53%, and the worst seed misses the lower one at tt and
ss. The duty without mismatch is already below 50% at 5 GHz (48.8% at tt),
which leaves about 1.8% for mismatch, against a seed sigma of about 1%. The tt
and ss rows come from the duty bench of commit cd37646, and the ff and
doubled-wire tt rows from that of commit 79f93ad (run at commits 535e263 and
1fb1f17, which left the duty bench as it was), each from `signoff sim` on the
schematic. The retuning is one prediction from
the frequency in the first 0.8 ns after the start (1.2 ns from commit 79f93ad)
with the DAC and band steps of tt, which reads up to several percent off, so
the seeds ran at 4.33 to 5.56 GHz and not at exactly 5 GHz. The ss and ff
rows with doubled wire load come from commit 9c0b6fa (the duty bench of
79f93ad). At ff with doubled wire load the worst seed lies above 50%, which
the signed figure shows.
