* ----------------------------------------------------------------------------
* supply.inc  supply ripple into out at the floor and at 1 uA
* ----------------------------------------------------------------------------
.include $ROOT/spice/faglog.spice
.include $ROOT/benches/env.inc

* vspin reads the channel's own pin current. i(vsout) also carries the
* current of the 2 pF load, whose node follows vdd/2, so above about 1 kHz
* it reads mostly the load.
xdut    vdd 0 inp inn outpin env itune ibias dyn faglog
vspin   outpin out    0

* Only vdd carries the ac drive. The next stage's level (emid) and the itune
* and ibias sources follow it through env.inc, as they follow the supply on
* the chip, so the transfer is the application's and not the channel's alone.
vdd     vdd    0      dc {vdd} ac 1
vdynsrc dynsrc 0      {vdd}
iibias  vdd    ibias  0
iinp    mid    inp    0
iinn    mid    inn    0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* floor, detector closed
op
ac dec 40 100 100k
let iout = i(vsout)
let ipin = i(vspin)
wrdata supply_floor.txt iout ipin

* constant bias
alter vdynsrc dc = 0
alter iibias dc = 1u
op
ac dec 40 100 100k
let iout = i(vsout)
let ipin = i(vspin)
wrdata supply_1u.txt iout ipin
.endc

