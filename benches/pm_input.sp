* pm_input: input loop gain of half A over the constant bias range, pin headroom

.include $ROOT/spice/faglog.spice
.include $ROOT/benches/env.inc

* Loop opened at the pin between the compressor drain (a) and the pin (b).
xdut    vdd 0 inp inn out env itune ibias dyn ina hold hold vrs vrs  faglog_loops
vprobe  inp    ina    dc 0 ac 1
iprobe  0      inp    dc 0 ac 0

vdd     vdd    0      {vdd}
vdynsrc dynsrc 0      0
iibias  vdd    ibias  20n
iinp    mid    inp    0
iinn    mid    inn    0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let headroom = 10
* Each ac keeps the operating point it solved as the plot before its own, so
* the headroom is read there and no separate op is run.
option keepopinfo

* ten biases a decade from 3 nA, below half the lowest floor, to 4 uA
foreach tag 3n 4n 5n 6.3n 8n 10n 13n 16n 20n 25n 32n 40n 50n 63n 79n 100n 126n 158n 200n 251n 316n 398n 501n 631n 794n 1000n 1259n 1585n 1995n 2512n 3162n 4000n
  alter iibias dc = $tag
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 100 1g
  let va = v(ina)
  let vb = v(inp)
  wrdata pmin_{$tag}_v.txt va vb
  setplot previous
  let room = v(inp) - v(xdut.lref)
  if room < headroom
    let headroom = room
  end
  setplot next
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 100 1g
  let ia = i(vprobe)
  wrdata pmin_{$tag}_i.txt ia
end

let headroom_mv = 1000*headroom
echo "headroom_mv = $&headroom_mv"
.endc

.end
