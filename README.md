# kantri

kantri sizes comparators for the SKY130 low-threshold devices at a 1.2 V supply, and checks each of its predictions against ngspice. It is proved on the echo comparator of a wearable ultrasound bladder monitor, which marks the front-wall and back-wall echoes at the output of the time-gain amplifier so that the wall depth follows from their gap.

The block is built from xschem schematics, Magic layout scripts and ngspice benches. Two of its cells are drawn and laid out: the stage 1 preamp `ec_preamp` and the replica-loop bias `ec_bias` that sets every tail current. The first parts of the sizing engine are built: the gm/ID tables of the kit devices and the load resistor (`kantri tables`, described in the datasheet *kantri tables: gm/ID and load tables*), the mismatch coefficients from the kit's pair Monte Carlo (`kantri pelgrom`, datasheet *kantri pelgrom: mismatch coefficients*), and the stage, replica-loop, switch, delay, kT/C, injection, noise and input-offset equations with a schematic-level netlist of one path at the probe point W8 and its trip-point Monte Carlo (report *kantri equations: stage, switch, delay, noise and offset*). The rest of the block and of the engine are being built, and every part that is missing stands as a row in `signoff/pending`.

## 1 Commands

On a fresh machine with the tools of section 2, the two commands below do the whole set-up from the project's root.

| command | what it does |
|---|---|
| `make signoff` | installs the Python package, builds every netlist and layout from source, and runs `signoff run signoff/echo_comparator.toml` |
| `make check` | the same set-up and build, the gm/ID tables (`make tables`) and mismatch coefficients (`make pelgrom`), the project's own layout check (`make check-layout`), the tests (`pytest`) and the whole sign-off run |

CI runs `.ci/run`, which calls `make check`, prints `signoff/pending`, and ends with its run time and core count.

## 2 Tools

The project needs the tools below. They are not installed by the project, except the Python packages.

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF and the specification rows over corners and mismatch |
| ngspice 45 | benches, on the corner files of `libs.tech/combined/sky130.lib.spice` of the sky130A PDK in `$PDK_ROOT` |
| xschem 3.4 | schematics and their netlists, with the PDK's xschemrc |
| Magic 8.3, netgen | layout from Tcl scripts; LVS runs inside `signoff` |
| KLayout | the PDK's DRC deck inside `signoff`, and the Python module of the project's own layout check |
| Python 3.11 | the `kantri` package and its tests (numpy, scipy, matplotlib, klayout, pytest) |

Only the last line of `signoff run`, `SIGNOFF PASS`, means signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which is not a sign-off. The configuration is `signoff/echo_comparator.toml`, and it includes the locked specification `signoff/echo_comparator.limits.toml`, which is never edited here.

The request names numpy, scipy, pandas and spicelib for the sizing engine. numpy and scipy are imported, and matplotlib draws the table plots. pandas is added with the part that imports it. spicelib is not used. Its raw-file reader took about 20 ms a vector on the 3841-vector sweeps of the tables (spicelib 1.6.4), so `kantri.spice` reads the binary raw files itself and starts every ngspice run, writing the kit's corner files into each deck and running one thread in its own folder (tables datasheet, section 4).

## 3 Layout of the project

The folders are given below.

| folder | contents |
|---|---|
| `kantri/` | the Python package: gm/ID tables and plots, mismatch fit, stage, loop, switch, delay, sampling, noise and offset equations, path netlist and its trip Monte Carlo, netlist reader, sizes check, layout check, measurements, ngspice runner |
| `design/echo_comparator/` | xschem schematics and symbols, and `sizes.toml`, the one source of device sizes |
| `layout/` | Magic Tcl scripts that draw each cell from `sizes.toml`, and the groups of the own layout check |
| `benches/` | ngspice benches and bench scripts run by `signoff`; `benches/study/` holds runs made outside CI |
| `signoff/` | sign-off configuration, locked specification and the list of open items |
| `views/` | committed hand-over views (LEF) |
| `doc/` | cell datasheets, the tables and mismatch datasheets, the equations report, and the design review record |
| `tests/` | pytest tests; `tests/cases/` holds inputs written by the project, `tests/faults/` the planted faults |

Everything under `build/` is made by the commands above and is never committed.
