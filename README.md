# khufusesizer

khufusesizer sizes and checks the read and program paths of a differential paired eFuse OTP array on IHP SG13G2. Each bit is a pair of rsil links with a program NMOS and a read NMOS on each side, after the two-dimensional cell of "Design of 32-bit differential paired eFuse OTP memory in a form of two-dimensional array" (Journal of Central South University, 2012), Section 2. You describe the array in a YAML specification, and the tool gives you device sizes, a SPICE netlist per cell, layouts, and the checks that sign them off.

Today the bit cell (efuse_bitcell) is built through layout, the floating n-well check, DRC, LVS and extraction. The peripheral blocks, the sizer and the benches are not built yet. `signoff/pending` lists every row, cell, bench, fault and view that is still open, and CI prints it.

## Getting started

On a fresh machine of the project's kind, two commands do all the set-up:

```
make        # the main job on spec/efuse_otp_4x8.yaml
make test   # the unit tests
```

Both install the Python packages in `requirements.txt` first. `make` checks the specification, writes the cell netlists into `build/netlists`, draws the bit cell into `build/gds/efuse_bitcell.gds`, runs the floating n-well check, runs DRC, LVS and extraction through `signoff`, and runs the extraction study of the program path. To work on another specification, give its file:

```
make SPEC=spec/efuse_otp_8x8.yaml spec
```

The sizes are read from `sizing/NAME.sizes.yaml`, where NAME is the specification's file name. Only the 4x8 sizes exist so far.

## Tools

| Tool | Where it comes from | Used for |
|---|---|---|
| ngspice 45 | the machine | every simulation, one thread a run |
| KLayout | the machine; the `klayout` Python package from PyPI | layouts (`klayout -zz`), the n-well check |
| Magic and Netgen | the machine | extraction and LVS, through `signoff` |
| signoff | the machine | DRC, LVS, extraction, the specification's rows and the faults |
| PyYAML, pytest | PyPI | the specification loader and the tests |

The IHP SG13G2 kit is read from `$PDK_ROOT/ihp-sg13g2` (`/opt/pdk` by default). The sizer will use optuna and scipy, which PyPI serves.

`signoff` is the project's sign-off command, and the project needs it. Its last line gives the verdict, and only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. Run it whole with `make signoff`.

## Specification

A specification file holds the array size, the supplies, the link, the required program current, the read device, the corners, the limits table and the sizer's variable bounds and guard band.

| Key | Meaning |
|---|---|
| `rows`, `columns` | array size, each a power of two |
| `supplies.vdd`, `supplies.vio` | core and program supply, V |
| `link` | link device (rsil), width and the intact range in ohm |
| `program_current_ma` | current the addressed link must carry |
| `read_device` | `sg13_lv_nmos`, or `sg13_hv_nmos` for the rival design |
| `corners` | process, VDD, VIO, temperature, res and cap corner |
| `limits` | the specification's rows, equal to `signoff/efuse_otp.limits.toml` |
| `sizer.bounds` | range of each device variable, at least four times the kit minimum width |
| `sizer.guard_band` | fraction by which the sizer aims inside each row's limit |

`make spec` checks a file. A missing key, a wrong type, an unknown key, a range with its minimum above its maximum, a row or column count that is not a power of two, or a kit that is not on this machine is an error that names the file, the key and the reason, and nothing is written.

## Bit cell

| Device | Model | Drain | Gate | Source | Bulk | Role |
|---|---|---|---|---|---|---|
| MN1 | sg13_hv_nmos | N | WWL | VSS | VSS | programs the BL link |
| MN2 | sg13_lv_nmos | BL | RWL | N | VSS | reads the BL link |
| MN3 | sg13_hv_nmos | NB | WWL | VSS | VSS | programs the BLb link |
| MN4 | sg13_lv_nmos | BLb | RWL | NB | VSS | reads the BLb link |
| R1 | rsil | PD | | N | NWF1 | BL link |
| R2 | rsil | PDb | | NB | NWF2 | BLb link |

Each link lies on an NWell island of its own with no tap, so the body nets NWF1 and NWF2 float. Every simulation sets `.option rshunt=1e12`, because a floating node is singular in ngspice. The program NMOS pair sits inside one ptap guard ring. PD, PDb, BL and BLb run on Metal3 along the column, and WWL and RWL on Metal2 along the row. The starting sizes and their budget are in `doc/sizing_budget.md`.

| Port | Layer | Direction |
|---|---|---|
| PD, PDb | Metal3 | column |
| BL, BLb | Metal3 | column |
| WWL, RWL | Metal2 | row |
| VSS | Metal1, guard ring | |

## Checks

| Command | What it runs |
|---|---|
| `make check-nwell` | every rsil body lies inside NWell, and no island touches a tap, diffusion, foreign contact, gate or second link |
| `make cells` | `signoff` DRC, LVS and extraction of every drawn cell |
| `make study` | the program-path extraction study, reported in `doc/bitcell_extraction.md` |
| `make signoff` | the whole sign-off run, faults included |

The committed netlists in `netlists/` are generated by `python3 -m khufusesizer netlists`, and the sign-off run holds them equal to a fresh build. The faults that the sign-off run plants are patches in `tests/faults/`, each marked in its first lines as a deliberate test bug.

## Layout of the repository

| Folder | Contents |
|---|---|
| `khufusesizer/` | specification and sizes readers, netlist writer, n-well check |
| `layout/` | KLayout generators, run under `klayout -zz` |
| `spec/`, `sizing/` | specifications and sizes |
| `netlists/` | generated cell netlists |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `studies/` | simulation studies behind the documents in `doc/` |
| `tests/` | unit tests, their cases and the planted faults |
