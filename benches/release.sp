* release: bias after a 1 kHz tone steps 500 nA to 2 uA and back, read from env

.include $ROOT/spice/faglog.spice
.include $ROOT/benches/env.inc

xdut    vdd 0 inp inn out env itune ibias dyn faglog

* Both steps fall on zero crossings of the tone. Each level is held for
* 15 ms, because at ss_cold the onset from quiet overshoots the low level by
* about 17 % and the step up by about 8 %, and the bias comes back down at
* the release rate, which takes up to 7 ms.
.param alow=500n ahigh=2u tup=15m tdown=30m

vdd     vdd    0      {vdd}
vdynsrc dynsrc 0      {vdd}
iibias  vdd    ibias  0
binp    mid    inp    i = (time >= tup && time < tdown ? ahigh : alow)*0.5*sin(2*pi*1k*time)
binn    mid    inn    i = -(time >= tup && time < tdown ? ahigh : alow)*0.5*sin(2*pi*1k*time)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU solves the transient in about 15 % less time, to the same points.
option klu
save i(vsenv) i(vsout)

* The 10 us step keeps a 150 ms record to about four minutes. It moves the
* settled bias by less than 0.1 % from a run with 2 us steps.
tran 10u 150m 0 10u
let ienv = i(vsenv)
let iout = i(vsout)
wrdata release.txt ienv iout
.endc

.end
