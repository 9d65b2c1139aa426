R1 ==

R1 is the trimmed resistor of the carrier oscillator. The oscillator's V/I converter drives its current into the
port FORCE and reads the voltage of the selected tap at the port SENSE, so the converter sees the resistance from
the tap to VSS and neither the switches' on-resistance nor its temperature coefficient (a four-wire Kelvin
connection, architecture, Carrier accuracy). The 5-bit code TRIMF[4:0] selects one of 32 taps of a resistor string
through two binary trees of transmission gates, a force tree that carries the current and a sense tree that
carries none. Every device is a 5 V device (nfet_g5v0d10v5 or pfet_g5v0d10v5), and every piece of the string is
res_xhigh_po in series with n-diffusion in the ratio that cancels their first-order temperature coefficients.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 2.7 V to 5.5 V. VSS is the bottom of the string and the body of every device.
   * - TRIMF0 to TRIMF4
     - input
     - trim code, TRIMF0 the least significant bit, static logic levels of VSS and VDD
   * - FORCE
     - input (current)
     - the converter's current into the selected tap, through the force tree
   * - SENSE
     - output (voltage)
     - the selected tap's voltage, through the sense tree, for an input that draws no current

The port order of the subcircuit is VDD VSS TRIMF0 TRIMF1 TRIMF2 TRIMF3 TRIMF4 FORCE SENSE.

Circuit
-------

The string (XS) is a fixed part of 39 units next to VSS and 31 trim segments of one unit each above it. The
segment from T0 (VSS) to T1 is the fixed part, and tap T(k+1) is the tap of code k, so code 0 selects T1 (39
units) and code 31 selects T32 (70 units), the top of the string. Every unit is the same series pair, so every
code is a whole number of units and drifts as one unit does. The architecture's mid value is defined here as
R_mid = (R(0) + R(31))/2.1, because the fixed part is 0.75 of it and the whole string 1.35. With equal units the
code-0 and code-31 ratios are 39/51.9 = 0.751 and 70/51.9 = 1.349, and every step is 1/51.9 = 1.93 % of R_mid.

Each tree has five levels. Level 1 (bit 0) holds 16 pairs of gates, each pair joining two adjacent taps, T(2j+1)
and T(2j+2), to the node F1_j. Each level l from 2 to 5 (bit l-1) joins two nodes of the level below, and the two
gates of level 5 join F4_0 and F4_1 to FORCE. Gate 0 of a pair conducts when its bit is 0 and gate 1 when it is
1. The five inverters XI0 to XI4 give the complements TB0 to TB4, and each gate takes its bit and the complement
directly, so the code needs no decoder. The sense tree (XT1_j_0 to XT5_0_1, nodes S1_j to S4_j) is the same with
SENSE at its root. A tap's path through either tree is five gates in series.

The segments above the selected tap carry no current. The converter therefore needs VDD/2 plus the force tree's
drop of headroom at FORCE, and the drop is largest at code 0, where the current is largest.

.. list-table:: Devices
   :header-rows: 1

   * - Instance
     - Cell
     - Devices
     - Count
   * - XS
     - r1_string
     - 70 units of res_xhigh_po 2.85 um wide and 2.68 um long in series with n-diffusion (res_generic_nd__hv)
       0.42 um wide and 8.84 um long, thermometer pattern with dummies at both ends of the string and a guard ring
     - 1
   * - XF1_0_0 to XF5_0_1
     - r1_tg_force
     - NMOS 2 fingers of 4 um, PMOS 4 fingers of 4 um, L = 0.5 um, with dummies
     - 62
   * - XT1_0_0 to XT5_0_1
     - r1_tg_sense
     - NMOS 1 um, PMOS 2 um, L = 0.5 um, with dummies
     - 62
   * - XI0 to XI4
     - r1_inv
     - NMOS 2 fingers of 1 um, PMOS 2 fingers of 3 um, L = 0.5 um, with dummies
     - 5

Schematic
---------

The schematic ``xschem/r1.sch`` holds 130 instances and is written by ``python3 xschem/gen_r1.py`` from the
block's netlist (instance names, nets and port order above), with the pin positions read from the symbols in
``xschem/driver``. ``tests/test_r1.py`` holds the committed schematic to the generator's output, and the netlist
that make writes (``build/lvs/r1.spice``) to the block's netlist, which the test builds on its own from the same
rules. The block symbol ``xschem/r1.sym`` follows the port order of that netlist.

Layout
------

The placement script ``layout/r1.py`` places the string between the force tree above it and the sense tree below
it, with the code and supply spines on the left edge. It is described in the script itself.

Benches
-------

Both benches (``xschem/tb_r1_code.sch`` and ``xschem/tb_r1_temp.sch``) set the code with one voltage source per bit
and FORCE with a voltage source, whose current is the current into the block. For each code the bench repeats the
operating point, first with FORCE raised by the sense tap's shortfall from VDD/2 and then with secant steps, until
SENSE is within 20 uV of VDD/2, starting from the previous code's FORCE. The sensed resistance is V(SENSE) over the
current at FORCE. Repeated operating points hold the tap where a behavioural source that drives FORCE from SENSE can
let ngspice find an operating point with FORCE at a rail. The post scripts refuse a run in which SENSE is more than
1 mV from VDD/2, or in which a code or a temperature is missing.

The code bench (``benches/r1_code.py``) steps through all 32 codes at the corner's supply and temperature. A step
is R(k+1) - R(k) over R_mid, and its code is k. The force drop is V(FORCE) - V(SENSE) at the code of the largest
current, and the Kelvin ratio is V(FORCE)/V(SENSE) there, the resistance seen at FORCE over the sensed one.

The temperature bench (``benches/r1_temp.py``) runs codes 0, 15 and 31 at -40 C, 27 C and 125 C, each temperature
set with ``option temp`` within one run at the corner's process, resistors and supply. A 1 kohm resistor with
tc1 = 1e-3 on its own line is read at each temperature, and the script refuses a run in which it does not follow
the temperature. The drift is R(T)/R(27 C) - 1.

.. list-table:: Rows of signoff/classd.toml
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - r1_monotonic
     - 1 where every step is above 0
     - at least 1
   * - r1_step_min
     - least step over R_mid
     - at least 1.5 %
   * - r1_step_max
     - largest step over R_mid
     - at most 2.5 %
   * - r1_code0
     - R(0)/R_mid
     - at most 0.76
   * - r1_code31
     - R(31)/R_mid
     - at least 1.34
   * - r1_drift
     - largest abs(R(T)/R(27 C) - 1) at codes 0, 15 and 31, -40 C and 125 C
     - at most 4 %

Results
-------

The figures below come from ``signoff run signoff/classd.toml -j 2`` of 2026-12-23 on the cells of commit 0f71900,
on the extracted block (parasitics ``rc``). The fixtures in ``tests/cases/r1``, which the tests read, hold the
code lines of these benches, and they equal this run's except in the last digit of one current (slow_cold, code
27).

.. list-table:: Code bench, at the corner's supply and temperature
   :header-rows: 1

   * - Figure
     - tt (3.6 V, 27 C)
     - slow_cold (2.7 V, -40 C)
     - fast_hot (5.5 V, 125 C)
   * - R(0), R(15), R(31) (kohm)
     - 185.88, 257.37, 333.65
     - 188.68, 261.25, 338.67
     - 186.96, 258.85, 335.55
   * - R_mid (kohm)
     - 247.39
     - 251.12
     - 248.81
   * - R(0)/R_mid, R(31)/R_mid
     - 0.7513, 1.3487
     - 0.7513, 1.3487
     - 0.7514, 1.3486
   * - least step (code)
     - 1.925 % (3)
     - 1.925 % (3)
     - 1.924 % (10)
   * - largest step (code)
     - 1.928 % (25)
     - 1.929 % (15)
     - 1.930 % (15)
   * - force drop at code 0, and its current
     - 26.2 mV, 9.68 uA
     - 128.5 mV, 7.16 uA
     - 26.3 mV, 14.71 uA
   * - resistance at FORCE over the sensed one, code 0
     - 1.015
     - 1.095
     - 1.010

Every code row holds at every corner. The steps differ by less than 0.3 % of a step, so the string is as
uniform as its units. The force drop is largest at slow_cold, where both devices of each gate have the least
overdrive at mid-supply, and stays below the architecture's 0.2 V there, so r1_tg_force keeps its sizes.

Drift
-----

.. list-table:: Temperature bench, drift at -40 C and at 125 C from 27 C
   :header-rows: 1

   * - Code
     - tt
     - slow_cold
     - fast_hot
   * - 0
     - -4.51 %, +6.48 %
     - -4.25 %, +6.03 %
     - -4.81 %, +6.98 %
   * - 15
     - -4.51 %, +6.46 %
     - -4.25 %, +6.01 %
     - -4.81 %, +6.98 %
   * - 31
     - -4.51 %, +6.46 %
     - -4.25 %, +6.00 %
     - -4.81 %, +6.97 %
   * - one unit by hand, signoff's simulator
     - -4.52 %, +6.54 %
     - -4.25 %, +6.12 %
     - -4.81 %, +7.03 %

r1_drift is not met in signoff, and it is listed in signoff/pending as a 'tool:' row. ngspice does not apply the
model tc1 and tc2 of a resistor whose value is an equation (google/skywater-pdk issue 169), and the res_xhigh_po
body in the kit's combined models, which signoff loads, is one. The simulated block therefore drifts by its
n-diffusion share alone, exactly as one unit does in the same simulator (last line of the table, from
``myskyclassdcells/budget.py``), and ``tests/test_r1.py`` holds every code to that within 0.15 points. Every code
drifts alike because every code is whole units and the Kelvin connection keeps the switches out.

The stand-in is the unit's drift under the kit's own coefficients, which every code follows for the same reason.
``tests/test_ladder.py`` simulates the unit in the kit's per-device models (libs.tech/ngspice), whose body
coefficient ngspice applies, and computes it by hand with the combined models' coefficient (-1.47e-3 - 5e-7 of the
sheet resistance per kelvin). The simulated figures are those that ``python3 -m pytest -s tests/test_ladder.py``
printed on 2026-12-23 on commit 0f71900, and the hand figures are those of its hand model on the same commit.

.. list-table:: Drift of one unit under the kit's coefficients, at -40 C and at 125 C
   :header-rows: 1

   * - Model
     - typical resistors
     - high resistors
     - low resistors
   * - per-device models (simulated, sections tt, hh, ll)
     - -0.09 %, +2.17 %
     - -0.89 %, +3.20 %
     - +0.69 %, +1.17 %
   * - combined models' coefficient (by hand)
     - +2.46 %, -1.94 %
     - +3.74 %, -3.71 %
     - +1.13 %, -0.11 %

The worst of these lies within the 4 % of r1_drift.

Hand calculation
----------------

One unit at typical resistors and 27 C is the res_xhigh_po body, 2000 ohm per square over
(2.68 - 0.0592) / (2.85 - 0.056) = 0.938 squares (1876.0 ohm), its two heads (89.5 ohm), the n-diffusion body, 0.95
x 120 ohm per square over 8.84 / (0.42 + 2 x 0.0085) = 20.23 squares (2306.1 ohm), and the two contacts of the
n-diffusion strip as Magic extracts them (490 ohm), 4761.6 ohm in all. The offsets and sheet values are those of the
kit's combined models as ``myskyclassdcells/budget.py`` reads them. Code 15 is 54 units, 257.12 kohm, against 257.37
kohm in the tt run (+0.10 %), and ``tests/test_r1.py`` holds the two within 3 %. The schematic netlist has no
contacts, so its unit is 4271.6 ohm and code 15 is 230.66 kohm by hand, against 230.63 kohm in ``signoff sim
signoff/classd.toml r1_code --corner tt --schematic`` of 2026-12-23 on commit 0f71900 (R_mid 221.69 kohm, force drop
26.4 mV). R_mid by hand is 109/2.1 units, 247.1 kohm, 1.3 % above the architecture's 244 kohm.

What the oscillator may rely on
-------------------------------

- The resistance from the selected tap to VSS is R(0) plus k equal units at code k, monotonic, with the steps of
  the code bench at every corner.
- R_mid at tt is that of the code bench. The corners move it by the resistors' corner and, in signoff's
  simulation, by the n-diffusion's coefficient alone.
- FORCE must reach VDD/2 plus the force drop of the code bench at the corner, which is largest at slow_cold and
  code 0.
- SENSE is a high-impedance node behind five transmission gates, and the amplifier that reads it must draw no DC
  current.
- The benches give static figures only. A code change while the converter runs was not simulated, and the trees
  pass through other taps while the bits change.
