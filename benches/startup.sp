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
save i(vsenv)

* fast ramp
tran 5u 22m 0 20u uic
let ienv = i(vsenv)
wrdata startup_fast.txt ienv

* 100 us ramp, too slow for a short reset pulse to cover. Keep the 1 us
* first step: with 5 us a comparator left floating can land low by chance.
alterparam tramp = 100u
reset
tran 1u 22m 0 20u uic
let ienv = i(vsenv)
wrdata startup_mid.txt ienv

* slow ramp
alterparam tramp = 1m
reset
tran 5u 22m 0 20u uic
let ienv = i(vsenv)
wrdata startup_slow.txt ienv

* floor at the quiet operating point
alterparam powered = 1
reset
tran 5u 6m 0 20u
let ienv = i(vsenv)
wrdata startup_floor.txt ienv
.endc

.end
