Bias
====

The bias block is a constant-gm (beta multiplier) reference current with cascodes and a start-up circuit. It
supplies four PMOS current-source outputs (IBP0 to IBP3) and two NMOS current-sink outputs (IBN0 and IBN1) of
2 uA nominal to the opamp, the comparators and the oscillator. Every device is a 5 V device (nfet_g5v0d10v5 or
pfet_g5v0d10v5), and the resistor is res_high_po, whose temperature coefficient the kit's combined models apply
in ngspice (res_xhigh_po's is dropped, google/skywater-pdk issue 169), so the simulated drift is the kit's.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 2.7 V to 5.5 V
   * - IBP0 to IBP3
     - output
     - PMOS sources of 2 uA nominal, into a load from VSS to VDD - 0.6 V
   * - IBN0, IBN1
     - output
     - NMOS sinks of 2 uA nominal, from a load from VSS + 0.6 V to VDD

Circuit
-------

The core is a beta multiplier. MN1 is diode-connected, and MN2 has four times its width with the resistor R in
its source, so at equal currents I = (Vgs(MN1) - Vgs(MN2))/R. The PMOS mirror MP1 (diode) and MP2 forces the
currents to be equal. The NMOS devices run in moderate inversion, so the current lies between the weak-inversion
value n UT ln(4)/R and the strong-inversion value 2 (1 - 1/2)^2/(mu Cox (W/L) R^2).

A simple beta multiplier of these devices changed its current by 13 % to 21 % from 2.7 V to 5.5 V in a scratch
run of the kit's models, because the drains of MP2 and MN2 follow VDD. Both therefore have a cascode (MPc and
MNc, L = 20 um), biased by a diode of low W/L in a branch of its own (MPb, fed by the NMOS mirror, and MNb, fed by
the PMOS mirror). The cascodes hold the drain-source voltage of MP2 (0.6 V at slow_cold to 1.5 V at fast_hot) and of MN2 (0.22 V to
0.58 V) nearly constant over the supply, in scratch runs on the schematic netlist.
The cascodes are 20 um long because shorter ones (2 um) drew substrate current from impact ionisation at 4 V
across them, which flowed into the loop and raised the current by 67 % from 2.7 V to 5.5 V at fast_hot in a scratch run
with ideal cascode bias sources. All mirror devices are 8 um (NMOS) or 16 um (PMOS) long.

The outputs are plain mirror devices of MP1 and MN1 in the same common-centroid rows, so an output's current
follows its own drain voltage with the output conductance of a 16 um PMOS or an 8 um NMOS.

.. list-table:: Devices (currents at tt, 3.6 V, from the sign-off run below)
   :header-rows: 1

   * - Device
     - Instance (cell)
     - Type
     - W x fingers (um)
     - L (um)
     - Current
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
     - 0.5 x 1
     - 8
     - 2.0 uA
   * - MN1 (diode), IBN0, IBN1, MND, MSE
     - xmn (bias_mn_mirror), devices A, B, C, D, E, common-centroid in one row
     - nfet_g5v0d10v5
     - 2.5 x 4 each, MSE 2.5 x 16
     - 8
     - 2.0 uA each, MSE the start-up current
   * - MN2
     - xmn2 (bias_mn_k)
     - nfet_g5v0d10v5
     - 2.5 x 16
     - 8
     - 2.0 uA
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
     - 0.47 uA
   * - MK1, MK2
     - xmk1, xmk2 (bias_mn_kick)
     - nfet_g5v0d10v5
     - 0.5 x 4
     - 1
     - off in operation
   * - R
     - xr (bias_res)
     - res_high_po
     - 1.41 wide, 8 strips of 20 in series
     - 160
     - 2.0 uA, 36.9 kohm at 325 ohm per square

Every matched row has a dummy at each end, and every instance has its own body ring, a p-tap ring for each NMOS
cell and the resistor and an n-tap ring in n-well for each PMOS cell. These rings are the block's guard rings, so
the placement script draws no other ring.

Current and its spread
----------------------

The current is set by R and by the difference of the gate-source voltages of MN1 and MN2 at a width ratio of 4.
It therefore follows the resistor's corner (plus or minus 14 % of sheet resistance for res_high_po) and rises
with temperature, as UT does and as the mobility falls, less the resistor's own coefficient of +0.514e-3 per
kelvin. At tt the current is 2.01 uA against 2.12 uA from V(nr)/R with the drawn resistor (8 x 325 ohm x 20/1.41,
without heads), which ``tests/test_bias.py`` holds within a factor of 1.25 on the fixture of the tt run. The
constant-gm property holds gm/I of the devices matched to MN1, not the current, so the current spreads from
0.62 of its tt value at slow_cold to 1.74 at fast_hot.

Start-up
--------

The zero-current state of the core has MN1 and MP1 off, so MSE carries no current. The pull-up chain MS1 to MS4
(gates at VSS) then lifts node x, which turns on MK1 and MK2. MK1 pulls the gate of the PMOS mirror (pb) down and
MK2 the cascode bias cp, and current flows into MN1 through MP2 and MPc. Once the core runs, MSE (four units of the
NMOS mirror) sinks more than the chain supplies, x falls to a few tens of millivolts and MK1 and MK2 turn off. The
chain's current (0.47 uA at tt, about 1.1 uA at fast_hot and 5.5 V in a scratch run) stays in the own current. MK2 is needed because
without current in the NMOS mirror cp rises to VDD less a threshold, which holds MPc off.

An earlier sizing with MSE as one unit let x rise to 0.85 V above 4.7 V at slow_cold, where the chain carried more
than MSE sank, and the kick devices then raised the output current by 64 %. MSE was made four units for that
reason.

Results
-------

The figures below come from ``signoff run signoff/classd.toml --only drc,lvs,pex,spec`` on branch bias with the layout
of commit d59555a and the configuration of commit 0c6de05 (2026-12-22), on the extracted netlist. signoff extracts the wiring
with its capacitance only (the default ``parasitics = "c"``); the DC figures were the same to four digits on the
schematic netlist (``signoff sim --schematic``), because microamperes in the wiring drop nothing measurable.

The DC bench (``xschem/tb_bias_dc.sch``, ``benches/bias_dc.py``) holds every output at VDD/2, sweeps VDD from
2.7 V to 5.5 V in 50 mV steps, and takes each figure at the corner's VDD. The change is (I(5.5 V) - I(2.7 V)) over
I(2.7 V). The own current is the supply current less the four IBP currents.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (3.6 V)
     - slow_cold (2.7 V)
     - fast_hot (5.5 V)
   * - IBP0 to IBP3 at the corner's VDD (uA)
     - 2.010
     - 1.242
     - 3.500
   * - IBP at 2.7 V and 5.5 V (uA)
     - 1.995, 2.057
     - 1.242, 1.296
     - 3.414, 3.500
   * - IBP change from 2.7 V to 5.5 V
     - 3.09 %
     - 4.36 %
     - 2.52 %
   * - IBN0, IBN1 at the corner's VDD (uA)
     - 2.000
     - 1.226
     - 3.507
   * - IBN at 2.7 V and 5.5 V (uA)
     - 1.990, 2.032
     - 1.226, 1.258
     - 3.422, 3.507
   * - IBN change from 2.7 V to 5.5 V
     - 2.09 %
     - 2.60 %
     - 2.49 %
   * - own current at the corner's VDD (uA)
     - 8.47
     - 5.16
     - 15.03
   * - own current at 2.7 V and 5.5 V (uA)
     - 8.12, 9.41
     - 5.16, 6.55
     - 12.67, 15.03

The start-up bench (``xschem/tb_bias_startup.sch``, ``benches/bias_startup.py``) ramps VDD from 0 V to 2.7 V
and to 5.5 V in 10 us, with IBP0 and IBN0 into VDD/2 of the ramped supply, beside two copies of the block held at
2.7 V and 5.5 V from the start, whose outputs give the DC values. An output has started when it stays within 5 %
of its DC value from a time no later than 20 us after the ramp's end (30 us from the ramp's start) until the end
of the run at 40 us. A DC value under 0.3 uA counts as the zero-current state and fails.

.. list-table:: Start-up (time from the ramp's start until both outputs stay within 5 %)
   :header-rows: 1

   * - Ramp
     - tt
     - slow_cold
     - fast_hot
   * - 0 V to 2.7 V
     - started, 12.25 us
     - started, 11.73 us
     - started, 12.33 us
   * - 0 V to 5.5 V
     - started, 10.57 us
     - started, 10.81 us
     - started, 10.31 us

The output compliance was checked once, outside sign-off, in an ngspice run on the schematic netlist at
slow_cold and 2.7 V. IBP fell from 1.278 uA with its load at 0 V to 1.221 uA at VDD - 0.6 V (2.1 V), and IBN gave
1.211 uA at 0.6 V against 1.226 uA at 1.35 V.

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Worst in the run above
   * - bias_iq
     - bias_dc.iq_ua
     - at most 20 uA
     - 15.03 uA (fast_hot)
   * - bias_iq_tt
     - bias_dc.iq_ua, tt only
     - at most 15 uA
     - 8.47 uA
   * - bias_startup
     - bias_startup.started
     - at least 1
     - 1 at every corner
   * - bias_ibp_low, bias_ibp_high
     - bias_dc.ibp_min_ua, bias_dc.ibp_max_ua
     - 1.0 uA to 4.2 uA
     - 1.242 uA (slow_cold), 3.500 uA (fast_hot)
   * - bias_ibn_low, bias_ibn_high
     - bias_dc.ibn_min_ua, bias_dc.ibn_max_ua
     - 1.0 uA to 4.2 uA
     - 1.226 uA (slow_cold), 3.507 uA (fast_hot)
   * - bias_ibp_vdd
     - bias_dc.ibp_dvdd_pct
     - at most 6 %
     - 4.36 % (slow_cold)
   * - bias_ibn_vdd
     - bias_dc.ibn_dvdd_pct
     - at most 6 %
     - 2.60 % (slow_cold)

What later blocks may rely on
-----------------------------

Each output carries between 1.0 uA and 4.2 uA at every corner, about 2.0 uA at tt, 1.24 uA at slow_cold and
3.5 uA at fast_hot, and it changes by at most 6 % from 2.7 V to 5.5 V with its load at VDD/2. A block that needs a
current constant over corners must not take it from this block, because the spread (0.62 to 1.74 of the tt value)
is that of a constant-gm reference. The outputs have no mismatch figure yet (no mismatch run was made), so the
mismatch between two outputs is not a figure to rely on. The currents were measured with the load at VDD/2, so a
block whose load sits elsewhere adds the output's own conductance (IBP fell by 4.5 % over its 0 V to 2.1 V range at
slow_cold).

Open items
----------

The crossings of the architecture (Verification, Crossings) were not run for this block. No mismatch run was
made. The geometry bench of the driver (rings, pattern, dummies, centroid, current density) does not yet read
this block, because classd_driver is not built.
