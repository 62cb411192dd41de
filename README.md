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
 | 16 word- | | 16 write | +-->| array: 16 columns of 16 qsram_cell,    |    |
 | line     |-| drivers  |---->| read-bitline precharge and park        |    |
 | drivers  | +----------+     +-------------------+--------------------+    |
 +----------+                                      | rbl[15:0]               |
                                          +--------v--------+                |
                                          | 16 sense_latch  |<---------------+
                                          +--------+--------+
                                          +--------v--------+
                                          | 16 level_shifter|--> dout[15:0] (1.8 V)
                                          +-----------------+
```

Results
-------

Every figure below is from the schematic, since no block is drawn yet, simulated in ngspice on
the kit's models. The rows come from `.ci/run` on a clean clone of commit 3c785a4, whose
sign-off ended SIGNOFF OPEN: every row of the specification that has a bench was met, and the
parts not built yet are in `signoff/pending`.

| Row | Limit | Figure | Where |
|---|---|---|---|
| Checkerboard and inverse, bit errors after trim | 0 | 0 at every corner | tt, ss, ff, fs, sf |
| Read access time after trim | at most 25 ns | 18.3 ns | ss |
| Read-window ratio, 20 mismatch samples a corner | at least 10 | 366 (leakage never tripped in 4 us) | ss, sample 16 |
| Write margin, mean minus 3 sigma of 30 samples | at least 60 mV | 355 mV | ss |
| Hold margin at 0.72 V, mean minus 3 sigma of 30 samples | at least 15 mV | 203 mV | sf |
| Hold leakage per bit, larger state | at most 2 nA | 0.35 nA | ff |
| Read energy per 16-bit access | at most 3.5 pJ | 2.10 pJ | tt |
| Hold margin at least 40 mV (stretch) | at least 40 mV | 203 mV | sf |
| Leakage against a same-sized 8T cell (stretch) | at least 2 | 1.00, missed | tt |

The stretch row against the 8T cell cannot be met: a cell holding 0 has its header fully on and
leaks exactly as an 8T cell does. At ff, 70 C the cells leak about 5 pA each, and the hold
leakage is almost all the sense latches' and level shifters' vdd leakage. The sense latch that
holds dout draws 0.3 to 2.7 nA, so dout keeps its word through standby.

The checkerboard's own figures, from the same run:

| Corner | Trim code | Errors | Strobe after RWL | Strobe over read-0 time | Read-0 to strobe | Strobe to next edge | First read after standby |
|---|---|---|---|---|---|---|---|
| tt | 3 | 0 | 2.04 ns | 3.16 | 1.38 ns | 47.5 ns | 0.4% |
| ss | 3 | 0 | 15.4 ns | 2.42 | 8.22 ns | 34.1 ns | 1.2% |
| ff | 3 | 0 | 0.93 ns | 2.85 | 0.59 ns | 48.7 ns | 2.2% |
| fs | 3 | 0 | 11.7 ns | 4.56 | 8.65 ns | 37.9 ns | 1.3% |
| sf | 3 | 0 | 2.31 ns | 2.97 | 1.51 ns | 47.3 ns | 1.1% |

The trim search passed every code at every corner's process, so it kept code 3, the centre of
0 to 7. The strobe's ratio to the read-0 time is the smallest over all reads, and "First read
after standby" compares the strobe delay of the first read after 1 us of standby with the last.

Block benches, run once outside CI with `signoff sim signoff/kalvault.toml BENCH --corner C`
(no row uses them):

| Block | Figure | Corner |
|---|---|---|
| wordline_driver | RWL rise 0.09 ns, 10 to 90% | ss |
| write_driver | bitline fall 0.11 ns, cell written | ss |
| sense_latch | strobe to q 1.9 ns, setup from a read-0 transition 3.4 ns, switching point 0.54 vdd | ss |
| strobe_delay | 1.30 to 2.74 ns over codes 0 to 7 against a 0.59 ns read-0 time | tt |
| strobe_delay | 7.3 to 24.9 ns over codes 0 to 7 against a 3.5 ns read-0 time | ss |
| level_shifter | 0.64 ns rising, 2.73 ns falling | fs |
| level_shifter | 35 fJ a toggle | tt |

Usage
-----

Kalvault needs `signoff`, the project's sign-off command, which is installed on the machines
this project runs on and is not part of this repository. Only a `signoff run` whose last line
is SIGNOFF PASS is signed off. It also needs ngspice, Yosys, Icarus Verilog and the SKY130 kit
under `$PDK_ROOT`.

On a fresh machine, the tests and the main job (the trim step and the checkerboard at tt) are:

```
make setup test
make checkerboard
```

`.ci/run` installs what CI needs, runs the same test command and then the whole sign-off, and
prints `signoff/pending`. It runs six sign-off jobs at once, because a whole-macro ngspice run
holds about 3 GB.

### Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| clk | in | vddh | 100 ns cycle, 50% duty. High phase: precharge and decode. Low phase: word lines and strobe. |
| we, re | in | vddh | Write or read, sampled on the rising edge of clk. Both high is a read. |
| addr[3:0], din[15:0] | in | vddh | Sampled on the rising edge of clk. |
| trim[2:0] | in | vddh | Strobe delay code, held while reads are issued. |
| ibias | in | current | Strobe bias, 0.5 uA nominal and 1 uA at most, sunk to vss through nfets. |
| dout[15:0] | out | vddh | Read data, valid from the strobe until the next read's strobe. |
| vdd, vddh, vss | supply | | 0.72 to 0.88 V, 1.8 V, ground. |

### Standby

Standby must be entered by one clock cycle with we and re both low, after which clk is stopped
low. The control samples we and re only on a rising edge, so a clock stopped right after a write
would keep a word line and one bitline of every column driven, and one stopped high after a read
would keep the read bitlines precharged. After the idle cycle every word line is low, both write
bitlines sit at vdd and every read bitline is parked at ground, and the macro draws only its
leakage. dout keeps the last word read.

### Trim

The trim code is found once, at 27 C and 0.8 V, by `rtl/kalvault_trim.sv`. It writes the
checkerboard (0x5555 at even addresses, 0xAAAA at odd ones), reads the 16 rows of one column at
each of the eight codes, and keeps the centre of the longest run of codes that read all 16 rows
correctly, rounded down. When no code passes it raises `fail`, and every bench that uses the code
then fails. In the benches the search runs in Icarus through ngspice's `d_cosim`, on a slice of
the macro: one column with its write driver, sense latch and level shifter, the delay line and the
16 word-line drivers.

Repository
----------

| Path | Contents |
|---|---|
| `netlist/` | One hand-written subcircuit a block, and `array.spice` and `kalvault.spice` above them |
| `rtl/` | Control logic, trim search and its co-simulation wrapper |
| `benches/` | Block benches, cell margin benches, macro benches and their measurement scripts |
| `scripts/` | Yosys script and the writer of the control's SPICE netlist |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurement scripts, and the planted faults |
| `doc/` | Design review table and the record of design failures |

Run time
--------

CPU times of the clean-clone CI run of commit 3c785a4. The macro benches print theirs as `cpu_s`. The deck
benches' times are summed over their runs, one ngspice process each.

| Bench | CPU time | Runs |
|---|---|---|
| checkerboard (trim step and two macro runs) | 21.6 to 25.4 min a corner, 116 min in all | tt, ss, ff, fs, sf |
| read_access | 4.6 min | ss |
| read_energy | 3.8 min | tt |
| hold_leakage | 7.8 min at ff, 8.3 min at tt | ff, tt |
| hold_leakage with the planted fault | 7.4 min | ff |
| read_window | 7.3 to 7.8 min a corner, 38 min in all | 20 samples at each corner |
| hold_snm | 0.3 min a corner | 30 samples at each corner |
| write_margin | 0.25 min a corner | 30 samples at each corner |

The whole of `.ci/run` took 43.2 minutes and 187 CPU-minutes with six sign-off jobs at once.
A whole-macro run holds about 3 GB, which sets that number of jobs.
