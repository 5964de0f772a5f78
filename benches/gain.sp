* gain: 1 kHz differential gain at constant biases from half the floor to 4 uA

.include $ROOT/spice/faglog.spice
.include $ROOT/benches/env.inc

xdut    vdd 0 inp inn out env itune ibias dyn faglog

vdd     vdd    0      {vdd}
vdynsrc dynsrc 0      0
iibias  vdd    ibias  20n
iinp    mid    inp    dc 0 ac 0.5
iinn    mid    inn    dc 0 ac 0.5 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach tag 3n 4n 6n 8n 13n 20n 50n 100n 300n 1u 2u 4u
  alter iibias dc = $tag
  ac dec 20 100 10k
  let iout = i(vsout)
  wrdata gain_{$tag}.txt iout
end
.endc

.end
