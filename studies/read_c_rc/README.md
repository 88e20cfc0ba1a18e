# Read figures on the c and the rc extraction

The study asks whether the column can be signed off on Magic's extraction with capacitance only. It runs `make gds`, extracts efuse_column_4 with `signoff extract` into a temporary folder twice, with the sign-off configuration (`parasitics = "c"`) and with a copy of it in which only that cell's entry reads `parasitics = "rc"`, and runs the read bench (`read.measure`) on each extraction at slow and at fast. build/extracted is left as it is.

One run of the read bench gives every read figure at its corner, so two corners cover the three signed-off figures, each where its row lies closest to its limit. These are read.rsense_normal_ohm at slow, and read.rsense_ratio and read.peak_link_current_ua at fast. The tt corner is not run.

You run it from the project's root with

```
taskset -c 2-3 python3 studies/read_c_rc/run.py
```

It runs two read benches at a time, each on one ngspice thread in a folder of its own, and takes about 3.5 minutes on two cores. It prints each pair with its relative difference and the time of each run, and writes `doc/read_c_rc.md`, which names the command, the commit and whether khufusesizer/ or studies/ held uncommitted changes. A failed extraction, run or git command stops it with an error and exit code 2, and leaves the page as it was.
