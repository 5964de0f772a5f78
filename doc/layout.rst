====================
Drawn filter core
====================

1. Floorplan
============

The filter core faglog_core holds both ladder halves. It is painted by
``layout/faglog_core.tcl`` in Magic (``make layout``) and is flat, with no
generated cells. The picture below is drawn from that layout by
``layout/plot_layout.py`` (``make layout-png``).

.. image:: faglog_core_layout.png
   :width: 100 %

The core is 827 x 715 um (0.59 mm2) and is made of three regions, listed
below from left to right.

.. list-table:: Regions of the core
   :header-rows: 1

   * - Region
     - Size (um)
     - Contents
   * - Transistor rows
     - 391 x 540
     - 13 rows of unit transistors, each with its channel of metal 2 tracks
   * - Trunk field
     - 125 x 715
     - 63 metal 3 trunks, one for each port and each net that leaves its row
   * - Capacitor array
     - 309 x 668
     - 160 MIM units of 28.35 um in a ring of 60 dummy units, with the
       metal 4 buses above and below

2. Transistor rows
==================

Every device of the schematic is drawn as its m unit devices, each with its
own diffusion, gate and contacts, in the schematic's W and L. Units of one
size are placed side by side in a row, between two dummy units on the body
net. The units of the two halves of a device alternate in A B B A order, so
that A and B share a centroid and see the same neighbours. The native
cascodes have one unit a half and alternate A B, B A. A body tap stripe
fills each gap between two units (note on body taps in the drawn core). The
rows are listed below from the bottom.

.. list-table:: Transistor rows
   :header-rows: 1

   * - Row
     - Devices
     - Units
   * - 1
     - compressor MIN, nfet_01v8 16/4
     - 32
   * - 2
     - expander E, 16/4
     - 40
   * - 3
     - input coupling N1IN, diodes D1 to D3, reference SR, 16/4
     - 22
   * - 4
     - couplings N12, N21, N23, N32, 16/4; reference R2, 20/0.5
     - 17
   * - 5 and 6
     - node sinks S1 to S3 and ST, 12/20
     - 22
   * - 7
     - lag-compensation sinks SL1 to SL3, 12/20
     - 12
   * - 8
     - mirror sinks NC and ND, 12/12; sink cascodes, 12/1.25
     - 38
   * - 9
     - mirror cascodes, 48/3
     - 16
   * - 10
     - native cascodes, nfet_05v0_nvt 10/0.9
     - 10
   * - 11 and 12
     - tuning sources P1 to P3 and PT, pfet_01v8 24/20; their cascodes,
       24/1
     - 28
   * - 13
     - sign-inversion mirrors PA and PB, 10/10; their cascodes, 10/0.62
     - 48

Dummy units are not counted in the table.

3. Capacitor array
==================

Each half has C1 and C3 of 20 units and C2 of 40 units (C2L and C2R in
parallel). The eight columns each hold an upper and a lower segment of 10
units. A node's two segments sit at column c above and column 9 - c below,
so that they are point images about the array centre and the A and B
capacitors of every node share that centre. The assignment is given below.

.. list-table:: Segments of the capacitor array
   :header-rows: 1

   * - Column
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - Upper
     - c2a
     - c2b
     - c1a
     - c3a
     - c3b
     - c1b
     - c2a
     - c2b
   * - Lower
     - c2b
     - c2a
     - c1b
     - c3b
     - c3a
     - c1a
     - c2b
     - c2a

The bottom plates are one metal 3 sheet on vss. Each segment's top plates
join on a metal 4 strap and leave through the dummy row on metal 5 to a
metal 4 bus above or below the array. The dummy units have both plates on
vss.

4. Wiring
=========

Source, drain and gate of each unit rise on metal 1 into the channel above
the row, where a via joins each to the metal 2 track of its net. Tracks that leave the
row end on the net's metal 3 trunk. A vss shield runs between every two
tracks, between every two trunks and between every two capacitor buses,
because coupling between the ladder's nodes raised the distortion (note on
coupling in the drawn core). The ports are labelled on metal 3 at the top
of their trunks.

5. Checks
=========

The checks below come from ``signoff run signoff/faglog_core.toml`` of this
revision, which ends in SIGNOFF PASS. Extraction is of capacitance only.

.. list-table:: Checks of the drawn core
   :header-rows: 1

   * - Check
     - Result
   * - drc (the kit's KLayout deck and Magic's full rules)
     - no error
   * - lvs (Magic extraction, netgen)
     - match
   * - pex, wiring capacitance
     - 19.5 pF in all
   * - area of the bounding box
     - 0.592 mm2
   * - core_feedthrough, mean + 3 sigma of 20 samples (at most 10 %)
     - 7.7 % at tt, 7.1 % at ss_cold, 8.3 % at ff_hot
   * - planted fault fault-mim-unit-half-b
     - caught by lvs

Every ladder node carries 0.77 to 1.25 pF of wiring, the same in both
halves within 1 %. No other net of half A differs from its half B net by
more than 12 fF, and no coupling between a half A net and a half B net is
above 4 fF.

6. Departures
=============

The core is three times the plan's area target of 0.2 mm2. The target needs the
transistor rows under the capacitor array, where the kit's rule capm.10
keeps every unit with its li and metal 1 wholly under one capacitor unit or
in the gaps between units. No row of the specification limits the area.

The extracted core reads about 3.5 % lower in cutoff than its schematic
(note on the cutoff over the corners). Its response peaks about 0.3 dB
more than the schematic's, at 1.6, 1.2 and 1.9 dB above the 100 Hz level
at tt, ss_cold and ff_hot with the floor bias (ac testbench of this
revision). About half of the rise came from the wiring of the
sign-inversion mirror nets in the review's scratch runs (plan review,
finding L2). No row limits the peaking.
