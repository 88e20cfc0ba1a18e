# Read path

A read compares the two bit lines of a column. Both are discharged by the precharge NMOS of bl_column, then a PMOS load pulls each one up while the read NMOS of the addressed bit cell pulls it down through its link into PD or PDb, which the pd_driver pull-downs hold at VSS. The side with the blown link rises, the intact side stays near VSS, and sa_dff captures the difference on the falling edge of SAENb. DOUT is 1 when the BL link is blown.

The column cell efuse_column_R stacks R bit cells over one bl_column and one sa_dff, with R the specification's rows (efuse_column_4 for 4x8, efuse_column_8 for 8x8). Row 0 sits next to bl_column, so the last row is the cell farthest from the loads, and the benches measure it. All three are drawn, and the four read rows are signed off on the extracted efuse_column_4.

## Cells

### bl_column

| Device | Model | Drain | Gate | Source | Bulk | W/L (um) | Role |
|---|---|---|---|---|---|---|---|
| MN1, MN2 | sg13_lv_nmos | BL, BLb | PRECHARGE | VSS | VSS | 1/0.13 | precharge to VSS |
| MP1, MP2 | sg13_lv_pmos | BL, BLb | LOADb_NORMAL | VDD | VDD | 1.7/0.5 | normal load |
| MP3, MP4 | sg13_lv_pmos | BL, BLb | LOADb_TEST | VDD | VDD | 0.6/1.5 | test load |

| Port | Direction | Description |
|---|---|---|
| BL, BLb | inout | bit lines |
| PRECHARGE | input | high discharges both bit lines |
| LOADb_NORMAL, LOADb_TEST | input | low turns on the normal or the test load pair |
| VDD, VSS | supply | |

The normal load sets the window between rsense_normal at the slow corner and the read current at the fast corner. A plain PMOS load's current spreads by about 2.8 between those corners, so the two rows pull against each other. At 1.7/0.5 um both rows hold, and the peak link current at the fast corner, which includes the sense flip-flop's kickback, lies closest to its limit (see Results). The first sizes, a 2.05/0.5 um load with a 2/0.13 um tail in sa_dff, gave 179.5 uA steady and 273.5 uA peak at the fast corner. A 0.6/0.5 um tail alone brought the peak to 210 uA, so the load was narrowed as well. These trials ran the read bench's decks on 2026-12-23, and their decks were not kept.

The test load is sized for a ratio of about 6 to 8. A weaker test load raises the ratio further, which asks a blown link to be blown harder than a margin read needs. The row only requires a ratio of at least 2.

### sa_dff

| Device | Model | Drain | Gate | Source | Bulk | W/L (um) | Role |
|---|---|---|---|---|---|---|---|
| MP1 | sg13_lv_pmos | TAIL | SAENb | VDD | VDD | 1.2/0.5 | tail |
| MP2, MP3 | sg13_lv_pmos | P, Q | BL, BLb | TAIL | VDD | 2/0.5 | input pair |
| MP4, MP5 | sg13_lv_pmos | RESET, SET | SET, RESET | P, Q | VDD | 1/0.13 | cross-coupled PMOS |
| MN1, MN2 | sg13_lv_nmos | RESET, SET | SET, RESET | VSS | VSS | 0.5/0.13 | cross-coupled NMOS |
| MN3, MN4 | sg13_lv_nmos | P, Q | SAENb | VSS | VSS | 0.3/0.13 | reset |
| MN5, MN6 | sg13_lv_nmos | RESET, SET | SAENb | VSS | VSS | 0.3/0.13 | reset |
| MP6 to MP9, MN7 to MN10 | sg13_lv_pmos, sg13_lv_nmos | | | | | 0.6/0.13, 0.3/0.13 | NOR set-reset latch |

| Port | Direction | Description |
|---|---|---|
| BL, BLb | input | bit lines |
| SAENb | input | falling edge captures BL against BLb |
| DOUT | output | 1 when BL was above BLb |
| VDD, VSS | supply | |

The input pair is a PMOS pair because the bit lines sit between about 0.01 and 0.7 V during a read. While SAENb is high, MN3 to MN6 hold P, Q, SET and RESET at VSS, so the NOR latch holds DOUT. When SAENb falls, MP1 feeds the pair, the side with the lower input draws more current, and its output (SET when BL is above BLb) regenerates high and sets the latch.

The tail is deliberately weak. When SAENb falls, TAIL jumps by about 0.7 V and couples through the input pair's gate capacitance into both bit lines. The intact bit line leads to VSS through its link, so that charge flows as link current. In the trials above a 2/0.13 um tail added 94 uA to the steady current at the fast corner. The price is a slower decision. The benches sample DOUT 2 ns after SAENb falls, and read.bit_errors is 0 at the slow corner with that sample. The extracted column decides more slowly, and with 0.6/0.5 um two DOUT samples at the slow corner were still wrong 2 ns after SAENb fell, so the tail is now 1.2/0.5 um, which raises the fast-corner peak (see Results).

The latch's state moves the decision by a fraction of a millivolt (its hysteresis, whose mean over the samples is in Results), because the NOR gates load SET and RESET differently when DOUT is 0 and when it is 1. The sense bench therefore searches the offset after a 0 and after a 1 and takes the mean.

The layout is 20.6 um wide, the bit cell's pitch, and 15.34 um tall with the committed sizes, so it sits under bl_column in the column. VSS runs on Metal1 along the bottom edge and VDD along the top, and BL and BLb come down on Metal3 in the bit cell's columns to the input pair's gates. Three matched rows hold MP2 and MP3, then MP4 and MP5, then MN1 and MN2. Each device is two parallel halves in the order D A B D B A D, all with their source on the left, with a dummy at each end and one in the middle, so every half has the same neighbours. A dummy's terminals are tied to VDD (PMOS) or VSS (NMOS), so LVS drops it, and the latch rows carry a poly line in the middle. MN1 and MN2 split into halves of 0.25 um, which the PCell still contacts. Each half of MP4 and MP5 stands over its NMOS partner and shares its gate and drain. Everything beside the matched rows is drawn for the left side and mirrored to the right with the nets of each pair exchanged, so the two halves of the comparator see the same wiring. Each side holds one NOR gate, half of MP1, and one four-finger NMOS with half of MN3, MN5 in two fingers, and half of MN4, so the layout refuses sizes in which MN3 and MN5 differ. The two PMOS of each NOR gate and its two NMOS are the two fingers of one PCell. P and Q (one pair of tracks for the input row and one for the latch row), SET and RESET, and DOUT and DOUTb each run on a pair of Metal2 tracks and swap tracks in the middle, so each net spends half its length on each track. BL and BLb cross the same way, one stepping over on Metal3 and the other on Metal4, so both keep the same Metal2, and each runs from the outer edge of one Metal3 column to the outer edge of the other. TAIL runs next to the input row, and SAENb runs across the whole width between the DOUT pair and the SET pair, which keeps DOUT from coupling into SET and RESET. DOUT is labelled on its track left of the middle. Everything else keeps 0.3 um inside the edges, except the NWell, which reaches the top edge. The positions of the parts, the pitch of each matched row and the track stack follow the sizes and the kit's rules, and the input pair is drawn in the fingers that the sizes give (an even count, each finger a half). The tail hangs from the top of the latch PMOS row over the reset NMOS, so a tail much taller than the latch PMOS lifts the PMOS rows and makes the cell taller, because its drain would otherwise reach down onto the reset NMOS's SAENb stub. NoMetFiller covers the three matched rows, which keeps the kit's metal fill away, and the extraction reads it as a comment. The cell carries no Activ.nofill or GatPoly.nofill, because Magic reads them as obstructions that took 6% off BL's capacitance (see `signoff/pending`).

### efuse_column_R

| Port | Direction | Description |
|---|---|---|
| PD, PDb | inout | link supplies of the column, driven by pd_driver |
| WWL[R], RWL[R] | input | write and read word lines, one a row |
| PRECHARGE, LOADb_NORMAL, LOADb_TEST | input | to bl_column |
| SAENb | input | to sa_dff |
| DOUT | output | data of the last read |
| VDD, VSS | supply | |

## Layout

Each read cell is drawn by its cell module with the kit's SG13_dev PCells, at the bit cell's width, so that it sits under the bit cells of a column. BL and BLb run on Metal3 at the bit cell's x positions through the whole cell, and the control inputs run on Metal2 rows across it. Metal3 carries nothing else, so PD and PDb can continue down the column later. `make gds` writes every drawn cell to `build/gds`.

bl_column is 20.6 x 10.275 um with the committed sizes. The VDD rail lies on its bottom edge, where it meets the VDD rail of sa_dff, and the VSS rail on its top edge, under the bit cells. Both load pairs sit in one n-well under a VDD bus that ties the well. Every device is turned so that its current runs along the bit lines, and the right device of each pair is the mirror image of the left one about the cell's middle. Both devices of a pair therefore have their source on the same side, current flows the same way in both, and BL and BLb see mirror-image wiring (2.88 fF each in the extraction of bl_column alone, 3.48 fF each in the earlier layout whose load pairs had their sources facing outward). The normal loads stand on the VDD rail with their drains up, and the test loads and the precharge NMOS hang from their supplies with their drains down, so each control row lies between two rows of drains. The positions follow the sizes and the kit's rules, and the generator refuses a device with more than one finger or one wider than the pitch allows (8.6 um at 20.6 um). Activ.nofill and GatPoly.nofill cover the matched rows, cut round the drawn active, poly and contacts, because Magic reads them as an obstruction that would replace the gate poly. NoMetFiller over both bands keeps the kit's metal fill away. The metal nofill layers are not drawn (see `signoff/pending`), because Magic reads them as shields and the extracted wiring capacitance would no longer describe the drawn metal.

efuse_column_R stacks its parts from the bottom up: sa_dff, bl_column, then the R bit cells at the bit cell's pitch of 24.55 um, row 0 first. efuse_column_4 is 20.66 x 123.815 um (2558.0 um2), the bounding box of the GDS that `make gds` drew on commit 63299cb with the fill blocks of the next commit. The bit cell's pSD around its guard ring reaches 0.03 um past each side of the 20.6 um pitch, which makes the box 0.06 um wider than the pitch. VDD of sa_dff and bl_column meet at their common edge. VSS of every part reaches a Metal4 strap at the left edge through a via stack on the part's VSS pin. Every port of the column is labelled in its top cell, at the pin of the first part that carries it. The column's generator refuses parts of different widths.

The generator takes R from the specification, so efuse_column_8 comes from the same code. It was drawn once outside CI, on 2026-12-23 from the 4x8 sizes (the 8x8 sizes do not exist until the sizer writes them), with a netlist from the same cell module and its own `[[cell]]` entry in a copy of the sign-off configuration. It is 20.6 x 219.84 um and passed DRC, LVS and extraction there. CI does not build it.

## Read sequence in the benches

Until the read timer exists, the benches drive the control lines with ideal 100 ps edges in the order of the read sequence. Each run holds two reads of 20 ns. The first reads row 0, the second the last row.

| Time in a read (ns) | Event |
|---|---|
| 0.5 | PRECHARGE rises |
| 1.5 | RWL of the addressed row rises, 1 ns after PRECHARGE |
| 2.5 | PRECHARGE falls and LOADb_NORMAL or LOADb_TEST falls |
| 12.5 | SAENb falls, 10 ns after the loads turn on |
| 14.5 | DOUT is sampled |
| 15.0 | SAENb rises, the load turns off and RWL falls |
| 19.5 | DOUT is sampled again |

PD and PDb return to VSS through an sg13_hv_nmos of 20/0.45 um in 2 fingers with its gate at VIO, drawn in the bench. That is the planned pull-down of pd_driver, so the read figures will not improve when the driver arrives. A schematic column also gets, on each bit line, the wire capacitance of R extracted bit cells (2.99 fF each, the sum of Magic's capacitances on BL in the extracted efuse_bitcell of `make study`), because its own wiring is not drawn yet. Every link of the column is a resistor whose value the bench sets.

## Benches

Both benches are commands of `signoff/efuse_otp.toml` on efuse_column_4. signoff runs them on the extracted column at tt, slow and fast. Each run of the read bench is one ngspice process, and so is each sample of the sense bench, so the corner libraries load once.

The read bench (`python3 -m khufusesizer.benches.read`) reads `$SIGNOFF_NETLIST`, flattens the column (a net N of instance Xrow3 becomes Xrow3_N, as in an extracted netlist) and replaces each link by a resistor. A link of X ohm is X ohm between its two terminals. A link that the rewrite finds on no instance, or on two, is an error. Each link's current is measured in a zero-volt source in series with it, so the figure does not depend on the value that the resistor is set to (on an rc extraction the resistor is X less Magic's two head contacts).

Magic writes each finger of a device as an instance of its own, so the extracted column holds 114 MOS instances, 64 of them the fingers of the program NMOS. The benches merge parallel fingers of one width that share all their nets into one instance with the fingers' widths, areas and perimeters added and ng set to their count, which leaves 44. A read at the slow corner gives the same bit-line voltages at SAENb, to 1 uV, merged and as extracted (`test_merged_fingers_read_alike`). In probe runs at the slow corner in the working tree before commit 9b7fee5, merging brought the read bench from 87 to 33 s and one sense sample from 17.6 to 6.7 s. Under mismatch a merged device draws once for its whole area, which has the same spread as its fingers drawn apart.

| Figure | Meaning |
|---|---|
| read.rsense_normal_ohm | blown-link resistance at which the bit lines differ by 100 mV at the SAENb falling edge in a normal read, the other link at 200 ohm; 14 bisection steps on a log scale from 200 ohm to 100 kohm, BL and BLb blown in turn, the larger kept |
| read.rsense_test_ohm | the same with the test load |
| read.rsense_ratio | test over normal |
| read.peak_link_current_ua | largest current in any link over the whole of four runs, a normal and a test read of each word with the intact link at 50 ohm, each after a read of row 0 that holds the opposite word with links of 1 Mohm. The two runs at 200 ohm that count bit errors carry less current and are left out, because the row defines the figure at 50 ohm |
| read.settle_mv | how far either bit line moves in the last 5 ns before SAENb falls |
| read.bitline_max_v | highest bit-line voltage, including the lift when the loads turn off |
| read.bit_errors | wrong DOUT samples in normal reads with 2 kohm against 200 ohm, both words, each sampled just after SAENb falls and after it rises, in both reads of the run |
| read.developed_mv | the smaller differential at SAENb of those two reads |
| read.common_mode_v | the higher of those two reads' mean bit-line voltage at SAENb, which must stay inside the PMOS input pair's range |
| read.rsense_normal_side_pct | the normal search's answer with BL blown less that with BLb blown, in percent of their mean, so positive when the BL side needs the higher resistance. It measures the column's systematic asymmetry, which the larger-side rsense_normal_ohm hides. The last bisection step, 0.04% of the answer, is its resolution, so 0.00 means that both sides end on the same step |
| read.rsense_test_side_pct | the same with the test load |

A search whose answer lies outside its range, a measure that falls as the resistance rises, and a missing, doubled or garbled figure stop the bench with an error.

The sense bench (`python3 -m khufusesizer.benches.sense`) runs once a mismatch sample. It reads both words at 2 kohm against 200 ohm, keeps the smaller differential at SAENb and the mean bit-line voltage there (the read's common mode), and then forces the bit lines through 1 ohm at that common mode. The offset search then runs inside one transient of 24 decisions, each with SAENb low for 4 ns. Before each decision, while SAENb is high, DOUT is forced through 100 ohm to the word that the decision must follow, which sets the latch. The first four decisions test both ends of the range (-64 and 64 mV) after a 0 and after a 1, so that an offset outside the range is an error. Two searches follow, one after a 0 and one after a 1, their decisions alternating. Each search holds its forced differential on a capacitor of its own, and after each decision a current pulse moves it by the next bisection step (32, 16, down to 0.0625 mV), down when DOUT is 1 and up when it is 0. After 10 steps each capacitor holds the answer of a 10-step bisection from -64 to 64 mV. The sample's offset is the mean of the two, and `sense.offset_per_dv` is that offset over the differential. The capacitors, pulse sources and forcing switch belong to the bench and never to a cell.

At the slow corner a decision near the offset takes longer than the 2.5 ns for which a read holds SAENb low, and a sample taken before the decision ends reads the latch's old word. With the 2.5 ns window the offset of one sample (seed 3, extracted column) was 8.75 mV with a hysteresis of -8.9 mV. With 4, 6 and 10 ns it was 5.81 mV with a hysteresis of 0.25 mV in each case (probe runs of the one-transient search in the working tree before commit 9b7fee5, with the fingers not yet merged). The offset is a static property of the flip-flop, so the search allows 4 ns at every corner. The earlier sign-off runs, made with 2.5 ns, overstated the hysteresis at the slow corner.

The bisection with one transient a step stays as the second method (`sense.measure_by_bisection`, with a decision at 100 mV of one sign to set the latch before each step). `test_one_transient_search_matches_bisection` compares the two on 10 seeds at tt and at slow on the schematic column, and every offset agrees within one step (0.125 mV). Each transient issues `setseed` with the sample's seed before its reset. The header that signoff writes already holds `.option seed`, under which the kit's mismatch sections keep their draw across resets in ngspice 45, and without it each reset draws anew (`test_mismatch_draw_across_resets` checks both).

You run them with

```
signoff run signoff/efuse_otp.toml --only spec
signoff sim signoff/efuse_otp.toml read --corner slow --schematic
make mc
```

`make mc` runs the sense bench with 500 samples at each of the row's corners on the extracted column, outside CI, and writes `doc/sense_monte_carlo.md` with a histogram of the offsets. Its run on commit 99566c7 (`make mc CORES=6`, pinned to six cores of an eight-core machine) took 31 minutes and gave sigmas of 0.0296, 0.0511 and 0.0177 at tt, slow and fast, close to the 50-sample figures in Results (0.0305, 0.0520 and 0.0182). On the layout before the read path repairs (commit 4cf443b) it gave 0.0307, 0.0531 and 0.0184.

## Results

The tables below are of one run of the spec check on efuse_column_4, which signoff extracts from its layout with capacitance only (`parasitics = "c"` in `signoff/efuse_otp.toml`). `studies/read_results/run.py` writes them from the run's folder between the two marker lines and leaves the rest of this document as it is. After a run you regenerate them with

```
python3 studies/read_results/run.py build/signoff/efuse_otp --commit COMMIT --command "COMMAND"
```

The script refuses a run folder in which a log, a corner or a sample is missing, a figure is garbled or doubled, or `spec/values.csv` disagrees with the benches' logs, and it then leaves this document untouched.

The present tables come from the CI script on a clean clone of commit 35b19bd on 2026-12-24, restricted to two cores of an eight-core machine whose other cores ran unit tests of later commits.

<!-- results: generated by studies/read_results/run.py -->
Generated by studies/read_results/run.py from the run folder /tmp/ci1/khufusesizer/build/signoff/efuse_otp, which `HOME=$(mktemp -d) CI=true CI_CORES=0-1 bash .ci/run` made on commit 35b19bd. The column is the extracted efuse_column_4, and the sense bench ran 50 samples a corner. The spec check took 569.8 s. The run's verdict is OPEN.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| read.rsense_normal_ohm | at most 2000 | 1119 | 1729 | 777 |
| read.rsense_test_ohm | | 7791 | 13658 | 4877 |
| read.rsense_ratio | at least 2 | 6.96 | 7.90 | 6.28 |
| read.peak_link_current_ua | at most 200 | 117.0 | 66.6 | 191.0 |
| read.settle_mv | | 0.0028 | 0.0039 | 0.0020 |
| read.bitline_max_v | | 1.32 | 1.18 | 1.47 |
| read.bit_errors | at most 0 | 0 | 0 | 0 |
| read.developed_mv | | 204.5 | 118.8 | 338.3 |
| read.common_mode_v | | 0.200 | 0.142 | 0.300 |
| read.rsense_normal_side_pct | | 0.00 | 0.00 | 0.00 |
| read.rsense_test_side_pct | | 0.00 | 0.00 | 0.00 |
| sense.offset_per_dv, sigma of the samples | at most 0.1666 | 0.0305 | 0.0520 | 0.0182 |
| sense.offset_per_dv, mean of the samples | | 0.0038 | 0.0059 | 0.0024 |
| sense.offset_mv, sigma of the samples | | 6.11 | 6.00 | 6.06 |
| sense.offset_mv, mean of the samples | | 0.74 | 0.65 | 0.78 |
| sense.hysteresis_mv, mean of the samples | | 0.41 | 0.29 | 0.59 |
| sense samples | | 50 | 50 | 50 |

| Row | Figure | Limit | Verdict |
|---|---|---|---|
| rsense_normal | read.rsense_normal_ohm | at most 2000 | pass |
| rsense_ratio | read.rsense_ratio | at least 2 | pass |
| read_link_current | read.peak_link_current_ua | at most 200 | pass |
| sense_margin | sense.offset_per_dv, sigma of the samples | at most 0.1666 | pass |
| read_bit_errors | read.bit_errors | at most 0 | pass |

The limits of rsense_normal, rsense_ratio, read_link_current and sense_margin come from signoff/efuse_otp.limits.toml, and that of read_bit_errors from signoff/efuse_otp.toml. A blank limit means that no row bounds the figure. The sigma is the sample standard deviation about the mean, as signoff computes it.
<!-- end of results -->

read.bitline_max_v can lie above VDD. It is a bit line left floating at the end of a read with a fully blown link, lifted by the gate charge of the load as it turns off and by RWL falling. The peak link current is the steady read current plus the sense flip-flop's kickback at the SAENb falling edge, so a wider sense tail raises it.

Each figure that the benches report is compared at one corner with a second method.

| Figure | Second method | Test |
|---|---|---|
| read.rsense_normal_ohm | operating-point sweep of the blown link, slow, schematic column | `test_rsense_against_operating_points` |
| read.rsense_test_ohm, read.rsense_ratio | the same sweep with the test load, slow | `test_rsense_test_against_operating_points` |
| read.developed_mv | the normal sweep at 2 kohm, slow | `test_rsense_against_operating_points` |
| read.common_mode_v | mean bit-line voltage of the sweep at 2 kohm, slow | `test_common_mode_against_operating_points` |
| read.rsense_normal_side_pct, read.rsense_test_side_pct | hand calculation from given side answers in both orders | `test_side_difference_follows_the_blown_side` |
| read.rsense_normal_side_pct | the normal searches on a schematic column whose BL load is 1.8 um wide against BLb's 1.7 um, tt: -14.8%, where a balanced column gives 0.00% | `test_side_difference_sees_a_wider_bl_load` |
| read.peak_link_current_ua | voltage across the link resistor over its value, 2 ps steps around the SAENb edge, fast, extracted column | `test_peak_current_across_link_resistor` |
| read.peak_link_current_ua | steady current of the held read, fast, schematic column (listed miss peak_fast_schematic) | `test_peak_current_against_operating_points` |
| read.peak_link_current_ua | the peak run on the rc extraction, fast | `test_rc_extraction_reads_the_same_peak_link_current` |
| read.bit_errors | which of SET and RESET rises while SAENb is low, slow | `test_bit_errors_against_latch_decisions` |
| read.bitline_max_v | `meas tran max` over each run, slow | `test_bitline_max_against_measure` |
| read.settle_mv | bit lines at SAENb against the operating point held 1 ns earlier, slow | `test_settle_against_operating_points` |
| sense.offset_mv, sense.hysteresis_mv | bisection with one transient a step, 10 seeds at tt and slow | `test_one_transient_search_matches_bisection` |
| sense.offset_mv | DOUT flips between the offset less and plus 1 mV, tt | `test_sample_repeats_and_flips_at_its_offset` |
| sense.offset_mv sigma | the kit's Pelgrom estimate for the input pair, tt (listed miss sense_offset_whole_cell for the whole cell) | `test_sense_offset_against_estimate` |

The settling check would catch a doubled window or one on the wrong side of the SAENb edge, but not a halved one, because the bit lines have settled well before then.

### Bit-line wiring

Extracted with `signoff extract signoff/efuse_otp.toml` on commit 63299cb with uncommitted changes (NoMetFiller over the links and bl_column's rows, which leaves every capacitance as it was), BL carries 17.47 fF of wiring in efuse_column_4 and BLb 17.45 fF, each the sum of Magic's capacitances on the net. bl_column alone carries 2.88 fF on each bit line, and sa_dff alone 2.44 fF on BL and 2.47 fF on BLb, with 0.173 fF of each coupled to TAIL. Each bit cell adds 3.08 fF, the figure of `make study` that the benches' schematic column carries a row. The sizer's trials take 3.08 fF a row, as the benches' schematic column does, without the two parts' own wiring.

`test_bit_lines_enter_alike` extracts sa_dff and holds BL's and BLb's total capacitance, and their couplings to TAIL, within 2% of each other (1.3% and 0.2% here). In the first layout BL ran on the upper track and BLb on the lower one, and they extracted at 2.42 and 2.09 fF with 0.12 and 0.22 fF to TAIL, whose jump at the SAENb falling edge then kicked the two bit lines unequally. The sense bench forces the bit lines through 1 ohm, so it cannot see such a difference.

### Balance of sa_dff

The first sa_dff layout balanced its devices but not its wiring. P and RESET carried more wiring capacitance than Q and SET, and with no mismatch the extracted flip-flop's offset at tt lay beyond the sense bench's search range of 64 mV. The layout now mirrors everything outside the matched rows and crosses each pair of tracks in the middle. A later layout faced the B halves of each row with a 2.4 um gap where the A halves faced neighbours, and lengthened Q's track by 0.2 um at both ends to make up for it. The middle dummy closes that gap and the trim is gone. `test_extracted_sense_offset_without_mismatch` holds the offset without mismatch within 2 mV at tt, slow and fast on the extracted column. It was -1.06, -1.19 and -1.00 mV with the trim and is -0.44, -0.63 and -0.25 mV now (the test's runs on commits 30daf00 and f706818). The specification judges the sigma of the offset over the differential about its mean, so a systematic offset would not show in that row, and this test stands for it. The read bench's side figures (read.rsense_normal_side_pct and read.rsense_test_side_pct, in Results) give the column's systematic asymmetry as the read sees it.

### Extraction with resistance

The column is signed off on the extraction with capacitance only, because the wiring resistance moves the three signed-off read figures by less than 0.5% where their rows lie closest to their limits, and makes each run of the read bench more than four times as long. On the column extracted with resistance and capacitance, read.rsense_normal_ohm at slow differs by +0.08%, read.rsense_ratio at fast by -0.11% and read.peak_link_current_ua at fast by -0.46%, while a run took 154 to 161 s against 35 to 38 s. The wiring resistors leave each finger of a device on nets of its own, so the bench cannot merge the fingers as it does on the c extraction. These figures come from `python3 studies/read_c_rc/run.py` on commit a704db4 with uncommitted changes (an untracked study folder), 2026-12-23, each run on one ngspice thread with two at a time on two cores, and `doc/read_c_rc.md` holds them. The tt corner was not run. `test_rc_extraction_reads_the_same_peak_link_current` holds the peak link current at fast on the rc extraction within 1% of the c extraction.

## Faults

| Fault | Patch | Caught by |
|---|---|---|
| test and normal loads swapped | `tests/faults/loads_swapped.patch` | spec rsense_ratio (0.14, 0.13 and 0.16 at tt, slow and fast in its simulation on 2026-12-23) |
| BL shorted to BLb | `tests/faults/bl_shorted_to_blb.patch` | lvs |
| read NMOS at a quarter width | `tests/faults/read_nmos_quarter_width.patch` | the project's row read_bit_errors (4, 4 and 0 at tt, slow and fast in its simulation), see below |

The quarter-width read NMOS fails none of the locked specification's rows, because it lowers the sensing resistance instead of raising it. It lifts both bit lines, and at tt and slow sa_dff leaves DOUT high in every sample. The sign-off configuration therefore adds the project's own row read_bit_errors, which holds read.bit_errors at 0 at tt, slow and fast, and the fault fails that row and not rsense_normal. The bound is a [[spec]] row and not a [[goal]], because signoff 1.6c lets a goal bound only the figures that its checks record (each row's worst value), and a fault cannot name the goals check. You reproduce the figures below by applying the patch to a copy, running `make netlists gds`, copying the rebuilt netlists over the committed ones and running `signoff sim signoff/efuse_otp.toml read --corner tt` (then slow and fast). They come from such a copy of commit 034391e with the working tree's uncommitted changes, on the extracted column.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| read.bit_errors | at most 0 | 4 | 4 | 0 |
| read.rsense_normal_ohm | at most 2000 | 771 | 1545 | 600 |
| read.rsense_ratio | at least 2 | 9.49 | 8.15 | 7.73 |
| read.peak_link_current_ua | at most 200 | 85.4 | 46.5 | 139.8 |
| read.common_mode_v | | 0.77 | 0.73 | 0.83 |
| read.common_mode_v without the fault | | 0.20 | 0.14 | 0.30 |

## What is not built yet

The read timer, so the bench's edges are ideal and its timing does not move with the corner. The sizer's outer loop through layout and extraction. Its search (`doc/sizer.md`) chooses the loads, the read NMOS and sa_dff's input pair, tail and latch pairs on the schematic column, but the sizes signed off here are still the budget sizes, which come from the trials above.
