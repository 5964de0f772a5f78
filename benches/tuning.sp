* tuning: cutoff at the floor bias for itune from 25 nA to 150 nA

.include $ROOT/spice/faglog.spice
.include $ROOT/benches/env.inc

xdut    vdd 0 inp inn out env itune ibias dyn faglog

* A second PTAT source beside bitune makes the pin current tune times
* (T + 273.15)/300.15 K, with the 1 pF of env.inc beside it.
.param tune=100n
bitrim  vdd    itune  i = (tune/100n - 1)*100n*(temper+273.15)/300.15

vdd     vdd    0      {vdd}
vdynsrc dynsrc 0      {vdd}
iibias  vdd    ibias  0
iinp    mid    inp    dc 0 ac 0.5
iinn    mid    inn    dc 0 ac 0.5 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach tag 25n 37.5n 50n 75n 100n 125n 150n
  alterparam tune = $tag
  reset

  * operating point
  op
  let floor = i(vsenv)
  let vinp = v(inp)
  let vlref = v(xdut.xch.lref)
  let vpb = v(xdut.xch.pb)
  let vnc = v(xdut.xch.nc)
  let vrr = v(xdut.xch.vrr)
  let vcas = v(xdut.xch.vcas)
  set op = ( $&floor $&vinp $&vlref $&vpb $&vnc $&vrr $&vcas )

  * differential response, with the operating point as constant columns
  ac dec 40 100 100k
  let iout = i(vsout)
  let one = unitvec(length(frequency))
  let floor = $op[1]*one
  let vinp = $op[2]*one
  let vlref = $op[3]*one
  let vpb = $op[4]*one
  let vnc = $op[5]*one
  let vrr = $op[6]*one
  let vcas = $op[7]*one
  wrdata tuning_{$tag}.txt iout floor vinp vlref vpb vnc vrr vcas
end
.endc

.end
