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
as load). Tuning figures come from the tuning bench in the sign-off run of
commit 8cfaa64, and loop figures from the loop bench runs named in section 4.1.
The loop model enters only the agreement figure of section 4.1, and no random
jitter or phase noise is given, because the noise budget is not built; when it
is, they will be estimates from simulated sensitivities and device noise.

4.1 Loop
--------

The loop bench first finds the band and a model code on the ring bench. One
run measures the band at codes 256, 512 and 768, its slower neighbour at 512,
and the band again with the pump's up switch held on, which gives the fine
gain and the pump current. One open-loop run of the whole transistor deck then
holds the model code less 32 LSB and, after a code switch, the model code plus
32 LSB. Its two frequencies give the DAC step and the deck's own lock code, and
its tail currents, tail voltages and divider edges fit the stand-ins of the
settling run. The whole deck holds a 1 GOhm shunt on every node through its
transients.

The settling run keeps every block as transistors except the ring and the
dividers. It closes 8 LSB below the lock code with 100 ps of phase error at
acquisition gain, shifts to tracking gain after 72 cycles, judges lock over
cycles 80 to 87 and steps the reference phase by 40 ps at cycle 88. The
transistor run is the whole transistor deck at the lock code and tracking gain.
It closes at the phase error where the pump balances, runs three cycles that
must move by 1 ps a cycle or less for the spur and power, then steps to about
25 ps late for three cycles and to about 25 ps early for three more. The table
below lists the loop figures at N = 20 from the loop bench at commit c5031c2
(signoff sim at tt).

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Quantity
     - tt
     - Run
   * - Band for 5 GHz, model code
     - band 7, 343.9
     - ring fit
   * - Fine gain Kv_fine; pump current at code 20
     - 1.710 per volt; 48.0 uA at vprop +94 mV
     - ring fit, pump up switch held on
   * - Open-loop frequency 32 LSB either side of the model code
     - 4.9095 GHz at 312, 5.0084 GHz at 376
     - open-loop transistor run
   * - DAC step; lock code
     - 1.545 MHz per LSB; 370.55
     - open-loop transistor run
   * - Tail voltage and current at 312 and 376
     - 348.66 mV, 2043.4 uA; 349.84 mV, 2080.3 uA
     - open-loop transistor run
   * - clk to fb delay, rising / falling; fb high; fbb after fb
     - 36.6 / 29.7 ps; 10 ring cycles (duty 49.83%); -2.6 / -2.7 ps
     - open-loop transistor run
   * - Accumulator in acquisition; loaded at the gear shift
     - 363 to 374 in 11 cycles, then a hunt between 355 and 374; 363.527
     - settling run
   * - Acquisition cycles over 15 ps with the accumulator moving the wrong way
     - 0 of 42
     - settling run
   * - Largest phase error, cycles 80 to 87 (limit 25 ps)
     - 11.9 ps (mean -11.3 ps)
     - settling run
   * - Phase error after the 40 ps step
     - -51.3, -44.8, -38.3, -33.1 ... -12.0 ps
     - settling run
   * - Model agreement on the step (limit 20%)
     - 3.84%
     - settling run against model/loop.py
   * - Phase error at which the pump balances
     - +3.0 ps
     - settling run, tracking cycles
   * - Phase error per cycle
     - 0.1, -1.9, -2.1 (near balance), 22.2, 16.5, 12.0 (late), -31.4, -26.2, -21.9 (early) ps
     - transistor run alone, bd4d563
   * - fb periods without 20 ring cycles; corrections of the wrong sign
     - 0 of 8; 0 of 5 accumulator and 6 pump corrections
     - transistor run alone, bd4d563
   * - Reference spur at 5 GHz, settled cycles (limit -35 dBc)
     - not measured
     - transistor run
   * - Power at 5 GHz, analog supply (limit 20 mW)
     - not measured
     - transistor run

Only tt has been run with this bench, and ss and ff have not. The transistor
run of the table comes from commit bd4d563, run alone at tt with the fb timing,
lock code and pump balance of the c5031c2 run, which gave the other figures;
the whole bench at bd4d563 has not been run. Its phase error moved 2.0 ps in
the first cycle after the loop closed and 0.14 ps in the second, over the 1 ps
a cycle that the bench allows across its three cycles near balance, so spur and
power were not measured. The pump balances about 3 ps late, where its window
mean of vprop less vcm crosses zero. Power is the analog supply alone: every
analog block of clock_generator with the 20 fF output load. The logic, its kit
interface inverters and the reference driver are on another supply, which the
deck does not measure yet.

At acquisition gain the loop hunts by about 9 LSB either side with a period of
about 24 cycles, and the gear shift after 72 cycles loads the mean of a window
that still holds the walk from the preset (design note 7.17). In the settling
run the tail current rises by about 0.2% over the first 80 ns, so the loop
settles about 9 LSB below the open-loop lock code at tt (design note 7.18).
Both are listed in signoff/pending.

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
