Kalvault
========

Kalvault is a 16-word by 16-bit quasi-static SRAM macro on SKY130 for an always-on retention
domain. Its 9T cell feeds the pull-ups of its latch through a pfet header (two devices in series)
gated from the stored node QB, so a cell holding 1 cuts off its own supply. Reads are single-ended on a read bitline,
and the strobe that latches them comes from a delay line whose pull-down is eight replicas of the
cell's read stack, set by a 3-bit trim code. The array and its periphery run from vdd (0.72 to
0.88 V), the control logic and the data outputs from vddh (1.8 V). In deep sleep, raised on the
`sleep` pin from standby, power switches cut the periphery off both supplies while the cells keep
vdd. The datasheet, `doc/datasheet.rst`, gives every figure, the modes and their sequences.

```
 clk we re addr[3:0] din[15:0]                trim[2:0]   ibias
   |                                              |          |
 +-v--------------------------+  rd_start  +------v----------v----+
 | kalvault_ctrl (hd cells,   |----------->| strobe_delay         |--strobe--+
 | 1.8 V): registers, decoder,|            | 8 replica read       |          |
 | clock-phase gating         |            | stacks, trimmed load |          |
 +--+------------+---------+--+            +----------------------+          |
    | wsel/rsel  | w0/w1   | pre, park                                       |
 +--v-------+ +--v-------+ |   +----------------------------------------+    |
 | 16 word- | | 16 write | +-->| array: 16 drawn columns of 16          |    |
 | line     |-| drivers  |---->| qsram_cell, read-bitline precharge and |    |
 | drivers  | +----------+     | park                                   |    |
 +----^-----+      ^           +-------------------+--------------------+    |
      | isolate    |                               | rbl[15:0]               |
 +----+------------+----+                 +--------v--------+                |
 | sleep_control, power |  sleep          | 16 sense_latch  |<---------------+
 | switches: vdd_sw,    |<------          +--------+--------+
 | vddh_sw, vddh_ctrl   |                 +--------v--------+
 +----------------------+                 | 16 level_shifter|--> dout[15:0] (1.8 V)
                                          +-----------------+
```

Results
-------

The column (16 cells, the precharge and the park device) is drawn, and every macro bench, the
model bench and the read_window bench simulate Magic's extraction of it in all 16 places.
Everything else is schematic, simulated in ngspice on the kit's models. "Extracted" below means
the macro with its extracted column. Every net inside the control carries an estimated wire, the
length that the Liberty's default wire-load table gives for its fanout at the stock flow's
capacitance per um of met1, written into the control's netlist by `scripts/spice_netlist.py`.
read_energy alone also takes the control's sky130_fd_sc_hd cells as the kit draws them, extracted
by Magic with their junction areas and wiring (`scripts/drawn_cells.py`). The other macro benches
use the kit's SPICE netlists of the cells. Unless a table says otherwise, the figures come from
`.ci/run` on a clean clone of commit be21f67, run with an empty HOME, which exited 0 in 49 minutes
and 253.7 CPU-minutes on 8 cores. The column ended SIGNOFF PASS. The macro ended SIGNOFF OPEN, not
signed off: every row was met except the project's own row against the 8T cell (`cutoff_vs_8t`),
which is on the pending list with three recorded attempts. The commits after be21f67 change only
records.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| Checkerboard and inverse through a deep sleep, bit errors after trim | 0 | 0 at every corner | tt, ss, ff, fs, sf | extracted |
| Read access time after trim | at most 25 ns | 11.34 ns | ss | extracted |
| Read-window ratio, 20 mismatch samples a corner | at least 10 | 258 (leakage never tripped in 1 us) | ss, sample 15 | extracted |
| Write margin judged after the write, mean minus 3 sigma of 30 samples | at least 60 mV | 319.5 mV | fs | schematic cell |
| Hold margin at 0.72 V, mean minus 3 sigma of 30 samples | at least 15 mV | 163.7 mV | sf | schematic cell |
| Hold leakage per bit, vdd, larger state | at most 2 nA | 0.758 nA | ff | extracted |
| Read energy per 16-bit access, supplies, ibias, clock and inputs, 10 fF on each dout | at most 3.5 pJ | 3.24 pJ | tt | extracted, the control's cells as drawn |
| Hold margin at least 40 mV (stretch) | at least 40 mV | 163.7 mV | sf | schematic cell |
| Leakage against a same-sized 8T cell (stretch) | at least 2 | 1.00, missed | tt | schematic cells |
| Model against transistor read access, worst of codes 0, 3 and 7 | at most 15% | 9.35% | fs | model against extracted |
| Trim search bench around the model, failed checks | 0 | 0 of 21 cases | Icarus | model |
| Reset test, outputs unknown after reset | 0 | 0 | Icarus | RTL |
| Stock OpenROAD flow on the logic, routing violations | 0 | 0 | sky130_fd_sc_hd | routed logic |
| Flow, worst setup slack, slow and fast Liberty, 5% derate | at least 0 | 26.80 ns | slow | routed logic, extracted wires |
| Flow, worst hold slack, slow and fast Liberty, 5% derate | at least 0 | 0.104 ns | fast | routed logic, extracted wires |

The project's own rows, in `signoff/kalvault.toml`:

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| Light-standby vdd current a bit, larger state | at most 1.0 nA | 0.758 nA | ff | extracted |
| Deep-sleep current a bit, vdd, vddh and ibias together, larger state, settled | at most 20 pA | 6.48 pA | ff | extracted |
| Cut-off state's cell current, a same-sized 8T cell's over it | at least 1.5 | 1.045, missed, pending | tt | schematic cells |
| Wake-up, sleep falling to the first rising edge whose read is right | at most 1 us | 5 ns (2 ns fails) | ss and ff | extracted |
| Committed model package against transistor read access, worst of codes 0, 3 and 7 | at most 15% | 9.35% | fs | committed model against extracted |
| Read access growth from the deep-sleep switches | at most 5% | 1.53% | ss | extracted |
| Sense latch, strobe to q, driving a level shifter | at most 2 ns | 1.58 ns | ss, worst of five corners | schematic |
| Level shifter, falling dout | at most 3 ns | 1.20 ns | ss, worst of five corners | schematic |
| Output path, 16 latches and shifters, vdd current in light standby | at most 230 nA | 190.4 nA | ff | schematic |
| dout in deep sleep, a shifter that held 1 | at most 50 mV | 0.013 mV | ff, worst of five corners | schematic |
| Column alone: RBL capacitance with its wire | at most 25 fF | 24.14 fF | fs | extracted column |
| Column alone: precharge restore to 0.95 vdd | at most 20 ns | 0.29 ns | ff | extracted column |

The last two rows are the column's own configuration, `signoff/column.toml`, with its DRC in
KLayout and Magic and its LVS in netgen.

Every planted fault was caught in the same run: the latch's slave pfet at minimum length (output
path standby 1383 nA at ff), the dout clamp left out (303 mV on dout in deep sleep at ss), the
replica read stacks at minimum width (read access failed at ss) and the trim centre rounded up (11
failed checks of 21 cases). The stretch row against the 8T cell and the own row on the cut-off
state cannot be met, and the reason is in "Modes" below. `signoff/pending` lists that own row,
the CPU time of CI and the checkerboard's CPU time a corner (see "Run time").

### Modes

Current a bit is the macro's supply current over 256 bits (hold_leakage at ff and tt,
read_energy at tt and ff, extracted). Active is a read every 100 ns cycle with 10 fF on each
dout, its energy over the cycle time and supply. For light standby and deep sleep, hold_leakage
writes every word, stops the clock and ibias, and 1 us into standby hands every node's level to a
run in which every input is still: 1 ms of light standby, then 2 ms of deep sleep. Each figure is
the mean over the last 0.1 ms of its mode and agreed with the mean half a millisecond earlier
within 0.2% at ff and in light standby at tt, and within 1.3% in deep sleep at tt.

| Mode | Corner | State | vdd | vddh | ibias | Clock and inputs |
|---|---|---|---|---|---|---|
| Active, a read every cycle | ff, 70 C, 0.88 V | every dout toggling | 87.6 nA | 40.8 nA | 1.95 nA | 0.353 pJ a read |
| Active, a read every cycle | tt, 27 C, 0.8 V | every dout toggling | 49.4 nA | 38.9 nA | 1.95 nA | 0.345 pJ a read |
| Light standby | ff, 70 C, 0.88 V | all 0s | 0.758 nA | 0.021 nA | 0 | 0 |
| Light standby | ff, 70 C, 0.88 V | all 1s | 0.336 nA | 0.123 nA | 0 | 0 |
| Light standby | tt, 27 C, 0.8 V | all 0s | 4.67 pA | 1.78 pA | 0 | 0 |
| Light standby | tt, 27 C, 0.8 V | all 1s | 1.85 pA | 2.42 pA | 0 | 0 |
| Deep sleep | ff, 70 C, 0.88 V | all 0s | 6.16 pA | 0.319 pA | 0 | 0 |
| Deep sleep | ff, 70 C, 0.88 V | all 1s | 5.99 pA | 0.319 pA | 0 | 0 |
| Deep sleep | tt, 27 C, 0.8 V | all 0s | 0.139 pA | 0.023 pA | 0 | 0 |
| Deep sleep | tt, 27 C, 0.8 V | all 1s | 0.112 pA | 0.023 pA | 0 | 0 |

The cells alone draw 4.45 to 4.64 pA at ff and 0.101 to 0.106 pA at tt (hold_leakage's cell
comparison, schematic cells, held 200 ms), so in deep sleep the cells are most of what remains:
the periphery adds about 1.8 pA a bit at ff and 0.06 pA at tt. In light standby the periphery on
the switched vdd (sense latches, level shifters, delay line) takes 752 of the 758 pA a bit at ff
and 4.54 of the 4.67 pA at tt, from the switches' own drain currents in the same runs. Left on,
ibias adds its 0.5 uA in any mode, 1.95 nA a bit.

The cell's header, two pfets of 0.84/0.25 in series gated from QB, was chosen from `make
header-sweep` (21 sizes, schematic cells). With QB high it cuts off once the rail has dropped by
0.14 V at tt, so the cell draws 1.045 times less than a same-sized 8T cell at tt (1.043 at ff).
No size reaches the 1.5 of the project's own row, since the lower rail saves only the drain-bias
share of the off pull-down on QB and at ff the access device on Q carries almost half of the
current; the row stays in `signoff/pending` with the three attempts recorded in
`doc/failures.rst`. The datasheet has the sweep's plot.

Entering and leaving each mode:

| Mode | Enter | Leave | Kept |
|---|---|---|---|
| Light standby | one cycle with we and re low, then clk stopped low; ibias may stop | restore ibias 400 ns before the first rising edge | every word, dout |
| Deep sleep | from light standby, raise `sleep`; ibias may stop | lower `sleep` at least 20 ns (5 ns shown), and restore ibias 400 ns, before the first rising edge | every word; dout clamped low |

wake_up (extracted) wakes the macro four times in one run, lowering `sleep` 100, 20, 5 and 2 ns
before the first rising edge after a deep sleep with ibias stopped, which returns 400 ns before
that edge as after any standby. Each wake reads three words, and a wake passes when every read is
right and the first strobes within 10% of the last. The shortest delay that passed, with every
longer one passing too, is the wake-up time:

| Corner | 100 ns | 20 ns | 5 ns | 2 ns | Wake-up time | Rails back within 1% (vdd_sw, vddh_sw, vddh_ctrl) |
|---|---|---|---|---|---|---|
| ss, 0 C, 0.72 V | right, 0.30% | right, 0.30% | right, 0.30% | first read wrong | 5 ns | 5.8, 3.3, 4.1 ns |
| ff, 70 C, 0.88 V | right, 0.13% | right, 0.10% | right, 0.08% | first read wrong | 5 ns | 6.0, 3.0, 3.8 ns |

At 2 ns the control's rail is still near 0 V when the edge comes, so the read command is lost.
The wake-up time is from schematic periphery without mismatch, so the pins table asks for 20 ns.

### Checkerboard

The checkerboard writes the pattern, reads one word, then holds 1 us of light standby and a deep
sleep of 1 us with ibias stopped through both. It reads every word back, the first compared with
the last, and then writes each word's inverse and reads it in the next cycle. Errors count every
bit read wrong over 33 reads, every dout bit that changed over the standby, and every dout bit
not clamped low in deep sleep.

| Corner | Trim code | Errors | Strobe after RWL | Strobe over read-0 time | Read-0 to strobe, reads after a write | Read-0 to strobe, other reads | Strobe to next edge | First read after deep sleep | CPU time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 0 | 2.08 ns | 3.96 | 1.56 ns | 1.54 ns | 47.4 ns | 0.40% | 20.1 min |
| ss | 3 | 0 | 9.73 ns | 3.11 | 6.60 ns | 6.61 ns | 39.7 ns | 0.32% | 22.4 min |
| ff | 3 | 0 | 1.23 ns | 3.69 | 0.89 ns | 0.89 ns | 48.3 ns | 0.20% | 19.0 min |
| fs | 3 | 0 | 6.28 ns | 5.31 | 5.08 ns | 5.10 ns | 43.3 ns | 0.36% | 20.4 min |
| sf | 3 | 0 | 2.42 ns | 3.49 | 1.70 ns | 1.71 ns | 47.1 ns | 0.05% | 21.0 min |

The trim search passed every code at every corner's process, so it kept code 3, the centre of
0 to 7. The strobe's ratio to the read-0 time is the smallest over all reads. The reads in the
cycle after a write of the inverse are shown apart, since after a write of 0 Q rises through the
two header devices and a pull-up in series: their margin is within 0.03 ns of the other reads'
at every corner.

### Read-0 against the strobe under mismatch

read_window reads a fresh 0 and a 1 on two extracted columns at each code the trim search can
return (3 to 7), with its own delay line and latches, in 20 fixed-seed mismatch samples at each
corner. Every sample latched right at every code. At code 3, from `benches/read_window_stats.py`
in the same run:

| Corner | Ratio, worst sample | Margin mean | Margin sigma | Least margin | Strobe sigma | Read-0 time mean and sigma |
|---|---|---|---|---|---|---|
| tt | 1984 | 0.997 ns | 0.031 ns | 0.935 ns | 0.029 ns | 0.491, 0.012 ns |
| ss | 258 | 5.764 ns | 0.804 ns | 4.312 ns | 0.565 ns | 3.046, 0.498 ns |
| ff | 3180 | 0.416 ns | 0.010 ns | 0.398 ns | 0.008 ns | 0.308, 0.004 ns |
| fs | 616 | 4.288 ns | 0.423 ns | 3.405 ns | 0.305 ns | 1.240, 0.236 ns |
| sf | 1400 | 1.186 ns | 0.051 ns | 1.106 ns | 0.046 ns | 0.672, 0.028 ns |

The margin is taken from the sense stage's output at vdd/2, and the strobe's own spread is the
delay line's. The leakage case never tripped within its 1 us wait, so each ratio is a lower
bound. With one replica read stack the strobe spread 1.31 ns at ss, as much as a cell (design
review, row 29). The eight separate stacks in the delay line brought it to 0.42 ns in the run of
cab68ff. In this run it is 0.57 ns over the same 20 seeds. The delay line did not change, and
why its spread grew with the new cell has not been traced.

`make read-window-tail` (outside CI, run on the circuits of cab68ff with the former header and not
rerun) runs read_window at ss in 200 samples on seed 3, apart from
sign-off's, and estimates the margin between the slowest of 256 read-0 times and a strobe drawn
4.5 sigma early. The read-0 time is fitted as log-normal to the first read of both columns in
every sample and taken at the quantile 1 - 1/256, and the strobe delay as normal. All 200
samples latched right at every code, the worst ratio was 213 (extracted column), and the fit
gave:

| Code | Strobe 4.5 sigma early | Slowest of 256 read-0 times | Margin |
|---|---|---|---|
| 3 | 6.446 ns | 4.563 ns | 1.883 ns |
| 4 | 6.852 ns | 4.563 ns | 2.289 ns |
| 5 | 7.506 ns | 4.563 ns | 2.943 ns |
| 6 | 8.028 ns | 4.563 ns | 3.465 ns |
| 7 | 8.663 ns | 4.563 ns | 4.100 ns |

The read-0 median was 2.881 ns with a log-sigma of 0.173, and the strobe at code 3 had a mean of
8.935 ns and a sigma of 0.553 ns. The margin is positive at every code the search can return. It
is taken from the sense stage's output, before the latch's setup, which the model's block deck
puts at 1.70 ns at ss, so at code 3 about 0.19 ns is left in that tail.

### Write margin

write_margin sweeps both bitlines (the low one at Vn, the high one at vdd - Vn) and judges the
cell after the write: a write pulse of the macro's width with the word-line driver's edges, the
word line down and both bitlines back at vdd, 1 ms of settling, then the state read from the
node levels, by bisection in each of 30 samples. The DC figure and the margin with the word line
at vdd are printed beside it and judged by nothing.

| Corner | After the write, mean minus 3 sigma | mean |
|---|---|---|
| tt | 366.5 mV | 388.3 mV |
| ss | 327.3 mV | 347.4 mV |
| ff | 407.8 mV | 429.2 mV |
| fs | 319.5 mV | 347.6 mV |
| sf | 325.0 mV | 348.2 mV |

With the word line at vddh the access devices pin both nodes to the bitlines, so the cell
decides on their difference once the line falls. The measurement's known-answer test
(`tests/test_write_margin_cell.py`, in `make test`), a copy of the cell with ten times the width
of both header devices and both pull-ups, must give a margin at least 10 mV smaller. With the
former single header it did not (387.5 against 390.6 mV at tt) and was a listed miss; with the
pair of headers it reads 368.75 against 393.75 mV and passes. With the word line at vdd the margin
falls as it should, and at ss the cell cannot be written at all that way, which is why its write
word line is boosted.

### Retention voltage

`make retention` (outside CI, schematic cell, run on the former single header and not rerun)
finds, at each corner's process and temperature,
the lowest vdd on a 10 mV grid at which hold_snm's mean minus 3 sigma of 30 samples is at least
15 mV in both states.

| Corner | Retention voltage | Held 1, mean minus 3 sigma | Held 0, mean minus 3 sigma |
|---|---|---|---|
| tt, 27 C | 230 mV | 16.4 mV | 23.1 mV |
| ss, 0 C | 250 mV | 17.0 mV | 24.5 mV |
| ff, 70 C | 200 mV | 15.6 mV | 21.7 mV |
| fs, 0 C | 140 mV | 16.3 mV | 23.6 mV |
| sf, 70 C | 350 mV | 19.7 mV | 24.5 mV |

The worst is 350 mV, at sf. At ff, 70 C one cell then draws 3.17 pA in either state, against
4.64 pA at 0.88 V, and 2.82 pA at ff's own 200 mV (cell_hold, schematic cell, gmin 1e-18).
No macro bench was run with vdd lowered in deep sleep, so the periphery's share at that supply
is not shown.

Crossing runs
-------------

Each block's shortest bench, run once outside CI at the crossings of the ranges (`make
crossings`, schematic, without mismatch), on the circuits of cab68ff, with the former single
header, and not rerun. The crossings are ss at
70 C, ff at 0 C and 0.88 V, ff at 70 C and 0.72 V, sf at 0 C, fs at 70 C, ss devices with low
resistors and capacitors, and ff devices with high ones, all with vddh at 1.8 V.

| Block | Figure | Budget | Worst crossing | Met |
|---|---|---|---|---|
| wordline_driver | RWL rise 10 to 90% | 1 ns | 0.55 ns, sf at 0 C | yes |
| write_driver | bitline fall, cell written | 2 ns | 0.15 ns, ss at 70 C | yes |
| sense_latch | strobe to q, driving a level shifter | 2 ns | 1.68 ns, sf at 0 C | yes |
| level_shifter | falling output | 3 ns | 1.20 ns, ss with low RC | yes |
| level_shifter | energy a toggle | 60 fJ | 34.2 fJ, fs at 70 C | yes |
| strobe_delay | first read against later reads | 10% | 0.46%, ss with low RC | yes |
| qsram_cell | write margin judged after the write | 60 mV | 343.1 mV, sf at 0 C | yes |
| qsram_cell | hold margin | 15 mV | 210 mV, sf at 0 C | yes |
| column, read path | read-0 latched at codes 3 to 7, smallest margin at code 3 | latched | 0.44 ns, ff at 0 C | yes |
| column, read path | read-window ratio | 10 | 348, ss with low RC | yes |

Every block kept working at every crossing, and the output path meets both of its budgets there
as at the corners. The sense latch held q within 42 mV of its rails at every crossing.

Layout
------

`layout/column.py` draws the column with klayout.db under ordinary logic rules. Cells are
mirrored in pairs so that neighbours share the bitline and supply contacts, the 16 read stacks
are identical, and the precharge and park devices sit at the foot with two tap rows in between.
Word lines, pre and park run the full width on metal 1, and bl, blb, rbl, vdd and vss run on
metal 2. `signoff run signoff/column.toml` holds it to zero DRC errors in KLayout's deck and
Magic's full rules, an LVS match in netgen, and its two rows.

| Figure | Value |
|---|---|
| Column | 6.755 um by 41.225 um, 278.5 um2 |
| Area a bit, column | 17.4 um2 |
| Cell pitch | 6.755 um by 2.24 um, 15.1 um2 for 10 transistors (the header is two in series) |
| RBL capacitance, extracted | 20.8 fF (sf) to 24.14 fF (fs) |
| Precharge restore, extracted | 0.19 ns (sf) to 0.29 ns (ff) |

![Foot and lower rows of the column](doc/column_layout.png)

The picture is made by `make layout-picture` (`layout/column_png.py`).

Usage
-----

Kalvault needs `signoff`, the project's sign-off command, which is installed on the machines
this project runs on and is not part of this repository. Only a `signoff run` whose last line
is SIGNOFF PASS is signed off. It also needs ngspice, Yosys, Icarus Verilog, Magic (which
extracts the control's cells from the kit's layouts), KLayout's Python module, OpenROAD with the
OpenROAD flow scripts (under `$FLOW_HOME`, by default `/opt/orfs/flow`) and the SKY130 kit under
`$PDK_ROOT`. `make plots` installs matplotlib.

On a fresh machine, the tests and the main job (the trim step and the checkerboard at tt) are:

```
make setup test
make checkerboard
```

`make checkerboard` takes about 19 CPU-minutes and prints its figures at the end. Its progress
(the trim step, the macro run, each with its CPU time) goes to
`build/signoff/kalvault.sim.checkerboard/spec/checkerboard/tt/command.log` as it runs.

`.ci/run` installs what CI needs, runs the same test command and then the whole sign-off of
`signoff/kalvault.toml` and `signoff/column.toml`, and prints `signoff/pending`, the read-0
margin statistics and its own time and CPU time. It runs as many sign-off jobs at once as the
machine's cores allow, and no more than its free memory holds at about 3 GB a whole-macro run, 7
at most.

### Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| clk | in | vddh | 100 ns cycle, 50% duty. High phase: precharge and decode. Low phase: word lines and strobe. |
| we, re | in | vddh | Write or read, sampled on the rising edge of clk. Both high is a read. |
| addr[3:0], din[15:0] | in | vddh | Sampled on the rising edge of clk. |
| trim[2:0] | in | vddh | Strobe delay code, held while reads are issued. |
| ibias | in | current | Strobe bias, 0.5 uA nominal and 1 uA at most, sunk to vss through nfets. May stop in standby and must be back 400 ns before the first clock edge. |
| sleep | in | vddh | Deep sleep while high, raised only in standby (clk stopped low after an idle cycle). The first rising clk edge must come at least 20 ns after it falls; 5 ns was shown at ss and ff, and 2 ns fails. |
| dout[15:0] | out | vddh | Read data, valid from the strobe until the next read's strobe, held through standby, clamped low in deep sleep and not valid from sleep falling to the first read's strobe. |
| vdd, vddh, vss | supply | | 0.72 to 0.88 V, 1.8 V, ground. |

### Trim

The trim code is found once, at 27 C and 0.8 V, by `rtl/kalvault_trim.sv`. It writes the
checkerboard (0x5555 at even addresses, 0xAAAA at odd ones), reads the 16 rows of one column at
each of the eight codes, and keeps the centre of the longest run of codes that read all 16 rows
correctly, rounded down. When no code passes it raises `fail`, and every bench that uses the code
then fails. From the edge that raises `done`, the trim pins carry the code kept. In the benches
the search runs in Icarus through ngspice's `d_cosim`, on a slice of the macro: one extracted
column with its write driver, sense latch and level shifter, the delay line and the 16 word-line
drivers. The trim step reads the slice's trim pins after `done` and fails when they differ from
the code reported, and the macro run then applies that code. `rtl/kalvault_logic.sv` joins the
search to the control as one block for the digital flow.

### Model

`model/` holds a real-number SystemVerilog model of the read path. Its equations are in
`model/kalvault_model_pkg.sv`: the strobe comes a fixed delay plus one unit a code after clk
falls, the word line a fixed delay after the same edge, a stored 0 is past the sense stage in
the read-0 time, and a stored 1 takes the charge above the switching point over the column's
leakage to get there. Every quantity is measured by the block deck `benches/model_blocks.spice`
at points of supply and temperature for each process, and interpolated in its logarithm.
`model/kalvault_model.sv` wraps the equations in a cycle model of the macro for the logic
bench.

| Target | What it does | Where the result goes |
|---|---|---|
| `make model-data` | The block deck at 0.72, 0.8 and 0.88 V and 0, 27 and 70 C at each process | `model/kalvault_model_data.sv`, generated |
| `make model-tables` | The datasheet's read access, strobe, read-0 margin and read-window tables from the committed package | standard output |
| `make header-sweep` | The cell's header against its size: current by path, QB's level, hold margin and Q's rise | `doc/header_sweep.csv` and `doc/header_sweep.png`, generated |
| `make model-sweeps` | The model over every process, 0.72 to 0.88 V in 0.04 V steps, 0, 27, 50 and 70 C and eight codes | `doc/model_sweep.csv`, generated |
| `make plots` | The datasheet's plots | `doc/*.png` |
| `make standby-temperature`, `make standby-bias`, `make before-trim` | Whole-macro standby and energy runs outside CI, for the datasheet | the datasheet |
| `make retention`, `make end-of-write`, `make read-window-tail`, `make crossings` | The cell's retention voltage, the end of a write under mismatch, the read-0 margin's tail at ss, and the block benches at the crossings | this README and the datasheet |

The committed data package was regenerated by `make model-data` from the block decks of the
circuits of 1e63d6d (model, with data from the schematic block deck and the extracted column).
The model bench evaluates both a package built afresh from its own block run and the committed
package at each corner's process, supply and temperature, and the own row `model_committed`
holds the committed one to 15% against the same transistor run. In the clean-clone run both gave
the same read access times to the last digit printed, worst 9.35% at fs and code 3. `make
model-tables` prints the datasheet's tables from the committed package. In its sweep,
`doc/model_sweep.csv`, every code passed at every point, the smallest read-0 margin was 0.53 ns
(ff, 0.72 V, 0 C, code 0) and the longest read access 14.24 ns (ss, 0.72 V, 0 C, code 7).

Repository
----------

| Path | Contents |
|---|---|
| `netlist/` | One hand-written subcircuit a block, and `array.spice` and `kalvault.spice` above them |
| `layout/` | The column's klayout.db script and the script of its picture |
| `rtl/` | Control logic, trim search, their wrapper for the digital flow, and the co-simulation wrapper |
| `model/` | The read path's real-number model, its cycle model and its generated data |
| `benches/` | Block benches, cell margin benches, macro benches, the model's block deck and bench, the logic's testbenches, their measurement scripts, and the crossing configuration |
| `flow/` | The stock OpenROAD flow's configuration, constraints and script for the logic |
| `scripts/` | Yosys script, the writer of the control's SPICE netlist with its wire estimate, and the extraction of its cells from the kit's layouts |
| `signoff/` | Sign-off configurations of the macro and the column, the locked limits and the pending list |
| `tests/` | Tests of the measurement scripts, and the planted faults |
| `doc/` | Datasheet and its plots, design review table, the record of design failures, the model's sweep and the layout picture |

Run time
--------

CPU times of the clean-clone run of be21f67, with seven sign-off jobs at once on 8 cores. Every
bench prints its CPU time (`cpu_s`) and ngspice's own counts of its runs (`ngspice_iterations`,
`ngspice_timepoints` accepted, `ngspice_rejected`), so that runs on machines of different speed
compare by their counts.

| Bench | CPU time | Iterations and accepted time points | Runs |
|---|---|---|---|
| checkerboard (trim step, then one macro run of 67 cycles) | 19.0 to 22.4 min a corner, 102.9 min in all | 180816 to 198662, 37015 to 39216 a corner | tt, ss, ff, fs, sf |
| read_window | 8.2 to 10.1 min a corner, 47.2 min in all | 255249 to 321726, 62016 to 66140 a corner | 20 samples at each corner |
| model (block deck, model, macro at codes 0, 3 and 7) | 4.4 to 5.1 min a corner, 24.1 min in all | 25597 to 29553, 8658 to 8832 a corner | tt, ss, ff, fs, sf |
| hold_leakage (two written states, each held still, and the cells) | 13.9 min at ff, 14.3 min at tt | 31492 and 33533, 9270 and 9462 | ff, tt |
| wake_up (four wakes in one run) | 6.5 min at ss, 6.0 min at ff | 18629 and 16409, 3617 and 3407 | ss, ff |
| write_margin | 1.8 to 2.2 min a corner, 9.9 min in all | 1101301 to 1285743, 190442 to 210724 a corner | 30 samples at each corner |
| read_access (trim step, switched and unswitched macro) | 8.7 min | 161943, 33239 | ss |
| read_access with the planted replica fault | 5.2 min (read wrong, caught; the unswitched run left out) | | ss |
| flow (synthesis to routing, two timing sessions) | 4.4 min | | one run |
| read_energy | 3.5 min | 9748, 1973 | tt |
| hold_snm | 1.7 min in all | 125447 to 159245, 31668 to 32495 a corner | 30 samples at each corner |
| sense_latch, level_shifter, dout_clamp, output_standby, logic | under 1 min each | | their corners |
| column (DRC, LVS, extraction, two rows, the layout fault) | under 1 min | 8407 to 8619, 4109 a corner | tt, ss, ff, fs, sf |

The whole of `.ci/run` took 49 minutes and 253.7 CPU-minutes, over the 150 CPU-minutes that the
project keeps for it, and the checkerboard took more than the 15 minutes a corner that one bench
run may take at every corner. Both stay in `signoff/pending`. Part of the rise over the run of
b90deac (192.7 CPU-minutes) is the machine. read_window and write_margin, whose circuits and
counts did not change, took 43% and 30% longer (47.2 against 32.9 and 9.9 against 7.6 minutes).
The rest is the clock-gated control with its estimated wires, whose slower internal edges take
more time points: run side by side at tt, the checkerboard's macro run took 7766 time points and
1003 CPU-seconds against 6702 and 848 with the former control, and hold_leakage's entry runs
about 10400 iterations against 7000. hold_leakage also holds deep sleep for 2 ms, where it held
1 ms, so that the tt figure settles (200 more time points a state). On 2 cores this run's CPU
would take about 127 minutes, over the 120 that CI has there. The checkerboard's cost is its
37000 to 39000 time points, most of them within 5 ns of a clock edge. The attempts on it are in
`doc/failures.rst`.
