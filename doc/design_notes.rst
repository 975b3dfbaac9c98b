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
small" at 11 ns or 15 ns, after DAC bits had switched. .option chgtol=1e-16
runs through, and is set in the loop deck. The option irreversible=0 only
hides the fault by freezing the co-simulation and is not used.

The failure was reproduced in the loop bench's open-loop run at tt without
the option. The logic loaded a second code at 8.45 ns, and the run stopped at
the next reference edge (8.99 ns, time step 1.25e-24 s, "trouble with node
xlogic_reference.n_m0_d", the output of the kit inverter in front of the
logic's reference input). A deck with the logic, its bridges and inverters,
the reference driver and 0.5 fF on every DAC bit, with the same code switch,
ran through with and without the option, so the analog part of the deck takes
part. The cause was not found, and the option stays. It costs about 12% of
the CPU time of a whole-deck run (233 s against 206 s for 13.2 ns at tt).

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

4.5 Tail current noise from the mirrored reference
--------------------------------------------------

A .noise run of the DAC with its bias (code 358, tt, tail held at 0.35 V) gave
5.15 nA/sqrt(Hz) at 10 kHz, 1.08 at 1 MHz and 0.31 at 10 MHz in 1.765 mA. The
base source copied the 10 uA reference 64 times behind a gate filter with its
corner near 4 MHz, where the loop suppresses oscillator noise least, and the
cells copied it with no filter at all. Every source also passed its own noise in
full, because an undegenerated device in weak inversion has the most gm per uA.

Every source in the DAC, the base included, now has a resistor in its source
that drops 150 mV. This cuts both the device's own noise and its gain from the
gate line about fivefold. All sources share one gate line behind 100 kOhm and
10 pF, a corner of 160 kHz, far below the loop bandwidth of 3.5 to 7 MHz. The
0.3 mA that the fine transconductor used to add from its own unfiltered mirror
is now part of the base (note 5.5), so the tail current is unchanged. The table
below gives the tail noise density of the DAC and its bias in the same run
before and after the change (DAC block run of 5e3581f, scratch deck).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Tail current noise, nA/sqrt(Hz)
     - 10 kHz
     - 1 MHz
     - 4 MHz
     - 10 MHz
   * - Before (1.765 mA)
     - 5.15
     - 1.08
     - 0.65
     - 0.31
   * - After (2.082 mA, base now 0.3 mA larger)
     - 5.68
     - 0.156
     - 0.038
     - 0.019

Below the filter corner the reference noise still passes, so the density at
10 kHz is slightly higher, and the loop suppresses it there. Between 1 and
10 MHz it is 7 to 17 times lower.

4.6 The 15 to 16 step under mismatch
------------------------------------

A cell's error is its devices' threshold offset times gm/I, and a 16-fin unit
source has one offset, like a 1-fin source. At 0.6 uA per fin in weak inversion
gm/I is about 30 per volt, so a unit cell carried about 14% per 10 mV, or more
than 2 LSB, against 15 binary cells whose errors partly average. With 150 mV
across the source resistor the relative error falls to about dVt / (150 mV +
I/gm). The unit cell and the binary cell are exact copies of one unit source
(1 fin with 255 kOhm, the unit cell 16 fins with 15.94 kOhm, the reference
diode 17 fins with 15 kOhm, the base 3170 fins with 80.4 Ohm), so nominal steps
are 1.00 to 1.01 LSB at every tail voltage from 0.25 to 0.55 V at tt, ss and
ff. Drops of 100 and 125 mV were tried first and reached 4.34 and 4.07 LSB at
ff, where res_factor and the cold temperature leave the least degeneration.

The table below gives the steps over 20 seeds with every device of the DAC and
its bias drawn at 10 mV sigma (benches/mismatch.py, seeds 1 to 20), in the DAC
block run of 5e3581f (scratch deck, tail held at 0.30 and 0.40 V) and of
af43939 for the design before the change.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Step, LSB over 20 seeds
     - 15 to 16
     - 255 to 256
     - 511 to 512
   * - Before, tt
     - -2.23 to +11.85
     - -4.42 to +7.91
     - -3.54 to +11.27
   * - After, tt
     - -0.22 to +2.09
     - -0.46 to +3.10
     - -1.47 to +2.88
   * - After, ss
     - +0.10 to +1.83
     - -0.13 to +2.33
     - -0.84 to +2.20
   * - After, ff
     - -0.81 to +2.31
     - -0.80 to +3.87
     - -2.06 to +3.83

The remaining error is set by one offset per unit cell, and it widens with the
reference current's spread (note 4.10). With the bias drawn without mismatch the
worst step at ff is 2.97 LSB. Splitting each unit into 16 separate sources would
let its error scale with weight, but at about 1,000 more devices.

4.7 Off cells steering current into vss
---------------------------------------

The steering cells sent every off cell's current into vss through the NMOS
dump, 0.40 mA at code 358 and 0.61 mA at code 0. The dump is removed, and an
off cell is switched off by its PMOS switch. Its common node floats up to vdd,
and the charge held there returns to the tail at the next turn-on. An off
binary cell leaks 0.12 nA at tt and 2.8 nA at ss (0.5% of an LSB). With the
tail held at 0.35 V and the bits driven by kit inverters, a 16 LSB turn-on is
within 0.14 LSB after 130 ps and a turn-off within 0.08 LSB after 100 ps. A
512 LSB turn-on leaves 0.32 LSB of kick on the gate line, which decays with a
time constant of about 20 ns.

With the dump and the second source device gone, each cell has two transistors
and a resistor. The DAC has 158 transistors against 315, and the whole
transistor deck about 845 against 1,003 (the fine transconductor lost one as
well). The 81 added resistors are linear elements and cost little time.

4.8 Binary cells against the benches' node shunt
------------------------------------------------

With .options rshunt=1e8, as the ring and loop benches hold it, the nominal 15
to 16 step reads 1.47 LSB, and with rshunt=1e10 it reads 1.00 LSB. The
shunts draw tens of nA from the cells' high-impedance nodes against 0.59 uA per
LSB. The circuit has no such path, so nothing was changed, but a bench that
judges DAC steps must hold a shunt of 1 GOhm or more.

4.9 DAC span at the fastest and slowest bands
---------------------------------------------

The DAC spans 17.4% of the band centre at band 0, 19.4% at band 1 and 22.5% at
bands 29 and 31 (ring block run of af43939 at tt, codes 0 and 1023), because the
ring's frequency follows the tail current less closely at both ends of the band
range. The stiffer base raises this to 18.5% at band 0, 22.0% at band 2, 23.0%
at band 29 and 22.9% at band 31 (ring block run of 5e3581f at tt), but bands 0
to 2 and 29 to 31 stay short of +-12%. The tuning bench of 5e3581f gives 16.0%
at band 0 at ss, against 16.9% before the change (ring block run of af43939 at
ss), because the degenerated sources lose some current at the highest tail
voltages there, and leaves bands 0 to 5 short. At ff it leaves bands 0 to 2 and
22 to 31 short, the latter by at most 0.8 points (23.2% at band 31), and bands
22 to 25 cover 2.0 to 2.8 GHz. Reaching +-12% at band 0 would need about 30%
more DAC current against the base. That would raise the LSB at the 5 GHz band
(band 7 at tt) from about 0.031% to about 0.04% of fvco, and the phase per LSB
at N = 20 in proportion, against the architecture's 0.024%. It was not done.
About 4% more DAC current would cover the slow bands at ff, but it was not
tried, because each try needs the tuning bench at three corners.

4.10 Reference current under mismatch
-------------------------------------

In the mismatch runs of note 4.6 the current at code 1023 ranges from 0.53 to
4.75 mA at tt and from 0.43 to 6.07 mA at ff over the 20 seeds. With the DAC's
devices alone drawn it ranges from 2.33 to 2.95 mA at ff, so the spread comes
from the bias block's 10 uA reference, whose core and sinks are undegenerated
and run near weak inversion. Each seed therefore moves the whole tuning range,
which the band search must absorb, and no tuning row checks this. It is listed
in signoff/pending (bias_mismatch_range).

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

5.5 Fine transconductor standing current and noise
--------------------------------------------------

Each output mirror (16 times a 3-fin load) stood at about 400 uA at vprop = vcm,
and NP7 added 0.3 mA copied 30 times from the reference without any filter. The
4-fin pair ran at 10 uA per fin in moderate inversion, which gave little gm per
uA and needed the large mirror ratio. NP7 is removed and its 0.3 mA is part of
the DAC base (note 4.5). The pair has 12 fins at 3.3 uA per fin, the loads have
6 fins, which keeps drain_p high enough for NN3 at vprop = vcm + 100 mV, and
the output mirrors copy 8 times. The table below gives the block figures at tt
with the tail held at 0.35 V (transconductor block run of 5e3581f, scratch deck,
with 10 mV sigma on the transconductor's own devices from benches/mismatch.py,
seeds 1 to 20).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Before
     - After
   * - Slope at vcm
     - 3.96 mA/V
     - 4.14 mA/V
   * - Slope at vcm - 100 mV / + 100 mV
     - 2.46 / 2.50 mA/V
     - 1.81 / 2.42 mA/V
   * - Current change over vcm +- 100 mV
     - 691 uA
     - 686 uA
   * - Standing current of each output mirror
     - about 400 uA
     - 320 uA
   * - Supply current, of which into the tail
     - 844 uA, 312 uA
     - 453 uA, 13 uA
   * - Tail current at vcm over 20 seeds, sigma
     - 80 uA (213 to 524 uA)
     - 65 uA (-115 to +184 uA)
   * - Tail noise at 10 kHz, 1 MHz, 10 MHz (nA/sqrt(Hz))
     - 1.25, 0.20, 0.16
     - 0.42, 0.058, 0.042

The slope at vcm is 4.6% higher, which puts Kv_fine near 1.77 per volt at tt
from the block slope alone. The ring fit of the loop bench has not been rerun.
The weaker inversion costs linearity: at vcm - 100 mV the slope falls to 44% of
its value at vcm, against 62% before. A pair of 32 fins with 3-fin loads and 6x mirrors stood at
240 uA, but its slope at +-100 mV fell to about 28% and it was not kept.

5.6 Band step over 10% at ss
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

6.5 Duty at divide-by-1 under mismatch
--------------------------------------

After note 6.4 the worst of the 20 seeds of the duty bench was 47.0% at tt,
44.75% at ss and 52.1% at ff (clean-clone run of f935097), against 47 to 53%.
Both the spread and the offset without mismatch were too large.

The spread was split by cell in scratch runs at tt on the schematics of
a140583, with delvtrand on the devices of one cell only, seeds 1 to 10, each
seed started from the settled run as in the bench. The table below gives the
standard deviation of the duty over those seeds.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Cell with mismatch
     - Sigma
     - Remark
   * - ring_stage
     - 0.78%
     - seeds retuned to 5 GHz as in the bench
   * - ring_buffer
     - 0.62%
     - clk path and latch
   * - output_buffer
     - 0.40%
     - mean 0.29% below the run without mismatch
   * - output_divider
     - 0.03%
     - transmission gates only on the divide-by-1 path

The bench gives every device its own 10 mV offset, so a 320-fin ring inverter
is matched no better than a 1-fin device. The ring stage now builds each
320-fin inverter device from four 80-fin devices and each 160-fin latch device
from two, every ring buffer device is split into 1-fin devices, and the output
buffer into 1-fin devices in its first two stages and 2-fin devices in the
last two. The fins on every node are unchanged, so the ring and the divider see
the same gate load. The extra diffusion ends and the new self-bias below lower
the ring by 0.4% at the tt lock code (5.146 to 5.124 GHz), which the bench's
retuning takes up. In the
same scratch runs the sigma over all devices fell from 0.96% (clean-clone run)
to 0.46% at tt (seeds 1 to 5) and 0.34% at ss (seeds 1 to 6).

The offset left was corner dependent. Each seed starts from the settled state
and is retuned, and without mismatch such a 1.4 ns run gave 46.83% at ss
against 47.85% at the end of the 6 ns settled run. The 200 kOhm self-bias of
the ring buffer's first stage, 2 ns with the 10 fF coupling capacitor, had not
recovered from the step. It is now 50 kOhm (0.5 ns, corner under 320 MHz, far
under the lowest band). The pull-ups of the ring buffer's second stage have 4
fins instead of 5 and the output buffer's last PMOS has 42 fins instead of 34.
The table below gives the effect of each change in those 1.4 ns runs without
mismatch (scratch, split devices, from the settled state of each corner).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Duty without mismatch
     - tt
     - ss
     - ff
   * - Split devices, 200 kOhm, 5 and 34 fins
     - 48.97%
     - 46.83%
     - 49.75%
   * - Last PMOS 46 fins
     - 50.15%
     - 48.53%
     - not run
   * - Second-stage pull-ups 4 fins
     - 49.63%
     - 47.73%
     - not run
   * - Both
     - 50.81%
     - 49.43%
     - not run
   * - Both, and 50 kOhm
     - 50.49%
     - 49.77%
     - 50.77%

The last PMOS was then set to 42 fins, about 0.1% per fin, to centre the three
corners near 50%.

The table below gives the duty bench with these changes (`signoff sim` on the
schematic, commit fb98891). The run without mismatch is the 6 ns settled run
at the lock code, and the CPU is what the bench printed for its ngspice runs.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 14 12 22

   * - Corner and wire load
     - No mismatch
     - Mean, sigma
     - Worst seed
     - CPU
     - Seed frequencies
   * - tt
     - 49.95%
     - 50.33, 0.42%
     - 51.04%
     - 709 s
     - 4.95 to 5.12 GHz
   * - tt, doubled wire
     - 49.72%
     - 49.97, 0.46%
     - 48.88%
     - 691 s
     - 4.95 to 5.11 GHz
   * - ss
     - 49.34%
     - 49.19, 0.54%
     - 47.95%
     - 648 s
     - 4.84 to 5.18 GHz
   * - ss, doubled wire
     - 48.73%
     - 49.04, 0.62%
     - 47.49%
     - 611 s
     - 4.94 to 5.25 GHz
   * - ff
     - 50.33%
     - 50.59, 0.40%
     - 51.29%
     - 716 s
     - 4.94 to 5.16 GHz
   * - ff, doubled wire
     - 50.33%
     - 50.34, 0.42%
     - 51.03%
     - 700 s
     - 4.93 to 5.15 GHz

Every seed is inside 47 to 53% at every point. The margin is smallest at ss
with doubled wire load (0.49%), where seed 4 is the worst at both wire loads.
The supply power at 5 GHz without mismatch is 2.02 mW at tt against 2.01 mW
before (duty bench of a140583, 2.005 mW at 5.015 GHz), 1.95 mW at ss and
2.34 mW at ff. The duty bench takes about 15% more CPU than in the run of
cd37646 (709 against 613 s at tt), because the deck holds 167 more
transistors. The tuning and loop benches, whose decks hold the ring, have not
been run with these changes.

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
--------------------------------------------------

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
sweep now has a 1 ns start-up interval before the first window.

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
was listed in signoff/pending (loop_bench_shunt) until the loop decks started from the
slow blocks' operating point without a shunt (7.32).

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
ignore list drops ``*.raw`` files, so the raw-file case is now
tests/cases/seed_raw.txt.

7.13 Tuning sweep cost and the DAC bias after a code step
---------------------------------------------------------

The tuning sweep of commit 01a5bbd ran 112.8 ns at tt with a largest step of
1 ps, because ngspice limits the step to the print step when none is given. A
6 ns slice of that deck, run alone on this machine, took 59.6 s of CPU with
Sparse, 53.8 s with KLU (identical edges within 0.001 ps) and 32.5 s with KLU
and a 2 ps largest step, which read settled periods of 130 ps 0.13% long. A
3 ps step took 23.5 s but read 0.25% long, and a 10 ps print step with no
largest step stopped with "timestep too small" at the bias. The whole sweep
was therefore about 19 CPU-minutes at tt, and it took about 55 minutes of wall
time with every core busy in CI.

The same sweep also read the code-1023 windows low. Stepping every DAC bit at
once kicks the DAC's bias, which recovers through its gate filter over tens of
nanoseconds, and the old sweep stepped the code in every window. With the code
held from the operating point the top band at tt reads 9.281 GHz against 9.099
GHz, and the least overlap 15.6% against 13.8%.

The bench now runs a probe of bands 0, 16 and 31 at code 0, a sweep of every
band at code 0 with windows sized from the probe's quadratic fit of period
against band, and a sweep at code 1023 whose windows take the code-0 periods,
which are longer. Each window waits half a period after its band step and
measures the last two periods. The ring's duty still drifts by about 1 ps a
cycle 1 ns after its start, which reads as a difference between rising and
falling periods, so each sweep has a 2 ns start-up interval. The first ss run with
doubled wire load failed in one window, because clk and clkb cross mid-supply
at the same instants and give only two distinct crossing phases a period; the
window then held two periods of no phase. The sweep now takes the zero
crossings of the four stages' differential voltages, eight phases a period.
The tuning bench now takes 7.8 CPU-minutes at tt and 9.7 at ss, both with
seven other simulations on the machine (signoff sim of commit 4de5a9b).

7.14 Noise estimate
-------------------

The tail sensitivity first read the frequency before the tail step over a
window that still held the last charge kick. The known-answer test of the ring
analysis read 5% low with it, and the reworked design moved by 0.1% when it was
fixed (runs of 1022ff8 and 014d5dc). The window now starts once the last kick
has settled. The kick fit was first given
one offset for each of the 20 positions of the divider cycle, which the kept
edges could not resolve (a singular fit). The ring period alternates by about
0.4 ps between odd and even cycles, and a two-cycle pattern leaves 51 to 62 fs
of residual. Kicks of +2 fC and -2 fC gave mean sensitivities 0.12 ps/fC apart,
a second-order effect of the kick, so their signs alternate over the cycle and
the fit averages the pair. The timing noise of a kit inverter, integrated at its
trip point with the input held, came out at 0.88 ps per edge, because the held
input leaves the output its full gain and bandwidth. The estimate now integrates
the current noise with the output held at mid-supply over the duration of the
edge, which gives 37 fs.

7.15 Settling run fitted to its own answer
------------------------------------------

Notes 7.15 to 7.21 give figures from the loop bench at tt, commit c5031c2
(signoff sim), unless another run is named.

The settling run replaced the integral DAC and the fine transconductor by
B-sources as well as the ring and dividers, and its oscillator ran at exactly
the lock code that the bench had interpolated, so a wrong lock code could not
show. Only the ring and the dividers are behavioural now. The ring's tail
draws current on a straight line through the tail voltage and current of the
open-loop transistor run at its two codes, and the frequency follows the tail
current. The divider takes its rising and falling delays, its high count and
the skew of fbb from the same run. In the stand-in deck the transistor DAC and
transconductor deliver about 5 uA (0.25%) less current into the fitted tail
load than into the transistor ring at tt (2036.6 against 2043.4 uA at code
312). A short stand-in run at the two codes gives its own currents, and the
frequency line is pinned to them. At code 363 the stand-in ring then runs at
4.98874 GHz, against 4.98833 GHz on the line through the transistor deck's two
codes, so the DAC is linear to 0.3 LSB there.

7.16 Open-loop frequency taken across a reference edge
------------------------------------------------------

The open-loop frequency came from the last 2.5 ns of the run, about 12 ring
periods across a reference edge. With the pump off, each reference edge still
pulls vprop down by about 0.6 mV for 1 ns. The ring period also alternates
between 200.3 and 201.3 ps at tt with the load of the divider's first stage,
and vprop leaves the operating point 2 mV below vcm and settles over about
4 ns. One open-loop run now holds the low code and then the high code, and
each frequency is taken over exactly 20 ring periods, one fb period with one
reference edge near its start, from 4.4 ns and from 0.5 ns after the switch.

7.17 Second code load lost while the reference was high
-------------------------------------------------------

The first open-loop run with a code switch showed the same frequency after
the switch as before it. The logic wrapper's load pulses are ORed into the
reference clock, and the switch at 8.65 ns fell while the reference was high,
so the pulses made no rising edge. The switch now falls while the reference is
low, and the bench refuses a run where it does not.

7.18 Node shunt held at 1 GOhm
------------------------------

The whole deck's operating point is seeded from a one-point run with 10 MOhm
(note 7.10), converges with the 100 MOhm shunt, and the transients then hold
1 GOhm on every node. With 1 GOhm held, the operating point converged from the
seed at tt with no retry. The open-loop ring at tt runs at 4.9095 GHz at code
312 and 5.0084 GHz at code 376, and the lock code is 370.55, against 357.9 with
100 MOhm held (sign-off run of 8cfaa64) and 370.8 with the weaker shunt of
7caf542. The bench also seeds at once, because the unseeded operating point
failed at tt and cost 74 s of CPU before the retry.

7.19 Acquisition hunt and the window mean
-----------------------------------------

In the settling run at tt the loop closes 8 LSB below the lock code with
100 ps of phase error. At acquisition gain the accumulator rises by 1 LSB a
cycle from 363 to 374, then hunts between 355 and 374 with a period of about
24 cycles and a phase error of up to 36 ps either side. At the gear shift
after 72 cycles the accumulator takes the mean of the first 64-cycle window,
which holds the walk up from the preset, and the proportional path then holds
about -11 ps. The sequencer's acquisition of 0.5 us (125 cycles) would load the
mean of a window without the walk. A run that long did not fit the CI budget.

7.20 Tail current rising over the first 80 ns
---------------------------------------------

In the settling run at tt the tail current, corrected for the code and for
vprop, rises by about 4.5 uA (0.2%, about 7 LSB) from 4 ns to 84 ns and then
stays flat (2068.3 uA over the reference period from 4 ns, 2072.8 uA from
244 ns on). The open-loop run measures before this rise, so the stand-in loop
settles about 9 LSB below the open-loop lock code (361.6 against 370.55,
from -11.3 ps held at code 363.48 with the pump balanced at +3.0 ps and
7.53 ps per LSB). The time scale matches the 20 kOhm and 2 pF filter on the
DAC base gate (note 4.3), but no internal node was probed, a stand-in run
without the pump enabled was not run that long, and the cause is not known.
The transistor run is too short to show whether the transistor deck rises the
same way. It is listed in signoff/pending (loop_tail_drift).

7.21 Loop bench CPU time
------------------------

At commit 01a5bbd the loop bench took 43 CPU-minutes at tt on an idle machine
and ran up to three ngspice processes at once beside the other bench points.
It now runs one at a time and prints the CPU and wall time of each run. The
two fits on the ring bench are one run, the two open-loop runs are one run
with a code switch, the whole deck runs with KLU, and the transistor run holds
eight reference cycles (nine since, not yet run). The table below gives the CPU time of each run at tt
in the loop bench at commit c5031c2, on a machine with a load average of about
five. Seed runs are included.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Run
     - CPU
     - Simulated time
   * - band07
     - 139 s
     - 9.0 ns, ring bench
   * - open_loop
     - 290 s
     - 13.3 ns, whole deck
   * - settling_fit
     - 22 s
     - 13.3 ns, stand-ins
   * - settling_open
     - 18 s
     - 10.6 ns, stand-ins
   * - settling
     - 504 s
     - 436 ns, stand-ins
   * - transistor
     - 788 s
     - about 38 ns, whole deck

The total is 29.4 CPU-minutes, over the 25 minutes that the CI time allows a
loop point. The settling run's 72 acquisition cycles and the transistor run
are the largest parts. The longer transistor run (make loop-long, 17 cycles)
has not been run. At ss the bench has not been run. At 01a5bbd the
bench took 52 minutes of wall time at ss against 30 at tt.

7.22 Operating point of the whole deck after the DAC rework
------------------------------------------------------------

The first loop runs with the reworked DAC stopped at the open-loop run at every
corner (signoff sim of the merged design). At tt and ff the seed's operating
point failed with the 10 MOhm shunt, and at ss the seeded deck failed with the
1 GOhm hold. The seed decks converged without KLU at tt, and only with a
1 MOhm shunt at ff, while the ss deck converged when it kept the 100 MOhm it
was seeded at. The seed now runs on Sparse (ngspice.seeded removes KLU from
its options), retries once with 1 MOhm, and the loop bench holds 100 MOhm
where the 1 GOhm hold fails, printing which it held. In the check run after
the change tt held 1 GOhm, ss and ff held 100 MOhm, so at ss and ff the DAC's
binary cells still see the shunt of note 4.8.

The DAC block deck failed the same way under mismatch: seed 7 at tt stopped in
its DC sweep at code 511 with the 10 GOhm shunt that was set to read the
binary cells without the 100 MOhm error. It holds 1 GOhm, which reads the
nominal 15 to 16 step as 1.04 to 1.06 LSB against 1.46 LSB at 100 MOhm.

7.23 CI time per bench point
----------------------------

The table below gives the CPU of each bench point as the bench printed it in
the clean-clone .ci/run of commit f935097 (every core busy), against the same
bench before this work where it was measured. The whole run took 3,416 s, ending SIGNOFF OPEN of
wall time against 7,083 s for commit 8cfaa64, over the 45-minute target
(listed in signoff/pending as ci_time). The loop points start after the six
tuning points and run about 31 to 33 CPU-minutes each, most of it in the
settling run and the transistor run, so they set the wall time.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Bench point
     - Before
     - CPU in the run of f935097
   * - tuning, each of six points
     - about 19 CPU-minutes at tt (from a 6 ns slice), 55 minutes of wall time in CI
     - 5.8 to 6.7 at ss and ff, 10.1 and 10.9 at tt (one sweep rerun at 1 ps)
   * - loop, each corner
     - 43 CPU-minutes at tt, idle machine (01a5bbd)
     - 28.4 at tt, 25.9 at ss, 34.3 at ff
   * - blocks, each corner
     - not built
     - 7.3 to 7.9 minutes of decks, plus the noise estimate at tt
   * - detector, each of six points
     - not built
     - about 2.8 minutes (167 s at tt)
   * - duty, each of six points
     - not built
     - about 9 minutes (522 s at tt)
   * - logic, logic_reset
     - not built
     - about 2 minutes and 1 s

7.24 Gear-shift load judged as an acquisition decision
------------------------------------------------------

After the ring stage was split into parallel devices, the settling run at tt
reported one wrong-direction cycle: at cycle 71 the phase error was +16.5 ps
and the accumulator moved -0.19 LSB. That move is the load of the window mean
at the gear shift, not a decision at acquisition gain. In every earlier run
cycle 71 held the load too (+4.50 LSB at tt, +4.97 at ss, -1.19 at ff in the
sign-off run of f935097), with errors under 15 ps by chance. The bench now
judges the acquisition cycles before the gear shift, 0 to 70.

7.25 Loop power tied to a settled spur
--------------------------------------

With the split ring stage the transistor run's cycles near balance at tt moved
1.09 ps a cycle, over the 1 ps at which the spur counts as settled, and the
bench then printed neither the spur nor the power. The supply current does not
follow a phase error of a few picoseconds, so power_mw is now taken over those
cycles whether or not they have settled, and the spur alone waits for them.

7.26 Blocks bench over its time-out
-----------------------------------

In the clean-clone run of f766708 the blocks bench at tt had not finished
after its 20 minutes, so every blocks row at tt failed. Its decks take about 9
CPU-minutes, the models 3 and the noise estimate 5, and the machine also ran
other jobs then, so the wall time passed 20 minutes. The time-out is now 40
minutes.

7.27 Tuning sweep stopped by a band far off its prediction
----------------------------------------------------------

In the same run the planted band-capacitor fault was not caught at ss,
because the tuning bench stopped: a band that the fault made much slower than
the probe's prediction held too few periods in its window. Bands that hold too
few periods are now swept again alone, with windows twice and then four times
as long, and the bench stops only if one still does.

7.28 Operating point lost at ff after the device split
------------------------------------------------------

In the sign-off run of 0f6c7dc the ratios bench at ff, and the tuning bench at
ff with the planted band-capacitor fault (code 1023), stopped on an operating
point that failed with the 100 MOhm shunt and from both seed shunts. The
planted fault was therefore not caught, because one of its three runs gave no
value. In the ratios deck at ff the operating point converged with the ring's
differential kick at 0.2 or 0.3 V, failed at 0.1 and 0.4 V, and from the
0.3 V point converged at 0.4 V without any stepping. After both shunt seeds,
benches/ngspice.py now seeds with the deck's own shunt and its .ic kick at
0.5 and then 0.75 of its value. The ratios bench at ff then ran through with
no wrong count, and the patched tuning bench at ff gave an overlap of
-27.5% (signoff sim at commit 92a4ed4).

7.29 Reference spur not measured in a dithering loop
----------------------------------------------------

After the ring stage split, the transistor run's first three cycles moved
1.09 ps a cycle at tt, 1.67 ps at ss and 1.18 ps at ff, over the bench's 1 ps
for a settled spur, so no corner gave spur_dbc. The spur fit removed only a
straight line, against which a settling curve leaks into the reference tone
(a 2 ps first move leaked up to -49.7 dBc). The fit now removes a quadratic
together with the tone, which leaves a settling loop with a 2 ps first move
at -54.6 dBc at most for time constants of 0.1 to 20 cycles, and a tone alone
within 0.1 dB (tests/test_measure.py). The settled bound is 2 ps a cycle. On
the saved transistor runs of the sign-off run of 0f6c7dc the new fit gives
-51.99 dBc at tt, -52.44 dBc at ss and -51.10 dBc at ff.

7.30 Bench time with cores left idle
------------------------------------

In the clean-clone .ci/run of commit 44ebe78 the bench points ended after
64.7 minutes and the planted faults after 31.3 more. Each fault's own sign-off
run gets one core (eight cores over six faults), so the band-capacitor fault
ran its three tuning points one after another, 9.2 minutes each, and the
fine-transconductor fault its three blocks points, while six cores stood idle.
Three changes were made, none of which moves a deck's solution.

Every transient deck now saves only the vectors that it writes (a save line in
its control block, decks.saved). On a tuning sweep this cut the CPU by 11% and
the memory from 93 MB to 22 MB, and the written waves were identical to the
byte. Runs that do not depend on each other are queued in benches/spare.py. A
queued run starts beside the bench's own thread only while the machine has an
idle core over the last 2 s poll, and one that no idle core has taken runs in
the bench's own thread when its result is needed, so a full machine sees no
more runs than before. The blocks bench queues the noise runs at tt, the pump,
PFD, detector and divider runs, and after the ring run the DAC, its 20 seeds
and the tail-fed blocks. Its figures at tt were identical, and the point took
5.9 minutes against 16.9 (signoff sim of commit b8f5197, with a loop point
beside it). The tuning bench sizes the code-1023 sweep's windows from the
probe, as the code-0 sweep, so both sweeps and the common-mode start can run
beside each other. The code-1023 windows are about 15% longer than when they
took the measured code-0 periods, and at tt the top moved from 9.2788 to
9.2786 GHz and the overlap from 14.439 to 14.443% (14.596 to 14.606% with
the doubled wire load). The tt point took 5.8 minutes against 9.5.

The flow bench starts after the detector and most duty points, and in the run
of 44ebe78 it took 1937 s of wall time on one thread, most of it in detailed
routing, which made it the last bench point. It now gives ORFS four threads.
On the design of b8f5197 that gave the same slack, hold and violations at four
digits (-0.1252 ns, +0.0228 ns, 0) in 879 s of wall time and 1754 s of CPU,
with loop, duty and tuning points running beside it.

7.31 Duty bench calling a moved function
----------------------------------------

When the duty and ratios benches were given one retuning function in
benches/decks.py (commit 581cee9), the duty bench still called retuned()
under its old local name, so every seed stopped with a NameError and the
clean-clone run of 581cee9 failed at every duty point. Commit 913f5aa calls
decks.retuned. A check of every bench, tool and model script for names that
are used and never defined was then run by hand and passed. It is not part of
CI.

7.32 Whole deck started from a point it never sits in
------------------------------------------------------

Every whole-deck run used to solve an operating point in which the d_cosim
outputs were 0 (every DAC cell off, the pump on), the ring sat at its
metastable point and the TSPC nodes leaned on the node shunt. The slow nodes
then started away from where the running circuit holds them, and the tail
current rose about 7 LSB over 80 ns (7.20). The shunt ran the ring 0.41% fast
(7.10), and a 2.34 fF capacitor on a new port stopped the ff operating point
from every seed (8.14).

The loop decks now start as silicon does. The bias, proportional filter, pump,
fine transconductor and DAC are solved alone at the run's preset code, with
the pump off, the PFD outputs at rest and the ring tail held at its running
voltage (decks.start_subdeck). That sub-deck has no dynamic node, and at tt
and ss it solves without a shunt. At ff (-40 C) it failed at the bias core's
start-up node without one, from a .nodeset of its 100 MOhm answer and with
1 TOhm and 100 GOhm, and converged with 10 GOhm. The weakest shunt that
converges is kept (ngspice.solved), and its pull, a ninth of the shift from a
second solve at 1 GOhm, is printed: 7 uV on the gate line and 0.09 uA of tail
current at ff. The three failed attempts cost 364 s of CPU at ff, so every
later sub-deck of the bench starts from the shunt that converged (commit
91f8390; the ff runs in the tables below paid them for each sub-deck, 1,065 s
of the start check's 1,529 s). The ff loop point was not run to its end on
this change, so its rows at ff are not recorded here. Its every node, supplies and logic pins included, is given as .ic, the
transient runs with uic and no shunt, and the ring starts from its kick. The
running tail voltage comes from the ring bench fits for the open-loop run and
from the open-loop run for every later run. The d_cosim wrapper drives the
preset code and the pump off from t = 0 until its own load at 55 ps. Nothing
is judged before the open-loop window at 4.4 ns.

Started so without more, the start check below (a scratch run at tt, not
committed) left the DAC gate line 1.247 mV above its sub-deck value and the
tail at 2163.2 uA against 2174.9 uA in the sub-deck, about 20 LSB low. The
gate line's 100 kOhm and 40 pF hold such an error for 4 us, the whole run. uic cannot set the devices'
internal drain and thermal nodes, which start at 0 V and are charged in the
first 100 ps. The sub-deck is therefore started once on its own for 0.2 ns,
and every node that moves less than 5 mV in that start is set the same
distance on the other side of its operating point (decks.compensated). The
table below gives the gate line in the whole deck after the start, against
its sub-deck value (loop bench, schematic, tt and ss at commit d352109, ff at
1e6f5af).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - tt
     - ss
     - ff
   * - Gate line jump in the sub-deck's own start
     - +1.307 mV
     - +0.956 mV
     - +1.810 mV
   * - Open-loop run, 3.4 to 4.4 ns, against the sub-deck
     - +0.004 mV
     - +0.003 mV
     - +0.004 mV
   * - Settling run (stand-in ring), against the sub-deck
     - -0.705 mV
     - -0.492 mV
     - +0.004 mV

The stand-in decks draw their tail through a behavioural load, whose start
kicks the gate line less than the transistor ring does, so at tt and ss they
start 0.5 to 0.7 mV low. The offset holds through the run and the settling fit measures it
with the rest of the stand-in's tail current, because the stand-in's frequency
line runs through the currents that its own deck draws at the two codes.

With this start the settling run settles at the open-loop lock code: at code
288.21 against 288.19 at tt and 413.27 against 412.91 at ss, where 7.20 had
found 9 LSB below. The transistor run moves at most 0.58 ps a cycle at tt and
1.24 ps at ss near balance, so spur and power are measured at both corners
(-51.48 and -56.02 dBc, 2.111 and 2.020 mW). model_agreement reads 13.89% at
tt and 26.02% at ss, against 18.09% at ss in the sign-off run of 913f5aa. At
ss the phase error still falls from 14.3 to 8.1 ps over cycles 73 to 87, after
the gear shift, when the step is taken, so the step lands on a moving
baseline. The sequence that takes the step only after the baseline has settled
is not part of this change.

The start also saves CPU. The open-loop deck at tt took 312 s with its start
(sub-deck, its own start and the run) against 373 s for the same deck seeded
from 10 MOhm and held at 1 GOhm (35 s of seed and 338 s of run, a scratch run
beside the ss start check). The loop bench took 33.8 CPU-minutes at tt and
32.9 at ss, beside other bench points, in the range of the 30.5 to 33.1
minutes of the clean-clone run of 25e43bc.

`make start-check` runs the open-loop deck once more at each corner, at code
512 in the loop bench's first band, with the output divider's divide-by-4 node
brought out on a new port and loaded with 2 fF, the change of 8.14. No
prescaler cell exists in this design, so the prescaler case has no cell to
run. The table below gives its result (benches/start_check.py, schematic, tt
at commit 905c04f, ss at d352109 and ff at 1e6f5af). The drift is the change of the mean tail current from the
first to the last of three fb periods after 2 ns, and the LSB is the sub-deck's
current step from code 512 to 544.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - First ring edge
     - 8 ps
     - 10 ps
     - 6 ps
   * - Gate line after the start, against the sub-deck
     - +0.002 mV
     - +0.003 mV
     - +0.002 mV
   * - Ring frequency, first and last fb period
     - 5.32792, 5.32755 GHz
     - 5.17443, 5.17327 GHz
     - 5.21451, 5.21443 GHz
   * - Tail current drift
     - +0.029 uA (+0.05 LSB)
     - +0.082 uA (+0.14 LSB)
     - -0.122 uA (-0.19 LSB)
   * - CPU
     - 485 s
     - 391 s
     - 1529 s

The tuning, duty and ratios benches still start their ring decks from a
seeded operating point with the 100 MOhm shunt, and the loop bench's ring
fits do too (listed in signoff/pending as ring_deck_start).
7.33 Lock judged while the accumulator still moved
--------------------------------------------------

lock_error_ps was read 8 cycles after the gear shift, while the accumulator
still held the window mean that the shift loads. At 7.53 ps per LSB held by
the proportional path, the row passed only if that mean landed within about
2.9 LSB, so the bench's choice of 72 acquisition cycles decided it. The
settling run now acquires for 24 cycles at 1 LSB a cycle, which is shorter
than the 64-cycle window, so the shift loads no mean. The gain then steps
through 2^-2 and 2^-4 to the tracking gain 2^-8 (k = 8 at N = 20). The
integral path wrapper (benches/cosim/integral_path_cosim.sv) steps each rung
once the mean of the accumulator's last 16 cycles lies within 0.1 LSB, or two
decisions, of the mean of the 16 before, and after 40 cycles at most. It
prints the accumulator, residue and DAC code of every cycle. The bench judges
the phase error over the first 16 cycles at the tracking gain whose
accumulator mean lies within 0.1 LSB of the 16 before, and fails the row where
that does not come within 96 cycles of the gear shift, where the reference
steps. It prints the settled mean, the ripple (half the peak-to-peak) and the
cycles taken.

The table below gives the result of the loop bench (signoff sim, settling
run) at commit f24a786 (tt), 8f185f7 (ss) and eea7ed6 (ff), which run the same
sequence.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Gain steps (cycles after closing)
     - Settled (cycles after the gear shift)
     - Settled error, ripple, lock_error_ps
   * - tt
     - 2^-4 at 46, 2^-8 at 70
     - 71
     - +4.36 ps, +-0.49 ps, 4.914 ps
   * - ss
     - 2^-4 at 47, 2^-8 at 67
     - 70
     - +5.33 ps, +-0.81 ps, 6.290 ps
   * - ff
     - 2^-4 at 46, 2^-8 at 69
     - 72
     - -3.58 ps, +-2.19 ps, 6.093 ps

At tt both rungs stepped on the first comparison that their windows allowed,
before the accumulator had stopped: the 2^-2 rung compared a window that ended
a rise with one that held the fall of the acquisition hunt, and the 2^-4 rung
still moved 1/16 LSB a cycle. The accumulator then drifted 0.1 LSB over the
70 cycles at 2^-8 (285.62 to 285.52), about 0.7 ps of held error. A rule that
also asks the window before to agree would step later and costs about 16
cycles a rung. It has not been run.

7.34 Model compared with the transistors
----------------------------------------

agreement_pct compared the settling run with a model built from the loop
bench's own ring fits (the pump current with its up switch forced, the fine
gain from the same run and the open-loop DAC slope), without the pump
mismatch, PFD reset and BBPD offset, and started from its own settled state.
The model whose bandwidth, peaking and lock time are judged was never
compared. The fits now live in benches/block_fits.py, which the blocks bench
and the loop bench both call. The loop bench runs the ring, pump, PFD,
detector, DAC, transconductor and filter decks on idle cores while its ring
bench runs, and compares model/loop.py at N = 20 with those parameters. The
model is loaded at the step with the settling run's accumulator, delta-sigma
residue and last four DAC codes, and its balance code follows from the run's
held error (model/loop.py, balance_code). The bench keeps the block fits and
the step in comparison.json in its run folder, and benches/loop.py
--comparison repeats the comparison on them. The model also runs beside the
transistor run's late and early steps, printed only.

The metric is unchanged: the RMS difference over the 20 cycles after the
step, each sequence less its error before the step, as a percentage of the
RMS of the transistor response (design review S2). At tt (commit f24a786) it
reads 10.95%, against 13.58% with the loop bench's own fits. The model's beta
is 0.191 a cycle (Icp 48.41 uA, Kv_fine 9.714 GHz/V), and the settling run
removes the step faster in its first cycles (-35.89, -26.63, -20.47, -14.40 ps
against -35.57, -27.29, -21.67, -16.02 ps), about 0.26 a cycle. At ss (commit
8f185f7) the figure was 21.17%, over the limit: beta 0.151 against about 0.22
in the run.

Two things were left out of the model. The PFD widens its up pulse by 18.35 ps
for a 20 ps late fb and its down pulse by 22.68 ps for a 20 ps early one at ss
(18.76 and 22.03 ps at tt), which the blocks bench measured and the model did
not use. The step is a late reference, so the pulses that remove it are the
wider ones. The fine gain was the transconductor's gm times the ring's chord
from code 0 to 1023 at band 8, per hertz of that band, while the loop runs at
band 7 (tt), 10 (ss) and 8 (ff). At ss the chord at band 8 gives 2.42 MHz per
uA at 5 GHz, while the open-loop run at band 10 moves 3.07 MHz per uA. The
model now takes a gain for each PFD pulse from the blocks bench's widening
(pump_charge) and the fine gain at the band that the model chooses for fvco,
where the transconductor's current moves the ring as the DAC's current does
(fine_gain_at_band, Kv_fine = gm dac_step / I_lsb). The table below gives each
step on the kept settling run of 8f185f7 at ss, repeated with benches/loop.py
--comparison, with gm (2.720 mS) and the PFD widening read from the same
run's logs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Model
     - beta
     - PFD gains, up and down
     - agreement_pct at ss
   * - block fits, commit f24a786
     - 0.151
     - 1, 1
     - 21.17%
   * - with the PFD gains (scratch copy, not committed)
     - 0.151
     - 0.918, 1.134
     - 16.25%
   * - with the PFD gains and Kv_fine at the band, commit eea7ed6
     - 0.176
     - 0.918, 1.134
     - 5.19%

Beside the transistor run's late and early steps at ss the model of eea7ed6
differs by 1.60 and 1.61 ps RMS over three cycles each, against 1.77 and
1.34 ps before. The same change moves the judged model. With the loop bench's
block fits at ss the bandwidth over N = 10 to 20 rises from 3.27 to 7.01 MHz
to 4.12 to 8.13 MHz and the largest peaking falls from 0.99 to 0.62 dB. The
blocks bench has not been run on eea7ed6.

A pump-pulse run of the PFD deck at ss with the pump current sensed (a scratch
copy of benches/blocks/pfd.sp) gave a charge of 45.8 uA times the offset of a
late fb and 50.4 uA times that of an early one, against 43.1 and 53.3 uA from
the pump deck's 47.0 uA and the PFD widening. The pump's dynamic charge thus
stays within 6% of the model's and is not modelled apart.

At ff the change does not help. The loop bench at eea7ed6 gave 41.20%, and
the same kept run gives 46.66% with the model of f24a786 and 40.14% with the
PFD gains alone (scratch copy). The loop runs at band 8 there, the band of the
old fine gain, so the fine gain barely moves (11.09 against 11.24 GHz/V), and
the model's beta is 0.190 while the settling run removes the step at about
0.26 a cycle (-38.47, -28.81, -21.38, -15.11 ps against -40.87, -32.42,
-25.71, -20.37 ps). With the open-loop run's 2.02 MHz per uA the
transconductor's 5.94 mS gives 12.0 GHz/V, which explains a factor of 1.08 of
the 1.37 that is missing. The settled run at ff also dithers by +-2.19 ps, one
LSB there being 6.04 ps, so the error before the step is less certain than at
tt and ss. The rest of the proportional gain has not been found. A pump-pulse
run through the transconductor into the transistor ring, which would give the
dynamic gain of the whole proportional path, has not been built.

7.35 Model agreement once the deck starts as silicon does
---------------------------------------------------------

The gap at ff in 7.34 came from the settling run, not from the model. With the
loop decks started from the slow blocks' operating point (7.32) and the model
of 7.34 on the same tree, the ff settling run removes the 40 ps step at the
model's rate (-36.88, -29.09, -23.05, -16.92 ps against -36.87, -28.97,
-22.69, -16.76 ps), and model_agreement reads 3.11% at ff (loop bench,
`signoff sim`, commit c2cf138). The seeded start had left the tail current
drifting through the settling run, which showed as the faster correction of
0.26 a cycle. The sign-off run of commit f3394ce gives 7.76% at tt and 5.36% at
ss, so the row is met at every corner without a change to its metric, and the
dynamic gain of the proportional path needs no term of its own.

7.36 Transistor run beside the settling run
-------------------------------------------

The loop point ran its ngspice runs one after another, and in the clean-clone
run of commit f3394ce it took 40.7 minutes at tt and 48.5 at ff, the last bench
point of the spec phase. Its runs depend on each other as follows. The ring
bench fits give the band and the two open-loop codes, the open-loop transistor
run gives the lock code, the DAC slope, the divider timing and the fb edges,
and the stand-in ring and divider are fitted to that run (settling_fit,
settling_open). The transistor run needs, beyond these, only the pump's
balance: the phase error at which the held vprop is zero, where its loop closes
and against which its pump corrections are judged. That balance came from the
settling run's tracking cycles, so the transistor run waited for the whole
settling run.

A balance run now measures it. It is the stand-in deck at the transistor run's
preset code and tracking gain, closed at zero error on the stand-in fb edges,
held for 6 cycles, and its reference then steps 20 ps early for 10 cycles. Its
held vprop against its phase errors gives the balance through the fit that the
settling run used (loop_measure.zero_error_response). The reference steps early
because the settling run's tracking cycles hold late fb errors of 2 to 22 ps,
and the held response is steeper for early fb. A first version stepped the
reference 40 ps late, as the settling run's step does, which gives early fb
errors, and read the balance 0.53 ps low. The transistor run then runs in the
bench's own thread, and the settling run is queued beside it in
benches/spare.py, ahead of any block fit still waiting (spare.submit_first).
The block fits of the compared model are asked for only after the transistor
run. On a full machine every queued run still runs in the bench's thread, after
the transistor run, so the point never runs more processes than before. The
bench prints both balances.

The table below gives the balance from the settling run and from the balance
run, each with the lock code's rounding added at the transistor run's preset
(7.12 ps per LSB at tt, 5.88 ps at ff). Each is from the loop bench, run with
`signoff sim` on the schematic. The balance run of cebd3aa is unchanged in
07a52c1, whose bench gives its tt column.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Source
     - tt, code 288
     - ff, code 339
   * - Settling run, tracking cycles (f3394ce)
     - +4.60 ps, +5.98 ps
     - +3.34 ps, +2.75 ps
   * - Balance run, reference 40 ps late (94448ea)
     - +4.07 ps, +5.45 ps
     - not run
   * - Balance run, reference 20 ps early (cebd3aa)
     - +4.41 ps, +5.79 ps
     - +3.23 ps, +2.64 ps

The transistor run still settles from its start. Closed at +5.79 ps at tt it
moves at most 0.55 ps a cycle over its first three cycles (4.72, 4.17 and 4.22
ps against 4.91, 4.31 and 4.33 ps), and closed at +2.64 ps at ff 0.74 ps (0.73
ps before), so the spur is measured at both corners. The table below
gives every figure of the loop point before and after.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt, f3394ce (CI)
     - tt, 07a52c1
     - ff, f3394ce (CI)
     - ff, cebd3aa
   * - lock_error_ps
     - 6.505
     - 6.505
     - 4.167
     - 4.167
   * - spur_dbc
     - -51.24
     - -51.65
     - -51.17
     - -50.95
   * - power_mw
     - 2.1109
     - 2.1109
     - 2.4586
     - 2.4586
   * - agreement_pct
     - 7.76
     - 7.76
     - 3.11
     - 3.11
   * - count_errors, wrong_sign_corrections, wrong_direction_cycles
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0

The settling run and the block fits are the same runs as before, so
lock_error_ps and agreement_pct do not move. The spur of the three settled
cycles moves about 2 dB for each ps that the closing moves: the bench of
94448ea closed at +5.45 ps and read -52.20 dBc (power_mw 2.1107), against
-51.65 and -51.24 dBc at +5.79 and +5.98 ps. The sign-off runs of d352109 and
f3394ce differ by 0.24 dB.

7.37 Start sub-deck shunt at ff
-------------------------------

The ff loop point printed two open-loop runs of 339 s and 330 s. The first was
the start sub-deck of the open-loop run, whose operating point fails unshunted,
with 1 TOhm and with 100 GOhm, about 110 s each, before 10 GOhm converges
(7.32). The bench's CPU record now names the part of each run (start,
start_jump, loop, ring). A probe of the start sub-deck at code 512, with the
tail held at 0.35 V, is queued before the ring bench, so an idle core pays the
failed solves while the ring bench runs, and every later start sub-deck begins
from the shunt that converged. At tt and ss the probe converges unshunted in
about 4 s. Where no core is idle the probe runs before the open-loop run, and
the CPU is the same as before.

A bench pinned to some cores (taskset) counts those cores as its own: the bench
thread takes one and each spare run one more (spare.reserved_idle). The
machine's load says nothing of the pinned cores, because processes that are not
pinned move onto them. CI runs unpinned and is unchanged.

7.38 Loop bench CPU and wall time per run
-----------------------------------------

The table below gives the CPU and wall time of each run of the loop point, in
seconds, with the start sub-decks of each run in its row. The runs of f3394ce
are from the clean-clone .ci/run, with every core busy and every run in the
bench's own thread. Those of 07a52c1 (tt) and cebd3aa (ff) are `signoff sim`
runs pinned to two cores beside other work. In them the start probe ran beside
the ring bench, the block fits beside the ring bench and the open-loop run, and
the settling run beside the transistor run. A deck's CPU depends on the load
of the machine: the transistor deck of f3394ce at tt took 949 s in CI, 953 s
run again by hand beside other work and 776 s and 850 s in the benches of
94448ea and 07a52c1.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Run
     - tt, f3394ce
     - tt, 07a52c1
     - ff, f3394ce
     - ff, cebd3aa
   * - start probe
     - not run
     - 4 / 4
     - not run
     - 258 / 259
   * - ring bench (band07, band08)
     - 176 / 197
     - 125 / 125
     - 184 / 210
     - 139 / 139
   * - open_loop
     - 343 / 387
     - 305 / 305
     - 672 / 705
     - 302 / 302
   * - settling_fit, settling_open
     - 43 / 43
     - 33 / 33
     - 49 / 49
     - 43 / 43
   * - balance
     - not run
     - 62 / 62
     - not run
     - 65 / 65
   * - transistor
     - 952 / 1013
     - 853 / 855
     - 1057 / 1059
     - 891 / 892
   * - settling
     - 617 / 618
     - 544 / 546
     - 620 / 648
     - 540 / 540
   * - block fits
     - 180
     - 174
     - 206
     - 178
   * - whole point, CPU-minutes
     - 35.5
     - 32.1
     - 43.0
     - 37.3
   * - whole point, wall minutes
     - 40.7
     - 23.1
     - 48.5
     - 26.2

At ff the open-loop row of f3394ce holds the 339 s of the three failed start
solves (7.37). The point took 23.1 minutes at tt and 26.2 at ff against 40.7
and 48.5, and its critical path is now the ring bench, the open-loop run, the
stand-in fits, the balance run and the transistor run.

Two changes of the simulator options were run on the transistor deck of the tt
run of f3394ce, the same deck and start. A 2 ps step limit in place of 1 ps cut
its CPU from 949 to 799 s (25,220 time points against 42,005) but moved every
phase error by 1.5 to 4.0 ps and the spur from -51.24 to -54.59 dBc, so the
1 ps limit stays. Without chgtol=1e-16 the deck took 953 s, moved the phase
errors by at most 0.11 ps and the spur to -51.22 dBc, and its time step did not
collapse. The option therefore costs no CPU in the transistor run and stays.
Its 42,005 time points over 41 ns show that the 1 ps limit, not the
truncation error, sets the step. Breakpoints, saved vectors and the d_cosim
step are not a cost: the reference PWL holds four points an edge, the logic
acts only at reference edges, and the deck saves only the vectors it writes
(7.30).

What stays serial is the chain from the ring bench to the transistor run. The
open-loop codes follow from the band, the lock code and the fb edges from the
open-loop run, the stand-ins and the balance from the open-loop run, and the
transistor run's start and balance from all of them. Splitting the open-loop
run into one run a code would take about 27% more CPU for the second start and
4.4 ns of settling, and would move the lock code, so it was not done.

7.40 Ring decks started from their slow blocks
----------------------------------------------

The tuning, duty and ratios benches used to solve an operating point of the
whole ring deck with the 100 MOhm node shunt of 7.2, seeded from stronger
shunts where it failed (7.10), and held that shunt through the transient. The
shunt ran the ring about 0.4% fast at tt, and at ss and -40 C the operating
point failed outright (11.4).

Their ring decks now start as the loop decks do (7.32). The slow blocks'
sub-deck is the ring deck itself without the instances that hold dynamic
nodes (ring, feedback divider and its load inverters, output divider and
buffer), with the ring tail held by a source at 0.6 of vdd
(decks.ring_subdeck). It keeps the deck's own drivers, netlist and mismatch
draws, and its nodes carry the names of the whole deck. It is solved with the
weakest shunt that converges (ngspice.solved), started once on its own for
0.2 ns, and every node that moves less than 5 mV in that start is set against
its jump (decks.compensated). Every node it holds is given to the whole deck
as .ic, the transient runs with uic and without a node shunt, the codes are
driven from t = 0 and the ring starts from its kick (decks.run_started). The
table below gives the DAC gate line at the operating point and its jump in
the sub-deck's own start (schematic, commit ed08690).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Sub-deck
     - tt
     - ss
     - ff
   * - Gate line, code 0
     - 304.421 mV
     - 272.542 mV
     - 330.491 mV
   * - Jump in its own start, code 0
     - +1.432 mV
     - +1.077 mV
     - +2.006 mV
   * - Jump in its own start, code 1023
     - +1.202 mV
     - +0.887 mV
     - +1.703 mV

The sub-deck solves without a shunt in the tuning bench. With the duty and
ratios benches' shared DAC input nets it needed 1 TOhm at tt, which shifts the
gate line by -0.08 uV and the tail current by +0.7 nA, as each run prints. The
gate line moved 13 uV between a 0.30 V and a 0.45 V tail, so the held tail
need not match the running one, whose own nodes settle within the first ring
cycles.

Nothing is judged before the start has decayed, and that is counted in
cycles. A tuning sweep leads with 10 predicted periods of its first band (the
probe with 10 guessed periods of band 0). The start counts as decayed from the
first period after which no period of that band differs from the one before
by more than 0.02% (measure.decayed_cycle), and a sweep whose start has not
decayed before its first window fails. It decayed at cycle 6 of band 0 at tt,
8 at ss and 4 at ff, and within 1 to 5 cycles where a slower band comes
first. The duty bench's run without mismatch settles for 30 cycles of 5 GHz,
and its period taken over two cycles (the feedback divider alternates the
ring period by about 0.7%) must stop moving by more than 0.1% before the last
4 cycles, which give the duty. The ratios bench's first segment waits 5 ring
cycles, and its divide-by-1 segment starts after 60.

Each duty seed starts its ring from the settled run's last point, as before,
and its slow blocks from their own operating point under the seed's draws.
Before, the seed took the nominal gate line, which its 4 us filter held for
the whole run, so the bias and DAC mirror mismatch hardly moved the ring. At
the lock code the seeds now run from 1.366 to 9.325 GHz at tt and 1.548 to
7.391 GHz at ss (3.9 to 5.1 GHz before), and one retuning step leaves them at
3.229 to 6.157 GHz at tt and 4.601 to 5.837 GHz at ss. Some seeds ran under
2 GHz at the lock code, where the frequency run's 6 cycles of 5 GHz held two
rising edges and the bench stopped, so such a seed now runs again twice as
long. Four seeds at tt (5,
11, 12 and 17) and one at ss (11) asked for more than band 0 at code 1023,
and no setting brings three of them to 5 GHz (3.229, 4.887 and 4.675 GHz at
tt, 4.601 GHz at ss there). Such a seed is now run at the nearest end of the
range, as the loop would hold it, and its duty is taken there. At the doubled
wire load seed 11 ran so slow there that the 4-cycle duty window held two
rising edges and the bench stopped (tt, 334666e), so a duty run with too few
edges now runs again with its window twice as long (50774cb). The bias
mismatch behind them is listed as bias_mismatch_range. The worst duty moved
from 51.04% to 49.030% at tt and from 47.95% to 48.604% at ss, both inside 47
to 53%.

At ss and -40 C the tuning bench now runs to its end (crossing ss_cold, commit
f2b9431): 0.7622 to 6.3422 GHz, 13.586% least overlap, an 11.671% largest
band step and common_mode_start 1, against 0.769 to 6.393 GHz, 13.45% and
11.60% from the seeded sweeps of 11.4. The whole deck's operating point of
11.4 is no longer solved there. The blocks bench's ring run still solves it,
and the duty bench was not run at that crossing, so the pending row
crossing_ss_cold_operating_point is restated for those two.

7.41 Figures with the new start
-------------------------------

The start moves the ring by a few tenths of a percent, as the shunt did. The
table below gives the tuning, duty and ratios figures of the sign-off run of commit
f3394ce against the same bench with the new start (`signoff sim`, schematic).
The doubled-wire tuning row at tt was also run on the tree of commit a795fc0
before the change. Every figure stays within its limit.

.. list-table::
   :header-rows: 1
   :widths: 28 12 20 20 20

   * - Figure
     - Corner
     - Before (f3394ce)
     - After
     - Run
   * - bottom_ghz
     - tt
     - 1.484
     - 1.4796
     - b698e4f
   * - bottom_ghz
     - ss
     - 1.306
     - 1.3020
     - ed08690
   * - bottom_ghz
     - ff
     - 1.884
     - 1.8778
     - f2b9431
   * - top_ghz
     - tt
     - 9.279
     - 9.2607
     - b698e4f
   * - top_ghz
     - ss
     - 8.943
     - 8.9322
     - ed08690
   * - top_ghz
     - ff
     - 9.849
     - 9.8284
     - f2b9431
   * - overlap_pct
     - tt
     - 14.44
     - 14.478
     - b698e4f
   * - overlap_pct
     - ss
     - 13.98
     - 14.081
     - ed08690
   * - overlap_pct
     - ff
     - 14.71
     - 14.709
     - f2b9431
   * - top_ghz, cwire 3e-16
     - tt
     - 9.1282 (a795fc0)
     - 9.1100
     - b698e4f
   * - top_ghz, cwire 3e-16
     - ss
     - not run
     - 8.7827
     - 334666e
   * - top_ghz, cwire 3e-16
     - ff
     - not run
     - 9.6764
     - 334666e
   * - overlap_pct, cwire 3e-16
     - tt
     - 14.606 (a795fc0)
     - 14.646
     - b698e4f
   * - overlap_pct, cwire 3e-16
     - ss
     - not run
     - 14.156
     - 334666e
   * - overlap_pct, cwire 3e-16
     - ff
     - not run
     - 14.973
     - 334666e
   * - largest_band_step_pct
     - tt / ss / ff
     - not recorded
     - 8.339 / 8.902 / 7.537
     - as above
   * - duty_pct
     - tt
     - 51.04
     - 49.030
     - 334666e
   * - duty_pct
     - ss
     - 47.95
     - 48.604
     - 334666e
   * - duty_pct
     - ff
     - 51.29
     - 51.454
     - 50774cb
   * - duty_pct, cwire 3e-16
     - tt
     - not recorded
     - 49.043
     - 50774cb
   * - power_mw
     - tt / ss / ff
     - not recorded
     - 2.0231 / 1.9420 / 2.3447
     - 334666e (tt, ss), 50774cb (ff)
   * - ratio_errors
     - tt / ss / ff
     - 0 / 0 / 0
     - 0 / 0 / 0
     - b698e4f (tt, ss), 334666e (ff)

7.42 CPU of the ring benches
----------------------------

Most of the tuning bench's CPU is in its sweeps. The bands
whose predicted period is 380 ps or more (code-1023 periods taken as the
code-0 ones over 1.35) are swept in a run of their own at a 4 ps largest step,
95 steps a period or more, where 4 ps read the probe 40% faster in CPU and band
16 (390 ps) 0.015% and band 31 (676 ps) 0.004% apart from 2 ps. The
common-mode start counts edges of band 31 and measures no period, so it runs
at 4 ps too (67.1 s at 1 ps at tt, 17.3 s at ss and 24.6 s at ff at
4 ps). The whole-deck operating
points and their seeds are gone. At tt the code-1023 sweep collapses
("timestep too small" at a kit inverter of the fb load, 23.7 ns) at 2 ps, as
in 7.23, and was run again at 1 ps for 245.8 s. A collapsed sweep now runs
again with a largest step 5% shorter (131.5 s, every band within 0.01% of the
1 ps run), and at 1 ps only if that collapses too.

Each run prints its CPU. At ss (ed08690) the probe took 35.6 s, the code-0
sweeps 58.4 s (fast bands) and 69.8 s (slow bands), the code-1023 sweeps
117.4 s and 60.2 s and the common-mode start 17.3 s. At ss and ff the point
costs about what it did (6.0 and 6.9 CPU-minutes against 5.8 to 6.7), so the
4 ps sweeps and the missing operating points pay for the second start and the
longer leads. The saving is at tt, 6.6 and 6.2 CPU-minutes against 10.0 to
10.9, where no sweep ran at 1 ps (b698e4f). There the code-1023 sweep did not
collapse, because the probe's longer lead moved its windows, and at ed08690 it
had. At tt the 1 ps run had read band 0 at code 1023 0.13% faster than the
2 ps run (9.2729 against 9.2607 GHz). The tuning points still hold the loop
points back in CI.

The duty seeds take idle cores beside each other through benches/spare.py,
which cuts wall time only where cores are idle. Each seed costs two sub-deck
solves and starts, a few seconds, beside the same two transients as before,
and the seeds under 2 GHz at the lock code run their frequency run twice. The
duty point therefore costs more than before (1010.5 s at tt against 611 to
716 s), and its CPU is not cut.

The table below gives the CPU of each point as the bench printed it, with the
machine shared (taskset on two cores), against the clean-clone CI of f3394ce
(wall time, one core each) and the runs named.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Point
     - Before
     - After
   * - tuning, tt
     - 10.1 and 10.9 CPU-minutes (f935097, a sweep rerun at 1 ps); 10.0 at cwire 3e-16 (a795fc0); 11.3 to 12.2 minutes of wall time per point in CI
     - 6.6 (b698e4f); 6.2 at cwire 3e-16 (b698e4f); 11.6 at ed08690, with the code-1023 sweep rerun at 1 ps and the common-mode start at 1 ps
   * - tuning, ss
     - 5.8 to 6.7 at ss and ff (f935097)
     - 6.0 (ed08690); 6.3 at cwire 3e-16 (334666e)
   * - tuning, ff
     - as ss
     - 6.9 (f2b9431); 7.1 at cwire 3e-16 (334666e)
   * - tuning, ss at -40 C
     - stopped at the common-mode start (11.4)
     - 9.3 (f2b9431)
   * - duty, each point
     - 611 to 716 s (fb98891); 12.2 to 13.5 minutes of wall time in CI
     - 1010.5 s at tt, 793.9 s at ss (334666e), 809.7 s at tt with cwire 3e-16 and 1113.1 s at ff (50774cb, four ff seeds short of 5 GHz), of which about 106 s in the run without mismatch and 30 to 95 s a seed
   * - ratios, each corner
     - 4.9 to 6.8 minutes of wall time in CI
     - 199.0 s at tt and 190.0 s at ss with the new start codes (b698e4f), 207.7 s at ff (334666e), one run each; 399.1 s and 371.9 s with the old codes, each retuned once

7.43 Output duty at ss with the doubled wire load
-------------------------------------------------

In the clean-clone CI run of commit 0685342 the duty bench read 46.89% at ss
with the doubled wire load, under the 47% of duty_cycle_doubled_wire, where
the run of f3394ce read 47.49%. The worst seed (seed 4) ran 4.805 GHz at the
lock code and was retuned to 5.091 GHz at band 10, code 588, where the
nominal deck locks at code 413 of the same band (loop bench, same run), so
its tail current and ring swing differ from the nominal ones. The other
corners and loads stayed inside 47 to 53% (49.03% and 49.04% at tt, 48.60%
at ss and 51.45% and 51.64% at ff, worst seeds, same run).

Since 7.40 each seed's bias and DAC nodes start from that seed's own
operating point, and the bias reference's spread under mismatch (4.10) moves
each seed's tail current and lock code. The nominal gate line that the seeds
took before held every seed near the nominal tail, so the figure of f3394ce
did not include that spread. Which of the seed's draws (bias, DAC or output
path) sets the 46.89% has not been run apart. The start is not reverted,
because it is the one that silicon sees. The bias reference with degenerated
mirrors of R14 (bias_mismatch_range), which has not been built, is the
expected fix, so the row stands in signoff/pending.

7.44 CI time of commit 0685342
------------------------------

The clean-clone .ci/run of commit 0685342 (empty HOME, 8 cores, nothing else
running) took 4,822 s, against 5,173 s for f3394ce and the 3,540 s of
ce656be. The spec check took 3,222 s and the planted faults 1,237 s. The
table below gives each bench point's start and wall time in minutes from the
start of the sign-off, read from its run folder.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Point
     - Start
     - Wall, f3394ce
     - Wall, 0685342
   * - tuning, six points
     - 0
     - 11.3 to 12.2
     - 7.4 to 7.9
   * - blocks tt, ss, ff
     - 0, 0, 7.4
     - 19.9, 11.2, 12.8
     - 15.3, 9.3, 10.7
   * - loop tt, ss, ff
     - 7.5 to 7.7
     - 40.7, 39.4, 48.5
     - 40.6, 39.0, 45.4
   * - detector, six points
     - 7.8 to 13.3
     - 3.7 to 5.6
     - 2.6 to 4.6
   * - duty, six points
     - 13.3 to 28.2
     - 12.2 to 13.5
     - 14.8 to 21.0
   * - flow
     - 33.5
     - 15.0
     - 20.2
   * - ratios, three points
     - 36.2 to 36.8
     - 4.9 to 6.8
     - 4.3 to 4.5
   * - fault flow_sdc_units
     - 53.8
     - 21.2
     - 20.6
   * - faults band_capacitor_bit, fine_transconductor_swap
     - 53.8
     - 17.0, 14.8
     - 12.1, 12.6
   * - faults of the logic bench
     - 53.8
     - 12.2, 4.0
     - 2.2, 2.5

The tuning points end 4 minutes earlier, so the loop points start at 7.5
minutes against 11.3. The loop points still run one run at a time, because
the machine had no idle core while their settling runs were queued (7.36):
47.0 CPU-minutes at ff in 45.3 minutes of wall time. The duty points grew
with the per-seed start of 7.40 (880.7 to 1250.2 s of ngspice CPU), and the
flow with the held record products of 8.28 (11,474 cells against 9,865), so
the flow and its fault each take about 20 minutes and the fault sets the
faults phase. The time is listed in signoff/pending (ci_time).

7.45 Loop bench runs on idle cores
----------------------------------

The loop point's runs depend on each other as in 7.36. The ring bench run
gives the band and the model code, the open-loop transistor run the lock
code, the DAC slope and the fb edges, and the stand-in fits (settling_fit,
settling_open) follow from that run. The balance run and the settling run
each need only the stand-ins, and the transistor run needs the balance. The
start probe and the block fits of the compared model need nothing, and only
the comparisons after the transistor run ask for them. The longest chain is
therefore the ring bench run, the open-loop run, the stand-in fits, the
balance run and the transistor run, which stay in the bench's own thread.
Every other run is queued in benches/spare.py as soon as its inputs exist.
The start probe and the block fits are queued at the start, and the block
fits run as one task whose ring deck runs first, so the DAC, transconductor
and filter decks that wait for it follow on an idle core. Before, they were
started only after the transistor run. The settling run is queued ahead of
the waiting block fits once the stand-ins exist, before the balance run,
where it was queued after it before. The runs, windows and seeds are
unchanged, and the bench prints each run's CPU and wall time and a table of
every run with its start and end.

The table below gives each run of the loop bench at tt, `signoff sim` pinned
to two cores beside the work of other benches, before (942b6f2) and after
(6189481) the change, on the schematic. Times are in seconds from the start
of the bench. The start and end of the 942b6f2 runs are read from the times
of their logs, and those of 6189481 from the bench's own table. A deck's CPU
follows the load of the machine (the transistor deck took 936 and 813 s), so
the two columns differ by more than the change.

.. list-table::
   :header-rows: 1
   :widths: 30 22 24 24

   * - Run (thread)
     - Needs
     - 942b6f2, CPU / wall, end
     - 6189481, CPU / wall, start to end
   * - start probe (idle core)
     - nothing
     - 6 / 6, 8
     - 3 / 3, 2 to 6
   * - block fits (idle core)
     - nothing
     - 221 CPU, 227 (ring deck), 1,523 (DAC, transconductor, filter)
     - 163 CPU, 6 to 170
   * - ring bench run, band07 (bench)
     - nothing
     - 173 / 176, 176
     - 127 / 127, 0 to 127
   * - open_loop (bench)
     - band, model code
     - 297 / 297, 473
     - 247 / 248, 127 to 375
   * - settling_fit, settling_open (bench)
     - open_loop
     - 37 / 37, 511
     - 42 / 42, 375 to 418
   * - balance (bench)
     - stand-ins
     - 68 / 68, 579
     - 78 / 78, 418 to 496
   * - settling (idle core)
     - stand-ins
     - 651 / 652, 1,233
     - 531 / 532, 418 to 950
   * - transistor (bench)
     - balance, open_loop
     - 939 / 940, 1,519
     - 816 / 817, 496 to 1,313
   * - whole point
     -
     - 36.2 CPU-minutes, 25.4 minutes
     - 33.5 CPU-minutes, 21.9 minutes

In both runs the point ends with the transistor run, so on two cores its wall
time is the longest chain. The change saves the DAC, transconductor and filter
decks after the transistor run (4 s at tt) and starts the settling run one
balance run earlier, and the rest of the 3.5 minutes is the lighter load of
the machine. Every figure of the point and of the blocks bench at tt was the
same before and after the change (blocks bench of 942b6f2 and 6189481 at tt,
same runs). On a machine with two idle cores the point takes the chain alone,
about 22 minutes here and about 25.5 minutes with the CPU times of the CI run
of 0685342 (126 s ring bench, 288 s open-loop, 23 and 19 s stand-ins, 81 s
balance, 992 s transistor), against the 40.6 minutes of that run, in which no
core was idle and the settling run and the block fits ran after the
transistor run. On a full machine every queued run still runs in the bench's
own thread, so the point takes the sum of its runs, 33 to 47 CPU-minutes.

The split of the bench code left the runs unchanged. The run ledger of
benches/ngspice.py records every run of a bench, the blocks bench's block
decks under one group, so the loop bench counts its block fits in its total.
The block decks moved from benches/block_fits.py to benches/block_decks.py,
and the fits of the model to benches/model_fit.py, which both benches call.

7.46 CPU of the duty bench by run
---------------------------------

The duty point at tt was profiled at commit 942b6f2 (`signoff sim`, both tt
points side by side on two cores). It printed 1,171.6 s of ngspice CPU at
the default wire load and 1,015.0 s with the doubled one, and its figures
matched the CI run of 0685342. The run without mismatch took 123.1 s, and the
seeds 32.6 to 44.9 s each, or 65.3 to 81.7 s for the six seeds (5, 8, 11, 12,
13 and 17) that ran too slow at the lock code for the 6-cycle frequency run
and ran it again for 12 cycles. The runs of seed 1, taken alone on one core
from the CI decks, split as in the table below.

.. list-table::
   :header-rows: 1

   * - Run of seed 1
     - Simulated
     - CPU
   * - Sub-deck operating point, with its check at ten times the shunt
     - op
     - 0.20 s and 0.26 s
   * - Sub-deck's own start
     - 0.2 ns
     - 0.71 s
   * - Frequency run at the lock code
     - 1.2 ns (6 cycles of 5 GHz)
     - 15.7 s
   * - Duty run once retuned, decay and window
     - 0.6 ns and 0.8 ns
     - 20.1 s in all

A transient costs about 13 s of CPU per simulated ns once started, so the
3-cycle decay of a duty run costs about 8 s and its 4-cycle window about 11 s.
The frequency runs took 44% of a seed, and the duty window 32%.

Three costs were removed, none of them in a judged window.

- The output load (cload) stayed in the slow blocks' sub-deck after its
  buffer had been taken out, which left clk_out on a capacitor alone. The
  operating point was singular there and failed after about 48 s of gmin and
  source stepping, and then solved with a 1 TOhm shunt, which 7.40 put down
  to the shared DAC input nets. The load now leaves with the buffer
  (decks.DYNAMIC). The sub-deck solves without a shunt, so the check at ten
  times the shunt and the repeated solve are gone too. The ratios deck
  carries the same load, and its tt point now took 174 s of CPU with
  ratio_errors 0 (199.0 s at b698e4f, ratios bench, tree of d942771).
- A seed's slow blocks are started once for each setting, and the runs at
  that setting share the start.
- The sub-deck's tail current predicts the seed's frequency at the lock code
  as the nominal frequency times the ratio of tail currents to the power 0.9.
  The eight seeds under 3.5 GHz at tt followed powers of 0.86 to 0.93. A
  seed whose 1.1 ns window would hold under 2.7 predicted periods starts its
  frequency run at 12 cycles, where the 6-cycle run would have ended with too
  few edges. A seed that the prediction misses still runs again as before.

The table below gives the bench at tt before and after (schematic, the two
tt points side by side on two cores, commit 942b6f2 against d942771). The
CPU of a run moved by up to a quarter with the load of the shared machine, so
only the removed runs are a firm saving: 48 s of failed operating point in
each point and about 16 s for each slow seed sent to its longer run at once
(4 at the default wire load, 5 with the doubled one).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - ngspice CPU, default wire load
     - 1,171.6 s
     - 821.8 s
   * - ngspice CPU, doubled wire load
     - 1,015.0 s
     - 788.7 s
   * - Wall time of both points
     - 1,172 s
     - 826 s
   * - Run without mismatch
     - 123.1 s
     - 61.9 s
   * - Seed, fast and slow at the lock code
     - 32.6 to 44.9 s, 65.3 to 81.7 s
     - 27.1 to 36.3 s, 40.8 to 65.2 s
   * - duty_pct, default and doubled wire load
     - 49.030%, 49.043%
     - 49.030%, 49.043%
   * - power_mw, default and doubled wire load
     - 2.0231, 2.0364
     - 2.0231, 2.0364

At the default wire load every seed printed the same band, code, frequency
and duty as before. With the doubled wire load seeds 5, 8 and 12, which had
read 2.284, 2.451 and 2.174 GHz from a 6-cycle run, now run 12 cycles at once
and read 2.292, 2.457 and 2.181 GHz. Seed 8 was then retuned to code 798
instead of 808, and its duty moved from 50.814% to 50.812%. Without the shunt
seed 11 moved from 49.947% to 49.946% and the retuned run without mismatch
from 4.9796 to 4.9795 GHz. The worst seeds and both power figures are
unchanged.

Two more cuts were tried and not kept. With a 2 ps largest step the frequency
runs cost 6.3 to 11.2 s instead of about 16 s, but the frequencies moved by up
to 0.13%, which moved the retuned code of 13 of the 19 seeds compared by 1 to 6
LSB and seed 2 into band 12, so the duty windows would have run at other
settings. The duty runs' 3-cycle decay was not shortened, because a seed run
prints no figure that shows its decay complete, and its residual drift of
about 0.1% a cycle would move the judged window's duty.

8. Logic
========

8.1 Band records too large for slower bands
-------------------------------------------

The first band search took the DAC gain from one count 512 LSB away from the
result and divided every band's count difference by it. In the band search
testbench the records came out 5 to 18% too large, worst for jumps to slower
bands (526 LSB against 448 in the ring model). The DAC moves the frequency by
a fraction of the band's own frequency, so a slower band needs more LSB for
the same step, and the tuning curve bends over 512 LSB. The gain is now counted
256 LSB below and above the result, each jump uses the side it moves to, and
the count difference is divided by the neighbour band's own count. The worst
error is 33 LSB over two bands and within 3% plus 6 LSB over one band.

8.2 Edge count of fb aliased when fb runs fast
----------------------------------------------

The loop-closing check samples a toggle that fb flips, once per reference
cycle, and an interval with two fb edges reads the same as one without any.
With fb faster than the reference, intervals without an fb edge never come and
two-edge intervals look like them. The loop now closes from a code 32 LSB below
the search result, so the ring is slow by about 0.4 to 1.1% and every interval
holds at most one fb edge. The acquisition gain recovers the 32 LSB in 32
cycles.

8.3 Calibration longer than its budget
--------------------------------------

The seven counts for the band records (the residual check, two DAC gain counts
and four neighbour bands, 128 reference cycles each) bring the calibration to
3555 reference cycles (14.2 us) against the 9 us of the budget. In the logic
testbench lock came 16.8 us after reset, inside the 20 us limit but with little
margin. The records are kept at 128 cycles because shorter windows would
double their count error.
Since the records became ratios (8.5), each takes one division and no
multiply, and the calibration takes 3491 cycles (14.0 us, band search
testbench at commit 7607fb5).

8.4 Band moved one cycle before the DAC code
--------------------------------------------

In the first run of the logic bench's temperature ramp, the phase error at the
detector reached 249 ps at band steps and the model's band_outside_calibration
assertion fired five times. The drift step loaded the accumulator and moved
the band on the same edge, but the DAC bits are registered from the
accumulator one cycle later, so the ring ran one reference cycle in the new
band at the old code, about 6.5% off frequency. The band now follows the step
request through one flop, so band and DAC bits change on the same edge. The
largest phase error of the same case fell to 22.35 ps, and the testbench
checks that the DAC code holds on the jump's edge and moves with the band.

8.5 Code jump taken at the search code
--------------------------------------

The band search recorded each jump at the code where the search ended. The
DAC's frequency step per LSB is a fraction of the band's frequency at the
code, so the jump to a given band is proportional to (K + code), with K about
4250 LSB at tt, and it is about 10% smaller at code 128 than at 896. At the
drift thresholds, 300 to 400 LSB from the search code, a fixed record would
have been 20 to 30 LSB off, about 100 ps of phase error at N = 20. The records
now hold frequency ratios, K comes from the two gain counts, and the jump is
formed at the present code. After a step the records are divided by one plus
the ratio of the band stepped to, so they refer to the new band.

8.6 Negative records read as positive
-------------------------------------

The first build gave +2047 for every jump to a faster band in the band search
testbench. An element selected from a packed signed array is unsigned in
SystemVerilog, so the product of a negative ratio and (K + code) was taken as
a large positive number and clamped. The element is now cast with $signed
before the product.

8.7 DAC bow at the thresholds
-----------------------------

The testbench ring's DAC bows by 0.01 x^2 on its 24% span. With the upper
side's gain for every jump to a slower band, the jumps at code 127 came out
10 to 16% short of the ring model (128 LSB against 153). The jump now takes
the gain of the side of the search code that the present code lies on, which
left the four steps of the testbench ramp 12 and 15 LSB short at code 127 and
4 and 6 LSB long at 896. The records still assume a straight DAC between the
search code and a threshold, and how far the transistor DAC bends there has
not been run.

8.8 Ring counter too slow at the slow corner
--------------------------------------------

The ring counter's window synchroniser, window_late, done_toggle and first
ripple stage are clocked by ring_clk, the ring itself, which the flow's SDC
times at 100 ps, the ring's top at ff. Every flop maps to DFFASRHQNx1, whose
clock-to-output is about 95 ps at the slow Liberty corner (0.63 V, 100 C), so
the domain reaches 4.47 GHz there and 9.81 GHz at the fast corner. The worst
path runs from window_sync[1] through three gates to done_toggle. Even a bare
toggle flop with asynchronous reset does not fit 100 ps at the slow corner,
so the counted clock must be prescaled ahead of the logic.

8.9 Slow and fast Liberty differ on XOR arcs
--------------------------------------------

With both corners in one OpenSTA session, 28 arcs of XOR2, XNOR2 and HAxp5
gave STA-1111. The fast file has an unconditional non-unate arc from A and B
to Y that the slow file lacks. The flow bench times each corner in its own
session, where the warning does not arise.

8.10 Detailed routing sets the flow's run time
----------------------------------------------

At 40% utilisation the flow took 822 s of CPU, 580 s of it in detailed
routing, and pin access ran twice. At 30% utilisation and a placement density
of 0.45 it takes 677 s, 475 s of it in detailed routing, which clears 599
violations to 0 in five iterations.

8.11 One tie cell for each flop
-------------------------------

Each DFFASRHQNx1 ties its unused asynchronous set or reset with its own
TIEHIx1, which gives 474 tie cells, 20.7 um2 or 4% of the cell area.

8.12 Band step disturbance at ss
--------------------------------

With the parameters that the blocks bench fits at ss, the band step case
disturbed the phase by 51.3 ps on the step to the slower band (jump +218 LSB)
and 191.9 ps on the step back (jump -258 LSB), against 17.8 and 20.5 ps at tt
and 1.1 ps at ff (blocks bench of 6457067 at ss and ff, `signoff sim`). The
case failed its 25 ps window at the reset gain, and the blocks bench then
stopped with every other row. A failed check of the case now prints its
figure, which only the stretch row band_step_disturbance reads. The ss fit is
the likely cause, because the blocks bench's ring run reads bands 4, 8 and 16
at ss off their tuning-bench frequencies (ring_band_ss), so the records that
the model's band search takes at ss are off too. It has not been run further.

8.13 Ring counter with a prescaler
----------------------------------

A divide-by-4 prescaler of static master-slave toggle flops between the ring
and the logic, with the band search's windows rescaled (64, 128 and 256
reference cycles for band, DAC and record counts) and ring_clk timed at
400 ps, brought the ring counter's domain to a 246 ps minimum period at the
slow corner after global routing. The reference domain then failed by 118 ps
at the slow corner, in the drift tracker's jump (multiply, round and clamp)
into the accumulator in one cycle. With the step and the jump registered in
the drift tracker, and its decisions held off for the two cycles after one,
the routed flow met at both corners: setup +0.104 ns, hold +0.024 ns and no
violations (flow bench on the prescaler design, 29.5 CPU-minutes). The logic testbenches and the logic bench passed on it, and the
tuning bench at tt gave the figures of the design without it.

The loop deck with the prescaler in the clock generator level did not hold.
At tt its operating point failed from every seed until a .nodeset of one
consistent state of the prescaler's latches was added, after which the loop
bench at tt ran to its transistor run with agreement_pct 13.61. At ss the same
deck gave agreement_pct 21.15, over the 20% limit. At ff the open-loop run's
operating point failed from every seed, with the latch .nodeset, and with a
.nodeset of every node from the converged point of the deck without the
prescaler (singular matrix at the feedback divider's output stage and at the
ring's fourth stage). The prescaler is therefore not in the design: the ring
counter still runs at the full ring rate, and flow_setup_slack stays unmet.

8.14 Ring counter on the output divider's divide-by-4 stage
-----------------------------------------------------------

The output divider's divide-by-2, 4 and 8 stages toggle at every select, so
its divide-by-4 stage was given a port to clock the ring counter in place of
a prescaler of its own, with the logic of 8.13. The logic testbenches, the synthesis check and the logic bench
passed on it. The loop deck at ff then failed its operating point from every
seed, with a kit inverter as the logic's pin and also with a 2.34 fF
capacitor in its place (signoff sim of the loop bench at ff). The failure is the one of 8.13, a singular matrix at the
feedback divider's output stage (xoutput.np13, a gate-load device with drain,
source and body on vdd). With that device made a dummy inverter in a scratch
copy, the singular node moved to the ring's fourth stage. A 100 kOhm shunt
gave an operating point, and the 100 MOhm deck did not converge from it. The
loop deck at ff therefore converges as it is and fails after a change that
adds no device at DC. This is listed in signoff/pending as
loop_ff_operating_point.

8.15 Ring prescaler in the logic
--------------------------------

A prescaler of two toggle flops without reset was then placed in the logic
ahead of the ring counter, which leaves every deck as it is. The logic testbenches passed. In the flow,
ring_clk stayed at 100 ps and the two stages were generated clocks. Yosys
mapped the first stage to DFFHQx4_ASAP7_75t_R with an inverter, and after
clock tree synthesis its own toggle path missed 100 ps by 100.7 ps, and by
32.8 ps after the repair (slow corner, propagated clocks). OpenROAD then
stopped with a segmentation fault while reporting the paths of the generated
clocks, so the flow gave no figure. From the slow Liberty, the clock-to-output
of DFFHQNx1 is 69 to 77 ps in RVT and 42 to 47 ps in SLVT, with a setup of 15
to 20 ps and 8 to 13 ps, so an SLVT first stage is the remaining way to a
100 ps toggle at the slow corner. It has not been tried.

The changes of 8.13 to 8.15 were made in working copies that were not kept,
so no commit of the repository holds them and their figures cannot be rerun.
They are recorded as they were seen. The hazard that 8.13 and 8.14 met, a
loop deck whose operating point is lost after a change that adds no device at
DC, can be rerun from the repository with make start-check. It brings the
output divider's divide-by-4 node out on a new port loaded with 2 fF, the
change of 8.14, and since the loop deck starts with uic from the slow blocks'
operating point it starts at tt, ss and ff (7.32).

8.16 Counted clock of the band search
-------------------------------------

The ring counter of 8.8 was replaced by a second counter of fb, so no
synthesised flop runs above fb's 1 GHz at the ring's top and no transistor
cell is added to the loop deck. The two choices compare as follows.

.. list-table::
   :header-rows: 1

   * - Counted clock
     - Resolution over 128 cycles
     - Band records
     - Loop deck
   * - fb
     - 0.78% per count, N x fref at lock for every N
     - counted to about 1.6%, then learned from settled codes
     - unchanged
   * - ring / 4 in a TSPC leaf
     - 0.031% at N = 20 (0.8 LSB)
     - counted to a few LSB
     - one more transistor cell, whose operating point at ff failed in 8.13
       and 8.14

The band search and the DAC search need only the 0.78% that fb gives. The
band threshold is 122 of 128 counts (0.953) and the DAC target 256 of a
256-cycle window. The residual check allows two counts of 128 (1.6%), which
passes every residual under 0.8% with the count's own error. In the band
search testbench the slowest search took 3534 cycles and the worst residual
was 0.358% over N = 10 to 20 at ring scales 0.75, 1.0 and 1.3 (commit
5984046).

The routed flow then met at both corners, as listed below (flow bench,
`signoff sim`, commit 5984046, 799 s of wall time and 2032 s of CPU on four
threads). check_setup lists no unclocked register pin and no unconstrained
endpoint, which the flow bench now requires. With the SDC unit fault applied
to a copy, setup slack fell to -3.947 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - ref_clk setup
     - ref_clk hold
     - fb setup
     - fb hold
   * - slow
     - +0.0608 ns
     - +0.0531 ns
     - +0.1048 ns
     - +0.0577 ns
   * - fast
     - +1.0430 ns
     - +0.0227 ns
     - +0.5655 ns
     - +0.0262 ns

8.17 Search reading a stale count
---------------------------------

A write accepted during a count restarted the band search, which started a
new count at once. The counter ignored that start because the old window was
still open, and the search then took the old count's done and value for its
first step. Cold start to lock at N = 20, then icp_base = 20 and icp_base = 16
with 255 window cycles left, ended at band 16 and code 1016, failed the
residual check and stayed in calibration failed. The search now holds each
count start until the counter is idle. The band search testbench restarts it
in a band, a DAC and a record count, and the logic testbench and the logic
bench write icp_base during a band, DAC, gain and neighbour count.

8.18 Band records from fb counts
--------------------------------

With fb counted, each record is the ratio of two counts of about 128 and the
DAC offset comes from two gain counts about 8 apart, so a record carries up
to about 1.6% of frequency (about 70 LSB) and 12% of the jump. In the band
search testbench the worst counted record was 110.6 LSB off the ring model,
and 114.0 LSB after records were carried over drift steps (commit 5984046),
against 33.3 LSB with the ring counted (8.1). Longer record windows would
take the lock past 19 us.

The records are therefore corrected in lock. After every drift step the
sequencer runs the loop at the acquisition gain for three 64-cycle windows
(RESETTLE) and resumes tracking from the last window's mean. That mean is the
code at which the new band gives N x fref, so its difference from the code
before the step is the step back at that code. It replaces the counted record
of the band left, as a ratio over the DAC offset of the side where the step
back will come. The learned record reproduces that straight line within
2 LSB in the testbench, and was 43.8 LSB off at the code of the step back
only because the testbench ring's DAC bows (0.01 x^2) against it. The first
step away from the search band still carries the counted error.

In the blocks bench's model runs the worst cold start over N = 10 to 20 locked
in 16.894 us at tt, 16.63 us at ss and 16.970 us at ff, and band_step_disturbance read
17.87 ps at tt (jumps +243 and -277 LSB), 169.89 ps at ss and 73.38 ps at ff (blocks bench,
`signoff sim`, commit 915a600, model). The ss figure keeps the cause of 8.12.

8.19 Temperature ramp outside the lock window
---------------------------------------------

With the band search counting fb, the logic bench's temperature ramp at N = 20
(k_base = 0, four legs of 4000 cycles) held lock through five band steps, but
the phase error reached 218.2 ps against the 25 ps window that the case holds
for every cycle, so logic_bench counted one failure (logic bench, `signoff
sim`, commit 915a600). The other 22 cases passed, among them the four writes
of icp_base during a band, DAC, gain and neighbour count (relock in 15.79 to
16.35 us). The first step away from the search band uses a counted record,
which carries up to about 100 LSB (8.18), about 5.5 ps each at N = 20. In this
ramp the code also moves about 0.4 LSB a cycle, so the 64-cycle mean that
tracking resumes from after a step lags the code by about 13 LSB. Which of the
two sets the 218.2 ps has not been run apart. The first step can only meet
25 ps with a record of a few LSB, which fb counts within the lock time do not
give, so the records would have to be learned by locked steps inside the
calibration.

8.20 Band records learned by trial steps
----------------------------------------

The first drift step away from the search band used a counted record (8.18,
8.19), and no count that fits the lock time comes within the few LSB that the
25 ps window allows at N = 20. The calibration now learns the records of
B+1 and B-1 in lock. Once the lock detector has seen its eight balanced
windows, the sequencer holds lock low and runs the trial steps listed below
with the loop closed, then shows lock and starts tracking.

.. list-table::
   :header-rows: 1

   * - Step
     - Record used
     - Settling
   * - settled start at band B
     - none
     - one 64-cycle window at 2^-2 LSB a cycle
   * - out to B+1
     - counted, as a first guess
     - 64 cycles at 1 LSB a cycle, then two windows at 2^-2 LSB a cycle
   * - back to B
     - learned from the step out
     - one window at 2^-2 LSB a cycle
   * - out to B-1 and back
     - as for B+1
     - as for B+1

Each record is the difference of the settled codes before and after a step,
each the mean of the accumulator (two fraction bits) over the last 64-cycle
window, and it replaces the record of the band left through the mechanism of
8.18. A drift step in tracking now resettles for three windows at 2^-2 LSB a
cycle and never at 1 LSB a cycle. Under drift its settled code is carried back
to the step along the slope of the last two window means (2.5 windows). The
1 LSB rung is used only after a trial step out, before lock is shown.

The steps that still use a counted record are the two trial steps out, and a
drift step to B+1 or B-1 whose trial step was skipped. A trial step is made
only when its counted record lands the code inside the drift thresholds (128
to 896), so a record 110 LSB off cannot drive the code into a rail. In the
logic bench this skipped one trial, the step to B+1 at ff and N = 14 (lock
code 730), whose record stayed 26.3 LSB off after lock. Bands two away are no
longer counted. Their record is the ratio of the step just taken, a guess used
only for a second drift step the same way.

In the band search testbench the counted records of B-1 and B+1 were at most
60.9 LSB off the ring model, and after a trial step out and back at most
0.5 LSB (commit d7747e2). In the logic bench the records of B-1 and B+1 after
lock were 0.18 to 0.82 LSB off the model's band table at every corner and N
except the skipped step above (logic bench, commits d7747e2 and 661fdc8,
model).

8.21 Records carried out and back with unequal offsets
------------------------------------------------------

In the first run of the trial steps the records after lock were 23.8 LSB off
at N = 20 and 49.3 LSB at N = 18 (tt, model, working tree before commit
d7747e2), although every step back had landed within 1 LSB. The step out takes
the other records over with its counted pivot and the step back with the
learned one, so a record carried out and back kept their difference. The
search also kept a DAC offset for each side, and a ratio learned over one
offset and carried to a band that applies the other came out 20% short. The
step out now keeps the record on the far side and the step back puts it in
place again, and one offset serves both sides, counted over the 512 LSB from
code_found - 256 to code_found + 256 (one count in about 18, 6%). A side is
counted against the reference count over 256 LSB only near either end of the
DAC. The tuning bow that 8.1 answered with two offsets now falls on the
records' conversion away from the code where they were learned.

8.22 Learned record lost while the records were taken over
----------------------------------------------------------

The settled pulse after a 64-cycle settling came while the search was still
dividing the records over to the new band, about 136 cycles, and the search
took it only in IDLE, so the record was never learned. The search now keeps a
settled pulse that comes while it is busy and learns once it is back in IDLE,
and it reports busy until then, so the sequencer waits for it.

8.23 Settled code taken with the request cycle
----------------------------------------------

The first window after a trial step began on the edge of the request, one edge
before the accumulator jumped, so its mean held one sample of the old band's
code, 4 LSB over 64 cycles for a jump of 268 LSB. The window now leaves the
request cycle out, and the settled codes agree with the accumulator within
one LSB.

8.24 Lock time with the trial steps
-----------------------------------

The trial steps add about 2.2 us to the calibration, and the two counts of
B-2 and B+2 that they make redundant take out about 1.4 us. The search itself
now ends within 3147 reference cycles in the band search testbench (3534
before). With the gain ladder of 8.25 the cold start at the worst N and the
band step of the blocks bench's model runs took the figures below
(model/cold_start.py and model/band_step.py on the committed parameter files,
which the blocks bench runs for these rows, commit 661fdc8, model). Every
lock time is inside the 20 us limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - lock_us
     - Slowest N
     - band_step_ps
     - Jumps
   * - tt
     - 18.602
     - 20
     - 17.41
     - +237 and -278 LSB
   * - ss
     - 18.402
     - 20
     - 220.65
     - +206 and -266 LSB
   * - ff
     - 18.626
     - 10
     - 10.40
     - +224 and -252 LSB

The blocks bench at ss read 18.402 us and 220.693 ps (`signoff sim`, commit
661fdc8, model). Before the ladder it read 18.218 us and 17.41 ps at tt
(`signoff sim`, commit d7747e2, model).

8.25 Phase offset held by the tracking gain after settling
----------------------------------------------------------

In the blocks bench at ss the cold start at N = 11 locked in 21.802 us, over
the 20 us limit, while every other N locked within 18.4 us (`signoff sim`,
commit d7747e2, model). The trial steps had ended at 17.97 us, but the loop
entered tracking at 2^-10 LSB a cycle (k_base = 8 and N = 11) with the
accumulator 2 LSB from the settled mean, where the dither at 2^-2 LSB a cycle
had left it. At that gain the error took about 4 us to work off, and it held
the phase 26 to 40 ps off meanwhile. The sequencer now climbs from the settling
gain to tracking through 2^-4, 2^-6 and 2^-8 LSB a cycle for 32 cycles each,
never slower than the tracking gain, after the trial steps and after every
drift step. The same cold start then locked in 18.31 us.

8.26 Band step at ss off the records' straight line
---------------------------------------------------

At ss the band step case read 220.65 ps (169.89 ps before the trial steps).
Its records were learned within 0.4 LSB at the lock code, but the first step
to the slower band at code 127 came 17.4 LSB short and the step back at 896
31.4 LSB long. A record is converted to another code on the assumption that
the DAC moves the frequency by a fixed fraction of the band's own frequency,
which holds in the tt and ff tables. In the ss table the DAC step is about
1.66 MHz per LSB at bands 8 to 11 while the band frequency changes by about
7% a band, so the jump changes by about 2% of the code change against the 7%
that the records assume. At 2^-2 LSB a cycle the resettling also takes up such
an error more slowly than at 1 LSB a cycle. The ss table inherits the ring
run of ring_band_ss (8.12). The stretch row gates nothing, and the ramp case
runs on the tt table.

8.27 Trial room on the path from the records to the accumulator
---------------------------------------------------------------

The flow missed setup by 0.387 ns at the slow corner, with hold met at
+0.0285 ns and no violations (flow bench, `signoff sim`, commit 75a88ca). The
worst path ran from code_found through the record product and the trial
room's landing sum and compare into the step request, and on through the
jump to the accumulator. In a scratch run the step request took a trial step
on its record alone and the sequencer read the room through a flop, one edge
after the search was idle. The logic testbenches passed and the cold start at
ff locked in 18.642 us, but the one-edge shift of the trial steps moved the
learned records, a drift step of the ramp case came 6.5 LSB off, and the
phase reached 25.83 ps, so logic_bench failed (logic bench, working tree on
75a88ca, model). The change was not kept. The ramp's margin of about 5.6 ps
is thin, and the setup path is not yet closed.

8.28 Record products held a cycle ahead of the step
---------------------------------------------------

The path of 8.27 multiplied each record by (offset + code) on the step's own
cycle, with the code taken from the accumulator, and then formed the landing
sum, its compare and the step request ahead of the accumulator's jump. The
products are now registered at the code of the edge before. Between steps
the code moves by at most one LSB a cycle, because 1 LSB a cycle is the
fastest gain, so the product at the present code is the held product plus
or minus the record, and the multiplier leaves the path. This gives exactly
the old product, so the trial and drift steps are taken on the same edges
with the same jumps.

The held products lag a change of the records or the offset by one cycle.
The division now writes a record with its last quotient bit, one cycle ahead
of RECORD, so the products are current when the search returns to IDLE.
While the records or the offset have changed since the edge before, or the
code has moved by more than one LSB, the search reports busy. The sequencer
and the drift tracker then wait and the trial room is closed, so no step is
taken on a stale product. In the logic bench this never delayed a step.

The flow then met timing at the figures below (flow bench, `signoff sim`,
commit 21ea45c, four threads, 989 s of wall time and 2,277 s of CPU). The
figures of 75a88ca are from before the flow settings of 8.31.

.. list-table::
   :header-rows: 1

   * - Figure
     - Commit 75a88ca
     - Commit 21ea45c
   * - setup slack, worst clock (ns)
     - -0.387 (ref_clk)
     - +0.148 (fb)
   * - setup slack of ref_clk (ns)
     - -0.387
     - +0.705
   * - hold slack (ns)
     - +0.0285
     - +0.0176
   * - violations
     - 0
     - 0

Every figure that the logic bench prints (the records' error, the band steps
of the ramp case, the phase errors and the lock times) is the same line for
line at commits 320f1a0 and 21ea45c, with the ramp case at 19.38 ps (logic
bench, model). The cold start locked within 18.602 us at tt, 18.402 us at ss
and 18.626 us at ff, as in 8.24 (model/cold_start.py on model/parameters,
commit 21ea45c, model). The generic synthesis grew from 9,865 to 11,474 cells
with the held products (synth-check).

8.30 Run time of the flow bench
-------------------------------

The flow bench now prints the wall time and CPU of each ORFS step, read from
the time line at the end of the step's log. The steps are grouped in the table
below, in seconds of wall time and CPU. The runs before the change are the
clean-clone CI run of f3394ce (four threads on the eight shared cores) and the
same settings at commit 41cbe36 on two threads (FLOW_THREADS = 2). The runs
after it are commit ab0f21f on two threads. The logic run took its synthesis
over from the run of 41cbe36, because the change leaves the synthesis inputs
alone. The fault runs are copies with tests/faults/flow_sdc_units.patch
applied.

.. list-table::
   :header-rows: 1

   * - Step
     - Logic, f3394ce, 4 threads
     - Logic, 41cbe36, 2 threads
     - Logic, ab0f21f, 2 threads
     - Fault, f3394ce, 4 threads
     - Fault, ab0f21f, 2 threads
   * - Synthesis
     - 88 / 88 s
     - 95 / 95 s
     - 95 / 95 s
     - 87 / 87 s
     - 92 / 91 s
   * - Floorplan
     - 32 / 36 s
     - 37 / 48 s
     - 21 / 29 s
     - 49 / 59 s
     - 47 / 54 s
   * - Placement
     - 126 / 200 s
     - 97 / 124 s
     - 48 / 65 s
     - 122 / 192 s
     - 62 / 83 s
   * - Clock trees and repair
     - 41 / 54 s
     - 46 / 78 s
     - 24 / 43 s
     - 308 / 702 s
     - 35 / 56 s
   * - Global route and repair
     - 117 / 229 s
     - 133 / 252 s
     - 57 / 106 s
     - 239 / 613 s
     - 67 / 124 s
   * - Detailed route
     - 417 / 1,356 s
     - 717 / 1,392 s
     - 601 / 1,171 s
     - 387 / 1,391 s
     - 636 / 1,224 s
   * - Fill and final report
     - 49 / 59 s
     - 47 / 57 s
     - 33 / 35 s
     - 47 / 56 s
     - 37 / 40 s
   * - Total
     - 870 / 2,022 s
     - 1,171 / 2,046 s
     - 879 / 1,544 s
     - 1,238 / 3,100 s
     - 976 / 1,672 s

Detailed routing takes most of the CPU. Its first two passes route every net
again (about 470 s of CPU each at 41cbe36), and the later passes clear the
last few hundred violations. Global routing uses 22.6% of M2 and 18.5% of M3,
so the violations come from pin access between neighbouring cells rather than
from congestion. At a placement density of 0.35 instead of 0.45 the cells
spread over the 30% core, which cut detailed routing from 1,392 to 1,171 s of
CPU and placement from 124 to 65 s.

The flow's own timing before routing is far more pessimistic than the
extracted layout. In the ORFS metrics of the f3394ce CI run the worst setup
slack read -111 ps after the floorplan, -130 ps after placement, -3.2 ps after
the clock trees and their repair, -184 ps after global routing and +60.8 ps at
the end. The repair after global routing moved its own figure from -193 to
-184 ps in 51 s on the logic and took 166 s on the fault copy, so it is
skipped (SKIP_INCREMENTAL_REPAIR = 1). The repairs in the floorplan and after
the clock trees are needed (8.31). After the clock trees only the pass on the
worst path does any work on the logic, so TNS_END_PERCENT is 0 for that step
alone, with SKIP_LAST_GASP = 1. It then repairs the worst of the 20 violating
endpoints, and the clock-tree database is identical to that of
TNS_END_PERCENT = 5 (same checksum). On the fault copy the same repair ends in
16 to 21 s, where TNS_END_PERCENT = 5 took 170 s and the stock setting 280 s
in CI, working through all 1,381 endpoints. SKIP_REPORT_METRICS = 1 drops the
reports of each step, which no check reads.

The figures before and after the change are listed below (flow bench, commits
41cbe36 and ab0f21f, two threads). Neither run has a detailed-route violation
or an unrouted net, and check_setup lists no untimed pin in either.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup before
     - Setup after
     - Hold before
     - Hold after
   * - slow
     - +0.0608 ns
     - +0.0639 ns
     - +0.0531 ns
     - +0.0469 ns
   * - fast
     - +0.5655 ns
     - +0.5661 ns
     - +0.0227 ns
     - +0.0197 ns

The fault copy still fails flow_setup_slack, at -3.9542 ns at the slow corner
against -3.947 ns before. Its CPU fell from 3,100 to 1,672 s, and that of the
logic from 2,046 to 1,544 s. CPU at two and four threads agreed within 2% before
the change (2,046 and 2,022 s), so FLOW_THREADS stays at 4 in CI. The wall
time at four threads after the change has not been measured. Cell padding in
placement and a smaller core have not been tried.

8.31 Setup missed with less repair before routing
-------------------------------------------------

With the repair after the clock trees skipped as well (SKIP_CTS_REPAIR_TIMING =
1 besides SKIP_INCREMENTAL_REPAIR and SKIP_REPORT_METRICS), the routed setup
slack of ref_clk at the slow corner fell to -0.0668 ns at a placement density
of 0.45 and to -0.0369 ns at 0.35 (flow bench at commit 41cbe36 with those
settings added, two threads). The path ends at integral.accumulator. Set for
the whole flow, TNS_END_PERCENT = 0 also narrowed the floorplan's repair to 1
of its 76 violating endpoints, and the routed slack was -0.0156 ns (flow
bench, commit 3e9cdcb, two threads). The floorplan's repair now works through
every endpoint, and after the clock trees the worst path is repaired (three
cells resized, three buffers, one clone and 21 pin swaps), which brings the
path to +0.0639 ns.

8.32 No fb port on the analog top level
---------------------------------------

Since the band search and the lock detector count fb (8.16), the logic has an
fb input, but fb and fbb stayed internal to spice/clock_generator.spice. The
loop bench probed them inside the subcircuit (xcg.fb), and the logic bench
takes fb from the real-number model, so no bench missed the port. The top
level now brings fb out as fb_out through two kit inverters, so the wire to the
logic does not load the node that the PFD and the detector sample. The loop
deck loads fb_out with the logic's input cell, a kit inverter, as it does
bbpd_early.

The loop bench at tt with the port (commit 2bfadf2, schematic, one core) met
every row: settled phase error 6.758 ps against 6.505 ps without it, model
agreement 8.86% against 7.76%, reference spur -48.72 dBc against -51.65 dBc,
power 2.1111 mW, and no count or sign errors. The buffer's first inverter adds
its gate to the fb node that the PFD and the detector share.

8.33 Synthesis time of the record products
------------------------------------------

In the clean-clone CI run of commit 0685342 synthesis took 447.6 s of the
flow's 1,212 s and 404.7 s of its fault copy's 1,232 s (four threads), where it
took 95 s at 41cbe36 (8.30). Yosys itself used 15.7 s of it. The rest was
the generic ABC pass that Yosys's synth runs at the end of its fine step,
before the flow's own mapping with the speed script (12 s). On the flattened
array multipliers of the four held record products (8.28) its equivalence
sweep (&fraig -x) ran for minutes, and a synthesis with the stock settings had
spent 3 minutes in that one ABC run when it was stopped.

The flow now passes -booth to synth (SYNTH_ARGS in flow/config.mk), which maps
every multiplier to a Booth-encoded one. The products and the logic's function
are the same. The table below compares the synthesis step alone (ORFS synth
target, one thread, commit 942b6f2 with the setting given). Without the generic
ABC pass (-noabc) synthesis is as fast, but the flow's own mapping then gives
8% more cells and area, so that setting was not kept.

.. list-table::
   :header-rows: 1

   * - Setting
     - Wall
     - Cells
     - Cell area
   * - stock (CI run of 0685342)
     - 447.6 s
     - 10,947
     - 1,316.4 um2
   * - -booth
     - 37.4 s
     - 10,563
     - 1,301.8 um2
   * - -noabc
     - 39.8 s
     - 11,840
     - 1,428.3 um2

The whole flow with -booth was run by the flow bench on two threads (commit
d942771). The table below gives its steps, in seconds of wall time and CPU,
against the CI run of 0685342 on four threads.

.. list-table::
   :header-rows: 1

   * - Step
     - 0685342, CI, 4 threads
     - -booth, 2 threads
   * - Synthesis
     - 454 / 453 s
     - 49 / 49 s
   * - Floorplan
     - 22 / 22 s
     - 23 / 25 s
   * - Placement
     - 107 / 185 s
     - 78 / 107 s
   * - Clock trees and repair
     - 16 / 20 s
     - 15 / 19 s
   * - Global route
     - 46 / 149 s
     - 73 / 137 s
   * - Detailed route
     - 491 / 1,829 s
     - 835 / 1,629 s
   * - Fill and final report
     - 40 / 43 s
     - 46 / 49 s
   * - Total
     - 1,212 / 2,736 s
     - 1,152 / 2,050 s

The synthesis check of `make synth-check` ran the same generic ABC pass and
took 107.5 s in CI, 102 s of it in ABC. With -booth it takes 7.8 s and counts
11,056 cells against 11,474.

Every figure is still met. The setup slack is +0.1025 ns at the slow corner
and +0.5619 ns at the fast one (+0.1480 and +0.5858 ns before), the hold
slack +0.0417 and +0.0163 ns (+0.0511 and +0.0176 ns before), with no
detailed-route violation, no unrouted net and no untimed pin. Detailed
routing still takes 79% of the CPU, in its first two passes (about 600 s
of CPU each) as in 8.30, and it now sets the flow's time alone. Cell
padding in placement was not tried.

The fault copy (tests/faults/flow_sdc_units.patch applied to a copy of the
tree of d942771, flow/flow.py on two threads) still fails flow_setup_slack,
at -3.3476 ns at the slow corner (-2.7877 ns in the CI run of 0685342). It
took 1,267 s of wall time and 2,283 s of CPU, with synthesis at 36 s against
the 412 s of that CI run.

9. Real-number model
====================

9.1 Unknown test wrong on wide vectors in Icarus
------------------------------------------------

In the first lock run at N = 20 (tt) the phase error jumped from 0.5 ps to
123 ps in one cycle about 4 us after lock and then grew to 370 ps. The ring
model had taken the DAC code as unknown and fallen back to mid-code, 152 LSB
below the lock code. Icarus 13 returns true from $isunknown for a concatenation
over 64 bits even when every bit is known, which happened here for the 67 DAC
bits and for the no-X assertion on all logic outputs. Both now test the
reduction XOR against 1'bx, which gives x only when a bit is x or z.

9.2 Register writes lost in the reset synchroniser
--------------------------------------------------

The first bench wrote N on the first reference edge after reset_n rose. The
logic releases reset two edges later and ignores writes until then, so every
lock case ran at N = 20, and the case with every band at three times its
frequency locked where it should have failed. The bench now waits three edges
before its first write.

9.3 Icarus limits met in the model
----------------------------------

A case statement on strings compared with the wrong width in Icarus 13 and
took the wrong branch, so the parameter reader and the case selection use
if-else chains. Unpacked array parameters and the name() method of an enum cast are
not supported, so the assertion names are held in a string array. The first
output count started half a reference period late and came out N/2 edges
short, so it now starts on a rising reference edge.

9.4 Band step jump read on the wrong edge
-----------------------------------------

The first band step case reported jumps of 0 LSB. It read the accumulator on
the rising edge of ref, before the logic's own updates, and the jump lands one
edge before the band moves (8.4), so both samples it compared already held the
jumped code. The case now samples on the falling edge and keeps the last three
samples, and the jump is the difference of the two before the band moved.

9.5 Parameter files left behind by the circuit
----------------------------------------------

The logic bench ran on parameter files whose figures were typed in from the
sign-off run of 8cfaa64. Their band tables were interpolated from the ends,
least overlap, largest step and lock point of that run, the ff pump mismatch
was the tt figure, and fb was high for exactly half the period. No later
circuit change reached them. Against the blocks bench's band tables of the
current design they were off by the amounts below (blocks bench, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest difference
     - Where
     - Run
   * - tt
     - 12.17%
     - band 31, code 1023
     - blocks bench of 89bdc2a, compared after the run
   * - ss
     - 16.30%
     - band 15, code 0
     - blocks bench of e6ef25d
   * - ff
     - 12.92%
     - band 24, code 1023
     - blocks bench of e6ef25d

The files are now written by model/parameters/make_parameters.py from the
block parameter file (blocks.json) of a blocks bench run at each corner, and
each file names its commit and bench. Every figure that the model reads comes
from that run, with the pump mismatch signed at vcm and code 20 and the fb
duty measured at each N, as in the blocks bench's own model runs. Only the
250 MHz reference is kept by the generator, because no bench measures it.
`make model-parameters` runs the three corners and the generator on a clean
tree. The tt file is from the run of 89bdc2a and the ss and ff files from the
runs of e6ef25d, which differ only in the comparison below and in no circuit,
deck or model.

The blocks bench now compares its band table with the committed file of its
corner (benches/band_table.py, row model_band_table, at most 1%). A circuit
change that moves any band end by more than 1% of its frequency fails that row
until the files are regenerated. The ss point run again at b98b369 read 0.000%
with a block parameter file identical to that of e6ef25d. The limit is the
residual that the DAC search is built to leave. Within it the logic bench's
search takes the circuit's band or an overlapping neighbour, and its lock code
stays within about 65 LSB of the circuit's (1% over a DAC span of 16% to 39%
of the band centre), well inside the 384 LSB between mid-code and either
drift-tracking threshold (128 and 896).

9.6 Temperature ramp case on the measured tables
------------------------------------------------

The logic bench on the generated files of b98b369 met every case but
temperature_ramp_n20, which failed two checks (failures = 2). The case runs
its band search at -40 C with the ring 5.64% fast, which is the ff table
against the tt table at the tt band and code for 5 GHz, and ramps to 110 C
with the ring 18.41% fast, which is the ss table (faster than tt at bands 4 to
16, pending ring_band_ss). The search took band 9, which the tt run measures
at 3.953 to 5.270 GHz (+-14.3% of its centre), where the interpolated table
gave bands 7 and 8 about +-10.8%. Over the whole ramp the code stayed between
215 and 811 and never reached the drift tracker's thresholds of 128 and 896,
so no band step was asked for (two_steps_each_way, 0 steps each way).

Band 9 has a DAC step of 1.288 MHz, about a quarter larger than the 1.02 to
1.09 MHz of bands 7 and 8 in the old table. At the case's tracking gain of
1 LSB a cycle (k_base = 0, pending drift_ramp_gain) the bang-bang limit cycle
then reached 27.7 ps, over the 25 ps that a good cycle allows, where the old
table gave 22.4 ps (lock_held, with lock never lost). A scratch run with the
measured detector offset of 3.69 ps set back to the old 0.92 ps still reached
25.2 ps, so the offset is not the cause.

Neither failure is a limit of the specification missed by the circuit. The
DAC span is wider than the architecture's +-12%, and the ramp's gain and
drift are stand-ins of the case. The case needs a drift that crosses a
threshold at the measured span and a bound that fits its own tracking gain.
It is not changed here, and the files stay as generated.

9.7 Reset test stopped by a removed clock port
----------------------------------------------

The reset test drives every clock input of the logic from its loop model, and
a name that is no longer a port stops the bench by design. When the band
search moved to counting fb, the ring_clk port of clock_generator_logic went
away, but the reset test still listed it, so logic_reset gave no figure in the
sign-off run of commit f3394ce. The entry was removed, together with the port
of the two test tops in tests/cases/. The bench then read 0 unknown bits, and
67 with tests/faults/band_search_code_reset.patch applied to a copy
(`signoff sim`, commit 3a1d1d8).

9.8 Temperature ramp at N = 18
------------------------------

The ramp case now runs at N = 18 and tracks at 2^-1 LSB a cycle (k_base = 1),
with legs of 6000 reference cycles. The drift stand-in is unchanged (the ff
and ss tables against the tt table at the band and code for N x fref, with
the band search at -40 C). At N = 20 it holds the code between 215 and 811
(9.6) and never asks for a step. At N = 18 the lock code of the tt table lies
214 LSB below the upper threshold, and the same stand-in (7.86% fast at
-40 C, 19.98% at 110 C) carries the code across both thresholds, so the band
steps to the faster band three times and back twice. Every one of these steps
is between the search band and its neighbour B-1, whose records the trial
steps learned, so the case tests the tracking and no record that the
calibration does not give. N = 18 is inside the specified 10 to 20.

At k_base = 0 the limit cycle alone reached 27.7 ps (9.6). At k_base = 1 the
integral path follows up to 0.5 LSB a cycle, and the ramp moves the code by
up to about 0.23 LSB a cycle. The case met every check, with lock held and
every cycle within 25 ps over the 24,000 cycles of the ramp. The table lists
the drift steps (logic bench, commit 661fdc8, model).

.. list-table::
   :header-rows: 1

   * - Step
     - Record error
     - Note
   * - band 11 to 10 at code 896
     - 0.1 LSB
     - learned by the trial step to B-1
   * - band 10 to 11 at code 127
     - 4.5 LSB
     - learned at the last step, carried over 500 LSB
   * - band 11 to 10, then 10 to 11, then 11 to 10
     - 2.1, 3.5 and 1.1 LSB
     - learned at each step before

The worst phase error was 19.38 ps, 16.28 ps within 256 cycles of a step, and
the case took 37.2 s of CPU. The whole logic bench met every case with
228.4 s of CPU in its simulations, against 264.1 s before (commit a795fc0).

A case that has already failed now stops early. The ramp stops 256 cycles
after the first cycle outside the window or without lock. A lock wait stops
once the calibration has failed, since only a restart ends that state, or
once an assertion of the model has fired. Each prints a failed check
ran_to_end that gives the cycles run and the reason. The cold start of the
blocks bench waits its full time, because its lock time is a lower bound when
an N does not lock. With the faults applied to a copy, the logic bench read
the figures below (commit 661fdc8, model).

.. list-table::
   :header-rows: 1

   * - Fault
     - failures
     - Wall time
   * - band_search_comparison
     - 97
     - 115 s
   * - drift_jump_side
     - 103
     - 129 s (755 s at d7747e2, before the stop on an assertion)


10. Mismatch benches
====================

10.1 Operating point of the detector deck under mismatch
--------------------------------------------------------

With the mismatch of seed 2 at tt the operating point of the detector deck
failed with the 100 MOhm shunt and again with the 10 MOhm seed shunt, singular
at the detector's SR latch and at PFD nodes. The latches of the detector, the
PFD and the divider output stage have no unique DC state. The deck now starts
from zero with uic, sets fb low and fbb high with .ic, and leaves 800 ps for the
rest to settle before the first decision slot.

10.2 Time step collapse under the clock driver
----------------------------------------------

With a largest step of 10 or 20 ps the detector transient stopped with
"timestep too small" at the internal drain node of the kit inverter that drives
clk of the output stage, also with a second inverter ahead of it. A 5 ps limit
runs at tt and ss. At ff many runs still collapse, so a run that collapses is
repeated at 3 ps, then at 1 ps, and the seed keeps the shorter limit for its
remaining runs. The limit moves the flip by up to 0.9 ps at ff (seed 2), so
decisions that mix within 1 ps are taken as the flip. Note that the 1 ps print
step of decks.transient also caps the step when no largest step is given,
because ngspice takes the smaller of the print step and a fiftieth of the run
as its default: an 18 ns detector run took 21,523 time points that way against
5,537 with a 5 ps limit.

10.3 Duty drifting for nanoseconds after the ring's start-up kick
-----------------------------------------------------------------

At tt the duty of clk at divide-by-1 fell from 63% in the first cycle to 50.2%
after 3 ns and reached 48.7% between 4.7 and 6 ns, while the bias, vcm and tail
nodes were steady within 0.5 ns. The ring's two halves kept unequal mean levels
after the differential kick (node1p 176.8 mV against node1n 169.5 mV in the
first cycle), and that difference decays over several nanoseconds. The duty
bench therefore settles one run without mismatch for 6 ns and starts every
seed from its last point.

10.4 Seeds far from 5 GHz at the lock code
------------------------------------------

At the tt lock code (band 7, code 358) the first four seeds ran at 4.96, 5.11,
4.33 and 3.87 GHz, and the fifth had too few edges to measure, so the first
duty bench run failed. Mismatch in the bias and DAC mirrors moves the whole
tail current. Each seed is now retuned to 5 GHz from its frequency at the lock
code before its duty is measured.

10.5 Detector flip later than in the block run
----------------------------------------------

Without mismatch the detector bench flips at fb 4.6 ps after ref at tt, against
0.92 ps in the first-cut block run. The bench drives fb and fbb from the
divider output stage and loads fb with the PFD input (3 plus 3 fins) and a kit
inverter, which fbb does not carry. Which of these moves the flip has not been
run separately.

10.6 fb rising before the first clock edge
------------------------------------------

At ff with seed 2 the detector run failed with no fb rising edge in its first
slot. fb rose at 112 ps, before the first clk edge at 200 ps, because the
output stage's evaluate node started at zero under uic and its pull-up raised
toggle. The deck now starts that node high as well.

10.7 Slow seeds without three edges in the frequency run
--------------------------------------------------------

With the doubled wire load at tt, the first 0.8 ns of seed 9 at the lock code
held only two rising edges, so the duty bench stopped. With the default wire
load the same seed ran at 2.95 GHz there.
The frequency run is now 1.2 ns long and measures from 0.1 ns, which is enough
down to about 2 GHz.

11. Corner crossings
====================

The notes below come from the crossing runs of doc/crossings.rst (make
crossings), where ss transistors meet -40 C, ff transistors meet 110 C at
0.665 V, and the resistors and capacitors sit 20% above or below their typical
value with tt transistors.

11.1 Tuning probe windows too short when slow and cold
------------------------------------------------------

At ss, 0.665 V and -40 C the tuning bench stopped in its probe run, because
band 31 ran at 0.769 GHz at code 0 against the 0.947 GHz that the window
guess allowed for, and its window held fewer than two periods of every
crossing type. Band 16 (1.344 GHz) was also short of the guess. Each probe
window now holds three guessed cycles in place of 2.5, which leaves two and a
quarter periods down to 0.75 of the guess, at about 1 ns more of probe run.
The probe then measured 5.218, 1.344 and 0.769 GHz at bands 0, 16 and 31.

11.2 Sign-off lock codes away from 5 GHz at the crossings
---------------------------------------------------------

The duty bench started its run without mismatch at the loop bench's lock code
for the process, which ran the ring at 2.17 GHz when slow and cold, 8.20 GHz
when fast and hot at low supply, 4.04 GHz with the passives high and 6.77 GHz
with them low. Slow and cold had too few edges to measure, and elsewhere every
seed was retuned from the wrong point, so the duty was taken at 5.9 to 6.2 GHz
(fast and hot). The run without mismatch is now retuned until it is within 5%
of 5 GHz, taking the DAC and band steps from its own previous settings after
the first step. It reached 5.08, 5.13 and 5.03 GHz in two or three settings,
and the seeds then ran at 4.96 to 5.20 GHz.

11.3 Jitter estimate taking the blocks bench down
-------------------------------------------------

With the passives 20% high the blocks bench stopped at its last step, the
random jitter estimate, because the tt lock band and code ran the ring at
4.03 GHz and the estimate refuses a ring more than 5% from 5 GHz. Every other
figure of the bench was lost with it. A stopped estimate now prints its reason
and no jitter_ps, so random_jitter alone is left unmeasured. The estimate is
specified at tt only and was not made at the crossings.

11.4 Operating point at ss and -40 C
------------------------------------

Slow and cold, the operating point of the whole ring deck failed with the
100 MOhm node shunt, failed again when seeded with 10 MOhm, and failed from
the .nodeset of the 1 MOhm seed (transient op failed, timestep too small, with
a singular matrix at internal nodes of the ring's last stage and the
divider's output stage). It stopped three benches: the tuning bench at its
common-mode start (after the sweeps, which converged from the 10 MOhm seed
and gave 0.769 to 6.393 GHz, 13.45% least overlap and an 11.60% largest band
step against the architecture's 10%),
the duty bench at its retuned setting in band 1, and the blocks bench at its
ring run. In a copy of the blocks ring deck the operating point converged
only with the 1 MOhm shunt held through the transient, or with the seed's node
voltages given as .ic, and not with 10 MOhm held, without the .nodeset, or
with itl1=1000, gminsteps=100 and srcsteps=100, gmin=1e-9 or method=gear. At
the failed point ngspice printed NaN for vdd and every bias node. The same deck
without the feedback divider converged at once, and the bias block alone
converged too, so the divider's dynamic TSPC nodes, which have no DC path but
the node shunt and leak far less at -40 C, are the likely cause. A 1 MOhm
shunt would discharge those nodes within about 1 ns, and an .ic start leaves
the slow bias and DAC filter nodes off their operating point for tens of
nanoseconds, so neither is kept and the case stays listed.

11.5 Lowest band too fast with hot ff transistors at low supply
---------------------------------------------------------------

With ff transistors at 110 C and 0.665 V the ring ran 2.822 to 12.376 GHz, so
band 31 at code 0 stays 13% above the 2.5 GHz bottom of the range. The
devices are faster hot than cold at this supply. The blocks bench's model then
found no band for N = 10 and stopped. Widening the range needs more band
capacitance or a lower DAC floor, which moves every band at every corner, and
is left to the ring.

11.6 Closed-loop bandwidth over 12 MHz with the passives high
-------------------------------------------------------------

With the resistors and capacitors 20% high the loop model gave 12.24 MHz at
N = 20, against the 12 MHz limit, and 5.61 MHz at N = 10. The fine gain was
2.667 per volt (1.71 at tt) because N = 20 falls in band 5, and the filter
resistor is 20% larger. The pump current schedule is not changed here.

11.7 Duty under mismatch below 47% at two crossings
---------------------------------------------------

The worst of 20 seeds gave 46.33% fast and hot at low supply and 46.21% with
the passives low, at 5 GHz after the retuning of 11.2. As at tt and ss, the
duty without mismatch is already below 50% (48.36% and 48.68%), which leaves
under 2% for a seed sigma of about 1%.

12. Results of earlier runs
===========================

The datasheet gives the figures of one sign-off run, written by
tools/datasheet_tables.py. This section keeps the longer description of the
logic and the results of the runs that led to the present design, each with
the run that made it. Figures here are superseded wherever the datasheet gives
the same quantity.

12.1 Logic in detail
--------------------

The logic (rtl/, top clock_generator_logic) is synthesisable SystemVerilog
clocked by ref. Two counters run in the fb domain, one for the band
search and one for the lock detector. reset_n is asserted asynchronously and released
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
   * - drift_tracker
     - Band step requests while locked, from the accumulator code and the band records (below)

The band search counts fb, so no synthesised flop runs above fb's rate (about
1 GHz at the ring's top over N = 10). An fb count over 128 reference cycles
must reach 122 for a band bit to stay set, so the target falls near the middle
of the chosen band's DAC span. Each DAC step keeps its bit while the fb count
over 256 cycles is at most 256, and the DAC code is the thermometer result
with the binary bits at 8. A check count then refuses a residual above 2 counts
in 128 cycles (1.6%). The DAC gain is counted 256 LSB below and above the
result. Because the DAC moves the frequency by about a fixed fraction of the
band's frequency per LSB, the frequency is taken as proportional to
(K + code), and one gain count over 512 LSB gives K. The band search counts
bands B-1 and B+1 at the same code, and their ratios less one, in 15
fractional bits, are the first guesses of the band records. The code jump that
keeps the frequency when the band moves is the record times (K + code) at the
present code. A counted record carries up to about 1.6% of frequency, about
100 LSB, so the records are learned in lock before lock is shown. Once the
lock detector has seen its balanced windows, the sequencer keeps lock low and
steps the band out to B+1 and back, then out to B-1 and back, with the loop
closed. Each record is the difference of the settled codes before and after a
step, each the accumulator's mean over a 64-cycle window at 2^-2 LSB a cycle.
A trial step whose counted record would land the code outside 128 to 896 is
skipped, and that record stays counted. Bands two away take the ratio of the
step just taken as a guess. After every drift step the loop resettles for
three windows at 2^-2 LSB a cycle, and the record of the band left is learned
again from the codes before and after it. The products of each record with
(K + code) are registered one cycle ahead of their use and stepped by the
code's one-LSB moves, so the step is taken on the same edge with the same
jump. The window, the done toggle and the toggle
that fb flips for the loop closing cross between domains through two flops,
and a count is read only while it stands still, so these paths are
asynchronous for timing. A new count starts only once the counter is idle, so
a write accepted during a count never reads a stale count. A counter whose
clock never runs (a ring latched at power-up) gives a timeout in place of a
count, which fails the calibration during the search and is a loss of lock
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
     - bit 0 lock, bit 1 calibration done, bit 2 calibration failed, bit 3 loss of lock seen, bit 4 refused write, bit 5 drift limit seen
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
bit 3. An override replaces its search result. With the code override the DAC
search and the residual check are skipped. Bit 5 of the status register is
set when drift tracking cannot step the band (below). It is sticky and
cleared like bits 3 and 4.

The logic testbenches (make rtl-test) close a behavioural loop around the top:
a banded ring model with unequal band steps of 3 to 7% and a DAC span of
+-12% with a slight bow, a proportional path that moves the ring by 18% for a
full-period phase error, and fb high at a reference edge read as early. These
are RTL figures with a behavioural ring, not schematic figures. The results
of make rtl-test and make synth-check are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Result
   * - Search time, every N at ring scales 0.75, 1.0 and 1.3
     - 3147 reference cycles (12.6 us)
   * - Residual frequency error after the search
     - 0.358% worst
   * - Counted record error of B-1 and B+1 against the ring model
     - 60.9 LSB worst
   * - Record error after the trial steps, at the search code
     - 0.5 LSB worst
   * - Lock after reset at N = 20
     - 18.31 us, phase error within 0.5 ps in tracking
   * - Lock after a write of N = 11, N = 15
     - 17.35 us, 17.55 us
   * - Lock after a write during a band, DAC, gain or neighbour count
     - 16.32 to 17.06 us
   * - Lock at ring scales 0.75 and 1.3, N = 10 and 20
     - 16.94 to 18.56 us, phase error within 0.7 ps
   * - Synthesis (make synth-check, Yosys generic cells)
     - 11474 cells, no latch

These figures are from the band search and logic testbenches (make rtl-test)
and make synth-check in the clean-clone CI run of commit 0685342. Synthesis
keeps the records, the divider and the record products that the drift
tracker reads, which are registered one cycle ahead of their use.

Drift tracking works as follows.

With drift tracking enabled (control bit 2) and the loop locked in tracking,
the logic keeps the integral code inside the DAC's range by stepping the band
while the loop stays closed. When the integer part of the accumulator reaches
896, the band steps down by one to the faster band and the accumulator moves
by the recorded jump to that band, taken at the present code. Below 128 the
band steps up by one to the slower band in the same way. The accumulator is
moved with its fraction on one reference edge, and band and DAC bits change
together on the next, because the DAC register follows the accumulator by one
cycle. Lock, the pump and the detector are not touched.

The thresholds follow from the DAC step and the band step. In the model's
parameter files the DAC moves the frequency by 0.019 to 0.024% per LSB (K is
about 4250 LSB at tt, and a larger DAC step only shortens the jumps), and the
largest band step recorded at any corner is 10.1% (ss). A step to a faster band at code 896 then jumps by at most about 470 LSB
and a step to a slower band at code 127 by at most about 440 LSB, so every
step lands at least 290 LSB (about 6% of frequency) inside the opposite
threshold and the band cannot step back and forth. The 128 LSB (about 2.7%)
left to each rail hold the record error, the loop's hunt and the drift while
the records are recomputed. Each threshold is a test of the top three code
bits.

After a step the band search divides each record by one plus the ratio of
the band stepped to, so the records become ratios to the new band. This takes
about 136 reference cycles, and no step is taken until it is done. The loop
then resettles for three 64-cycle windows at 2^-2 LSB a cycle, and the record
of the band left is learned from the settled codes before and after the step.
The record on the far side of the band left is carried by the ratio of the
step just taken, a guess that a later step in that direction learns again.

No step is taken past band 0 or band 31, or to a band without a record. The
tracker then sets status bit 5 (drift limit seen), and the code goes on
following the drift. If the code then sits at 0 or 1023 for a whole 32-cycle
window, lock is lost and the sequence restarts at the band search, as it does
with drift tracking off.

The testbench cases of drift tracking are listed below with their results
(make rtl-test, behavioural ring of section 12.1, clean-clone CI run of commit
0685342).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Case
     - Result
   * - drift_tracker_tb: thresholds over every code, enable, tracking, lock and busy gating, band 0 and 31, missing records
     - passed
   * - band_search_tb: two steps down, two back and one up from the searched band, records against the ring model, no step past the records, band 0 or band 31
     - after the trial steps within 0.5 LSB at the search code; learned records within 42.1 LSB at the code of the step back, where the model's DAC bows
   * - integral_path_tb: jump with the fraction kept, both signs, clamped at both rails, code load first
     - passed
   * - clock_generator_logic_tb: ring ramped both ways at N = 20 with k_base = 0, two steps each way
     - jumps +130, -152, -237 and +188 LSB against +152.8, -144.3, -214.4 and +225.6 in the bowed ring model, lock held, phase error within 79.7 ps (0685342)
   * - clock_generator_logic_tb: band overrides at band 31 (N = 10) and band 0 (N = 20), ring drifted past the threshold
     - band kept, status bit 5 set
   * - clock_generator_logic_tb: drift tracking off
     - band kept, code at its rail, loss of lock flagged

The logic bench's case temperature_ramp_n18 runs drift tracking on the
real-number model (section 12.8) over the full temperature range. The corner
files stand for ff at -40 C, tt at 25 C and ss at 110 C, and the ring's drift
is taken from them. At the band and code where the tt table holds N x fref,
the case takes the ff and ss tables' speed against tt as the drift at -40 and
110 C (7.86% and 19.98% fast at N = 18), with none at 25 C and straight lines
between. The corners also differ in process and supply, and the ss table's
speed above tt is itself open (ring_band_ss), so this is a stand-in for a
temperature coefficient and not a measured one. The case runs at N = 18,
because at N = 20 the same stand-in holds the code between 215 and 811 and
never reaches a threshold, where at N = 18 the lock code lies 214 LSB below
the upper threshold and the code crosses both. The band search, the trial
steps and lock take place at -40 C, and the ramp then runs to 110 C, back to
-40 C, and once more both ways, 6000 reference cycles (24 us) a leg. That is
many orders of magnitude faster than any thermal ramp, but slow against the
loop. The code moves at most about 0.23 LSB a cycle, and the case tracks at
2^-1 LSB a cycle (k_base = 1), because at the reset gain of 1/256 LSB a cycle
the ramp would need milliseconds of simulated time, and at 1 LSB a cycle the
bang-bang limit cycle alone reaches 27.7 ps. The case fails on any cycle
without lock, any reference cycle without an fb edge within 25 ps of ref,
fewer than two steps each way, a status bit 2 to 5 set at the end, or any
assertion of the model, and it stops 256 cycles after its first failed cycle.

The blocks bench's model run (model/band_step.py) measures one band step each
way at the reset gain on the parameters it fitted at the corner. It locks at
N = 20 with drift tracking on, brings the code to 10 LSB from a threshold at
1 LSB a cycle, restores k_base = 8 for 1024 cycles, and then drifts the ring
at half the tracking slew (1/512 LSB a cycle) until the step. The disturbance
is the largest phase error at the detector over the 1024 cycles after the
step, against its mean over the 64 cycles before it, and band_step_ps is the
larger of the two steps. The run fails when a step comes before the reset gain
is restored, when lock drops, or when the phase error leaves the 25 ps window
at the reset gain. The results are listed below. They are model figures.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Result
   * - Ramp case, steps to slower and to faster bands
     - 2 and 3
   * - Ramp case, largest phase error at the detector over the ramp, and within 256 cycles after a step
     - 19.38 ps, 16.28 ps (window 25 ps)
   * - Ramp case, CPU time
     - 41.7 s (logic bench in all 273.6 s)
   * - band_step_ps at tt (stretch row band_step_disturbance, at most 20 ps)
     - 17.41 ps, inside the 20 ps of the stretch row
   * - Jumps and disturbances of the two steps at tt
     - +237 LSB and 15.04 ps to the slower band, -278 LSB and 17.41 ps back

The ramp and band step figures are from the logic and blocks benches in the
clean-clone CI run of commit 0685342 (model). The ramp's drift steps used
records 0.1 to 4.5 LSB off the model's table, each learned in lock at the
trial steps or at the step before. At N = 20 each LSB of jump error holds
about 5 ps of phase error until the integral path removes it. At ss the
stretch row reads 220.69 ps in the same run, because the ss table's DAC step
per LSB does not follow the band frequency and the records learned at the
lock code are off at the thresholds (band_step_stretch).

The figures below are from the schematic (transistor netlists with estimated
wire loads, no layout) at tt unless a corner is named, and each names the run
that made it. Bandwidth, peaking and lock time are model figures, and random
jitter and phase noise are estimates from simulated sensitivities and device
noise, not simulated jitter.

12.2 Loop
---------

The loop bench first finds the band and a model code on the ring bench. One
run measures the band at codes 256, 512 and 768, its slower neighbour at 512,
and the band again with the pump's up switch held on, which gives the fine
gain and the pump current. One open-loop run of the whole transistor deck then
holds the model code less 32 LSB and, after a code switch, the model code plus
32 LSB. Its two frequencies give the DAC step and the deck's own lock code, and
its tail currents, tail voltages and divider edges fit the stand-ins of the
settling run. No loop deck solves an operating point or holds a node shunt.
Each run starts with uic from the operating point of the bias, filter, pump,
fine transconductor and DAC alone, solved at the run's preset code with the
ring tail held at its running voltage, and the logic drives the preset code
from t = 0. The ring starts from a kick. The bench prints the DAC gate line
after the start against its sub-deck value (design note 7.32).

The settling run keeps every block as transistors except the ring and the
dividers. It closes 8 LSB below the lock code with 100 ps of phase error at
acquisition gain, shifts to tracking gain after 72 cycles, judges lock over
cycles 80 to 87 and steps the reference phase by 40 ps at cycle 88. The
transistor run is the whole transistor deck at the lock code and tracking gain.
It closes at the phase error where the pump balances, runs three cycles that
give the power and, where they move by 2 ps a cycle or less, the spur (fitted
beside a quadratic trend, design note 7.29), then steps to about
25 ps late for three cycles and to about 25 ps early for three more. The table
below lists the loop figures at N = 20 from the loop bench at commit c5031c2
(signoff sim at tt, schematic), except the rows of the transistor run alone
at commit bd4d563.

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
     - transistor run alone, bd4d563
   * - Power at 5 GHz, analog supply (limit 20 mW)
     - not measured
     - transistor run alone, bd4d563

Only tt has been run with this bench. The transistor run was run alone at
commit bd4d563 with the fb timing, lock code and pump balance of the c5031c2
run, and the whole bench at bd4d563 has not been run. Its phase error moved
2.0 ps in the first cycle after the loop closed and 0.14 ps in the second, over
the 1 ps a cycle that the bench allows across its three cycles near balance, so
spur and power were not measured. The pump balances about 3 ps late, where its
window mean of vprop less vcm crosses zero. Power is that of the analog supply
alone, which feeds every analog block of clock_generator and the 20 fF output
load. The logic, its kit interface inverters and the reference driver are on
another supply, which the deck does not measure yet.

At acquisition gain the loop hunts by about 9 LSB either side with a period of
about 24 cycles, and the gear shift after 72 cycles loads the mean of a window
that still holds the walk from the preset (design note 7.19), which is listed
in signoff/pending. Since the loop decks start from the slow blocks' operating
point, the settling run settles at the open-loop lock code (design note 7.32). The sign-off run of commit 8cfaa64 also
gave loop figures at ss and ff, but they are not listed, because the bench
and the DAC have changed since.

The table below gives the loop rows of the clean-clone .ci/run of commit
f3394ce at each corner (schematic). The lock figure is taken once the
accumulator has stopped.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Row, sign-off run of f3394ce
     - Limit
     - tt
     - ss
     - ff
   * - transistor_lock_typical, transistor_lock
     - at most 25 ps
     - 6.51 ps
     - 7.26 ps
     - 4.17 ps
   * - integral_direction
     - 0 cycles
     - 0
     - 0
     - 0
   * - model_agreement
     - at most 20%
     - 7.76%
     - 5.36%
     - 3.11%
   * - transistor_count
     - 0 periods
     - 0
     - 0
     - 0
   * - transistor_correction_sign
     - 0 corrections
     - 0
     - 0
     - 0
   * - reference_spur
     - at most -35 dBc
     - -51.24 dBc
     - -56.16 dBc
     - -51.17 dBc
   * - power, analog supply
     - at most 20 mW (tt)
     - 2.11 mW
     - 2.02 mW
     - 2.46 mW

12.3 Ring and tuning
--------------------

The tuning bench takes every band to DAC codes 0 and 1023, with the ring
driving the feedback divider. Since commit 4de5a9b it runs a short probe and
then one sweep at each code, with its windows sized from the probe
(doc/design_notes.rst 7.13). Since commit b8f5197 the code-1023 sweep takes
its windows from the probe too, so both sweeps run beside each other on idle
cores (doc/design_notes.rst 7.30). The sign-off run of commit 8cfaa64 stepped both
codes in one transient. The table below gives the tuning figures of that
sign-off run on a clean clone (.ci/run), with the first-cut DAC and band
capacitors of 12 to 192 fF.

.. list-table::
   :header-rows: 1
   :widths: 31 17 17 17 18

   * - Quantity, sign-off run of 8cfaa64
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

The integral DAC and the fine transconductor were then reworked
(doc/design_notes.rst 4.5 to 4.7 and 5.5). The table below gives the tuning
bench of commit 5e3581f (signoff sim at each corner and both wire loads,
schematic), which is not a sign-off run and still has the 12 to 192 fF band
capacitors.

.. list-table::
   :header-rows: 1
   :widths: 31 17 17 17 18

   * - Quantity, commit 5e3581f
     - tt
     - ss
     - ff
     - Limit
   * - Lowest band at code 0
     - 1.336 GHz
     - 1.173 GHz
     - 1.705 GHz
     - at most 2.5 GHz
   * - Highest band at code 1023, normal / doubled wire load
     - 9.345 / 9.192 GHz
     - 8.992 / 8.840 GHz
     - 9.946 / 9.790 GHz
     - at least 5.0 GHz
   * - Least overlap, normal / doubled wire load
     - 14.99 / 15.15%
     - 14.34 / 14.62%
     - 15.38 / 15.60%
     - at least 5%
   * - Largest band step, normal / doubled wire load
     - 9.00 / 9.29%
     - 10.10 / 10.39%
     - 8.18 / 8.27%
     - architecture budget 10%
   * - Start from the common-mode latched state, band 31
     - oscillates
     - oscillates
     - oscillates
     - oscillates

The largest band step at ss was over the architecture's 10% budget in both
runs. The band capacitors were therefore scaled to 7/8 of their first weights,
10.5 to 168 fF, and the charge pump was reworked at the same commit
(doc/design_notes.rst 3.6 and 5.6). The table below compares the tuning bench
at ss with the present capacitors (signoff sim at the nominal wire load,
commit 8241861, schematic) with the ss column of the sign-off run. The other
corners and the doubled wire load have not been rerun, so the row
ring_band_step stays in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Quantity at ss
     - 12 to 192 fF, 8cfaa64
     - 10.5 to 168 fF, 8241861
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

The table below is kept for the tuning rows of the final sign-off run at each
corner, which will be the first sign-off run with the 10.5 to 168 fF band
capacitors. Its cells will be filled from that run's table.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Row, final sign-off run
     - Limit
     - tt
     - ss
     - ff
   * - band_bottom
     - at most 2.5 GHz
     - 1.489 GHz
     - 1.309 GHz
     - 1.891 GHz
   * - band_top
     - at least 5.0 GHz
     - 9.315 GHz
     - 8.976 GHz
     - 9.890 GHz
   * - band_overlap
     - at least 5%
     - 14.3%
     - 14.0%
     - 14.6%
   * - band_top_doubled_wire
     - at least 5.0 GHz
     - 9.163 GHz
     - 8.825 GHz
     - 9.736 GHz
   * - band_overlap_doubled_wire
     - at least 5%
     - 14.4%
     - 14.0%
     - 14.9%
   * - Largest band step, normal / doubled wire load
     - architecture budget 10%
     - 8.27% / 8.54%
     - 8.93% / 9.33%
     - 7.52% / 7.63%
   * - ring_common_mode_start
     - oscillates
     - oscillates
     - oscillates
     - oscillates

The DAC spans 18.5% of the band centre at band 0 and 22.9% at band 31 at tt
(ring block run of 5e3581f), and in the tuning bench of 5e3581f 16.0% at band
0 at ss and 23.2% at band 31 at ff, so the fastest and slowest bands fall short
of +-12% (doc/design_notes.rst 4.9). doc/plots/tuning_tt.png shows the bands at
tt and doc/plots/lock_transient_tt.png the settling run at tt, both drawn by
doc/plots/make_plots.py from the sign-off run of commit 8cfaa64. The ring draws
2.0 mA (1.4 mW) at band 16, and its tail sits at 0.34 to 0.37 V (first-cut
ring block run).

12.4 Blocks
-----------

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
(section 12.7). The table below gives its figures from `signoff sim` at each
corner on commit db65145 (schematic). Its pump rows are of the charge pump
before the rework of commit 8241861, and its DAC rows were taken with a
100 MOhm node shunt in the DAC deck, as discussed below.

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
settles the figure, with one exception. Without mismatch the blocks bench read
the DAC's 15 to 16 step as 1.45 LSB at tt, where the first-cut runs gave 1.00
LSB. The difference comes from the 100 MOhm node shunt that the DAC deck held
at db65145, which draws tens of nA from the 255 kOhm binary cells against
0.59 uA per LSB. With 100 MOhm the DAC deck reads the nominal step as 1.46 LSB,
and with 1 GOhm as 1.04 LSB (design runs of the DAC block deck, schematic), so
the deck holds 1 GOhm from commit f8a09ce (doc/design_notes.rst 4.8). The seed
figures of the table were taken with 100 MOhm, and none with 1 GOhm are
recorded yet. Over 20 seeds they span +0.17 to +4.54 LSB at tt, +0.44 to +3.48 LSB at
ss and -0.08 to +6.08 LSB at ff, so the project row dac_step (4 LSB, by
magnitude) is missed and listed in signoff/pending.

At N = 20 one LSB moves the ring by 1.57 MHz (313 ppm) at tt, which the
proportional path holds as 5.6 ps at the detector, against the planned 1.2 MHz
(240 ppm) and 5.5 ps. These replace the earlier listing of 1.59 MHz and 7.3 ps.

At even N fb is high for 49.5 to 49.9% of its period. At odd N one half holds
floor(N/2) clk cycles and the other ceil(N/2), and which of them is high
depends on the divider's state, so fb reads 45.1% or 54.2% at N = 11 at tt. The
first-cut runs saw one state only (49.0 to 54.2%). The 45 to 55% of the
architecture holds at tt and ff with either state, and at ss fb reads 44.99% at
N = 11 with the shorter half high (listed in signoff/pending as
fb_duty_odd_n). The divider counted 20 clk cycles in every fb period at the
ring's top frequency, 9.97 GHz at ff.

The detector decides 50/50 with fb +3.69 ps late at its own pins at tt, where
the first-cut run gave 0.92 ps (0.79 ps at ss and 1.04 ps at ff). The bench
measures at the pins with the PFD beside the detector on ref and fb. The
detector remembers its last decision, which moves the point by about 0.1 ps
between a rising sweep and an alternating one, and the figure is from
alternating sweeps, as in lock.

At ss the ring ran faster at bands 4, 8 and 16 than at tt (band 8 at code 0 at
5.34 GHz against 4.08 GHz), and band 16 at code 1023 read 4.17 GHz, a DAC span
of +-24.7% against about +-13% at bands 8 and 31. The cause was not found. The
band fit at ss inherits it, and so does the DAC step that the model takes for
N = 10 to 16 at ss (1.10 MHz at N = 10, which the proportional path holds as
25 ps), so the ss model figures at those N are uncertain.

The ring run gives the same figures on a repeat at one commit. Design runs
with other window orders moved band frequencies by up to 1% and Kv_fine by up
to 7% at tt, because the DAC's base current settles for about 1 ns after a
code step, so Kv_fine and the DAC step in Hz carry that uncertainty.

The charge pump was reworked after the blocks bench run, with gate-switched
degenerated branches and a sink bias trimmed by a replica at vprop
(doc/design_notes.rst 3.6), so the pump rows above are of the earlier pump.
The table below gives the reworked pump from its testbench
benches/blocks/charge_pump.spice at commit 8241861 (schematic, vprop held about
vcm by a source, with the PFD and the proportional filter for the static
offset), except the seed row, which comes from a scratch run with its own
threshold draws.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Result
     - Run
   * - Pump current at code 20, up / down at vcm, tt
     - 48.57 / 48.49 uA
     - pump testbench
   * - Pump current at code 1 and 31, up, tt
     - 2.44 / 75.00 uA
     - pump testbench
   * - Pump mismatch over vcm +- 100 mV, code 20
     - at most 0.4% at tt, 2.8% at ss, 0.2% at ff
     - pump testbench
   * - Pump static offset, tt / ss / ff
     - -1.8 / -3.0 / -1.1 ps
     - pump testbench with the PFD
   * - Pump mismatch at vcm over 20 seeds, tt
     - sigma 5.0%, -9.1 to +10.2%
     - pump scratch run, 10 mV sigma per device

The figures below are not measured by the blocks bench. They come from
first-cut block runs (scratch decks with kit inverters as drivers and the next
stage as load, not kept in the project), and the DAC and transconductor rows
from the block runs of commit 5e3581f, which still had a 10 pF DAC gate filter
capacitor.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Result
     - Run
   * - Bias sink current, tt / ss / ff
     - 10.06 / 10.40 / 10.69 uA
     - bias block run
   * - Detector worst settle within 1 ps, doubled wire load
     - 123 ps at ss
     - detector block run
   * - DAC steps 15 to 16, 255 to 256 and 511 to 512
     - 1.000 LSB at tt, ss and ff, tail 0.25 to 0.55 V
     - DAC block run of 5e3581f
   * - DAC steps over 20 mismatch seeds, worst of tt, ss and ff
     - -2.06 to +3.87 LSB (ff), -1.47 to +3.10 LSB at tt
     - DAC block run of 5e3581f, 10 mV sigma per device (benches/mismatch.py), tail 0.30 and 0.40 V
   * - DAC tail noise at code 358, 1 / 4 / 10 MHz
     - 0.156 / 0.038 / 0.019 nA/sqrt(Hz) in 2.08 mA
     - DAC block run of 5e3581f, .noise with the bias, tail at 0.35 V
   * - DAC 16 LSB turn-on and turn-off
     - within 0.14 LSB after 130 ps, within 0.08 LSB after 100 ps
     - DAC block run of 5e3581f, kit inverters on the bits
   * - Supply current of off DAC cells
     - leakage only, 0.12 nA per off binary cell at tt, 2.8 nA at ss
     - DAC block run of 5e3581f
   * - Fine transconductor slope at vcm, and at vcm -100 / +100 mV
     - 4.14 mA/V, 1.81 / 2.42 mA/V
     - transconductor block run of 5e3581f, tail at 0.35 V
   * - Fine transconductor supply current, tail noise at 1 / 10 MHz
     - 453 uA, 0.058 / 0.042 nA/sqrt(Hz)
     - transconductor block run of 5e3581f
   * - Highest divider input, tt / ss / ff
     - 13 / 10 / 19 GHz or more
     - divider block run
   * - Output rise / fall into 20 fF
     - 15.3 / 14.9 ps
     - output block run

12.5 Detector and output duty under mismatch
--------------------------------------------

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
block run of section 12.4 (doc/design_notes.rst 10.5).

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

12.6 Noise budget
-----------------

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
with the first-cut DAC and transconductor, run B is commit 014d5dc with the
reworked ones, run C is commit 5da4cef with the DAC sources degenerated by
150 mV, and run D is commit 430bf67, the first after the DAC gate filter
capacitor C1 was raised from 10 pF to 40 pF, which with R2 = 100 kOhm puts its
corner at 40 kHz. Each ran benches/noise.py under ``signoff sim`` at tt (runs
B to D as ``make noise``, with signoff/noise_design.toml for run D) on the
schematic at band 7, code 358. In run A the frequency before the tail step was
still read over the last kick. Run A was not repeated after that fix, which
moved the reworked design by 0.1% in tail sensitivity (5.918 ps at commit
1022ff8 against 5.911 ps at 014d5dc). The budget is that of the architecture,
whose integral path holds the DAC and its bias as well as the delta-sigma.

.. list-table::
   :header-rows: 1
   :widths: 24 16 15 15 15 15

   * - Source
     - Budget
     - Run A
     - Run B
     - Run C
     - Run D
   * - Ring devices
     - 2.5 ps
     - 0.93 ps
     - 0.94 ps
     - 0.93 ps
     - 0.92 ps
   * - DAC and bias
     - 1.5 ps (integral path)
     - 28.63 ps
     - 5.43 ps
     - 4.99 ps
     - 1.86 ps
   * - Delta-sigma quantisation
     -
     - 0.27 ps
     - 0.26 ps
     - 0.26 ps
     - 0.26 ps
   * - Fine transconductor
     - 1.5 ps (with R and pump)
     - 3.44 ps
     - 1.86 ps
     - 1.84 ps
     - 1.84 ps
   * - R and pump
     -
     - 0.97 ps
     - 1.03 ps
     - 1.01 ps
     - 1.01 ps
   * - BBPD, PFD and divider edges
     - 1.0 ps
     - 0.04 ps
     - 0.04 ps
     - 0.04 ps
     - 0.04 ps
   * - Reference
     - 0.5 ps
     - 0.07 ps
     - 0.07 ps
     - 0.07 ps
     - 0.07 ps
   * - Total (limit 4 ps)
     - 3.5 ps
     - 28.87 ps
     - 5.91 ps
     - 5.50 ps
     - 2.96 ps

Run D meets the 4 ps limit with 2.96 ps, and runs A to C do not. In those runs
the tail feeders were the cause. In run B the bias core's noise, which reaches
the tail through the DAC's base source, gave 4.9 ps, the DAC's own devices and
its 100 kOhm gate resistor 2.2 ps and the transconductor 1.9 ps (the bias core
split from the DAC by a second bias instance in a design run). With the other
sources as they were, a flat tail current noise of 0.090 nA/rtHz would have
given 4 ps (0.091 nA/rtHz in run C). The 40 pF gate filter of run D cuts the
share of the DAC and its bias from 4.99 to 1.86 ps. Against the architecture's
budget that share is still over its 1.5 ps, and the fine transconductor with R
and the pump (2.10 ps together) over its 1.5 ps, while the total is within the
limit. Run D predates the reworked charge pump of commit 8241861.

The sensitivities and densities behind runs A to C are listed below. Those of
run D are not recorded here.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Run A
     - Run B
     - Run C
   * - Ring frequency at code 358
     - 5.009 GHz
     - 5.036 GHz
     - 5.048 GHz
   * - Tail current to frequency
     - 2.61 MHz/uA
     - 2.67 MHz/uA
     - 2.64 MHz/uA
   * - node1p sensitivity, rms (mean)
     - 0.456 (-0.303) ps/fC
     - 0.386 (-0.197) ps/fC
     - 0.442 (-0.260) ps/fC
   * - Tail noise of DAC and bias at 10 kHz, 1 MHz, 10 MHz
     - 5.97, 1.21, 0.39 nA/rtHz
     - 5.87, 0.175, 0.026 nA/rtHz
     - 5.76, 0.159, 0.024 nA/rtHz
   * - Tail noise of the transconductor at 10 kHz, 1 MHz, 10 MHz
     - 0.86, 0.110, 0.073 nA/rtHz
     - 0.41, 0.056, 0.040 nA/rtHz
     - 0.41, 0.056, 0.040 nA/rtHz
   * - Timing noise of one gate edge
     - 37 fs
     - 37 fs
     - 37 fs
   * - CPU time of the estimate
     - 311 s
     - 302 s
     - 275 s

doc/plots/phase_noise_tt.png shows the output phase noise of each source in
run D, drawn by doc/plots/phase_noise.py. The first-cut DAC with its bias alone,
at code 358 with the tail held at 0.35 V, drew 1.757 mA and gave 5.15, 1.08 and
0.31 nA/rtHz at 10 kHz, 1 MHz and 10 MHz (a design run of .noise on that deck).
The BBPD's edges act only through the slow integral path, so counting them with
the PFD's overstates them. Code 358 ran the reworked ring 0.7% (run B) and
1.0% (run C) above 5 GHz, because the lock code moved with the DAC.

The blocks bench runs the same estimate at tt and N = 20 with its own loop
parameters (section 12.7). At commit db65145, with C1 still at 10 pF, it gave
5.10 ps of random jitter from 12 kHz to 80 MHz, 4.68 ps of it from the DAC and
its bias (an estimate from simulated sensitivities and device noise, `signoff
sim` at tt, 297 s of CPU). It runs at the noise bench's lock band and code
(band 7, code 358, where the ring ran at 5.036 GHz), because at band 8, code
588, which the band fit gives for 5 GHz, its ring analysis returned 47 ns from
the ring alone (a design run at commit 9de27b1). That figure predates the
40 pF gate filter.

12.7 Loop model
---------------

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
of the two jitters at every N. These are model figures on the parameter files
that the blocks bench wrote at each corner (`signoff sim` at commit db65145). The limits are 1.5 to 12 MHz and 1.5 dB.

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

The real-number model (section 12.8) ran from reset on the same parameter files
in the same blocks bench runs (model/cold_start.py), and the table below gives
its lock time at every N in us. The limit is 20 us. Lock ends only once lock is high and the phase error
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

12.8 Real-number model and logic bench
--------------------------------------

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
     - first-cut block runs
   * - Pump mismatch
     - 7.3%
     - 13.7%
     - 7.3%
     - first-cut block run of the earlier pump, ff not recorded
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
   * - temperature_ramp_n18
     - Calibrated and locked at -40 C with drift tracking on and k_base = 1, the ring follows -40 to 110 C and back twice, 24 us a leg (section 12.1). Lock and the 25 ps window must hold on every cycle, with at least two band steps each way and no status flag

The results are listed below. All are model figures from `signoff sim
signoff/clockgen.toml logic` on commit 78bf1d0, where every check passed
(failures = 0) in 157.6 s of CPU, 31.3 s of it in the ramp case. Each lock
figure is followed by the largest phase error at the detector over the 1024
cycles held after it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Case
     - tt
     - ss
     - ff
   * - Lock after reset, N = 10
     - 16.54 us, 1.26 ps
     - 16.51 us, 1.25 ps
     - 16.52 us, 1.33 ps
   * - Lock after reset, N = 14
     - 16.26 us, 1.33 ps
     - 16.46 us, 1.29 ps
     - 16.37 us, 1.21 ps
   * - Lock after reset, N = 20
     - 16.45 us, 1.54 ps
     - 16.69 us, 1.30 ps
     - 16.71 us, 1.66 ps
   * - Lock after reset, N = 10, fb high for 54.2%
     -
     - 16.51 us, 1.25 ps
     -
   * - Relock after a write of N = 11 at N = 10, N = 14 at N = 20
     - 15.37 us, 15.32 us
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
   * - Temperature ramp at N = 20 (section 12.1): steps to slower and faster bands, largest phase error
     - 2 and 3, 22.35 ps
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
passed. With tests/faults/drift_jump_side.patch applied to a copy of commit
97cbda7, the ramp case lost lock for 14,720 of its 16,000 cycles and the
bench reported failures = 3 in 167.3 s of CPU, and the logic top testbench
failed four cases.

The blocks bench keeps the sign of the fine transconductor's slope, and both
models take Kv_fine with it. With tests/faults/fine_transconductor_swap.patch
(vprop and vcm swapped at the transconductor's pair) applied to a copy of
commit 75446ee, the blocks bench measured Kv_fine = -1.88, -1.06 and -2.15 per
volt at tt, ss and ff (`signoff sim` of the blocks bench, schematic). The loop
model was unstable at every N and gave no bandwidth or peaking, and the
real-number model's cold start at N = 10 did not lock within 100 us. The
bench then ends the sweep and prints that time as lock_us, a lower bound, so
cold_start_lock fails with 100 us against 20 us at every corner. The patched
bench took 419 s, 392 s and 427 s of CPU at tt, ss and ff, with no jitter
estimate at tt because the loop was unstable.

12.9 Output at every ratio
--------------------------

The ratios bench (benches/ratios.py) runs the ring with its DAC, fine
transconductor, bias and filter, loaded by the feedback divider, and lets it
clock the output divider, whose buffer drives 20 fF. The ring runs without
mismatch at a band and code for 5 GHz, and a ring more than 1% off is retuned
and run again. The select bits come from kit inverters and step through
divide-by-8, 4, 2 and 1 in one transient, and the bench measures the last two
output periods of each setting. Divide-by-1 comes last, after the ring's duty
has settled. Duty is taken at half supply, and rise and fall from 20 to 80% of
the supply. The table below gives the figures of the clean-clone sign-off run
of commit 913f5aa (schematic), one run at each corner. Each cell holds the
clk_out frequency, the duty and the rise and fall times.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Ratio
     - tt
     - ss
     - ff
   * - Ring clock
     - 5.009 GHz, band 7, code 281
     - 5.021 GHz, band 10, code 413
     - 4.977 GHz, band 8, code 305
   * - Divide-by-1
     - 5.009 GHz, 50.04%, 9.00 / 10.61 ps
     - 5.021 GHz, 49.37%, 13.33 / 14.74 ps
     - 4.977 GHz, 50.37%, 6.27 / 7.75 ps
   * - Divide-by-2
     - 2.505 GHz, 50.36%, 9.02 / 10.61 ps
     - 2.511 GHz, 50.17%, 13.32 / 14.74 ps
     - 2.488 GHz, 50.46%, 6.27 / 7.75 ps
   * - Divide-by-4
     - 1.252 GHz, 50.39%, 9.01 / 10.61 ps
     - 1.256 GHz, 50.27%, 13.33 / 14.74 ps
     - 1.244 GHz, 50.42%, 6.28 / 7.76 ps
   * - Divide-by-8
     - 0.6264 GHz, 50.38%, 9.01 / 10.61 ps
     - 0.6291 GHz, 50.35%, 13.33 / 14.75 ps
     - 0.6219 GHz, 50.35%, 6.28 / 7.75 ps

Every output period held exactly the selected count of clk cycles at every
corner, which the project row output_ratio_count holds (ratio_errors = 0). The
divided outputs stay within 0.5% of 50% duty. Divide-by-1 passes the ring's
own duty through the divider and buffer, and its figures without mismatch are
close to those of the duty bench (section 12.5). The edges are set by the
buffer and do not depend on the ratio. A new select takes effect 0.5 to 1.7 ns
after its bits change at 5 GHz, because the divider samples it once every
eight clk cycles and then retimes it, so the bench leaves ten clk cycles
before it measures a new setting. At tt and ss the bench's first code ran the
ring at 4.949 GHz after the ring stage and buffers were split into parallel
devices, so one retuned run followed. The bench took 393 s, 374 s and 281 s
of ngspice CPU at tt, ss and ff. At ff its operating point needs the seed with
the ring's kick scaled down (doc/design_notes.rst 7.28).

The run with the ring at 2.5 GHz is given in the datasheet, section 6.3.

Every output period again held exactly the selected count of clk cycles, and
the ring stayed within 1% of 2.5 GHz without retuning. The run took 303 s,
309 s and 321 s of ngspice CPU at tt, ss and ff. The doubled wire load and
mismatch were not run at any ratio other than divide-by-1 (section 12.5).

12.10 Layout of the logic
-------------------------

The logic (top clock_generator_logic, every file of rtl/) is placed and routed
by the kit's stock OpenROAD flow (ORFS, platform asap7) through flow/flow.py,
with four threads (doc/design_notes.rst 7.30). Yosys reads the SystemVerilog through slang and synthesises at
the slow corner. The flow repairs setup and hold at the slow and fast corners
with a hold margin of 10 ps. OpenSTA then times the routed netlist with the
parasitics extracted by OpenRCX, one corner at a time, under a derate of 0.95
early and 1.05 late. The SDC is in ps and fF. Data ports are constrained at
800 ps against ref_clk, inputs are driven by BUFx2_ASAP7_75t_R, and outputs
carry 2 fF. The clocks are listed below. They are asynchronous to each other,
because every crossing goes through two flops.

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
     - the ring's top over N = 10

The layout is shown in doc/plots/logic_layout.png, and its figures are listed
below. They come from the routed layout with extracted parasitics, from
`signoff sim signoff/clockgen.toml flow` on commit d6d69c8.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Value
   * - Die and core
     - 42.13 by 42.13 um, core 1439 um2
   * - Cell area, utilisation
     - 481 um2 without fill, 33%
   * - Cells
     - 3786 placed without fill and tap cells: 473 flops, 2011 multi-input
       gates, 606 inverters, 474 tie cells, 160 repair buffers, 47 clock
       buffers, 15 clock inverters
   * - Clock trees
     - ref_clk 432 flops, 29 buffers, depth 2 to 3, latency 127 to 183 ps at
       slow; ring_clk 5 flops, 3 buffers; fb 21 flops, 3 buffers
   * - Wiring
     - M2 to M7, 10,494 um, 30,272 vias
   * - Violations
     - 0 DRC after detailed routing, 0 unrouted nets
   * - Run time
     - 677 s of CPU on one core, detailed routing 475 s of it

The figures above come from the logic before drift tracking (3243 cells
after synthesis). The logic as delivered, with drift tracking and both
counters on fb, met timing at both corners in `signoff sim
signoff/clockgen.toml flow` on commit 5984046 (799 s of wall time, 2032 s of
CPU on four threads), with no DRC violation, no unrouted net and no unclocked
or unconstrained endpoint. Its slack at each corner is listed below. The slow
corner is the SS Liberty (0.63 V, 100 C), the fast one the FF Liberty (0.77 V,
25 C).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Slow
     - Fast
   * - Setup slack, ref_clk
     - +0.061 ns
     - +1.043 ns
   * - Setup slack, fb
     - +0.105 ns
     - +0.566 ns
   * - Hold slack, ref_clk
     - +0.053 ns
     - +0.023 ns
   * - Hold slack, fb
     - +0.058 ns
     - +0.026 ns

With tests/faults/flow_sdc_units.patch (the period written in ns into the ps
SDC) applied to a copy, setup slack falls to -3.947 ns, so the fault
flow_sdc_units fails flow_setup_slack.

12.11 Wire study
----------------

No analog block is drawn on this kit, so the layout step is a wire study. Every
local net of every leaf carries an estimated wire load, one capacitor of cwire
to vss (0.15 fF by default), added by tools/add_wire_load.py when the leaves
are netlisted. A net that joins several leaves carries the load of each port on
it, so a ring node carries three or four loads (stage output, next stage input,
band capacitor, and the buffer input on the first node). The study doubles
every cwire to 0.3 fF and runs the tuning, detector and duty benches again at
tt, ss and ff, as rows of their own with ``at = {cwire = 3.0e-16}``.

Two things make the two runs comparable, and tests/test_wire_load.py checks
both in CI. Every net of every built leaf, inside and at the ports, carries
exactly one wire load of {cwire} (the ring stage, band capacitor and its
switches, ring buffer and detector among them), read from build/netlist/ with
a parser of its own, and the hand-written ring level holds leaf instances
alone. The bench decks do not change with the load, which reaches them through
the .param line of the header alone. In the duty bench run at tt of commit
a140583 (`signoff sim`, both loads) the decks of the two runs were compared
and differ in their run folder paths alone, the cell netlists are identical,
and the headers differ in the cwire line alone.

The duty bench retunes its run without mismatch to 5 GHz at each load and
reports the supply power of the ring, its DAC, bias and filter, the dividers
and the output buffer there. The loop's pump, PFD and detector are not in that
deck. The datasheet's wire study table gives the rows of the study and the
power at both loads and every corner.

The doubled load moves the ring little because the estimate is small against
the devices. A ring node holds the drains and the gates of 960 fins each, so 0.45 to
0.6 fF more wire on it moves the top band by under 2%. A drawn ring
carries far more. An extracted ring runs at 0.45 to 0.8 of its bare schematic,
and the range margin at the top band is stated against that factor in the
last lines of the datasheet's wire study table. A drawn ring must reach 5.0 GHz at the slowest
corner with the doubled load, so its layout may cost at most the share of
speed given there. At the low end of the factor the top band falls short of
5.0 GHz, so a layout of this ring would need a faster top band (a schematic top
of about 11.1 GHz at ss for a factor of 0.45) before it could be drawn.

12.12 Corner crossings
----------------------

Each block's shortest bench (tuning, detector, duty and blocks) was run once
outside CI at the four crossings of the specification's ranges that the
sign-off corners leave out, with `make crossings`. doc/crossings.rst holds
every figure with signoff's own status, generated by tools/crossings_table.py
from the run folders, and doc/design_notes.rst section 11 gives the cause of
each failure. The table below summarises them (runs at commits c223482 to
80df0c8, each named in doc/crossings.rst).

.. list-table::
   :header-rows: 1
   :widths: 22 20 58

   * - Crossing
     - Conditions
     - Result
   * - ss_cold
     - ss, 0.665 V, -40 C, passives +20%
     - Detector met (7.54 ps). Tuning, duty and blocks stop on the whole ring
       deck's operating point, which fails at every shunt the benches use
       (listed as crossing_ss_cold_operating_point). Before it stopped, the
       tuning sweep printed 0.769 to 6.393 GHz with 13.45% overlap.
   * - ff_hot_low
     - ff, 0.665 V, 110 C, passives -20%
     - Lowest band 2.822 GHz at code 0, over the 2.5 GHz bottom (listed), so
       the blocks bench's model finds no band for N = 10. Top 12.38 GHz,
       overlap 13.31% and detector (4.93 ps) met. Duty worst seed 46.33%
       (listed).
   * - rc_high
     - tt, 0.70 V, 25 C, passives +20%
     - Tuning, detector and duty (47.32%) met. Closed-loop bandwidth 12.24 MHz
       at N = 20 (model), over 12 MHz (listed). Lock 16.79 us and peaking
       0.32 dB met.
   * - rc_low
     - tt, 0.70 V, 25 C, passives -20%
     - Tuning, detector and blocks met. Duty worst seed 46.21% (listed).
