Kalvault
========

Kalvault is a 16-word by 16-bit quasi-static SRAM macro on SKY130 for an always-on retention
domain. Its 9T cell feeds the pull-ups of its latch through a pfet header gated from the stored
node QB, so a cell holding 1 cuts off its own supply. Reads are single-ended on a read bitline,
and the strobe that latches them comes from a delay line whose pull-down is a replica of the
cell's read stack, set by a 3-bit trim code. The array and its periphery run from vdd (0.72 to
0.88 V), the control logic and the data outputs from vddh (1.8 V).

```
 clk we re addr[3:0] din[15:0]                trim[2:0]   ibias
   |                                              |          |
 +-v--------------------------+  rd_start  +------v----------v----+
 | kalvault_ctrl (hd cells,   |----------->| strobe_delay         |--strobe--+
 | 1.8 V): registers, decoder,|            | replica read stack,  |          |
 | clock-phase gating         |            | trimmed load         |          |
 +--+------------+---------+--+            +----------------------+          |
    | wsel/rsel  | w0/w1   | pre, park                                       |
 +--v-------+ +--v-------+ |   +----------------------------------------+    |
 | 16 word- | | 16 write | +-->| array: 16 drawn columns of 16          |    |
 | line     |-| drivers  |---->| qsram_cell, read-bitline precharge and |    |
 | drivers  | +----------+     | park                                   |    |
 +----------+                  +-------------------+--------------------+    |
                                                   | rbl[15:0]               |
                                          +--------v--------+                |
                                          | 16 sense_latch  |<---------------+
                                          +--------+--------+
                                          +--------v--------+
                                          | 16 level_shifter|--> dout[15:0] (1.8 V)
                                          +-----------------+
```

Results
-------

The column (16 cells, the precharge and the park device) is drawn, and every macro bench and the
read_window bench simulate Magic's extraction of it in all 16 places. Everything else is
schematic, simulated in ngspice on the kit's models. Unless a table says otherwise, the figures
come from `.ci/run` on a clean clone of commit @COMMIT@, whose sign-off ended @VERDICT@, and
"extracted" below means the array with its extracted column.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
@ROWS@

The stretch row against the 8T cell cannot be met, and the reason is in the cell's current by
path below. The parts not built yet, and two block budgets missed at the crossings of the
ranges, are in `signoff/pending`.

The checkerboard's own figures, from the same run:

| Corner | Trim code | Errors | Strobe after RWL | Strobe over read-0 time | Read-0 to strobe | Strobe to next edge | First read after standby | CPU time |
|---|---|---|---|---|---|---|---|---|
@CHECKERBOARD@

The trim search passed every code at every corner's process, so it kept code 3, the centre of
0 to 7. Errors count every bit read wrong over 33 reads, and every dout bit that changed over
the standby. The strobe's ratio to the read-0 time is the smallest over all reads, and "First
read after standby" compares the strobe delay of the first read after 1 us of standby, with
ibias stopped and restored 400 ns before the clock, with that of the last read.

### Read-0 against the strobe under mismatch

read_window reads a fresh 0 and a 1 on two extracted columns at each code the trim search can
return (3 to 7), with its own delay line and latches, in 20 fixed-seed mismatch samples at each
corner. From the same run, the worst over samples:

| Corner | Latched right | Read-0 to strobe, code 3 | code 7 | Read-0 time | Ratio |
|---|---|---|---|---|---|
@WINDOW@

The leakage case never tripped within its 1 us wait, so each ratio is a lower bound. The first
version of this bench, with read stacks of 0.84 um, latched read-0s as 1 in up to 13 of 20
samples at ss. The read stack and its replica are now 1.68 um wide (see `doc/failures.rst`).

### Integration setting

The macro benches run gear integration with KLU and device bypass, a 10 ns largest step, and
time points forced every 2 ns through the first 15 ns of each read. The checkerboard_fine bench
(`make checkerboard-fine`, outside CI) forces them every 0.1 ns with a 1 ns largest step.
Against it, the same checkerboard at the CI setting (`signoff sim signoff/kalvault.toml
checkerboard --corner ss,ff`, schematic with the extracted column):

@FINE@

Standby
-------

Standby must be entered by one clock cycle with we and re both low, after which clk is stopped
low. After that cycle every word line is low, both write bitlines sit at vdd and every read
bitline is parked at ground. ibias may then be stopped too. The delay line's detector node is
held at ground by a reset of its own while start is low, so nothing in the macro waits on ibias
in standby or between reads. ibias must be back at least 400 ns before the first rising clock
edge. With the 200 fF that every bench hangs on the bias line, the diode node charges to
0.74 V at ss in C·V/I = 300 ns (250 ns at sf), and the strobe_delay bench, restoring ibias
400 ns ahead from a fully drained line, strobes the first read within 1% of later reads at
every corner. dout keeps the last word read through standby.

The macro's standby current a bit, from every supply, in hold_leakage (same run, extracted,
3 us after entering standby, ibias stopped):

| Corner | State | vdd | vddh | ibias | Power a bit |
|---|---|---|---|---|---|
@STANDBY@

The row's figure is the vdd column. The vddh column is outside it and is mostly the level
shifters. Split block by block in the standby_split bench (`signoff sim signoff/kalvault.toml
standby_split --corner ff,tt`, schematic), vddh draws:

| Block | ff, 70 C, 0.88 V | tt, 27 C, 0.8 V |
|---|---|---|
| 16 level shifters holding 1 | 61.0 nA | 0.52 nA |
| 16 level shifters holding 0 | 34.9 nA | 0.35 nA |
| control, 171 hd cells | 3.4 nA | 0.36 nA |
| delay line | 2.2 nA | 0.026 nA |
| 16 word-line drivers | 0.05 nA | 0.0003 nA |
| 16 write drivers | 0.02 nA | 0.0001 nA |
| Total, worse data | 66.7 nA | 0.91 nA |

Before this split the word-line drivers alone drew 1.19 uA at ff, because their minimum-length
output pfets sit off with vddh across them. Those, and the off devices of the write-driver
selects, level shifters and delay line, are now long or stacked, which took the vddh standby
current at ff from 1.61 uA to 67 nA. A shifter holding 1 keeps about 4 nA, since a longer
load_p1 slows its falling output at fs past 3 ns.

With ibias stopped, the standby_strobe bench (3 ms of the delay line and one latch at 0 A and
gmin 1e-18, schematic) saw the detector and strobe stay below 0.1 uV and q hold at ff, 70 C
and at ss, 0 C.

### The cell's own current

hold_leakage also runs two QSRAM cells and two same-sized 8T cells (the cell without its header)
in standby bias for 2 ms with gmin at 1e-18, each terminal on its own source:

@CELLS@

The header saves nothing measurable. QB of a held 1 sits a fraction of a millivolt below vdd,
so the header is off with no voltage across it, and the current is set by the loads, the off
pull-down on QB and the off pull-up on Q, exactly as in the 8T cell. The header is kept at
minimum length on purpose, since its off current must beat the pull-down's to hold the 1. The
same figures at gmin 1e-19 moved by less than 0.01%. For the macro's vdd figure, a one-off run
of hold_leakage's macro deck at gmin and abstol of 1e-17 instead of 1e-16 (outside signoff, on
the same netlists and corner models, without mismatch) gave:

@GMIN@

Layout
------

`layout/column.py` draws the column with klayout.db under ordinary logic rules. Cells are
mirrored in pairs so that neighbours share the bitline and supply contacts, the 16 read stacks
are identical, and the precharge and park devices sit at the foot with two tap rows in between.
Word lines, pre and park run the full width on metal 1, and bl, blb, rbl, vdd and vss run on
metal 2. `signoff run signoff/column.toml` holds it to zero DRC errors in KLayout's deck and
Magic's full rules, an LVS match in netgen, and two rows on the column alone (RBL capacitance at
most 25 fF, precharge restore at most 20 ns).

| Figure | Value |
|---|---|
| Column | 6.755 um by 41.225 um, 278.5 um2 |
| Area a bit, column | 17.4 um2 |
| Cell pitch | 6.755 um by 2.24 um, 15.1 um2 for 9 transistors |
| RBL capacitance, extracted | @CRBL@ |
| Precharge restore, extracted | @RESTORE@ |

![Foot and lower rows of the column](doc/column_layout.png)

The picture is made by `make layout-picture` (`layout/column_png.py`).

Crossing runs
-------------

Each block's shortest bench, run once outside CI at the crossings of the ranges (`make
crossings`, schematic, without mismatch). The crossings are ss at 70 C, ff at 0 C and 0.88 V,
ff at 70 C and 0.72 V, sf at 0 C, fs at 70 C, ss devices with low resistors and capacitors,
and ff devices with high ones, all with vddh at 1.8 V.

| Block | Figure | Budget | Worst crossing | Met |
|---|---|---|---|---|
| wordline_driver | RWL rise 10 to 90% | 1 ns | 0.55 ns, sf at 0 C | yes |
| write_driver | bitline fall, cell written | 2 ns | 0.13 ns, ss at 70 C | yes |
| sense_latch | strobe to q | 2 ns | 2.56 ns, sf at 0 C | no, listed |
| level_shifter | falling output | 3 ns | 4.9 ns, sf at 0 C (3.8 ns at ss) | no, listed |
| level_shifter | energy a toggle | 60 fJ | 54 fJ, fs at 70 C | yes |
| strobe_delay | first read against later reads | 10% | 1.5%, ff at 0 C | yes |
| qsram_cell | write margin | 60 mV | 357.5 mV | yes |
| qsram_cell | hold margin | 15 mV | 210 mV, sf at 0 C | yes |
| column, read path | read-0 latched at codes 3 to 7, smallest margin | latched | 0.28 ns, ff at 0 C | yes |
| column, read path | read-window ratio | 10 | 1136, ss at 70 C | yes |

Every block kept working at every crossing. The two budget misses are in `signoff/pending`:
read access is taken at the latch output, and at ss the shifter's 3.8 ns still leaves dout
settled about 35 ns before the next edge. The level shifter's rows were rerun after its input
inverter pfet was widened to 3 um.

Usage
-----

Kalvault needs `signoff`, the project's sign-off command, which is installed on the machines
this project runs on and is not part of this repository. Only a `signoff run` whose last line
is SIGNOFF PASS is signed off. It also needs ngspice, Yosys, Icarus Verilog, KLayout's Python
module and the SKY130 kit under `$PDK_ROOT`.

On a fresh machine, the tests and the main job (the trim step and the checkerboard at tt) are:

```
make setup test
make checkerboard
```

`make checkerboard` takes about 12 CPU-minutes and prints its figures at the end. Its progress
(the trim step, the macro run, each with its CPU time) goes to
`build/signoff/kalvault.sim.checkerboard/spec/checkerboard/tt/command.log` as it runs.

`.ci/run` installs what CI needs, runs the same test command and then the whole sign-off of
`signoff/kalvault.toml` and `signoff/column.toml`, and prints `signoff/pending` and its own time
and CPU time. It runs as many sign-off jobs at once as the machine's cores allow, and no more
than its free memory holds at about 3 GB a whole-macro run, 7 at most.

### Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| clk | in | vddh | 100 ns cycle, 50% duty. High phase: precharge and decode. Low phase: word lines and strobe. |
| we, re | in | vddh | Write or read, sampled on the rising edge of clk. Both high is a read. |
| addr[3:0], din[15:0] | in | vddh | Sampled on the rising edge of clk. |
| trim[2:0] | in | vddh | Strobe delay code, held while reads are issued. |
| ibias | in | current | Strobe bias, 0.5 uA nominal and 1 uA at most, sunk to vss through nfets. May stop in standby and must be back 400 ns before the first clock edge. |
| dout[15:0] | out | vddh | Read data, valid from the strobe until the next read's strobe, held through standby. |
| vdd, vddh, vss | supply | | 0.72 to 0.88 V, 1.8 V, ground. |

### Trim

The trim code is found once, at 27 C and 0.8 V, by `rtl/kalvault_trim.sv`. It writes the
checkerboard (0x5555 at even addresses, 0xAAAA at odd ones), reads the 16 rows of one column at
each of the eight codes, and keeps the centre of the longest run of codes that read all 16 rows
correctly, rounded down. When no code passes it raises `fail`, and every bench that uses the code
then fails. In the benches the search runs in Icarus through ngspice's `d_cosim`, on a slice of
the macro: one extracted column with its write driver, sense latch and level shifter, the delay
line and the 16 word-line drivers. After `done` the search still leaves the trim pins at the
last code swept, which the benches hide by applying the reported code. That is listed in
`signoff/pending`.

Repository
----------

| Path | Contents |
|---|---|
| `netlist/` | One hand-written subcircuit a block, and `array.spice` and `kalvault.spice` above them |
| `layout/` | The column's klayout.db script and the script of its picture |
| `rtl/` | Control logic, trim search and its co-simulation wrapper |
| `benches/` | Block benches, cell margin benches, macro benches, their measurement scripts, and the crossing configuration |
| `scripts/` | Yosys script and the writer of the control's SPICE netlist |
| `signoff/` | Sign-off configurations of the macro and the column, the locked limits and the pending list |
| `tests/` | Tests of the measurement scripts, and the planted faults |
| `doc/` | Design review table, the record of design failures and the layout picture |

Run time
--------

CPU times of the same clean-clone run. Every macro bench and the read_window, hold_snm and
write_margin decks print theirs as `cpu_s`.

| Bench | CPU time | Runs |
|---|---|---|
@RUNTIME@
