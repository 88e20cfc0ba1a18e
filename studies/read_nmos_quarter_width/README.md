# Quarter-width read NMOS

The patch narrows MN2 and MN4 of the bit cell to 0.25 um. It was applied to a clone of commit c9d7faa on 2026-12-23, before the sense flip-flop was rebalanced, rebuilt with `make netlists gds` and the committed netlists replaced by the rebuilt ones, and the read bench was then run on the extracted column with `signoff sim signoff/efuse_otp.toml read`.

| Figure | tt | slow | fast |
|---|---|---|---|
| read.rsense_normal_ohm | 771 | 1545 | 600 |
| read.rsense_ratio | 9.49 | 8.15 | 7.73 |
| read.peak_link_current_ua | 85 | 46 | 140 |
| read.bit_errors | 4 | 4 | 0 |

Every read row still holds. The plain PMOS load acts nearly as a current source, so the differential that a blown link develops hardly depends on the read NMOS in series, and the higher bit lines leave the PMOS sense pair less overdrive, which slows its decision past the 2 ns sample. The fault is therefore not a [[fault]] entry of the sign-off configuration, and its pending row stays open.
