# Long Monte Carlo of the sense flip-flop

The sense flip-flop sa_dff compares the two bit lines of a column when SAENb falls. Its offset is the differential at which DOUT changes, and the sense_margin row holds the sigma of that offset over the least differential that a read develops with the blown link at 2 kohm, so that six sigma stays below the differential.

Generated, with the histogram sense_monte_carlo_offsets.png, by studies/long_monte_carlo/run.py from `python3 studies/long_monte_carlo/run.py --spec spec/efuse_otp_4x8.yaml --cores 6` on commit 99566c7, 2026-12-24. For each corner it ran `signoff sim signoff/efuse_otp.toml sense --corner CORNER --samples 500 -j 6` on the extracted column efuse_column_4, drawn from the sizes in sizing/efuse_otp_4x8.sizes.yaml. Sample k has mismatch seed k, and each sample is one ngspice process with one thread. You run the study with `make mc CORES=N`, which runs N samples at a time.

| Corner | Samples | Sigma of offset over differential | Six sigma against 1 | Mean of offset over differential | Offset sigma (mV) | Offset mean (mV) | Least differential (mV) | Run time (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 500 | 0.0296 | 0.178 | -0.0015 | 5.93 | -0.29 | 188.8 | 10.2 |
| slow | 500 | 0.0511 | 0.307 | -0.0038 | 5.89 | -0.43 | 105.0 | 11.1 |
| fast | 500 | 0.0177 | 0.106 | -0.0005 | 5.86 | -0.16 | 314.5 | 10.1 |

The sense_margin row asks for a sigma of at most 0.1666 at every corner, and this run meets it at every corner. The run time of a corner is the wall time of its signoff sim, with the extraction of the column.

![Offsets of the run](sense_monte_carlo_offsets.png)

The histogram shows the offset of each sample at each corner, from the same run, with a line at the mean.
