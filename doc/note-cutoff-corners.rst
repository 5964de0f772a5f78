=========================
Cutoff over the corners
=========================

1. Failure
==========

The -3 dB cutoff reads 4767 to 4890 Hz at ss_cold and 6891 to 6994 Hz at
ff_hot against 5100 to 6900 Hz, and 5772 to 5877 Hz at tt (schematic,
``signoff sim ac`` at the floor, 100 nA and 2 uA, this revision). The
highest-to-lowest ratio is 1.47, where the window allows 1.35.

2. Cause
========

The MIM density moves the cutoff by -10.3 % at cap high and +12.4 % at cap
low, a ratio of 1.25 between the two corners by itself. The rest of the
spread was taken apart with the channel at the floor bias, nominal MIM,
one parameter changed at a time (scratch operating point and ac runs with
the kit's models, schematic):

.. list-table:: Cutoff against supply, temperature and bias
   :header-rows: 1

   * - Parameter
     - Before the self-cascodes
     - This revision
   * - vdd 1.62 V to 1.98 V at tt, 27 C
     - +16.7 %
     - +8.8 %
   * - 0 C to 70 C at tt, 1.8 V
     - +7.6 %
     - +3.4 %
   * - floor to 2 uA
     - -3.6 %
     - -1.8 %

Of the supply part that is left, about 3 points per 0.18 V come from the
tuning copies in faglog_tune (the nfet copy into pb and the pfet copy into nc
sit at drain voltages that follow vdd) and about 1 from the couplings
whose drains are at vdd. The temperature part comes mostly from the SD
slope: before the self-cascodes U_eff / U_t fell 4.4 % from 0 C to 70 C
while the tuning current stayed PTAT within 3 %.

3. Attempts
===========

The attempts recorded below each ran the ac testbench at tt, ss_cold
and ff_hot (schematic).

.. list-table:: Cutoff attempts
   :header-rows: 1

   * - Change
     - tt (Hz)
     - ss_cold (Hz)
     - ff_hot (Hz)
   * - Core resized, twice the tuning current and capacitance
     - 5395
     - 4164
     - 7011
   * - Node tuning sources and sign-inversion mirrors self-cascoded
     - 5307
     - 4392
     - 6403
   * - Capacitors redrawn as 30 um units, count chosen to centre tt near
       5.9 kHz
     - 5772
     - 4767
     - 6994
   * - Native cascodes from the pin on the couplings, 19 capacitor units
     - 5906
     - 4956
     - 6807

Self-cascoding the tuning copies in faglog_tune was tried as well and
dropped: their lower devices then ran at about three U_t of drain voltage,
against a full diode voltage for the references, the tuning current fell
23 %, and the cutoff rose 12 % from 0 C to 70 C instead of 3.4 %. The next
step is to hold the drains of the tuning copies and of the couplings at
supply-independent levels, and to give the tuning current the temperature
slope that cancels the drift of U_eff.
