# Bit cell extraction

The program current of a bit flows from PD through the link R1 to node N and through the program NMOS MN1 to VSS (PDb, R2, NB and MN3 on the other side). Extraction puts the head contacts of the rsil, the via stacks and the metal of the cell in series with each link. This study lists those resistors in the Magic netlist of efuse_bitcell, simulates the link alone and the extracted path from PD to N at the res corners, and compares both with a hand calculation.

The figures below come from two runs of `make study` with KLayout 0.30.8, signoff 1.6c (Magic 8.3.629) and ngspice 45, both on 2026-12-23:

| Run | Commit | Layout |
|---|---|---|
| before | 30daf00 | RWL crosses both link bodies on Metal2 and the PD and PDb columns run over them on Metal3, PD via stacks of 12 cuts |
| after | 52aecc4 | no metal or via over a link body (RWL along the bottom of the cell, PD and PDb step aside past the bodies), PD via stacks of 15 cuts, GatPoly.nofill and Activ.nofill over the links |

`make study` draws the GDS, runs `signoff extract signoff/efuse_otp.toml efuse_bitcell` and then `python3 studies/bitcell_extraction/run.py`. The before figures equal those of the first run of this study, on the layout of commit 56cff14.

## Running the study

You run `python3 studies/bitcell_extraction/run.py` from the project root, after the layout and the extraction above. It takes about 2 seconds, and `make study` with the layout and extraction took 18 s on two cores. The options `--extracted` and `--schematic` name other netlists (defaults `build/extracted/efuse_bitcell.spice` and `netlists/efuse_bitcell.spice`). The study takes the cell name, the link ports and the link and program models from the bit cell definition in `khufusesizer/cells`, and the rsil figures of the hand calculation from the kit's ngspice model files.

The study finds the rsil instance wired to each of PD and PDb, and the sg13_hv_nmos terminals on the net at its other end. It solves the resistor network of each net for 1 A shared equally among the eight MN1 finger terminals, which gives the series resistance and the part of the current each resistor carries. It then runs one ngspice deck at each point of the table in Link resistance through the bench runner in `khufusesizer/benches`, which adds `.option rshunt=1e12`, `mos_tt`, the res corner and the temperature of the point, and runs ngspice with one thread beside the kit's `.spiceinit`. Each deck holds the schematic link alone (body on a floating node, 1 mA forced) and the extracted cell with WWL, RWL and VSS at 0 V, PD, PDb, BL and BLb at 2 V, and 1 mA drawn out of the MN1 drain terminals in equal shares.

It prints figures as `name = number` (for example `r1.wcs_125c.extracted_ohm = 134.3230`) and a table. It exits with 1 if a check fails, and with 2 if a netlist is missing or garbled or a simulation fails, times out or gives no figure.

| Check | Limit |
|---|---|
| schematic link against the hand calculation | within 5% at every point |
| extracted PD to N, including series contacts | 50 to 200 ohm at every point |
| wire capacitance of BL and of BLb, the sum of the capacitors from a piece of the net to any other net | within 2% of the figure that the read bench adds for each bit cell of a schematic column |

| Bit line | Before | After |
|---|---|---|
| BL | 3.185 fF | 3.076 fF |
| BLb | 3.185 fF | 3.076 fF |

The read bench added 3.19 fF a bit cell (BITCELL_BL_WIRE_FF in `khufusesizer/benches/column.py`), and now adds 3.08 fF. BL couples less to PD (0.411 to 0.373 fF) and to RWL (0.374 to 0.287 fF), because the PD column steps away from BL past the link and RWL no longer runs beside the read NMOS drain.

The metal nofill layers are not drawn over the links. Drawn over each link's island, as they were in commit 2bba03e, they took PD from 5.34 to 4.71 fF and BL from 3.08 to 2.99 fF in the extraction, with every resistor unchanged, because the kit's Magic technology reads them as fill obstructions on the metal planes, which shield the wiring. The extraction would then no longer describe the drawn metal. GatPoly.nofill and Activ.nofill move PD by 0.3% and leave BL as it is.

## Series elements

Magic gives one resistor per segment of a net, so a contact and its metal appear as one value. The split by element below uses the first style of the kit's Magic deck (poly contact 15 ohm, Via1 and Via2 9 ohm per cut, Metal1 110 mohm/sq, Metal2 and Metal3 88 mohm/sq) and the cut counts of the GDS, and the metal takes the rest. The cut counts were read from the GDS with a KLayout region query that is not part of the study. R2 gives the same values as R1, except a VSS return of 1.51 ohm in both runs.

| Side | Element | Cuts before | Ohm before | Cuts after | Ohm after |
|---|---|---|---|---|---|
| PD | head contact of the rsil PCell (0.36 x 0.16 um) | 1 | 15.00 | 1 | 15.00 |
| PD | Via1 of the PD stack | 12 | 0.75 | 15 | 0.60 |
| PD | Via2 of the PD stack | 12 | 0.75 | 15 | 0.60 |
| PD | Metal3 PD column from the label, Metal1 to the head | | 1.08 | | 0.96 |
| PD | total, `r1.series.pd_side_ohm` | | 17.58 | | 17.16 |
| N | head contact of the rsil PCell (0.36 x 0.16 um) | 1 | 15.00 | 1 | 15.00 |
| N | Via1 on the shelf over the head | 8 | 1.13 | 8 | 1.13 |
| N | Metal1, Metal2 shelf and strap, drain-bar Via1 (15 cuts), strapped drain strips | | 0.77 | | 0.77 |
| N | total to the MN1 drains, equal finger currents, `r1.series.n_side_ohm` | | 16.90 | | 16.90 |
| N | total to the farthest MN1 drain node | | 18.12 | | 18.12 |
| VSS | MN1 sources to the VSS label, `r1.series.vss_return_ohm` | | 1.48 | | 1.48 |

The series resistance on the program path, from PD through the link and MN1 to VSS less the link and MN1 themselves, is therefore:

| Path | Before | After |
|---|---|---|
| PD to N, both head contacts included (`r1.series.total_ohm`) | 34.47 | 34.06 |
| PD to N and the VSS return | 35.95 | 35.54 |
| the same less the two 15 ohm head contacts, which lie inside a link of X ohm | 5.95 | 5.54 |

The study does not simulate MN1 on, so its channel resistance is not part of these figures. On the N net, the branch to the read NMOS (8.25 ohm before, 15.28 ohm after, since the sources now join the shelf through a Metal2 bar beside the bit line) carries no program current.

## Link resistance

The hand calculation is R = rsh l / (w + 0.01 um) + 2 rz with rz = 4.5 ohm um / w = 9 ohm at w = 0.5 um, times 1 + tc1 dT + tc2 dT^2 (tc1 = 3100e-6, tc2 = 0.3e-6). The temperature coefficients refer to 27 C, the default tnom of the r3_cmc model, because the kit's model card sets none. So the typical link is 86.63 ohm at 27 C and 86.09 ohm at 25 C.

| Res | Temp C | Hand | Schematic | Extracted link | PD to N before | Added before | PD to N after | Added after |
|---|---|---|---|---|---|---|---|---|
| bcs | 25 | 76.54 | 75.41 | 57.53 | 92.00 | +16.59 | 91.59 | +16.17 |
| bcs | -40 | 61.13 | 60.23 | 45.94 | 80.41 | +20.19 | 80.00 | +19.77 |
| typ | 25 | 86.09 | 84.78 | 66.89 | 101.36 | +16.59 | 100.95 | +16.17 |
| wcs | 25 | 95.64 | 94.14 | 76.26 | 110.73 | +16.59 | 110.31 | +16.17 |
| wcs | 125 | 125.75 | 123.78 | 100.26 | 134.74 | +10.95 | 134.32 | +10.54 |
| wcs | -40 | 76.38 | 75.18 | 60.90 | 95.37 | +20.19 | 94.96 | +19.77 |

All values are in ohm, R1 and R2 agree, and the hand, schematic and extracted link columns are the same in both runs. The simulated schematic link lies 1.5 to 1.6% below the hand calculation, because the model's body width is w + 0.02 um (0.01 um in the rsil subcircuit and xw = 0.01 um in the model card). Both resistance checks pass in both runs, and the extracted path lies between 80.00 and 134.32 ohm after the change (80.41 and 134.74 before).

The extracted rsil instances carry postsim=1, which sets the model's head term to zero. The extracted link is therefore the schematic link less its two 9 ohm heads at the same temperature (84.78 - 17.89 = 66.89 ohm at typ, 25 C), and Magic's contacts take their place at a fixed value. "Added" is the extracted path less the schematic link.

## Program-path budget

A link of X ohm is X ohm between its Metal1 terminals, so the program bench sets the extracted link such that PD to N measures 200 ohm with the head contacts inside it. What the bit cell puts in series on top of that is its wiring, 5.54 ohm after the change (2.16 ohm on the PD side, 1.90 ohm on the N side and 1.48 ohm of VSS return) against 5.95 ohm before. At about 0.034 mA an ohm, the change gives the program path about 0.014 mA at the slow corner.

Magic's wire and contact values carry no temperature coefficient, so the 125 C rows hold them at their nominal value. With the 3.53e-3/K of the kit's Rparasitic card, the 5.5 ohm of wiring would rise by about 2 ohm at 125 C. That is an estimate, and the program current with the driver PMOS and the extracted cell was not simulated in this study. The deck's high-resistance style (poly contact and vias at 20 ohm per cut) was not extracted.

## What the layout can change

The two head contacts make 30 of the 34.06 ohm. The rsil PCell draws one contact per head at w = 0.5 um, so the layout cannot add cuts there. Only a wider link holds more contacts, and that changes the blow current, which this study does not cover.

The via stacks carry 15 Via1 and 15 Via2 cuts under PD and 8 Via1 cuts on the N shelf, 2.3 ohm in all. Doubling every stack would save about 1.2 ohm, and the metal inside the cell (about 1.7 ohm) leaves little more to gain.
