# myskyclassdcells

myskyclassdcells is a Python library of SKY130 analog layout primitives and a filterless class-D headphone driver (32 ohm, 2.7 V to 5.5 V, -40 C to 125 C) that is to be built from those primitives alone. Each primitive is described by a few parameters (device, W, L, fingers and a design current) and writes three views of one instance: a Magic Tcl script, from which Magic paints every shape and writes a .mag and a GDS, a SPICE subcircuit, and an xschem symbol.

The primitives built so far are the 5 V bridge switch, the guard ring, the single device, the current mirror, the differential pair the resistor (trim ladders, matched pairs and single resistors), the MIM capacitor array and the logic primitives (inverter, NAND2, NOR2, transmission gate and SR latch). The driver's blocks are being built, each as a cell of signoff/classd.toml. Every item that is not built or not met is listed in `signoff/pending`, which CI prints.

## Commands

| command | what it does |
| --- | --- |
| `make` | builds every layout and netlist of the gallery and the driver's blocks and runs sign-off |
| `make check` | builds them, runs the tests (`pytest`) and sign-off |
| `make driver` | builds the driver's primitive instances, blocks, LVS netlists and testbench decks |

`make symbols` copies freshly built symbols from build/sym to xschem/primitives, and `make driver-symbols` those of the driver's instances and blocks to xschem/driver and xschem/, where they are committed. Sign-off compares them with the built ones, so they must be copied after a change of the generator or of a block's ports.

Sign-off is `signoff run signoff/primitives.toml` for the primitives and `signoff run signoff/classd.toml` for the driver, and `make check` fails when either fails. The last line of each is its verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Tools

The project needs Magic, netgen, ngspice, KLayout (the Python module klayout.db), xschem, Python 3.11 with pytest, and the sign-off command `signoff`, which runs DRC (the kit's KLayout deck and Magic's full rules), LVS (netgen) and extraction. The SKY130 kit must be installed as `$PDK_ROOT/sky130A`.

## Primitives

| primitive | function | parameters |
| --- | --- | --- |
| `bridge_switch` | one row of nfet_g5v0d10v5 or pfet_g5v0d10v5 fingers with shared source and drain diffusion, a body tie ring with tap columns between finger groups, a gate strap, and source and drain buses on met3 and met4 | `device`, `w` and `l` of one finger (um), `fingers`, `current_ma`, and optionally `body_current_ma` (1 % of `current_ma` if not given) and `ring_width` (um) |
| `guard_ring` | a closed p-tap ring, or an n-tap ring in a closed n-well ring, with a met1 strap, around a box centred on the origin | `kind` (`ptap` or `nwell`), `inner_width`, `inner_height` (um), `current_ma`, and optionally `width` (um) |
| `switch_in_ring` | an NMOS bridge switch inside a p-tap guard ring that is tied to its body by a met1 bridge | as `bridge_switch` without `body_current_ma`, and optionally `clearance` (um, at least 1) |
| `device` | one multi-finger nfet_g5v0d10v5, pfet_g5v0d10v5 or nfet_05v0_nvt in one or more rows, with dummies at every row end and a body ring | `device`, `w` and `l` of one finger (um), `fingers`, `current_ma`, and optionally `rows` (1 to 8), `dummies` (1 to 4 at each row end), `body_current_ma` and `ring_width` |
| `current_mirror` | a mirror of 2 to 8 devices in a ratio such as 1:4 or 2:3, interdigitated or common-centroid, in one or two rows, the first device diode-connected | as `device`, with `fingers` a unit, `ratio`, `pattern` (`interdigitated` or `common_centroid`), `current_ma` of the first device, and optionally `rows` (1 or 2), `units` a ratio step and `diode` |
| `differential_pair` | a pair with a common source, ABBA in one row or cross-quad in two, with an optional tail device in its own row | as `device`, with `fingers` a unit, `pattern` (`abba` or `cross_quad`), `current_ma` of the tail, and optionally `units` a device (even; if not given, 2, or 4 where one unit's fingers are odd), `tail_fingers`, `tail_w` and `tail_l` |
| `resistor` | unit strips of res_xhigh_po, res_high_po or res_generic_nd__hv in one row, joined in series on met2 tracks, with dummies at both row ends and a p-tap ring: a ladder with a tap port at each end of each segment, a matched pair, or a single resistor, each unit optionally in series with a strip of a second device | `device`, `w` and `l` of one strip (um, the kit's l), `pattern` (`binary` or `thermometer` with `bits` and for a thermometer an optional `fixed` part in units, `ladder` with `units` a list of unit counts, `pair` with two unit counts, `single` with one), `current_ma` of the chain, and optionally `series` (a table of `device`, `w` and `l`), `dummies` (1 to 4), `body_current_ma` and `ring_width` |
| `mim_array` | cap_mim_m3_1 capacitors of equal units in one rectangular array inside rings of dummy units, over a met1 shield, in a p-tap guard ring; one capacitor, or several that are each point-symmetric about the array's centre | `capacitors` (unit counts such as `[16]`, or a ratio such as `"1:1"` with `units` a ratio step), `w` and `l` of one unit (um, 2 to 30), `pattern` (`array` or `common_centroid`), `current_ma` of each capacitor's plates (one value or a list), and optionally `dummies` (1 to 3 rings), `ring_current_ma` (1 % of the plate currents if not given), `ring_width` and `strap_width` (um) |
| `inverter`, `nand2`, `nor2`, `transmission_gate`, `sr_latch` | an NMOS part of nfet_g5v0d10v5 rows in a p-tap ring below a PMOS part of pfet_g5v0d10v5 rows in an n-well ring, from the generator of matched rows, the nets of both parts joined by met3; ports A Y, A B Y, A B Y, A B EN ENB and S R Q QB, then VDD VSS | `wn`, `ln`, `fingers_n`, `wp`, `lp`, `fingers_p`, `current_ma`, and optionally `ring_width`, `nmos` and `pmos` |

Each primitive draws what its design current needs. A width that is not given (`width`, `ring_width`) is sized from the current, and a width that is given and too narrow for the current raises an error. Each primitive checks its input and raises an error that names the parameter before anything is written.

A design current that the channel cannot conduct is refused. The largest drain current per um of channel width of each device is estimated with ngspice from the kit's models at |Vgs| = |Vds| = 5.5 V and process ff, as the largest over -40 C, 27 C and 125 C, a set of finger widths from 0.42 um to 100 um and lengths sampled from the device's least L to 20 um. `python3 -m myskyclassdcells.channel_table --write` runs it in build/channel_run and writes `myskyclassdcells/data/channel_current.toml`, where each tabulated value is the largest found at its L or at any longer L. A finger takes the value at the greatest tabulated L that is not above its own L. A primitive that takes a device and a design current raises an error that names `current_ma` when the current is more than its fingers conduct at that value, and the message gives the least `fingers` (or `tail_fingers` for the tail of a pair) that carries it. A mirror's device carries its share of the ratio, and each side of a pair carries the whole tail current. A pair that is given no `units` is offered the least finger count that carries the current at the unit count which that finger count takes. The kit's pfet_g5v0d10v5 conducts more at some longer lengths (0.658 mA/um at L = 0.79 um against 0.511 mA/um at 0.5 um in the generator's run), so its value at the least L is 0.6576 mA/um. Between the generator's widths the same model peaks higher at two points that `tests/test_channel.py` simulates (6.8 mA/um at W = 3.05 um and L = 0.5 um, 0.276 mA/um at W = 2.74 um and L = 2 um, both at -40 C). The table does not bound them, and pytest lists the case as xfailed.

The source and drain stripes of the bridge switch stack li1 and met1 to met4 over the whole finger, with contact and via columns at every level. The number of columns at each level, the strap width and the diffusion width between gates are computed from the design current, so a stripe that one column of cuts cannot feed gets as many columns as it needs. Stacked layers are taken to share a stripe's current in proportion to their sheet conductance, and every via level is taken to carry the whole stripe current. Beyond the diffusion only the met3 and met4 run to the bus carries the stripe current, and the strap is sized for that run. licon and mcon columns fill the stripe between the gates, because the contacts (185 ohm a cut on n-diffusion and 585 ohm on p-diffusion in the kit's extraction rules) and the diffusion between them and the gate set most of the layout's share of the on-resistance. The buses are sized for the whole design current flowing to one end. The body ring, the guard ring and the bridge between them are sized for the body current in the same way, with the cut count of the ring's contact arrays checked as well as its width. The current limits are in `myskyclassdcells/data/current_limits.toml`. Metal and via limits are read at run time from the kit's technology LEF (sky130_fd_sc_hd__nom.tlef), licon and li1 limits are stated there with their reasoning, and every limit is derated from 90 C to 125 C. The sizing of each built instance is written to build/sizing.

Fingers are split into groups with a tap column between groups, so that no diffusion lies more than 15 um from a tap (latch-up rules LU.2 and LU.3 of Magic's deck). A finger up to 26.7 um wide is within that distance of the ring above and below it, whatever the row length. A wider finger whose source and drain columns would place diffusion out of reach of any tap is refused, and the error gives the finger count that the current needs.

At long channels the strap is wider than the diffusion it sits on and reaches past the end of the row. The space from the row end to the body ring and to each tap column is therefore taken from the strap width and the wide-metal spacing of met1 (met1.3b), not from a fixed distance.

The device, the mirror and the pair share one generator of matched rows. Each row is one diffusion strip of fingers of equal W and L with a dummy (or more) at each end. Fingers of different devices meet at a shared source stripe, and each device has its own drain stripes, so a run of one device's fingers between other devices must hold an even number of fingers. A dummy's two stripes are on the net of the stripe beside it, and so is its gate, so it never conducts.

A matched cell is matched in what it draws as well as in the order of its gates. Every device has the same drain diffusion a finger, counting the stripes of the dummies beside it, so a row that would end on one device's drain is not drawn. A mirror that is given no `units` takes the least multiple of its ratio that its pattern realises in this way, placing units in adjacent pairs where single units cannot share a source. A pair that is given no `units` takes 2, or 4 where an odd number of fingers at each end of an ABBA row would end it on A's drain, and a given `units` that ends a row so is refused with an error that names `fingers`. An ABBA row has a dummy in its middle, so that each side has as many fingers whose source is shared with a dummy as the other.

In a row of one device the gates are contacted below the row onto a met2 track and the source and drain stripes have met1 straps up to met2 tracks above it. In a row of several devices the source has a track on both sides of the row, each device's drain track lies on one side and its gate track on the other, the sides alternating from device to device, and the gate tracks lie beyond the stripe tracks, so that no strap passes a gate contact. The two sides of a pair thus see mirrored stacks, and a cross-quad is its own mirror image about the line between its rows with A and B exchanged. Where a pair has a tail row, every pair row has a second source track beyond its gate tracks on both sides, so that no gate track faces the tail's tracks. A net with tracks in more than one place has a met3 riser on each side of the rows, and every riser runs the whole height of the tracks, so that it crosses every track. On the right the risers of a pair's two sides trade places. Rows are centred on the longest, and each net's pin is a label at the middle of its topmost track. A row of several devices whose mirrored stacks would leave its diffusion out of the taps' reach, because the tracks of a large current are tall, keeps the one-sided plan of a single device, and its sizing record says so (`one_sided`).

Each row sits in its own hole of the body ring, with a tap bar between rows. An n-channel row lies far enough above the tap below it that the thick oxide which Magic draws around both, widened to 0.84 um where they are narrower, keeps the 0.7 um spacing of hvi.2a, which moves a row of 0.42 um or 0.425 um fingers up by 5 nm. A finger is refused where the point of its diffusion farthest from the tap contacts below and above its hole lies more than 14 um from them. That point is the middle of the hole, or the edge of the diffusion nearest it where the tracks on one side are tall. The error names the parameter that set the width (`w`, or `tail_w` for a tail row that is given one) and gives the widest finger that fits, found on the 5 nm grid with the tracks that that width needs, the least over all rows whose width that parameter sets. Tracks, straps, cut counts and risers are sized from the design currents. In a pair each side is sized for the whole tail current, which it carries at full imbalance. The nfet_05v0_nvt pair takes an nfet_g5v0d10v5 tail.

An interdigitated arrangement spreads every device through every row. In each row the gaps between a device's consecutive units, counted around the row as a ring, differ by at most one unit. A device with one unit in a row sits in its middle unit, which needs an odd number of units, or in a two-row cell in the place mirrored from its one unit in the other row, and every device has a unit in every row. A row with the same units as the row below it is that row reversed, which puts every device's centroid at the centre of the two rows. Of the arrangements that keep the rule, the one with the least distance between device centroids is drawn, and a mirror given no `units` takes the least multiple of its ratio at which one exists. A common-centroid arrangement is a palindrome in row-major order.

The resistor primitive draws every strip of a cell with the same W and L, so a segment of n units is n strips in series and a ladder's steps match to the strip. The poly resistors take the kit's discrete widths (0.35, 0.69, 1.41, 2.85 and 5.73 um), because Magic extracts them as the models of those widths (sky130_fd_pr__res_xhigh_po_0p69 and so on), and their l is the kit's, the length of the poly.res marker, which Magic writes over the body and 80 nm into each head. The least l of a poly strip is therefore 0.51 um, the 0.35 um body of poly.1a and 80 nm at each end, and a shorter l is refused with an error that names `l` and gives that length. Each poly strip has a contact head of 2.16 um at both ends (licon.1c), and each n-diffusion strip a diffusion head with as many contact rows as its current needs. A strip's heads are contacted to met1 pads, and each node of the chain has a met2 track in the channel above or below the row, found by colouring the intervals between the columns that it joins, with met1 risers and via1 at both ends. The chain runs up the first strip, down the next and so on, so the nodes alternate between the two channels. A pair is a palindrome of A and B columns wherever at most one unit count is odd, so its centroids coincide; with two odd counts its columns are spread evenly and the sizing record says that its centroid is not held. With `series`, every unit is a strip of the main device in the upper row in series with a strip of the second device below it, joined by a met1 strap, which is how R1 of the oscillator combines res_xhigh_po and n-diffusion for temperature compensation. The dummies' heads are strapped on met1 to the p-tap ring, and the dummies and every resistor's substrate terminal are on the ring's port B. A row of n-diffusion gets p-tap columns between groups of strips, so that no diffusion is farther than 14 um from a tap (LU.2). The heads' licon slots and mcon, the pads, risers, via1 and tracks are sized from `current_ma`. Every track is wide enough for the rows of via1 cuts that the current needs where a riser lands on it, because a riser as wide as its pad may hold only one or two columns. A poly strip whose fixed head length cannot hold the cuts that the current needs is refused with an error that names `w` and gives the least width that carries it, or, for the strip of the second device, names `series` and gives the least `w` of the series strip that carries it.

The inner box of a guard ring must be at least 0.57 um on each side for a p-tap ring and 2.66 um for an n-well ring, whose hole must keep the 2.0 um spacing of high-voltage n-well (nwell.8).

The MIM array places units of cap_mim_m3_1 (a mimcap plate on a met3 bottom plate, with mimcc cuts to a met4 pad) on a regular grid and surrounds the capacitors' units with `dummies` complete rings of dummy units. Capacitor A has the ports TA (top plate, met4) and BA (bottom plate, met3), B has TB and BB, and so on. The plates of every dummy, the shield and the guard ring are on VSS. The subcircuit lists every unit, dummies included, as its own instance with the top plate first. Units are 2 um to 30 um on each side, the bounds of Magic's own SKY130 device generator for this device. The array holds at most 400 units. The active units take the grid that needs the fewest units in all, the dummy rings included, of the grids that stand no farther from square on the layout than 2:1, or than the squarest grid that they fill exactly where that stands farther. Of grids of equal size the one nearest to square is taken, then the one of fewer rows. Where the units do not fill that grid, its empty places hold dummy units. They are taken from both ends of the bottom row inwards, each with the place that a half turn about the array's centre gives it, and the middle place is added where their number is odd, so every capacitor's centroid stays at the centre. A single capacitor of 83 square units with two dummy rings thus takes 7 by 13 places, 8 of them dummies, and 11 by 17 units in all. A single capacitor (`array`) fills the other places. Several capacitors (`common_centroid`) take the other places in pairs that the half turn exchanges, so that every capacitor's centroid is that centre. At most one capacitor may have an odd count, which takes the middle place of an odd grid, and two odd counts are refused with an error that says that their centroids cannot all be kept at the centre. Starting from an even spread of the pairs along the lower half of the grid, row by row and every other row backwards, two pairs of different capacitors are exchanged while that lowers the sum of 1/d^4 over every two units of one capacitor (d their distance on the layout), so that each capacitor's units spread through the array. Two capacitors whose counts differ by at most one form a checkerboard in a grid without empty places whose numbers of rows and columns add up to an even number, because the half turn then keeps a checkerboard's colours.

Every unit has the same plate, tabs and mimcc array. Its bottom plate has a met3 tab to the left, under every strap of the channel between it and the next column, with a via3 landing where it crosses its own strap. Its met4 top plate pad has a tab downwards over every strap of the channel below its row, with a via3 landing on its own. The bottom plate straps are met4, one for each net of the column, and run down to a met3 bus of each bottom net below the array. The top plate straps are met3, one for each net of the row, and run right to a met4 bus of each top net beside the array. A VSS strap lies at both sides of every channel, so that every plate strap has a strap of VSS between it and the nearest unit, and the two capacitors of a pair see the same wiring. Every met3 shape that is not a unit's own plate keeps 1.34 um from every mimcap (Magic's capm.11). The tab widths, the mimcc count, the straps (sized for the most units of their net in one column or row) and the buses (sized for the whole plate current) follow from the design currents, and so do the via3 landings. A given `strap_width` is the width of every strap and bus and is refused where any of them needs more. A unit whose current needs more mimcc cuts than it holds, or tabs wider than the unit, is refused. The array sits over nothing but a met1 shield that fills the guard ring's hole and joins the ring's met1, and no other wire passes under a unit. Met1 ties to the ring without a via, its sheet resistance (125 mohm/sq in Magic's extraction rules) is a hundredth of li1's (12.8 ohm/sq), so the shield holds VSS across the whole array, and it gives the bottom plates 40 % of the capacitance that a met2 shield would (34.5 against 86.2 aF/um2 of met3 over it).

## Geometry checks

Four invariants of every generated instance are checked on the GDS by the library's own code in `myskyclassdcells/checks`, with KLayout's Python module. The geometry bench (`python3 -m myskyclassdcells.checks.geometry_bench`) runs all four on every gallery cell as placed in `primitives_gallery`, and prints `pattern_errors`, `centroid_error_nm`, `missing_dummies`, `open_rings`, `em_margin_pct` and `resistor_error_pct`, which sign-off holds to the rows `pattern`, `centroid`, `dummies`, `rings`, `current_density` and `resistors`.

The ring rule takes each ring that a cell's sizing record lists, with its kind, its outer edge and the boxes that it guards. The tap diffusion under its implant that overlaps the ring's outer box, less what lies inside a guarded box, must be exactly one polygon with one hole for each guarded box, and each box must lie in its own hole. For an n-well ring the n-well must meet the same rule. The body ring of a bridge switch holds each finger group in its own hole between the tap columns. An n-well ring guards the hole of its well, 0.33 um inside the inner edge of its tap.

The density check follows each terminal's current on the connectivity that KLayout extracts from the GDS. Gates are found as poly over diffusion. Gates with one gate net between the same two nets form a device, and a device with a net that no other device touches carries that net's design current, shared among its gates by width. A gate with one net on both sides is a dummy and carries nothing. The gates of a device without a net of its own share the terminal's current by width. A source or drain stripe carries the current of the gates beside it, at most the terminal's current, through its licon, mcon and via columns, its stacked straps over the diffusion, the run of the straps out of the row, and the cuts where the run lands on the next wiring layer up. Beyond each edge of a row, up to the next row of diffusion, the wires of the terminal (met1 and above, because li1 is only a landing) carry along the row the current of the stripes that leave the row there, and the cuts between those layers carry it too. Where a cell has rows above one another, the wires of a terminal that pass beside a row carry the current of the stripes that leave rows on the far side from the terminal's pin. Only wires that run the row's whole height count there, as one piece or as pieces on adjacent layers joined by cuts, so a strap whose end overhangs the diffusion carries nothing past the row. Every node of a resistor chain, with a pin or without, carries the chain's design current through the licon and mcon of each resistor head that it touches, its met1, the via1 where that met1 meets a met2 track, and the track. Resistor bodies under the kit's poly.res (66/13) and diff.res (65/13) markers conduct nothing in this connectivity, so the two heads of a body are two nets. A tie terminal (a ring or a body tie) carries its whole current through the licon and mcon of each tap, the stacked li1 and met1 over it, and every wire between taps, measured across the direction from one tap to the next. The margin of each item is its capacity at the limits of `myskyclassdcells/data/current_limits.toml` over its current, and `em_margin_pct` is the least margin of all items of all cells. A terminal without a design current, a pin without a net, a layer without a limit, a stripe that is not a rectangle or that has no path out of the row, and an unreadable GDS, sizing record, limits file or LEF stop the bench with an error and print no figure. The bench also compares the gates that it found with the devices of the extracted netlist of `primitives_gallery`, count and width, n and p apart.

The pattern check reads every cell whose sizing record states a pattern of matched devices. It finds each gate as poly over diffusion, takes the nets of its gate and of the diffusion on both sides, and assigns it to the stated device whose gate, drain and source nets those are. A gate with one net on both sides cannot conduct and is a dummy. Gates on one diffusion polygon form a row, rows are read bottom up and fingers left to right, and every finger whose device differs from the stated order counts as a pattern error, as does every finger that one list holds and the other lacks. Each row end whose finger is not a dummy counts as a missing dummy. In an interdigitated cell each row's active fingers are read in units of the size that the sizing record states, and every unit that breaks the interdigitated rule (in the Primitives section), or that holds fingers of more than one device, counts as a pattern error too. In every cell of several devices the centroid of each device is the area-weighted centre of its gates, and the centroid error is the largest distance between two of them. The bench prints each cell's centroid error, marking those of interdigitated cells as not held, and `centroid_error_nm` of the worst common-centroid cell (the common-centroid mirrors and the pairs), together with `pattern_errors` and `missing_dummies` summed over all cells. A device with no finger found, and an interdigitated record without its unit size, stop the bench with an error.

The resistor check reads every resistor body of a cell from the GDS. A body is a polygon of the kit's poly.res (66/13) or diff.res (65/13) marker, and it must be a rectangle over poly or diffusion that meets a head of that layer on two opposite sides, each head covering its whole side on one net. W is measured across the current and L along it, so the L of a poly body is the length of its poly.res marker, which is the kit's l, and diff.res lies exactly over a diffusion body. The devices are the `sky130_fd_pr__res_*` instances of the cell's subcircuit (`build/spice/CELL.spice`, option `--spice`), whose W is their `w=` or the width in the model name (`sky130_fd_pr__res_xhigh_po_0p69` is 0.69 um wide) and whose L is their `l=`. Bodies are paired with devices by the circuit alone, with the labelled nets as ports. From each port that one body and one device meet, the walk pairs them and goes on through their far heads, so each series chain is followed from port to port, and a poly body must stand where the device is a poly resistor. Bodies with both heads on one net are dummies and are paired with the subcircuit's dummies on that net, in order of size. A body that breaks the rules above, a body without a device, a device without a body, a net where the walk finds more than one way on, and a subcircuit line that cannot be read stop the bench with an error that names the cell and the body or device. `resistor_error_pct` is the largest of `|W_drawn/W_sub - 1|` and `|L_drawn/L_sub - 1|` over every body of every cell, in %, and the bench names the worst body with its drawn and stated W and L. A gallery without a resistor stops the bench.

signoff lvs compares the W and L of every resistor within 1 %, after resistors in series between nets that are not ports are merged, and it drops shorted dummies. It therefore sees a wrong total length between two ports, such as the planted fault below, but not a dummy of the wrong size or an error in one unit of a merged string that the other units make up. res_nd with both dummies drawn 8 um long instead of 10 um passed DRC and LVS in a trial run of `signoff run --only drc,lvs` on a copy over commit 4bed0ea, and the resistor check gave 20 % for it.

The same walk gives each body its owner. The bodies between ports T(k-1) and Tk belong to segment Sk, those between PA and NA to resistor A, between PB and NB to B and between P and N to R, and a body with both heads on a ring port is a dummy. Bodies whose heights overlap form a row, and rows are read bottom up and bodies left to right. Every cell whose sizing record holds `resistors` states its rows in the same way, and every body whose owner differs from the stated one counts as a pattern error. Every row end that is not a dummy counts as a missing dummy. Both are added to `pattern_errors` and `missing_dummies`. A pair whose record states `centroid_held` has the distance between the area-weighted centres of its A and B bodies in `centroid_error_nm`, as a common-centroid mirror has.

In the sign-off run of branch rescheck over commit 4bed0ea (`signoff run signoff/primitives.toml`, 2026-12-22), the geometry bench matched every body of the four resistor cells with its device exactly (`resistor_error_pct = 0.000`), with no column out of its stated order, no row end without a dummy and a centroid error of 0.000 nm for res_pair_hpo. The planted fault `tests/faults/resistor_segment.patch` draws the one unit of segment S1 of res_ladder_bin5 twice as long and leaves the subcircuit unchanged, and the faults check of the same run found it caught by the row `resistors` (100 % against at most 1 %). The bench run by hand on a copy with the fault applied gave `resistor_error_pct = 100.000` (XR1, L 8.000 um drawn and 4.000 um stated). It ran without `--netlist`, because signoff extract writes no netlist for a layout that fails LVS. DRC passed on that copy, and signoff lvs failed it as well, because the unit lies alone between T0 and T1.

A MIM array is measured from its GDS in the same way. The capm layer (89/44) is a conductor of its own, and a via3 cut over capm joins it to met4 and not to met3. The pattern check takes every capm rectangle as a unit, with the net of its top plate and the net of the met3 under it, and assigns it to the stated capacitor whose plate ports those are, or to the dummies where both plates are on one net. Units are read on the grid of their centres, rows bottom up and columns left to right. Every place whose unit differs from the stated grid, or that one grid has and the other lacks, is a pattern error, and every place of the outer ring that holds no dummy is a missing dummy. The centroid of each capacitor is the area-weighted centre of its units, and the centroid error is the largest distance between two of the capacitors' centroids and the centre of the array, which the `centroid` row holds for every array. The density check follows each plate's current from its pin through its wires and cuts to the units, which draw it in proportion to their area. The wires and cut groups of a plate must form a tree from the pin, every cut group (via3 or mimcc) carries what flows beyond it, and every wire carries what flows through it over its narrowest width. The wires above met1 of a tie that holds only dummy units carry no current. A unit that is not a rectangle, a unit without one top and one bottom plate net, a plate without a pin or a design current, plate wires that form a loop or a layer below met3 on a plate, and a record without its grid stop the bench with an error.

`primitives_gallery` places every gallery cell in one row, 20 um apart, labels each port as CELL_PORT, and joins every port of a p-tap ring as VSS, because the substrate joins them. It is built by `python3 -m myskyclassdcells.top` and signed off like the other cells.

## Benches

| bench | what it measures |
| --- | --- |
| `benches/switch_ron.sp` | on-resistance of bsw_n_driver and bsw_p_driver, gate driven fully on, 50 mV across the channel, on the netlist extracted with wire resistance (`parasitics = "rc"`) |
| `benches/mismatch.sp` | ratio error of the gallery's current mirrors and input offset of its differential pairs at their design currents, one mismatch sample a run, held as sigmas over 300 samples at tt against the hand calculation of `myskyclassdcells/mismatch.py` |
| `benches/systematic.sp` | systematic ratio error of every mirror and input offset of every pair of the gallery, without mismatch, on the netlists extracted with wire resistance, under the conditions of `benches/mismatch.sp`; its figures are printed in doc/primitives.rst and held by no row |
| `myskyclassdcells/checks/symmetry.py` | side-to-side extracted capacitance of every pair of the gallery, held by the row `cap_symmetry` |
| `benches/ladder.sp` | resistance of res_ladder_bin5 at every code (the series of the segments whose bits are set) and of R1 (res_r1_comp) at every code from T0 to T(k+1), from one operating point with VDD/2 across each string, on the netlists extracted with wire and contact resistance; `benches/ladder.py` prints the least step and the DNL over the mean step, R1's codes 0 and 31 over code 16 and in kohm |
| `benches/r1_tc.sp` | drift of R1 at every code from -40 C to 125 C against 27 C at each corner's process, temperature swept with `option temp` in one run, beside a plain resistor whose tc1 proves the sweep (`benches/r1_tc.py`) |
| `benches/deadtime_loop.sp` | a behavioural first-order BD loop with a dead time, for the dead-time distortion term of `myskyclassdcells/sizing.py`, run by `tests/test_sizing.py` through `benches/deadtime_loop.py`; no row holds it |
| `benches/mim_ratio.sp` | ratio error C_A / C_B - 1 of the two capacitors of mim_integrator, from the plate currents of an AC analysis, one mismatch sample a run, held as a sigma over 300 samples at tt (`mim_ratio_pair`) against the hand calculation of `myskyclassdcells/mismatch.py` |
| `benches/mim_capacitance.sp` | capacitance between the plates of every capacitor of the gallery's MIM arrays at each corner; no row holds it, and `tests/test_mim.py` compares it with the kit's camimc and cpmimc |
| `benches/logic_inv.sp` | switching threshold of logic_inv (DC sweep), its delays into 50 fF, drive currents and output capacitance, with the hand estimate C V / (2 I) of each delay, held by `inv_threshold` and `inv_delay` |
| `benches/logic_latch.sp` | set, reset and 100 ns hold of logic_latch as 0/1 figures and its set and reset delays, held by the `latch_*` rows |

signoff extracts from the GDS, where the kit's input rules for licon and mcon merge licon cuts 0.17 um apart and mcon cuts 0.19 um apart into one contact area. Magic's resistance extraction gives each merged area one node at its centre, so the diffusion is charged at full sheet resistance out to that centre and li1 carries the stripe current to it. bsw_n_driver's 6 licon and 5 mcon columns a stripe merge in this way, and it extracts over its 1.0 ohm limit. bsw_p_driver extracted higher with two licon columns a stripe than with one, although added cuts can only lower a resistance. The wiring is extracted once, at nominal resistance, for every corner. The on-resistance rows are therefore held open. `myskyclassdcells/checks/switch_ron.py` estimates the wiring resistance of a bridge switch from its sizing record and the kit's extraction values, and `tests/test_switch_ron.py` adds it to the devices-only on-resistance at each corner. pytest lists a case that misses its limit as xfailed with its reason.

The symmetry bench (`python3 -m myskyclassdcells.checks.symmetry`) compares the two sides of every differential pair of the gallery on the flat extracted netlist of `primitives_gallery`. Side A is GA and DA, and side B is GB and DB. The mirror image of a net exchanges GA with GB and DA with DB and keeps every other net, including the body, which is VSS for a pair in a p-tap ring. The capacitance between two nets is the sum of every capacitor between them, in either order of its nodes. For GA and DA the capacitance to each other net of the cell is compared with the capacitance between the mirror images of the two nets, except where the mirror image is the same two nets (GA with GB, DA with DB). The tolerance of a comparison is 5 % of the larger value or 0.5 fF, whichever is larger. The bench prints the worst comparison of each cell and `cap_asymmetry`, the largest difference over its tolerance, which sign-off holds to at most 1 in the row `cap_symmetry` at tt. A netlist that cannot be read, a line that cannot be parsed, a gallery without a differential pair, a pair net that is on no element of the netlist, a pair without a capacitor on GA, GB, DA or DB and a missing sizing record stop the bench with an error and print no figure. `tests/test_symmetry.py` also extracts one met2 track over field with Magic and compares it with the kit's area and perimeter capacitance of metal2.

## Gallery

`cells/gallery.toml` is the fixed list of instances that are built and signed off in CI.

| cell | content |
| --- | --- |
| bsw_n_small, bsw_p_small | 4 fingers of 10 um, L = 0.5 um, 4 mA and 3 mA |
| bsw_n_driver | the driver's NMOS switch, 48 fingers of 50 um, L = 0.5 um, 200 mA |
| bsw_p_driver | the driver's PMOS switch, 144 fingers of 50 um, L = 0.5 um, 200 mA |
| ring_ptap, ring_nwell | a guard ring alone around a 20 um by 10 um box |
| bsw_n_small_ringed | bsw_n_small inside its p-tap guard ring |
| bsw_n_long_ringed | 5 NMOS fingers of 28.47 um, L = 1.89 um, 15.97 mA, inside its p-tap guard ring |
| bsw_p_long | 12 PMOS fingers of 40 um, L = 3 um, 40 mA, in two groups with a tap column between them |
| bsw_n_columns | 4 NMOS fingers of 10 um, L = 0.5 um, 12 mA, with two or three contact columns a stripe |
| ring_nwell_sized | an n-well ring around a 20 um by 10 um box at 3.203 mA, sized 4.02 um wide |
| dev_n | an nfet_g5v0d10v5 device, 4 fingers of 5 um, L = 1 um, 0.5 mA |
| dev_p_min | a pfet_g5v0d10v5 device of one finger at the least W and L (0.42 um, 0.5 um), 0.01 mA |
| dev_n_rows | 7 nfet_g5v0d10v5 fingers of 4 um, L = 0.5 um, in rows of 4 and 3 fingers, 4 mA, with two contact columns a stripe |
| mirror_n_1to4 | NMOS mirror 1:4, interdigitated, units of 2 fingers of 4 um by 4 um, 5 uA reference |
| mirror_p_1to1_cc | PMOS mirror 1:1, common-centroid in one row, units of 2 fingers of 8 um by 4 um, 7.4 uA |
| mirror_n_1to2_cc2 | NMOS mirror 1:2, common-centroid in two rows, units of 2 fingers of 4 um by 4 um, 7.4 uA reference |
| mirror_n_outputs | NMOS mirror 2:1:1:2, common-centroid, gate as a port, units of 2 fingers of 2 um by 2 um |
| pair_n_abba | nfet_g5v0d10v5 pair, ABBA, 4 fingers of 5 um by 2 um a device, 20 uA tail |
| pair_n_crossquad | nfet_g5v0d10v5 pair, cross-quad, with a tail row of 4 fingers, L = 4 um |
| pair_nvt | the comparators' nfet_05v0_nvt pair, ABBA, 4 fingers of 5 um by 1 um a device, with an nfet_g5v0d10v5 tail |
| pair_opamp | the opamp's input pair, cross-quad, 4 fingers of 20 um by 10 um, 800 um2 a device |
| pair_n_abba_f1 | nfet_g5v0d10v5 pair, ABBA, units of one finger of 4 um by 1 um, 10 uA tail, which takes 4 units a device so that both sides have equal drain diffusion |
| mirror_n_1to1_id, mirror_n_1to1_id2 | NMOS mirror 1:1, interdigitated, in one row and in two, units of 2 fingers of 4 um by 4 um, 7.4 uA |
| mirror_n_1to3_id, mirror_n_1to3_id2 | NMOS mirror 1:3, interdigitated, in one row and in two, units of 2 fingers of 4 um by 4 um, 5 uA reference |
| res_ladder_bin5 | 5-bit binary res_xhigh_po ladder, strips of 0.69 um by 4 um, segments of 1, 2, 4, 8 and 16 strips between taps T0 to T5, 10 uA |
| res_pair_hpo | matched res_high_po pair, 16 strips of 1.41 um by 41 um a resistor (921 um2 of body each), 10 uA |
| res_nd | res_generic_nd__hv resistor of 4 strips of 0.42 um by 10 um, 10 uA |
| res_r1_comp | R1 of the carrier oscillator, a fixed part of 39 units and 31 trim units between taps T0 to T32, each unit a res_xhigh_po strip of 2.85 um by 2.68 um in series with an n-diffusion strip of 0.42 um by 8.84 um, 10 uA |
| mim_ramp | the oscillator's ramp capacitor, 16 units of 22.2 um by 22.2 um (about 1 pF each) in one capacitor inside one ring of dummy units, 20 uA |
| mim_integrator | the integrating capacitors, 1:1 common-centroid, 20 units of 22.2 um by 22.2 um each, 20 uA each |
| logic_inv, logic_nand2, logic_nor2 | inverter, NAND2 and NOR2 at their default sizes, 0.5 mA |
| logic_tg | transmission gate at its default size, 0.1 mA |
| logic_latch | SR latch of two NOR2 at its default size, 0.2 mA |
| primitives_gallery | every cell above, placed in one top cell |

## Driver blocks

Each block of the driver is one cell of signoff/classd.toml, made from four sources:

| source | content |
| --- | --- |
| cells/driver.toml | the block's primitive instances, in the format of the gallery, each name prefixed by its block; an instance used many times is listed once |
| xschem/BLOCK.sch | the schematic, drawn from the instances' symbols in xschem/driver with iopin symbols for the ports |
| layout/BLOCK.py | the placement script, which places the instances, draws the wires, vias and the block's own rings, and labels the ports |
| xschem/tb_*.sch | testbenches, with the block's symbol, sources from xschem's devices library and the control lines in a code_shown symbol |

make builds the instances into build/driver (their Magic scripts, .mag, GDS, subcircuits and symbols), runs each placement script into build/driver/blocks/BLOCK.tcl and Magic on it into build/driver/gds/BLOCK.gds, netlists each schematic with xschem (`lvs_netlist` set, so the block is a subcircuit) and appends the library's subcircuit of every instance into build/lvs/BLOCK.spice, which LVS compares with the layout, and netlists each testbench into build/benches/tb_*.spice, which a [[bench]] of classd.toml names as its deck. A primitive's symbol is an xschem `primitive`, so xschem writes its instance line and looks for no schematic below it. A block's symbol xschem/BLOCK.sym is a `subcircuit`, written by `make driver-symbols` from the port order of the block's netlist. A symbol that xschem cannot find fails the build.

The schematic of R1 (xschem/r1.sch), with its 130 instances, is written by `python3 xschem/gen_r1.py`, and tests/test_r1.py holds the committed file to the generator's output and the built netlist to the block's netlist; doc/r1.rst is its datasheet.

A placement script uses `myskyclassdcells.block`. `Block.place(cell, x, y, orientation)` calls Magic's getcell with the cell's origin at (x, y) um, in one of Magic's orientations 0, v (upside down), h (sideways) and 180, and returns the instance, whose `pin(port)` gives the port's pin shape and layer in the block's coordinates, read from the instance's GDS. `wire` draws a Manhattan path on one metal, `via` a stack of contacts with both metals around each cut, `ring` a closed p-tap or n-well ring, `port` a labelled port of the block, and `net_label` a label of an inner net that a testbench probes, which is not a port. tests/cases/block holds a small example (an inverter of two device instances with its schematic and a testbench), which `signoff run --only drc,lvs,pex` passed in a trial copy of the project on 2026-12-22, and whose testbench ran through `signoff sim`.

## Files

| path | content |
| --- | --- |
| myskyclassdcells/ | the library: technology data, geometry, Magic Tcl, SPICE and xschem writers, current limits, primitives, the gallery top cell, the geometry checks and the driver's sizing equations (`python3 -m myskyclassdcells.sizing`) |
| cells/ | instance lists of the gallery and of the driver's blocks |
| layout/ | placement scripts of the driver's blocks |
| xschem/ | schematics, testbenches and block symbols; xschem/primitives and xschem/driver hold generated symbols, committed |
| signoff/ | primitives.toml, classd.toml, the locked limits and the pending list |
| benches/ | ngspice decks |
| doc/ | the project's design review and the primitives' datasheet (primitives.rst) |
| tests/ | pytest suites, with own inputs in tests/cases and planted faults in tests/faults |
