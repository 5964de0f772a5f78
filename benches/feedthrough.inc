* ----------------------------------------------------------------------------
* feedthrough.inc  bias step 100 nA to 1 uA with no input
* ----------------------------------------------------------------------------

.include $ROOT/spice/faglog.spice
.include $ROOT/benches/env.inc

xdut    vdd 0 inp inn out env itune ibias dyn faglog

vdd     vdd    0      {vdd}
vdynsrc dynsrc 0      0
iibias  vdd    ibias  pwl(0 100n 1m 100n 1.001m 1u)
iinp    mid    inp    0
iinn    mid    inn    0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU solves the transient in about 15 % less time, to the same points.
option klu
save i(vsout)
tran 1u 3m 0 2u
let iout = i(vsout)
wrdata feed.txt iout
.endc
