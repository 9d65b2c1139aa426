# myskyclassdcells

myskyclassdcells is a Python library of SKY130 analog layout primitives and a filterless class-D headphone driver (32 ohm, 2.7 V to 5.5 V, -40 C to 125 C) that is to be built from those primitives alone. Each primitive is described by a few parameters (device, W, L, fingers and a design current) and writes three views of one instance: a Magic Tcl script, from which Magic paints every shape and writes a .mag and a GDS, a SPICE subcircuit, and an xschem symbol.

The primitives built so far are the 5 V bridge switch and the guard ring. The driver is not built yet. Every item that is not built or not met is listed in `signoff/pending`, which CI prints.

## Commands

| command | what it does |
| --- | --- |
| `make` | builds every layout and netlist of the gallery and runs sign-off |
| `make check` | builds the gallery, runs the tests (`pytest`) and sign-off |

`make symbols` copies freshly built symbols from build/sym to xschem/primitives, where they are committed. Sign-off compares the two, so it must be run after a change of the generator.

Sign-off is `signoff run signoff/primitives.toml`. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Tools

The project needs Magic, netgen, ngspice, KLayout (the Python module klayout.db), xschem, Python 3.11 with pytest, and the sign-off command `signoff`, which runs DRC (the kit's KLayout deck and Magic's full rules), LVS (netgen) and extraction. The SKY130 kit must be installed as `$PDK_ROOT/sky130A`.

## Primitives

| primitive | function | parameters |
| --- | --- | --- |
| `bridge_switch` | one row of nfet_g5v0d10v5 or pfet_g5v0d10v5 fingers with shared source and drain diffusion, a body tie ring with tap columns between finger groups, a gate strap, and source and drain buses on met3 and met4 | `device`, `w` and `l` of one finger (um), `fingers`, `current_ma` |
| `guard_ring` | a closed p-tap ring, or an n-tap ring in a closed n-well ring, with a met1 strap, around a box centred on the origin | `kind` (`ptap` or `nwell`), `inner_width`, `inner_height` (um), `current_ma` |
| `switch_in_ring` | an NMOS bridge switch inside a p-tap guard ring that is tied to its body | as `bridge_switch` |

Each primitive checks its input and raises an error that names the parameter before anything is written.

The source and drain stripes of the bridge switch stack li1 and met1 to met4 over the whole finger, with a via column at every level. The stripe width and the cut count of every column are computed from the design current. Stacked layers are taken to share a stripe's current in proportion to their sheet conductance, and every via level is taken to carry the whole stripe current. The buses are sized for the whole design current flowing to one end. The current limits are in `myskyclassdcells/data/current_limits.toml`. Metal and via limits are read at run time from the kit's technology LEF (sky130_fd_sc_hd__nom.tlef), licon and li1 limits are stated there with their reasoning, and every limit is derated from 90 C to 125 C. The sizing of each built instance is written to build/sizing.

Fingers are split into groups with a tap column between groups, so that no diffusion lies more than 15 um from a tap (latch-up rules LU.2 and LU.3 of Magic's deck).

## Gallery

`cells/gallery.toml` is the fixed list of instances that are built and signed off in CI.

| cell | content |
| --- | --- |
| bsw_n_small, bsw_p_small | 4 fingers of 10 um, L = 0.5 um, 4 mA and 3 mA |
| bsw_n_driver | the driver's NMOS switch, 48 fingers of 50 um, L = 0.5 um, 200 mA |
| bsw_p_driver | the driver's PMOS switch, 144 fingers of 50 um, L = 0.5 um, 200 mA |
| ring_ptap, ring_nwell | a guard ring alone around a 20 um by 10 um box |
| bsw_n_small_ringed | bsw_n_small inside its p-tap guard ring |

## Files

| path | content |
| --- | --- |
| myskyclassdcells/ | the library: technology data, geometry, Magic Tcl, SPICE and xschem writers, current limits, primitives |
| cells/ | instance lists |
| xschem/primitives/ | generated symbols, committed |
| signoff/ | primitives.toml, the locked limits and the pending list |
| doc/ | the project's design review |
| tests/ | pytest suites, with own inputs in tests/cases |
