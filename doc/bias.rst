Bias
====

The bias block is a constant-gm (beta multiplier) reference current with cascodes and a start-up circuit. It
supplies four PMOS current-source outputs (IBP0 to IBP3) and two NMOS current-sink outputs (IBN0 and IBN1) of
2 uA nominal to the opamp, the comparators and the oscillator. Every device is a 5 V device (nfet_g5v0d10v5 or
pfet_g5v0d10v5), and the resistor is res_high_po, whose temperature coefficient the kit's combined models apply
in ngspice (res_xhigh_po's is dropped, google/skywater-pdk issue 169), so the simulated drift is the kit's.

Ports
-----

Every port is a met4 trunk that ends at the left edge of the cell, where the driver's floor plan meets it.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Edge
     - Description
   * - VDD, VSS
     - supply
     - left, met4, 2 um wide
     - 2.7 V to 5.5 V
   * - IBP0 to IBP3
     - output
     - left, met4
     - PMOS sources of 2 uA nominal, into a load from VSS to VDD - 0.6 V
   * - IBN0, IBN1
     - output
     - left, met4
     - NMOS sinks of 2 uA nominal, from a load from VSS + 0.6 V to VDD

Circuit
-------

The core is a beta multiplier. MN1 is diode-connected, and MN2 has four times its width with the resistor R in
its source, so at equal currents I = (Vgs(MN1) - Vgs(MN2))/R. The PMOS mirror MP1 (diode) and MP2 forces the
currents to be equal. The NMOS devices run in moderate inversion, so the current lies between the weak-inversion
value n UT ln(4)/R and the strong-inversion value 2 (1 - 1/2)^2/(mu Cox (W/L) R^2).

In a simple beta multiplier the drains of MP2 and MN2 follow VDD, so the current follows the supply. Both
therefore have a cascode (MPc and MNc, L = 20 um), biased by a diode in a branch of its own (MPb, fed by the NMOS
mirror device MND, and MNb, fed by the PMOS mirror device MPG). The cascodes are 20 um long to keep the substrate
current of impact ionisation, which flows into the loop, low with up to 4 V across them. All mirror devices are
8 um (NMOS) or 16 um (PMOS) long.

MPb is 1.2 um wide and 8 um long. It sets the PMOS cascode bias cp at VDD less its own source-gate voltage, and
the drain-source voltage of MP2 is that voltage less the source-gate voltage of MPc. A narrower MPb needs a larger
source-gate voltage, which lowers cp at 2.7 V and 125 C until MND leaves saturation. MP2 at -40 C and MND at 125 C
set the least saturation margin on either side (Results).

The outputs are plain mirror devices of MP1 and MN1 in the same common-centroid rows, so an output's current
follows its own drain voltage with the output conductance of a 16 um PMOS or an 8 um NMOS.

.. list-table:: Devices (currents at tt, 3.6 V)
   :header-rows: 1

   * - Device
     - Instance (cell)
     - Type
     - W x fingers (um)
     - L (um)
     - Design current
   * - MP1 (diode), MP2, IBP0 to IBP3, MPG
     - xmp (bias_mp_mirror), devices A, B, C to F, G, common-centroid in one row
     - pfet_g5v0d10v5
     - 4 x 4 each
     - 16
     - 2.0 uA each
   * - MPc
     - xmpc (bias_mp_casc)
     - pfet_g5v0d10v5
     - 10 x 4
     - 20
     - 2.0 uA
   * - MPb
     - xmpb (bias_mp_cbias)
     - pfet_g5v0d10v5
     - 1.2 x 1
     - 8
     - 2.0 uA
   * - MN1 (diode), IBN0, IBN1, MND, MSE
     - xmn (bias_mn_mirror), devices A, B, C, D, E, common-centroid in one row
     - nfet_g5v0d10v5
     - 2.5 x 4 each, MSE 2.5 x 8
     - 8
     - 2.0 uA each, MSE the start-up chain's current
   * - MN2
     - xmn2a and xmn2b (bias_mn_k), one on each side of xmn
     - nfet_g5v0d10v5
     - 2.5 x 8 each
     - 8
     - 2.0 uA together
   * - MNc
     - xmnc (bias_mn_casc)
     - nfet_g5v0d10v5
     - 12.5 x 4
     - 20
     - 2.0 uA
   * - MNb
     - xmnb (bias_mn_cbias)
     - nfet_g5v0d10v5
     - 2 x 1
     - 20
     - 2.0 uA
   * - MS1 to MS4
     - xmsu1 to xmsu4 (bias_mp_pullup), in series
     - pfet_g5v0d10v5
     - 0.42 x 1 each
     - 20
     - the start-up chain's current
   * - MKD (diode), MK1, MK2
     - xmk (bias_mn_kick), devices A, B, C, interdigitated
     - nfet_g5v0d10v5
     - 0.5 x 2, MK1 and MK2 0.5 x 12 each
     - 4
     - off in operation
   * - R
     - xr (bias_res)
     - res_high_po
     - 1.41 wide, 8 strips of 20 in series
     - 160
     - 2.0 uA, 36.9 kohm at 325 ohm per square (without heads)

Current and its spread
----------------------

The current is set by R and by the difference of the gate-source voltages of MN1 and MN2 at a width ratio of 4.
It therefore follows the resistor's corner (plus or minus 14 % of sheet resistance for res_high_po) and rises
with temperature, as UT does and as the mobility falls, less the resistor's own coefficient of +0.514e-3 per
kelvin. At tt the bench gives 2.09 uA from V(nr) over the drawn resistor (8 x 325 ohm x 20/1.41, without heads),
against the output current of the Results table, and ``tests/test_bias.py`` holds the two within a factor of 1.25
on the fixture of the tt run. The constant-gm property holds gm/I of the devices matched to MN1, not the current, so
the current spreads from 0.62 of its tt value at slow_cold to 1.74 at fast_hot.

Mismatch
--------

MN1 and MN2 cannot share one current_mirror instance, because that primitive ties the sources of all its devices
together and MN2's source is the resistor. MN2 is therefore two equal device instances of eight fingers, placed
one on each side of the common-centroid NMOS mirror row and at the same height. The centroid of MN2 is then the
centroid of MN1, so a linear gradient across the row moves both alike.

The hand value of the outputs' mismatch, which ``tests/test_bias.py`` computes, takes the kit's threshold mismatch
(8.2 mV um for nfet_g5v0d10v5, 12 mV um for pfet_g5v0d10v5) and the sheet mismatch of res_high_po (2.06e-2 um
over the root of a strip's area). It multiplies them by four sensitivities that the test holds as constants (the
change of the current for 1 mV between the gates of MN2 and MN1 and for 1 % of R, and gm/Id of MP1 and MN1). They
were taken from an ngspice run on the schematic netlist at tt that no bench of the project repeats, so the hand
values below rest on them as they stand.

.. list-table:: Hand value of sigma over the mean, tt
   :header-rows: 1

   * - Source
     - Sigma
     - IBP0
     - IBN0
   * - MN1 (80 um2) against MN2 (320 um2)
     - 1.03 mV
     - 1.43 %
     - 1.43 %
   * - MP1 against MP2 (256 um2 each), through the core
     - 1.06 mV
     - 0.83 %
     - 1.42 % (with MN1's share of the ratio error)
   * - R, 8 strips of 1.41 um by 20 um
     - 0.14 %
     - 0.20 %
     - 0.20 %
   * - output device against its diode
     - 1.06 mV (PMOS), 1.30 mV (NMOS)
     - 0.59 %
     - 1.27 %
   * - total
     -
     - 1.76 %
     - 2.39 %

The rows bias_ibp_mismatch and bias_ibn_mismatch are the project's own, with limits of 1.3 times these hand
values (2.3 % and 3.2 %), which leaves room for the scatter of a sigma from 30 samples (about 13 %). The 30 samples
of the run below gave 2.23 % and 3.08 %, 1.26 and 1.29 times the hand values. ``tests/test_bias.py`` recomputes the
hand values from the kit's coefficients and the devices of cells/driver.toml and holds the rows' limits to them.

Start-up
--------

The zero-current state of the core has MN1 and MP1 off, so the NMOS cascode bias cn sits at VSS. The chain MS1
to MS4 (gates at cn) then carries its full current into the diode MKD at node x, and MK1 and MK2 mirror six times
that current out of the PMOS mirror gate pb and the PMOS cascode bias cp. MK2 is needed because without current in
the NMOS mirror cp rises to VDD less a threshold, which holds MPc off. Once the core runs, MSE (twice the width of
MN1) sinks more than the chain supplies, x falls to a few millivolts and the kick stops. The running core
also lifts cn, which takes the chain's gate drive from VDD to VDD less cn.

The kick is limited by the chain, so it is weak at 2.7 V, where the chain's gate drive is smallest, and strongest
at 5.5 V and -40 C. The ratio of six is a compromise between the start-up time at 2.7 V and the peak at 5.5 V,
which the rows bias_startup and bias_startup_peak hold.

The chain is not switched off completely. A switch that the running core opens needs a node that is
deterministic in the zero-current state and far from the switch's threshold in operation, and the core's diode
nodes (pb, cp, nb, cn) stand at a diode voltage from their rail in both states. The chain's current in operation
is not measured by a bench, and signoff/pending lists it.

Layout
------

The PMOS rows lie above a routing channel and the NMOS rows below it. Every pin rises on met3 to a met4 trunk of its
net in the channel. The supply trunks are 2 um wide and the other trunks 0.4 um wide. The trunk of every port runs
to the left edge of the cell and is labelled there. The inner nets that the benches probe (pb, p2, cp, nb, cn, n2,
nr) are labelled on their trunks without being ports, so the extracted netlist keeps their names.

Every matched row has a dummy at each end, and every instance has its own body ring, a p-tap ring for each NMOS
cell and the resistor and an n-tap ring in n-well for each PMOS cell. These rings are the block's guard rings, so
the placement script draws no other ring.

Results
-------

The figures below come from ``signoff run signoff/classd.toml -j 2`` of 2026-12-23 on the cells of commit 0f71900,
on the extracted netlist, whose verdict was SIGNOFF OPEN with every bias row met. signoff extracts
the wiring with its capacitance only (the default ``parasitics = "c"``).

The DC bench (``xschem/tb_bias_dc.sch``, ``benches/bias_dc.py``) holds every output at VDD/2, sweeps VDD from
2.7 V to 5.5 V in 50 mV steps, and takes each figure at the corner's VDD. The change is (I(5.5 V) - I(2.7 V)) over
I(2.7 V). The own current is the supply current less the four IBP currents. The saturation margin of a device is
its Vds less its Vdsat, both from a replica of the device (the kit's model at the same finger width and length) in
the bench, whose terminals follow the block's node voltages through voltage-controlled sources. The replicas are
MP2, MN2, MPc, MNc and the mirror devices that feed the cascode bias nodes (MND into cp, MPG into cn). The PMOS
replicas draw from a copy of the supply, so their current stays out of the own current. The cascode margin is the
least margin of the six over the whole sweep.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (3.6 V)
     - slow_cold (2.7 V)
     - fast_hot (5.5 V)
   * - IBP0 to IBP3 at the corner's VDD (uA)
     - 1.988
     - 1.225
     - 3.462
   * - IBP at 2.7 V and 5.5 V (uA)
     - 1.974, 2.036
     - 1.225, 1.281
     - 3.397, 3.462
   * - IBP change from 2.7 V to 5.5 V
     - 3.15 %
     - 4.54 %
     - 1.92 %
   * - IBN0, IBN1 at the corner's VDD (uA)
     - 1.962
     - 1.197
     - 3.445
   * - IBN at 2.7 V and 5.5 V (uA)
     - 1.954, 1.996
     - 1.197, 1.231
     - 3.394, 3.445
   * - IBN change from 2.7 V to 5.5 V
     - 2.15 %
     - 2.88 %
     - 1.50 %
   * - own current at the corner's VDD (uA)
     - 7.99
     - 4.84
     - 14.25
   * - own current at 2.7 V and 5.5 V (uA)
     - 7.84, 8.68
     - 4.84, 5.79
     - 13.48, 14.25
   * - saturation margin of MP2, MN2 (V)
     - 0.211, 0.250
     - 0.119, 0.162
     - 0.372, 0.424
   * - saturation margin of MPc, MNc (V)
     - 1.011, 0.817
     - 1.227, 0.951
     - 0.591, 0.495
   * - saturation margin of MND, MPG (V)
     - 0.639, 0.934
     - 0.851, 1.158
     - 0.216, 0.478
   * - cascode margin (V)
     - 0.211 (MP2)
     - 0.119 (MP2)
     - 0.216 (MND)

The start-up bench (``xschem/tb_bias_startup.sch``, ``benches/bias_startup.py``) ramps VDD from 0 V to 2.7 V
and to 5.5 V in 10 us, with IBP0 and IBN0 into VDD/2 of the ramped supply, beside two copies of the block held at
2.7 V and 5.5 V from the start, whose outputs give the DC values. An output has started when it stays within 5 %
of its DC value from a time no later than 20 us after the ramp's end (30 us from the ramp's start) until the end
of the run at 40 us. A DC value under 0.3 uA counts as the zero-current state and fails. The peak ratio is the
greatest value of an output over the run divided by its held value, the greatest of both outputs and both ramps.
A fifth copy is ramped to 5.5 V in 100 ns, and its peak is printed as a figure that no row holds.

.. list-table:: Start-up (time from the ramp's start until both outputs stay within 5 %, and the peak ratio)
   :header-rows: 1

   * - Ramp
     - tt
     - slow_cold
     - fast_hot
   * - 0 V to 2.7 V in 10 us
     - 22.55 us, 1.00
     - 28.77 us, 1.00
     - 19.55 us, 1.00
   * - 0 V to 5.5 V in 10 us
     - 10.27 us, 1.04
     - 9.89 us, 1.90
     - 10.93 us, 1.00
   * - 0 V to 5.5 V in 100 ns, peak
     - 4.39 uA (2.15 times)
     - 5.21 uA (4.07 times)
     - 3.55 uA (1.03 times)

The start-up at 2.7 V at slow_cold and the peak at 5.5 V at slow_cold are the closest figures of the block to their
limits.

Crossings
---------

signoff's ``at`` key runs a row at each corner's process, resistors and capacitors at other temperatures and
supplies. The rows bias_x_* run the DC rows at -40 C and 125 C and at 2.7 V and 5.5 V (twelve runs of the DC
bench) and the start-up rows at -40 C and 125 C (six runs of the start-up bench). In the run above every one was
met, and the worst value of every row is that of a corner in the tables above. Of the crossings, the cascode
margin of slow_cold at 125 C was 0.309 V, tt at -40 C started latest (25.09 us) and peaked highest (1.62), fast_hot
at -40 C peaked at 1.31, and on the 100 ns ramp fast_hot at -40 C peaked at 6.25 uA (3.34 times), the highest
current of the nine runs.

The crossings sf and fs at 3.6 V, ss with low resistors and capacitors and ff with high ones (the
architecture's Verification, Crossings) are not run, because a corner's process and resistor and capacitor
corners are fixed and ``at`` varies only temperature, supply and parameters. signoff/pending lists them.

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - bias_iq, bias_x_iq
     - bias_dc.iq_ua
     - at most 20 uA
   * - bias_iq_tt
     - bias_dc.iq_ua, tt only
     - at most 15 uA
   * - bias_startup, bias_x_startup
     - bias_startup.started
     - at least 1
   * - bias_startup_peak, bias_x_startup_peak
     - bias_startup.peak_ratio
     - at most 2
   * - bias_casc_margin, bias_x_casc_margin
     - bias_dc.casc_margin_v
     - at least 0 V
   * - bias_ibp_low, bias_ibp_high and their ``bias_x_`` rows
     - bias_dc.ibp_min_ua, bias_dc.ibp_max_ua
     - 1.0 uA to 4.2 uA
   * - bias_ibn_low, bias_ibn_high and their ``bias_x_`` rows
     - bias_dc.ibn_min_ua, bias_dc.ibn_max_ua
     - 1.0 uA to 4.2 uA
   * - bias_ibp_vdd, bias_x_ibp_vdd
     - bias_dc.ibp_dvdd_pct
     - at most 6 %
   * - bias_ibn_vdd, bias_x_ibn_vdd
     - bias_dc.ibn_dvdd_pct
     - at most 6 %
   * - bias_ibp_mismatch
     - bias_dc.ibp0_ua, sigma over the mean of 30 samples at tt
     - at most 0.023
   * - bias_ibn_mismatch
     - bias_dc.ibn0_ua, sigma over the mean of 30 samples at tt
     - at most 0.032

What later blocks may rely on
-----------------------------

Each output carries a current within the limits of its rows (Rows) at every corner and crossing that was run, and
its change from 2.7 V to 5.5 V stays within its row with its load at VDD/2 (Results). A block that needs a current
constant over corners must not take it from this block, because the spread over corners (Current and its spread) is
that of a constant-gm reference. Two outputs of the same kind differ by the mismatch of their own devices, and every
output moves with the core (the MN1, MP1 and R lines of the hand values in Mismatch). During a supply ramp of 10 us
an output may reach the peak ratio of the start-up rows, and on a ramp of 100 ns the larger peak of the start-up
table. The currents were measured with the load at VDD/2, so a block whose load sits elsewhere adds the output's own
conductance.

Open items
----------

The crossings sf and fs at 3.6 V, ss with low resistors and capacitors and ff with high ones were not run. The
start-up chain is gated, not switched off, and its current in operation is not measured by a bench. The output
compliance (the output's current at the ends of its load range) is not run by any bench.
The geometry bench of the driver (rings, pattern, dummies, centroid, current density) does not yet read this
block, because classd_driver is not built.
