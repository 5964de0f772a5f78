=========================
Cutoff over the corners
=========================

1. Failure
==========

The cutoff of the resized core read 4164 Hz at ss_cold and 7011 Hz at
ff_hot against 5100 to 6900 Hz (schematic, ``signoff sim ac`` at the floor,
100 nA and 2 uA). The highest-to-lowest ratio was 1.68, where the window
allows 1.35. With the core drawn, the extracted core now reads 5161 to
5330 Hz at ss_cold, 5868 to 6016 Hz at tt and 6491 to 6582 Hz at ff_hot, a
ratio of 1.28 (same testbench, this revision). Section 5 gives the step
from the schematic to the extracted core.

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
     - Resized core
     - With self-cascodes
     - This revision
   * - vdd 1.62 V to 1.98 V at tt, 27 C
     - +16.7 %
     - +8.8 %
     - +1.0 %
   * - 0 C to 70 C at tt, 1.8 V
     - +7.6 %
     - +3.4 %
     - -1.7 %
   * - floor to 2 uA at tt
     - -3.6 %
     - -1.8 %
     - -1.9 %

After the self-cascodes, about 3 points per 0.18 V of the supply part came
from the tuning copies in faglog_tune (the nfet copy into pb and the pfet
copy into nc sat at drain voltages that follow vdd) and about 1 from the
couplings whose drains were at vdd. The temperature part came mostly from
the SD slope: before the self-cascodes U_eff / U_t fell 4.4 % from 0 C to
70 C while the tuning current stayed PTAT within 3 %. Section 4 gives the
tuning line that removes both.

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
   * - Tuning line nc rebuilt, flat over supply and trimmed over
       temperature (section 4), on the core
       before the native cascodes
     - 5755
     - 4878
     - 6762
   * - Both, with self-cascoded sinks and nc diode, and a capacitor unit of
       29.6 um
     - 6038
     - 5204
     - 6749
   * - Larger mirrors, the loss at node 2 and 20 expander units
     - 5945
     - 5197
     - 6675

Self-cascoding the tuning copies in faglog_tune was tried as well and
dropped: their lower devices then ran at about three U_t of drain voltage,
against a full diode voltage for the references, the tuning current fell
23 %, and the cutoff rose 12 % from 0 C to 70 C instead of 3.4 %.

4. Tuning line
==============

The nc line now has a branch of its own in faglog_tune. The pb line and its
devices are unchanged, and the former pfet copy from pb into nc is removed.
A single nfet unit on itune (TNC) sinks 20 nA from a pfet diode of twelve
units (TPC, line pn) through a cascode on vrr (TNCK), which holds the copy's
drain near r1 (0.36 V at tt). Thirteen units on pn (TCP) copy 13/12 of that current
into the nc diode through a pfet_01v8_lvt cascode on pb (TCPK), which holds
the copy's drain 0.36 to 0.49 V below vdd over the corners. Four units in
series on pn (TCPF1 to TCPF4) now add about a quarter of a unit to that copy,
which centres the cutoff in its window (note on the cutoff centred on its
window). Both copies then see fixed terminal voltages at any supply. The nc
current follows itune within 0.05 % from 1.62 to 1.98 V; the rest of its
change in that scan came from a 1 GOhm that the testbench then placed
across the itune source.

The temperature trim subtracts a small current from nc. Six units on pn
(TLP, with a cascode like TCP's) feed 10 nA into one nfet_01v8_lvt unit (TL,
line nl), and one nfet_01v8 unit on nl (TS) draws its current from nc.
Because the two device types differ in threshold, TS carries about 8 % of
its diode's current, and that share grows with temperature (0.53 nA at 0 C,
0.81 nA at 27 C and 1.41 nA at 70 C at tt). The nc current therefore falls
3.1 % below PTAT from 0 C to 70 C, which cancels the fall of U_eff / U_t in
the SD cells. The share moves by about 8 % between the ss and ff corners,
which moves nc by about 0.3 %. Every copy and cascode of the branch keeps
0.29 V of drain voltage or more at all eight crossings of ss and ff with
1.62 V and 1.98 V and with 0 C and 70 C (same scan as below).

The change was measured first with the floor-bias scan (operating point and
ac at the floor, nominal MIM, kit models, schematic), one parameter at a
time, on the core as it was before its native cascodes and sink
self-cascodes. Its figures before and after are listed below.

.. list-table:: Tuning line against supply and temperature
   :header-rows: 1

   * - Parameter
     - Before
     - After
   * - nc current, vdd 1.62 V to 1.98 V at tt, 27 C
     - +3.46 %
     - +0.40 %
   * - nc current, vdd 1.62 V to 1.98 V at ss, 0 C
     - +3.84 %
     - +0.44 %
   * - Cutoff, vdd 1.62 V to 1.98 V at tt, 27 C
     - +8.8 %
     - +5.7 %
   * - Cutoff, 0 C to 70 C at tt, 1.8 V
     - +3.4 %
     - -0.1 %
   * - Cutoff at tt, 27 C, 1.8 V
     - 5866 Hz
     - 5850 Hz

Over 0, 10, 20, 27, 40, 55 and 70 C at tt and 1.8 V the cutoff stays within
0.51 % of its value at 27 C. At ss and ff with 1.8 V and nominal MIM it
stays within 0.58 % over 0, 27 and 70 C (same scan). The ac testbench then gave the figures below (schematic,
``signoff sim ac --corner tt,ss_cold,ff_hot``, same core).

.. list-table:: Cutoff with the new tuning line
   :header-rows: 1

   * - Bias
     - tt (Hz)
     - ss_cold (Hz)
     - ff_hot (Hz)
   * - Floor
     - 5860
     - 5013
     - 6762
   * - 100 nA
     - 5830
     - 4980
     - 6741
   * - 2 uA
     - 5755
     - 4878
     - 6667

The ff_hot corner came inside the window, and ss_cold at 2 uA was 222 Hz
short. The core's own tuning current (the P1a source) moved only 0.45 %
over the supply range, so the 5.7 % that the cutoff still gained from
1.62 V to 1.98 V came from the rest of the core: the couplings whose drains
sat at vdd, which the native cascodes from the pin now hold.

The other testbenches touched by the tuning line were run at the same
corners (schematic, ``signoff sim``, same core). Their figures are
listed below. Against the core before the new tuning line the SNR at 10 nA is 0.1 dB
lower at ff_hot, and the quiescent current is 0.05 uA higher at ss_cold.

.. list-table:: Other rows with the new tuning line
   :header-rows: 1

   * - Testbench and figure
     - tt
     - ss_cold
     - ff_hot
   * - channel, gain at 200 nA (dB)
     - -0.08
     - -0.28
     - 0.15
   * - gain, spread over 20 nA to 4 uA (dB)
     - 1.61
     - 1.53
     - 1.57
   * - snr10n, SNR at 10 nA (dB)
     - 43.3
     - 44.4
     - 42.1
   * - idle, quiescent current (uA)
     - 1.91
     - 1.69
     - 2.22
   * - startup, settling (ms)
     - 0.45
     - 0.74
     - 0.27
   * - pm_ref, reference loop phase margin (deg)
     - 59.9
     - 60.5
     - 59.9

5. Extracted core
=================

The drawn core lowered the cutoff by 3 to 3.5 % against its schematic. The
ladder's nodes carry wiring of their own (0.57 to 1.0 pF a node in the first
layout, 0.77 to 1.25 pF with the shields of the note on coupling in the
drawn core), and the drawn source and drain diffusions reach 0.53 um past
the gate, where the schematic's junction estimate took 0.29 um. The first
extraction read 5045 Hz at ss_cold and 2 uA, 55 Hz under the limit.

The schematic's junction estimate now takes the drawn 0.53 um (0.70 um for
the native devices), and the capacitor unit was made smaller so that the
extracted core sits in the window. The schematic still reads about 3.5 %
above the extracted core, because it holds no node wiring, and no ideal
capacitor may stand in it (lvs compares it with the layout). The unit is
therefore a compromise between the extracted core's low edge at ss_cold
and the schematic's high edge at ff_hot. Twenty units a node (rather than
19) let A and B share one centroid in the array. The attempts are listed
below, each with ``signoff sim signoff/faglog.toml ac`` at the three
corners. Each cell gives the range over the floor, 100 nA and 2 uA biases.
The schematic runs use a copy of the configuration without the core's
layout key, on the top level of that revision.

.. list-table:: Cutoff of the drawn core (Hz)
   :header-rows: 1

   * - Change
     - Netlist
     - tt
     - ss_cold
     - ff_hot
   * - Core drawn, 19 units of 29.6 um
     - extracted
     - 5742 to 5879
     - 5045 to 5203
     - 6359 to 6443
   * - 19 units of 29.2 um, schematic junctions at 0.53 um
     - schematic
     - 6064 to 6189
     - 5313 to 5479
     - 6717 to 6809
   * - same
     - extracted
     - 5867 to 6013
     - 5155 to 5327
     - 6490 to 6584
   * - vss shields between tracks, trunks and buses
     - extracted
     - 5834 to 5982
     - 5131 to 5300
     - 6454 to 6544
   * - 19 units of 29.1 um
     - schematic
     - 6098 to 6226
     - 5342 to 5512
     - 6753 to 6847
   * - same
     - extracted
     - 5866 to 6014
     - 5159 to 5330
     - 6487 to 6580
   * - 20 units of 28.35 um, port trunks cut at their last connection
       (this revision)
     - schematic
     - 6101 to 6230
     - 5344 to 5514
     - 6757 to 6851
   * - same
     - extracted
     - 5868 to 6016
     - 5161 to 5330
     - 6491 to 6582

The extracted core keeps 1.2 % above the limit at ss_cold and 4.6 % below
it at ff_hot. The schematic keeps 4.8 % and 0.7 %.

