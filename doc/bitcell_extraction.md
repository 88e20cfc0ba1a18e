# Bit cell extraction

The program current of a bit flows from PD through the link R1 to node N and through the program NMOS MN1 to VSS (PDb, R2, NB and MN3 on the other side). Extraction puts the head contacts of the rsil, the via stacks and the metal of the cell in series with each link. This study lists those resistors in the Magic netlist of efuse_bitcell, simulates the link alone and the extracted path from PD to N at the res corners, and compares both with a hand calculation.

Every figure below comes from one run on 2026-12-23, on the layout of commit 56cff14, with KLayout 0.30.8, signoff 1.6c (Magic 8.3.629) and ngspice 45:

```
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd sizes=sizing/efuse_otp_4x8.sizes.yaml \
    -rd gds=build/gds/efuse_bitcell.gds -r layout/efuse_bitcell.py
signoff extract signoff/efuse_otp.toml efuse_bitcell
python3 studies/bitcell_extraction/run.py
```

The layout script of that commit has since moved into the cell module `khufusesizer/cells/efuse_bitcell.py`. Today you make the same GDS with `make build/gds/efuse_bitcell.gds` (an XOR of the two layouts is empty on all 26 layers), and `make study` runs the last two commands.

The cut counts in the table of series elements were read from the GDS with a KLayout region query that is not part of the study.

## Running the study

You run `python3 studies/bitcell_extraction/run.py` from the project root, after the layout and the extraction above. It takes about 2 seconds. The options `--extracted` and `--schematic` name other netlists (defaults `build/extracted/efuse_bitcell.spice` and `netlists/efuse_bitcell.spice`). The study takes the cell name, the link ports and the link and program models from the bit cell definition in `khufusesizer/cells`, and the rsil figures of the hand calculation from the kit's ngspice model files. The rerun on the bench runner on 2026-12-23, on the same extracted netlist, gave the same figures.

The study finds the rsil instance wired to each of PD and PDb, and the sg13_hv_nmos terminals on the net at its other end. It solves the resistor network of each net for 1 A shared equally among the eight MN1 finger terminals, which gives the series resistance and the part of the current each resistor carries. It then runs one ngspice deck at each point of the table in Link resistance through the bench runner in `khufusesizer/benches`, which adds `.option rshunt=1e12`, `mos_tt`, the res corner and the temperature of the point, and runs ngspice with one thread beside the kit's `.spiceinit`. Each deck holds the schematic link alone (body on a floating node, 1 mA forced) and the extracted cell with WWL, RWL and VSS at 0 V, PD, PDb, BL and BLb at 2 V, and 1 mA drawn out of the MN1 drain terminals in equal shares.

It prints figures as `name = number` (for example `r1.wcs_125c.extracted_ohm = 134.7370`) and a table. It exits with 1 if a check fails, and with 2 if a netlist is missing or garbled or a simulation fails, times out or gives no figure.

| Check | Limit |
|---|---|
| schematic link against the hand calculation | within 5% at every point |
| extracted PD to N, including series contacts | 50 to 200 ohm at every point |
| wire capacitance of BL and of BLb, the sum of the capacitors from a piece of the net to any other net | within 2% of the figure that the read bench adds for each bit cell of a schematic column |

The run of `make study` on 2026-12-23, on the layout of commit c093316, gave 3.185 fF on each of BL and BLb, and the read bench uses 3.19 fF.

## Series elements

Magic gives one resistor per segment of a net, so a contact and its metal appear as one value. The split by element below uses the first style of the kit's Magic deck (poly contact 15 ohm, Via1 and Via2 9 ohm per cut, Metal1 110 mohm/sq, Metal2 and Metal3 88 mohm/sq) and the cut counts of the GDS, and the metal takes the rest. R2 gives the same values as R1.

| Side | Element | Cuts | Ohm |
|---|---|---|---|
| PD | head contact of the rsil PCell (0.36 x 0.16 um) | 1 | 15.00 |
| PD | Via1 of the PD stack | 12 | 0.75 |
| PD | Via2 of the PD stack | 12 | 0.75 |
| PD | Metal3 PD column from the label, Metal1 to the head | | 1.08 |
| PD | total, Rw1 | | 17.58 |
| N | head contact of the rsil PCell (0.36 x 0.16 um) | 1 | 15.00 |
| N | Via1 on the shelf over the head | 8 | 1.13 |
| N | Metal1 from the head to the shelf | | 0.14 |
| N | Metal2 shelf and strap, drain-bar Via1 (15 cuts), strapped drain strips | | 0.63 |
| N | total to the MN1 drains, equal finger currents | | 16.90 |
| N | total to the farthest MN1 drain node | | 18.12 |
| VSS | MN1 sources to the VSS label, not judged | | 1.48 |

PD to N therefore carries 34.47 ohm of contacts and wiring, of which the two head contacts make 30 ohm. On the N net, the 8.25 ohm branch to the read NMOS carries no program current.

## Link resistance

The hand calculation is R = rsh l / (w + 0.01 um) + 2 rz with rz = 4.5 ohm um / w = 9 ohm at w = 0.5 um, times 1 + tc1 dT + tc2 dT^2 (tc1 = 3100e-6, tc2 = 0.3e-6). The temperature coefficients refer to 27 C, the default tnom of the r3_cmc model, because the kit's model card sets none. So the typical link is 86.63 ohm at 27 C and 86.09 ohm at 25 C.

| Res | Temp C | Hand | Schematic | Extracted link | Extracted PD to N | Added |
|---|---|---|---|---|---|---|
| bcs | 25 | 76.54 | 75.41 | 57.53 | 92.00 | +16.59 |
| bcs | -40 | 61.13 | 60.23 | 45.94 | 80.41 | +20.19 |
| typ | 25 | 86.09 | 84.78 | 66.89 | 101.36 | +16.59 |
| wcs | 25 | 95.64 | 94.14 | 76.26 | 110.73 | +16.59 |
| wcs | 125 | 125.75 | 123.78 | 100.26 | 134.74 | +10.95 |
| wcs | -40 | 76.38 | 75.18 | 60.90 | 95.37 | +20.19 |

All values are in ohm, and R1 and R2 agree. The simulated schematic link lies 1.5 to 1.6% below the hand calculation, because the model's body width is w + 0.02 um (0.01 um in the rsil subcircuit and xw = 0.01 um in the model card). Both checks pass, and the extracted path lies between 80.41 and 134.74 ohm.

The extracted rsil instances carry postsim=1, which sets the model's head term to zero. The extracted link is therefore the schematic link less its two 9 ohm heads at the same temperature (84.78 - 17.89 = 66.89 ohm at typ, 25 C), and Magic's contacts take their place at a fixed value. "Added" is the extracted path less the schematic link.

## Program-path budget

The architecture leaves about 17 ohm for every contact, via and wire in the program loop. At the slow corner (res_wcs, 125 C) the bit cell adds 10.95 ohm on PD to N over the schematic link and 1.48 ohm in the VSS return, so 12.4 ohm of the 17. That leaves about 4.6 ohm for the PD column, the driver's wiring and the VSS grid outside the cell. At 25 C and -40 C the cell adds 18.1 and 21.7 ohm with the return, because the dropped model heads shrink with temperature while Magic's contacts do not.

A linear estimate with the plan's figures follows. It is not a simulation. The plan's 200 um PD PMOS and 80 um MN1 take about 80.2 ohm (2.97 V / 10.6 mA less the 200 ohm link), so the loop without wiring is 280.2 ohm.

| Assumption | Series ohm | Current at 2.97 V |
|---|---|---|
| no wiring, as in the plan | 0 | 10.60 mA |
| 200 ohm link includes its heads, cell adds 10.95 + 1.48 ohm | 12.43 | 10.15 mA |
| 200 ohm link is the body alone, all 34.47 + 1.48 ohm count | 35.95 | 9.39 mA |

The program_current row replaces the rsil instance of the extracted netlist by 200 ohm and keeps in series whatever contact and wire resistance extraction adds (architecture, section Figures). The extracted instance has already lost its model heads, so the third case is the one that row will measure, and the plan's sizes would leave the bit about 0.6 mA short at the slow corner. The sizer has to make up the 36 ohm in the devices.

Magic's wire and contact values carry no temperature coefficient, so the 125 C rows hold them at their nominal value. With the 3.53e-3/K of the kit's Rparasitic card, the 36 ohm would rise by about 12 ohm at 125 C, which would take the first case past the 17 ohm. That is an estimate, and the program current with the driver PMOS and the extracted cell was not simulated. The deck's high-resistance style (poly contact and vias at 20 ohm per cut) was not extracted.

## What the layout can change

The two head contacts make 30 of the 34.47 ohm. The rsil PCell draws one contact per head at w = 0.5 um, so the layout cannot add cuts there. Only a wider link holds more contacts, and that changes the blow current, which this study does not cover.

The via stacks already carry 12 Via1 and 12 Via2 cuts under PD and 8 Via1 cuts on the N shelf, 2.6 ohm in all. Doubling every stack would save about 1.3 ohm, and the metal and remaining vias inside the cell (about 1.9 ohm) leave little more to gain. The bit cell therefore stays near 12 ohm at the slow corner whatever the stacks, so the sizer has to size the program path against the extracted path to the farthest cell, as the architecture plans, and the PD column and VSS grid have about 4.6 ohm between them.
