Design review
=============

The plan was reviewed before any circuit existed, and a second reading of the plan against
the specification added three cases later. The table keeps each failing case, how severe it
was, the fix, and the test or run that covers it now. Where nothing covers a case yet, the
reason is given and the case stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A read stack gated from QB reads a fresh 0 far too slowly at ss, because QB of a
       freshly written 0 settles over microseconds.
     - blocks checkerboard
     - The read stack is gated from Q, which is driven in both states. The stored bit is QB.
     - The checkerboard reads every word in the cycle after its write. The read_window
       bench reads its 0 one cycle after the write.
   * - 2
     - Park left on in the low phase of a read empties every precharged read bitline.
     - blocks checkerboard
     - ``pre = re_q & clk`` and ``park = !re_q``.
     - The checkerboard's 1s. The control's own assertion bench is not built yet.
   * - 3
     - A short clock lets the strobe land after the next rising edge.
     - risks checkerboard, read_access
     - 100 ns clock at 50% duty in every bench.
     - The checkerboard prints ``strobe_to_edge_ns``, the smallest margin over all reads.
   * - 4
     - pfet_01v8 is below threshold at 0.72 V, so pfet pull-ups in the periphery are slow.
     - blocks checkerboard at ss
     - Fast pull-ups are nfets from vddh or pfet_01v8_lvt.
     - Block benches at ss and fs. The crossing runs are not done yet.
   * - 5
     - The kit's sf and fs are the reverse of the first plan's, so the level shifter's
       worst case sat at no corner.
     - blocks checkerboard at the true worst skew
     - fs is taken at 0 C and sf at 70 C, and the shifter is sized at fs, 0 C.
     - The level_shifter bench at fs. The checkerboard at fs and sf runs in CI.
   * - 6
     - A strobe starved by a fixed bias does not follow the read-0 time over corners.
     - blocks read_access, checkerboard at ss
     - The delay line's pull-down is a replica of the read stack.
     - The checkerboard's ``read0_ratio`` and ``read0_to_strobe_ns`` at every corner, and
       read_access at ss after trim.
   * - 7
     - A bias leg on vdd costs twice the hold limit, and a switched one makes the first read
       after standby untrimmed.
     - risks hold_leakage, read_access
     - ibias is sunk through nfets only and always flows. The delay line draws no vdd
       current in standby.
     - hold_leakage prints ``i_bias_ua`` apart from the vdd current. The checkerboard starts
       after 1 us of standby and prints ``first_strobe_pct``.
   * - 8
     - Leakage read before a freshly written 1 has settled.
     - risks hold_leakage
     - At least 3 us of standby and two windows that agree within 0.05 nA.
     - hold_leakage prints both windows of each state and fails when they disagree.
   * - 9
     - With QB low the header is on, so a stored 0 leaks like a same-sized 8T cell.
     - stretch row out of reach
     - None. The leakage budget is taken from the stored-0 state.
     - hold_leakage prints ``ratio_8t``. The stretch row stays listed as unmet.
   * - 10
     - A trim step with the hd control and a long checkerboard exceed the CPU budget.
     - risks CI time
     - The trim slice holds no hd control and is driven through XSPICE bridges.
     - Every macro bench prints ``cpu_s``, and the README records each bench's CPU time.
   * - 11
     - Empty results pass: a failed trim, a sweep that starts on the wrong branch, a measure
       that keeps an old value.
     - risks a false pass
     - A raised ``fail`` fails every bench that uses the code, flips are read from levels at
       fixed times, and a missing measure prints a failing value.
     - The tests of the measurement scripts: a stuck cell and a strobe held low fail, and so
       do a garbled or missing input and a search that never reports.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Repeated writes of 0 hold blb low, so an unselected cell's off access nfet drains a
       held 1 harder than with blb parked at vdd.
     - risks hold_snm, checkerboard
     - The hold margin of a held 1 is taken with blb at ground as well as at vdd, and the
       smaller is reported.
     - hold_snm measures the four cases (each state, its bitline parked or pulled low).
   * - 13
     - A fresh 0 read in the next cycle at sf, 0 C: Q rises through two slow pfets in series.
     - risks checkerboard at sf cold
     - The word line swings to vddh, so the write pulls QB fully low and Q fully high through
       the access nfet, not through the pfets.
     - The checkerboard's write-then-read at sf (70 C) in CI. The read_window bench on the
       schematic, run once outside CI at sf, 0 C, 0.72 V with the models of the sf corner,
       read the 0 written in the cycle before in 1.71 ns, with the leakage case still
       untripped after 4 us. The other crossing runs are not done yet
       and stand in the pending list.
   * - 14
     - A clock stopped after a write keeps a word line on, and one stopped high after a read
       keeps the precharge on, so the macro never reaches standby.
     - blocks hold_leakage in use
     - Standby is entered by one clock cycle with we and re low before the clock stops low.
     - hold_leakage enters each state by that idle cycle, once after a read and once after
       a write.

Findings on the first landed macro
----------------------------------

The first landed macro was read as a whole, netlists, benches and the logs of a clean-clone
sign-off run, and its standby was measured with every supply integrated. A further reading of
the repairs for faults at mode changes added rows 20 to 23.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Standby was counted in part. At ff, 70 C, 0.88 V the macro drew 89 nA from vdd, 1.3
       to 1.6 uA from vddh and 0.5 uA of ibias, so the row's figure was about 4% of the
       standby current.
     - misleads every user of the macro
     - ibias stops in standby. The delay line's detector node has a reset of its own from
       the inverse of start. Off devices at vddh in the word-line drivers, write-driver
       selects, level shifters and delay line are long or stacked.
     - hold_leakage prints the vdd, vddh and ibias current a bit and the power a bit in
       both states. standby_split gives the vddh split block by block.
   * - 16
     - No run showed the strobe against the read-0 under mismatch.
     - risks checkerboard in silicon
     - read_window holds the delay line and a latch on each column, and reads a 0 and a 1
       at each code the search can return. It found read-0s latched as 1 at ss, and the read
       stack and its replica were widened to 1.68 um with a second fixed ramp unit.
     - read_window, 20 samples at every corner, prints the margin and the latched value
       per code, and its ratio fails in any sample where a code latches a read wrong.
   * - 17
     - CI took 187 CPU-minutes, about 95 minutes on a 2-core machine.
     - blocks every later landing
     - One 67-cycle checkerboard run, KLU with device bypass, forced time points only through
       the reads, a 1 us leakage wait in read_window, and as many sign-off jobs as cores and
       memory allow.
     - The CPU time that every macro bench prints, and the total that ``.ci/run`` prints.
   * - 18
     - The leakage figures at tt were set by gmin. The QSRAM and 8T cells read 2.49298 and
       2.49294 pA.
     - misleads the tt figure and the 8T ratio
     - The macro's standby runs with gmin and abstol at 1e-16, the cell comparison at 1e-18
       and again at 1e-19 with 2 ms of settling. Both settling tests are relative (5%).
     - hold_leakage prints the cell current by state and path, and how far it moved for the
       tenfold lower gmin.
   * - 19
     - Trapezoidal integration rang on the latch nodes, and a 5 ns step skipped the strobe
       edge at ss.
     - risks every timing figure
     - Gear integration, and time points every 2 ns through the first 15 ns of each read.
     - checkerboard_fine (0.1 ns) at ss and ff, run once outside CI and recorded in the
       README.
   * - 20
     - With ibias off in standby only the ibias mirror pulled the detector node down, so the
       strobe could stay high after the last read.
     - blocks reads after wake-up
     - The detector reset of row 15, and a 200 fF bias line in every bench.
     - The checkerboard's first read after an ibias-off standby, at every corner.
   * - 21
     - After done the trim search leaves the trim pins at the last code swept, and the
       benches apply the reported code as fixed sources.
     - fails read access in the system
     - From the edge that asserts done the trim pins carry the code kept.
     - The trim step of every macro bench reads the pins' levels on the slice after done and
       fails when they differ from the reported code, which the macro run then applies. The
       logic bench checks the pins against the kept code at done and for 32 cycles after, in
       every case.
   * - 22
     - The mirror's discharge fades over milliseconds, after which picoamps decide whether
       the strobe drifts up.
     - risks dout retention
     - The detector reset of row 15.
     - standby_strobe, 3 ms with ibias at 0 A and gmin 1e-18, at ff, 70 C and ss, 0 C.
   * - 23
     - An 80-cycle checkerboard and the trim step still exceeded 15 CPU-minutes a corner.
     - blocks the landing
     - The cost of a cycle was measured with the new settings first, and the sequence was
       cut to 67 cycles that keep every case.
     - The CPU times of the clean-clone runs: 13.0 to 14.4 minutes a corner, trim step
       included, and 133 CPU-minutes for the whole of CI in the first, 13.8 to 15.6 and 143
       in the second, and 10.5 to 12.0 and 132 in the third, with the model and the flow.

Findings on the landed specification
------------------------------------

The landed macro was read again as a whole, against a clean-clone sign-off run and one-off runs
of its benches at other corners, seeds and settings, and six findings were taken into the next
round of work. Each is listed with the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - write_margin held the word line at vddh and counted a flip where q passed qb with the
       line on. The boosted access devices pin both nodes to the bitlines, so the figure was
       where the bitlines cross, vdd/2 less a step, whatever the latch.
     - the row is not shown
     - The bitline sweep is judged after the write: a write pulse of the macro's width from the
       word-line driver, the line down and the bitlines back at vdd, 1 ms of settling, and the
       state read from node levels, by bisection in each sample. The DC figure and the margin
       with the word line at vdd are printed beside it.
     - write_margin, 30 samples at every corner. The settle was shown long enough by runs at
       100 us, 1 ms and 5 ms, and every trial compares its state at 250 us and 1 ms. The
       known-answer test with stronger pull-ups was a listed miss with the former header,
       because the pinned nodes decide on the bitlines, and passes with the pair of headers
       (393.75 against 368.75 mV at tt).
   * - 25
     - read_energy counted vdd, vddh and ibias, and not what the clock and the input sources
       deliver.
     - the row's figure is low
     - Every input is counted as what its driver draws to charge the pin, and printed apart.
     - read_energy at tt, which prints each supply, the clock and the other inputs.
   * - 26
     - Loads typed into trim_slice, read_window, model_blocks and the block benches could go
       stale with the cell, and the strobe and rd_start wires assumed a 60 um array.
     - misleads the model and the thinnest margin
     - benches/loads.py finds one column's load on every line by charge over swing on the
       extracted column at the bench's corner, and one latch's strobe load, and takes the wire
       across the array from the column's extracted word-line wire and its drawn width. Each
       bench multiplies them by the blocks it leaves out.
     - Every macro bench, the model bench, read_window and the block benches. At tt the typed
       read word-line load (43 fF for 15 columns) matched the computed one (42.9 fF); the write
       word line was typed heavier (46 against 33 fF) and the strobe lighter (92 to 110 fF
       against 115 fF with the new latch's own load higher still).
   * - 27
     - The end of a write and the level shifter were run only without mismatch.
     - risks a write or dout in silicon
     - None needed: both hold.
     - end_of_write, 20 samples at every corner (``make end-of-write``): every write kept,
       the closest a just-written 0 pulled back to 456 mV at sf. level_shifter_mismatch, 30
       samples at fs, 0 C and sf, 70 C: every sample switched, the slowest fall 2.47 ns. Both
       were rerun on the circuits of cab68ff with the same figures.
   * - 28
     - Retention was the periphery's: the cells took 1.4% of the macro's vdd standby current.
     - the macro's purpose
     - A deep-sleep mode: the periphery on switched rails (an nfet switch on vdd, pfet switches
       on vddh), held at vss while asleep, word lines held low and bitlines held at vdd from
       always-on drivers, read bitlines parked, dout clamped, and the control cut off with its
       outputs isolated until the first clock edge after waking.
     - hold_leakage (deep_sleep_current at ff, printed at tt), wake_up at ss, the checkerboard
       through a deep sleep at every corner, read_access's switch_growth_pct at ss,
       dout_clamp at every corner with its planted fault, and sleep_split by block.
   * - 29
     - The delay line's single replica read stack was as mismatched as a cell, and one a macro
       sets the strobe for all 256 cells. In 220 samples at ss the strobe spread with a sigma
       of 1.31 ns of its 8.5 ns, uncorrelated with the read-0 time.
     - yield at ss
     - Eight separate replica stacks in parallel, with the ramp load, precharge and trim
       switches scaled with them.
     - read_window prints each sample's margin and strobe, ``read_window_stats`` the mean and
       sigma per corner and code in CI (strobe sigma 0.42 ns at ss and code 3 in the clean-clone
       run of cab68ff), and ``make read-window-tail`` the estimate at the worst of 256 cells
       against a strobe drawn 4.5 sigma early: 1.883 ns at code 3 over 200 samples at ss, before
       the latch's setup of 1.70 ns.

Findings on the deep-sleep macro
--------------------------------

The macro with deep sleep was read again against its clean-clone sign-off run of cab68ff and
one-off runs of its retention benches held for milliseconds. Five findings followed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The cut-off cut nothing: the header (0.84/0.15) supplied all the cell leaked with QB 0.3
       mV below vdd, so the QSRAM cell and the same cell without a header drew the same in
       both states (4.64 pA at ff, 0.106 pA at tt).
     - the technique the macro exists for
     - Two pfet_01v8 of 0.84/0.25 in series, chosen from a sweep of 21 sizes (``make
       header-sweep``). The rail and QB settle 0.14 V lower at tt, which saves the drain-bias
       share of the off pull-down's current. No size saves 1.5 times, since the off pull-down
       on QB and the access device on Q carry the rest, so the row is pending with three
       recorded attempts.
     - hold_leakage's cell comparison by state and path at tt and ff (``cutoff_vs_8t``,
       QB's and the rail's level); the checkerboard's read-0 margin of the reads just after
       a write, at every corner; hold_snm and write_margin at every corner.
   * - 31
     - The committed model package had drifted from the circuit, and CI judged only a package
       built afresh by its own bench.
     - the model view is wrong
     - The package is regenerated with ``make model-data``, and the model bench also evaluates
       the committed package at the corner's process, supply and temperature against the same
       transistor run.
     - The model bench at every corner, its own row ``model_committed`` beside
       ``model_agreement``; ``make model-tables`` prints the datasheet's tables from the
       committed package.
   * - 32
     - Standby and deep-sleep figures were read 2 to 4 us into each mode, before the
       periphery's stacked nodes and the cells had settled at tt.
     - misleads every retention figure at tt
     - Each state is written and taken into standby, then held still from those node levels
       for 1 ms of light standby and 2 ms of deep sleep with a 5 us largest step, read in two
       windows 0.5 ms apart that must agree. The cell comparison holds its cells 200 ms.
     - hold_leakage at tt and ff, each supply, both states, and the switched rails' share.
   * - 33
     - The wake-up time was the bench's own first edge, 100 ns after sleep fell.
     - misstates the wake-up
     - Four wakes in one run, 100, 20, 5 and 2 ns before the first edge; the shortest that
       reads right and strobes within 10% of the later reads, every longer one passing too.
     - wake_up at ss and ff (``wake_up_time``).
   * - 34
     - CI took 172.9 CPU-minutes against 150, and the checkerboard more than 15 a corner.
     - blocks landings on a small machine
     - Every bench prints ngspice's iterations and time points beside its CPU time; the read
       access bench leaves out its run with the switches shorted when the switched macro has
       already failed; the wake-up search and the retention holds take one or two runs, not
       one a case. The budget is still missed and stays in ``signoff/pending``.
     - The clean-clone run's CPU time and counts, in the README's run-time table.
   * - 35
     - hd cells without junctions or wiring, pins counted as source voltage times current;
       counted as drawn and as drivers pay, a read took 4.55 pJ.
     - misses read energy
     - Data registers clock-gated by we; write gates on a write-only clock.
     - read_energy, tt.
