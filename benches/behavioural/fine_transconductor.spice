* ----------------------------------------------------------------------------
* fine_transconductor.spice  Behavioural fine transconductor
* ----------------------------------------------------------------------------
* Not part of the product. Adds osc_kv / osc_slope LSB of code per volt of
* vprop - vcm, as 1 uA per LSB into tail.

.subckt fine_transconductor vdd vss vprop vcm ib tail
rib vdd ib 30k
cvprop vprop vss 1f
bgm vss tail i = 1e-6 * osc_kv / osc_slope * (v(vprop) - v(vcm))
.ends fine_transconductor
