# Sizer

The sizer chooses the read path's device sizes for a specification. It varies the read NMOS of the bit cell, the normal and test loads of bl_column, and the input pair, tail and latch pairs of sa_dff, and it judges each point against the specification's read rows at every corner of those rows. Every other device, the program path among them, is taken from the specification's committed sizes file, because the program path is sized on its own and sets the bit cell's pitch.

You run it with

```
make size SPEC=spec/efuse_otp_4x8.yaml
```

which runs `python3 -m khufusesizer size SPEC --base sizing/NAME.sizes.yaml` and writes `build/NAME/NAME.sizes.yaml`. `CORES=N` simulates N corners at once; without it the sizer uses every core that the process may run on. The committed `sizing/NAME.sizes.yaml` is not replaced: the sizes become the design only once they have been checked through layout and extraction.

## Variables

Each mirrored pair is one variable, and its range comes from `sizer.bounds` in the specification. Every width is searched on a log scale and then snapped to what its cell draws, so that the figures of a trial are those of a point that can be built.

| Variable | Devices | Snapped to |
|---|---|---|
| `read_nmos_w_um` | efuse_bitcell MN2, MN4 | fewest fingers of at most 3.795 um, each on the 5 nm grid |
| `normal_load_w_um`, `normal_load_l_um` | bl_column MP1, MP2 | 5 nm |
| `test_load_w_um`, `test_load_l_um` | bl_column MP3, MP4 | 5 nm |
| `sense_w_um`, `sense_l_um` | sa_dff MP2, MP3 | one finger up to the kit's 10 um, else an even count; each half on the 5 nm grid |
| `sense_tail_w_um` | sa_dff MP1 | 10 nm, because the layout draws it as two halves |
| `latch_pmos_w_um` | sa_dff MP4, MP5 | 10 nm |
| `latch_nmos_w_um` | sa_dff MN1, MN2 | 10 nm |

A snapped value that falls outside its bound is moved one step inward. `read_timer_taps` is not varied yet, because read_timer is not built, so the trials keep the read benches' timing (SAENb falls 10 ns after PRECHARGE).

## Trials

A trial writes the schematic column of its point (efuse_column_R with the bit-line wire of the extracted bit cell, 3.08 fF a row, as the read bench adds it) and runs one ngspice process for each corner, each in a folder of its own under `build/NAME/size/trial_NNNN`, with one thread. The processes of one trial run in parallel over the cores given. One process holds:

| Trial figure | Estimate of | How |
|---|---|---|
| normal and test sensing resistance | read.rsense_normal_ohm, read.rsense_test_ohm | DC sweep of the last row's BL link (200 ohm to 5 kohm in 20 ohm steps, and to 50 kohm in 200 ohm steps with the test load), BLb's at 200 ohm, interpolated where BL rises 100 mV above BLb |
| sensing ratio | read.rsense_ratio | test over normal |
| peak link current | read.peak_link_current_ua | largest link current over a transient of four reads, the last row and row 0 with the normal load and then with the test load, intact links at 50 ohm and blown links at 2 kohm, 0.2 ns step, times the kickback factor |
| decision and DOUT | pattern.bit_errors, access.rd_to_dout_ns | a transient of two reads with the intact links at 200 ohm: the last row's word 1 after the latch starts at 0, then row 0's word 0. DOUT is sampled after SAENb falls and after it rises, and each wrong sample counts as an error. The access estimate is the benches' SAENb time (12.5 ns after the read starts) plus the later decision, and it is "never" where DOUT does not change |
| sense margin | sense.offset_per_dv | the input pair's Pelgrom offset from the kit's mismatch coefficients, added in quadrature to the offset that the rest of sa_dff adds, over the least differential that the two reads develop at SAENb |
| read current | the second objective | steady current of the 50 ohm read, largest over the corners |
| area | the first objective | the column of R rows drawn from the trial's sizes by the cells' own generators, in the sizer's process |

A trial in which DOUT does not follow the word fails the pattern row, whose limit is 0. The bit lines' common mode is judged this way: where the read NMOS is too weak, both bit lines sit above the input pair's range at the slow corner and DOUT never changes.

The two factors come from `python3 studies/sizer_factors/run.py FOLDER` (run on commit 2dec043), which runs the read bench and the trial at fast and the sense bench over seeds 1 to 48 at tt on the schematic column of the committed sizes. The sizer writes each factor and its source into the sizes file.

| Factor | Value | Source |
|---|---|---|
| kickback | 0.997 | read bench's peak over the trial's peak at fast, 197.9 over 198.5 uA |
| rest of sa_dff | 6.34 mV | sense bench's offset sigma over 48 seeds at tt, 7.06 mV, less the 2/0.5 um input pair's Pelgrom estimate of 3.11 mV in quadrature |

The first form of the estimates took the steady current of the 50 ohm read times 1.31, and scaled the rest of the offset with the latch pairs' Pelgrom terms. Both were checked at a second point (`tests/cases/sizer/compared`: 1.2 um read NMOS, 1.5/0.5 um normal load, 0.8/2 um test load, 3/0.5 um pair, 1.6 um tail, 1.4 and 0.8 um latch pairs). There the read bench's peak at fast was 200.9 uA, 1.49 times the steady current, and the estimate read 176.7 uA, 12% low (the trial test on commit 55a05e1), because a wider tail couples more charge into the bit lines when SAENb falls. The sense bench's sigma over seeds 1 to 48 fell only from 7.06 to 6.84 mV between the two points (the study above with `--compare`), which the input pair's own term accounts for (6.83 mV estimated), while the latch-scaled form predicted 5.66 mV. The trial therefore measures the peak in its own transient, and keeps the rest of the cell's offset as one measured term.

The peak transient first read with the normal load alone. The first 4x8 point that the sizer chose that way had a 3.745/4.06 um test load, and the read bench found 601 uA at fast (487 uA at tt) against the trial's 175 uA: when a test read ends, LOADb_TEST rises while RWL falls, and the large test load's gate-drain capacitance lifts the bit line and drives the intact link. The trial now reads with the test load too, and gives 591 uA for that point (`tests/cases/sizer/wide_test_load`), which the trial test compares with the read bench.

## Search

The search is optuna's TPE sampler with seed 1, which first runs the committed sizes (each variable moved inside its bound) and then 47 more points, followed by 24 evaluations of Nelder-Mead from the best point, in log coordinates scaled to the bounds. TPE is asked for two points at a time, so that their six corner runs keep two cores busy, and the pair is fixed rather than taken from the cores so that every machine writes the same file. A point that snaps to one already run reuses its trial. Counts, never time, end the search, so the same specification and seed give the same file.

On the 4x8 specification `make size` took 162 s on two cores (commit e252df6, restricted with taskset to two cores, nothing else running on them), of which the 72 trials took all but a few seconds.

Each row is judged at its worst corner: the largest figure over the row's corners for an upper limit and the least for a lower one. The aim of a row is its limit moved inward by its guard band. Points are ranked by these keys in turn:

1. every limit met,
2. the worst shortfall against an aim, as a fraction of that row's guard band (0 where the aim is met),
3. the drawn column area,
4. the read current.

A row with a guard band of 0 (pattern) counts only through its limit. A trial whose simulation fails ranks below every other. For each trial the sizer prints `trial n of N`, whether every limit is met, the worst shortfall, the row that binds it and the area, then the best trial so far and, when it changes, the best point.

When the best point meets every limit, the sizer writes the sizes file and prints each row whose guard band is unmet with its figure. When it misses a limit, the sizer writes nothing, prints each missed row with its figure and corner and the closest that any trial came, and exits with 2. A specification, base sizes file or count that cannot be used is refused with the file and the reason, before any trial runs.

## Sizes file

The file has the form of `sizing/NAME.sizes.yaml`, with `made_by: sizer` and a `sizer` record that holds the generator, the specification and the base sizes with their SHA-256, the seed, the counts, the corners, the chosen trial, the factors with their sources, the point, the column area and read current, and each row's limit, aim, worst-corner estimate and figure at every corner, with whether its limit and guard band are met.

## Result on the 4x8 specification

On the 4x8 specification the sizer's point meets every guard band, in its trials and in the transient benches on the schematic column, where the budget sizes leave the peak link current at fast above its 180 uA aim. The budget sizes' latch NMOS (0.5 um) lies below the bound of 0.6 um, four times the kit minimum, so the budget point is outside the sizer's space in that one variable. The sizer's point has not been drawn and extracted yet, so `sizing/efuse_otp_4x8.sizes.yaml` still holds the budget sizes.

<!-- results: generated by studies/sizer_point/run.py -->
Generated by studies/sizer_point/run.py on commit d768bc2 with `python3 studies/sizer_point/run.py /tmp/s16/point4 --sizes build/efuse_otp_4x8/efuse_otp_4x8.sizes.yaml --samples 50 --cores 6 --commit d768bc2 --sized-by 'make size on commit e252df6'`, from the sizes that make size on commit e252df6 wrote. The sizer ran with seed 1, 48 search trials and 24 refinement evaluations, and chose trial 16.

### Sizes

| Variable (um) | Bounds | budget sizes | sizer's point |
|---|---|---|---|
| read_nmos_w_um | 0.6 to 8 | 1 | 0.77 |
| normal_load_w_um | 0.6 to 8 | 1.7 | 1.84 |
| normal_load_l_um | 0.13 to 2 | 0.5 | 0.595 |
| test_load_w_um | 0.6 to 8 | 0.6 | 0.64 |
| test_load_l_um | 0.5 to 8 | 1.5 | 0.55 |
| sense_w_um | 0.6 to 16 | 2 | 2.01 |
| sense_l_um | 0.13 to 1 | 0.5 | 0.6 |
| sense_tail_w_um | 0.6 to 8 | 1.2 | 0.8 |
| latch_pmos_w_um | 0.6 to 4 | 1 | 1.07 |
| latch_nmos_w_um | 0.6 to 4 | 0.5 | 1.45 |


### Trial figures

| Row | Limit | Aim | Corner | budget sizes | sizer's point |
|---|---|---|---|---|---|
| rsense_normal | max 2000 | 1800 | tt | 1118.81 | 1146.84 |
| rsense_normal | max 2000 | 1800 | slow | 1728.69 | 1759.90 |
| rsense_normal | max 2000 | 1800 | fast | 776.96 | 801.10 |
| rsense_ratio | min 2 | 2.2 | tt | 6.96 | 2.51 |
| rsense_ratio | min 2 | 2.2 | slow | 7.90 | 2.73 |
| rsense_ratio | min 2 | 2.2 | fast | 6.28 | 2.30 |
| rd_to_dout | max 50 | 45 | tt | 13.24 | 13.49 |
| rd_to_dout | max 50 | 45 | slow | 13.65 | 14.03 |
| rd_to_dout | max 50 | 45 | fast | 13.00 | 13.16 |
| read_link_current | max 200 | 180 | tt | 119.51 | 106.92 |
| read_link_current | max 200 | 180 | slow | 67.87 | 60.00 |
| read_link_current | max 200 | 180 | fast | 197.91 | 176.21 |
| sense_margin | max 0.1666 | 0.14994 | tt | 0.0345 | 0.0345 |
| sense_margin | max 0.1666 | 0.14994 | slow | 0.0594 | 0.0595 |
| sense_margin | max 0.1666 | 0.14994 | fast | 0.0209 | 0.0208 |
| pattern | max 0 | 0 | tt | 0.00 | 0.00 |
| pattern | max 0 | 0 | slow | 0.00 | 0.00 |
| pattern | max 0 | 0 | fast | 0.00 | 0.00 |



| Point | Column area (um2) | Binding row | Guard bands unmet |
|---|---|---|---|
| budget sizes | 2551 | read_link_current 197.9 at fast | read_link_current |
| sizer's point | 2543 | read_link_current 176.2 at fast | none |


### Transient benches on the schematic column

The read bench at each corner and the sense bench over seeds 1 to 50, on the schematic efuse_column_4 of each point, with the trial's estimate beside each figure that it estimates.


| Point | Corner | rsense_normal (ohm) | trial | ratio | trial | peak (uA) | trial | offset sigma (mV) | trial | sigma per dV | trial | bit errors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| budget sizes | tt | 1119 | 1119 | 6.96 | 6.96 | 121.5 | 119.5 | 7.03 | 7.06 | 0.0352 | 0.0345 | 0 |
| budget sizes | slow | 1730 | 1729 | 7.90 | 7.90 | 69.6 | 67.9 | 7.58 | 7.06 | 0.0659 | 0.0594 | 0 |
| budget sizes | fast | 777 | 777 | 6.28 | 6.28 | 197.9 | 197.9 | 6.76 | 7.06 | 0.0204 | 0.0209 | 0 |
| sizer's point | tt | 1147 | 1147 | 2.51 | 2.51 | 108.1 | 106.9 | 6.31 | 6.95 | 0.0324 | 0.0345 | 0 |
| sizer's point | slow | 1761 | 1760 | 2.73 | 2.73 | 61.7 | 60.0 | 6.90 | 6.95 | 0.0622 | 0.0595 | 0 |
| sizer's point | fast | 801 | 801 | 2.30 | 2.30 | 176.1 | 176.2 | 6.01 | 6.95 | 0.0186 | 0.0208 | 0 |
<!-- end of results -->
