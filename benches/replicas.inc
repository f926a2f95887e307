* bench replicas of devices inside the drawn blocks, whose extracted netlists carry no device names
* Each replica copies its device's terminal voltages through unity buffers, so it carries the same
* current, apart from its own mismatch draw, and loads nothing. The current is read back as a
* voltage, 1 V per A.

* MI2 and MI4, the start-up injector's current sinks, whose drains i1 and i2 carry MI1 and MI3
* In a transient MI2 and MI4 go on discharging i1 and i2 after the kick ends, so the injector reads
* as off late (t_inj 130 us against 116 us from MI1 and MI3 at tt on a 100 us ramp, schematic).
.subckt injector_replica i1 i2 vref vss sum
Egate gate vss vref vss 1
Ecopy1 copy1 vss i1 vss 1
Vsense1 copy1 drain1 0
XMI2 drain1 gate vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
Ecopy2 copy2 vss i2 vss 1
Vsense2 copy2 drain2 0
XMI4 drain2 gate vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
Bsum sum vss v = abs(i(Vsense1)) + abs(i(Vsense2))
.ends injector_replica

* MN7, the core's nmos amplifier, which carries I_U
.subckt unit_replica pg r d2 vss current
Edrain copyd vss pg vss 1
Vsense copyd drain 0
Egate gate vss r vss 1
Esource source vss d2 vss 1
XMN7 drain gate source vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Bcurrent current vss v = i(Vsense)
.ends unit_replica
