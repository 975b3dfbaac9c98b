* ----------------------------------------------------------------------------
* ring_oscillator.spice  Banded four-stage ring with clock buffer
* ----------------------------------------------------------------------------

.subckt ring_oscillator vdd vss tail band0 band1 band2 band3 band4 clk clkb

* ------------------------------------------------------------------ stages
* The last stage feeds the first with its outputs swapped, which gives the
* odd number of differential inversions.
Xstage1 tail vss node1p node1n node2p node2n ring_stage
Xstage2 tail vss node2p node2n node3p node3n ring_stage
Xstage3 tail vss node3p node3n node4p node4n ring_stage
Xstage4 tail vss node4p node4n node1n node1p ring_stage

* ------------------------------------------------------------ band drivers
Xdrive0 vdd vss band0 gate0 band_driver
Xdrive1 vdd vss band1 gate1 band_driver
Xdrive2 vdd vss band2 gate2 band_driver
Xdrive3 vdd vss band3 gate3 band_driver
Xdrive4 vdd vss band4 gate4 band_driver

* ------------------------------------------------------------ band capacitors
Xband1p vss node1p gate0 gate1 gate2 gate3 gate4 band_capacitor
Xband1n vss node1n gate0 gate1 gate2 gate3 gate4 band_capacitor
Xband2p vss node2p gate0 gate1 gate2 gate3 gate4 band_capacitor
Xband2n vss node2n gate0 gate1 gate2 gate3 gate4 band_capacitor
Xband3p vss node3p gate0 gate1 gate2 gate3 gate4 band_capacitor
Xband3n vss node3n gate0 gate1 gate2 gate3 gate4 band_capacitor
Xband4p vss node4p gate0 gate1 gate2 gate3 gate4 band_capacitor
Xband4n vss node4n gate0 gate1 gate2 gate3 gate4 band_capacitor

* ------------------------------------------------------------------ buffer
* The buffer loads node1p and node1n through its 10 fF coupling capacitors,
* under 5% of a ring node, so the other stages carry no dummy load.
Xbuffer vdd vss node1p node1n clk clkb ring_buffer

.ends ring_oscillator
