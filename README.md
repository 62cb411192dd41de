Kalvault
========

Kalvault is a 16-word by 16-bit quasi-static SRAM macro on SKY130 for an always-on retention
domain. Its 9T cell feeds the pull-ups of its latch through a pfet header gated from the stored
node QB, so a cell holding 1 cuts off its own supply. Reads are single-ended on a read bitline,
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
the macro with its extracted column. Unless a table says otherwise, the figures come from
`.ci/run` on a clean clone of commit cab68ff, which ended SIGNOFF PASS for the macro and for the
column in 34 minutes and 174.2 CPU-minutes on 8 cores. The same figures came out of the
clean-clone run of b64a323, which changes only records and the model data (see "Run time").

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| Checkerboard and inverse through a deep sleep, bit errors after trim | 0 | 0 at every corner | tt, ss, ff, fs, sf | extracted |
| Read access time after trim | at most 25 ns | 11.31 ns | ss | extracted |
| Read-window ratio, 20 mismatch samples a corner | at least 10 | 240 (leakage never tripped in 1 us) | ss, sample 3 | extracted |
| Write margin judged after the write, mean minus 3 sigma of 30 samples | at least 60 mV | 312.2 mV | sf | schematic cell |
| Hold margin at 0.72 V, mean minus 3 sigma of 30 samples | at least 15 mV | 202.8 mV | sf | schematic cell |
| Hold leakage per bit, vdd, larger state | at most 2 nA | 0.758 nA | ff | extracted |
| Read energy per 16-bit access, supplies, ibias, clock and inputs | at most 3.5 pJ | 3.06 pJ | tt | extracted |
| Hold margin at least 40 mV (stretch) | at least 40 mV | 202.8 mV | sf | schematic cell |
| Leakage against a same-sized 8T cell (stretch) | at least 2 | 1.00, missed | tt | schematic cells |
| Model against transistor read access, worst of codes 0, 3 and 7 | at most 15% | 9.26% | fs | model against extracted |
| Trim search bench around the model, failed checks | 0 | 0 of 21 cases | Icarus | model |
| Reset test, outputs unknown after reset | 0 | 0 | Icarus | RTL |
| Stock OpenROAD flow on the logic, routing violations | 0 | 0 | sky130_fd_sc_hd | routed logic |
| Flow, worst setup slack, slow and fast Liberty, 5% derate | at least 0 | 27.68 ns | slow | routed logic, extracted wires |
| Flow, worst hold slack, slow and fast Liberty, 5% derate | at least 0 | 0.102 ns | fast | routed logic, extracted wires |

The project's own rows, in `signoff/kalvault.toml`:

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| Light-standby vdd current a bit, larger state | at most 1.0 nA | 0.758 nA | ff | extracted |
| Deep-sleep current a bit, vdd, vddh and ibias together, larger state | at most 20 pA | 7.99 pA | ff | extracted |
| Wake-up, sleep falling to the first good read | at most 1 us | 100 ns, the first edge the bench gives | ss | extracted |
| Read access growth from the deep-sleep switches | at most 5% | 1.66% | ss | extracted |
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
replica read stacks at minimum width (32 bit errors, read access failed at ss) and the trim centre
rounded up (11 failed checks of 21 cases). The stretch row against the 8T cell cannot be met, and
the reason is in the datasheet's cell current by path. `signoff/pending` lists one test case that
misses, the write margin's known answer (see "Write margin" below), the CPU time of CI and of
the checkerboard at ss (see "Run time"), the standby figures at tt that have not settled, and the
wake-up time that is the bench's first edge rather than a searched one.

### Modes

Current a bit is the macro's supply current over 256 bits (hold_leakage at ff and tt,
read_energy at tt and ff, extracted). Active is a read every 100 ns cycle, its energy over the
cycle time and supply. Light standby is read 3.5 to 4 us into standby, deep sleep 2 to 2.5 us
into deep sleep, both with ibias stopped.

| Mode | Corner | State | vdd | vddh | ibias | Clock and inputs |
|---|---|---|---|---|---|---|
| Active, a read every cycle | ff, 70 C, 0.88 V | every dout toggling | 87.2 nA | 39.9 nA | 1.95 nA | 0.299 pJ a read |
| Active, a read every cycle | tt, 27 C, 0.8 V | every dout toggling | 48.7 nA | 36.9 nA | 1.95 nA | 0.275 pJ a read |
| Light standby | ff, 70 C, 0.88 V | all 0s | 0.758 nA | 0.024 nA | 0 | 0 |
| Light standby | ff, 70 C, 0.88 V | all 1s | 0.337 nA | 0.124 nA | 0 | 0 |
| Light standby | tt, 27 C, 0.8 V | all 0s, not settled | 1.37 pA | 2.44 pA | 0 | 0 |
| Light standby | tt, 27 C, 0.8 V | all 1s, not settled | 6.05 pA | 2.92 pA | 0 | 0 |
| Deep sleep | ff, 70 C, 0.88 V | all 0s | 7.60 pA | 0.050 pA | 0 | 0 |
| Deep sleep | ff, 70 C, 0.88 V | all 1s | 7.74 pA | 0.253 pA | 0 | 0 |
| Deep sleep | tt, 27 C, 0.8 V | all 0s, not settled | 0.199 pA | 0.150 pA | 0 | 0 |
| Deep sleep | tt, 27 C, 0.8 V | all 1s, not settled | 3.62 pA | 0.049 pA | 0 | 0 |

The cells alone draw 4.64 pA at ff and 0.106 pA at tt (hold_leakage's cell comparison, schematic
cells), so in deep sleep at ff the periphery adds 3.35 pA a bit. The largest part traced is the
vdd switch's off current, 1.25 pA a bit in the sleep_split bench (schematic), whose split by block
is in the datasheet. At tt neither standby figure has settled in the run's window: a held 1
settles over about 0.5 ms there, and the deep-sleep total failed the bench's settling test for all
0s (the later window is given). The tt rows are therefore the window's figures, not the macro's
settled current, and stay in `signoff/pending` as `standby_tt_settled`. The deep-sleep row is
judged at ff, where both windows agree. Left on, ibias adds its 0.5 uA in any mode, 1.95 nA a bit.

Entering and leaving each mode:

| Mode | Enter | Leave | Kept |
|---|---|---|---|
| Light standby | one cycle with we and re low, then clk stopped low; ibias may stop | restore ibias 400 ns before the first rising edge | every word, dout |
| Deep sleep | from light standby, raise `sleep`; ibias may stop | lower `sleep` at least the wake-up time, and restore ibias 400 ns, before the first rising edge | every word; dout clamped low |

wake_up (ss, 0 C, extracted) found the switched rails back within 1% of their supplies 5.9 ns
(vdd_sw), 3.3 ns (vddh_sw) and 3.7 ns (vddh_ctrl) after `sleep` fell, and all 12 reads right,
the first strobing 0.36% from the last. Its first edge comes 100 ns after `sleep` falls, and no
earlier edge was tried, so 100 ns is the wake-up time that the macro is shown to meet, not the
shortest it allows; it stays in `signoff/pending` as `wake_up_search`.

### Checkerboard

The checkerboard writes the pattern, reads one word, then holds 1 us of light standby and a deep
sleep of 1 us with ibias stopped through both. It reads every word back, the first compared with
the last, and then writes each word's inverse and reads it in the next cycle. Errors count every
bit read wrong over 33 reads, every dout bit that changed over the standby, and every dout bit
not clamped low in deep sleep.

| Corner | Trim code | Errors | Strobe after RWL | Strobe over read-0 time | Read-0 to strobe | Strobe to next edge | First read after deep sleep | CPU time |
|---|---|---|---|---|---|---|---|---|
| tt | 3 | 0 | 2.09 ns | 3.99 | 1.55 ns | 47.4 ns | 0.27% | 14.0 min |
| ss | 3 | 0 | 9.75 ns | 3.24 | 6.74 ns | 39.6 ns | 0.26% | 15.6 min |
| ff | 3 | 0 | 1.26 ns | 3.68 | 0.91 ns | 48.2 ns | 0.78% | 13.8 min |
| fs | 3 | 0 | 6.29 ns | 6.22 | 5.27 ns | 43.2 ns | 0.35% | 14.7 min |
| sf | 3 | 0 | 2.42 ns | 3.61 | 1.74 ns | 47.0 ns | 0.15% | 14.6 min |

The trim search passed every code at every corner's process, so it kept code 3, the centre of
0 to 7. The strobe's ratio to the read-0 time is the smallest over all reads.

### Read-0 against the strobe under mismatch

read_window reads a fresh 0 and a 1 on two extracted columns at each code the trim search can
return (3 to 7), with its own delay line and latches, in 20 fixed-seed mismatch samples at each
corner. Every sample latched right at every code. At code 3, from `benches/read_window_stats.py`
in the same run:

| Corner | Ratio, worst sample | Margin mean | Margin sigma | Least margin | Strobe sigma | Read-0 time mean and sigma |
|---|---|---|---|---|---|---|
| tt | 1935 | 0.995 ns | 0.025 ns | 0.952 ns | 0.023 ns | 0.492, 0.014 ns |
| ss | 240 | 6.011 ns | 0.697 ns | 4.822 ns | 0.421 ns | 2.832, 0.577 ns |
| ff | 3149 | 0.414 ns | 0.009 ns | 0.400 ns | 0.008 ns | 0.309, 0.005 ns |
| fs | 682 | 4.535 ns | 0.265 ns | 3.966 ns | 0.230 ns | 1.006, 0.201 ns |
| sf | 1468 | 1.214 ns | 0.045 ns | 1.153 ns | 0.043 ns | 0.644, 0.024 ns |

The margin is taken from the sense stage's output at vdd/2, and the strobe's own spread is the
delay line's. The leakage case never tripped within its 1 us wait, so each ratio is a lower
bound. With one replica read stack the strobe spread 1.31 ns at ss, as much as a cell (design
review, row 29), and the eight separate stacks now in the delay line bring it to 0.42 ns.

`make read-window-tail` (outside CI) runs read_window at ss in 200 samples on seed 3, apart from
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
| tt | 364.3 mV | 411.5 mV |
| ss | 321.1 mV | 369.3 mV |
| ff | 402.6 mV | 452.7 mV |
| fs | 324.5 mV | 372.6 mV |
| sf | 312.2 mV | 377.4 mV |

With the word line at vddh the access devices pin both nodes to the bitlines, so the cell
decides on their difference once the line falls. The measurement's known-answer test
(`tests/test_write_margin_cell.py`, in `make test`), a copy of the cell with ten times the
pull-up and header width, must give a smaller margin, and reads
387.5 against 390.6 mV at tt, within the search's step. It stays in as a listed miss. With the
word line at vdd the margin falls from 168.75 to 131.25 mV at tt as it should, and at ss the
cell cannot be written at all that way, which is why its write word line is boosted.

### Retention voltage

`make retention` (outside CI, schematic cell) finds, at each corner's process and temperature,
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
crossings`, schematic, without mismatch), on the circuits of cab68ff. The crossings are ss at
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
| Cell pitch | 6.755 um by 2.24 um, 15.1 um2 for 9 transistors |
| RBL capacitance, extracted | 20.8 fF (sf) to 24.14 fF (fs) |
| Precharge restore, extracted | 0.19 ns (sf) to 0.29 ns (ff) |

![Foot and lower rows of the column](doc/column_layout.png)

The picture is made by `make layout-picture` (`layout/column_png.py`).

Usage
-----

Kalvault needs `signoff`, the project's sign-off command, which is installed on the machines
this project runs on and is not part of this repository. Only a `signoff run` whose last line
is SIGNOFF PASS is signed off. It also needs ngspice, Yosys, Icarus Verilog, KLayout's Python
module, OpenROAD with the OpenROAD flow scripts (under `$FLOW_HOME`, by default
`/opt/orfs/flow`) and the SKY130 kit under `$PDK_ROOT`. `make plots` installs matplotlib.

On a fresh machine, the tests and the main job (the trim step and the checkerboard at tt) are:

```
make setup test
make checkerboard
```

`make checkerboard` takes about 14 CPU-minutes and prints its figures at the end. Its progress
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
| sleep | in | vddh | Deep sleep while high, raised only in standby (clk stopped low after an idle cycle). The first rising clk edge must come at least 100 ns after it falls, the wake-up time shown at ss. |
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
| `make model-sweeps` | The model over every process, 0.72 to 0.88 V in 0.04 V steps, 0, 27, 50 and 70 C and eight codes | `doc/model_sweep.csv`, generated |
| `make plots` | The datasheet's plots | `doc/*.png` |
| `make standby-temperature`, `make standby-bias`, `make before-trim` | Whole-macro standby and energy runs outside CI, for the datasheet | the datasheet |
| `make retention`, `make end-of-write`, `make read-window-tail`, `make crossings` | The cell's retention voltage, the end of a write under mismatch, the read-0 margin's tail at ss, and the block benches at the crossings | this README and the datasheet |

The committed data package was regenerated by `make model-data` from the block decks of the
circuits of cab68ff (model, with data from the schematic block deck and the extracted column). At
the five sign-off corners it gives the model bench's read access times to the last digit printed,
so its worst error against the transistors is the row's 9.26%, at fs and code 3. In its sweep,
`doc/model_sweep.csv`, every code passed at every point, the smallest read-0 margin was 0.57 ns
(ff, 0.72 V, 0 C, code 0) and the longest read access 14.25 ns (ss, 0.72 V, 0 C, code 7).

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
| `scripts/` | Yosys script and the writer of the control's SPICE netlist |
| `signoff/` | Sign-off configurations of the macro and the column, the locked limits and the pending list |
| `tests/` | Tests of the measurement scripts, and the planted faults |
| `doc/` | Datasheet and its plots, design review table, the record of design failures, the model's sweep and the layout picture |

Run time
--------

CPU times of the clean-clone run of cab68ff, with seven sign-off jobs at once on 8 cores. Every
command bench prints its own as `cpu_s`, and the decks' times are ngspice's elapsed time.

| Bench | CPU time | Runs |
|---|---|---|
| checkerboard (trim step of 103 to 116 s, then one macro run) | 13.8 to 15.6 min a corner, 72.8 min in all | tt, ss, ff, fs, sf |
| read_window | 15 to 24 s a sample, 32.1 min in all | 20 samples at each corner |
| model (block deck, model, macro at codes 0, 3 and 7) | 3.1 to 3.4 min a corner, 16.1 min in all | tt, ss, ff, fs, sf |
| hold_leakage | 7.0 min at ff, 6.9 min at tt | ff, tt |
| write_margin | 3.4 s a sample, 8.4 min in all | 30 samples at each corner |
| read_access (trim step, switched and unswitched macro) | 6.6 min | ss |
| read_access with the planted replica fault | 5.7 min (32 bit errors, caught) | ss |
| wake_up | 4.2 min | ss |
| flow (synthesis to routing, two timing sessions) | 3.8 min | one run |
| read_energy | 2.4 min | tt |
| sense_latch, level_shifter, dout_clamp, output_standby, hold_snm, logic | under 1.5 min each | their corners |
| column (DRC, LVS, extraction, two rows, the layout fault) | under 1 min | tt, ss, ff, fs, sf |

The whole of `.ci/run` took 34 minutes and 174.2 CPU-minutes. That is over the 150 CPU-minutes
that the project keeps for it, and the checkerboard at ss, 15.6 minutes, is over the 15 that one
bench run may take. On a 2-core machine of this speed the run would take about 90 of the 120
minutes that CI may take, and on one 2.5 times slower it would not finish. The cost of a time
point of the whole macro is the open item: the checkerboard's 67 cycles through a deep sleep cost
714 to 826 CPU-seconds a macro run, against 10.5 to 11.4 minutes a corner, trim step included,
for the macro before deep sleep (see `doc/failures.rst`).

The clean-clone run of b64a323, which changes only records and the regenerated model data after
cab68ff, printed the same figures and ended SIGNOFF PASS for both configurations, with all four
planted faults caught. It took 37 minutes and 183.8 CPU-minutes on the same 8 cores: the
checkerboard 14.5 to 16.5 minutes a corner (76.9 in all; ss 16.5, fs 15.8 and sf 15.4 over the
15), read_window 34.6, model 21.0, hold_leakage 15.5, write_margin 7.1, read_access 6.6, wake_up
4.3 and read_energy 2.9. The benches are those of cab68ff, and took 5.5% more CPU than in its run.
