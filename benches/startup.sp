* startup: supply ramps of 10 us, 100 us and 1 ms from 0 V, no input

.include $ROOT/spice/faglog.spice
.include $ROOT/benches/env.inc

xdut    vdd 0 inp inn out env itune ibias dyn faglog

* powered = 1 holds vdd up from the start, for the floor run
.param tramp=10u powered=0

vdd     vdd    0      pwl(0 {powered*vdd} {tramp} {vdd})
vdynsrc dynsrc 0      pwl(0 {powered*vdd} {tramp} {vdd})
iibias  vdd    ibias  0
iinp    mid    inp    0
iinn    mid    inn    0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsenv) i(vdd)

* The ramps keep a step of at most 10 us throughout, ten points on a
* supply-current pulse 0.1 ms wide. env is needed up to 20 ms for the
* settling time. Keep the first step short: with 5 us a comparator left
* floating can land low by chance. At ff_hot the 10 us and 100 us ramps run
* into a few thousand rejected steps while vdd passes about 1 V, whatever
* the first step. KLU takes about 15 % off each run; a reset drops the
* option, so it is set again after each.
option klu

* fast ramp
tran 0.5u 20.2m 0 10u uic
let ienv = i(vsenv)
let ivdd = i(vdd)
wrdata startup_fast.txt ienv ivdd

* 100 us ramp, too slow for a short reset pulse to cover
alterparam tramp = 100u
reset
option klu
tran 0.5u 20.2m 0 10u uic
let ienv = i(vsenv)
let ivdd = i(vdd)
wrdata startup_mid.txt ienv ivdd

* slow ramp
alterparam tramp = 1m
reset
option klu
tran 0.5u 20.2m 0 10u uic
let ienv = i(vsenv)
let ivdd = i(vdd)
wrdata startup_slow.txt ienv ivdd

* floor at the quiet operating point
alterparam powered = 1
reset
option klu
tran 5u 6m 0 20u
let ienv = i(vsenv)
wrdata startup_floor.txt ienv
.endc

.end
