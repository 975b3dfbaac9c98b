* ----------------------------------------------------------------------------
* fine_transconductor.spice  Stand-in fine transconductor
* ----------------------------------------------------------------------------
* Not part of the product. 0.3 mA at vprop = vcm, 4.5 mS around it.

.subckt fine_transconductor vdd vss vprop vcm ib tail
rib vdd ib 30k
bgm vdd tail i = max(0, 0.3e-3 + 4.5e-3 * (v(vprop) - v(vcm)))
.ends fine_transconductor
