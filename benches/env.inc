* ----------------------------------------------------------------------------
* env.inc  sources and next-stage loads around the channel
* ----------------------------------------------------------------------------

* ------------------------------------------------------------ rails
* The next stage runs from the same supply, so its input level follows vdd
* wherever vdd ramps. The controlled source draws nothing from vdd, which
* keeps the supply current the channel's own.
emid    mid    0      vdd 0 0.5

* ------------------------------------------------------------ tuning and bias sources
* Both hang from vdd, so their currents count in the supply current. The
* itune source delivers the pin table's PTAT current exactly at the pin: the
* cutoff follows itune, so it carries no resistor that would add to it, only
* its 1 pF.
bitune  vdd    itune  i = 100n*(temper+273.15)/300.15
citune  vdd    itune  1p
ribias  vdd    ibias  1g
cibias  vdd    ibias  1p

* ------------------------------------------------------------ mode input
rdyn    dynsrc dyn    1k

* ------------------------------------------------------------ input source impedance
rinp    mid    inp    1g
cinp    mid    inp    1p
rinn    mid    inn    1g
cinn    mid    inn    1p

* ------------------------------------------------------------ next stage
* out and env are held at vdd/2; the 0 V sources read their currents.
vsout   out    mid    0
cout    out    0      2p
vsenv   env    mid    0
cenv    env    0      2p

