Primitives
==========

This datasheet gives the figures of the gallery instances of the bridge switch, the guard ring, the matched
devices (single device, current mirror and differential pair) and the MIM capacitor array, and the mismatch of the
gallery's current mirrors, differential pairs and MIM capacitors. Unless a row or a section says otherwise, a figure comes from the sign-off run
``signoff run signoff/primitives.toml`` of 2026-12-22 (``make check``), on the layouts that ``make primitives``
built from ``cells/gallery.toml``. The bridge switch and guard ring figures are the same as in the run of
2026-12-21. The extracted figures use Magic's extraction through sign-off, with wire resistance
(``parasitics = "rc"``) for ``bsw_n_driver``, ``bsw_p_driver`` and every mirror and pair, whose figures are
those of the matched-row repair of the same day.

Design current and channel
--------------------------

Every primitive with a device refuses a design current that its fingers cannot conduct at full gate drive at
the fast corner, with an error that names ``current_ma`` and gives the least finger count that carries it. The
estimate is the largest drain current per um of width at |Vgs| = |Vds| = 5.5 V, process ff, over -40 C, 27 C
and 125 C and a set of finger widths, tabulated against L in ``myskyclassdcells/data/channel_current.toml`` by
``python3 -m myskyclassdcells.channel --write``. Every value is the largest at its L or any longer L that the
generator sampled, and all of them came at -40 C.

.. list-table:: Largest drain current (mA/um)
   :header-rows: 1

   * - Device
     - Least L
     - L = 1 um
     - L = 4 um
     - L = 20 um
   * - nfet_g5v0d10v5
     - 0.9524 (0.5 um)
     - 0.6896
     - 0.2597
     - 0.06062
   * - pfet_g5v0d10v5
     - 0.6576 (0.5 um)
     - 0.3275
     - 0.0853
     - 0.0173
   * - nfet_05v0_nvt
     - 0.9253 (0.9 um)
     - 0.8891
     - 0.3771
     - 0.09451

A second simulation of 4 fingers of 2 um of nfet_g5v0d10v5 at L = 0.75 um, ff, 5.5 V and 27 C gave 4.767 mA,
against the table's bound of 6.398 mA. The kit's pfet_g5v0d10v5 model peaks between the generator's widths at
6.8 mA/um (W = 3.05 um, L = 0.5 um) and 0.276 mA/um (W = 2.74 um, L = 2 um) at -40 C, which the table does not
bound, so a pfet current in those regions can be refused although the model would carry it. pytest lists the
case as a miss.

Bridge switch
-------------

The bridge switch is one row of 5 V fingers (nfet_g5v0d10v5 or pfet_g5v0d10v5) with shared source and drain
stripes, a body tie ring with tap columns between finger groups, a gate strap on met1 and met2, and a source
bus below and a drain bus above the row on met3 and met4. Every stripe stacks li1 and met1 to met4 with contact
and via columns at every level. Its strap is sized so that the met3 and met4 run from the row to the bus
carries the stripe current alone, and its licon and mcon columns fill the diffusion between the gates.

.. list-table:: Drawn sizes
   :header-rows: 1

   * - Cell
     - Device
     - W x fingers (um)
     - L (um)
     - Groups
     - Design current (mA)
     - Strap (um)
     - Stripe (um)
     - licon, mcon, via1, via2, via3 columns
     - Bus height (um)
     - Area (um2)
   * - bsw_n_small
     - nfet
     - 10 x 4
     - 0.5
     - 1
     - 4
     - 0.53
     - 0.43
     - 1, 1, 1, 1, 1
     - 1.32
     - 93.6
   * - bsw_p_small
     - pfet
     - 10 x 4
     - 0.5
     - 1
     - 3
     - 0.40
     - 0.30
     - 1, 1, 1, 1, 1
     - 1.00
     - 84.4
   * - bsw_n_driver
     - nfet
     - 50 x 48
     - 0.5
     - 6
     - 200
     - 2.17
     - 2.07
     - 6, 5, 1, 1, 1
     - 52.06
     - 25625
   * - bsw_p_driver
     - pfet
     - 50 x 144
     - 0.5
     - 7
     - 200
     - 0.73
     - 0.63
     - 2, 1, 1, 1, 1
     - 52.06
     - 31265
   * - bsw_n_long_ringed
     - nfet
     - 28.47 x 5
     - 1.89
     - 1
     - 15.97
     - 1.67
     - 0.28
     - 1, 1, 1, 1, 1
     - 4.16
     - 723
   * - bsw_p_long
     - pfet
     - 40 x 12
     - 3
     - 2
     - 40
     - 1.74
     - 0.28
     - 1, 1, 1, 1, 1
     - 10.42
     - 2915
   * - bsw_n_columns
     - nfet
     - 10 x 4
     - 0.5
     - 1
     - 12
     - 1.57
     - 1.47
     - 4, 4, 3, 2, 2
     - 3.13
     - 212

Strap, stripe, columns and bus height are those of the sizing records in ``build/sizing``. The area is the
``area_um2`` figure of the sign-off run.

On-resistance
~~~~~~~~~~~~~

The bench ``benches/switch_ron.sp`` drives the gate fully on (VDD for the NMOS switch, 0 V for the PMOS switch),
holds the body at its source and puts 50 mV across the channel. The limits are the design's 0.9 ohm (NMOS) and
1.0 ohm (PMOS) with 10 % for the switch's own contacts, stripes and buses. Neither is met on the extracted
netlist, and both rows are pending.

.. list-table:: On-resistance (ohm)
   :header-rows: 1

   * - Switch
     - Limit
     - tt, extracted
     - slow_cold, extracted
     - fast_hot, extracted
     - tt, devices only
     - slow_cold, devices only
     - fast_hot, devices only
   * - bsw_n_driver
     - 1.0
     - 1.027
     - 1.036
     - 1.078
     - 0.866
     - 0.875
     - 0.917
   * - bsw_p_driver
     - 1.1
     - 1.128
     - 1.246
     - 1.052
     - 0.875
     - 0.995
     - 0.799

The devices-only values come from ``signoff sim signoff/primitives.toml switch_ron --schematic`` of the same
day. The extraction adds 0.163 ohm to the NMOS switch and 0.253 ohm to the PMOS switch at every corner. An
operating-point analysis of the extracted netlists at slow_cold puts 0.149 ohm and 0.234 ohm of that in the
resistors that Magic places between each finger's terminals and its stripe, and 0.015 ohm and 0.019 ohm in the
metal.

The extracted wiring resistance is the kit's nominal value at every corner, because sign-off extracts one
wiring netlist for all corners, so the extracted columns differ from each other by the devices alone.

This extraction is not physical for these stripes. Sign-off extracts from the GDS, and the kit's input rules
for licon and mcon in Magic's technology file grow and shrink each cut by 0.085 um and 0.095 um, which merges
licon cuts 0.17 um apart and mcon cuts 0.19 um apart into one contact area. Magic's resistance extraction gives
each merged area one node at its centre, so the diffusion is charged at full sheet resistance out to that centre
and li1 carries the stripe current to it. bsw_n_driver's 6 licon and 5 mcon columns a stripe merge in this way.
bsw_p_driver was drawn twice, once with one licon column a stripe and once with two, with nothing else changed,
and extracted at 1.156 ohm and 1.246 ohm at slow_cold (``signoff sim`` on a trial configuration, 2026-12-21),
although adding cuts can only lower a resistance.

The own estimate in ``myskyclassdcells/checks/switch_ron.py`` stands in. It takes the kit's extraction values in
the resistance style of each corner (nominal at tt, high at slow_cold, low at fast_hot). Each finger's current
enters the diffusion along the whole gate edge and meets the licon columns of its stripe in turn. The stripes,
their runs and the buses are taken as evenly fed lines. ``tests/test_switch_ron.py`` adds it to the
devices-only values.

.. list-table:: Own estimate (ohm)
   :header-rows: 1

   * - Switch
     - Wiring, tt
     - Wiring, slow_cold
     - Wiring, fast_hot
     - Total, tt
     - Total, slow_cold
     - Total, fast_hot
   * - bsw_n_driver
     - 0.071
     - 0.101
     - 0.048
     - 0.937
     - 0.976
     - 0.964
   * - bsw_p_driver
     - 0.089
     - 0.125
     - 0.058
     - 0.965
     - 1.120
     - 0.857

The NMOS switch meets its limit at every corner. The PMOS switch misses it at slow_cold, where a licon cut on
p-diffusion is 840 ohm. The metal part of the estimate is 1.7 times (NMOS) and 1.5 times (PMOS) Magic's metal
share.

Current density
~~~~~~~~~~~~~~~

The least margin of each cell in the geometry bench of the sign-off run:

.. list-table::
   :header-rows: 1

   * - Cell
     - Least margin
     - Where
   * - bsw_n_small, bsw_n_small_ringed
     - 1.8 %
     - source stripe run out of the row
   * - bsw_p_small
     - 2.5 %
     - source stripe run out of the row
   * - bsw_n_driver, bsw_p_driver
     - 0.007 %
     - source bus, met3 and met4
   * - bsw_n_long_ringed, bsw_p_long
     - 0.1 %
     - source bus, met3 and met4
   * - bsw_n_columns
     - 0.2 %
     - source bus, met3 and met4

A margin near zero is expected, because each width is the least that the current needs, rounded up to a 10 nm
step.

Guard ring
----------

The guard ring is a closed p-tap ring, or an n-tap ring in a closed n-well ring, with li1 and met1 over the whole
ring and contact strips on every side, around a box centred on the origin. Its width and its cuts are sized from
its current when no width is given. An n-well ring guards the hole of its well, 0.33 um inside the tap's inner
edge.

.. list-table::
   :header-rows: 1

   * - Cell
     - Kind
     - Inner box (um)
     - Current (mA)
     - Width (um)
     - licon, mcon drawn
     - Least margin
     - Area (um2)
   * - ring_ptap
     - p-tap
     - 20 x 10
     - 0.2
     - 0.41
     - 174, 166
     - 63.7 %
     - 238
   * - ring_nwell
     - n-well
     - 20 x 10
     - 0.2
     - 0.41
     - 174, 166
     - 63.7 %
     - 247
   * - ring_nwell_sized
     - n-well
     - 20 x 10
     - 3.203
     - 4.02
     - 1914, 1826
     - 0.2 %
     - 537

All 24 rings of the gallery (three guard rings alone, the body rings of the eight switches and of the eleven
matched cells, and the guard rings of the two ringed switches) are closed under the ring rule in the same run (``open_rings = 0``). The planted fault
``tests/faults/ring_gap.patch`` cuts the left side of ring_ptap's diffusion by 1 um under whole metal, and the
faults check of the run found it through the ``rings`` row.

Matched devices
---------------

The single device (``device``), the current mirror (``current_mirror``) and the differential pair
(``differential_pair``) are drawn by one generator of matched rows. A row is one strip of diffusion holding
fingers of equal W and L, with one or more dummies at each end. Fingers of different devices meet at a shared
source stripe and each device has drain stripes of its own, so a run of one device's fingers between other
devices holds an even number of fingers. A dummy's two stripes and its gate are on the net of the stripe beside
it, so it never conducts. Each row sits in its own hole of the body ring, with a tap bar between rows. Strap
widths, cut counts, track heights and risers are sized from the design currents, and each side of a pair is
sized for the whole tail current.

A matched cell is matched in what it draws as well as in the order of its gates.

* Every device has the same drain diffusion a finger, the dummies' stripes included. A row that would end on one
  device's drain is not drawn, so a pair of one finger a unit takes 4 units, and a mirror takes the least
  multiple of its ratio that meets this as well as its pattern.
* An ABBA row has a dummy in its middle. Each side then has as many fingers whose source stripe is shared with a
  dummy, and so carries the current of one finger, as the other.
* In a row of several devices the source has a met2 track on both sides of the row. Each device's drain track
  lies on one side and its gate track on the other, the sides alternating from device to device, and the gate
  tracks lie beyond the stripe tracks, so that no strap passes a gate contact. A pair's sides see mirrored
  stacks, and a cross-quad is its own mirror image about the line between its rows with A and B exchanged.
* Where a pair has a tail row, each pair row has a second source track beyond its gate tracks on both sides, so
  that no gate track faces the tail's tracks across the tap bar.
* A net with tracks in more than one place has a met3 riser on each side of the rows, and every riser runs the
  whole height of the tracks. On the right the risers of a pair's two sides trade places. Rows are centred on
  the longest, and each net's pin is a label at the middle of its topmost track, so the source current enters
  the cell on its axis.

A row of one device keeps its gates below and its stripes above. A row of several devices whose mirrored stacks
would leave its diffusion out of the taps' reach keeps the same one-sided plan, which its sizing record states
(``one_sided``). No gallery cell does so. A finger is refused where the point of its diffusion farthest from
the tap contacts below and above its hole lies more than 14 um from them. That point is the middle of the hole,
or the edge of the diffusion nearest it where the tracks on one side are tall. The error names ``w`` (``tail_w``
for a tail row) and gives the widest finger that fits, found on the 5 nm grid with the tracks that that width
needs.

A common-centroid arrangement is a palindrome in row-major order, which makes every device's centroid the
centre of rows of equal length. An interdigitated arrangement spreads every device through every row. In each
row the gaps between a device's consecutive units, counted around the row as a ring, differ by at most one unit.
A device with one unit in a row sits in its middle unit, or in a two-row cell in the place mirrored from its one
unit in the other row, and every device has a unit in every row. A row with the same units as the row below is
that row reversed. Of the arrangements that keep this rule, the one whose device centroids lie closest together
is drawn. The pattern check holds the same rule on the layout, reading each row's active fingers in units of the
stated size, and counts every unit that breaks it as a pattern error. ABBA puts half of A's units at each end of
one row around B's, and cross-quad puts A then B in the lower row and B then A in the upper one.

.. list-table:: Gallery instances (d is a dummy; rows bottom up)
   :header-rows: 1

   * - Cell
     - Device
     - Finger W x L (um)
     - Pattern
     - Fingers in each row
     - Design current
     - Area (um2)
   * - dev_n
     - nfet_g5v0d10v5
     - 5 x 1
     - one device
     - dAAAAd
     - 0.5 mA
     - 113
   * - dev_p_min
     - pfet_g5v0d10v5
     - 0.42 x 0.5
     - one device
     - dAd
     - 10 uA
     - 24
   * - dev_n_rows
     - nfet_g5v0d10v5
     - 4 x 0.5
     - one device in two rows
     - dAAAAd, dAAAd
     - 4 mA
     - 845
   * - mirror_n_1to4
     - nfet_g5v0d10v5
     - 4 x 4
     - 1:4 interdigitated
     - dBBBBAABBBBd
     - 5 uA reference
     - 534
   * - mirror_p_1to1_cc
     - pfet_g5v0d10v5
     - 8 x 4
     - 1:1 common-centroid
     - dAABBBBAAd
     - 7.4 uA
     - 665
   * - mirror_n_1to2_cc2
     - nfet_g5v0d10v5
     - 4 x 4
     - 1:2 common-centroid, two rows
     - dBBAABBd, dBBAABBd
     - 7.4 uA reference
     - 745
   * - mirror_n_outputs
     - nfet_g5v0d10v5
     - 2 x 2
     - 2:1:1:2 common-centroid
     - dAADDBBCCAADDDDAACCBBDDAAd
     - 10 uA reference
     - 599
   * - mirror_n_1to1_id
     - nfet_g5v0d10v5
     - 4 x 4
     - 1:1 interdigitated
     - dAABBAABBd
     - 7.4 uA
     - 454
   * - mirror_n_1to1_id2
     - nfet_g5v0d10v5
     - 4 x 4
     - 1:1 interdigitated, two rows
     - dAABBd, dBBAAd
     - 7.4 uA
     - 592
   * - mirror_n_1to3_id
     - nfet_g5v0d10v5
     - 4 x 4
     - 1:3 interdigitated
     - dBBAABBBBBBAABBBBd
     - 5 uA reference
     - 773
   * - mirror_n_1to3_id2
     - nfet_g5v0d10v5
     - 4 x 4
     - 1:3 interdigitated, two rows
     - dBBAABBBBd, dBBBBAABBd
     - 5 uA reference
     - 897
   * - pair_n_abba
     - nfet_g5v0d10v5
     - 5 x 2
     - ABBA
     - dAABBdBBAAd
     - 20 uA tail
     - 322
   * - pair_n_abba_f1
     - nfet_g5v0d10v5
     - 4 x 1
     - ABBA, units of one finger
     - dAABBdBBAAd
     - 10 uA tail
     - 183
   * - pair_n_crossquad
     - nfet_g5v0d10v5, tail L = 4
     - 5 x 2
     - cross-quad over a tail row
     - dTTTTd, dAABBd, dBBAAd
     - 20 uA tail
     - 1159
   * - pair_nvt
     - nfet_05v0_nvt, nfet_g5v0d10v5 tail 4 x 4
     - 5 x 1
     - ABBA over a tail row
     - dTTd, dAABBdBBAAd
     - 10 uA tail
     - 417
   * - pair_opamp
     - nfet_g5v0d10v5
     - 20 x 10
     - cross-quad
     - dAABBd, dBBAAd
     - 20 uA tail
     - 3698

Every cell above passes DRC, LVS and extraction in the sign-off run. In the geometry bench of the same run each
cell has no finger out of its stated order and no row end without a dummy (``pattern_errors = 0``,
``missing_dummies = 0``). The least current-density margin of these cells is 0.4 % (dev_n_rows, a source
stripe's run out of the row) and 1.2 % (dev_n). Those of the mirrors and pairs, at microampere currents, are
719 % and more. dev_n_rows takes 845 um2 for 14 um2 of gates, because its 4 mA needs met2 tracks 5 um high above
each row.

The bench prints the centroid error of every cell of several devices. The ``centroid`` row holds the
common-centroid cells (the common-centroid mirrors and the pairs), whose worst is 0.000 nm. An interdigitated
row is not common-centroid, and its figure is given for comparison.

.. list-table:: Distance between device centroids in the geometry bench (nm)
   :header-rows: 1

   * - Cell
     - Before the repair
     - Now
   * - mirror_n_1to4
     - not printed
     - 0.000
   * - mirror_n_1to1_id
     - 8560 (dAABBd)
     - 8560 (dAABBAABBd)
   * - mirror_n_1to1_id2
     - not printed (dAAd over dBBd)
     - 0.000
   * - mirror_n_1to3_id
     - 5710 (dBBAABBBBd)
     - 5707 (dBBAABBBBBBAABBBBd)
   * - mirror_n_1to3_id2
     - 8050 (dBBAAd over dBBBBd)
     - 0.000
   * - every common-centroid mirror and every pair
     - 0.000
     - 0.000

The figures before the repair are those of the review that opened the repair. In one row an interdigitated
device's centroid stays a unit or less from the other's, because its units are spread evenly from end to end.
In two rows the second row is the first reversed, which puts every centroid at the centre.

Three planted faults show that the pattern rows see what DRC and LVS cannot. ``tests/faults/abba_halves.patch``
draws every ABBA pair as AABB and states that order, so only the centroid differs, and the run's faults check
found it through the ``centroid`` row. ``tests/faults/dummy_dropped.patch`` leaves out the dummies at the right
end of every row and states the shorter rows, and the ``dummies`` row found it. ``tests/faults/gates_swapped.patch``
wires the gates of the first and last active fingers of every row to each other's track, which in a cross-quad
row gives two fingers that no stated device owns, and the ``pattern`` row found it.

Side-to-side symmetry
~~~~~~~~~~~~~~~~~~~~~

The symmetry bench (``myskyclassdcells/checks/symmetry.py``) reads the flat extracted netlist of
``primitives_gallery`` and compares, for every pair, the capacitance of GA and DA to every other net of the
cell with that of GB and DB to the mirrored net. The row ``cap_symmetry`` holds the largest difference to 5 %
of the larger value or 0.5 fF, whichever is larger, at tt. The figures below are the worst comparison of each
cell, as a fraction of its tolerance. Those before the repair come from ``signoff sim signoff/primitives.toml
symmetry --corner tt`` on commit 04ebf8e, and those now from the sign-off run.

.. list-table:: Worst side-to-side capacitance comparison
   :header-rows: 1

   * - Cell
     - Before: nets, A and B (fF)
     - Before
     - Now: nets, A and B (fF)
     - Now
   * - pair_n_abba
     - GA and GB to S, 4.310 and 2.050
     - 4.52
     - GA and GB to S, 2.570 and 2.304
     - 0.53
   * - pair_n_crossquad
     - GA to DB and GB to DA, 1.126 and 0.385
     - 1.48
     - GA and GB to GT, 0.109 and 0.098
     - 0.02
   * - pair_nvt
     - DA and DB to S, 3.021 and 1.389
     - 3.26
     - GA and GB to S, 3.452 and 3.335
     - 0.24
   * - pair_opamp
     - GA to DB and GB to DA, 2.329 and 0.416
     - 3.83
     - equal in every comparison
     - 0.00
   * - pair_n_abba_f1
     - DA and DB to S, 2.570 and 1.380
     - 2.38
     - GA and GB to S, 1.602 and 1.477
     - 0.25

The remaining difference of pair_n_abba is that of the row itself: A's fingers lie beside the end dummies,
whose gates are on S. The planted fault ``tests/faults/tracks_in_order.patch`` stacks every row's tracks as the
generator did before the repair, and the row fails it (4.77 in a trial run of the fault on a copy).

Systematic offset and ratio error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench ``benches/systematic.sp`` runs every mirror and pair of the gallery under the conditions of the
mismatch bench below, without mismatch, on the netlists extracted with wire resistance (``parasitics = "rc"``).
The extracted wiring resistance is the kit's nominal value at every corner. The offset is found by a sweep in
steps of 1 uV. No row holds these figures. Those before the repair come from ``signoff sim
signoff/primitives.toml systematic --corner tt`` on commit 04ebf8e with the bench added, and those now from the
same command on 2026-12-22 after the repair. At slow_cold and fast_hot the offsets lie within 0.03 uV of these,
and the ratio errors within 30 % of them.

.. list-table:: Systematic offset (uV) and ratio error (%) at tt
   :header-rows: 1

   * - Cell
     - Before
     - Now
   * - pair_opamp
     - -49.20
     - 0.66
   * - pair_n_abba
     - -25.52
     - 2.91
   * - pair_n_crossquad
     - -21.38
     - -0.006
   * - pair_nvt
     - -14.27
     - -3.06
   * - pair_n_abba_f1
     - -0.28
     - -2.25
   * - mirror_n_1to4
     - -0.004
     - 0.006
   * - mirror_p_1to1_cc
     - -0.029
     - -0.020
   * - mirror_n_1to2_cc2
     - 0.031
     - 0.030
   * - mirror_n_outputs, D2, D3, D4
     - -0.040, -0.019, -0.006
     - -0.032, -0.021, -0.014
   * - mirror_n_1to1_id
     - 0.015
     - 0.011
   * - mirror_n_1to1_id2
     - 0.130
     - 0.003
   * - mirror_n_1to3_id
     - 0.013
     - 0.019
   * - mirror_n_1to3_id2
     - 0.152
     - 0.013

The cross-quad pairs lost their offset with the source tracks on both sides, the risers on both sides and the
pin on the cell's axis. The ABBA pairs lost most of theirs with the dummy in the middle of the row. Before it,
A's end fingers shared their source stripes with a dummy and so dropped less across them than B's fingers,
which share every source stripe with another finger. pair_n_abba_f1 was drawn before the repair as dABBAd,
whose sources are all shared between A and B, but whose A had four drain stripes to B's one.

Mismatch of mirrors and pairs
-----------------------------

The bench ``benches/mismatch.sp`` runs every current mirror and differential pair of the gallery at its design
current, once for each mismatch sample at tt. Each mirror takes its reference current from an ideal source into
its diode (out of it for mirror_p_1to1_cc), and each output is held at the diode's voltage, so that output
conductance adds no systematic error. mirror_n_outputs has its gate port tied to D1, which makes D1 its diode.
The ratio error is I_out / (ratio x I_ref) - 1, in %. gm/Id of each reference is taken from its diode voltage at
0.5 % below and above its current. Each pair has an ideal 20 uA tail (10 uA for pair_nvt) into S, its tail device
off (GT tied to ST), a common mode of 1.35 V and both drains at VDD/2. The offset is the differential gate voltage
at which both drain currents are equal, found by a sweep in steps of 0.05 mV.

The hand calculation in ``myskyclassdcells/mismatch.py`` takes the threshold mismatch of two devices as
A_VT x sqrt(1/A1 + 1/A2), with A_VT = 8.2 mV um for nfet_g5v0d10v5, 12.0 mV um for pfet_g5v0d10v5 and 6.0 mV um
for nfet_05v0_nvt. The kit has no mismatch coefficient of its own for nfet_05v0_nvt. Its model applies that of
the 1.8 V native device, so the figures of pair_nvt below rest on a borrowed coefficient and are not a measured
property of the device. The kit models no other mismatch for these devices. A pair's offset sigma is that difference at the area of one device, and a mirror's
ratio sigma is gm/Id times it. Gate areas are counted from the fingers of each device in the sizing record.

The limits are 1.3 times the hand value, rounded up to two significant figures, except pair_offset_opamp, whose
0.5 mV is the input pair's share of the offset budget (myskyclassdcells architecture, section Offset). A sigma
from 30 samples scatters about 13 %. The 30-sample figures are those of the sign-off run, on the netlists
extracted with wire resistance, and the 300-sample figures those of ``signoff sim signoff/primitives.toml
mismatch --samples 300`` of the same day on the same layouts. ``tests/test_mismatch.py`` holds each 30-sample
sigma within 30 % of its hand value.

.. list-table:: Sigma of the mirror ratio error (%) and of the pair offset (mV) at tt
   :header-rows: 1

   * - Row
     - Cell
     - gm/Id (1/V)
     - Hand
     - 30 samples
     - Ratio to hand
     - 300 samples
     - Limit
   * - mirror_ratio_n14
     - mirror_n_1to4
     - 8.29
     - 1.34
     - 1.34
     - 1.00
     - 1.42
     - 1.8
   * - mirror_ratio_p11
     - mirror_p_1to1_cc
     - 8.69
     - 1.30
     - 0.92
     - 0.71
     - 1.39
     - 1.7
   * - mirror_ratio_n12
     - mirror_n_1to2_cc2
     - 9.46
     - 1.19
     - 1.29
     - 1.09
     - 1.28
     - 1.6
   * - mirror_ratio_out2
     - mirror_n_outputs, D2
     - 11.09
     - 2.78
     - 4.08
     - 1.47
     - 3.02
     - 3.7
   * - mirror_ratio_out3
     - mirror_n_outputs, D3
     - 11.09
     - 2.78
     - 2.37
     - 0.85
     - 2.85
     - 3.7
   * - mirror_ratio_out4
     - mirror_n_outputs, D4
     - 11.09
     - 2.27
     - 2.08
     - 0.92
     - 2.34
     - 3.0
   * - pair_offset_opamp
     - pair_opamp
     -
     - 0.41
     - 0.484
     - 1.18
     - 0.435
     - 0.5
   * - pair_offset_abba
     - pair_n_abba
     -
     - 1.83
     - 1.90
     - 1.04
     - 1.89
     - 2.4
   * - pair_offset_crossquad
     - pair_n_crossquad
     -
     - 1.83
     - 1.88
     - 1.03
     - 1.92
     - 2.4
   * - pair_offset_nvt
     - pair_nvt
     -
     - 1.90
     - 1.81
     - 0.95
     - 1.90
     - 2.5

mirror_ratio_out2 misses its limit on these 30 samples and is pending. The matched-row repair redrew the cells,
so each fixed seed now gives their extracted devices other draws. The first 30 of the 300 samples are the row's,
and blocks of 30 of the rest give 2.25 % to 3.37 %. pytest lists the row's 30 % case as a miss.
pair_offset_opamp meets its 0.5 mV with 3 % to spare on these 30 samples, although its hand value leaves 18 %.

MIM capacitor array
-------------------

The MIM array places equal units of cap_mim_m3_1 on a regular grid inside one or more complete rings of dummy
units. Each unit is a mimcap plate on a met3 bottom plate that encloses it by 0.2 um, with a centred array of
mimcc cuts under a met4 pad. Capacitor A has the ports TA (met4) and BA (met3), B has TB and BB. The dummies' plates,
the shield and the guard ring are on VSS. The subcircuit lists every unit, dummies included, as its own instance
``XC.. TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=.. l=..``.

Each unit's bottom plate has a met3 tab to the left, which runs under every strap of the channel beside it and
lands on its own strap through via3. Its top plate pad has a met4 tab downwards, which runs over every strap of
the channel below its row and lands on its own strap through via3. The bottom plate straps are met4, one for each
net of the column, and end on one met3 bus for each bottom plate net below the array. The top plate straps are
met3, one for each net of the row, and end on one met4 bus for each top plate net beside the array. A VSS strap
lies at both sides of every channel. Every met3 shape that is not a unit's own plate keeps 1.34 um from every
mimcap, as Magic's rule capm.11 requires. Every unit has the same plate, pad, tabs and mimcc array.

The array sits over a met1 shield that fills the hole of the guard ring and joins the ring's met1, and nothing
else lies under a unit. Met1 ties to the ring without a via, and its sheet resistance (125 mohm/sq in Magic's
extraction rules) is a hundredth of li1's (12.8 ohm/sq), so the shield holds VSS across the whole array. It gives
the bottom plates 40 % of the capacitance that a met2 shield would (34.5 against 86.2 aF/um2 of met3 over it).

.. list-table:: Gallery instances (d is a dummy; rows bottom up)
   :header-rows: 1

   * - Cell
     - Capacitors
     - Unit (um)
     - Grid
     - Design current
     - mimcc, tabs, straps and buses
     - Outer size (um)
     - Area (um2)
   * - mim_ramp
     - A, 16 units
     - 22.2 x 22.2
     - dddddd, dAAAAd, dAAAAd, dAAAAd, dAAAAd, dddddd
     - 20 uA
     - 1 cut, 0.38 um
     - 160.6 x 165.1
     - 26654
   * - mim_integrator
     - A and B, 20 units each
     - 22.2 x 22.2
     - dddddddddd, dABABABABd, dBABABABAd, dABABBABAd, dABABABABd, dBABABABAd, dddddddddd
     - 20 uA each
     - 1 cut, 0.38 um
     - 272.7 x 198.2
     - 54237

Unless a table says otherwise, the figures of this section come from the trial sign-off run ``signoff run
build/trial/mim/full.toml`` of 2026-12-22, which includes the locked limits, lists every gallery cell and
``primitives_gallery`` and runs the geometry bench and the ratio bench, on the layouts that ``make primitives``
built from ``cells/gallery.toml``. Both cells and ``primitives_gallery`` with them pass DRC, LVS and extraction
there. The area is the ``area_um2`` figure of that run, and the sizes are those of the sizing records. At 20 uA
every width is the least that Magic's rules and one via3 cut allow, and the ring is the least p-tap ring. In the
geometry bench of the same run both arrays have no unit out of the stated grid and no outer place without a dummy,
their centroid error is 0.000 nm, and their rings are closed. The least current-density margins are 2612 %
(mim_ramp) and 3290 % (mim_integrator), both at the one via3 cut where a strap lands on its bus.

Capacitance
~~~~~~~~~~~

The bench ``benches/mim_capacitance.sp`` drives the top plates with 1 V of AC at 100 kHz on VDD/2 and takes each
capacitor's capacitance from the AC current of its bottom plate, on the extracted cells. The figures come from
``signoff sim build/trial/mim/sim.toml mim_capacitance`` of 2026-12-22. The hand value is the units' area and
perimeter capacitance from camimc and cpmimc of the kit's resistor and capacitor corner files, with the drawn
side less 0.025 um (m3_dw) plus the corner's tol_m3. ``tests/test_mim.py`` holds every figure within 1 % of its
hand value and in the order of the corners.

.. list-table:: Capacitance between the plates (pF)
   :header-rows: 1

   * - Corner
     - mim_ramp
     - Hand
     - mim_integrator, A and B
     - Hand
   * - tt
     - 16.017
     - 16.005
     - 20.023
     - 20.006
   * - slow_cold (capacitors high)
     - 18.007
     - 17.977
     - 22.511
     - 22.471
   * - fast_hot (capacitors low)
     - 14.138
     - 14.089
     - 17.675
     - 17.611

Sign-off simulates the kit's continuous models, whose unit is 2.0 fF/um2 over the drawn side plus 0.15 um at tt
and has no perimeter term. At tt this gives 999.0 fF a unit, and the extracted wiring between the plates of a
capacitor adds 32.0 fF (mim_ramp) and 40.8 fF (each capacitor of mim_integrator), which together make the
figures above. ``signoff extract build/trial/mim/sim.toml`` of the same day gave the other extracted
capacitances of mim_integrator as 694 fF and 705 fF from BB and BA to VSS, 206 fF and 196 fF from TA and TB to
VSS, 184 fF between BA and BB, 142 fF between TA and TB and 1.86 fF from each top plate to the other capacitor's
bottom plate. A trial build of the same day without the VSS strap at the far side of every channel extracted
(``signoff extract`` on a trial configuration) at 40.7 fF between TA and BA and 59.0 fF between TB and BB, because
each plate strap then had the other capacitor's units on one side.

Ratio error
~~~~~~~~~~~

The bench ``benches/mim_ratio.sp`` drives TA and TB together and prints C_A / C_B - 1 in % from the AC currents of
BA and BB on the extracted mim_integrator, one mismatch sample a run. Without mismatch it prints 0 at tt,
slow_cold and fast_hot (``signoff sim build/trial/mim/sim.toml mim_ratio --samples 0``).

The hand calculation in ``myskyclassdcells/mismatch.py`` takes the mismatch term of the kit's model of
cap_mim_m3_1, which varies each unit by 2.8 % um over the square root of its area (w - 0.025 um by
l - 0.025 um), independently from unit to unit. For 20 units a capacitor that is 0.1263 % a unit and 0.0399 % for
the ratio, and the row ``mim_ratio_pair`` holds 1.3 times it, 0.052 %.

.. list-table:: Sigma of the ratio error of mim_integrator at tt (%)
   :header-rows: 1

   * - Hand, kit's model
     - Limit
     - 30 samples
     - 300 samples
     - Hand, continuous models
   * - 0.0399
     - 0.052
     - 0.00852
     - 0.00684
     - 0.00665

The 30-sample figure is that of the trial sign-off run, and the 300-sample figure that of ``signoff sim
build/trial/mim/sim.toml mim_ratio --samples 300 --corner tt`` of the same day, whose blocks of 30 give 0.00468 %
to 0.00852 %. Both lie far below the hand value, because sign-off simulates the kit's continuous models, whose
term is 0.47 % um over the square root of the unit's area (w + 0.15 um by l + 0.15 um). That term gives the last
column, which the 300 samples meet within 3 %. The row therefore passes any sigma up to 7.6 times the simulated
one. It is listed in ``signoff/pending``, and pytest lists the comparison with the kit's model as xfailed.
