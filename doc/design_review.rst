Design review
=============

Before design work began, three reviewers read the architecture, the specification and the source paper. They worked concrete cases as hand calculations from the kit's model and Liberty files, and ran no simulation. The architecture carries the fixes. Most blocks are not built yet, so a finding whose test belongs to a later block names the pending row that stands for it (see ``signoff/pending``).

.. list-table:: First review
   :header-rows: 1
   :widths: 6 34 8 34 18

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - While row 0 of a column is programmed, the intact links of the other rows lift node N to PD, so their thin-oxide read NMOS sees up to 3.63 V from gate to source at the fast corner. The stress figure looked only at drain to gate and drain to source.
     - high
     - The stress figure takes every pair of terminals. No bias of the mode table avoids the stress, so the row stays a stretch row, and the datasheet gives the voltage and the exposure of R - 1 pulses. A rival design with sg13_hv_nmos read devices is sized for comparison.
     - ``unbuilt:bench:program``, ``unbuilt:sizer:hv_read_variant``
   * - DR-2
     - A read with VIO at 0 V. The read current returns through the PD and PDb pull-downs, which are in the VIO domain, so PD floats up to a drain diode (about 0.45 V, slow) and the sense pair keeps little overdrive.
     - high
     - VIO must be within its range for reads too, as in the paper (Table 3). The port table, datasheet and Liberty conditions state it, and the Verilog model returns X for a read with VIO off.
     - read and sense benches at each corner's VIO, through the planned pd_driver pull-down (``doc/read_path.md``); ``unbuilt:view:verilog``
   * - DR-3
     - PRECHARGE, BL_LOADb and RWL released together. RWL comes last through the decoder, so the bit line charges first and then discharges through the link. At the fast corner about 4 ps of lag exceeds 200 uA.
     - high
     - RWL rises while PRECHARGE holds the bit lines, then PRECHARGE falls, and BL_LOADb falls no earlier (the architecture, section Read sequence). The peak is taken over the whole read, edges included. RC-1 below tightens the rule.
     - read bench, ``read.peak_link_current_ua`` over the whole of each run with 100 ps edges in this order, 182.6 uA at fast on the schematic column and 191.8 uA on the extracted column with the wider tail (``doc/read_path.md``, Results on the extracted column)
   * - DR-4
     - CI time was planned for 8 cores. On 2 cores the simulation steps take 73 to 139 minutes against a limit of 60.
     - high
     - The budget is set for 2 cores and held under 45 minutes, with each step timed. Each search runs in one ngspice process with alterparam, the pattern bench programs with 100 ns pulses, and the slow-corner fault re-sizes the program path only. The long Monte Carlo and the 8x8 layout run outside CI.
     - CI log with the time of each step, CI restricted to two cores
   * - DR-5
     - A PMOS-input StrongARM rests with both outputs low, so a NAND set-reset latch turns a stored 0 into 1 at the end of every read. Sampling DOUT only at the SAENb falling edge misses it.
     - medium
     - NOR set-reset latch. The benches sample DOUT again after SAENb rises and just before the next RD.
     - sa_dff has the NOR latch; read bench, ``read.bit_errors`` samples DOUT just after SAENb falls and after it rises in both reads of a run, 0 at tt, slow and fast on the schematic column and on the extracted column; ``efuse_otp:spec:rd_to_dout*`` and ``efuse_otp:spec:pattern*`` for the access and pattern benches
   * - DR-6
     - The mode check held PD within 5% of VIO while 10 mA flows, but the driver drops about 0.4 V at the slow corner, so mode_bias could never pass.
     - medium
     - The 5% rule is applied with every link that would carry program current at 1 Mohm. The loaded path is judged by program_current.
     - ``efuse_otp:spec:mode_bias*``, ``unbuilt:test:mode_table``
   * - DR-7
     - No corner paired VDD at 1.08 V with VIO at 3.63 V, where the level shifter's pull-down is weakest against its cross-coupled PMOS. A shifter that passes slow and fast can fail to flip there, and then no bit programs.
     - medium
     - A fourth corner, shift (sf, 1.08 V, 3.63 V, -40 C), is in the locked limits. Program-path rows hold at all four corners and read rows at tt, slow and fast.
     - ``unbuilt:bench:program``, ``efuse_otp:spec:recovery*``, ``efuse_otp:spec:mode_bias*``, ``unbuilt:bench:powerup``
   * - DR-8
     - A read of the row just programmed. About 3.3 pF of program NMOS gate on a 4x8 WWL takes about 80 ns to discharge through a minimum pull-down, and a read that starts at once finds no differential.
     - medium
     - RD must follow the fall of PGM by t_rec = 100 ns. The sizer constrains the WWL fall time, and the recovery row reads the bit 100 ns after PGM falls. RC-4 below tightens the bench.
     - ``efuse_otp:spec:recovery*``, ``unbuilt:cell:wl_driver``
   * - DR-9
     - The 10 ohm allowance for program-path wiring left out contacts. The loop has about 17 ohm to spare at the slow corner, and one poly contact extracts at 15 to 20 ohm, so the two link heads alone could bring the current down to 9.3 mA.
     - medium
     - The bit cell extraction study in ``doc/bitcell_extraction.md`` shows what extraction puts in series with the link. The sizer sizes against the extracted path to the farthest cell at the slow corner, and every program-path strap carries enough cuts.
     - ``unbuilt:bench:program``, ``efuse_otp:spec:program_current*``
   * - DR-10
     - A quarter-width read NMOS planted in the netlist generator changes only the schematic, while spec rows run on the extracted GDS. Below 0.6 um a quarter would also break the kit's minimum width, so the build fails instead of a row.
     - medium
     - The fault patches the sizes file and rebuilds netlists and GDS. Device variables keep at least four times the kit's minimum width. Each fault is simulated once at every corner before its entry is written, and one that fails no row stays as a listed miss.
     - The fault read_nmos_quarter_width, which patches the sizes file and rebuilds the netlists and GDS. It fails the project's row read_bit_errors (read.bit_errors at most 0 at tt, slow and fast) and not rsense_normal. On the extracted column the patched build gives read.bit_errors 4, 4 and 0 at tt, slow and fast, while rsense_normal falls to 771, 1545 and 600 ohm against 2000. The mean bit-line voltage at SAENb rises to 0.77, 0.73 and 0.83 V (0.20, 0.14 and 0.30 V without the fault), and at tt and slow DOUT stays high in every sample. These figures come from ``signoff sim signoff/efuse_otp.toml read --corner tt`` (then slow and fast) in a copy of commit 034391e with the working tree's uncommitted changes, the patch applied and the committed netlists replaced by the rebuilt ones
   * - DR-11
     - Slow-corner stdcell delays were taken as twice the typical, while the kit Liberty gives about 1.56 times, so a delay chain set from the factor 2 is about 22% off at the slow corner.
     - low
     - The factor 1.56 is used, and the read bench checks at the slow corner that the bit lines settle within 5 mV before SAENb falls.
     - read bench, ``read.settle_mv`` at the slow corner, 0.007 mV with the bench's 10 ns between load and SAENb on the schematic column and 0.004 mV on the extracted column; ``unbuilt:cell:read_timer`` for the delay chain

The first review also recomputed three budgets and found that they hold: the six-sigma offset (about 52 mV for the minimum pair against 147 mV developed at the slow corner), the RD to DOUT timing and the area.

A second reading of the architecture, with no simulation, raised five more cases. All five hold for the architecture as written. Cases RC-1 and RC-4, and part of RC-3, were then simulated on the bit cell netlist. The figures, decks and date of the run are in ``doc/review_cases.md``.

.. list-table:: Second review
   :header-rows: 1
   :widths: 6 34 10 32 18

   * - ID
     - Case
     - Held
     - Rule
     - Covered by
   * - RC-1
     - A read of a fully blown link leaves BL near VDD. If the next read's RWL rises before PRECHARGE has discharged BL, BL empties through an intact 50 ohm link, peaking at 584 uA at the fast corner (368 uA at tt).
     - yes, simulated
     - RWL rises only after PRECHARGE has discharged both bit lines. The read bench precedes each measured read by a read of the opposite word with fully blown links.
     - read bench, each measured read follows a read of row 0 that holds the opposite word with 1 Mohm links, 182.6 uA at fast on the schematic column and 191.8 uA on the extracted column, ``unbuilt:cell:read_timer`` for the timer's rule
   * - RC-2
     - An RD edge that arrives during PGM and is still high when PGM falls starts a read at the fall of PGM, with WWL still high, so DOUT changes when it should hold.
     - yes, argued
     - RD passes through a latch that samples not-PGM while RD is low and holds it while RD is high. The access bench raises RD during PGM, lets PGM fall, and checks that DOUT holds.
     - ``unbuilt:cell:read_timer``, ``efuse_otp:spec:rd_to_dout*``
   * - RC-3
     - PGM pulses have no minimum gap. The previous row's WWL needs about 56 ns to fall below the level that still passes 10 mA, so a pulse in another row programs the previous row's cell in the new column as well.
     - yes, argued with a bit cell sweep
     - A minimum PGM low time that covers the WWL and PD fall, and setup and hold of A and DIN to PGM, are given in the Liberty and the datasheet. The pattern bench programs at those limits.
     - ``efuse_otp:spec:pattern*``, ``unbuilt:view:liberty``, ``unbuilt:view:datasheet``
   * - RC-4
     - A recovery read with WWL still at VIO pulls N and NB to VSS, and the pair differs by only 0.15 mV, of the correct sign, so a bench without mismatch passes it.
     - yes, simulated
     - The recovery bench uses links of 2 kohm and 200 ohm and counts an error wherever the pair has less than 100 mV of the correct sign at the SAENb falling edge.
     - ``efuse_otp:spec:recovery*``
   * - RC-5
     - A checkerboard gives rows of equal parity the same word, so a decoder that aliases two such rows passes the run and its inverse.
     - yes, argued
     - A further run, with its inverse, gives every row a different word. Its errors count in pattern.bit_errors, and it is replayed on the Verilog model.
     - ``efuse_otp:spec:pattern*``, ``unbuilt:cell:decoder``, ``unbuilt:view:verilog``

A fresh reviewer then read the changed architecture after the bit cell was drawn and extracted, with the kit's model files, and ran four short operating points and one small model. Its five findings follow.

.. list-table:: Review of the changed plan
   :header-rows: 1
   :widths: 6 34 8 34 18

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-12
     - An offset search by bisection with alterparam and reset. The kit's mismatch sections draw anew at every reset, so each step of a sample's search would see another pair, and a modelled search returned 0.64 of the true sigma.
     - high
     - A sample issues ``setseed`` with its own seed before every reset, and its offset and developed differential come from one deck under that seed. In ngspice 45 a reset draws anew only when the deck sets no ``.option seed``. The header that signoff writes sets it, so the draw already holds across resets there.
     - sense bench; ``tests/test_read_path.py``, ``test_sample_repeats_and_flips_at_its_offset`` (one sample searched twice gives the same offset, and DOUT is 0 at that offset less 1 mV and 1 at it plus 1 mV, after a 0 and after a 1) and ``test_mismatch_draw_across_resets`` (the draw with and without ``.option seed``)
   * - DR-13
     - The sizer must size against the extracted program path, but extraction exists only inside ``signoff run``, and the 8x8 has no layout when it is sized.
     - medium
     - The sizer estimates each candidate's path resistance and wire capacitance from the generators' geometry and the kit's sheet and cut values, and the program bench compares the estimate with the extracted 4x8 path.
     - ``unbuilt:sizer:efuse_otp_4x8``, ``unbuilt:sizer:efuse_otp_8x8``, ``unbuilt:bench:program``
   * - DR-14
     - The program row replaced the rsil instance, heads included, by 200 ohm and kept the 30 ohm of extracted head contacts, and the read current row's 50 ohm link became about 80 ohm.
     - medium
     - A link of X ohm is X ohm between its two terminals. The benches replace the link instance itself by X. Extracted rsil instances run with postsim=1.
     - ``tests/test_read_path.py``, ``test_rewritten_link_measures_its_value`` (50 and 2000 ohm, within 1%, on the schematic column), ``test_extracted_link_measures_its_value`` (the same on the extracted column) and ``test_postsim_links_are_set_below_their_heads`` (a link set 30 ohm below its value where Magic's head contacts are extracted); ``efuse_otp:spec:program_current*`` for the extracted netlists
   * - DR-15
     - A WWL gates 2C program NMOS, 2.9 pF with 8 columns, while the plan said 1.5 pF for 4x8, and a column slice hangs one cell.
     - low
     - The load is 2C gates, and the slice's WWL carries the gate load of the other C - 1 cells.
     - ``unbuilt:cell:wl_driver``, ``efuse_otp:spec:recovery*``
   * - DR-16
     - The area budget used the 200/80 um program point, which misses the program row.
     - low
     - The area is stated at the chosen program point, and the sizer's reported area decides the stretch row.
     - ``unbuilt:sizer:efuse_otp_4x8``, the area stretch row
