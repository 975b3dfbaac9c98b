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

7.45 CPU of the duty bench by run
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
violations (flow bench on the prescaler design at commit 6863949, 29.5
CPU-minutes). The logic testbenches and the logic bench passed on it, and the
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
a prescaler of its own, with the logic of 8.13 (branch count_tap, not
merged). The logic testbenches, the synthesis check and the logic bench
passed on it. The loop deck at ff then failed its operating point from every
seed, with a kit inverter as the logic's pin and also with a 2.34 fF
capacitor in its place (signoff sim of the loop bench at ff, the second at
commit 395ee5f). The failure is the one of 8.13, a singular matrix at the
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
ahead of the ring counter (branch slvt, commit 8e03cb2, not merged), which
leaves every deck as it is. The logic testbenches passed. In the flow,
ring_clk stayed at 100 ps and the two stages were generated clocks. Yosys
mapped the first stage to DFFHQx4_ASAP7_75t_R with an inverter, and after
clock tree synthesis its own toggle path missed 100 ps by 100.7 ps, and by
32.8 ps after the repair (slow corner, propagated clocks). OpenROAD then
stopped with a segmentation fault while reporting the paths of the generated
clocks, so the flow gave no figure. From the slow Liberty, the clock-to-output
of DFFHQNx1 is 69 to 77 ps in RVT and 42 to 47 ps in SLVT, with a setup of 15
to 20 ps and 8 to 13 ps, so an SLVT first stage is the remaining way to a
100 ps toggle at the slow corner. It has not been tried.

8.16 Counted clock of the band search
------------------------------------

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

8.32 Synthesis time of the record products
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
