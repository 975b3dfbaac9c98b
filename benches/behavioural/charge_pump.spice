* ----------------------------------------------------------------------------
* charge_pump.spice  Stand-in charge pump, 2.5 uA per code
* ----------------------------------------------------------------------------
* Not part of the product. Presents a diode of about 30 kOhm at ib.

.subckt charge_pump vdd vss up upb dn dnb enable c0 c1 c2 c3 c4 ib out
rib vdd ib 30k
bpump vss out i = 2.5e-6 * ((v(c0) > vdd/2) + 2 * (v(c1) > vdd/2) + 4 * (v(c2) > vdd/2) + 8 * (v(c3) > vdd/2)
+ + 16 * (v(c4) > vdd/2)) * (v(enable) > vdd/2) * (v(up) - v(dn)) / vdd
.ends charge_pump
