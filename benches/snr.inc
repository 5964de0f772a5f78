* ----------------------------------------------------------------------------
* snr.inc  tone until the bias settles, then .noise at that bias
* ----------------------------------------------------------------------------

.include $ROOT/spice/faglog.spice
.include $ROOT/benches/env.inc

xdut    vdd 0 inp inn out env itune ibias dyn faglog

.param freq=1k

vdd     vdd    0      {vdd}
vdynsrc dynsrc 0      {vdd}
iibias  vdd    ibias  0
iinp    mid    inp    dc 0 ac 1 sin(0 {amp/2} {freq})
iinn    mid    inn    sin(0 {-amp/2} {freq})

* Noise needs a node voltage: the CCVS turns the sensed out current into
* 1 V/A without adding noise of its own.
hsense  sense  0      vsout  1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU solves the transients in about 15 % less time; .noise does not run
* with it, so the sparse solver is set again before the noise analysis.
option klu

* settle with the detector closed
tran 2u 12m 0 5u
let iout = i(vsout)
let ienv = i(vsenv)
wrdata snr_tran.txt iout ienv
meas tran ibset avg ienv from=10m to=12m

* set ibias to the settled bias and run the noise analysis there; the 1 GOhm
* of env.inc adds its current to ibias, so the noise is taken a little above it
if ibset > 0
  echo "ib_settled_a = $&ibset"
  alter vdynsrc dc = 0
  alter iibias dc = $&ibset
  option sparse
  noise v(sense) iinp dec 40 50 10k
  setplot noise1
  wrdata snr_noise.txt onoise_spectrum
end
.endc
