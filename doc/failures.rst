Design failures
===============

Each entry is a failure met while building Kalvault, with its cause and the fix that stands.
Every figure here is from the schematic, from the bench that the entry names, run with
``signoff sim`` at the corner given, or from the sign-off run where it says so.

Hold margin by a DC sweep
-------------------------

The first hold_snm deck swept the noise source in a DC analysis. At the flip the solver
settled on the loop's metastable point and reported a margin of several hundred millivolts.
The cause was twofold: a DC sweep of a bistable loop follows whichever solution converges
first, and the default gmin and abstol hide the femtoamp currents that decide a held 1. The
bench now ramps the noise in a transient over 10 s with gmin and abstol at 1e-18, and a ten
times slower ramp agreed within 1.5 mV.

Header too narrow for a held 1 at sf, 0 C
-----------------------------------------

With a 0.42 um header the held 1 kept only 36 mV of margin at sf, 70 C and lost its state
at sf, 0 C in the crossing run. At sf the pfets are slow and the nfets fast, so the header's
off current barely beats the pull-down leakage that drains QB. The header was widened to
0.84 um at minimum length, which gives 178 mV at sf, 0 C.

Unmapped scope cells after flattening
-------------------------------------

Yosys kept ``$scopeinfo`` cells when flattening the control, and ``check -assert`` stopped
the build. The synthesis script now flattens with ``-noscopeinfo``.

Double clock edges in the trim co-simulation
--------------------------------------------

The trim search toggled twice on every clock edge. The ADC bridge in front of d_cosim had
separate low and high thresholds, so each edge passed through the unknown state, and Verilog
counts both 0 to x and x to 1 as a rising edge. The bridge now has a single threshold at
half of vddh.

Search never reset
------------------

The reset input of the search started low at time zero, so the asynchronous reset never saw
a falling edge and the state register stayed unknown. The bench now starts reset high and
pulses it low.

Measures run twice in batch mode
--------------------------------

Block decks that ran ``tran`` in a control block and also held ``.meas`` cards were simulated
twice by ``ngspice -b``, and the second pass failed on its ``param`` measures. The block
benches now use a ``.tran`` card with ``.meas``, and the macro decks end their control block
with ``quit``.

Sense latch lost its output and leaked at ff
--------------------------------------------

The first sense latch never drove q high, and its redesign as a master-slave flip-flop drew
254 nA a latch at ff, 70 C with the read bitline parked. A minimum-length pfet_01v8_lvt
leaks about 140 nA a micron there. Every pfet that is off in standby (bitline parked, strobe
low) is now either 1 um long or stacked under a second off pfet, and the slave is fed from
the master's true node so that both pfets of its stack are off. The sense_latch bench (schematic)
now gives 2.6 nA at ff and 1.9 ns from strobe to q at ss.

Master stage too slow at ss
---------------------------

At ss, 0 C, 0.72 V the strobe-to-q delay was 15 ns. The master node had not settled when the
strobe rose, because two minimum nfet_01v8_lvt in series carry only about 0.4 uA there, half
of what the lvt pfets give. The nfets on the data and strobe paths were widened.

Level shifter stuck at fs
-------------------------

A plain cross-coupled shifter with 1 um input nfets could not flip at fs, 0 C, 0.72 V, where
the input nfets are slowest and the vddh pfets fastest, and 4 um inputs still took 4 to 6 ns.
Each side now has a series pfet gated from its own input, which a high input leaves near
threshold (vddh - vdd), so the input nfets meet little fight. The level_shifter bench (schematic)
gives 2.7 ns at fs.

Strobe delay dominated by its detector
--------------------------------------

The first strobe delay line took 3.4 ns beyond its ramp at tt, so even code 0 was five
read-0 times. Its ramp detector was a 1 um long pfet, kept long only to limit standby
leakage, against a 0.5 uA bias. The detector now runs from a supply node that an nfet gated
by the start signal cuts off in standby, so the detector pfet can be short.

Read-0 over budget at ss
------------------------

With minimum-width read stacks the read-0 time was 8.3 ns at ss, 0 C, 0.72 V, against a
budget of 6 ns, and the strobe could not stay under 20 ns at a code that kept 1.5 read-0
times at tt. The read stack, and its replica in the delay line, were widened to 0.84 um,
which gives 3.4 ns in the strobe_delay bench (schematic).

Checkerboard over the run-time limit
------------------------------------

The first checkerboard, 65 reads and their writes in one ngspice run with a 1 ns largest step,
had not finished after 30 minutes. Its cost is about 15 s of CPU a cycle, and a run outside
signoff's start-up file spent another 7 minutes expanding the kit's binned models, which
``ngbehavior=hsa`` in that file shares between devices. The largest step is now 5 ns (edges
still land on the sources' breakpoints), the macro benches start from zero with the supplies
ramped over 20 ns rather than solving an operating point of the whole macro, and the
checkerboard is split into two runs that share only the trim code. Side by side, five corners
of these runs took the machine out of memory, since each holds about 3 GB, so the two runs now
follow each other and CI runs six sign-off jobs at once.

Sense latch setup at sf
-----------------------

In the first full CI run (commit dc49849), the checkerboard at sf read 376 bits wrong, every
one a 0 read as 1, although every read-0 sense transition came 1.5 ns or more before its
strobe. The master's true node drives the wide, long pfet of the slave, and its minimum lvt
pfet took longer than that to raise it at sf, where the pfets are slow and hot, so the strobe
closed the master on a half-switched node. The master inverter and the master's input nfets
were widened, which brings the setup time at sf to 1.2 ns in the sense_latch bench (schematic),
and the delay line gained a fixed unit of ramp load, so that the strobe comes about 1.7 ns
after the read-0 transition there. The sense latch bench now also strobes 2 ns after a read 0
and prints the setup time.

Word lines shorted in the first drawn column
--------------------------------------------

The first extraction of the drawn column shorted wwl to rwl in all 16 rows, because the rwl
poly contact pad touched the end cap of the wwl gate. The read stack was flipped so that its
vss sits on the bitline axis and rbl on the supply axis, and the rwl contact moved to the
supply axis. Later passes of the same script met Magic's poly-contact spacing to p-diffusion
(licon.9 with psdm.5a, which KLayout's deck does not flag), a pull-up gate that no longer
reached its contact pad after the fix, diffusion more than 15 um from a tap (LU.2 and LU.3,
now two tap rows on the bitline axes below rows 6 and 12), and an n-tap implant too close to
the cells' implant. Each was mended in ``layout/column.py`` until ``signoff run
signoff/column.toml`` passed.

Word-line drivers drew most of the standby current
--------------------------------------------------

A copy of hold_leakage that integrated every supply at ff, 70 C, 0.88 V read 1.6 uA from vddh
in standby, 6 nA a bit. The standby_split bench (schematic) put 1187 nA of it in the
word-line drivers, whose minimum-length output pfets sit off with vddh across them and leak
about 20 nA/um there. The output pfets are now 0.25 um long and the input nfets 0.18 um,
which costs 0.07 ns of RWL rise at ss. The level shifters and the delay line had the same
fault on a smaller scale. The vddh standby current is now 67 nA at ff in that bench.

Longer up pfet slowed the strobe
--------------------------------

Drawing the delay line's up pfet longer to cut its vddh leakage cost 0.3 ns of strobe delay at
ss, because a longer pfet has a higher threshold and switches only once high_b is lower, and
widening it did not help. The up pfet keeps its minimum length, and a long pfet gated by the
inverse of start is stacked above it to take the standby voltage, for about 0.05 ns.

Shifter output pfet slowed the falling output at fs
---------------------------------------------------

A longer and wider shifter output pfet pushed the falling output at fs, 0 C to 3.24 ns, over
the 3 ns budget, because the added gate loads node_b, which rises only through the weak
limiting pfet. The output pfet is now 0.6/0.25, with the gate area it had before. A longer
load_p1 failed the same way (3.08 ns), so a shifter holding 1 keeps its few nA of vddh
leakage at ff.

Standby transient with no largest step
--------------------------------------

The first standby_strobe deck, ``.tran 0.1n 3m``, would have taken hours, because ngspice
limits the largest step to the print step when none is given. The deck now gives a largest
step of 10 us and runs in about half a CPU-second.

Checkerboard timing moved with the integration setting
------------------------------------------------------

With gear and a 5 ns largest step, the read-0 to strobe margin of a short checkerboard at ss
was 0.35 ns away from a run with time points every 0.1 ns through each read, and loosening
trtol or reltol to save time moved it by up to 1.3 ns. Forcing time points every 1 or 2 ns
through the first 20 ns of each read brought every timing figure within 0.06 ns of the fine
run. The macro benches now force them every 2 ns through the first 15 ns with a 10 ns largest
step, and the whole checkerboard at that setting agreed with checkerboard_fine (every 0.1 ns)
within 0.04 ns at ss and ff.

Read-0 latched wrong under mismatch at ss
-----------------------------------------

Once read_window strobed a real latch from the delay line, 20 mismatch samples at ss read
some read-0s as 1 at every code the search can return (13 of 20 samples in the first run, with
the drawn column's wire, 2 of 20 in a rerun on the schematic column). The q-gated read device
(0.84/0.15) runs near threshold at 0.72 V and 0 C, so its current goes exponentially with its
threshold mismatch, and the read-0 spread from 4.4 to 14.1 ns against a strobe at code 3 of
11 to 25 ns, itself spread by the replica's own mismatch. A slow sense edge also needed more
than 2 ns of latch setup. Three attempts were recorded on the schematic at ss, 20 samples:
a 1.26 um read stack (1 of 20 wrong), a sense switching point nearer vdd (4 of 20 wrong, and
a slower read-0), and a doubled fixed ramp load alone (1 of 20 wrong, and a strobe at code 3
up to 26 ns, past the access limit). The read stack and its replica are now 1.68 um wide and
the fixed ramp load is two units.

Shifter output slow to fall at ss
---------------------------------

The crossing runs found the level shifter's output falling 6.1 ns after its input at ss, 0 C
and 7.6 ns at sf, 0 C, against the 3 ns it was sized for at fs. The input inverter's pfet, an
lvt pfet kept 1 um long for its standby leakage, raises in_b slowly there, and in_b opens the
path that pulls node_b up. Widened from 1 to 2 um it gave 4.4 ns at ss, and to 3 um 3.8 ns
(4.9 ns at sf, 0 C), where it stands, with about 0.7 nA more vdd leakage a shifter at ff. The
wider pfet loads the latch output, so the strobe to q time at ss in the checkerboard is now
3.7 ns and read access 12.1 ns, from 11.2 ns. Both budgets are still missed and listed.

RBL capacitance over its row after the wider read stack
-------------------------------------------------------

With only the read strip widened to 1.68 um, the column's RBL capacitance came out at 26.6 fF at
fs against its limit of 25 fF (``signoff run signoff/column.toml``, extracted). Of its 9.7 fF of
wire, 6.6 fF was to vss, because the rbl rail sat 0.33 um from the vss rail with the read
stack's vss strap under it. The rbl rail now runs over the last read contact, clear of vss, at
0.14 um with pads at its vias, and the strap stops at the first read contact, which brings the
wire to 7.1 fF and the row to 24.1 fF at fs.

Checkerboard over its CPU budget
--------------------------------

The first 67-cycle checkerboard with gear, KLU, a 5 ns largest step and forced time points
every 1 ns through 20 ns of each read took 19 CPU-minutes at ss, against 15, because each time
point of the whole macro costs about 0.1 CPU-second. Device bypass cut the cost of a point by
about a fifth at the same timing (within 0.01 ns on a short run at ss), and forced points every
2 ns through 15 ns with a 10 ns largest step cut their number, which brought the checkerboard to
13.0 to 14.4 CPU-minutes a corner in the first clean-clone run. The next one, with six jobs
sharing the machine, read 13.8 to 15.6, so ss was over. The run after that, with seven jobs and
the model and flow beside the checkerboard, read 10.5 to 12.0 on the same circuits and settings,
so the figure moves with the machine's load by up to a third, and the bench is now within its
budget.

Model too fast at ff with ideal start sources
---------------------------------------------

The first block deck of the model drove rsel and each delay line's start from ideal sources
through 1 kOhm, and timed the strobe from start. Against the whole macro at codes 0, 3 and 7
the model read access 0.25 to 0.3 ns short at every corner, which was 20.9% at ff (limit 15%),
11.7% at tt and under 5% at ss (``signoff sim signoff/kalvault.toml model``, schematic with the
extracted column). In the macro, rd_start comes from an hd nor2_1 that drives the delay line's
heavy start input, while rsel from the same kind of gate drives only a word-line driver, so the
strobe lands about 0.25 ns later after the word line than the ideal sources showed. The deck now
drives rsel and every start from their own nor2_1 of a 1.8 V clock through 500 Ohm, and times the
word line and each strobe from the clock's falling edge. The worst error became 11.4% at ff, 8.0%
at tt, 6.9% at fs, 5.5% at sf and 3.9% at ss, and with the deck's later time step (next entry)
11.5%, 7.8%, 6.8%, 5.4% and 3.8% in the clean-clone sign-off run.

Model block deck too slow
-------------------------

With a 50 ps largest step over its 930 ns, the model's block deck took 84 CPU-seconds at ff and
about 140 s with the machine shared, nine times over in each corner's sweep. A 0.5 ns largest
step alone took 13 s but read the latch's setup 10% short and the read-0 time 3% long, because
the crossings fell between coarse points. The deck now runs a 0.5 ns largest step with a source
whose corners every 50 ps force time points through the latch's settling and the two reads. It
takes 52 s at ff, and every figure is within 0.3% of a run forced every 20 ps.

Model sweep lost at its last step
---------------------------------

The first sweep of the model's data at five corners ran its 45 block decks and then stopped on
writing its results, because it read a process name from an environment variable that the
command bench does not set. The sweep now writes only the corner's name, which the data package
uses.

Model bench stopped on the model's own report
---------------------------------------------

Once the model bench failed on any unreadable line of the model's report, it stopped at every
corner of the first clean-clone run on ``model_process = tt``, a name that the report prints
for the reader. The bench now requires only the figures it uses to be numbers, and its test
report carries that line.

Cycle model not compiled with its data
--------------------------------------

The cycle model ``model/kalvault_model.sv`` imported only the equations' package, and names that a
package imports are not passed on to whoever imports it, so Icarus could not find ``T_CQ`` when
the logic bench first compiled it. The model bench never compiles that file, which hid it. The
cycle model now imports the data package too.

Flow stopped on an empty antenna report
---------------------------------------

The first flow script read the antenna count from ``drt_antennas.log``, and stopped with "no net
count", because ``check_antennas`` leaves its report empty when no net breaks the rule. The
script now takes the count from the router log's last ANT-0002 line, and checks the router's
marker count against its DRC report.

Port buffers and clock tree too large for the logic
---------------------------------------------------

The stock flow's port buffering picked the delay cell clkdlybuf4s15_1 for all 96 ports, and its
clock tree used clkbuf_16, together about 2000 um2 of a 3500 um2 design, which also slowed every
pass of the detailed router. The flow now names buf_2 for the ports and clkbuf_4 and clkbuf_8 for
the tree, and setup and hold still close at both Liberty corners. Routing from met2 upwards was
tried and not kept, because it left 849 markers after the router's first pass against about 130.

Sense latch bench with too light a load
---------------------------------------

The sense_latch bench hung 3 fF on q in place of the level shifter, whose input pfet is 3 um by
1 um. It read strobe to q as 2.56 ns at sf, 0 C, where the latch driving a real shifter takes
5.2 ns in the same bench, and 3.5 ns at ss, near the 3.7 ns that the checkerboard shows. The
bench now drives a level shifter from q, on supplies of its own so that the latch's parked
current is still read alone.

Read output path faster only at the cost of standby
---------------------------------------------------

Three attempts on the latch and two more on the shifter met both block budgets at every
crossing, on the schematic blocks, and none was kept:

- Shifter input pfet 3 um by 0.7 um: fall 3.08 ns at sf, 0 C, and 7.6 nA of vdd leakage a
  shifter at ff, 70 C against 2.84 nA.
- Shifter input pfet 3 um by 0.65 um: fall 2.77 ns at sf, 0 C and 2.51 ns at ss, 9.9 nA a
  shifter. Two 0.35 um pfets in series leaked 35 to 54 nA instead, because the kit's lvt pfet
  leaks about as much at any width above 1 um, so length is the only lever.
- Latch slave pfets 6/0.5 and 6/0.35, slave nfets 3 um, master pfet 3.5 um and master input
  nfets 2 um: 1.88 ns at ss, but the inner slave pfet's leakage lifted a stored 0 to 0.31 V at
  fs, 70 C between precharge and strobe.
- The same with a 4 um inner pfet, 2.5 um slave nfets and lvt keeper nfets 0.6/0.15: q held
  below 0.1 V, but q fell in 2.06 ns at fs.
- Slave nfets then 3 um: 1.80 ns at sf, 0 C, 1.76 ns at ss, read access at ss 10.27 ns against
  12.1 ns, read energy 2.33 pJ against 2.26 pJ.

With the last latch and the 0.65 um shifter pfet the whole macro drew 0.842 nA a bit from vdd in
standby at ff, 70 C, against 0.343 nA, because a latch holding 0 then keeps 13.5 nA against
5.35 nA and a shifter holding 1 about 7 nA more. Standby is the figure this macro is chosen for,
and read access already meets its limit with 12.9 ns to spare, so both blocks stay as they were
and both budgets stay listed. A faster output path that keeps the standby current would need a
shifter whose input stage is off in standby, for example one gated by the strobe.

Model sweep rejected by Icarus
------------------------------

The first sweep of the model over supply, temperature and code kept its temperature points in
an unpacked array parameter, which Icarus does not support, so ``make model-sweeps`` stopped at
compilation. The points now come from a small function.

Standby against temperature read from the wrong file
----------------------------------------------------

The first collect step of ``make standby-temperature`` read its currents from the sign-off
table of values, which holds only each row's figure, and found no current for each supply. It
now reads every run folder's own log, and writes down whether the bench found the two standby
windows in agreement, so that the two unsettled points at tt stay in the record.

No pfet switch for vdd at 0.72 V
--------------------------------

The deep-sleep switch of the periphery's vdd was first planned as a pfet from vdd whose gate goes
to vddh when off, for a super cut-off. With 10 mV across it, a single pfet_01v8_lvt (L = 0.35 um)
conducts only enough for 34 kOhm um at ss, 0 C, 0.72 V, and a pfet_01v8 525 kOhm um, against
3.6 kOhm um for an nfet_01v8 whose gate is at vddh (one-off DC runs of single kit devices, W =
1 um). Read access at ss would have needed a millimetre of lvt pfet. The switch is an nfet with
its gate at vddh when on, as the design's other vdd pull-ups are. Off, with its gate and the rail
at vss, it leaks about 12 pA/um at ff, 70 C, so it is made only as wide as read access needs: 24
um grows read access at ss by about 2% over the macro with its rails joined (read_access at ss,
schematic with the extracted column; 120 um gave 0.46% and 48 um 0.97%).

Switched rails left to float in deep sleep
------------------------------------------

In the first deep-sleep split at ff, 70 C (sleep_split, schematic) the control's switched vddh
still sat at 1.757 V 20 us after sleep rose and vdd_sw at 0.12 V, still falling, so the vdd
switch's current moved from 3.8 to 29 pA between two windows and no figure settled. Nothing but
the blocks' own leakage discharged the rails, and the control's few pF take milliseconds that
way. Each switch now has a small nfet that holds its rail at vss while power_off is high, and
the split settles within 0.01% in its two windows.

Deep-sleep split over its run-time limit
----------------------------------------

The first sleep_split deck had not finished after 30 minutes at ff. ngspice limits the largest
step to the print step when none is given, 1 ns over 21 us, and abstol was 1e-18 with the hd
control in the deck. The deck now gives a 20 ns largest step and an abstol of 1e-16, with gmin
still at 1e-18.

Deep-sleep vddh current never settled
-------------------------------------

hold_leakage first held every supply's deep-sleep current to the relative settling test. At ff
the vddh current, 0.04 to 0.19 pA a bit and decaying, moved by a third between the windows, so
the deep-sleep figure failed although the total moved by 3%. The test is now on the total of
every supply and ibias, which is the figure, and each supply's later window is printed.

Checkerboard over its CPU budget with the deep-sleep periphery
--------------------------------------------------------------

The first checkerboard through a deep sleep took 22.6 CPU-minutes at tt, 25.1 at ss and 22.0 at
ff, with the machine's load average at 6 to 8 (macro run 18.5 minutes and trim step 4 at tt). In
a read_energy run of the landed and the new macro side by side, the new one took 19% more CPU a
time point and 7% more points, and in read_access at ss the macro with its switches took 10%
more a point than with its rails joined. The switches became one multi-finger device each, the
read after the light standby was dropped (the deep sleep that follows it is read back in full),
and the forced time points stop 8 ns into each read at 0.8 V and above, where every read edge
has passed by 5 ns. A largest step of 5 ns in the trim step changed neither its result nor its
cost (259 against 244 CPU-seconds), so it was not kept.

Clock load probe ended before its window
----------------------------------------

The first clock_loads probe stopped its run at the end of its charge window, and the window's
end, computed as 2e-9 + 4e-9, came out a rounding step past the last time point, so every call
failed with "the run does not cover". The run now lasts a ramp longer than the window.

Write margin moved with the time step
-------------------------------------

The first write_margin judged after the write moved by up to 40 mV with the largest time step
(fs, write 1: 321.5 against 354.5 mV). The cell's nodes hold under 1 fC, below the default
chgtol of 10 fC, and the decision sits near the latch's balance point for microseconds after the
word line falls. The deck now runs chgtol 1e-18 and reltol 1e-4, and lands within its search step
of runs at reltol 1e-5 and chgtol 1e-19 at all five corners.

Write margin trials stalled
---------------------------

With abstol at 1e-18 and a 1e12 Ohm resistor for the side of the word line that is off, 36 of
150 samples stopped with "timestep too small" at the bitline edge of the search with the word
line at vdd. abstol is now 1e-16 and the off side 1 GOhm.

Word line at vdd measured the driver
------------------------------------

The first margin with the word line at vdd ran the word-line driver from vdd, whose pfet_01v8
pull-up lifts the line to only 0.46 V in 50 ns at tt, so the figure was the driver's. The line is
now switched to a source at vdd with the selects' edges.

Write margin's known answer missed
----------------------------------

The measurement's known-answer test, a copy of the cell with ten times the pull-up and header
width giving a smaller margin, reads 387.5 against 390.6 mV at tt, within the search's step (4
times the width gives 395.3 mV). With 1.8 V on their gates the access devices pin both nodes to
the bitlines, and the cell decides on their difference once the word line falls, whatever its
pull-ups. The test stayed in as a listed miss in ``signoff/pending``. The margin with the word
line at vdd does show it: 168.75 mV, 131.25 mV at ten times and 68.75 mV at fifty times.

With the pair of headers (see "A header that cut nothing") the test passes: 393.75 mV for the
cell against 368.75 mV with ten times the width of both header devices and both pull-ups (at
tt, no mismatch). Which part of the cell's decision moved with the header is not traced. The test
widens both header devices and is no longer a listed miss.

Output path attempts before the budgets were met
------------------------------------------------

The output path met both budgets only once the shifter lost its input inverter, whose 3 um pfet
was most of the load on the latch output. Attempts on the way, in the sense_latch bench with a
real shifter on q (schematic; the first four with the typed loads of that bench):

- A pass nfet and an inverter-driven assist on the shifter, old latch: q could not rise, because
  the assist sank q's pull-up through the pass nfet while its gate was still high (strobe to q
  3.98 ns at tt, never reaching vdd/2 at ss or sf).
- Pass nfet 2/0.35 with no inverter and lim_p2 gated at vdd, old latch: 2.98 ns at ss and 4.70 ns
  at sf, 0 C, because the pass channel added about 7 fF to q.
- Pass 0.6/0.35 and lim_p2 0.42/0.8: 2.34 ns at ss and 3.49 ns at sf, 0 C.
- A faster latch (5/0.55 outer slave pfet): 1.60 ns at sf, 0 C, but a held 0 rose to 0.27 V at
  fs, 70 C, because the off inner slave pfet leaks into q during precharge against standard-Vt
  keeper nfets. The keepers became lvt, which holds it at 42 mV.
- With the extracted column's loads, dout fell 3.25 ns after q at fs, because the pass nfet has
  little gate drive at slow nfet and cold, and the master took 48.5 ns to reset after park at
  sf, 0 C, because the strobe-gated pfet above the sense-gated one robbed it of gate drive. The
  pass nfet is now 1.2 um, lim_p2 1.6 um long and the slave nfets 0.35 um long, and the two
  master pfets change places, which brings the reset to 34 ns.

The light-standby price is the latch holding 0, 11.9 nA at ff, 70 C against 5.3 nA, about
0.75 nA a bit for the macro (output_standby, schematic), within the 1.0 nA that deep sleep pays
for.

Sense latch bench read its standby too early
--------------------------------------------

The sense_latch bench read the parked current 70 ns after park, before it had settled, and gave
its first read only 30 ns of precharge. The parked current moved to the output_standby bench,
which waits 15 us and compares two windows, and the latch bench starts q low from an initial
condition.

Command benches on two threads
------------------------------

ngspice runs the BSIM4 load on two OpenMP threads unless ``num_threads`` is set. signoff's own
start-up file sets it for the decks that signoff runs, but the command benches ran ngspice in
their own folders without it, so each of those runs used two threads, and with seven sign-off
jobs at once the machine's eight cores carried fourteen. One read_window sample at tt alone took
33.9 CPU-seconds on two threads and 28.1 on one (21.2 and 28.5 s of wall time). The project's
runner, ``benches/simulate.py``, now writes a start-up file with ``set num_threads=1`` into every
run's folder.

Column bench on undrawn neighbours
----------------------------------

Once the column's bench placed the schematic write driver and sense latch on its bitlines, the
column's own configuration failed both of its rows ("write_driver, sense_latch has no layout yet;
met on the schematic"), because a row of a drawn block may not rest on an undrawn one. The write
bitlines are now held at vdd, as the write driver's pull-ups hold them in a read, and the sense
latch's input is a capacitor found by charge over swing on the latch's schematic in the same run
(``benches/loads.py``, 3.4 to 4.5 fF over the five corners).

Whole-macro runs spent most of their time expanding the netlist
---------------------------------------------------------------

In the first CI run of the deep-sleep macro every checkerboard ran past its 30 minutes and the
whole of ``.ci/run`` took 286.5 CPU-minutes. A copy of the read_access deck at ss with ngspice's
own accounting took 14.6 minutes for 1094 time points: 139 s of transient analysis, 738 s of
subcircuit and parameter expansion and 194 s of netlist parsing, with seven other runs on the
machine. The same deck stopped after 2 ns spent 477 s expanding and 143 s parsing with one other
run on the machine, and as much with the kit's standard-cell library cut to the 15 cells used.
The read_window deck, about a seventh of the macro's devices, expanded in 7.3 s, so the expansion
grew much faster than the device count. The cause was the start-up of the command benches' runs:
signoff starts its own decks in ngspice's HSPICE compatibility mode (``set ngbehavior=hsa``), and
the command benches ran without it. With that one setting the same 2 ns deck expands in 24.8 s
and parses in 9.8 s. ``benches/simulate.py`` now starts every run with signoff's start-up lines.

Checkerboard over its CPU budget after the start-up repair
----------------------------------------------------------

With ngspice started as signoff starts it, the clean-clone CI run of commit 4f65ff1 took the
read_access bench at ss from 701 to 293 CPU-seconds a macro run (10 cycles, 1094 time points, seven
sign-off jobs at once), with the same figures to the last digit printed (11.3131 ns, 1.657% over the
unswitched macro). The checkerboard did not gain as much: its trim step took 369 to 394 CPU-seconds
at the five corners (233 to 242 in the run before the repair, on the same load), and no macro run of
the 67 cycles had finished 30 minutes after its bench started. At read_access's 0.27 CPU-seconds a
time point (293 s over 1094 points, parsing included), the 6697 points of the checkerboard at tt in
an earlier clean-clone run would take about 30 CPU-minutes, and 36 with the trim step, a corner,
against the 15 that the project allows, where the macro before deep sleep took 10.5 to 11.4
CPU-minutes a corner with its trim step (clean-clone run of a4cbaf3). What made each time point
dearer (the deep-sleep periphery, the eight-stack replica or the new output path) is not yet found.
The bench's time-out is 60 minutes until the run is cut, and the whole of ``.ci/run`` is over its
150 CPU-minutes until then.

A copy of the trim step at tt, run twice side by side beside the sign-off jobs of a CI run, took the
same 29388 time points and 138874 iterations with either start-up, but 374 s of transient
analysis in the HSPICE compatibility mode against 282 s without it. The mode makes the expansion
of the whole macro fast and each iteration of a run dearer; why is not yet found.

The clean-clone CI run of commit cab68ff, on the same circuits and settings with seven sign-off
jobs at once, took 103 to 116 CPU-seconds for the trim step and 714 to 826 for the macro run, 13.8
to 15.6 CPU-minutes a corner, so the 369 to 394 seconds of the trim step above came from a machine
about three times slower a time point rather than from the circuits. The checkerboard at ss is
still over the 15 minutes a corner, by 0.6, and the whole of ``.ci/run`` took 174.2 CPU-minutes
against 150. The time-out stays at 60 minutes, since a machine 2.5 times slower would take about
39 minutes a corner. The clean-clone run of b64a323, the same benches, took 14.5 to 16.5
CPU-minutes a corner (ss 16.5, fs 15.8, sf 15.4) and 183.8 CPU-minutes in all, so the miss
stands.

Strobe spread set by one replica stack
--------------------------------------

With a single replica read stack in the delay line, the strobe at ss, 0 C, 0.72 V spread with a
sigma of 1.31 ns of its 8.5 ns over 220 mismatch samples, as much as one cell's read stack and
uncorrelated with the read-0 time, so the slowest of 256 cells against a strobe drawn 3 sigma
early left no margin. The delay line now has eight separate replica stacks in parallel, each its
own instance so that each draws its own mismatch, with the ramp load, precharge and trim
switches scaled with them. In read_window at ss (20 samples, clean-clone run of cab68ff,
extracted column) the strobe's sigma at code 3 is 0.42 ns of its 8.8 ns.

A header that cut nothing
-------------------------

The header (0.84/0.15) was wider and shorter than the pull-ups it feeds (0.42/0.35), so in the
state with QB high it supplied all that the cell leaked at a Vsg of 0.3 mV, the rail never dropped,
and the cell drew exactly what the same cell without a header draws (4.64 pA at ff, 0.106 pA at
tt). ``make header-sweep`` now holds single cells in that state for 200 ms at tt, ff and sf over 21
header sizes (one pfet_01v8 of 0.42 or 0.84 um by 0.15 to 4 um, or two in series). A weaker header
lets the rail and QB settle lower, but it saves only what the lower rail takes off the off
pull-down on QB through its drain bias (0.0888 pA at 0.80 V against 0.0843 pA at 0.58 V at tt), and
at ff the access device on Q, which no header touches, carries 2.21 of the 4.64 pA. The best size
in the sweep, a single 0.42/4.00, draws 1.10 times less than the 8T cell, against the 1.5 asked.

Three sizes were taken further:

1. A single 0.84/0.70, the longest that fits the cell, 1.088 times less at tt, failed the hold
   margin at sf (-74.3 mV, mean minus 3 sigma, with samples at 0 mV).
2. A single 0.84/0.35, 1.063 times less, met the hold row in 30 samples at sf (138.2 mV), but in
   200 samples one lost its held 1 with blb low. 0.84/0.25 and 0.42/0.35 did the same.
3. Two 0.84/0.25 in series, 1.045 times less at tt and 1.043 at ff, lost no sample in 400 at sf
   (smallest 172.5 mV): the pair averages the header's threshold mismatch, which sets the rail.

The cell now has the pair, which fits the drawn header strip as it is, and the cut-off row stays in
``signoff/pending`` with these figures. Q's rise after a write of 0 at ss, 0 C, 0.72 V (to 99% of
vdd after the word line falls) grew from 279 to 423 ns in the end_of_write bench, and the
checkerboard prints the read-0 margin of the reads just after a write apart from the others.

Cell comparison read before its rail settled
--------------------------------------------

With the pair of headers, the rail of a cell holding QB high settles over about 20 ms at tt and
1 ms at ff. hold_leakage's cell comparison held the cells for 2 ms and read 0.066 pA for that
state against 0.1014 pA settled, while its two back-to-back windows agreed within 0.7%. The cells
are now held for 200 ms and read in windows that end at 100 and 200 ms.

Standby figures read before they settled
----------------------------------------

hold_leakage read light standby 3.5 to 4 us and deep sleep 2 to 2.5 us into each mode, while at tt
the periphery's stacked nodes settle over tens of microseconds. Holding each mode for a
millisecond inside the one run of the macro failed three ways. The stimulus printed its times to
six digits, so 0.2 ns edges 2 ms into the run lost their width. A largest step of 5 us through the
whole run made the write and read cycles thrash: 12 us of them had not finished in 23 CPU-minutes,
against 5 with a 10 ns largest step. Zero-volt sources in each block's supply pins, for the split
by block, made every step about four times dearer, since their branch currents must converge to
the bench's abstol of 1e-16 A (2.5 us took 165 CPU-seconds without them and more than 700 with).

Each state is now written in a run of its own with a 10 ns largest step and taken 1 us into light
standby, where ngspice writes every node's level (``wrnodev``). A second run starts from those
levels with every input still, holds light standby for 1 ms and deep sleep for 1 ms with a 5 us
largest step, and reads two windows 0.5 ms apart in each mode. The split uses the switches' own
drain currents instead of zero-volt sources. Three faults of the hand-over were found on the way.
An .ic line on a node that a source of the deck holds (the ibias supply) made ngspice stop with
"out of memory" before its first step, so those lines are dropped. ``wrnodev`` leaves out every
node with '#' in its name, which the kit's standard cells use inside, so the runs take a copy of
the cells with the '#' spelt out. It also leaves out the models' own body nodes, about 14700 of
them, and started at 0 V with ``uic`` they kicked the switched vddh rail to 2.13 V in the first
step, which at ff flipped every level shifter. The still run now starts from an operating point
with the written nodes held instead of ``uic``.

Wake-up timed at the bench's own first edge
-------------------------------------------

wake_up lowered sleep 100 ns before its first clock edge and printed 100 ns, a constant of its
schedule. It now wakes the macro four times in one run, 100, 20, 5 and 2 ns before the first edge,
and reports the shortest delay whose first read is right and strobes within 10% of the reads after
it, with every longer delay passing too. At 2 ns the control's rail (vddh_ctrl) is still near 0 V
when the edge comes, so no word line or strobe follows. A first version read the same word before
and after each sleep, and at ss its 2 ns wake showed every read right with no word line and no
strobe at all, because the sense latches keep about 0.23 V of the last word through deep sleep.
The wakes now take turns at the word they read first, and the strobe check stays.

CI over its budget after the retention and wake-up repairs
----------------------------------------------------------

The clean-clone run of b90deac took 192.7 CPU-minutes, against 150, and the checkerboard 15.2 to
17.0 CPU-minutes a corner, against 15. The retention holds (hold_leakage 17.5 against 15.0 in the
run of bc5d401) and the wake-up search at two corners (10.2 against 4.4) added what structure took
off elsewhere. Tried on the way, each on the checkerboard at tt unless stated:

1. A largest step of 50 ns instead of 10 ns saved 1.5% (861 against 875 CPU-seconds, the same
   figures within 0.2 ps), since 73 of the run's 100 time points a cycle fall in the 5 ns after
   each clock edge. Not kept.
2. Gear's order up to 3 (``maxord=3``) took read_window's deck through 2606 time points
   against 2605, and the checkerboard's CPU moved by less than the machine's load does. Not kept.
3. read_access leaves out its run with the switches shorted once the switched macro has read
   wrong, which took the planted replica fault's rerun from 342 to 237 CPU-seconds. Kept.
4. The wake-up search wakes the macro four times in one run (4.9 and 5.3 CPU-minutes at ff and
   ss) rather than once a delay, and hold_leakage holds each mode in a still run of about 470
   time points for 2 ms. Kept.

The forced time points through each read are breakpoints, and ngspice restarts its step at a
tenth after each one, which costs about six points a corner once the read's edges have passed.
A finer analysis of that cost, and of the 4.8 to 5.0 iterations a time point, is the next step.

Header sweep on the way
-----------------------

The sweep's first cell deck read 4.69 pA at ff against the 4.64 pA of hold_leakage's cell
comparison, because it started ngspice without the project's start-up lines (the HSPICE
compatibility mode among them); it now writes them. Runs of 20 ms at tt were still moving for the
weakest headers, so each cell is held for 200 ms and read in windows ending at 100 and 200 ms. An
operating point in place of the hold landed on the cell's metastable point for long headers (46
pA), so only the transient is used. The deck of Q's rise after a write of 0 let its step grow to
tens of milliseconds through the hold and then collapsed at the word line's edge, so the hold's
step is capped at 10 us. Early attempts edited the cell's netlist in place while other benches
ran, and two of those runs simulated a trial header; their figures were discarded, and attempts
now run on copies.

A measure allowed to fail voided its run
----------------------------------------

deck.py's ``--may-fail`` let a named measure find nothing, but run_spice voided any run whose log
held an error line, and a failed measure prints "Error: measure", so the option could never have
taken effect. run_spice now takes the measures that may fail and passes over their lines only.

Read energy over its limit once the control's cells were drawn and the pins paid as drivers pay
------------------------------------------------------------------------------------------------

read_energy took the control's cells from the kit's plain netlists, which carry no junction areas
and no wiring, put no wire on the control's own nets, and counted each input as the integral of
its source's voltage times its current. A source behind 500 ohm takes back on each falling edge
about half of what it gave on the rise, which a CMOS driver cannot. Counted with the cells that
Magic extracts from the kit's layouts, an estimated wire on every net inside the control, and
each input as the charge its driver gives while pulling up times 1.8 V, a read cost 4.55 pJ at tt
against 3.5 (vdd 1.011, vddh 2.398 of which the control took 1.677, ibias 0.090, clock 1.045 pJ).
The cause was the clock. clk drove the 22 registers and the 65 clock-phase gates directly, about
0.32 pF with its estimated wire, and every register's internal clock nodes switched in every
cycle, whether it read, wrote or idled.

The first attempt stands. The 16 data registers take a clock gated by we through the kit's clock
gate (dlclkp_2), and the 48 write gates take a write clock, an or2b_4 of clk and the registered
write, which stays high outside the low phase of a write. The read gates and rd_start keep clk,
so the read path keeps its gates, and the checkerboard's strobe and read-0 margins moved by at
most 0.03 ns. A read now costs 3.236 pJ at tt (vdd 1.011, vddh 1.790 of
which the control takes 0.806, ibias 0.090, clock 0.338, the other inputs 0.007 pJ) and 4.297 pJ
at ff. The write selects fall 0.4 to 0.6 ns later after clk rises than before, since the write
clock drives 0.16 pF. In a deck of the control alone with its drawn cells, kept outside the
project, the next row's enable fell at least 0.48 ns after the last row's select at ff and no
select glitched at tt, ss or ff, and a write cycle cost about 4% more than before, because the
write clock's charge now comes from vddh rather than from the clock's driver. end_of_write now
places the write clock's or2b_4 before its phase gates, with the other write gates and the wire
estimate as its load. Run once at tt without mismatch, it kept both writes. ``make end-of-write``,
its mismatch run, has not been rerun.

The wire estimate errs high. Against the extraction of the routed logic in the flow bench, at
its slow corner, a net of fanout 1 carries about 1.2 fF where the estimate gives 4.0 fF, and a
net of fanout 20 to 33 about 28 fF where it gives 35 to 49 fF.

The clock-gated control with its wire estimate costs time points. Run side by side at tt, the
checkerboard's macro run took 7766 time points and 1003 CPU-seconds against 6702 and 848 with the
former control, the extra points in the 5 ns after each clock edge, and hold_leakage's entry runs
took about 10400 iterations against 7000. The clean-clone run of 7d21d1f took 242.7 CPU-minutes,
against 192.7 for b90deac, of which the machine took a share: read_window's unchanged counts took
27% longer (43% in the run of be21f67). Both CPU rows stay pending. In the same run the deep-sleep total at tt fell 6.6%
between hold_leakage's two windows, against the 5% it asks, because its vddh part fell 11% over
the half millisecond where it fell 1.6% with the former control. The cause was not traced past
the control's rail, which the extra wire on its nets leaves collapsing more slowly. hold_leakage
now holds deep sleep for 2 ms and reads it in windows ending at 1.5 and 2 ms, and at tt the total
then agreed within 1.3% (0.164 and 0.162 pA a bit, all 0s), for about 200 more time points in
each still run.
