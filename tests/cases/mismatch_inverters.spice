two identical inverters under mismatch
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.subckt inverter vdd vss in out
NP1 out in vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-7 pdej=1.22e-7
NN1 out in vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.22e-7 pdej=1.22e-7
.ends inverter
vdd vdd 0 0.7
vin in 0 0.35
x1 vdd 0 in out1 inverter
x2 vdd 0 in out2 inverter
.control
dc vin 0.2 0.5 0.0005
meas dc trip1 when v(out1)=v(in)
meas dc trip2 when v(out2)=v(in)
op
print @n.x1.np1[delvtrand] @n.x2.np1[delvtrand]
echo BENCH_DONE
.endc
.end
