# kantri

kantri sizes comparators for the SKY130 low-threshold devices at a 1.2 V supply, and checks each of its predictions against ngspice. It is proved on the echo comparator of a wearable ultrasound bladder monitor, which marks the front-wall and back-wall echoes at the output of the time-gain amplifier so that the wall depth follows from their gap.

The block is built from xschem schematics, Magic layout scripts and ngspice benches. Two of its cells are drawn and laid out: the stage 1 preamp `ec_preamp` and the replica-loop bias `ec_bias` that sets every tail current. The first parts of the sizing engine are built: the gm/ID tables of the kit devices and the load resistor (`kantri tables`, described in the datasheet *kantri tables: gm/ID and load tables*), the mismatch coefficients from the kit's pair Monte Carlo (`kantri pelgrom`, datasheet *kantri pelgrom: mismatch coefficients*), and the stage, replica-loop, switch, delay, kT/C, injection, noise and input-offset equations with a schematic-level netlist of one path at the probe point W8 and its trip-point Monte Carlo (report *kantri equations: stage, switch, delay, noise and offset*). The rest of the block and of the engine are being built, and every part that is missing stands as a row in `signoff/pending`.

## 1 Commands

On a fresh machine with the tools of section 2, the two commands below do the whole set-up from the project's root.

| command | what it does |
|---|---|
| `make signoff` | installs the Python package, builds every netlist and layout from source, and runs `signoff run signoff/echo_comparator.toml` |
| `make check` | the same set-up and build, the gm/ID tables (`make tables`) and mismatch coefficients (`make pelgrom`), the project's own layout check (`make check-layout`), the tests (`pytest`, one worker a core) and the whole sign-off run |

CI runs `.ci/run`, which calls `make check`, prints `signoff/pending`, and ends with its run time and core count. Its budget is given in section 4.

## 2 Tools

The project needs the tools below. They are not installed by the project, except the Python packages.

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF and the specification rows over corners and mismatch |
| ngspice 45 | benches, on the corner files of `libs.tech/combined/sky130.lib.spice` of the sky130A PDK in `$PDK_ROOT` |
| xschem 3.4 | schematics and their netlists, with the PDK's xschemrc |
| Magic 8.3, netgen | layout from Tcl scripts; LVS runs inside `signoff` |
| KLayout | the PDK's DRC deck inside `signoff`, and the Python module of the project's own layout check |
| Python 3.11 | the `kantri` package and its tests (numpy, scipy, matplotlib, klayout, pytest, pytest-xdist) |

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

## 4 CI budget

CI must end within 60 minutes on 2 cores, which is 120 core-minutes. The budget below counts each part in core-minutes, two for every minute of wall time on 2 cores. Today's parts are measured, and the parts that the plan adds are estimated from measured unit costs.

The runs behind the figures are given below.

| run | what was run |
|---|---|
| B1 | `.ci/run` on a clean clone of commit 1548a29 with an empty HOME under `taskset -c 0,1`: 15 min 24 s, exit 0, 444 passed, 15 expected failures, `SIGNOFF OPEN` (16 min 12 s on commit 8af5e74) |
| B2 | a clean clone of commit 8af5e74, its parts one by one under `taskset -c 0,1` (`make setup`, `tables`, `pelgrom`, `netlist layout check-layout`, `test`, `signoff`), each timed |
| B3 | `benches/study/run_times.py` on one core: the W8 path with ec_bias on its schematic takes 2.02 s a simulated us at a 0.2 ns step (delay run) and 0.35 s at a 2 ns step (trip Monte Carlo, 1.00 s a sample); the stage, delay and offset equations take 1.1 s, 8.6 s and 8.8 s a corner |
| B4 | `signoff sim signoff/echo_comparator.toml stage1 --corner ss_hot --samples 0` with and without `--schematic` on one core: the ngspice run takes 5.2 s on the extracted netlists and 1.4 s on the schematic, 3.7 times as long |

A block run is taken as two W8 paths on extracted netlists, 7.4 times the path's cost: 2.6 s a simulated us at a 2 ns step, about 8 s at 0.5 ns, and 0.1 s in a quiet hold at a 50 ns step. Each part of the whole plan is given below.

| part | runs | basis | core-minutes |
|---|---|---|---|
| set-up, netlists, layouts, own layout check | 1 | run B2: 8 s and 11 s | 0.6 |
| gm/ID and load tables | 23 processes | run B2: 6 min 14 s | 12.5 |
| Pelgrom fit | 16 processes | run B2: 18 s | 0.6 |
| tests | 444 and 15 expected failures, one worker a core | run B2: 5 min 50 s | 11.7 |
| sign-off of stage 1 and ec_bias: 5 corners, 60 mismatch samples, 6 faults | about 80 | run B2: 5 min | 10.0 |
| **today, measured** | | run B1: 15 min 24 s for the whole `.ci/run` | **35** |
| `kantri size` in CI | 1 | target; at today's equation cost a candidate takes 93 s at five corners, so 400 candidates would take 620 core-minutes | 10 |
| DRC, LVS, extraction and LEF of the block | 1 | today's two cells take 25 s; the block is about ten times their area | 5 |
| offset rows, both paths | 60 | 20 samples at three corners, 5 us at 2 ns | 13 |
| delay row | 5 | codes 0 and 15, trip search and both edges, 9 us at 0.5 ns | 6 |
| supply current row | 5 | 3 us at 2 ns | 0.7 |
| threshold rows | 25 | five corners and 20 samples at tt; 16 codes, each auto-zeroed with its code, 40 us at 2 ns | 43 |
| echo timing row | 5 | 85 us at 2 ns with the noise source | 18 |
| release rows | 80 | no false mark over the 400 us hold with 20 samples at tt, ss_hot and ff_hot (finding G1); live release with 20 samples at tt | 56 |
| stretch rows | 14 | drift over 400 us at two corners and two codes, recovery and noise at five corners | 11 |
| faults | 7 | each re-runs its row on a rebuilt and extracted layout: capacitor cut (offset 13, threshold 9), tail length (delay 6, offset 13), unit opened (threshold 9), spacing and guard rings (2), rebuilds (7) | 59 |
| **the whole plan, estimated** | | | **257** |

The whole plan needs about 257 core-minutes, about 128 minutes on 2 cores, so the budget does not close and the row `kantri:ci_time` stands in `signoff/pending`. Today's part was cut from 65 core-minutes (39 min 19 s on 2 cores in the second review's run) to 35, with no proof, band, corner or fault dropped: the tables hold only the widths, body biases, lengths and noise that the engine reads, their decks carry no sense source on each instance, tt is built only at 27 C, the tests run one worker a core, and every pool takes the cores that the process may use rather than the machine's count. The release hold, the threshold rows and the faults make up more than half of the rest. Each estimate is to be replaced by the measured run time of its bench once the bench is built.
