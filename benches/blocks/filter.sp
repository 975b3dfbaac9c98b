blocks bench, proportional filter impedance at vprop
* ----------------------------------------------------------------------------
* filter.sp  Proportional filter impedance at vprop
* ----------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/integral_dac.spice"

vsupply vdd 0 {vdd}

* bias with its loads: the pump at rest, the DAC at code 512 and the fine
* transconductor on vprop, both into the ring tail held at its running level
xbias   vdd 0 ib_pump ib_dac ib_gm vcm bias
xpump   vdd 0 0 vdd 0 vdd 0 0 0 vdd 0 vdd ib_pump vprop charge_pump
xgm     vdd 0 vprop vcm ib_gm tail fine_transconductor
vtail   tail 0 @TAIL@
xdac    vdd 0 ib_dac
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd tail integral_dac

* filter, with a unit test current into vprop
xfilter 0 vprop vcm proportional_filter
itest   0 vprop dc 0 ac 1

.options rshunt=1e8
.control
set num_threads=1
ac dec 40 1e3 1e11
let ohms = mag(v(vprop))
wrdata filter.txt ohms
echo BENCH_DONE
.endc
.end
