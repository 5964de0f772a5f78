* pm_detector: detector loop gain while it tracks DC inputs of both signs

.include $ROOT/spice/faglog.spice
.include $ROOT/benches/env.inc

* Loop opened between the hold node (a) and the hold device gates (b).
xdut    vdd 0 inp inn out env itune ibias dyn inp hold_a hold_b vrs vrs  faglog_loops
vprobe  hold_b hold_a dc 0 ac 1
iprobe  0      hold_b dc 0 ac 0

vdd     vdd    0      {vdd}
vdynsrc dynsrc 0      {vdd}
iibias  vdd    ibias  0
iinp    mid    inp    25n
iinn    mid    inn    -25n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach tag p50n n50n p2u n2u
  strcmp differs $tag p50n
  if $differs = 0
    alter iinp dc = 25n
    alter iinn dc = -25n
  end
  strcmp differs $tag n50n
  if $differs = 0
    alter iinp dc = -25n
    alter iinn dc = 25n
  end
  strcmp differs $tag p2u
  if $differs = 0
    alter iinp dc = 1u
    alter iinn dc = -1u
  end
  strcmp differs $tag n2u
  if $differs = 0
    alter iinp dc = -1u
    alter iinn dc = 1u
  end
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 0.01 100meg
  let va = v(hold_a)
  let vb = v(hold_b)
  wrdata pmdet_{$tag}_v.txt va vb
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 0.01 100meg
  let ia = i(vprobe)
  wrdata pmdet_{$tag}_i.txt ia
end
.endc

.end
