# khufusesizer

khufusesizer sizes and checks the read and program paths of a differential paired eFuse OTP array on IHP SG13G2. Each bit is a pair of rsil links with a program NMOS and a read NMOS on each side, after the two-dimensional cell of "Design of 32-bit differential paired eFuse OTP memory in a form of two-dimensional array" (Journal of Central South University, 2012), Section 2. You describe the array in a YAML specification, and the tool gives you device sizes, a SPICE netlist per cell, layouts, and the checks that sign them off.

Today the bit cell (efuse_bitcell) is built through layout, the floating n-well check, DRC, LVS and extraction, and so is the read path of one column (bl_column, sa_dff and efuse_column_R). Its read and sense benches sign off four rows of the specification on the extracted column (`doc/read_path.md`). The sizer's search on the read path is built (`make size`, `doc/sizer.md`), without its outer loop through layout and extraction, so the committed sizes are still the budget sizes. The other peripheral blocks are not built yet. `signoff/pending` lists every row, cell, bench, fault and view that is still open, and CI prints it.

## Getting started

Set PDK_ROOT first. It names the folder that holds the ihp-sg13g2 kit and has no default. On the project's machines it is `/opt/pdk`, and `.ci/run` sets that value when it is unset.

```
export PDK_ROOT=/opt/pdk
```

On a fresh machine of the project's kind, two commands then do all the set-up:

```
make        # the main job on spec/efuse_otp_4x8.yaml
make test   # the unit tests
```

On two cores, `make` takes about half a minute (27 s in the CI run of commit 84fd0ff, restricted to two cores, where `make` ran after the tests had drawn the layouts) and `make test` about 10 minutes (605 s in the same run). `make test` runs one pytest worker for each core it may use, so a run restricted to two cores has two workers. `make bounds`, which CI runs as a step of its own, took 98 s in that run, and `make size` took 162 s on two cores on commit e252df6.

Both install the Python packages in `requirements.txt` first. `make` checks the specification, writes the netlist of every registered cell into `build/netlists`, draws each cell into `build/gds/CELL.gds`, runs the floating n-well check and the link cover check on every cell that holds a link, runs DRC, LVS and extraction through `signoff`, and runs the extraction study of the program path. To work on another specification, give its file:

```
make SPEC=spec/efuse_otp_8x8.yaml spec
```

The sizes are read from `sizing/NAME.sizes.yaml`, where NAME is the specification's file name. Only the 4x8 sizes exist so far, so for another specification every target that needs the sizes stops with a message that they have not been made yet.

## Tools

| Tool | Where it comes from | Used for |
|---|---|---|
| ngspice 45 | the machine | every simulation, one thread a run |
| KLayout | the machine; the `klayout` Python package from PyPI | layouts (`klayout -zz`), the n-well check |
| Magic and Netgen | the machine | extraction and LVS, through `signoff` |
| signoff | the machine | DRC, LVS, extraction, the specification's rows and the faults |
| PyYAML, pytest, pytest-xdist | PyPI | the specification loader and the tests |
| optuna, SciPy | PyPI | the sizer's TPE search and Nelder-Mead refinement |

The IHP SG13G2 kit is read from `$PDK_ROOT/ihp-sg13g2`. Without it, `make` stops before it runs anything with `PDK_ROOT: is not set; it must name the folder that holds the ihp-sg13g2 kit`, and every test that reads the kit fails with that message. If PDK_ROOT names a folder without the kit, `make` stops in the same way and names the folder it looked in (`$PDK_ROOT/ihp-sg13g2`). The Makefile sets PDK to ihp-sg13g2 for the tools it runs, whatever your environment holds.

`signoff` is the project's sign-off command, and the project needs it. Its last line gives the verdict, and only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. `SIGNOFF PARTIAL` means that `--only` or `--early` left checks out, which is what `make` and `make cells` print, because they run only DRC, LVS and extraction. Both OPEN and PARTIAL exit 0, so a `make` that succeeds has not signed anything off. Run it whole with `make signoff`.

## Specification

A specification file holds the array size, the supplies, the link, the required program current, the read device, the corners, the limits table and the sizer's variable bounds and guard band.

| Key | Meaning |
|---|---|
| `rows`, `columns` | array size, each a power of two from 2 to 32 |
| `supplies.vdd`, `supplies.vio` | core and program supply, V, with VIO above VDD |
| `link` | link device (rsil), width and the intact range in ohm |
| `program_current_ma` | current the addressed link must carry |
| `read_device` | `sg13_lv_nmos`, or `sg13_hv_nmos` for the rival design |
| `corners` | process, VDD, VIO, temperature, res and cap corner |
| `limits` | the specification's rows, equal to `signoff/efuse_otp.limits.toml` |
| `sizer.bounds` | range of each sizer variable, one for each mirrored pair (`program_nmos_w_um` sizes MN1 and MN3, `read_nmos_w_um` sizes MN2 and MN4, and in sa_dff `latch_pmos_w_um` sizes MP4 and MP5 and `latch_nmos_w_um` MN1 and MN2) and one for sa_dff's tail MP1 (`sense_tail_w_um`), widths at least four times the kit minimum |
| `sizer.guard_band` | fraction by which the sizer aims inside each row's limit |

`make spec` checks a file. A missing key, a wrong type, an unknown key, a range with its minimum above its maximum, a row or column count that is not a power of two, or a kit that is not on this machine is an error that names the file, the key and the reason, and nothing is written. The file's `name` must equal its file name (`efuse_otp_4x8` in `spec/efuse_otp_4x8.yaml`), because the sizes and the build are found by that name.

Rows and columns go up to 32 each, so the largest array is 32 x 32 bits, the 1 kbit variant. The ceiling keeps the macro's benches, which simulate the whole array at transistor level, to at most 1024 bit cells.

The supplies, at the top and in every corner, must lie within the ranges of the kit. The kit's models state no temperature range and the kit states no device voltage ratings in a file the tool can read, so the ranges come from the operating conditions of the kit's standard-cell and IO Liberty files (`libs.ref/sg13g2_stdcell/lib`, `libs.ref/sg13g2_io/lib`).

| Value | Range | From |
|---|---|---|
| `vdd` | 1.08 to 1.65 V | 10% about the core supplies of the 25 C libraries (1.2 and 1.5 V) |
| `vio` | 2.97 to 3.63 V | 10% about the IO supply of the 25 C libraries (3.3 V) |
| `temp` | -40 to 125 C | the coldest and hottest library |

The 10% is the spread of the kit's own core corners (1.08 and 1.32 V about 1.2 V). The kit's IO libraries are characterised at 3.0 and 3.6 V, so the specification's VIO corners at 2.97 and 3.63 V lie just outside what the kit characterises.

Specifications and sizes files are read as YAML 1.2, so `1e1` and `1.0e9` are numbers, `yes` and `on` are words, and `010` is ten. A key must be a word, and a file must be UTF-8 text; a byte that is not is reported with its line and column.

## Sizes file

A sizes file, `sizing/NAME.sizes.yaml`, gives every device of every registered cell its model, width `w_um` (all fingers together), length `l_um` and, for a MOS device, `fingers`. Its `spec` key names the specification, relative to the sizes file (`../spec/efuse_otp_4x8.yaml`), and the two must share NAME. The sizes are refused, with the file, the key and the reason, when

- a cell is not registered, or a registered cell or one of its devices has no sizes,
- a model is not a device of the kit, or does not fit the device's role (see [Cells](#cells)),
- the width of one finger or the length lies outside the kit's PCell limits, or off its 5 nm grid (the message gives the nearest legal widths),
- an rsil link is given fingers,
- the two devices of a mirrored pair differ,
- a read device is not the specification's `read_device`, or a link is not its link device and width.

`python3 -m khufusesizer netlists SIZES --out DIR` writes nothing when the sizes are refused, or when DIR is a file or lies under one. The netlists are written with the usual mode (0644 under a umask of 022).

A sizes file that the sizer writes says `made_by: sizer` and holds a `sizer` record of how it was made (see `doc/sizer.md`); a file that says `made_by: sizer` without one is refused.

Every case of bad input that the tests run is a row of `tests/cases/spec/cases.toml` or `tests/cases/sizes/cases.toml`, with the message it must give.

## Sizer

`make size SPEC=spec/NAME.yaml` sizes the read path of a specification: the read NMOS, the two loads, and sa_dff's input pair, tail and latch pairs, within `sizer.bounds`. It takes every other device from `sizing/NAME.sizes.yaml`, runs a fixed count of operating-point trials of the schematic column at every corner of the read rows (one ngspice process a corner, `CORES=N` at once), and writes `build/NAME/NAME.sizes.yaml` when its best point meets every limit. It prints each trial, the best point so far and the row that binds it, and each guard band that the written point leaves unmet. When no point meets every limit, it writes nothing, names the row, its figure and its corner, and exits with 2. `doc/sizer.md` describes the trials, their factors, the ranking and the result on the 4x8 specification.

## Bit cell

| Device | Model | Drain | Gate | Source | Bulk | Role |
|---|---|---|---|---|---|---|
| MN1 | sg13_hv_nmos | N | WWL | VSS | VSS | programs the BL link |
| MN2 | sg13_lv_nmos | BL | RWL | N | VSS | reads the BL link |
| MN3 | sg13_hv_nmos | NB | WWL | VSS | VSS | programs the BLb link |
| MN4 | sg13_lv_nmos | BLb | RWL | NB | VSS | reads the BLb link |
| R1 | rsil | PD | | N | NWF1 | BL link |
| R2 | rsil | PDb | | NB | NWF2 | BLb link |

Each link lies on an NWell island of its own with no tap, so the body nets NWF1 and NWF2 float. Every simulation sets `.option rshunt=1e12`, because a floating node is singular in ngspice. The program NMOS pair sits inside one ptap guard ring. PD, PDb, BL and BLb run on Metal3 along the column, and WWL and RWL on Metal2 along the row. No metal or via lies over a link body, where the link melts when it blows, so PD and PDb step aside past the body and RWL runs along the bottom of the cell. GatPoly.nofill and NoMetFiller cover each link's n-well island, so poly and metal fill keep away from it (the kit's filler honours NoMetFiller on every metal). Activ.nofill leaves out the rsil's EXTBlock, because Magic loses the rsil under it, and Activ fill keeps 1 um from NWell in any case. The metal nofill layers are not drawn, because the kit's Magic technology, which signoff's extraction uses, reads them as obstructions that shield wiring capacitance, and `signoff/pending` holds that item. The read NMOS is drawn in the fingers that the sizes give, at most 3.795 um a finger and 12 fingers at the 20.6 um pitch. The starting sizes and their budget are in `doc/sizing_budget.md`.

| Port | Layer | Direction |
|---|---|---|
| PD, PDb | Metal3 | column |
| BL, BLb | Metal3 | column |
| WWL, RWL | Metal2 | row |
| VSS | Metal1, guard ring | |

## Cells

Each cell is one module under `khufusesizer/cells/`, which holds its ports, its devices with their nodes and roles, its mirrored pairs and `netlist(devices, source)`. A drawn cell also holds the metal of each port label and `draw(kit, layout, sizes, source)`, which takes the whole sizes file, because the read cells follow the bit cell's pitch. Every MOS device is made from the kit's PCell through one helper, `drawing.mos`. The netlist and the layout are made from the same sizes, so they cannot drift. A device's model must fit its role, and the two devices of a mirrored pair must be equal.

| Role | Models |
|---|---|
| program | sg13_hv_nmos |
| read | sg13_lv_nmos or sg13_hv_nmos |
| link | rsil |
| precharge, core_nmos | sg13_lv_nmos |
| load, core_pmos | sg13_lv_pmos |

| Cell | Contents | Drawn |
|---|---|---|
| efuse_bitcell | the bit cell above | yes |
| bl_column | precharge NMOS, normal and test load PMOS pairs | yes |
| sa_dff | PMOS-input StrongARM with a NOR set-reset latch | yes |
| efuse_column_R | R bit cells over one bl_column and one sa_dff | yes |

The column takes R from the specification's rows (efuse_column_4 for the 4x8) and has no sizes of its own. The registry in `khufusesizer/cells/__init__.py` lists the cells. `python3 -m khufusesizer cells SPEC` prints their names for a specification, `--drawn` only those with a layout and `--links` the drawn ones that hold a link, and the Makefile builds what they print. Every registered cell needs a `[[cell]]` entry with the same ports in `signoff/efuse_otp.toml`, and a test holds the two lists equal. You draw one cell with

```
make build/gds/efuse_bitcell.gds
```

which runs `klayout -zz -rd cell=efuse_bitcell -rd sizes=sizing/efuse_otp_4x8.sizes.yaml -rd gds=build/gds/efuse_bitcell.gds -r layout/draw.py`. Bad sizes stop the drawing with an error that names the file, and no GDS is written.

Each drawing is summarised layer by layer in `tests/cases/layers/CELL.layers.txt` (merged area, bounding box and every text), and `tests/test_cells.py` compares a fresh drawing with it. A change to a generator therefore shows in the diff of that file, and after you have checked it you rewrite the summaries with `make layers`.

The read cells are drawn from their sizes and the kit's rules, so that every point of the read bounds in `sizer.bounds` can be drawn at the bit cell's pitch. All four points below are drawn and pass DRC and LVS at the 20.6 um pitch, so no read bound is narrowed. Within the bounds each generator has limits of its own, which it states when it refuses sizes: the bit cell's read NMOS takes at most 3.795 um a finger and 12 fingers, a bl_column device at most 8.6 um in one finger, and sa_dff's input pair an even finger count that fits the row in the pitch. sa_dff draws its tail and each latch device as two parallel halves, so their widths must split into two halves of at least the kit minimum on the grid. `tests/cases/read_bounds` holds sizes files at four corners of those bounds (every read variable at its minimum, every one at its maximum, and two mixed points), each width snapped and split into fingers as the sizer does, and `make bounds` draws the read cells and the column from each into `build/read_bounds/POINT` and runs DRC and LVS on them through `signoff/read_bounds.toml`, one point a run (`signoff run signoff/read_bounds.toml -D point=POINT --only drc,lvs`). CI runs it as a step of its own.

## Kit data

Layer numbers, the grid, device limits and rule values are read once from the kit's own files, under the kit's own names, by `khufusesizer/kit.py`. No other file types them.

| Values | Kit file under `$PDK_ROOT/ihp-sg13g2` | Example |
|---|---|---|
| layers | `libs.tech/klayout/tech/sg13g2.lyp` | `kit.layer("NWell")`, `kit.layer("Metal3.pin")` |
| rules and grid | `libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json` | `kit.rule("Rsil.a")`, `kit.rule("V2.b")` |
| least and greatest width of a finger and length of each device | `libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json` | `kit.minimum("sg13_hv_nmos")`, `kit.maximum("rsil")` |
| rsil sheet, head and temperature terms | `libs.tech/ngspice/models/cornerRES.lib` and `resistors_mod.lib` | `kit.link.sheet["wcs"]` |
| nominal supplies and temperature span | Liberty files in `libs.ref/sg13g2_stdcell/lib` and `libs.ref/sg13g2_io/lib` | `kit.operating.core_nominal` |

A kit that is not installed, a kit other than ihp-sg13g2, an unset PDK_ROOT, or a kit file that is missing or garbled is an error that names the folder or file.

## Benches

Every simulation runs through the bench runner in `khufusesizer/benches/runner.py`. You give it a corner of the specification and the body of a deck, and it puts the title line, the kit's corner libraries (cornerMOSlv, cornerMOShv and cornerRES, each once), `.option rshunt=1e12`, the temperature and `.param vdd vio` ahead of the body. It runs `ngspice -b` in a new folder of its own, beside a copy of the kit's `.spiceinit` that sets one thread, with PDK=ihp-sg13g2. A deck body must not load corner libraries or set the temperature or supplies itself, so that a corner cannot be given twice.

A bench prints its figures as `name = number`. The runner returns them by name, and a run that fails, times out, prints an ngspice error, leaves out an expected figure, prints a name twice or prints a value that is not a finite number is an error that names the deck or log. `khufusesizer/benches/links.py` replaces the one rsil instance on a net (N or NB) by a resistor of a chosen value, and refuses a netlist in which it finds none or several.

The read and sense benches are commands that `signoff` runs on the column at each corner and sample (`python3 -m khufusesizer.benches.read` and `.sense`). They flatten the column netlist that signoff gives them, merge the parallel fingers that Magic writes apart, turn every link into a resistor whose value each run sets, with a zero-volt source in series that measures its current, and run each search inside one ngspice process with `alterparam`. The sense bench searches a sample's offset inside one transient. The read bench also reports read.bit_errors, which the project's own row read_bit_errors holds at 0. `doc/read_path.md` gives their figures, timing and results.

| Study | Command | Document |
|---|---|---|
| long Monte Carlo of the sense bench, 500 samples a corner | `make mc` | `doc/sense_monte_carlo.md` |
| read figures on the c and the rc extraction of the column | `python3 studies/read_c_rc/run.py` | `doc/read_c_rc.md` |
| results tables of the read path from a sign-off run | `python3 studies/read_results/run.py` | `doc/read_path.md` |
| bit cell extraction | `make study` | `doc/bitcell_extraction.md` |
| review cases | `python3 studies/review_cases/run.py` | `doc/review_cases.md` |
| program path on-resistance | `python3 studies/sizing_budget/run.py` | `doc/sizing_budget.md` |

## Checks

| Command | What it runs |
|---|---|
| `make check-nwell` | every rsil body lies inside NWell, and no island touches a tap, diffusion, foreign contact, gate or second link |
| `make check-links` | no metal, metal fill or via lies over any rsil body, where the link melts when it blows, and GatPoly.nofill and NoMetFiller cover every body |
| `make cells` | `signoff` DRC, LVS and extraction of every drawn cell |
| `make bounds` | DRC and LVS of the read cells and the column at four corners of the read bounds |
| `make layers` | rewrites the per-layer summaries of the drawn cells, which the cell tests compare |
| `make study` | the program-path extraction study, reported in `doc/bitcell_extraction.md` |
| `make signoff` | the whole sign-off run, faults included |

A case of the unit tests that fails and cannot be mended yet stays in and is listed in `signoff/pending` as `miss:CASE` with its reason, where CASE is the test's id in brackets (`sizes.width_off_grid`, say). The test then runs as an expected failure, and it fails once it passes, so that its row is removed. A row that names no test stops a run of the whole test set.

The committed netlists in `netlists/` are generated by `python3 -m khufusesizer netlists`, and the sign-off run holds them equal to a fresh build. The faults that the sign-off run plants are patches in `tests/faults/`, each marked in its first lines as a deliberate test bug.

| Fault | Planted in | Caught by |
|---|---|---|
| `nwell_removed` | the bit cell's layout, no NWell under the BLb link | `make check-nwell` |
| `metal_over_link` | the bit cell's layout, PD and PDb straight down over the link bodies | `make check-links` |
| `loads_swapped` | bl_column, normal and test loads on each other's control | spec rsense_ratio |
| `read_nmos_quarter_width` | the sizes file, a read NMOS of a quarter width | the project's row read_bit_errors |
| `bl_shorted_to_blb` | the column's layout, a Metal3 bar across the bit lines | lvs |

## Layout of the repository

| Folder | Contents |
|---|---|
| `khufusesizer/` | specification and sizes readers, kit data, netlist and GDS writers, n-well check, per-layer summary |
| `khufusesizer/cells/` | one module a cell, the registry and the drawing helpers |
| `khufusesizer/benches/` | the bench runner, the link rewrite, the netlist flattener, the searches and the read and sense benches |
| `khufusesizer/sizer/` | the read path's variables, trials, worst-corner choice and ranking, search and sizes writer |
| `layout/` | `draw.py`, the `klayout -zz` entry point that draws any registered cell |
| `spec/`, `sizing/` | specifications and sizes |
| `netlists/` | generated cell netlists |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `studies/` | simulation studies behind the documents in `doc/` |
| `tests/` | unit tests, their cases and the planted faults |
