Primitives
==========

This datasheet gives the figures of the gallery instances of the bridge switch, the guard ring and the matched
devices (single device, current mirror and differential pair), and the mismatch of the gallery's current mirrors
and differential pairs. Unless a row or a section says otherwise, a figure comes from the sign-off run
``signoff run signoff/primitives.toml`` of 2026-12-22 (``make check``), on the layouts that ``make primitives``
built from ``cells/gallery.toml``. The bridge switch and guard ring figures are the same as in the run of
2026-12-21. The extracted figures use Magic's extraction through sign-off, with wire resistance
(``parasitics = "rc"``) for ``bsw_n_driver`` and ``bsw_p_driver``.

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
devices holds an even number of fingers. A dummy's two stripes are on the net of the stripe beside it and its
gate is on the row's source, so it never conducts. Every gate is contacted on its own below the row and lands
on a met2 gate track of its net, and every source and drain stripe has a met1 strap up to a met2 track of its
net above the row. A net with more than one track has a met3 riser to the left of the rows. Each row sits in
its own hole of the body ring, with a tap bar between rows. Strap widths, cut counts, track heights and risers
are sized from the design currents, and each side of a pair is sized for the whole tail current.

A common-centroid arrangement is a palindrome in row-major order, which makes every device's centroid the
centre of rows of equal length. An interdigitated arrangement spreads each device's units evenly along the
rows. ABBA puts half of A's units at each end of one row around B's, and cross-quad puts A then B in the lower
row and B then A in the upper one. A mirror given no ``units`` takes the least multiple of its ratio that its
pattern can realise, and places units in adjacent pairs where single units could not share a source.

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
     - 143
   * - dev_p_min
     - pfet_g5v0d10v5
     - 0.42 x 0.5
     - one device
     - dAd
     - 10 uA
     - 32
   * - dev_n_rows
     - nfet_g5v0d10v5
     - 4 x 0.5
     - one device in two rows
     - dAAAAd, dAAAd
     - 4 mA
     - 1019
   * - mirror_n_1to4
     - nfet_g5v0d10v5
     - 4 x 4
     - 1:4 interdigitated
     - dBBBBAABBBBd
     - 5 uA reference
     - 518
   * - mirror_p_1to1_cc
     - pfet_g5v0d10v5
     - 8 x 4
     - 1:1 common-centroid
     - dAABBBBAAd
     - 7.4 uA
     - 642
   * - mirror_n_1to2_cc2
     - nfet_g5v0d10v5
     - 4 x 4
     - 1:2 common-centroid, two rows
     - dBBAABBd, dBBAABBd
     - 7.4 uA reference
     - 700
   * - mirror_n_outputs
     - nfet_g5v0d10v5
     - 2 x 2
     - 2:1:1:2 common-centroid
     - dAADDBBCCAADDDDAACCBBDDAAd
     - 10 uA reference
     - 537
   * - pair_n_abba
     - nfet_g5v0d10v5
     - 5 x 2
     - ABBA
     - dAABBBBAAd
     - 20 uA tail
     - 287
   * - pair_n_crossquad
     - nfet_g5v0d10v5, tail L = 4
     - 5 x 2
     - cross-quad over a tail row
     - dTTTTd, dAABBd, dBBAAd
     - 20 uA tail
     - 992
   * - pair_nvt
     - nfet_05v0_nvt, nfet_g5v0d10v5 tail 4 x 4
     - 5 x 1
     - ABBA over a tail row
     - dTTd, dAABBBBAAd
     - 10 uA tail
     - 402
   * - pair_opamp
     - nfet_g5v0d10v5
     - 20 x 10
     - cross-quad
     - dAABBd, dBBAAd
     - 20 uA tail
     - 3489

Every cell above passes DRC, LVS and extraction in the sign-off run. In the geometry bench of the same run each
cell has no finger out of its stated order and no row end without a dummy, and every common-centroid cell
(the two common-centroid mirrors, the three-output mirror and the four pairs) has a centroid error of 0.000 nm
(``pattern_errors = 0``, ``missing_dummies = 0``, ``centroid_error_nm = 0.000``). The least current-density
margin of these cells is 0.4 % (dev_n_rows, a source stripe's run out of the row) and 1.2 % (dev_n). Those of
the mirrors and pairs, at microampere currents, are 352 % and more. dev_n_rows takes 1019 um2 for 14 um2 of
gates, because its 4 mA needs met2 tracks 5 um high above each row.

Three planted faults show that the pattern rows see what DRC and LVS cannot. ``tests/faults/abba_halves.patch``
draws every ABBA pair as AABB and states that order, so only the centroid differs, and the run's faults check
found it through the ``centroid`` row. ``tests/faults/dummy_dropped.patch`` leaves out the dummies at the right
end of every row and states the shorter rows, and the ``dummies`` row found it. ``tests/faults/gates_swapped.patch``
wires the gates of the first and last active fingers of every row to each other's track, which in a cross-quad
row gives two fingers that no stated device owns, and the ``pattern`` row found it.

A finger whose middle would lie more than 14 um from the contacts of the taps above and below its row is
refused with the widest finger that fits, because the taps are only above and below each row. With the least
tracks this is about 23.7 um, and less where tall tracks carry a large current.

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
from 30 samples scatters about 13 %. The 30-sample figures are those of ``signoff sim signoff/primitives.toml
mismatch --samples 30`` of 2026-12-22, and the 300-sample figures those of the same command with
``--samples 300`` on the same day. ``tests/test_mismatch.py`` holds each 30-sample sigma within 30 % of its hand
value.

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
     - 8.30
     - 1.35
     - 1.21
     - 0.90
     - 1.37
     - 1.8
   * - mirror_ratio_p11
     - mirror_p_1to1_cc
     - 8.70
     - 1.31
     - 1.31
     - 1.00
     - 1.31
     - 1.7
   * - mirror_ratio_n12
     - mirror_n_1to2_cc2
     - 9.48
     - 1.19
     - 1.05
     - 0.88
     - 1.11
     - 1.6
   * - mirror_ratio_out2
     - mirror_n_outputs, D2
     - 11.11
     - 2.79
     - 3.02
     - 1.08
     - 2.75
     - 3.7
   * - mirror_ratio_out3
     - mirror_n_outputs, D3
     - 11.11
     - 2.79
     - 2.36
     - 0.85
     - 2.95
     - 3.7
   * - mirror_ratio_out4
     - mirror_n_outputs, D4
     - 11.11
     - 2.28
     - 2.85
     - 1.25
     - 2.37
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
     - 1.33
     - 0.73
     - 1.83
     - 2.4
   * - pair_offset_crossquad
     - pair_n_crossquad
     -
     - 1.83
     - 2.05
     - 1.12
     - 1.68
     - 2.4
   * - pair_offset_nvt
     - pair_nvt
     -
     - 1.90
     - 1.64
     - 0.86
     - 1.82
     - 2.5

pair_offset_opamp meets its 0.5 mV with 3 % to spare on these 30 samples, although its hand value leaves 18 %.
