* thd: 2 uA peak tone at 1 kHz and at 5.5 kHz, detector closed

.include $ROOT/spice/faglog.spice
.include $ROOT/benches/env.inc

xdut    vdd 0 inp inn out env itune ibias dyn faglog

.param amp=2u

vdd     vdd    0      {vdd}
vdynsrc dynsrc 0      {vdd}
iibias  vdd    ibias  0
iinp    mid    inp    sin(0 {amp/2} 1k)
iinn    mid    inn    sin(0 {-amp/2} 1k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU solves the transient in about 15 % less time, to the same points.
option klu
save i(vsout)

tran 1u 20m 0 2u
let iout = i(vsout)
wrdata thd_1k.txt iout

* band edge, where the first ladder state peaks
alter @iinp[sin] = [ 0 1u 5.5k ]
alter @iinn[sin] = [ 0 -1u 5.5k ]
tran 0.5u 12m 0 1u
let iout = i(vsout)
wrdata thd_edge.txt iout
.endc

.end
