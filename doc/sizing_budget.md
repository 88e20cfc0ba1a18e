# Starting sizes of the bit cell

The sizes in `sizing/efuse_otp_4x8.sizes.yaml` were written from the budgets below, before the sizer existed. The sizer's search (`doc/sizer.md`) writes a file of the same form into the build folder, and its sizes replace these once they have been checked through layout and extraction.

| Device | Model | W (um) | L (um) | Fingers | Reason |
|---|---|---|---|---|---|
| MN1, MN3 | sg13_hv_nmos | 80 | 0.45 | 8 | program current at the slow corner |
| MN2, MN4 | sg13_lv_nmos | 1 | 0.13 | 1 | read current below 200 uA at the fast corner |
| R1, R2 | rsil | 0.5 | 5 | | intact link inside 50 to 200 ohm |

## Program path

The program current flows from VIO through the PD driver PMOS, the link and MN1 to VSS. At the slow corner VIO is 2.97 V, and a 200 ohm link takes 2.0 V at the required 10 mA. That leaves 0.97 V, or 97 ohm at 10 mA, for the PD driver PMOS, MN1 and all wiring.

You can check the device share with `python3 studies/sizing_budget/run.py`, run from the project root. It takes the slow corner (ss, 125 C) from `spec/efuse_otp_4x8.yaml` and simulates both devices through the bench runner in `khufusesizer/benches`, with 0.2 V across each. The study's earlier shell script printed the figures below on 2026-12-23 with ngspice 45, and the rerun on the bench runner on 2026-12-23 gave the same figures.

| Device | Size | On-resistance at 0.2 V |
|---|---|---|
| MN1, gate at VIO | sg13_hv_nmos 80/0.45 um | 28.6 ohm |
| PD driver PMOS, gate at 0 | sg13_hv_pmos 200/0.4 um | 39.9 ohm |

The two devices take 68.5 ohm at low drain voltage, so a linear estimate gives 2.97 V / (200 + 68.5) ohm = 11.1 mA with no wiring. The devices' resistance rises with drain voltage, and the architecture's simulation of the same pair at 10 mA gives 10.6 mA, or about 80 ohm for the two. That leaves about 17 ohm for every contact, via and wire in the loop. An 80 um program NMOS is therefore the smallest that can meet the row, and only if the wiring stays inside that share. The extraction study in `doc/bitcell_extraction.md` shows what the drawn cell puts in series with the link.

MN1 is drawn as 8 fingers of 10 um, so the device is about 7 um wide and 10 um tall and the cell stays close to square.

## Read path

The read NMOS is the architecture's 1/0.13 um sg13_lv_nmos. With a 2/0.5 um load PMOS and a 50 ohm intact link it carries 176 uA at the fast corner, under the 200 uA limit, and it gives 147 mV between a 2 kohm and a 200 ohm link at the slow corner (architecture, section Budgets).

## Link

The link is drawn at the rsil minimum width of 0.5 um. The kit's model gives R = rsh x l / (w + 0.01 um) + 2 x 9 ohm for the heads, with rsh = 7 ohm/sq typical. A 5 um link is therefore 7 x 5 / 0.51 + 18 = 86.6 ohm, inside the intact range of 50 to 200 ohm. The extraction study gives its value at each res corner.
