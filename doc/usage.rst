Usage
=====

myskyclassdcells is a library of SKY130 analog layout primitives and a filterless class-D headphone driver (32 ohm,
2.7 V to 5.5 V, -40 C to 125 C) built from them alone. The project is built and signed off with make from the top of
the clone. make writes everything it builds into ``build/``, which is never committed. The library writes three
views of every primitive instance (a Magic Tcl script, a SPICE subcircuit and an xschem symbol) and a sizing record
(``build/sizing/CELL.json``) that holds the widths, cut counts and design currents that it chose.

Tools and kit
-------------

The project needs Magic, netgen, ngspice, KLayout (the Python module ``klayout.db``), xschem, Python 3.11 with
pytest, and the sign-off command ``signoff``, which runs DRC (the kit's KLayout deck and Magic's full rules), LVS
(netgen) and extraction. The SKY130 kit must be installed as ``$PDK_ROOT/sky130A``. PDK_ROOT defaults to
``/opt/pdk``, and the Makefile exports it, so that every tool that make calls, Magic and ``signoff`` included, reads
the same kit. A kit elsewhere is named on the command line (``make PDK_ROOT=/path/to/pdk``) or in the environment.
xschem needs ``$HOME/.xschem`` to exist.

Make targets
------------

.. list-table:: Make targets
   :header-rows: 1

   * - Command
     - What it does
   * - ``make``
     - builds every layout and netlist of the gallery and the driver's blocks and runs sign-off
   * - ``make check``
     - builds them, runs the tests (``python3 -m pytest -q -rx tests``) and sign-off
   * - ``make primitives``
     - builds the gallery's views into ``build/tcl``, ``build/spice``, ``build/sym`` and ``build/sizing``, runs Magic
       on every script into ``build/gds``, and builds ``primitives_gallery``
   * - ``make driver``
     - builds the driver's primitive instances, blocks, LVS netlists and testbench decks
   * - ``make symbols``
     - copies freshly built symbols from ``build/sym`` to ``xschem/primitives``
   * - ``make driver-symbols``
     - copies the symbols of the driver's instances and blocks to ``xschem/driver`` and ``xschem/``
   * - ``make test``, ``make signoff``
     - the tests alone or sign-off alone, after building
   * - ``make clean``
     - removes ``build/``

The symbols in ``xschem/primitives``, ``xschem/driver`` and ``xschem/`` are committed. Sign-off compares them with
the built ones, so they must be copied after a change of the generator or of a block's ports.

Sign-off is ``signoff run signoff/primitives.toml`` for the primitives and ``signoff run signoff/classd.toml`` for
the driver. ``make signoff`` runs both, the primitives first, and fails when either fails. make prints the Magic,
xschem and Python commands that it runs, and each sign-off run then prints one line a check (PASS, FAIL, OPEN or
N/A, the check's name and its count of items) and ends with its verdict. The last line of ``make`` and of ``make
check`` is therefore the driver's verdict, or make's own error line where a run failed. The tests of ``make check``
print one character a test and a summary line with the counts of passed, failed and xfailed tests, each xfailed test
with its reason.

.. list-table:: Verdicts
   :header-rows: 1

   * - Last line
     - Meaning
   * - SIGNOFF PASS
     - every check passed or had nothing to judge; only this is signed off
   * - SIGNOFF OPEN
     - some checks failed, and every one of them is listed in ``signoff/pending`` with its reason; the run exits 0
       and is not signed off
   * - SIGNOFF PARTIAL
     - ``--only`` left checks out; the run is no sign-off
   * - SIGNOFF FAIL
     - a check failed that the pending list does not hold; make fails
   * - SIGNOFF ERROR
     - the configuration cannot be read; make fails

``signoff/pending`` lists every item that is not built or not met, one row a key with its reason. ``.ci/run`` runs
``make check`` with every core and prints that list after it. While working on one cell or bench, ``signoff run
CONFIG --only CHECKS`` runs some checks and ``signoff sim CONFIG BENCH --corner CORNER`` one bench, and every run
leaves its logs and ``report.json`` in ``build/signoff/NAME/``.

Primitives
----------

Each primitive is one ``[[cell]]`` table of ``cells/gallery.toml`` or ``cells/driver.toml``, with its name, the
primitive's name as ``primitive`` and the parameters below. ``python3 -m myskyclassdcells.gallery FILE --build DIR``
writes the views of every cell of FILE (``build/tcl/CELL.tcl``, ``build/spice/CELL.spice``, ``build/sym/CELL.sym``
and ``build/sizing/CELL.json``), ``--list`` prints the cells' names, and ``make primitives`` runs Magic on every
script.

.. list-table:: Primitives
   :header-rows: 1

   * - Primitive
     - Function
     - Parameters
   * - ``bridge_switch``
     - one row of nfet_g5v0d10v5 or pfet_g5v0d10v5 fingers with shared source and drain diffusion, a body tie ring
       with tap columns between finger groups, a gate strap, and source and drain buses on met3 and met4
     - ``device``, ``w`` and ``l`` of one finger (um), ``fingers``, ``current_ma``, and optionally
       ``body_current_ma`` (1 % of ``current_ma`` if not given) and ``ring_width`` (um)
   * - ``guard_ring``
     - a closed p-tap ring, or an n-tap ring in a closed n-well ring, with a met1 strap, around a box centred on the
       origin
     - ``kind`` (``ptap`` or ``nwell``), ``inner_width``, ``inner_height`` (um), ``current_ma``, and optionally
       ``width`` (um)
   * - ``switch_in_ring``
     - an NMOS bridge switch inside a p-tap guard ring that is tied to its body by a met1 bridge
     - as ``bridge_switch`` without ``body_current_ma``, and optionally ``clearance`` (um, at least 1)
   * - ``device``
     - one multi-finger nfet_g5v0d10v5, pfet_g5v0d10v5 or nfet_05v0_nvt in one or more rows, with dummies at every
       row end and a body ring
     - ``device``, ``w`` and ``l`` of one finger (um), ``fingers``, ``current_ma``, and optionally ``rows`` (1 to
       8), ``dummies`` (1 to 4 at each row end), ``body_current_ma`` and ``ring_width``
   * - ``current_mirror``
     - a mirror of 2 to 8 devices in a ratio such as 1:4 or 2:3, interdigitated or common-centroid, in one or two
       rows, the first device diode-connected
     - as ``device``, with ``fingers`` a unit, ``ratio``, ``pattern`` (``interdigitated`` or ``common_centroid``),
       ``current_ma`` of the first device, and optionally ``rows`` (1 or 2), ``units`` a ratio step and ``diode``
   * - ``differential_pair``
     - a pair with a common source, ABBA in one row or cross-quad in two, with an optional tail device in its own
       row
     - as ``device``, with ``fingers`` a unit, ``pattern`` (``abba`` or ``cross_quad``), ``current_ma`` of the tail,
       and optionally ``units`` a device (even; if not given, 2, or 4 where one unit's fingers are odd),
       ``tail_fingers``, ``tail_w`` and ``tail_l``
   * - ``resistor``
     - unit strips of res_xhigh_po, res_high_po or res_generic_nd__hv in one row, joined in series on met2 tracks,
       with dummies at both row ends and a p-tap ring: a ladder with a tap port at each end of each segment, a
       matched pair, or a single resistor, each unit optionally in series with a strip of a second device
     - ``device``, ``w`` and ``l`` of one strip (um, the kit's l), ``pattern`` (``binary`` or ``thermometer`` with
       ``bits`` and for a thermometer an optional ``fixed`` part in units, ``ladder`` with ``units`` a list of unit
       counts, ``pair`` with two unit counts, ``single`` with one), ``current_ma`` of the chain, and optionally
       ``series`` (a table of ``device``, ``w`` and ``l``), ``dummies`` (1 to 4), ``body_current_ma`` and
       ``ring_width``
   * - ``mim_array``
     - cap_mim_m3_1 capacitors of equal units in one rectangular array inside rings of dummy units, over a met1
       shield, in a p-tap guard ring; one capacitor, or several that are each point-symmetric about the array's
       centre
     - ``capacitors`` (unit counts such as ``[16]``, or a ratio such as ``"1:1"`` with ``units`` a ratio step),
       ``w`` and ``l`` of one unit (um, 2 to 30), ``pattern`` (``array`` or ``common_centroid``), ``current_ma`` of
       each capacitor's plates (one value or a list), and optionally ``dummies`` (1 to 3 rings), ``ring_current_ma``
       (1 % of the plate currents if not given), ``ring_width`` and ``strap_width`` (um)
   * - ``inverter``, ``nand2``, ``nor2``, ``transmission_gate``, ``sr_latch``
     - an NMOS part of nfet_g5v0d10v5 rows in a p-tap ring below a PMOS part of pfet_g5v0d10v5 rows in an n-well
       ring, from the generator of matched rows, the nets of both parts joined by met3; ports A Y, A B Y, A B Y, A B
       EN ENB and S R Q QB, then VDD VSS
     - ``wn``, ``ln``, ``fingers_n``, ``wp``, ``lp``, ``fingers_p``, ``current_ma``, and optionally ``ring_width``,
       ``nmos`` and ``pmos``


Each primitive draws what its design current needs. A width that is not given (``width``, ``ring_width``) is sized
from the current, and a width that is given and too narrow for the current raises an error. Each primitive checks
its input and raises an error that names the parameter before anything is written.

Gallery
-------

``cells/gallery.toml`` is the fixed list of instances that are built and signed off in CI.

.. list-table:: Gallery cells
   :header-rows: 1

   * - Cell
     - Content
   * - bsw_n_small, bsw_p_small
     - 4 fingers of 10 um, L = 0.5 um, 4 mA and 3 mA
   * - bsw_n_driver
     - the driver's NMOS switch, 48 fingers of 50 um, L = 0.5 um, 200 mA
   * - bsw_p_driver
     - the driver's PMOS switch, 144 fingers of 50 um, L = 0.5 um, 200 mA
   * - ring_ptap, ring_nwell
     - a guard ring alone around a 20 um by 10 um box
   * - bsw_n_small_ringed
     - bsw_n_small inside its p-tap guard ring
   * - bsw_n_long_ringed
     - 5 NMOS fingers of 28.47 um, L = 1.89 um, 15.97 mA, inside its p-tap guard ring
   * - bsw_p_long
     - 12 PMOS fingers of 40 um, L = 3 um, 40 mA, in two groups with a tap column between them
   * - bsw_n_columns
     - 4 NMOS fingers of 10 um, L = 0.5 um, 12 mA, with two or three contact columns a stripe
   * - ring_nwell_sized
     - an n-well ring around a 20 um by 10 um box at 3.203 mA, sized 4.02 um wide
   * - dev_n
     - an nfet_g5v0d10v5 device, 4 fingers of 5 um, L = 1 um, 0.5 mA
   * - dev_p_min
     - a pfet_g5v0d10v5 device of one finger at the least W and L (0.42 um, 0.5 um), 0.01 mA
   * - dev_n_rows
     - 7 nfet_g5v0d10v5 fingers of 4 um, L = 0.5 um, in rows of 4 and 3 fingers, 4 mA, with two contact columns a
       stripe
   * - mirror_n_1to4
     - NMOS mirror 1:4, interdigitated, units of 2 fingers of 4 um by 4 um, 5 uA reference
   * - mirror_p_1to1_cc
     - PMOS mirror 1:1, common-centroid in one row, units of 2 fingers of 8 um by 4 um, 7.4 uA
   * - mirror_n_1to2_cc2
     - NMOS mirror 1:2, common-centroid in two rows, units of 2 fingers of 4 um by 4 um, 7.4 uA reference
   * - mirror_n_outputs
     - NMOS mirror 2:1:1:2, common-centroid, gate as a port, units of 2 fingers of 2 um by 2 um
   * - pair_n_abba
     - nfet_g5v0d10v5 pair, ABBA, 4 fingers of 5 um by 2 um a device, 20 uA tail
   * - pair_n_crossquad
     - nfet_g5v0d10v5 pair, cross-quad, with a tail row of 4 fingers, L = 4 um
   * - pair_nvt
     - the comparators' nfet_05v0_nvt pair, ABBA, 4 fingers of 5 um by 1 um a device, with an nfet_g5v0d10v5 tail
   * - pair_opamp
     - the opamp's input pair, cross-quad, 4 fingers of 20 um by 10 um, 800 um2 a device
   * - pair_n_abba_f1
     - nfet_g5v0d10v5 pair, ABBA, units of one finger of 4 um by 1 um, 10 uA tail, which takes 4 units a device so
       that both sides have equal drain diffusion
   * - mirror_n_1to1_id, mirror_n_1to1_id2
     - NMOS mirror 1:1, interdigitated, in one row and in two, units of 2 fingers of 4 um by 4 um, 7.4 uA
   * - mirror_n_1to3_id, mirror_n_1to3_id2
     - NMOS mirror 1:3, interdigitated, in one row and in two, units of 2 fingers of 4 um by 4 um, 5 uA reference
   * - res_ladder_bin5
     - 5-bit binary res_xhigh_po ladder, strips of 0.69 um by 4 um, segments of 1, 2, 4, 8 and 16 strips between
       taps T0 to T5, 10 uA
   * - res_pair_hpo
     - matched res_high_po pair, 16 strips of 1.41 um by 41 um a resistor (921 um2 of body each), 10 uA
   * - res_nd
     - res_generic_nd__hv resistor of 4 strips of 0.42 um by 10 um, 10 uA
   * - res_r1_comp
     - R1 of the carrier oscillator, a fixed part of 39 units and 31 trim units between taps T0 to T32, each unit a
       res_xhigh_po strip of 2.85 um by 2.68 um in series with an n-diffusion strip of 0.42 um by 8.84 um, 10 uA
   * - mim_ramp
     - the oscillator's ramp capacitor, 16 units of 22.2 um by 22.2 um (about 1 pF each) in one capacitor inside one
       ring of dummy units, 20 uA
   * - mim_integrator
     - the integrating capacitors, 1:1 common-centroid, 20 units of 22.2 um by 22.2 um each, 20 uA each
   * - logic_inv, logic_nand2, logic_nor2
     - inverter, NAND2 and NOR2 at their default sizes, 0.5 mA
   * - logic_tg
     - transmission gate at its default size, 0.1 mA
   * - logic_latch
     - SR latch of two NOR2 at its default size, 0.2 mA
   * - primitives_gallery
     - every cell above, placed in one top cell


``primitives_gallery`` places every gallery cell in one row, 20 um apart, labels each port as CELL_PORT, and joins
every port of a p-tap ring as VSS, because the substrate joins them. It is built by ``python3 -m
myskyclassdcells.top`` and signed off like the other cells. doc/primitives.rst gives the figures of every gallery
cell.

Driver blocks
-------------

Each block of the driver is one cell of ``signoff/classd.toml``, made from four sources.

.. list-table:: Sources of a block
   :header-rows: 1

   * - Source
     - Content
   * - cells/driver.toml
     - the block's primitive instances, in the format of the gallery, each name prefixed by its block; an instance
       used many times is listed once
   * - xschem/BLOCK.sch
     - the schematic, drawn from the instances' symbols in xschem/driver with iopin symbols for the ports
   * - layout/BLOCK.py
     - the placement script, which places the instances, draws the wires, vias and the block's own rings, and labels
       the ports
   * - xschem/tb_*.sch
     - testbenches, with the block's symbol, sources from xschem's devices library and the control lines in a
       code_shown symbol


make builds the instances into ``build/driver`` (their Magic scripts, .mag, GDS, subcircuits and symbols), runs
each placement script into ``build/driver/blocks/BLOCK.tcl`` and Magic on it into ``build/driver/gds/BLOCK.gds``,
netlists each schematic with xschem (``lvs_netlist`` set, so the block is a subcircuit) and appends the library's
subcircuit of every instance into ``build/lvs/BLOCK.spice``, which LVS compares with the layout, and netlists each
testbench into ``build/benches/tb_*.spice``, which a ``[[bench]]`` of ``signoff/classd.toml`` names as its deck.
A primitive's symbol is an xschem ``primitive``, so xschem writes its instance line and looks for no schematic
below it. A block's symbol ``xschem/BLOCK.sym`` is a ``subcircuit``, written by ``make driver-symbols`` from the
port order of the block's netlist. A symbol that xschem cannot find fails the build.

The schematic of R1 (``xschem/r1.sch``), with its 130 instances, is written by ``python3 xschem/gen_r1.py``, and
``tests/test_r1.py`` holds the committed file to the generator's output and the built netlist to the block's
netlist. doc/r1.rst is its datasheet, and doc/bias.rst that of the bias block.

Placement scripts
~~~~~~~~~~~~~~~~~

doc/placement.rst gives the calls of ``myskyclassdcells.block`` that a placement script uses, and what the
script must draw. ``tests/cases/block`` holds a small example (an inverter of two device instances with its
schematic and a testbench).

Benches
-------

Every bench below is a ``[[bench]]`` of ``signoff/primitives.toml`` except ``benches/deadtime_loop.sp``, and
``signoff sim signoff/primitives.toml BENCH --corner CORNER`` runs one alone. doc/primitives.rst describes each
bench with its figures.

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - What it measures
   * - ``benches/switch_ron.sp``
     - on-resistance of bsw_n_driver and bsw_p_driver, gate driven fully on, 50 mV across the channel, on the
       netlist extracted with wire resistance (``parasitics = "rc"``)
   * - ``benches/mismatch.sp``
     - ratio error of the gallery's current mirrors and input offset of its differential pairs at their design
       currents, one mismatch sample a run, held as sigmas over 300 samples at tt against the hand calculation of
       ``myskyclassdcells/mismatch.py``
   * - ``benches/systematic.sp``
     - systematic ratio error of every mirror and input offset of every pair of the gallery, without mismatch, on
       the netlists extracted with wire resistance, under the conditions of ``benches/mismatch.sp``; its figures are
       printed in doc/primitives.rst and held by no row
   * - ``myskyclassdcells/checks/symmetry.py``
     - side-to-side extracted capacitance of every pair of the gallery, held by the row ``cap_symmetry``
   * - ``benches/ladder.sp``
     - resistance of res_ladder_bin5 at every code (the series of the segments whose bits are set) and of R1
       (res_r1_comp) at every code from T0 to T(k+1), from one operating point with VDD/2 across each string, on the
       netlists extracted with wire and contact resistance; ``benches/ladder.py`` prints the least step and the DNL
       over the mean step, R1's codes 0 and 31 over code 16 and in kohm
   * - ``benches/r1_tc.sp``
     - drift of R1 at every code from -40 C to 125 C against 27 C at each corner's process, temperature swept with
       ``option temp`` in one run, beside a plain resistor whose tc1 proves the sweep (``benches/r1_tc.py``)
   * - ``benches/deadtime_loop.sp``
     - a behavioural first-order BD loop with a dead time, for the dead-time distortion term of
       ``myskyclassdcells/budget.py``, run by ``tests/test_budget.py`` through ``benches/deadtime_loop.py``; no row
       holds it
   * - ``benches/mim_ratio.sp``
     - ratio error C_A / C_B - 1 of the two capacitors of mim_integrator, from the plate currents of an AC analysis,
       one mismatch sample a run, held as a sigma over 300 samples at tt (``mim_ratio_pair``) against the hand
       calculation of ``myskyclassdcells/mismatch.py``
   * - ``benches/mim_capacitance.sp``
     - capacitance between the plates of every capacitor of the gallery's MIM arrays at each corner; no row holds
       it, and ``tests/test_mim.py`` compares it with the kit's camimc and cpmimc
   * - ``benches/logic_inv.sp``
     - switching threshold of logic_inv (DC sweep), its delays into 50 fF, drive currents and output capacitance,
       with the hand estimate C V / (2 I) of each delay, held by ``inv_threshold`` and ``inv_delay``
   * - ``benches/logic_latch.sp``
     - set, reset and 100 ns hold of logic_latch as 0/1 figures and its set and reset delays, held by the
       ``latch_*`` rows


Files
-----

.. list-table:: Files
   :header-rows: 1

   * - Path
     - Content
   * - myskyclassdcells/
     - the library: technology data, geometry, Magic Tcl, SPICE and xschem writers, current limits, primitives, the
       gallery top cell, the geometry checks and the driver's sizing equations (``python3 -m
       myskyclassdcells.budget``)
   * - cells/
     - instance lists of the gallery and of the driver's blocks
   * - layout/
     - placement scripts of the driver's blocks
   * - xschem/
     - schematics, testbenches and block symbols; xschem/primitives and xschem/driver hold generated symbols,
       committed
   * - signoff/
     - primitives.toml, classd.toml, the locked limits and the pending list
   * - benches/
     - ngspice decks of the primitives and their post-processing scripts
   * - doc/
     - this page, the primitives' datasheet (primitives.rst), the datasheets of the driver's blocks (bias.rst,
       r1.rst) and the design review (design_review.rst)
   * - tests/
     - pytest suites, with own inputs in tests/cases and planted faults in tests/faults

