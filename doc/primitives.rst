Primitives
==========

Every primitive is drawn by the library from a few parameters and a design current, and sizes its wires, cuts and
rings for that current. doc/usage.rst lists the parameters of each primitive and the cells of the gallery. Unless a
table or a paragraph names another run, a figure of this page comes from ``signoff run signoff/primitives.toml`` of
2026-12-23 on the cells of commit 0f71900, on the layouts that ``make primitives`` built from
``cells/gallery.toml``, extracted by Magic through sign-off, with wire resistance (``parasitics = "rc"``) for
``bsw_n_driver``, ``bsw_p_driver``, every mirror and pair and both ladders.

Design current and channel
--------------------------

Every primitive with a device refuses a design current that its fingers cannot conduct at full gate drive at the
fast corner. The estimate is the largest drain current per um of width at a gate-source and drain-source voltage of
5.5 V in magnitude, process ff, over -40 C, 27 C and 125 C, finger widths from 0.42 um to 100 um and lengths sampled
from the device's least L to 20 um. ``python3 -m myskyclassdcells.channel_table --write`` runs these simulations in
``build/channel_run`` and writes ``myskyclassdcells/data/channel_current.toml``, where each tabulated value is the
largest found at its L or at any longer L. A finger takes the value at the greatest tabulated L that is not above
its own L.

A primitive that takes a device and a design current raises an error that names ``current_ma`` when the current
is more than its fingers conduct at that value, and the message gives the least ``fingers`` (or ``tail_fingers``
for the tail of a pair) that carries it. A mirror's device carries its share of the ratio, and each side of a pair
carries the whole tail current. A pair that is given no ``units`` is offered the least finger count that carries
the current at the unit count which that finger count takes.

The table gives values of the committed file, as its generator wrote them. Every value there was found at -40 C.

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

The kit's pfet_g5v0d10v5 conducts more at some longer lengths than at 0.5 um, so its value at the least L is the one
that the file records at L = 0.79 um (``largest_at_l_um``). ``tests/test_channel.py`` simulates 4 fingers of 2 um of
nfet_g5v0d10v5 at L = 0.75 um, ff, 5.5 V and 27 C, between two tabulated lengths, and holds the table's bound to at
least the simulated current and at most 1.5 times it. The same file simulates the pfet model at two points between
the generator's widths, both at -40 C, where it conducts 10.3 times the table's bound (W = 3.05 um, L = 0.5 um) and
1.59 times it (W = 2.74 um, L = 2 um) in ``python3 -m pytest --runxfail`` of that case on 2026-12-23 on commit
0f71900. The table does not bound them, so a pfet current in those regions can be refused although the model would
carry it. pytest lists the case as xfailed.

Geometry bench
--------------

Four invariants of every generated instance are checked on the GDS by the library's own code in
``myskyclassdcells/checks``, with KLayout's Python module. The geometry bench (``python3 -m
myskyclassdcells.checks.geometry_bench``) runs all four on every gallery cell as placed in ``primitives_gallery``, and
prints ``pattern_errors``, ``centroid_error_nm``, ``missing_dummies``, ``open_rings``, ``em_margin_pct`` and
``resistor_error_pct``, which sign-off holds to the rows ``pattern``, ``centroid``, ``dummies``, ``rings``,
``current_density`` and ``resistors``. The resistor check is described with the resistors (Resistor sizes).

The ring rule takes each ring that a cell's sizing record lists, with its kind, its outer edge and the boxes that
it guards. The tap diffusion under its implant that overlaps the ring's outer box, less what lies inside a guarded
box, must be exactly one polygon with one hole for each guarded box, and each box must lie in its own hole. For an
n-well ring the n-well must meet the same rule. The body ring of a bridge switch holds each finger group in its
own hole between the tap columns.

The density check follows each terminal's current on the connectivity that KLayout extracts from the GDS. Gates
are found as poly over diffusion. Gates with one gate net between the same two nets form a device, and a device
with a net that no other device touches carries that net's design current, shared among its gates by width. A
gate with one net on both sides is a dummy and carries nothing. The gates of a device without a net of its own
share the terminal's current by width. A source or drain stripe carries the current of the gates beside it, at
most the terminal's current, through its licon, mcon and via columns, its stacked straps over the diffusion, the
run of the straps out of the row, and the cuts where the run lands on the next wiring layer up. Beyond each edge of
a row, up to the next row of diffusion, the wires of the terminal (met1 and above, because li1 is only a landing)
carry along the row the current of the stripes that leave the row there, and the cuts between those layers carry
it too. Where a cell has rows above one another, the wires of a terminal that pass beside a row carry the current
of the stripes that leave rows on the far side from the terminal's pin. Only wires that run the row's whole height
count there, as one piece or as pieces on adjacent layers joined by cuts, so a strap whose end overhangs the
diffusion carries nothing past the row.

Every node of a resistor chain, with a pin or without, carries the chain's design current through the licon and
mcon of each resistor head that it touches, its met1, the via1 where that met1 meets a met2 track, and the track.
Resistor bodies under the kit's poly.res (66/13) and diff.res (65/13) markers conduct nothing in this connectivity,
so the two heads of a body are two nets. A tie terminal (a ring or a body tie) carries its whole current through
the licon and mcon of each tap, the stacked li1 and met1 over it, and every wire between taps, measured across the
direction from one tap to the next. The margin of each item is its capacity at the limits of
``myskyclassdcells/data/current_limits.toml`` over its current, and ``em_margin_pct`` is the least margin of all
items of all cells. A terminal without a design current, a pin without a net, a layer without a limit, a stripe
that is not a rectangle or that has no path out of the row, and an unreadable GDS, sizing record, limits file or
LEF stop the bench with an error and print no figure. The bench also compares the gates that it found with the
devices of the extracted netlist of ``primitives_gallery``, count and width, n and p apart.

The pattern check reads every cell whose sizing record states a pattern of matched devices. It finds each gate as
poly over diffusion, takes the nets of its gate and of the diffusion on both sides, and assigns it to the stated
device whose gate, drain and source nets those are. A gate with one net on both sides cannot conduct and is a
dummy. Gates on one diffusion polygon form a row, rows are read bottom up and fingers left to right, and every
finger whose device differs from the stated order counts as a pattern error, as does every finger that one list
holds and the other lacks. Each row end whose finger is not a dummy counts as a missing dummy. In an interdigitated
cell each row's active fingers are read in units of the size that the sizing record states, and every unit that
breaks the interdigitated rule (Matched devices), or that holds fingers of more than one device, counts as a
pattern error too. In every cell of several devices the centroid of each device is the area-weighted centre of its
gates, and the centroid error is the largest distance between two of them. The bench prints each cell's centroid
error, marking those of interdigitated cells as not held, and ``centroid_error_nm`` of the worst common-centroid
cell (the common-centroid mirrors, the pairs, a resistor pair whose record states ``centroid_held`` and every MIM
array), together with ``pattern_errors`` and ``missing_dummies`` summed over all cells. A device with no finger
found, and an interdigitated record without its unit size, stop the bench with an error.

A MIM array is measured from its GDS in the same way. The capm layer (89/44) is a conductor of its own, and a via3
cut over capm joins it to met4 and not to met3. The pattern check takes every capm rectangle as a unit, with the
net of its top plate and the net of the met3 under it, and assigns it to the stated capacitor whose plate ports
those are, or to the dummies where both plates are on one net. Units are read on the grid of their centres, rows
bottom up and columns left to right. Every place whose unit differs from the stated grid, or that one grid has and
the other lacks, is a pattern error, and every place of the outer ring that holds no dummy is a missing dummy. The
centroid of each capacitor is the area-weighted centre of its units, and the centroid error is the largest
distance between two of the capacitors' centroids and the centre of the array. The density check follows each
plate's current from its pin through its wires and cuts to the units, which draw it in proportion to their area.
The wires and cut groups of a plate must form a tree from the pin, every cut group (via3 or mimcc) carries what
flows beyond it, and every wire carries what flows through it over its narrowest width. The wires above met1 of a
tie that holds only dummy units carry no current. A unit that is not a rectangle, a unit without one top and one
bottom plate net, a plate without a pin or a design current, plate wires that form a loop or a layer below met3 on
a plate, and a record without its grid stop the bench with an error.

Bridge switch
-------------

The bridge switch is one row of 5 V fingers (nfet_g5v0d10v5 or pfet_g5v0d10v5) with shared source and drain
stripes, a body tie ring with tap columns between finger groups, a gate strap on met1 and met2, and a source
bus below and a drain bus above the row on met3 and met4. Every stripe stacks li1 and met1 to met4 with contact
and via columns at every level. Its strap is sized so that the met3 and met4 run from the row to the bus
carries the stripe current alone, and its licon and mcon columns fill the diffusion between the gates.

The number of columns at each level, the strap width and the diffusion width between gates are computed from the
design current, so a stripe that one column of cuts cannot feed gets as many columns as it needs. Stacked layers
are taken to share a stripe's current in proportion to their sheet conductance, and every via level is taken to
carry the whole stripe current. Beyond the diffusion only the met3 and met4 run to the bus carries the stripe
current, and the strap is sized for that run. The licon and mcon columns fill the stripe because the contacts
(185 ohm a cut on n-diffusion and 585 ohm on p-diffusion in the kit's extraction rules) and the diffusion between
them and the gate set most of the layout's share of the on-resistance. The buses are sized for the whole design
current flowing to one end. The body ring, the guard ring and the bridge between them are sized for the body
current in the same way, with the cut count of the ring's contact arrays checked as well as its width.

The current limits are in ``myskyclassdcells/data/current_limits.toml``. Metal and via limits are read at run time
from the kit's technology LEF (sky130_fd_sc_hd__nom.tlef), licon and li1 limits are stated in that file with their
reasoning, and every limit is derated from 90 C to 125 C. The sizing of each built instance is written to
``build/sizing``.

Fingers are split into groups with a tap column between groups, so that no diffusion lies more than 15 um from a
tap (latch-up rules LU.2 and LU.3 of Magic's deck). A finger up to 26.7 um wide is within that distance of the
ring above and below it, whatever the row length. A wider finger whose source and drain columns would place
diffusion out of reach of any tap is refused, and the error gives the finger count that the current needs.

At long channels the strap is wider than the diffusion it sits on and reaches past the end of the row. The space
from the row end to the body ring and to each tap column is therefore taken from the strap width and the
wide-metal spacing of met1 (met1.3b), not from a fixed distance.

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
1.0 ohm (PMOS) with 10 % for the switch's own contacts, stripes and buses. Neither row is met on the extracted
netlist, and both are pending.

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

The devices-only values come from ``signoff sim signoff/primitives.toml switch_ron --schematic --corner
tt,slow_cold,fast_hot`` of 2026-12-23 on the cells of commit 0f71900. The extraction adds 0.160 to 0.162 ohm to the
NMOS switch and 0.252 to 0.253 ohm to the PMOS switch.

The extracted wiring resistance is the kit's nominal value at every corner, because sign-off extracts one
wiring netlist for all corners, so the extracted columns differ from each other by the devices alone.

This extraction is not physical for these stripes. Sign-off extracts from the GDS, and the kit's input rules
for licon and mcon in Magic's technology file grow and shrink each cut by 0.085 um and 0.095 um, which merges
licon cuts 0.17 um apart and mcon cuts 0.19 um apart into one contact area. Magic's resistance extraction gives
each merged area one node at its centre, so the diffusion is charged at full sheet resistance out to that centre
and li1 carries the stripe current to it. bsw_n_driver's 6 licon and 5 mcon columns a stripe and bsw_p_driver's
2 licon columns a stripe merge in this way, so the extracted figures charge the diffusion more than the drawn cuts
do.

The own estimate in ``myskyclassdcells/checks/switch_ron.py`` stands in. It takes the kit's extraction values in
the resistance style of each corner (nominal at tt, high at slow_cold, low at fast_hot). Each finger's current
enters the diffusion along the whole gate edge and meets the licon columns of its stripe in turn. The stripes,
their runs and the buses are taken as evenly fed lines. ``tests/test_switch_ron.py`` adds it to the
devices-only values. The table gives the estimate on the sizing records of commit 0f71900 and its sum with the
devices-only values above.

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
p-diffusion is 840 ohm, and pytest lists that case as xfailed.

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
   * - bsw_n_driver
     - 0.007 %
     - source bus, met3 and met4
   * - bsw_p_driver
     - 0.0 % (printed to one decimal)
     - source bus, met3 and met4
   * - bsw_n_long_ringed, bsw_p_long
     - 0.1 %
     - source bus, met3 and met4
   * - bsw_n_columns
     - 0.2 %
     - source bus, met3 and met4

bsw_n_driver's margin is ``em_margin_pct``, the least of the gallery. A margin near zero is expected, because
each width is the least that the current needs, rounded up to a 10 nm step.

Guard ring
----------

The guard ring is a closed p-tap ring, or an n-tap ring in a closed n-well ring, with li1 and met1 over the whole
ring and contact strips on every side, around a box centred on the origin. Its width and its cuts are sized from
its current when no width is given. An n-well ring guards the hole of its well, 0.33 um inside the tap's inner
edge.

The inner box must be at least 0.57 um on each side for a p-tap ring and 2.66 um for an n-well ring, whose hole
must keep the 2.0 um spacing of high-voltage n-well (nwell.8).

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

All 45 rings that the sizing records of the gallery list are closed under the ring rule (``open_rings = 0``). The
planted fault ``tests/faults/ring_gap.patch`` cuts the left side of ring_ptap's diffusion by 1 um under whole
metal, and the faults check of the run found it through the ``rings`` row (1 open ring).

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
  device's drain is not drawn. A mirror that is given no ``units`` takes the least multiple of its ratio that
  its pattern realises in this way, placing units in adjacent pairs where single units cannot share a source. A
  pair that is given no ``units`` takes 2, or 4 where an odd number of fingers at each end of an ABBA row would
  end it on A's drain (so a pair of one finger a unit takes 4 units), and a given ``units`` that ends a row so is
  refused with an error that names ``fingers``.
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

In a row of one device the gates are contacted below the row onto a met2 track, and the source and drain stripes
have met1 straps up to met2 tracks above it. A row of several devices whose mirrored stacks
would leave its diffusion out of the taps' reach keeps the same one-sided plan, which its sizing record states
(``one_sided``). No gallery cell does so. A finger is refused where the point of its diffusion farthest from
the tap contacts below and above its hole lies more than 14 um from them. That point is the middle of the hole,
or the edge of the diffusion nearest it where the tracks on one side are tall. The error names ``w`` (``tail_w``
for a tail row that is given one) and gives the widest finger that fits, found on the 5 nm grid with the tracks
that that width needs, the least over all rows whose width that parameter sets. An n-channel row lies far enough
above the tap below it that the thick oxide which Magic draws around both, widened to 0.84 um where they are
narrower, keeps the 0.7 um spacing of hvi.2a, which moves a row of 0.42 um or 0.425 um fingers up by 5 nm. The
nfet_05v0_nvt pair takes an nfet_g5v0d10v5 tail.

A common-centroid arrangement is a palindrome in row-major order, which makes every device's centroid the centre of
rows of equal length. An interdigitated arrangement spreads every device through every row. In each row the gaps
between a device's consecutive units, counted around the row as a ring, differ by at most one unit. A device with
one unit in a row sits in its middle unit, which needs an odd number of units, or in a two-row cell in the place
mirrored from its one unit in the other row, and every device has a unit in every row. A row with the same units as
the row below is that row reversed, which puts every device's centroid at the centre of the two rows. Of the
arrangements that keep this rule, the one whose device centroids lie closest together is drawn, and a mirror given
no ``units`` takes the least multiple of its ratio at which one exists. The pattern check holds the same rule on the
layout, reading each row's active fingers in units of the stated size, and counts every unit that breaks it as a
pattern error. ABBA puts half of A's units at each end of one row around B's, and cross-quad puts A then B in the
lower row and B then A in the upper one.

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
     - Distance
   * - mirror_n_1to4
     - 0.000
   * - mirror_n_1to1_id
     - 8560
   * - mirror_n_1to1_id2
     - 0.000
   * - mirror_n_1to3_id
     - 5707
   * - mirror_n_1to3_id2
     - 0.000
   * - every common-centroid mirror and every pair
     - 0.000

In one row an interdigitated device's centroid stays a unit or less from the other's, because its units are spread
evenly from end to end. In two rows the second row is the first reversed, which puts every centroid at the centre.

Three planted faults show that the pattern rows see what DRC and LVS cannot. ``tests/faults/abba_halves.patch``
draws every ABBA pair as AABB and states that order, so only the centroid differs, and the run's faults check
found it through the ``centroid`` row (11400 nm). ``tests/faults/dummy_dropped.patch`` leaves out the dummies at the
right end of every row and states the shorter rows, and the ``dummies`` row found it (36 row ends).
``tests/faults/gates_swapped.patch`` wires the gates of the first and last active fingers of every row to each
other's track, which in a cross-quad row gives two fingers that no stated device owns, and the ``pattern`` row found
it (22 pattern errors).

Side-to-side symmetry
~~~~~~~~~~~~~~~~~~~~~

The symmetry bench (``python3 -m myskyclassdcells.checks.symmetry``) compares the two sides of every differential
pair of the gallery on the flat extracted netlist of ``primitives_gallery``. Side A is GA and DA, and side B is GB
and DB. The mirror image of a net exchanges GA with GB and DA with DB and keeps every other net, including the body,
which is VSS for a pair in a p-tap ring. The capacitance between two nets is the sum of every capacitor between
them, in either order of its nodes. For GA and DA the capacitance to each other net of the cell is compared with
the capacitance between the mirror images of the two nets, except where the mirror image is the same two nets (GA
with GB, DA with DB). The tolerance of a comparison is 5 % of the larger value or 0.5 fF, whichever is larger. The
bench prints the worst comparison of each cell and ``cap_asymmetry``, the largest difference over its tolerance,
which the row ``cap_symmetry`` holds to at most 1 at tt. A netlist that cannot be read, a line that cannot be
parsed, a gallery without a differential pair, a pair net that is on no element of the netlist, a pair without a
capacitor on GA, GB, DA or DB and a missing sizing record stop the bench with an error and print no figure.
``tests/test_symmetry.py`` also extracts one met2 track over field with Magic and compares it with the kit's area
and perimeter capacitance of metal2.

The table gives the worst comparison of each pair cell in the run, as a fraction of its tolerance.

.. list-table:: Worst side-to-side capacitance comparison
   :header-rows: 1

   * - Cell
     - Nets, A and B (fF)
     - Over the tolerance
   * - pair_n_abba
     - GA and GB to S, 2.570 and 2.304
     - 0.53
   * - pair_n_crossquad
     - GA and GB to GT, 0.109 and 0.098
     - 0.02
   * - pair_nvt
     - GA and GB to S, 3.452 and 3.335
     - 0.24
   * - pair_opamp
     - GA to DA and GB to DB, 11.986 and 11.986
     - 0.00
   * - pair_n_abba_f1
     - GA and GB to S, 1.602 and 1.477
     - 0.25

The remaining difference of pair_n_abba is that of the row itself: A's fingers lie beside the end dummies, whose
gates are on S. The planted fault ``tests/faults/tracks_in_order.patch`` stacks the tracks of every row with all
gate tracks below the row and all source and drain tracks above it, so that the second device of a pair gets the
farther tracks, and the faults check of the run found it through the ``cap_symmetry`` row (4.768).

Systematic offset and ratio error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench ``benches/systematic.sp`` runs every mirror and pair of the gallery under the conditions of the
mismatch bench below, without mismatch, on the netlists extracted with wire resistance (``parasitics = "rc"``).
The extracted wiring resistance is the kit's nominal value at every corner. The offset is found by a sweep in
steps of 1 uV. No row holds these figures, so the sign-off run does not simulate the bench. They come from
``signoff sim signoff/primitives.toml systematic --corner tt,slow_cold,fast_hot`` of 2026-12-23 on the cells of
commit 0f71900. At slow_cold and fast_hot the offsets lie within 0.02 uV of those at tt, and the ratio errors
within 23 % of them.

.. list-table:: Systematic offset (uV) and ratio error (%) at tt
   :header-rows: 1

   * - Cell
     - Offset or ratio error
   * - pair_opamp
     - 0.66
   * - pair_n_abba
     - 2.91
   * - pair_n_crossquad
     - -0.006
   * - pair_nvt
     - -3.06
   * - pair_n_abba_f1
     - -2.25
   * - mirror_n_1to4
     - 0.006
   * - mirror_p_1to1_cc
     - -0.020
   * - mirror_n_1to2_cc2
     - 0.030
   * - mirror_n_outputs, D2, D3, D4
     - -0.032, -0.021, -0.014
   * - mirror_n_1to1_id
     - 0.011
   * - mirror_n_1to1_id2
     - 0.003
   * - mirror_n_1to3_id
     - 0.019
   * - mirror_n_1to3_id2
     - 0.013

The cross-quad pairs have the least offset, because their source tracks and risers lie on both sides of the rows
and the pin lies on the cell's axis. In an ABBA row the dummy in the middle gives each side as many fingers whose
source stripe is shared with a dummy as the other.

Mismatch of mirrors and pairs
-----------------------------

The bench ``benches/mismatch.sp`` runs every current mirror and differential pair of the gallery at its design
current, once for each mismatch sample at tt. Each mirror takes its reference current from an ideal source into
its diode (out of it for mirror_p_1to1_cc), and each output is held at the diode's voltage, so that output
conductance adds no systematic error. mirror_n_outputs has its gate port tied to D1, which makes D1 its diode.
The ratio error is I_out / (ratio x I_ref) - 1, in %. gm/Id of each reference is taken from its diode voltage at
0.5 % below and above its current. Each pair has an ideal 20 uA tail (10 uA for pair_nvt) into S, its tail device
off (GT tied to ST), a common mode of 1.35 V and both drains at VDD/2. The offset is the differential gate voltage
at which both drain currents are equal, interpolated linearly within a sweep in steps of 0.5 mV. On one sample a
step of 0.05 mV gave the same four offsets within 2e-6 mV.

The hand calculation in ``myskyclassdcells/mismatch.py`` takes the threshold mismatch of two devices as A_VT x
sqrt(1/A1 + 1/A2), with A_VT = 8.2 mV um for nfet_g5v0d10v5, 12.0 mV um for pfet_g5v0d10v5 and 6.0 mV um for
nfet_05v0_nvt. The kit has no mismatch coefficient of its own for nfet_05v0_nvt. Its model applies that of the 1.8 V
native device, so the figures of pair_nvt below rest on a borrowed coefficient and are not a measured property of
the device. The kit models no other mismatch for these devices. A pair's offset sigma is that difference at the area
of one device, and a mirror's ratio sigma is gm/Id times it. Gate areas are counted from the fingers of each device
in the sizing record.

The limits are 1.3 times the hand value, rounded up to two significant figures, except pair_offset_opamp, whose 0.5
mV is the input pair's share of the offset budget (myskyclassdcells architecture, section Offset). Every sigma row
of the gallery takes 300 samples, so that the sigma's own scatter, 1/sqrt(2 (N - 1)), is 4.1 % and a row within 1.3
times its hand value is not decided by the draw. At 30 samples it is 13 %. The 300-sample figures are the rows' own,
on the netlists extracted with wire resistance. The column of 30 samples gives the sigma of the first 30 of the same
300 samples, computed from the figures that each sample printed in the run. For mirror_ratio_out2 it is 4.08 %, 1.47
times its hand value and over the row's 3.7 %, and its ten blocks of 30 give 2.25 % to 4.08 %. gm/Id varies by less
than 0.2 % from sample to sample, and the table gives that of the first sample. ``tests/test_mismatch.py`` holds
each 300-sample sigma within 30 % of its hand value.

.. list-table:: Sigma of the mirror ratio error (%) and of the pair offset (mV) at tt
   :header-rows: 1

   * - Row
     - Cell
     - gm/Id (1/V)
     - Hand
     - 300 samples
     - Ratio to hand
     - First 30 samples
     - Limit
   * - mirror_ratio_n14
     - mirror_n_1to4
     - 8.29
     - 1.34
     - 1.42
     - 1.06
     - 1.34
     - 1.8
   * - mirror_ratio_p11
     - mirror_p_1to1_cc
     - 8.69
     - 1.30
     - 1.39
     - 1.07
     - 0.92
     - 1.7
   * - mirror_ratio_n12
     - mirror_n_1to2_cc2
     - 9.46
     - 1.19
     - 1.28
     - 1.08
     - 1.29
     - 1.6
   * - mirror_ratio_out2
     - mirror_n_outputs, D2
     - 11.09
     - 2.78
     - 3.02
     - 1.09
     - 4.08
     - 3.7
   * - mirror_ratio_out3
     - mirror_n_outputs, D3
     - 11.09
     - 2.78
     - 2.85
     - 1.02
     - 2.37
     - 3.7
   * - mirror_ratio_out4
     - mirror_n_outputs, D4
     - 11.09
     - 2.27
     - 2.34
     - 1.03
     - 2.08
     - 3.0
   * - pair_offset_opamp
     - pair_opamp
     -
     - 0.41
     - 0.435
     - 1.06
     - 0.484
     - 0.5
   * - pair_offset_abba
     - pair_n_abba
     -
     - 1.83
     - 1.89
     - 1.03
     - 1.90
     - 2.4
   * - pair_offset_crossquad
     - pair_n_crossquad
     -
     - 1.83
     - 1.92
     - 1.05
     - 1.88
     - 2.4
   * - pair_offset_nvt
     - pair_nvt
     -
     - 1.90
     - 1.90
     - 1.00
     - 1.81
     - 2.5

Every row meets its limit on its 300 samples. pair_offset_opamp meets its 0.5 mV with 13 % to spare, and its hand
value leaves 18 %.

Sizing
------

``myskyclassdcells/budget.py`` holds the driver's sizing equations as one function each, in SI units. Every function
refuses a missing, non-positive or non-finite input with ``SizingError``. The corner factors are computed in
``myskyclassdcells/corner_factors.py`` from the kit's model files as ``myskyclassdcells/modelfiles.py`` reads them.
The figures below come from ``python3 -m myskyclassdcells.budget`` of 2026-12-23 on commit d49ce41, which reads the
corners and the lowest carrier frequency from ``signoff/classd.limits.toml`` and prints its figures at each corner as
``name = value`` lines, unless a paragraph names another run. The carrier and the ramp slope are those of the
trimmed R1 C_ramp (3.904 us) at each corner's supply. The paper is "Audio Power Amplifier Solutions for New
Wireless Phones", and the thesis is "Study, Modeling and Realization of an Audio Class-D Power Amplifier in 0.18 um
CMOS Technology".

.. list-table:: Equations
   :header-rows: 1

   * - Quantity
     - Equation
     - Source
   * - ramp slope
     - VDD/(2 R1 C_ramp)
     - the paper, section 3, equation (4)
   * - carrier frequency
     - I/(2 (VDD/5) C_ramp), which is 1.25/(R1 C_ramp) for I = VDD/(2 R1)
     - the ramp slope and the thresholds 0.4 VDD and 0.6 VDD
   * - carrier slope
     - 2 (VDD/5) f = 4 Vtr f with Vtr = VDD/10
     - the paper, section 2.2, equation (1)
   * - integrator ripple slope
     - (VDD/(2 Rfb) + vin/Rin)/C_int on each side
     - the paper, section 2.2, equation (2), with the virtual ground at VDD/2
   * - stability bound
     - ripple slope at full-scale input, (Rfb/Rin) vin = VDD, at most the carrier slope, so Rfb C_int at least
       3.75/f
     - the paper, section 2.2, equation (3)
   * - precharge settling
     - T_min = 2 R2 C ln 20, highest clock 1/T_min
     - the paper, section 3, equation (7), recomputed
   * - corner factor of an RC product
     - process factor of R and of C times 1 + tc1 dT + tc2 dT^2 of the resistor body, dT from the model's tnom
     - the kit's ngspice models
   * - loop unity gain
     - 5/(2 pi Rfb C_int), at most f_c/pi
     - the thesis, section 2.2.3, equations (2.12) to (2.14)
   * - dead-time distortion
     - odd harmonics n f0 within 20 kHz of a square error of 2 VDD td fsw, each 4 E/(pi n) divided by
       1 + f_UG/(n f0), over the fundamental's peak at the output power into 32 ohm
     - the thesis, section 2.1.5

The paper's own R2 = 23.4 kohm and C = 25 pF give by hand T_min = 3.505 us and at most 285.3 kHz, not its printed
1.725 us and 580 kHz. The driver's oscillator has no precharged capacitor, so the bound applies only to a
precharge or reset path that is added.

Corner factors
~~~~~~~~~~~~~~

The factors are read at run time from the kit's ngspice models (``libs.tech/ngspice`` and the device files in
``libs.ref/sky130_fd_pr/spice``). A missing file, a missing or unparsed parameter and a model that no longer
computes its body in the form below raise ``SizingError``.

.. list-table:: Model values
   :header-rows: 1

   * - Device
     - Body temperature coefficient
     - tnom
     - High and low corners
   * - res_high_po
     - tc1rpolybody = 0.514e-3, tc2rpolybody = 1.22e-6
     - 30 C
     - sheet resistance times 1 + sky130_fd_pr__res_high_po__var, which is +0.125 and -0.125
   * - res_xhigh_po
     - tc1 = -1.47e-3, tc2 = 2.7e-6 on the body instance
     - 27 C, the simulator's default, because the instance names none
     - body times 1 + sky130_fd_pr__res_xhigh_po__var_mult, which is +0.15 and -0.15
   * - res_generic_nd__hv
     - tc1rsn_h = 1.405e-3, tc2rsn_h = 4.233e-7
     - 30 C
     - rdn_hv of 122.4 and 105.6 ohm against 114 ohm, and the width narrowed by tol_nfom = -0.0483 um and
       widened by +0.0483 um
   * - cap_mim_m3_1
     - none
     -
     - camimc of 2.231 and 1.778 fF/um2 against 2.00, cpmimc of 0.35 and 0.03 fF/um against 0.19, and each side
       narrowed by tol_m3 = -0.0455 um and widened by +0.0455 um

The heads of both poly resistors, which carry their own coefficients, are left out, and so are the voltage and
substrate factors of res_xhigh_po. ngspice ignores the voltage coefficients p2 to q3 of res_high_po. The
capacitor factor is taken for a square unit of 1 pF at typical (22.197 um on a side), and C_int is taken to be
built of such units.

.. list-table:: Rfb C_int at each corner, res_high_po and cap_mim_m3_1, over tt
   :header-rows: 1

   * - Corner
     - Rfb
     - C_int
     - Rfb C_int
     - Rfb C_int (us)
     - f_UG (kHz)
     - Rfb C_int of res_xhigh_po
   * - tt
     - 1
     - 1
     - 1
     - 17.40
     - 45.73
     - 1
   * - slow_cold
     - 1.093
     - 1.123
     - 1.228
     - 21.36
     - 37.26
     - 1.435
   * - fast_hot
     - 0.9288
     - 0.8803
     - 0.8176
     - 14.23
     - 55.94
     - 0.6598

The least Rfb C_int of the stability bound is 11.72 us at 320 kHz and 13.02 us at 288 kHz, the carrier
specification's lowest frequency. The least figure at any corner, 14.23 us at fast_hot, meets the bound at 288 kHz
with 9.3 % to spare. The loop's unity gain stays below the bound of f_c/pi (101.9 kHz) at every corner. The
architecture's hand values (section Nominal sizes) of 0.80 and 1.22 rest on corners of 14 % for res_high_po and
11.5 % for the MIM capacitance, and the 0.60 of res_xhigh_po at fast_hot (design review, finding 5) on a
coefficient of -2.3e-3 per kelvin, which the ngspice models do not hold.

``tests/test_budget.py`` checks the res_high_po factor at fast_hot and slow_cold against ngspice runs of one body
of 1000 squares within 0.03 %, and the capacitor factor against an AC analysis of a 20 um by 20 um cap_mim_m3_1
within 0.01 %.

Temperature compensation of R1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each piece of R1 is res_xhigh_po in series with res_generic_nd__hv. At 27 C the body of res_xhigh_po has
-1.470e-3 per kelvin and the n-diffusion +1.408e-3 per kelvin, so a share of 0.489 res_xhigh_po cancels the
first-order coefficient, and a share of 0.506 gives one resistance at -40 C and 125 C
(``r1_xhigh_share_first_order`` and ``r1_xhigh_share_end_points`` of the same run). These are the shares of the
two bodies alone. The unit of res_r1_comp counts its heads and
contacts too and lies between the two model sets (Resistor ladders and R1, Temperature coefficient). The
architecture's 36 % follows from a coefficient of -2.5e-3 per kelvin. That is the
coefficient of the model that the body instance names in ``libs.tech/combined``, -1.47e-3 - 5e-7 x 2000 ohm. The
ngspice models carry a model of the same form beside the body, but no instance names it.

Sign-off simulates with ``libs.tech/combined``, where the body of res_xhigh_po is a behavioural resistor that names
that model. ngspice 45 applies no model temperature coefficient to a behavioural resistor, so the body there has
none. The test case of tests/test_budget.py that runs the pair of share 0.506 in that library gives -4.6 % at
-40 C (``python3 -m pytest --runxfail`` of the case on 2026-12-23 on commit 0f71900), while the case beside it holds
the same pair in the ngspice models to one value within 1.1 % at both ends. pytest lists the first case as a miss,
because it is over the 4 % that the carrier budget allows for the residual coefficient.

Offset
~~~~~~

The input sigma of two matched devices of gate area W L each is g sqrt(2) A_VT/sqrt(W L), where g is their gm over
the input pair's and A_VT is the kit's threshold mismatch in ``myskyclassdcells/mismatch.py``. The least area of
each device for a share s is 2 (g A_VT/s)^2.

.. list-table:: Offset split at the input
   :header-rows: 1

   * - Source
     - Device
     - Share (mV)
     - Least area a device at g = 1 (um2)
   * - input pair
     - nfet_g5v0d10v5
     - 0.5
     - 537.9
   * - folded-cascode PMOS sources
     - pfet_g5v0d10v5
     - 0.4
     - 1800
   * - NMOS cascode sinks
     - nfet_g5v0d10v5
     - 0.25
     - 2152

The least areas of the sources and sinks scale with g^2. The shares sum to 0.687 mV root-sum-square, which the
gain of 2 makes 3 x 3 x 0.687 = 6.19 mV of output offset at 3 sigma. A pair of 160 um2 alone gives 0.917 mV by
hand.

Dead-time distortion
~~~~~~~~~~~~~~~~~~~~

``benches/deadtime_loop.sp`` is a behavioural run of the first-order loop at tt, 3.6 V and 27 C with the nominal
Rin, Rfb and C_int, an opamp of gain 1e4 with a pole at 5 kHz, smooth comparators, a dead time td from a matched
delay line, switches of 1 ohm with body diodes, 15 pF at each output and the 32 ohm and 33 uH load, driven for
10 mW at 2.5 kHz. It runs 20 carrier periods of settling and then four periods of the tone with a 2 ns maximum
step. ``benches/deadtime_loop.py`` takes the load current over those four periods and computes only the DFT bins
up to 20 kHz, so nothing above the band counts. It also prints ngspice's own THD of the last period.

.. list-table:: THD+N (%) of ``python3 benches/deadtime_loop.py 0.5 4 6 10 25`` of 2026-12-23 on commit 0f71900
   :header-rows: 1

   * - Dead time (ns)
     - Loop, THD+N
     - ngspice fourier, THD
     - Estimate
   * - 0.5
     - 0.0330
     - 0.0321
     - 0.0137
   * - 4
     - 0.0615
     - 0.0560
     - 0.110
   * - 6
     - 0.1205
     - 0.1129
     - 0.165
   * - 10
     - 0.278
     - 0.274
     - 0.275
   * - 25
     - 0.996
     - 0.991
     - 0.687

The estimate meets the loop within 2 % at 10 ns, which is the case of the design review's finding 1. It is linear in
the dead time and the loop is not, so it is 37 % high at 6 ns and 31 % low at 25 ns. The estimate at 6 ns is 0.165 %
at tt, 0.145 % at slow_cold and 0.214 % at fast_hot (``deadtime_thd_6ns_pct`` of the sizing run), where the 5.5 V
supply raises the error more than the higher f_UG divides it. The architecture's distortion budget allows 0.10 % for
a dead time of 6 ns.

Resistors
---------

The resistor primitive places unit strips of one device side by side, each with a contact head at both ends,
and joins them in series on met2 tracks in the channels above and below the row. Every strip of a cell has the
same W and L, so a segment of n units is n strips in series and a ladder's steps match to the strip. The chain
runs up the first strip and down the next, so its nodes alternate between the two channels. A node's track
runs between the two columns that it joins, and tracks whose spans overlap take separate levels. Each row ends
in dummies on both sides, whose heads are strapped on met1 to the p-tap ring, and the ring's port B is also the
substrate terminal of every strip. Rows of n-diffusion get p-tap columns between groups of strips, so that no
diffusion lies farther than 14 um from a tap (latch-up rule LU.2 of Magic's deck).

.. list-table:: Devices
   :header-rows: 1

   * - device
     - widths
     - head
     - extracted as
   * - res_xhigh_po
     - 0.35, 0.69, 1.41, 2.85, 5.73 um
     - poly, 2.16 um, licon slots of 0.19 um by 2.0 um
     - sky130_fd_pr__res_xhigh_po_0p69 l=... (width in the name)
   * - res_high_po
     - 0.35, 0.69, 1.41, 2.85, 5.73 um
     - poly, 2.16 um, licon slots
     - sky130_fd_pr__res_high_po_1p41 l=...
   * - res_generic_nd__hv
     - 0.42 um to 100 um
     - n-diffusion, as many licon rows as the current needs
     - sky130_fd_pr__res_generic_nd__hv w=... l=...

The poly resistors take the kit's discrete widths, because Magic extracts them as the models of those widths. The
l of a poly strip is the kit's, the length of the poly.res marker, which Magic writes over the body and 80 nm into
each head, so the drawn body is 0.16 um shorter. The least l of a poly strip is therefore 0.51 um, the 0.35 um
body of poly.1a and 80 nm at each end, and a shorter l is refused with an error that names ``l`` and gives that
length. The length of the poly head in the table is that of licon.1c.

A strip's heads are contacted to met1 pads, and each node of the chain has its met2 track with met1 risers and
via1 at both ends. Every track is wide enough for the rows of via1 cuts that the current needs where a riser lands
on it, because a riser as wide as its pad may hold only one or two columns. With ``series``, every unit is a strip
of the main device in the upper row in series with a strip of the second device below it, joined by a met1 strap.

.. list-table:: Gallery resistors
   :header-rows: 1

   * - cell
     - device and strip
     - arrangement
     - ports
     - area (um2)
   * - res_ladder_bin5
     - res_xhigh_po, 0.69 um by 4 um
     - binary, segments of 1, 2, 4, 8 and 16 strips, one dummy at each end
     - T0 to T5, B
     - 547.7
   * - res_pair_hpo
     - res_high_po, 1.41 um by 41 um
     - pair of 16 strips each, palindrome ABAB...BABA, 921 um2 of body a resistor
     - PA, NA, PB, NB, B
     - 3394.3
   * - res_nd
     - res_generic_nd__hv, 0.42 um by 10 um
     - single resistor of 4 strips
     - P, N, B
     - 130.1
   * - res_r1_comp
     - res_xhigh_po, 2.85 um by 2.68 um, each in series with res_generic_nd__hv, 0.42 um by 8.84 um
     - thermometer, a fixed part of 39 units and 31 trim units, in two rows
     - T0 to T32, B
     - 5896.8

All four pass DRC, LVS and extraction in the run. Sign-off's LVS compares resistors only after merging series
strings and drops the dummies, so every body is compared with the subcircuit by the library's own resistor
check of the geometry bench (Resistor sizes, below). A pair is a
palindrome of A and B columns wherever at most one of its unit counts is odd, so both centroids lie on the row's
middle. With two odd counts the columns are spread evenly and the sizing record marks the centroid as not held.
The heads, pads, risers, via1 and tracks are sized from the chain's design current. A poly strip whose head cannot
hold the licon slots or mcon that its current needs is refused with an error that names ``w`` and gives the least
width that carries it, or, for the strip of the second device, names ``series`` and gives the least ``w`` of the
series strip that carries it.

``tests/test_resistor_primitive.py`` builds 60 random parameter sets of the resistor and draws 4 of them with Magic
on every run.

Resistor sizes
~~~~~~~~~~~~~~

The resistor check (``myskyclassdcells/checks/resistor_bodies.py``) compares every resistor body of a cell with its
device in the cell's subcircuit. A body is a rectangle of poly.res (66/13) or diff.res (65/13) that meets a head
of poly or diffusion on two opposite sides. Its W is measured across the current and its L along it, which for a
poly body is the length of its poly.res marker, the kit's l. A device takes W from ``w=`` or from the width in its
model name (``sky130_fd_pr__res_xhigh_po_0p69`` is 0.69 um wide), and L from ``l=``. The devices are the
``sky130_fd_pr__res_*`` instances of the cell's subcircuit (``build/spice/CELL.spice``). Bodies are paired with
devices by the circuit alone, with the labelled nets as ports. From each port that one body and one device meet,
the walk pairs them and goes on through their far heads, so each series chain is followed from port to port, and
a poly body must stand where the device is a poly resistor. Dummies (both heads on one net) are paired as a group
on that net in order of size. ``resistor_error_pct`` is the largest of ``|W_drawn/W_sub - 1|`` and
``|L_drawn/L_sub - 1|`` over every body of every cell, in %, the bench names the worst body with its drawn and
stated W and L, and the row ``resistors`` holds it to 1 %. A body that breaks the rules above, a body without a
device, a device without a body, a net where the walk finds more than one way on, and a subcircuit line that
cannot be read stop the bench with an error that names the cell and the body or device. A gallery without a
resistor stops the bench.

signoff lvs compares each resistor's W and L within 1 % after merging resistors in series between nets that are
not ports, and drops shorted dummies. It therefore sees a wrong total length between two ports, but not a dummy of
the wrong size or an error in one unit of a merged string that the other units make up.

The walk also names each body's owner. Bodies between taps T(k-1) and Tk are segment Sk, bodies between PA and
NA resistor A, between PB and NB resistor B and between P and N resistor R, and a body with both heads on the ring
port B is a dummy. Bodies whose heights overlap form a row, and rows are read bottom up and bodies left to right.
The rows that the sizing record states are compared column by column, as the fingers of matched devices are, and
the counts are added to ``pattern_errors`` and ``missing_dummies``. The centroid error of a pair whose record
states ``centroid_held`` is the distance between the area-weighted centres of its A and B bodies, held by the row
``centroid``.

In the geometry bench of the run the row ``resistors`` gave 0 %, and each cell gave the figures below.

.. list-table:: Resistor cells in the geometry bench
   :header-rows: 1

   * - Cell
     - Bodies
     - Largest error (%)
     - Columns out of order
     - Row ends without a dummy
     - Centroid error (nm)
   * - res_ladder_bin5
     - 33
     - 0.000
     - 0
     - 0
     - not a pair
   * - res_pair_hpo
     - 34
     - 0.000
     - 0
     - 0
     - 0.000
   * - res_nd
     - 6
     - 0.000
     - 0
     - 0
     - not a pair
   * - res_r1_comp
     - 144
     - 0.000
     - 0
     - 0
     - not a pair

The planted fault ``tests/faults/resistor_segment.patch`` draws the one unit of segment S1 of res_ladder_bin5
twice as long and leaves the subcircuit unchanged, and the faults check of the run found it through the row
``resistors`` (100 %). The second planted fault, ``tests/faults/resistor_dummy.patch``, draws both dummies of
res_nd 2 um shorter and leaves the subcircuit unchanged, which is the case that only the resistor check sees, and
the same row found it (20 %).

Resistor ladders and R1
-----------------------

``res_ladder_bin5`` is a 5-bit binary ladder of res_xhigh_po strips 0.69 um wide and 4 um long, with segments of
1, 2, 4, 8 and 16 strips between the taps T0 to T5. Code c of the ladder is the series of the segments whose bits
are set. ``res_r1_comp`` is R1 of the carrier oscillator, a fixed part of 39 units between T0 and T1 and 31 trim
units up to T32. Each unit is a res_xhigh_po_2p85 strip (l = 2.68 um) in series with a res_generic_nd__hv strip (w
= 0.42 um, l = 8.84 um) for temperature compensation. Code k of R1 is the resistance from T0 to T(k+1), so code 0 is
the fixed part alone and code 31 the whole string.

The testbench ``benches/ladder.sp`` puts VDD/2 across each whole string from T0 at VSS and takes every segment
from the drop between its own two taps over the string's current, in one operating point. ``benches/ladder.py``
builds the codes from the segments. The LSB is the mean step, the range from the first code to the last over 31.
The DNL is the largest difference between a step and the LSB, over the LSB, and the least step over the LSB is at
least 0 where the ladder is monotonic. The mid value of R1 is its resistance at code 16. In the oscillator R1 has
VDD/2 across T0 to T(k+1) alone, so every code but 31 is measured at a lower voltage than in use, which only the
voltage coefficient of the res_xhigh_po body sees.

The testbench ``benches/r1_tc.sp`` runs one operating point at each of -40, -15, 10, 27, 50, 75, 100 and 125 C at
every corner, with the corner's process and resistor parameters. Each point sets its temperature with ``option
temp``, which replaces the corner's own temperature for that point. A plain resistor with tc1 = 1e-3 on its own
line is simulated beside R1, and ``benches/r1_tc.py`` refuses a run in which it does not follow every temperature
of the sweep. The drift of a code is R(T)/R(27 C) - 1, and the row holds the largest magnitude over every code and
temperature.

.. list-table:: Rows
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Where
   * - bin_monotonic, r1_monotonic
     - least step over the LSB
     - at least 0
     - every corner
   * - bin_dnl, r1_dnl
     - DNL
     - at most 0.03 LSB
     - every corner
   * - bin_monotonic_mismatch, r1_monotonic_mismatch
     - least step over the LSB
     - at least 0
     - every one of 30 mismatch samples at tt
   * - bin_dnl_mismatch, r1_dnl_mismatch
     - DNL
     - at most 0.03 LSB
     - every one of 30 mismatch samples at tt
   * - r1_range_low
     - R1 at code 0 over the mid value
     - at most 0.717
     - every corner
   * - r1_range_high
     - R1 at code 31 over the mid value
     - at least 1.265
     - every corner
   * - r1_reach_low
     - R1 at code 0
     - at most 190.3 kohm
     - tt
   * - r1_reach_high
     - R1 at code 31
     - at least 324.5 kohm
     - tt
   * - r1_tc
     - largest drift of R1 from -40 C to 125 C
     - at most 4 %
     - every corner

The limits follow from the Carrier accuracy section of the architecture. The trim must settle the carrier within 1
% of frequency, so a step may be at most 2 % of R1. The architecture's step is 0.6/31 of the nominal R1 (1.94 %),
and 2 % is 1.033 of it, which leaves 0.03 LSB for the DNL. The binary ladder is held as a 5-bit trim over the same
range. The fixed part is 0.75 and the 31 steps are 0.6 of the nominal R1, so the nominal lies between codes 12 and
13, and code 16 is 1.0597 of it. The range rows hold 0.76 and 1.34 of the nominal, which are 0.717 and 1.265 of
code 16. Limits of 0.76 and 1.34 of code 16 itself cannot be met by 31 equal steps within 2 % of R1, because the
15 steps from code 16 to 31 would then have to rise by 0.34 of the mid value, 2.27 % each. The reach rows hold the
spread of -22 % to +33 % of frequency before trim about the nominal 244 kohm (Nominal sizes section), which needs
0.78 and 1.33 of it at 27 C and typical process. The drift row is the 4 % budget of the residual temperature
coefficient.

.. list-table:: Figures of the benches ``ladder`` and ``r1_tc`` at each corner
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - binary ladder, least step (LSB)
     - 0.99603
     - 0.99749
     - 0.99279
   * - binary ladder, DNL (LSB)
     - 0.0040
     - 0.0025
     - 0.0072
   * - R1, least step (LSB)
     - 0.99983
     - 0.99984
     - 0.99982
   * - R1, DNL (LSB)
     - 0.00017
     - 0.00016
     - 0.00018
   * - R1 code 0 over code 16
     - 0.70922
     - 0.70922
     - 0.70922
   * - R1 code 31 over code 16
     - 1.2726
     - 1.2726
     - 1.2726
   * - R1 at code 16 (kohm)
     - 262.07
     - 266.01
     - 263.69
   * - R1 at code 0 (kohm)
     - 185.87
     - 188.66
     - 187.02
   * - R1 at code 31 (kohm)
     - 333.51
     - 338.53
     - 335.57
   * - R1 at code 16 at 27 C, from ``r1_tc`` (kohm)
     - 262.07
     - 277.83
     - 246.39
   * - R1 drift at -40 C (%)
     - -4.51
     - -4.25
     - -4.81
   * - R1 drift at 125 C (%)
     - +6.55
     - +6.12
     - +7.03

Both cells are extracted with their wiring and contact resistance (``parasitics = "rc"``), which signoff takes
at its nominal value at every corner. r1_tc is unmet and pending, with a stand-in, because ngspice leaves out the
temperature coefficient of the res_xhigh_po body in the models that signoff loads, so its figure is the
n-diffusion's drift alone. The figures of ``ladder`` hold the corner's temperature, so the absolute values of
slow_cold and fast_hot are those at -40 C and 125 C. The value at 27 C from ``r1_tc`` is R1 with the process
of each corner at the temperature of the trim.

The DNL of the binary ladder at the corners comes from the voltage coefficient of the res_xhigh_po body, which
falls with the strip's voltage above the substrate, so the 16 strips at the top of the ladder are each 0.05 %
lower in value than the 15 below at tt. It grows with the voltage across the ladder, which is VDD/2 (1.35 V, 1.8 V
and 2.75 V).

Mismatch
~~~~~~~~

The 30 mismatch samples at tt of the run gave a DNL of 0.0113 to 0.0244 LSB for R1, within 0.03 LSB on every
sample, and 0.045 to 0.365 LSB for the binary ladder, every sample over it. The least step was 0.976 LSB for R1 and
0.635 LSB for the binary ladder at worst, so both stay monotonic. bin_dnl_mismatch is pending. The same samples at
the other corners (``signoff sim signoff/primitives.toml ladder --samples 30 --corner slow_cold,fast_hot`` of
2026-12-23 on the cells of commit 0f71900) gave 0.0127 to 0.0276 LSB (slow_cold) and 0.0095 to 0.0206 LSB
(fast_hot) for R1, and 0.045 to 0.364 LSB and 0.045 to 0.369 LSB for the binary ladder.

The combined models give a res_xhigh_po body a mismatch of 4.64e-2 um over the root of its area and its heads 6.3e-2
over the root of the width, one draw for both heads. The n-diffusion and the contacts have none in the kit. The
binary strip's body scatters by 2.8 %, so the step from code 15 to 16, 16 strips against 15, scatters by about 15 %
of an LSB. The R1 unit's body of 2.85 um by 2.68 um scatters by 1.68 % of its 1876 ohm and the heads by 3.7 % of
their 90 ohm, 0.665 % of the unit of 4762 ohm (``budget.r1_unit_sigma``), and the 930 trim steps of the tt samples
scatter by 0.686 %, computed from the segments that each sample printed. A step is taken against the mean step of
its own sample, which leaves 0.654 % of sigma by hand and 0.676 % in the run, so the row's 0.03 LSB lies 4.6 sigma
out by hand and 4.4 sigma out in the run. The body is this large because a sigma of 1 % would leave the worst of 930
steps near 3.3 %.

Extraction
~~~~~~~~~~

Magic's extraction with wire resistance gives each R1 unit 490 ohm more than its two strips, 245 ohm in each head
of its n-diffusion strip, nearly all of it the 185 ohm of the head's single licon in Magic's extraction rules. The
run of the figures above gives 4.763 kohm a unit, and the two strips are 4.272 kohm by hand
(``budget.r1_unit_parts``). The contacts are 10 % of the unit and carry no temperature coefficient in this
extraction, so they enter every drift below as a part without one. In the combined models the licon on
n-diffusion is 182 ohm (typical), 296 ohm (high) and 70 ohm (low), with tc1 = 2.254e-4 per kelvin. With those
values in place of the extracted ones, the worst drift by hand below is 3.50 % at most, in the per-device files with
high resistors (``tests/test_ladder.py``). The kit's contacts raise the drift of the per-device files by up to 0.40
points and lower that of the combined models by up to 0.56 points, so the worst of the two falls from 3.74 %.

Temperature coefficient
~~~~~~~~~~~~~~~~~~~~~~~

ngspice does not apply the model tc1 and tc2 of a resistor whose value is an equation. The body of the kit's
res_xhigh_po in the models that signoff loads is such a resistor, with tc1 = -1.47e-3 - 5e-7 times the sheet
resistance (-2.47e-3 per kelvin at typical), so in every ngspice run with these models only its heads (-4.3e-4 per
kelvin) and the n-diffusion (+1.405e-3 per kelvin) follow the temperature. A tc1 on the resistor's own line is
applied, which is how the plain resistor of ``benches/r1_tc.py`` proves its sweep. The drift row is therefore
pending with a ``tool:`` reason.

The kit's two model sets also differ in the strip itself. In the per-device files (libs.tech/ngspice) a strip of
one of the kit's widths is that width's own subcircuit, which draws the __base model: a body of l times 2000 ohm
over w with tc1 = -1.47e-3 and tc2 = 2.7e-6 per kelvin, which ngspice applies, and one end of 131 ohm at 2.85 um
without a coefficient. Its resistor corners move the end and hardly the body (+59 ohm and +7 ohm with high
resistors), while the n-diffusion rises by 20.7 %. In the combined models the body has the coefficient above, the
two heads 90 ohm at -4.3e-4 per kelvin, and with high resistors the body rises by 15 % and the n-diffusion hardly
at all. The two sets therefore pull the compensating share apart most at high resistors.

``budget.r1_share`` sizes a unit midway between the reach rows (4757.6 ohm with its contacts, at 27 C as signoff
simulates it) for each res_xhigh_po share on a step of 0.0025, and takes the drift of both sets at typical, high and
low resistors from -40 C to 125 C by hand. It picks the largest share whose worst drift stays within the 4 % of
r1_tc less a margin of 0.2 points (``budget.R1_DRIFT_MARGIN``), which holds the error of the hand model and the
spread of the contacts. That is 0.4125 of the unit (2.68 um of res_xhigh_po and 8.84 um of n-diffusion, 0.46 of the
two strips without the contacts), where the worst drift is 3.74 %, in the combined models with high resistors at
-40 C. The next share, 0.415, drifts by 3.80 % there, inside the budget but not inside the margin. Shares from
0.3825 to 0.4175 keep both sets within 4 %, and the least worst drift (3.45 %) lies at 0.4025. Every code of R1 is
a number of equal units, so every code drifts as one unit does.

.. list-table:: Drift of R1 from 27 C, at -40 C and 125 C (%)
   :header-rows: 1

   * - Run
     - tt
     - resistors of slow_cold
     - resistors of fast_hot
   * - per-device models (libs.tech/ngspice sections tt, hh and ll), with the extracted contacts added, as
       ``python3 -m pytest -s tests/test_ladder.py`` printed them on 2026-12-23
     - -0.09, +2.17
     - -0.89, +3.20
     - +0.69, +1.17
   * - combined models' coefficient by hand, ``tests/test_ladder.py``
     - +2.46, -1.94
     - +3.74, -3.71
     - +1.13, -0.11
   * - the bench ``r1_tc`` of the sign-off run at each corner
     - -4.51, +6.55
     - -4.25, +6.12
     - -4.81, +7.03

The hand calculation of the signoff model, the combined models without the body's coefficient, meets the r1_tc
runs within 0.01 % at every corner, and that of the per-device files meets the ngspice run within 0.001 %. The
architecture's window of about 40 % to 49 % (Carrier accuracy) leaves out the contacts and the end of the
per-device strip. With both counted the window is 38 % to 42 % of the unit. The share is taken near its top,
because signoff's simulation sees the n-diffusion's drift alone, and every step up in share lowers that drift and
with it the error of the carrier and the efficiency that signoff simulates at fast_hot (design review, findings 16
and 17).

Note that one step of R1 is 1.94 % of R1 at the nominal value, and a larger share below it (2.58 % at code 0), so
the trim can leave up to 1.29 % of frequency there, over the 1 % of the trim resolution budget.

MIM capacitor array
-------------------

The MIM array places equal units of cap_mim_m3_1 on a regular grid inside one or more complete rings of dummy
units. Each unit is a mimcap plate on a met3 bottom plate that encloses it by 0.2 um, with a centred array of
mimcc cuts under a met4 pad. Capacitor A has the ports TA (met4) and BA (met3), B has TB and BB. The dummies' plates,
the shield and the guard ring are on VSS. The subcircuit lists every unit, dummies included, as its own instance
``XC.. TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=.. l=..``.

Units are 2 um to 30 um on each side, the bounds of Magic's own SKY130 device generator for this device, and the
array holds at most 400 units. The active units take the grid that needs the fewest units in all, the dummy rings
included, of the grids that stand no farther from square on the layout than 2:1, or than the squarest grid that
they fill exactly where that stands farther. Of grids of equal size the one nearest to square is taken, then the
one of fewer rows. Where the units do not fill that grid, its empty places hold dummy units. They are taken from
both ends of the bottom row inwards, each with the place that a half turn about the array's centre gives it, and
the middle place is added where their number is odd, so every capacitor's centroid stays at the centre. A single
capacitor of 83 square units with two dummy rings thus takes 7 by 13 places, 8 of them dummies, and 11 by 17 units
in all.

A single capacitor (``array``) fills the other places. Several capacitors (``common_centroid``) take the other
places in pairs that the half turn exchanges, so that every capacitor's centroid is that centre. At most one
capacitor may have an odd count, which takes the middle place of an odd grid, and two odd counts are refused with
an error that says that their centroids cannot all be kept at the centre. Starting from an even spread of the
pairs along the lower half of the grid, row by row and every other row backwards, two pairs of different
capacitors are exchanged while that lowers the sum of 1/d^4 over every two units of one capacitor (d their
distance on the layout), so that each capacitor's units spread through the array. Two capacitors whose counts
differ by at most one form a checkerboard in a grid without empty places whose numbers of rows and columns add up
to an even number, because the half turn then keeps a checkerboard's colours.

Each unit's bottom plate has a met3 tab to the left, which runs under every strap of the channel beside it and
lands on its own strap through via3. Its top plate pad has a met4 tab downwards, which runs over every strap of
the channel below its row and lands on its own strap through via3. The bottom plate straps are met4, one for each
net of the column, and end on one met3 bus for each bottom plate net below the array. The top plate straps are
met3, one for each net of the row, and end on one met4 bus for each top plate net beside the array. A VSS strap
lies at both sides of every channel. Every met3 shape that is not a unit's own plate keeps 1.34 um from every
mimcap, as Magic's rule capm.11 requires. Every unit has the same plate, pad, tabs and mimcc array. The tab widths,
the mimcc count, the straps (sized for the most units of their net in one column or row) and the buses (sized for
the whole plate current) follow from the design currents, and so do the via3 landings. A given ``strap_width`` is
the width of every strap and bus and is refused where any of them needs more. A unit whose current needs more
mimcc cuts than it holds, or tabs wider than the unit, is refused.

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

Both cells pass DRC, LVS and extraction in the run. The area is the ``area_um2`` figure of the run, and the sizes
are those of the sizing records. At 20 uA every width is the least that Magic's rules and one via3 cut allow, and
the ring is the least p-tap ring. In the geometry bench of the run both arrays have no unit out of the stated grid
and no outer place without a dummy, their centroid error is 0.000 nm, and their rings are closed. The least
current-density margins are 2612 % (mim_ramp) and 3290 % (mim_integrator), both at the one via3 cut where a strap
lands on its bus.

Capacitance
~~~~~~~~~~~

The bench ``benches/mim_capacitance.sp`` drives the top plates with 1 V of AC at 100 kHz on VDD/2 and takes each
capacitor's capacitance from the AC current of its bottom plate, on the extracted cells. No row holds it, so the
sign-off run does not simulate it. The figures come from ``signoff sim signoff/primitives.toml mim_capacitance
--corner tt,slow_cold,fast_hot`` of 2026-12-23 on the cells of commit 0f71900. The hand value is the units' area and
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
figures above. The netlist of mim_integrator that the sign-off run extracted gives the other capacitances as
694 fF and 705 fF from BB and BA to VSS, 206 fF and 196 fF from TA and TB to
VSS, 184 fF between BA and BB, 142 fF between TA and TB and 1.86 fF from each top plate to the other capacitor's
bottom plate. The VSS strap at the far side of every channel gives each plate strap the same neighbours on both
sides, so the wiring between the plates of A and of B is equal.

Ratio error
~~~~~~~~~~~

The bench ``benches/mim_ratio.sp`` drives TA and TB together and prints C_A / C_B - 1 in % from the AC currents of
BA and BB on the extracted mim_integrator, one mismatch sample a run. Without mismatch it prints 0 at tt,
slow_cold and fast_hot (``signoff sim signoff/primitives.toml mim_ratio --samples 0 --corner
tt,slow_cold,fast_hot`` of 2026-12-23 on the cells of commit 0f71900).

The hand calculation in ``myskyclassdcells/mismatch.py`` takes the mismatch term of cap_mim_m3_1 in the kit's
continuous models, which sign-off simulates (sw_mm_cmim of models_global.spice): 0.47 % um over the square root
of the unit's area (w + 0.15 um by l + 0.15 um), independently from unit to unit, as the hand values of the
mirrors and pairs take the threshold terms of the same models. For 20 units a capacitor that is 0.0210 % a unit
and 0.00665 % for the ratio, and the row ``mim_ratio_pair`` holds 1.3 times it, 0.0087 %. The kit's per-device
model file of cap_mim_m3_1 states 2.8 % um over w - 0.025 um by l - 0.025 um instead, which would give 0.0399 %.

.. list-table:: Sigma of the ratio error of mim_integrator at tt (%)
   :header-rows: 1

   * - Hand, continuous models
     - Limit
     - First 30 samples
     - 300 samples
     - Hand, per-device model file
   * - 0.00665
     - 0.0087
     - 0.00852
     - 0.00684
     - 0.0399

The row takes 300 samples, as every sigma row of the gallery does (Mismatch of mirrors and pairs). The sigma of the
first 30 of them and of each of the ten blocks of 30 (0.00468 % to 0.00852 %) is computed from the figures that each
sample printed in the run. The 300 samples meet the hand value within 3 %. pytest lists the comparison with the
per-device model file as xfailed, because the two kit files differ by a factor of six.

Logic
-----

The logic primitives are drawn by the generator of matched rows. Each cell holds an NMOS part in a p-tap ring
and, 0.8 um above it, a PMOS part in an n-tap ring inside an n-well, both rings centred on one vertical line.
Every row has one dummy at each end, whose gate and stripes are on the net of the stripe beside it. A net that
both parts hold is joined by a met3 connector over the rows, from the highest NMOS track of the net to the
lowest PMOS track, as wide as the net's design current needs in met3 and in via2 at both ends. Both of these
tracks are as high as the net's design current needs in met2, even where they are gate tracks, because the
current of the part's stripes reaches the connector along them from the risers. Where the supply
feeds sources (every primitive but the transmission gate), each supply track runs out on met2 over both sides
of its ring and is tied to the ring by via1, and the ring is sized for the design current. The supply's pin is
on the left of these ties, over the ring. The transmission gate's VDD and VSS are only the bodies, so its rings
are sized for 1 % of the design current and are labelled on their top side. The inner nets of the series
devices (N1, N2) are labelled on met2 without a port, so that the geometry bench finds them.

Every primitive takes ``wn``, ``ln`` and ``fingers_n`` of the NMOS, ``wp``, ``lp`` and ``fingers_p`` of the
PMOS, ``current_ma`` (the design current of the supply straps and the outputs), and optionally ``ring_width``
(um) and the device names ``nmos`` and ``pmos``, which admit only nfet_g5v0d10v5 and pfet_g5v0d10v5. A current
that a device's fingers cannot conduct is refused as for the other primitives, each device being taken to carry
the whole current.

.. list-table:: Logic primitives
   :header-rows: 1

   * - Primitive
     - Ports
     - Devices
     - Defaults (W x fingers, L = 0.5 um)
   * - ``inverter``
     - A Y VDD VSS
     - one NMOS and one PMOS
     - NMOS 1 um x 2, PMOS 3 um x 2
   * - ``nand2``
     - A B Y VDD VSS
     - series NMOS (A at Y, B at VSS, joined at N1), parallel PMOS
     - NMOS 2 um x 1, PMOS 3 um x 1
   * - ``nor2``
     - A B Y VDD VSS
     - parallel NMOS, series PMOS (A at VDD, B at Y, joined at N1); each PMOS has 2 x ``fingers_p`` fingers,
       B's in the middle of the row
     - NMOS 1 um x 1, PMOS 3 um x 2
   * - ``transmission_gate``
     - A B EN ENB VDD VSS
     - NMOS (gate EN) and PMOS (gate ENB) between A and B, bodies VSS and VDD
     - NMOS 1 um x 1, PMOS 2 um x 1
   * - ``sr_latch``
     - S R Q QB VDD VSS
     - two NOR2, Q = NOR(R, QB) and QB = NOR(S, Q), one a row in each part, inner nets N1 and N2
     - NMOS 0.5 um x 2, PMOS 1.5 um x 2

.. list-table:: Gallery cells (sizes of the GDS that ``make primitives`` wrote)
   :header-rows: 1

   * - Cell
     - Primitive
     - Design current (mA)
     - Width x height (um)
     - Ring width (um)
   * - logic_inv
     - inverter
     - 0.5
     - 9.63 x 16.13
     - 0.63
   * - logic_nand2
     - nand2
     - 0.5
     - 16.07 x 23.41
     - 0.63
   * - logic_nor2
     - nor2
     - 0.5
     - 19.83 x 22.73
     - 0.63
   * - logic_tg
     - transmission_gate
     - 0.1
     - 5.10 x 13.32
     - 0.41
   * - logic_latch
     - sr_latch
     - 0.2
     - 17.24 x 34.06
     - 0.41

All five pass DRC, LVS and extraction in the run. In its geometry bench every ring of the five is closed, no
finger is out of its stated order and no row end is without a dummy. The least current-density margins are 1.2 %
in logic_inv (the middle Y stripe, which its two fingers share, on its run above the row) and in logic_nor2 (N1,
stripe 1 on its run below the row), 31.1 % in logic_nand2, 103.4 % in logic_tg and 71.4 % in logic_latch.

Two features of the layout follow from the geometry bench. The bench refuses a net that reaches diffusion and has
no pin, so the inner nets carry labels that are not ports. Its bus check takes every wire of a net between a row
and the next row as one bus, so a short track of one part that lies in the band of the other part's exit limits
that exit. The NOR2 therefore states its PMOS B first, which places its output track above the PMOS row. The
dummies of the NAND2 lie on Y at three of their four row ends, which adds their gate capacitance to the output.

The density check adds up the parallel tracks of a net between two rows, so a short track that alone carries a
connector's current to the risers would not be seen. ``tests/test_logic.py`` keeps that case as a listed miss, with
a planted bug that lands each connector on a gate track 0.32 um high.

Inverter
~~~~~~~~

The bench ``benches/logic_inv.sp`` sweeps the input of one extracted logic_inv in a DC analysis and prints the
switching threshold (``vm_frac``, the input where the output equals it, over VDD). A second instance drives 50 fF
from input edges of 20 ps, and the bench prints both propagation delays (50 % to 50 %) and the larger
(``tpd_ns``). The drive currents are the currents of two more instances, with the input at VDD and the output
held at VDD (NMOS, ``in_ma``) and with the input at 0 and the output held at 0 (PMOS, ``ip_ma``). The output
capacitance ``cout_ff`` is the mean of the capacitances seen by the sources that hold these outputs, from an AC
analysis at 100 MHz, so it contains the extracted wiring and the devices' junction and gate-drain capacitance.
The hand estimate of each delay is C VDD / (2 I) with C = 50 fF + ``cout_ff`` and I the drive current of the
device that moves the output.

.. list-table:: logic_inv
   :header-rows: 1

   * - Corner
     - Threshold (V, of VDD)
     - Falling delay (ns)
     - Rising delay (ns)
     - Hand, falling and rising (ns)
     - NMOS, PMOS drive (mA)
     - Output capacitance (fF)
   * - tt
     - 1.775, 0.493
     - 0.171
     - 0.126
     - 0.139, 0.100
     - 0.795, 1.106
     - 11.2
   * - slow_cold
     - 1.267, 0.469
     - 0.204
     - 0.173
     - 0.167, 0.139
     - 0.494, 0.595
     - 11.3
   * - fast_hot
     - 2.941, 0.535
     - 0.156
     - 0.097
     - 0.125, 0.076
     - 1.343, 2.216
     - 11.3

The simulated delays are 1.22 to 1.27 times the hand estimate at every corner. pytest compares the tt
figures, kept in ``tests/cases/logic/logic_inv_tt.txt``, with the hand estimate within a factor of 1.5. The rows
``inv_threshold`` (0.35 to 0.65 of VDD) and ``inv_delay`` (at most 0.5 ns) hold these figures.

SR latch
~~~~~~~~

The bench ``benches/logic_latch.sp`` resets the extracted logic_latch with a pulse on R, sets it with a 2 ns
pulse on S at 10 ns and resets it with a 2 ns pulse on R at 110 ns, with 10 fF on Q and QB. It prints 1 where Q
is above 0.9 VDD and QB below 0.1 VDD 3 ns after the set pulse (``set_ok``), where Q is still high 97 ns after it
(``hold_high_ok``), where Q is below 0.1 VDD and QB above 0.9 VDD 3 ns after the reset pulse (``reset_ok``) and
where Q is still low 102 ns after it (``hold_low_ok``), and 0 otherwise. The set delay runs from S to Q through
QB, so it passes two NOR2 stages, and the reset delay one.

.. list-table:: logic_latch
   :header-rows: 1

   * - Corner
     - Set, hold high, reset, hold low
     - Set delay (ns)
     - Reset delay (ns)
   * - tt
     - 1, 1, 1, 1
     - 0.956
     - 0.357
   * - slow_cold
     - 1, 1, 1, 1
     - 1.313
     - 0.436
   * - fast_hot
     - 1, 1, 1, 1
     - 0.765
     - 0.313

The rows ``latch_set``, ``latch_hold_high``, ``latch_reset`` and ``latch_hold_low`` hold each figure at 1, and
``latch_set_delay`` and ``latch_reset_delay`` hold the delays to at most 2.5 ns. The hold time of 100 ns tests that
the latch is static. It does not bound leakage over a longer time. pytest runs both decks on stand-in cells of
known behaviour, which check the larger of two unequal delays in both orders and the 0.9 VDD and 0.1 VDD levels
of the latch figures from just above and just below.
