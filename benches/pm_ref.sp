* pm_ref: loop gain of the reference-node follower at the lowest and highest bias

.include $ROOT/spice/faglog.spice
.include $ROOT/benches/env.inc

* Loop opened on vrs between the tuning cell (a) and the reference sink (b).
xdut    vdd 0 inp inn out env itune ibias dyn inp hold hold vrs_a vrs_b  faglog_loops
vprobe  vrs_b  vrs_a  dc 0 ac 1
iprobe  0      vrs_b  dc 0 ac 0

vdd     vdd    0      {vdd}
vdynsrc dynsrc 0      0
iibias  vdd    ibias  20n
iinp    mid    inp    0
iinn    mid    inn    0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach tag 3n 20n 4u
  alter iibias dc = $tag
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 100 1g
  let va = v(vrs_a)
  let vb = v(vrs_b)
  wrdata pmref_{$tag}_v.txt va vb
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 100 1g
  let ia = i(vprobe)
  wrdata pmref_{$tag}_i.txt ia
end
.endc

.end
