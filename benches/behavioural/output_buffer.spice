* ----------------------------------------------------------------------------
* output_buffer.spice  Stand-in output buffer, a light load
* ----------------------------------------------------------------------------
* Not part of the product.

.subckt output_buffer vdd vss in out
rout in out 1k
.ends output_buffer
