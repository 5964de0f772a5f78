* ----------------------------------------------------------------------------
* snr_sweep.inc  tone and .noise at a bias held from the start
* ----------------------------------------------------------------------------

.include $ROOT/spice/faglog.spice
.include $ROOT/benches/env.inc

xdut    vdd 0 inp inn out env itune ibias dyn faglog

.param freq=1k
.csparam amp={amp}
.csparam freq={freq}

vdd     vdd    0      {vdd}
vdynsrc dynsrc 0      {vdd}
iibias  vdd    ibias  0
iinp    mid    inp    dc 0 ac 1 sin(0 {held/2} {freq})
iinn    mid    inn    sin(0 {-held/2} {freq})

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

* settle the detector on the held peak
tran 2u 12m 0 5u
let ienv = i(vsenv)
wrdata snr_held.txt ienv
let ibset = 0
meas tran ibset avg ienv from=10m to=12m

* The second transient starts from a new operating point with the detector
* open, so the bias is the held one from the start and only the tone changes.
if ibset > 0
  echo "ib_settled_a = $&ibset"
  alter vdynsrc dc = 0
  alter iibias dc = $&ibset
  let half = amp/2
  let minushalf = -amp/2
  alter @iinp[sin] = [ 0 $&half $&freq ]
  alter @iinn[sin] = [ 0 $&minushalf $&freq ]

  tran 2u 12m 0 5u
  let iout = i(vsout)
  let ienv = i(vsenv)
  wrdata snr_tran.txt iout ienv
  let ibheld = 0
  meas tran ibheld avg ienv from=10m to=12m
  if ibheld > 0
    echo "ib_held_a = $&ibheld"
  end

  * The two transients shift the numbering of the noise plots, so the
  * spectrum is taken as the plot made just before the integrated noise.
  option sparse
  noise v(sense) iinp dec 40 50 10k
  setplot previous
  wrdata snr_noise.txt onoise_spectrum
end
.endc
