* channel: 1 kHz gain at 200 nA peak, detector closed

.include $ROOT/spice/faglog.spice
.include $ROOT/benches/env.inc

xdut    vdd 0 inp inn out env itune ibias dyn faglog

.param amp=200n freq=1k

vdd     vdd    0      {vdd}
vdynsrc dynsrc 0      {vdd}
iibias  vdd    ibias  0
iinp    mid    inp    sin(0 {amp/2} {freq})
iinn    mid    inn    sin(0 {-amp/2} {freq})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU solves the transient in about 15 % less time, to the same points.
option klu
save i(vsout) i(vsenv)
tran 2u 12m 0 5u
let iout = i(vsout)
let ienv = i(vsenv)
wrdata channel.txt iout ienv
.endc

.end
