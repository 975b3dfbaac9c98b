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
10 GHz at ff). The fb counter is synchronous, because fb runs at the reference
rate. The window, the done toggle and the toggle that fb flips for the loop
closing cross between domains through two flops, and a count is read only
while it stands still, so these paths are asynchronous for timing. A counter
whose clock never runs (a ring latched at power-up) gives a timeout in place of
a count, which fails the calibration during the search and is a loss of lock
while locked.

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
clears it, and an event in the same cycle wins over the clear. Reads have no
strobe, so a read cannot clear them. An acquisition that times out also sets
bit 3. An override
replaces its search result. With the code override the DAC search and the
residual check are skipped. Drift tracking enable is held for the drift
tracking that steps the band while locked, which is not built yet.

The logic testbenches (make rtl-test) close a behavioural loop around the top:
a banded ring model with unequal band steps of 3 to 7% and a DAC span of
+-12% with a slight bow, a proportional path that moves the ring by 18% for a
full-period phase error, and fb high at a reference edge read as early. These
are RTL figures with a behavioural ring, not schematic figures. The results
of make rtl-test at commit 8ea66f5 and make synth-check at commit bfb35ee
(the same logic) are listed below.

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
   * - Lock after enable, ring scales 0.75 and 1.3, N = 10 and 20
     - 16.56 to 16.70 us, phase error within 12.3 ps
   * - Synthesis (make synth-check, Yosys generic cells)
     - 2930 cells, no latch

The records and their divider are not used by any output yet, so synthesis
removes them until drift tracking reads them.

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

4.5 Real-number model and logic bench
-------------------------------------

The real-number model (model/, SystemVerilog run in Icarus 13) wraps the
logic of rtl/ with models of the analog blocks. Icarus was chosen because it
runs real variables and fractional delays in a femtosecond time step without a
C++ build, and it already runs the logic's own testbenches. The ring is a phase
integral in time. Its frequency is::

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
   * - lock_ss_n10_fb_duty_54
     - As above at ss with N = 10, with fb high for 54.2% of the period (the longest of the divider block run)
   * - refused_writes
     - N = 21, icp_base = 26 and k_base = 11 while locked at N = 20 set the refused bit, leave the registers at 20, 16 and 8 and do not restart
   * - relock_n10_to_n11, relock_n20_to_n14
     - A write of N while locked drops lock, and lock returns within 20 us of the write
   * - target_above_range, target_below_range
     - With every band at half (N = 20) or three times (N = 10) its tt frequency, calibration failed is flagged within 10,000 cycles and pump and lock stay off
   * - ring_latched
     - With no ring edges, calibration failed is flagged within 10,000 cycles and pump and lock stay off
   * - upper_code_rail
     - Locked at N = 20 with k_base = 0 and drift tracking off, the ring slows by 0.0025% a cycle for 6000 cycles, so the code must reach 1023 and loss of lock must be flagged without code_wrap firing

The results are listed below. All are model figures from `signoff sim
signoff/clockgen.toml logic --corner tt` on commit b8db0cd, where every check
passed (failures = 0) in 127 s of CPU. Each lock figure is followed by the
largest phase error at the detector over the 1024 cycles held after it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Case
     - tt
     - ss
     - ff
   * - Lock after reset, N = 10
     - 16.95 us, 1.26 ps
     - 16.91 us, 1.25 ps
     - 16.81 us, 1.33 ps
   * - Lock after reset, N = 14
     - 16.45 us, 1.33 ps
     - 16.42 us, 1.29 ps
     - 16.99 us, 1.21 ps
   * - Lock after reset, N = 20
     - 16.95 us, 1.54 ps
     - 16.47 us, 1.30 ps
     - 16.62 us, 1.66 ps
   * - Lock after reset, N = 10, fb high for 54.2%
     -
     - 16.91 us, 1.25 ps
     -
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

The figures with fb high for 54.2% equal those with 50%, because near lock
the detector and the PFD see only the rising edge of fb. The lock time from
model/cold_start.py at every N from 10 to 20, with the parameter files above
(commit 6427bf5), is at most 16.95 us at tt (N = 20), 16.91 us at ss (N = 10)
and 17.02 us at ff (N = 11). The row cold_start_lock is judged on the blocks
bench's own parameter files, not on these.

With tests/faults/band_search_comparison.patch applied to a copy of commit
0adc5bd, the same bench reported failures = 54 in 488 s of CPU. No lock,
relock, refused-write or rail case locked, and the three failure cases still
passed.
