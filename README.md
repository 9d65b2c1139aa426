# myskyclassdcells

myskyclassdcells is a Python library of SKY130 analog layout primitives and a filterless class-D headphone driver
(32 ohm, 2.7 V to 5.5 V, -40 C to 125 C) that is built from those primitives alone. A primitive is described by a
few parameters (device, W, L, fingers and a design current), and each instance is written as three views: a Magic
Tcl script, from which Magic paints every shape and writes a .mag and a GDS, a SPICE subcircuit and an xschem
symbol. The primitives are the 5 V bridge switch, the guard ring, the single device, the current mirror, the
differential pair, the resistor (trim ladders, matched pairs and single resistors), the MIM capacitor array and the
logic primitives (inverter, NAND2, NOR2, transmission gate and SR latch). The driver's blocks are placed from
instances of them, and each block is a cell of `signoff/classd.toml`.

## What it needs

| tool | used for |
| --- | --- |
| Python 3.11 or later, with pytest | the library, the gallery, the placement scripts and the tests |
| Magic | painting every cell and block from its Tcl script, and extraction |
| netgen | LVS |
| ngspice | the testbenches and the channel-current table |
| KLayout, with its Python module `klayout.db` | the library's geometry checks and the kit's DRC deck |
| xschem | the netlists of the driver's schematics and testbenches |
| `signoff` | the project's sign-off (DRC, LVS, extraction and the specification's rows) |

The SKY130 kit must be installed as `$PDK_ROOT/sky130A`. PDK_ROOT defaults to `/opt/pdk`, and the Makefile exports
it, so every tool that make calls (Magic and `signoff` included) sees the same kit. Where the kit is elsewhere, set
it on the command line (`make PDK_ROOT=/path/to/pdk`) or in the environment. xschem needs `$HOME/.xschem` to exist.

## Quick start

From the top of the clone:

    make
    make check

`make` builds every cell of the gallery (`cells/gallery.toml`) and every block of the driver (`cells/driver.toml`,
`layout/`, `xschem/`) into `build/`, and then runs sign-off twice, `signoff run signoff/primitives.toml` and
`signoff run signoff/classd.toml`. It prints the Magic, xschem and Python commands that it runs, and then each
sign-off run prints one line a check (PASS, FAIL, OPEN or N/A, the check's name and its count of items) and ends
with its verdict. The classd run comes second, so the last line of `make` is the driver's verdict, with the
primitives' verdict above the driver's checks. Where either run fails, make ends with its own error line instead.

`make check` builds the same, runs the tests (`python3 -m pytest -q -rx tests`, which prints one character a test and
a summary line with the counts of passed, failed and xfailed tests, each xfailed test with its reason), and then
runs both sign-off runs as `make` does, so its last line is also the driver's verdict. `.ci/run` runs `make check`
with every core and prints `signoff/pending` after it.

The last line of a sign-off run is its verdict:

| last line | meaning |
| --- | --- |
| `SIGNOFF PASS` | every check passed or had nothing to judge; only this is signed off |
| `SIGNOFF OPEN` | every check that failed is listed in `signoff/pending` with its reason; exit 0, not signed off |
| `SIGNOFF PARTIAL` | `--only` left checks out; the run is no sign-off |
| `SIGNOFF FAIL` | a check failed that the pending list does not hold; make fails |
| `SIGNOFF ERROR` | the configuration cannot be read; make fails |

While working on one cell or bench, run one check or one bench alone, for example
`signoff run signoff/primitives.toml --only drc,lvs` or `signoff sim signoff/primitives.toml ladder --corner tt`.
`signoff help` explains the commands, and every run leaves its logs and `report.json` in `build/signoff/NAME/`.

## A primitive in cells/*.toml

A cell is one `[[cell]]` table of `cells/gallery.toml` (the gallery) or `cells/driver.toml` (the driver's
instances). This entry of the gallery is an NMOS differential pair, ABBA in one row, two fingers of 5 um by 2 um a
unit, for a 20 uA tail:

```toml
[[cell]]
name = "pair_n_abba"
primitive = "differential_pair"
device = "nfet_g5v0d10v5"
w = 5
l = 2
fingers = 2
pattern = "abba"
current_ma = 0.02
```

`python3 -m myskyclassdcells.gallery cells/gallery.toml --build build` writes its Magic script
(`build/tcl/pair_n_abba.tcl`), subcircuit (`build/spice/pair_n_abba.spice`), symbol (`build/sym/pair_n_abba.sym`)
and sizing record (`build/sizing/pair_n_abba.json`), and `make primitives` runs Magic on the script. A parameter
that is missing or out of range stops the build with an error that names it.

## Where to read on

| path | content |
| --- | --- |
| `doc/usage.rst` | make targets, every primitive's parameters, the gallery, the driver's blocks, benches, files |
| `doc/primitives.rst` | how each primitive is drawn and sized, the geometry bench, and the figures of the gallery |
| `doc/placement.rst` | the calls of a block's placement script, and what it must draw |
| `doc/bias.rst`, `doc/r1.rst` | datasheets of the driver's bias block and of R1, the oscillator's trimmed resistor |
| `doc/design_review.rst` | the failing cases that the design review of the architecture found, and their fixes |
| `signoff/pending` | every item that is not built or not met yet, one row a key with its reason; `.ci/run` prints it |
