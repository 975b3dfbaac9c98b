* ----------------------------------------------------------------------------
* bias.spice  Stand-in bias and vcm
* ----------------------------------------------------------------------------
* Not part of the product.

.subckt bias vdd vss ib_pump ib_dac ib_gm vcm
ipump ib_pump vss 10u
idac ib_dac vss 10u
igm ib_gm vss 10u
bvcm vcm vss v = v(vdd, vss) / 2
.ends bias
