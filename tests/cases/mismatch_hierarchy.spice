* mismatch_hierarchy.spice  Nested subcircuits for the mismatch tests
.subckt inverter vdd vss in out
NP1 out in vdd vdd pmos_lvt l=20n nfin=2 $x=0.071 $y=0.162
NN1 out in vss vss nmos_lvt l=20n
+ nfin=2
.ends inverter
.subckt pair vdd vss in out
x1 vdd vss in middle inverter
x2 vdd vss middle out inverter
Cload out vss 1f
.ends pair
.subckt unused vdd vss in out
NN1 out in vss vss nmos_lvt l=20n nfin=1
.ends unused
.subckt wires a b
R1 a b '1k * res_factor'
.ends wires
xfirst vdd 0 in a pair
xsecond vdd 0 a b pair
xwire a b wires
NTOP b in 0 0 nmos_lvt l=20n nfin=1
.control
noise v(b) vin dec 10 1 1e9
run
.endc
