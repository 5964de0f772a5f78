* supply_pb: the supply bench with the pb line held to vdd by a MIM unit

* A test capacitor, not part of the channel. It ties the tuning cell's pfet
* gate line to vdd, so that the difference from the supply bench is the
* ripple that reaches out because pb lags vdd. The node is reached by its
* flattened name.
xcdec   xdut.xch.pb vdd sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

.include $ROOT/benches/supply.inc

.end
