# Review cases

A second reading of the architecture raised five cases. Cases 1 and 4 and part of case 3 were simulated with ngspice on the bit cell netlist. The others need blocks that are not built yet (read_timer, decoder, level_shifter), so they are argued from the architecture. The figures below were first printed by the study's earlier shell script on 2026-12-23 with ngspice 45. The rerun on the bench runner on 2026-12-23 gave the same figures.

## Running the study

You run `python3 studies/review_cases/run.py` from the project root. It takes about 4 seconds. The study replaces chosen links of `netlists/efuse_bitcell.spice` by resistors and runs each deck through the bench runner in `khufusesizer/benches`. The runner puts the corner's model libraries, temperature and supplies ahead of the deck and runs ngspice with one thread in a folder of its own. The tt and fast corners are taken from `spec/efuse_otp_4x8.yaml`, so the decks use `{vdd}` and `{vio}` instead of typed supplies.

| Deck | Links replaced | Corners |
|---|---|---|
| `read_after_blown.spice` | R1 by 50 ohm | tt, fast |
| `program_against_wwl.spice` | R1 by 200 ohm | tt |
| `recovery_wwl_high.spice` | R1 by 2 kohm, R2 by 200 ohm | tt |

The study prints each figure as `name = number`, named by case, corner and figure, for example `rc1.fast.peak_link_current_bl_vdd_no_load_ua = 583.847`. It exits with 2 and names the file if a link to replace is not found exactly once, a run fails or times out, or a figure is missing, printed twice or not a number. The options `--spec` and `--netlist` name other files.

## Results

| Case | Figure | Value | Deck | Corner |
|---|---|---|---|---|
| 1 | peak link current, BL left at VDD, loads off | 584 uA | `read_after_blown.spice` | fast |
| 1 | peak link current, BL left at VDD, load on | 591 uA | `read_after_blown.spice` | fast |
| 1 | peak link current, BL discharged first | 176 uA | `read_after_blown.spice` | fast |
| 1 | peak link current, BL left at VDD, loads off | 368 uA | `read_after_blown.spice` | tt |
| 1 | peak link current, BL left at VDD, load on | 370 uA | `read_after_blown.spice` | tt |
| 1 | peak link current, BL discharged first | 108 uA | `read_after_blown.spice` | tt |
| 3 | link current, WWL at VIO, ideal PD at VIO | 15.1 mA | `program_against_wwl.spice` | tt |
| 3 | WWL at which the link current falls to 10 mA | 1.60 V | `program_against_wwl.spice` | tt |
| 3 | WWL at which the link current falls to 1 mA | 0.86 V | `program_against_wwl.spice` | tt |
| 4 | BL minus BLb, WWL at VIO | +0.15 mV | `recovery_wwl_high.spice` | tt |
| 4 | BL minus BLb, WWL at 0 | +257 mV | `recovery_wwl_high.spice` | tt |

## Case 1, read after a blown-link read

The BL link is intact at 50 ohm and BL carries 30 fF. RWL rises in 50 ps, and PD and PDb are held at 0 V. When BL starts at VDD, as a read of a fully blown link leaves it, the bit line discharges through the read NMOS and the link, and the current peaks just after RWL reaches VDD, at 2.9 times the 200 uA limit at the fast corner. When BL starts at 0 V and the 2/0.5 um load turns on after RWL, the peak equals the steady current (176 uA fast, 108 uA tt, as the architecture gives in section Read path). The precharge NMOS is not sized yet and is left out, and so is the resistance of the PD pull-down. Both would lower the peak, by an amount that was not simulated.

## Case 2, RD during PGM

The architecture says that an RD edge while PGM is high is ignored, but not how. If RD is simply gated by not-PGM, an RD that rises during PGM and is still high when PGM falls produces a rising edge at the fall of PGM. A read then starts with no recovery time, while WWL is still high (see case 4), and DOUT changes when it should hold. A PGM that rises during a read cuts the read short in the same way. A latch that passes not-PGM while RD is low and holds it while RD is high avoids both.

## Case 3, back-to-back PGM pulses

A 4x8 WWL carries about 3.3 pF. A minimum HV pull-down of about 0.1 mA lowers it by about 30 mV/ns, so it takes about 56 ns to fall from 3.3 V to 1.60 V and about 80 ns to reach 0.86 V. Until then the previous row's program NMOS still passes more than 10 mA, or 1 mA, into any link whose PD or PDb is at VIO. If the next pulse addresses another row, the cell of the previous row in the newly addressed column is programmed too. In a checkerboard that cell already holds the opposite value, so both of its links blow. The same holds for a PD or PDb still falling when the next row's WWL rises, and for A or DIN changing while PGM is high. The deck drives PD from an ideal source, so its currents are an upper bound for the loaded driver.

## Case 4, recovery read with WWL high

With WWL at VIO, MN1 and MN3 pull N and NB to VSS. Both bit lines sit near 85 mV and differ by 0.15 mV, with the correct sign. A bench without mismatch still reads the bit right, while a sense pair with the kit's mismatch (about 9 mV of sigma for the minimum pair, from the first review's offset budget) would decide it at random. With WWL at 0 the same cell develops 257 mV.

## Case 5, decoder aliasing

A checkerboard gives rows of equal parity the same word. A decoder that maps row 2 onto row 0 programs row 0 again with the word it already holds and reads it back when row 2 is addressed, so the run and its inverse both pass while row 2 stays blank. Only an alias between rows that hold different words blows a second link and shows up. A run in which every row holds a different word, followed by its inverse, catches every row alias. Column aliasing is caught the same way if the words are chosen so that every column also holds a different set of bits.
