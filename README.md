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

Every figure below is from the schematic (no block is drawn yet), simulated in ngspice on the
kit's models at the corner named. The run is `signoff sim signoff/kalvault.toml BENCH --corner C`
for the bench named, on this tree, unless the table says otherwise. The full sign-off picture,
with every row at every corner it names, is what `signoff run signoff/kalvault.toml` prints, and
the rows it does not meet yet are in `signoff/pending`.

| Row | Limit | Figure | Corner | Bench |
|---|---|---|---|---|
| Checkerboard and inverse, bit errors after trim (65 reads, code 3) | 0 | 0 | tt | checkerboard |
| Read access time after trim | at most 25 ns | 16.0 ns | ss | read_access |
| Read-window ratio, 20 mismatch samples | at least 10 | over 5198 (leakage never tripped in 4 us) | tt | read_window |
| Hold leakage per bit, larger state | at most 2 nA | 0.35 nA | ff | hold_leakage |
| Read energy per 16-bit access | at most 3.5 pJ | 2.05 pJ | tt | read_energy |
| Leakage against a same-sized 8T cell (stretch) | at least 2 | 1.00 | ff | hold_leakage |

At tt the checkerboard's smallest margin from a read-0 sense transition to its strobe is
1.20 ns, the strobe comes 2.9 read-0 times after the read word line and 47.6 ns before the next
rising edge, and the first read after 1 us of standby strobes within 5.9% of the last. The hold
and write margins of the cell and the rows at the other corners come from the whole sign-off
run.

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

Each macro bench prints its CPU time as `cpu_s`.

| Bench | CPU time | Corner |
|---|---|---|
| checkerboard (trim step and two macro runs) | 27.7 min | tt |
| read_access | 5.8 min | ss |
| read_energy | 4.7 min | tt |
| hold_leakage | 8.6 min | ff |
| read_window, 20 mismatch samples | 8.3 min | tt |
