* ac: differential response at the floor and at five constant biases

.include $ROOT/spice/faglog.spice
.include $ROOT/benches/env.inc

xdut    vdd 0 inp inn out env itune ibias dyn faglog

vdd     vdd    0      {vdd}
vdynsrc dynsrc 0      {vdd}
iibias  vdd    ibias  0
iinp    mid    inp    dc 0 ac 0.5
iinn    mid    inn    dc 0 ac 0.5 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* floor, detector closed
ac dec 40 100 100k
let iout = i(vsout)
wrdata ac_floor.txt iout

* constant bias
alter vdynsrc dc = 0
alter iibias dc = 100n
ac dec 40 100 100k
let iout = i(vsout)
wrdata ac_100n.txt iout

alter iibias dc = 300n
ac dec 40 100 100k
let iout = i(vsout)
wrdata ac_300n.txt iout

alter iibias dc = 1u
ac dec 40 100 100k
let iout = i(vsout)
wrdata ac_1u.txt iout

alter iibias dc = 2u
ac dec 40 100 100k
let iout = i(vsout)
wrdata ac_2u.txt iout

alter iibias dc = 4u
ac dec 40 100 100k
let iout = i(vsout)
wrdata ac_4u.txt iout
.endc

.end
