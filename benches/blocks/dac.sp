blocks bench, integral DAC current against code
* ----------------------------------------------------------------------------
* dac.sp  Integral DAC current against code
* ----------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/integral_dac.spice"


vsupply vdd 0 {vdd}
vlogic  vdd_logic 0 {vdd}

* bias, filter and the pump at rest (code 20, disabled) as the bias loads
xbias   vdd 0 ib_pump ib_dac ib_gm vcm bias
xfilter 0 vprop vcm proportional_filter
xpump   vdd 0 0 vdd 0 vdd 0 0 0 vdd 0 vdd ib_pump vprop charge_pump

* DAC bits through kit inverters from the code, a voltage swept in DC. Only
* codes 0, 15, 16, 511, 512 and 1023 are run, so t0, t1 to t30, t31, t32 to
* t62 and the binary bits move as groups, one kit inverter for each group of
* at most eight inputs. The inputs are active low, so a set level of vdd turns
* a cell on.
vcode code 0 512
bset_t0     set_t0     0 v = v(code) > 15.5 ? {vdd} : 0
bset_low    set_low    0 v = v(code) > 495.5 ? {vdd} : 0
bset_t31    set_t31    0 v = v(code) > 511.5 ? {vdd} : 0
bset_high   set_high   0 v = v(code) > 1022.5 ? {vdd} : 0
bset_binary set_binary 0 v = v(code) - 16 * floor((v(code) + 0.25) / 16) > 7.5 ? {vdd} : 0
xdrive_t0      0 vdd_logic set_t0     t0      INVx1_ASAP7_75t_R
xdrive_low0    0 vdd_logic set_low    low0    INVx1_ASAP7_75t_R
xdrive_low1    0 vdd_logic set_low    low1    INVx1_ASAP7_75t_R
xdrive_low2    0 vdd_logic set_low    low2    INVx1_ASAP7_75t_R
xdrive_low3    0 vdd_logic set_low    low3    INVx1_ASAP7_75t_R
xdrive_t31     0 vdd_logic set_t31    t31     INVx1_ASAP7_75t_R
xdrive_high0   0 vdd_logic set_high   high0   INVx1_ASAP7_75t_R
xdrive_high1   0 vdd_logic set_high   high1   INVx1_ASAP7_75t_R
xdrive_high2   0 vdd_logic set_high   high2   INVx1_ASAP7_75t_R
xdrive_high3   0 vdd_logic set_high   high3   INVx1_ASAP7_75t_R
xdrive_binary  0 vdd_logic set_binary binary  INVx1_ASAP7_75t_R

* DAC and fine transconductor into the ring tail, held at its running level
xdac vdd 0 ib_dac
+ t0 low0 low0 low0 low0 low0 low0 low0 low0 low1 low1 low1 low1 low1 low1 low1 low1 low2 low2 low2 low2 low2 low2 low2 low2 low3 low3 low3 low3 low3 low3 t31
+ high0 high0 high0 high0 high0 high0 high0 high0 high1 high1 high1 high1 high1 high1 high1 high1 high2 high2 high2 high2 high2 high2 high2 high2 high3 high3 high3 high3 high3 high3 high3
+ binary binary binary binary tail_dac integral_dac
xgm  vdd 0 vprop vcm ib_gm tail_gm fine_transconductor
vtail_dac tail_dac 0 @TAIL@
vtail_gm  tail_gm  0 @TAIL@

* The 100 MOhm node shunt of the other decks draws enough from the 255 kOhm
* binary cells to read the nominal 15 to 16 step as 1.46 LSB. 1 GOhm reads it
* within 0.05 LSB of no shunt, and 10 GOhm failed one mismatch seed at tt.
.options rshunt=1e9
.control
set num_threads=1
dc vcode 0 1023 1023
let amps = i(vtail_dac)
echo "dac ends $&amps"
dc vcode 15 16 1
let amps = i(vtail_dac)
echo "dac unit $&amps"
dc vcode 511 512 1
let amps = i(vtail_dac)
echo "dac middle $&amps"
echo BENCH_DONE
.endc
.end
