* attack: 1 kHz tone stepped at a zero crossing, bias read from env

.include $ROOT/spice/faglog.spice
.include $ROOT/benches/env.inc

xdut    vdd 0 inp inn out env itune ibias dyn faglog

.param a1=50n a2=200n tstep=2m

vdd     vdd    0      {vdd}
vdynsrc dynsrc 0      {vdd}
iibias  vdd    ibias  0
binp    mid    inp    i = (time < tstep ? a1 : a2)*0.5*sin(2*pi*1k*time)
binn    mid    inn    i = -(time < tstep ? a1 : a2)*0.5*sin(2*pi*1k*time)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU solves the transient in about 15 % less time, to the same points; a
* reset drops the option, so it is set again after each.
option klu
save i(vsenv)

* 1:4 at the low end
tran 2u 7m 0 5u
let ienv = i(vsenv)
wrdata attack_1.txt ienv

* 1:4 at the top
alterparam a1 = 500n
alterparam a2 = 2u
reset
option klu
tran 2u 7m 0 5u
let ienv = i(vsenv)
wrdata attack_2.txt ienv

* onset from quiet
alterparam a1 = 0
alterparam a2 = 2u
reset
option klu
tran 2u 7m 0 5u
let ienv = i(vsenv)
wrdata attack_3.txt ienv
.endc

.end
