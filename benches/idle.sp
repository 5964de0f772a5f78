* idle: quiescent supply current after a supply ramp, no input

.include $ROOT/spice/faglog.spice
.include $ROOT/benches/env.inc

xdut    vdd 0 inp inn out env itune ibias dyn faglog

vdd     vdd    0      pwl(0 0 10u {vdd})
vdynsrc dynsrc 0      pwl(0 0 10u {vdd})
iibias  vdd    ibias  0
iinp    mid    inp    0
iinn    mid    inn    0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU solves the transient in about 15 % less time, to the same points.
option klu
save i(vdd)
tran 2u 3m 0 10u uic
let ivdd = i(vdd)
wrdata idle.txt ivdd
.endc

.end
