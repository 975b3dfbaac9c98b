.. ----------------------------------------------------------------------------
.. design_notes.rst  Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

==============================
Clock generator design notes
==============================

Each note records a failure met while the first cut was built, its cause and
the fix that was kept. Figures are from schematic runs at tt unless a corner is
named. Notes are grouped by block, in signal order.

1. Kit cells and tools
======================

1.1 Kit standard cells refused by the device models
---------------------------------------------------

The kit's cell netlist writes its transistors as M devices with W=, which
ngspice's OSDI BSIM-CMG refuses ("incorrect model type"). The benches list
INVx1_ASAP7_75t_R among their cells, so signoff's netlist renames the devices to
N and drops W=. Block decks that include the kit file directly must do the same.

1.2 Wide d_cosim output ports scrambled
---------------------------------------

With one 87-bit output port the integral path's bits reached ngspice at the
wrong positions and the upper ones were lost. ngspice's Icarus interface carries
each port in one 32-bit word. The wrapper now splits its output vector into
ports of at most 32 bits, declared most significant first, so the node list of
the d_cosim instance still runs from the top bit down.

1.3 Logic outputs unknown until the first reference edge
--------------------------------------------------------

For about 1 ns every DAC bit was asserted, because d_cosim starts its outputs at
0 and the wrapper inverts them. A reset level set at time 0 came before the
flops waited for it. The wrapper now asserts reset 1 ps after time 0 and ignores
the false reference edge at time 0.

1.4 Time step collapse at reference edges with bridged DAC bits
---------------------------------------------------------------

Runs with dac_bridge outputs into kit inverters stopped with "timestep too
small" at 11 ns or 15 ns, after DAC bits had switched. The cause was not found.
.option chgtol=1e-16 runs through, and is set in the loop deck. The option
irreversible=0 only hides the fault by freezing the co-simulation and is not
used.

2. Bias
=======

2.1 Start-up circuit never switched off
---------------------------------------

The kick node stayed at 0.51 V (tt) and 0.60 V (ff) and the sinks gave 15 uA.
The pull-up stack had its gates on vss and overpowered the 2-fin pull-down. Its
gates now go to vn, so the pull-up weakens as the core starts, and the
pull-down has 4 fins. The kick node settles at 5 to 7 mV.

2.2 vcm buffer rang
-------------------

A 50 uA step on vcm rang at about 520 MHz with 41 degrees of phase margin (36
degrees while sourcing 80 uA). With the decoupling capacitor as the dominant
pole, the crossover sat too close to the pole at the drive node. The input stage
current was doubled, the decoupling raised to 5 pF and a series 40 kOhm and
120 fF lag network added at the drive node. Phase margin is now 70 degrees or
more at every corner and load. A plain damping resistor was tried first and
raised the DC output resistance to 100 to 170 Ohm, so it was dropped.

2.3 Core current off by half
----------------------------

R1 = 4.5 kOhm from a hand estimate gave 14.6 uA. The core runs close to weak
inversion, where the current follows roughly 1/R. R1 = 6.2 kOhm gives 10.1 uA at
tt.

3. Phase detectors and pump
===========================

3.1 PFD reset pulse at the top of its window
--------------------------------------------

The reset pulse was 40 ps at tt and 54.5 ps at ss. The reset NAND and inverter
were too small for the four reset gates. With 4 and 6 fins the pulse is 33, 44
and 25.5 ps at tt, ss and ff.

3.2 Bang-bang detector sampling 12 ps late
------------------------------------------

With the StrongARM input pair wired straight to fb and its complement, the
decision flipped at +12.3 ps at tt. The latch integrates the input difference
over a window that opens after the clock edge. An inverter on each input,
crossed over to keep the polarity, cancels that delay. The offset is now 0.4 to
1.1 ps over corners and both wire loads.

3.3 Bang-bang detector slow near metastability
----------------------------------------------

Inputs within femtoseconds of the decision point took 430 to 480 ps to settle.
The full-swing inputs cross during evaluation and cut off one side of the
regenerative loop. Two switches driven by the delayed clock ground both stack
nodes after the sampling window, which restores a 2.2 ps time constant. The
worst settle is 123 ps (ss, doubled wire load).

3.4 Kickback onto fb
--------------------

With the pair gates on the pins, kickback on fb reached 18 mV. The input
inverters of note 3.2 isolate the pair, and kickback is now at most 2.4 mV.

3.5 Charge pump device count and static offset
----------------------------------------------

The first pump built each binary branch from repeated 2.5 uA unit stacks with
their own switches, 305 transistors, and parked its idle drains at 0.31 V and
0.40 V, away from the output. Its net charge was zero only at -7.5 ps. Branches
are now fin-scaled two-device stacks behind one shared switch pair, and both
idle currents steer into a node that a unity-gain replica holds at the output,
80 transistors in all. The offset is -3.5 ps at tt, -4.3 ps at ss and -1.3 ps
at ff. From simulated sensitivities a 10 mV offset per device gives about 18%
(one sigma) up/down mismatch at code 20, beyond the 10% target, because the
bias mirrors and the 16x branch carry whole-device offsets.

3.6 Charge pump headroom and mismatch
-------------------------------------

The pump of note 3.5 showed up/down mismatch of 7.0% at tt and 11.3% at ss
with vprop 100 mV above vcm, and 20.3% one sigma at vcm under 10 mV per device
(20 seeds at tt). Each up branch stacked four PMOS from vdd to vprop (two source devices,
the bit select and the up switch), so at ss the sources left saturation as
vprop rose, while the sinks, copied through a second mirror, held their
current. The random part came from single instances that each carried a whole
10 mV offset: the 16x branches and the mirror that set nbias.

The select logic now switches the gates of each branch (ib or vdd, nbias or
vss), so three devices stand between vdd and vprop. A replica branch, built
like an up source and switch feeding a down switch and sink, runs beside the
output, and a small amplifier trims the sink diode's current until the
replica's middle node sits at vprop. The sinks then match the sources at the
output voltage at every corner. Every source and sink carries 24 kOhm per
2.5 uA (60 mV at tt), which about halves the current error of a threshold
offset, and the 4x, 8x and 16x branches and the replica are split into 2, 2, 4
and 4 separate copies, so their offsets average. The pump has 128 transistors.
Resistor mismatch is not modelled, so the resistors' share of the improvement
is optimistic.

The table below compares the two pumps at code 20 in the pump testbench
(benches/blocks/charge_pump.spice), schematic, vprop held at vcm and 100 mV
either side. Mismatch is (Iup - Idn) over their mean.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Note 3.5 pump
     - Now
   * - Mismatch at vcm - 100 mV, vcm, vcm + 100 mV, tt
     - +3.5, -1.3, -7.0%
     - +0.4, +0.2, -0.2%
   * - Same, ss
     - +5.7, -1.1, -11.3%
     - +2.8, +0.8, -1.6%
   * - Same, ff
     - +2.7, -2.2, -7.6%
     - +0.2, +0.1, -0.1%
   * - Mismatch at vcm over 20 seeds, tt
     - sigma 20.3%, -44.4 to +30.3%
     - sigma 5.0%, -9.1 to +10.2%
   * - Up current at vcm, tt
     - 49.9 uA
     - 48.6 uA
   * - Static offset, tt / ss / ff
     - -3.6 / -5.8 / -1.2 ps
     - -1.8 / -3.0 / -1.1 ps

The seeded figures come from a scratch run of the pump and bias alone with one
draw of 10 mV sigma per device (random.Random(seed), seeds 1 to 20), not from
the shared mismatch module, whose run was stopped because single seeds took
minutes to converge. The up current is 2.9% under 2.5 uA per code at tt,
because the branches run at a lower drain voltage than the reference diode.


4. Integral DAC
===============

4.1 Binary cells drifting against unit cells with tail voltage
--------------------------------------------------------------

With the unit cell at 9.6 uA per fin, the 15 to 16 step was -0.4 LSB at a tail
of 0.55 V. The strongly driven unit source entered triode while the 1-fin binary
source stayed flat. The unit cell now runs at 2.4 uA per fin, and the binary
bias is set by 17 parallel copies.

4.2 One gain error shared by every binary cell
----------------------------------------------

Any offset in the path from the unit bias to the binary bias scales all 15
binary cells together and enters the 15 to 16 step 15 times. Separate parallel
devices in that path average it, but it still contributes 0.67 LSB sigma.

4.3 Base current lagging after a thermometer toggle
---------------------------------------------------

With the base source's gate on ib, a 16 LSB step reached only 8.4 LSB after
1 ns. A switching cell kicked ib by about 0.1 mV, which the 35 mS base device
turned into 3 to 4 uA that recovered slowly through the diode. The base gate
now sits behind 20 kOhm and 2 pF, and a turn-on settles within 1 LSB in 130 ps.

4.4 DAC device count against simulation time
--------------------------------------------

The first DAC had 533 transistors (six per cell and a 65-device binary bias
chain that averaged offsets), which made it the largest cost of every bench that
runs the ring. The cells now steer with one active-low input (a PMOS switch to
the tail and an NMOS dump, both gated by it) behind a two-device source stack,
and the binary cells run from the unit cells' gate voltage at the same current
per fin, 315 transistors in all. Nominal steps are 1.0 LSB at every tail voltage
and corner, but the lower current density raises the unit cell's mismatch to
about 14% per 10 mV, and over 20 seeds the 15 to 16 step spans -4.6 to +5.8 LSB.

5. Ring oscillator
==================

5.1 Tail voltage far above range
--------------------------------

With stage devices of 16 and 8 fins the tail sat at 1.0 to 1.2 V for 1.7 to
2.3 mA. At a supply of 0.35 to 0.45 V the ring draws mostly latch contention
current. The stages were scaled to 320 and 160 fins, which puts the tail at
0.34 to 0.37 V.

5.2 No headroom for a tailed pair at vcm
----------------------------------------

An lvt NMOS pair left its tail sink in triode at vcm = 0.35 V, and a PMOS pair
starved the tail source. The fine transconductor uses an slvt NMOS pair with a
16-fin tail and subtracts the mirrored vcm-side current, which doubles the
slope and keeps it linear.

5.3 Fine gain too high
----------------------

Kv_fine was 2.7 per volt at band 16 with a 24x output mirror. A 16x mirror
gives 1.80 per volt.

5.4 Ring buffer duty at 9 GHz
-----------------------------

Symmetric buffer inverters gave 53.5 to 53.8% duty at 9 GHz because of unequal
rise and fall delays. The first inverter is skewed (3 P, 6 N fins), the second
stage's pull-up strengthened and a weak 2/2 latch added, which gives 50.4%.

5.5 Band step over 10% at ss
----------------------------

The largest band step was 10.10% at ss (10.15% with every wire load doubled)
against the 10% budget. It lay between bands 15 and 16, where the weight-16
capacitor replaces the four smaller ones, and not at the top band, as a fixed
node capacitance would give. At ss the period that one LSB of band
capacitance adds grows from about 5 ps at band 0 to about 30 ps at bands 15
to 31, so the relative step is largest in the middle bands (3.3% between
bands 0 and 1, 9.9% between 15 and 16 and 3.4% between 30 and 31 in a short
run at ss). All five weights were scaled by 7/8, to 10.5, 21, 42, 84 and
168 fF, which shrinks every step by about as much and raises the lowest band.

The tuning bench at ss (signoff sim, one point at the nominal wire load)
gives a largest step of 8.67% against 10.10% before, with the lowest band at
1.265 GHz (1.134 GHz before), the highest at 8.830 GHz and the least overlap
15.3%. In the short run the 15 to 16 step fell from 9.94% to 8.66%. The bench
was not rerun at tt, ff or with doubled wire load.

The planted fault tests/faults/band_capacitor_bit.patch must fail
band_overlap. A first version switched the weight-8 capacitor with b4, which
left bands 15 and 16 49% apart at tt, but the tuning bench stopped with two
clk edges in the band 16 window. The bench sizes each window for the slowest
frequency that its band can show, and that fault made bands 16 to 23 slower
than that, so a crash hid the gap. The fault now switches the weight-4
capacitor with b3, which makes no band slower than band code + 4. In the
tuning bench at tt on a patched copy, band 8 spans 3.19 to 4.20 GHz below
band 7 at 6.24 to 7.85 GHz, and the least overlap is -32.7%.


6. Dividers
===========

6.1 N = 15 counted 7 + 4
------------------------

The extension stage kept running while it was off and entered the 8-cycle half
in the wrong phase, and the mode bit was read after the program state changed.
The extension stage's output is now held low while it is off, and all program
bits for one half load on the rising edge of modulus1.

6.2 N = 10 divided by 8 at 5 GHz
--------------------------------

During the long clock-high phase at low frequency, coupling lifted a TSPC input
node to 0.24 V, which slowly discharged the evaluate node and lost the extra
count. An rvt keeper on every evaluate node, gated by the stage output, holds
it. TSPC checks must include the lowest ring frequency, because this fault only
shows there.

6.3 Odd ratios divided as N - 1
-------------------------------

After the keepers were added, a 1-fin lvt keeper beat the two-transistor
evaluate stack of the odd-half latch, which never set. The keepers are rvt and
that stack has 2 fins.

6.4 Output buffer pulling the divide-by-1 duty low
--------------------------------------------------

With equal fins in every buffer stage, the duty at divide-by-1 fell by 0.44% at
tt and 1.61% at ss with doubled wire load. The last stage's PMOS drives 20 fF and
was not cancelled by the lighter inner stages. It now has 34 fins against 28,
and the buffer adds between -0.4% and +0.5% over corners. Skewing the first
stage instead made it worse, because its threshold acts on the slow edges out of
the transmission-gate multiplexer.

7. Benches
==========

7.1 Simulation time of the whole transistor deck
------------------------------------------------

The plan budgeted 5 us of CPU per device per time point. A 10 ns run of the
whole transistor deck (about 1,150 devices) took 512 s for 10,713 time points
and 32,512 Newton iterations, about 10 us per device per iteration and three
iterations per point. Eighty reference cycles at 1 ps would take close to five
hours a corner. The loop bench therefore uses the specification's two runs in
place of one: a settling run with the oscillator and dividers behavioural and
fitted at the corner, and ten reference cycles on transistors alone.

7.2 Operating point of the whole deck
-------------------------------------

The operating point failed outright once the slimmer DAC was in (NaN at the
bias core after gmin and source stepping). The TSPC divider's dynamic nodes
have no DC path. A 10 GOhm shunt on every node (.options rshunt=1e10) let
source stepping finish at tt but not at ss or ff. A 100 MOhm shunt (7 nA at
0.7 V, under 0.1% of any bias current) converges at all three corners in about
3,400 iterations.

7.3 Tuning bench run time
-------------------------

With a separate operating point and transient for each of the 64 band and code
settings, the tuning bench would have taken over an hour a corner, of which the
operating points alone were 45 s each. The bench now steps band and code bits
through kit inverters inside one transient, with a window per setting sized for
the slowest frequency that band can show.

7.4 Reference PWL corrupted by a text substitution
---------------------------------------------------

The first reference source wrote its levels as 1.0 and replaced ' 1.0' by the
supply parameter, which also rewrote times such as 1.000000e-09 and produced
non-increasing PWL points. No reference edge reached the logic, so the preset
code was never loaded and both open-loop runs showed the same frequency. The
levels are now written directly.

7.5 PFD one fb edge ahead when the loop closed
----------------------------------------------

The first settling run closed the loop with 380 ps of error and drifted away.
The divider's first fb edge came before any reference edge, so the PFD held
its down state, and each later reference edge only cleared the stale state
before its own fb edge set it again. When the pump was enabled it saw a 2 ns
down pulse. The bench now places one reference edge half a period early, with
no fb edge before the next reference edge, which brings the PFD back into step,
and enables the pump after the second reference edge. In the product the
startup sequencer must likewise enable the pump only once the PFD has seen a
reference edge without an fb edge between.

7.6 Behavioural oscillator with a negative frequency
----------------------------------------------------

The behavioural oscillator's frequency table spanned 4,000 LSB either side of
the lock code, which at 1.6 MHz per LSB reached below zero. d_osc refused the
table and the settling run drifted to over 400 ps of error. The table now spans
2,000 LSB either side.

7.7 Settling run held to 1 ps steps
-----------------------------------

With the 1 ps step limit of the transistor decks, the settling run took 9.4 s
of CPU per nanosecond, although no ring edge reaches the analog solver. Its
step limit is 20 ps, which gives 1.5 s per nanosecond. Time steps stay short
around every PFD, pump and detector edge through the truncation error control.

7.8 Closing the loop in steps
-----------------------------

The loop was first closed with behavioural stand-ins for every analog block
(benches/behavioural/) around the real integral path in d_cosim, 10 cycles
before and after the step. It settled by about 18% per cycle. The settling run
then put the bias, filter, PFD, pump and detector back as transistors, with
the oscillator and dividers behavioural, and the transistor run puts back every
block. Swapping one block at a time through full 80-cycle runs was not done,
because of the simulation time of note 7.1.

7.9 Tuning sweep too short for the ring's start-up at ss
--------------------------------------------------------

In the first sign-off run the ss sweep failed with two clk edges in its first
window. At ss the ring's first period after the operating point is 403 ps, three
times the settled 113 to 136 ps, and the first window started at time 0. The
sweep now has a 1 ns lead-in before the first window.

7.10 Operating point held by a shunt that moved the ring
--------------------------------------------------------

In the first complete CI run the whole deck's operating point failed at ss with
the 100 MOhm, 1 GOhm and 10 GOhm node shunts and passed with 10 MOhm, which the
bench then kept for the whole transient. With 10 MOhm on every node the ring
bench at ss ran 5% faster (4.911 against 4.676 GHz at code 256, band 10) and drew
3.4% more supply current, so the deck's lock code came out 116 LSB below the
ring bench's model code (308 against 424). The fb timing, extrapolated that far
from the two open-loop runs, started the transistor run 22 ps from lock instead
of 10 ps. Three failed operating points also cost about 4 minutes a run. The
10 MOhm shunt now only seeds the operating point: a one-point run with it,
under the deck's own .ic, gives a .nodeset for every node, and the deck with
100 MOhm converges from there in 18 s. Seeded from a plain operating point
without the .ic of the ring's start, it failed again. In the loop bench at ss
after the change (signoff sim, ss) the model code and the lock code agree
(420.0 and 423.5), the transistor run starts 9.2 ps from lock, and the six
wrong-sign corrections that the first CI run counted at ss are gone. In the
shunted deck the pump's charge balanced at 6.2 ps of phase error, so vprop
moved against errors of 6.2 to 7.5 ps in six cycles; in the deck with 100 MOhm
it moved with every error of 6.6 to 9.7 ps.

The 100 MOhm shunt is not free either. At tt the whole deck's operating point
also fails with it, so the earlier bench had fallen back to a weaker shunt
there (1 or 10 GOhm, the next in its list; its log was not kept). Seeded and
held at 100 MOhm, the open-loop ring at tt runs 0.41% faster (20.5 MHz at code
337), and the lock code moved from 370.8 to 357.9 (sign-off runs of 7caf542 and
8cfaa64). The next step is to seed from 100 MOhm and hold 1 GOhm or more
through the transient, where the dynamic nodes no longer need a DC path; it is
listed in signoff/pending (loop_bench_shunt).

7.11 CI close to its time limit
-------------------------------

The first complete CI run took 6,764 s of the 7,200 s allowed. With eight bench
points running at once each tuning point took about 35 minutes, and the ninth
point, a loop, started only when the first tuning point ended. Apart from the
failed operating points of note 7.10, the loop's band search cost five runs and
its code fit a sixth, and each ring-bench window costs about 35 s of CPU per
nanosecond at ss. The band search now surveys four bands four apart in short
windows, then confirms one band and fits its code in a single run, and the fit
of the fine gain runs beside the two open-loop runs.

The CI run of commit 8cfaa64 after these changes still took 7,083 s on this
machine: the six tuning points took about 55 minutes each with every core busy,
and the loop at ff, which starts after them, took 61 minutes, 39 of them in the
transistor run. The band search now starts, at a known process, at the band of
that run, which saves the survey run of about 4 minutes; this has not been
timed in a whole CI run. Listing the loop bench first in the configuration did
not change the order: signoff still started the six tuning points first.

7.12 Failures in the bench code met on the way
----------------------------------------------

The first seeded run at ss stopped with "s.control: no such command": the seed
deck's control block was cut at offsets found in the original deck, before its
.tran line had been shortened. The block is now found in the edited text, and
tests/test_seed.py checks the seed deck's control block line by line. The
band search first extrapolated from a band and its neighbour; at ss that
overshot to band 11 where 10 was right, because 1/f rises faster at higher
band codes, and it would have cost a third run. Bands four apart now bracket
the answer. The first clean-clone run of the seed tests failed because the
ignore list drops *.raw files, so the raw-file case is now
tests/cases/seed_raw.txt.
