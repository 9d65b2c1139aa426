Design review
=============

The table holds the failing cases that the design review of the architecture found against the plan before design
work began. Each row gives the fix that the plan now contains and the test or run that carries the case.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At tt, 10 mW and 2.5 kHz a 10 ns dead time puts a square error of 2 VDD td fsw (about 23 mV) across the
       load (*Study, Modeling and Realization of an Audio Class-D Power Amplifier in 0.18 um CMOS Technology*,
       section 2.1.5). The first-order loop (f_UG 46 kHz) divides its 3rd to 7th harmonics by only 6 to 3. A
       behavioural loop run gave 0.27 % THD+N at 10 ns and 0.93 % at 25 ns, and 0.37 % at 10 ns at slow_cold (f_UG
       about 30 kHz), against the specification's 0.3 %.
     - high
     - Break-before-make that senses the opposite power gate holds the dead time to at most 6 ns at every corner,
       about 3 ns nominal. ``budget.py`` carries a dead-time distortion term.
     - ``dead_time`` row at every corner and at the ss, 125 C, 2.7 V crossing, the ``budget.py`` term against a
       behavioural loop run, and the ``thdn`` row. Not built yet.
   * - 2
     - The kit's technology LEF states no limit for licon or li1 and gives all its limits at Tj = 90 C. The
       current of a bridge finger passes licon and li1, so the check would skip them without notice or could not
       print ``geometry.em_margin_pct``.
     - high
     - One data file (``myskyclassdcells/data/current_limits.toml``) reads the metal and via limits from the LEF
       and states the licon and li1 limits with their reasons. It derates from 90 C to 125 C by Black's equation
       (Ea = 0.9 eV, n = 2), a factor of 0.282. A layer in a current path without a limit fails the check.
     - The data file and its pytest cases are built. The cases fail a missing or garbled limits file, a missing or garbled LEF and a layer
       without a limit, and compare strap width and via count with a hand calculation. The ``current_density`` row
       of the geometry bench is built and met on the gallery, and its cases hold a strap one grid step and a via
       array one cut each side of the limit.
   * - 3
     - At zero input the matched bridge has no differential 217 Hz output, so the ``psrr`` row passes by symmetry.
       Rfb/Rin mismatch between the sides is the real path. It turns the output common-mode ripple (50 mV for
       200 mV peak to peak on VDD) into a differential error. res_xhigh_po bodies of 53 um2 give a ratio sigma of
       0.9 %, about 50 dB at one sigma.
     - medium
     - Fixed input common-mode source in the bench. Rin and Rfb in res_high_po of at least 900 um2 each (ratio
       sigma near 0.1 %). A ``psrr_mismatch`` row from the offset change between VDD and VDD + 0.1 V on every
       mismatch sample.
     - ``psrr_mismatch`` row over 30 samples and the ``psrr`` row. Not built yet.
   * - 4
     - The plan described the half-bridges as switching in antiphase, which is two-level modulation. Built that
       way, the idle load sees a 320 kHz square wave of VDD and about 17 mA, far over the specification's 1 mA.
     - medium
     - Both comparators compare their own integrator output with one carrier, so the bridges switch in phase at
       idle (three-level, after *Audio Power Amplifier Solutions for New Wireless Phones*, sections 2 and 4).
     - ``idle_ripple`` row (unfiltered idle output below 10 % of VDD) and ``iq`` row. Not built yet.
   * - 5
     - With Rfb in res_xhigh_po (-2.3e-3 per kelvin at the low corner), Rfb C_int falls to 0.60 of nominal at
       fast_hot (10.4 us), under the 11.7 us stability bound. The spread across corners was 2.6 to 1.
     - medium
     - Rin and Rfb in res_high_po (+0.5e-3 per kelvin), which gives 0.80 to 1.22 of nominal and at least 13.9 us.
       ``corner_factors.py`` applies the temperature factor in every RC corner.
     - ``budget.py`` tests at each corner and the loop gain at three corners in the integrator's datasheet. Not
       built yet.
   * - 6
     - LVS does not compare resistor bodies. A trim-ladder LSB drawn twice as long or an Rfb 10 % short passes
       LVS, and the trim search absorbs the error.
     - medium
     - A geometry check reads every resistor body from the GDS and compares W and L with the subcircuit within
       1 %. It is a locked row of the primitives and a project row of classd.
     - ``resistors`` row and its planted fault, which lengthens one ladder segment. Not built yet.
   * - 7
     - At slow_cold with the input common mode at VDD/2 - 0.3 V the virtual ground sits at 1.15 V. A long-channel
       g5v0d10v5 NMOS pair with body effect and its tail needs 1.21 V to 1.34 V.
     - medium
     - Port common mode from VDD/2 - 0.1 V to VDD/2 + 0.3 V. The pair runs near 0.2 uA/um in weak inversion.
       nfet_05v0_nvt is kept out of the opamp because the kit has no mismatch model for it. Its model in the
       kit does vary its threshold, but with the coefficient of the 1.8 V native device (6.0 mV um), not one
       measured on nfet_05v0_nvt.
     - ``input_cm_low`` case at slow_cold (a row if met, listed if not) and the opamp headroom bench at slow_cold.
       Not built yet.
   * - 8
     - The efficiency lines of the plan added up to 75.6 %, not the 77 % stated. With the ripple recomputed
       (2.49 mW at 5.5 V), straps and a 288 kHz carrier, fast_hot gave 73.4 % to 75.1 %, under the specification's
       75 %.
     - high
     - Quiescent current at most 300 uA at 5.5 V, gate charge counted once, strap resistance at most 0.3 ohm per
       path as a row, and the carrier budget held. The plan now gives 77.5 % at fast_hot.
     - ``efficiency``, ``strap`` and ``iq`` rows and the ss, 125 C, 2.7 V crossing. Not built yet.
   * - 9
     - With the kit's 8.2 mV um per device a 160 um2 pair alone gives 0.92 mV. With the PMOS sources added the
       output 3 sigma is 10.3 mV, over the specification's 10 mV.
     - high
     - Input sigma at most 0.7 mV, split in ``budget.py`` into 0.5 mV for the pair (at least 540 um2 per device),
       0.4 mV for the PMOS sources and 0.25 mV for the NMOS sinks.
     - ``budget.py`` offset split against a hand calculation and ``offset`` row over 30 samples. Not built yet.
       The pair's share is the primitives' row ``pair_offset_opamp`` (at most 0.5 mV over 300 samples at tt) on
       pair_opamp, a cross-quad pair of 800 um2 a device, which gave 0.435 mV in ``signoff sim
       signoff/primitives.toml mismatch --corner tt --samples 300`` of 2026-12-22 against a hand value of 0.410 mV.
   * - 10
     - Magic's resistance extraction keeps the 384 bridge fingers on the strap network, about 330 s per simulated
       millisecond for the bridge alone. The binding benches alone would take 89 minutes on two cores, and trims
       on the whole driver would add more.
     - high
     - The driver is signed off on the project's extracted netlist (fingers merged, straps lumped, at least half
       of Magic's capacitance, strap resistance within 10 % of Magic's). Both trims run on the oscillator alone
       and settling is 20 carrier periods. The budget is 60.6 ms of driver time at a cost of at most 30 s per
       simulated millisecond.
     - ``doc/ci_budget.rst`` from the first driver run, a test of the reduced netlist against Magic's strap
       resistance, and the CI wall time. The driver, its netlist and ``doc/ci_budget.rst`` are not built yet.

Cases from the second review of the plan
----------------------------------------

A second pass over the plan found three further failing cases. They were found by reading the plan alone, and
nothing was simulated for them.

.. list-table::
   :header-rows: 1
   :widths: 4 40 24 20 12

   * - No.
     - Failing case
     - Fix
     - Covered by
     - Status
   * - 11
     - Trimming only the res_xhigh_po part of R1 undoes its temperature compensation. With -2.5e-3/K
       (res_xhigh_po) and +1.4e-3/K (n-diffusion), first-order cancellation needs R1 to be about 36 % ladder and
       64 % n-diffusion. Trimmed down to 0.78 of R1 (high resistors and capacitors), the ladder falls to 0.14 of
       the mid value while the diffusion stays at 0.64, so the network has about +0.7e-3/K. R1 then rises about
       7 % from 27 C to 125 C and the carrier falls about 7 %, against the 4 % budget for residual temperature.
       With the other contributions the carrier error is about -12 % against the 10 % allowed. The locked corners
       pair slow with cold, where the carrier moves only about +5 %, so the carrier row alone can pass and only
       the crossings would show the fault.
     - Every trim step is built from res_xhigh_po and n-diffusion in the compensating ratio. Otherwise R1 stays
       fixed and compensated, and the charge-mirror ratio or C_ramp is trimmed instead.
     - ``library:trim_ladder`` with this rule, and ``classd:crossing:carrier_trimmed_hot``
     - Not built yet, held as pending rows.
   * - 12
     - The current-density, ring and matching invariants run on the gallery only, not on the cells of the driver
       or on the wires that the placement scripts draw (supply and output straps). A strap junction with too few
       vias for 200 mA or a broken ring diffusion around the analog core would pass DRC, LVS and the 0.3 ohm
       ``strap`` row.
     - The whole geometry bench also runs on classd_driver, placement wires included, with current_density, rings,
       pattern, centroid and dummies held to the same locked limits.
     - ``classd:spec:current_density``, ``classd:spec:rings``, ``classd:spec:pattern``, ``classd:spec:centroid``,
       ``classd:spec:dummies``
     - Not built yet, held as pending rows.
   * - 13
     - The lowest input common mode of the port table leaves almost no headroom. At VDD = 2.7 V, ss, -40 C and an
       input common mode of 1.25 V, Rin is half of Rfb, so the virtual grounds average (2 x 1.25 + 1.35)/3 = 1.28 V
       rather than the 1.32 V of the headroom table. The common-mode current of the carrier adds about 0.10 V peak
       to peak of ripple (0.16 V with low R and C), which leaves 0.01 V to 0.04 V of margin over the 1.19 V needed
       instead of 0.13 V. Every binding bench runs at VDD/2 and cannot see this.
     - Separate THD+N and offset rows at VDD/2 - 0.1 V and VDD/2 + 0.3 V at every corner. The headroom line is
       corrected for the divider and the carrier ripple to 1.28 V mean and 1.20 V to 1.23 V minimum.
     - ``classd:spec:thdn_cm_low``, ``classd:spec:thdn_cm_high``, ``classd:spec:offset_cm_low``,
       ``classd:spec:offset_cm_high``, and the opamp headroom bench at slow_cold
     - Not built yet, held as pending rows.

The note that closes the design review of the architecture also found that a res_high_po compensation leaves the
ladder too small a share of R1 for a trim of +33 %, so the ladder must move R1 from 0.75 to 1.35 of its mid value
whatever the compensating resistor. The trim ladder that carries this is not built yet.

Cases from the review of R1's coefficient, the comparators and the half-bridge
------------------------------------------------------------------------------

A third review read the changed parts of the plan and the specifications of the comparators and the half-bridge,
with short ngspice runs of the kit's models. The tt lines of the quiescent table of the architecture (section
Quiescent current) are the targets of every later block, and each block's quiescent row is held at every corner.

.. list-table::
   :header-rows: 1
   :widths: 4 40 24 20 12

   * - No.
     - Failing case
     - Fix
     - Covered by
     - Status
   * - 14
     - The half-bridge's idle current is already spent. At fast_hot, 320 kHz, 50 % duty and OUT open, 7200 um of
       PMOS and 2400 um of NMOS take 21.6 uA and 8.4 uA of gate charge and 9.8 uA of output charge. A lean
       four-stage taper brings one half-bridge to 51.0 uA (31.1 uA at tt), its whole line, and a PMOS widened to
       8000 um for ``switch_ron_p`` gives 55.0 uA.
     - The half-bridge line is 56 uA at every corner and 35 uA at tt. ``switch_ron_p`` is met first by lowering
       the switch's own wiring (the devices alone are 0.995 ohm at slow_cold and the wiring 0.125 ohm), and the
       PMOS is widened only by what remains.
     - ``hb_idle_iq`` row of the half-bridge, the primitives' ``switch_ron_p`` row and the ``iq`` row
     - Not built yet. ``hb_idle_iq`` and ``iq`` are pending rows, and ``switch_ron_p`` is a pending miss of the
       primitives.
   * - 15
     - The bias spread was left out of the quiescent budget. The bias outputs are 2.0, 3.5 and 1.24 uA at tt,
       fast_hot and slow_cold. A comparator pair at 40 uA at tt then draws 70 uA at fast_hot against its 50 uA
       line, and the opamp at 70 uA about 122 uA. At 0.62 of the tt current, slow_cold leaves about 9 uA a
       comparator for a ramp of 0.35 mV/ns.
     - The quiescent table states the scaling and gives tt lines of the limit over 1.75 (opamp 45 uA,
       comparators 28 uA, oscillator 20 uA). ``comp_iq`` is at most 28 uA at tt and 50 uA at every corner, and
       ``comp_delay`` at most 60 ns, which a comparator with regeneration meets at slow_cold.
     - ``comp_iq``, ``opamp_iq`` and ``iq`` rows at every corner. The bias block's spread is its rows
       ``bias_ibp_low``, ``bias_ibp_high``, ``bias_ibn_low`` and ``bias_ibn_high`` (doc/bias.rst).
     - Bias rows built. ``comp_iq``, ``opamp_iq`` and ``iq`` are pending rows.
   * - 16
     - The temperature coefficient that ngspice drops reaches efficiency. With R1 at 36 % to 49 % res_xhigh_po,
       signoff sees R1 rise 7 % to 9 % at 125 C, so every fast_hot bench runs with a carrier near 293 kHz to
       299 kHz. The ripple loss rises from 2.49 mW to about 2.9 mW and efficiency falls by about 1.4 points,
       which a 'tool:' row cannot cover for a binding row.
     - R1's res_xhigh_po share is taken near the top of the window where the drift under both kit files stays
       within 4 %. The efficiency budget is stated at signoff's carrier (76.3 % at about 298 kHz), and the row
       must pass as simulated.
     - ``efficiency`` row at fast_hot, and the ``carrier`` row at fast_hot beside a run with the kit's per-device
       models. R1's share and its drift under each coefficient are in the R1 part of doc/primitives.rst.
     - R1's unit built. ``efficiency`` and ``carrier`` are pending rows.
   * - 17
     - The efficiency margin at fast_hot is thin. With cases 14 to 16 stacked (368 uA of quiescent current and a
       296 kHz carrier) efficiency is 75.2 %, and 74.7 % at 287 kHz.
     - The quiescent total at 5.5 V is held at 302 uA by every block meeting its fast_hot line, not its tt line
       times an estimate. A flatter bias reference is the lever that would add margin.
     - ``iq`` and ``efficiency`` rows, and each block's quiescent row at fast_hot (``bias_iq`` is built)
     - ``iq`` and ``efficiency`` are pending rows.
   * - 18
     - A disturbance arrives at the wrong time. In three-level modulation the other half-bridge switches at the
       other comparator's crossing, a gap of m sin(theta) T/2 that passes through zero at every audio zero
       crossing. At slow_cold and 10 mW the gap is under 30 ns in about 4 % of carrier periods, so the other
       bridge's edge lands while this comparator's overdrive is 0 to 10 mV of the wrong sign. A bounce 10 ns after
       the comparator's own edge never tests that.
     - The ``comp_edges`` bench runs both comparators with their crossings 0, 10, 30 and 50 ns apart, each output
       edge triggering a 100 mV bounce 10 ns later on the shared supplies, and counts the edges of both outputs.
     - ``comp_edges`` row of the comparators
     - Not built yet, held as a pending row.
