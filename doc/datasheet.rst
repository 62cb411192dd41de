Kalvault datasheet
==================

Kalvault is a 16-word by 16-bit quasi-static SRAM macro on SKY130 for an always-on retention
domain. It is meant to hold a few words of state (wake-up vectors, counters, keys) while the
rest of the chip is off, and so it is sized for standby current first and speed second. The
array and its periphery run from vdd, 0.72 to 0.88 V, and the control logic and the data
outputs from vddh at 1.8 V, over 0 to 70 C.

Each bit is a 9T cell. The pull-ups of its latch are fed through a pfet header, two devices in
series, gated from the stored node QB, and it is read single-ended through a two-nfet read stack onto a read bitline
(RBL). A stored 0 discharges the RBL in the read-0 time, and a stored 1 lets it leak away much
more slowly, so the sense strobe must land in the window between the two. That window moves
with process, supply and temperature. The strobe therefore comes from a delay line whose
pull-down is eight replicas of the cell's read stack, with a 3-bit trim code that sets its load.
The trim code is found once, at power-up, by a search in the macro's logic, and is then held.

The macro has three modes. It is active while clk runs. In light standby, after one idle cycle
with clk stopped low, everything stays powered and dout keeps the last word read. In deep sleep,
raised on ``sleep`` from light standby, power switches cut the periphery and the control off
both supplies, and only the cells, the word-line and write drivers' hold-off devices and the
isolation logic stay on. Every word is kept in every mode.

A typical use is as follows. At power-up the system holds rst_n low, then releases it and
clocks the macro for about 150 cycles while the trim search runs. Once done is asserted the
macro takes ordinary reads and writes. Before the domain sleeps, one idle cycle is given, the
clock is stopped low, ibias is stopped and ``sleep`` is raised. To wake, ``sleep`` falls and
ibias returns, and the first clock edge follows after the wake-up time.

Every figure below names its source. "Extracted" means the whole macro with the drawn column
extracted by Magic in all 16 places and every other block as schematic, "schematic" means
schematic blocks alone, and "model" means the real-number SystemVerilog model of the read path,
whose parameters come from the block benches. In every macro bench each net inside the control
carries an estimated wire (the length that the Liberty's wire-load table gives for its fanout, at
the stock flow's capacitance per um), and the read energy figures also take the control's
sky130_fd_sc_hd cells as the kit draws them, extracted by Magic with their junction areas and
wiring. Unless a table says otherwise the figures come
from the sign-off run of a clean clone (``.ci/run``) of commit be21f67, named in the README.

Pins
----

The analog macro, ``netlist/kalvault.spice``:

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 62

   * - Pin
     - Direction
     - Level
     - Function
   * - clk
     - in
     - vddh
     - Clock, 100 ns cycle at 50% duty. High phase: precharge and decode. Low phase: word
       lines, write data and strobe.
   * - we, re
     - in
     - vddh
     - Write and read, registered on the rising edge of clk. Both high is a read.
   * - addr[3:0]
     - in
     - vddh
     - Word address, registered on the rising edge of clk.
   * - din[15:0]
     - in
     - vddh
     - Write data, registered on the rising edge of clk.
   * - trim[2:0]
     - in
     - vddh
     - Strobe delay code. Must be held steady through the low phase of every read.
   * - ibias
     - in
     - current
     - Strobe bias, 0.5 uA nominal, sunk to vss through nfets. May stop in standby and deep
       sleep and must be back 400 ns before the first rising clock edge.
   * - sleep
     - in
     - vddh
     - Deep sleep while high. Raised only in light standby, and lowered at least 20 ns before
       the first rising clock edge (5 ns shown at ss and ff, 2 ns fails).
   * - dout[15:0]
     - out
     - vddh
     - Read data, valid from the read's strobe until the next read's strobe, kept through
       light standby, clamped low in deep sleep, and not valid from ``sleep`` falling to the
       strobe of the first read.
   * - vdd
     - supply
     -
     - Array and periphery, 0.72 to 0.88 V.
   * - vddh
     - supply
     -
     - Control logic, level shifters and the deep-sleep control, 1.8 V.
   * - vss
     - supply
     -
     - Ground.

The macro's logic, ``rtl/kalvault_logic.sv``, contains the control and the trim search and goes
through the digital flow on sky130_fd_sc_hd. Besides the control's inputs it has these pins:

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - rst_n
     - in
     - Asynchronous reset of the trim search, active low. Releasing it starts a search.
   * - dout0
     - in
     - dout[0] of the macro, which the search compares with the checkerboard.
   * - trim[2:0]
     - out
     - To the macro's trim pins. During the search they follow the code under test, and from
       the edge that asserts done they carry the code kept.
   * - done
     - out
     - Asserted when the search has ended, then held until the next reset.
   * - fail
     - out
     - Asserted with done when no code read all 16 rows right. The macro must then not be
       used, because no strobe delay is known to work.
   * - wsel, rsel, w0, w1, pre, park, rd_start
     - out
     - The control's outputs to the word-line drivers, write drivers, precharge, park and
       delay line.

Operation
---------

Every command is registered on the rising edge of clk, and the control decodes the address in
the high phase. A read also precharges the RBLs to vdd in the high phase (pre). In the low phase
each select comes from a NOR of a clock and its enable, so nothing opens before clk falls. The
read selects and rd_start take clk itself. The write selects and write data lines take a write
clock that follows clk only in write cycles, and the data registers take din through the kit's
clock gate only when we is high, so a read switches none of them. A write
raises the selected write word line, boosted to vddh, and drives each column's write bitlines
from din. A read raises the selected read word line and starts the delay line, whose strobe
latches every column's sense output. q of each latch goes through a level shifter to dout at
1.8 V. Outside reads the RBLs are parked at ground (park), which removes the read stacks'
leakage paths.

The waveforms below show a write of word D to address A, then a read of A. Inputs are shown
changing in the middle of the low phase, as every bench drives them.

.. code-block:: text

                     |<----------- write A ---------->|<----------- read A ----------->|
   clk       ________/"""""""""""""""\_______________/"""""""""""""""\_______________/"""""""
   we        _/"""""""""""""""""""""""""""""""\______________________________________________
   re        _________________________________/"""""""""""""""""""""""""""""""\______________
   addr      =X============== A ==============X============== A ==============X==============
   din       =X============== D ==============X==============================================
   pre       ________________________________________/"""""""""""""""\_______________________
   park      """""""""""""""""""""""""""""""""""""""""\_______________________________/""""""
   wwl[A]    _________________________/"""""""""""""""\______________________________________
   rwl[A]    _________________________________________________________/"""""""""""""""\______
   rd_start  _________________________________________________________/"""""""""""""""\______
   strobe    ____________________________________________________________/""""""""""""\______
   dout      ======================== earlier word ========================X======= D =======

The strobe comes t_strobe after clk falls (2.31 ns at tt and 9.80 ns at ss at code 3, from
the model), and q settles t_cq after that. Read access is measured from the read word line to q.
dout follows q through the level shifter, 0.6 to 1.2 ns later at the five corners (level_shifter
bench, schematic), and must be taken at the rising edge that ends the read cycle or later.

Light standby
~~~~~~~~~~~~~

Light standby is entered by one clock cycle with we and re both low, after which clk is stopped
low. Every word line is then low, both write bitlines of every column sit at vdd, and every RBL
is parked at ground. ibias may then be stopped. The delay line's detector is held at ground by
its own reset while its start input is low, so nothing in the macro waits on ibias between reads
or in standby. ibias must be back at least 400 ns before the first rising edge, which lets its
diode node recharge through the 200 fF of bias line that every bench assumes.

Deep sleep
~~~~~~~~~~

Deep sleep is entered from light standby by raising ``sleep`` (a vddh-level input) and left by
lowering it. The cells keep vdd and their data. ``sleep_control``, on the always-on vddh, turns
off three power switches: an nfet in series with the periphery's vdd (its gate at vddh when on),
feeding the sense latches, the vdd side of the level shifters, the delay line and the read-bitline
precharge, and pfets in series with the vddh of the level shifters and delay line and of the hd
control. Each switched rail is then pulled to vss by a small discharge nfet, so that no rail
floats. Rising ``sleep`` also sets an isolation latch whose output holds every word line low
through a gate in each word-line driver, holds every write driver's bitlines at vdd from the
array's own supply, keeps pre low and park high, so every read bitline stays parked, and clamps
dout low. The first rising edge of clk after ``sleep`` falls clears the isolation latch.

.. code-block:: text

               standby          deep sleep                        wake-up
   clk      _/""\_______________________________________________________________/""""\____
   we, re   ==X____________________________________________________________________X= read
   sleep    ____________________/"""""""""""""""""""""""""""""""""\__________________________
   ibias    =======\________________________________________________/=========================
   vdd_sw   """"""""""""""""""""""\__________________________________/""""""""""""""""""""""
   dout     ===== last word ========X_________ clamped low __________X== not valid ==X= word =
                   |<-- >= 1 cycle, clk low -->|                     |<- >= t_wake ->|
                                                           ibias back >= 400 ns before the edge

The sequence: one idle cycle (we and re low), clk stopped low, then ``sleep`` raised at any
time; ibias may stop before or after. To leave, lower ``sleep``, restore ibias at least 400 ns
before the first rising edge, and give the first edge at least the wake-up time after ``sleep``
fell. dout is clamped low in deep sleep and is not valid between ``sleep`` falling and the
strobe of the first read. Writes and reads in the first cycle after the wake-up are served as
any other.

The wake_up bench (extracted) wakes the macro four times in one run. Before each wake a deep
sleep is held with ibias stopped, ibias returns 400 ns before the first rising edge, and
``sleep`` falls 100, 20, 5 or 2 ns before that edge. Three words are read after each wake, and a
wake passes when every read is right and the first strobes within 10% of the last. The wake-up
time is the shortest delay that passed with every longer one passing too:

.. list-table::
   :header-rows: 1

   * - Corner
     - 100 ns
     - 20 ns
     - 5 ns
     - 2 ns
     - Wake-up time
   * - ss, 0 C, 0.72 V
     - right, 0.30%
     - right, 0.30%
     - right, 0.30%
     - first read lost
     - 5 ns
   * - ff, 70 C, 0.88 V
     - right, 0.13%
     - right, 0.10%
     - right, 0.08%
     - first read lost
     - 5 ns

The switched rails were back within 1% of their supplies 5.8 ns (vdd_sw), 3.3 ns (vddh_sw) and
4.1 ns (vddh_ctrl) after ``sleep`` fell at ss, and 6.0, 3.0 and 3.8 ns at ff. At 2 ns the
control's rail is still near 0 V when the edge comes, so the control misses the read. These are
schematic periphery figures without mismatch, so the pins and timing tables ask for 20 ns, a
delay that also passed.

Trim
~~~~

After rst_n is released the search writes the checkerboard (0x5555 at even addresses, 0xAAAA
at odd ones), then reads the 16 rows of column 0 at each of the eight codes and marks a code as
passing when all 16 reads come back right. It keeps the centre of the longest run of passing
codes, rounded down, and the first run on a tie. For example, passing codes 2 to 7 give code 4,
and codes 0 to 1 with 4 to 6 give code 5. The search asserts done 147 cycles after rst_n is
released. It is meant to run at 27 C and 0.8 V, and the code then holds over the whole range of
supply and temperature.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - Parameter
     - Value
     - Source
   * - Clock period, duty cycle
     - 100 ns, 50%
     - every bench
   * - Inputs settled after the previous rising edge, at the latest
     - 20 ns
     - flow constraint
   * - Inputs held after the registering rising edge, at least
     - 0 ns
     - flow constraint
   * - Read access, RWL to latched data, ss, 0 C, 0.72 V, trimmed
     - 11.34 ns
     - extracted, read_access
   * - Sense latch, strobe to q, worst corner (ss)
     - 1.58 ns
     - schematic, sense_latch
   * - Level shifter, q to dout falling, worst corner (ss)
     - 1.20 ns
     - schematic, level_shifter
   * - Strobe to the next rising edge, ss, trimmed, least over all reads
     - 39.7 ns
     - extracted, checkerboard
   * - ibias restored before the first edge after standby or deep sleep
     - 400 ns
     - strobe_delay and checkerboard benches
   * - Wake-up, ``sleep`` falling to the first rising edge, at least
     - 20 ns
     - extracted, wake_up at ss and ff: 5 ns passed, 2 ns failed
   * - Trim search
     - 147 cycles
     - logic bench

Modes and current
-----------------

Current a bit is the macro's supply current over 256 bits, in the whole macro with its extracted
column. Active is a read in every 100 ns cycle with every dout bit toggling (read_energy), given
as each supply's energy over the cycle time and its voltage. For light standby and deep sleep,
hold_leakage writes every word, stops the clock and ibias, and 1 us into standby hands every node's
level to a second run in which all inputs are still. That run holds light standby for 1 ms and
then deep sleep for 2 ms, with a largest step of 5 us, and each figure is the mean over the last
0.1 ms of its mode. The mean over the 0.1 ms half a millisecond earlier must agree within 5%,
and every figure below did. The trim pins are at code 3.

.. list-table::
   :header-rows: 1

   * - Mode
     - Corner
     - Data
     - vdd
     - vddh
     - ibias
     - Power a bit
   * - Active
     - ff, 70 C, 0.88 V
     - reads
     - 87.6 nA
     - 40.8 nA
     - 1.95 nA
     - 154 nW
   * - Active
     - tt, 27 C, 0.8 V
     - reads
     - 49.4 nA
     - 38.9 nA
     - 1.95 nA
     - 113 nW
   * - Light standby
     - ff, 70 C, 0.88 V
     - all 0s
     - 0.758 nA
     - 0.021 nA
     - 0
     - 0.704 nW
   * - Light standby
     - ff, 70 C, 0.88 V
     - all 1s
     - 0.336 nA
     - 0.123 nA
     - 0
     - 0.517 nW
   * - Light standby
     - tt, 27 C, 0.8 V
     - all 0s
     - 4.67 pA
     - 1.78 pA
     - 0
     - 6.94 pW
   * - Light standby
     - tt, 27 C, 0.8 V
     - all 1s
     - 1.85 pA
     - 2.42 pA
     - 0
     - 5.83 pW
   * - Deep sleep
     - ff, 70 C, 0.88 V
     - all 0s
     - 6.16 pA
     - 0.319 pA
     - 0
     - 6.00 pW
   * - Deep sleep
     - ff, 70 C, 0.88 V
     - all 1s
     - 5.99 pA
     - 0.319 pA
     - 0
     - 5.85 pW
   * - Deep sleep
     - tt, 27 C, 0.8 V
     - all 0s
     - 0.139 pA
     - 0.023 pA
     - 0
     - 0.152 pW
   * - Deep sleep
     - tt, 27 C, 0.8 V
     - all 1s
     - 0.112 pA
     - 0.023 pA
     - 0
     - 0.130 pW

The switched rails' share, from the switches' own drain currents in the same runs (a bit):

.. list-table::
   :header-rows: 1

   * - Mode
     - Corner
     - Data
     - vdd_sw of vdd
     - vddh_sw and vddh_ctrl of vddh
   * - Light standby
     - ff
     - all 0s, all 1s
     - 752 pA, 330 pA
     - 9.3 and 11.1 pA, 109 and 13.3 pA
   * - Light standby
     - tt
     - all 0s, all 1s
     - 4.54 pA, 1.76 pA
     - 0.42 and 1.34 pA, 1.06 and 1.34 pA
   * - Deep sleep
     - ff
     - either
     - 1.24 pA
     - 0.006 and 0.012 pA
   * - Deep sleep
     - tt
     - either
     - 0.028 pA
     - under 0.0001 pA

In light standby the periphery on vdd_sw (the sense latches, level shifters and delay line) takes
nearly all of vdd. In deep sleep what is left on vdd is the cells and the write drivers holding
the bitlines, and what is left on vddh is sleep_control and the word-line drivers on the
always-on supply.

The active power a bit at tt counts the supplies and ibias. Each input is also paid for by its
driver on a 1.8 V supply, which gives the charge that flows into the pin while it pulls up and
gets none of it back. The clock and the other inputs cost their drivers 0.345 pJ a read, 3.45 uW
for the macro at one read a cycle, so a read, with 10 fF on each dout, costs 3.24 pJ in all (vdd
1.011, vddh 1.790, ibias 0.090, clock 0.338 and the other inputs 0.007 pJ). clk presents about
104 fF to its driver, and of vddh the control takes 0.806 pJ a read. At ff a read takes 4.30 pJ
(vdd 1.973, vddh 1.881, ibias 0.090, clock 0.345 and the other inputs 0.007 pJ, read_energy run
outside CI at ff on the circuits of 1e63d6d), the vdd part twice that at tt.

The specification's hold leakage row is the light-standby vdd figure at ff, 0.758 nA a bit
against 2 nA, 194 nA for the macro. Most of it is the 16 sense latches holding 0 and their level
shifters, 190 nA in the output_standby bench (schematic), the price of an output path that
meets its 2 ns and 3 ns budgets. A user who wants less sleeps: deep sleep at ff draws 6.48 pA a
bit in the worse state from every supply, of which the cells take 4.45 to 4.64 pA (hold_leakage's
cell comparison, schematic cells). At tt deep sleep draws 0.162 pA a bit, of which the cells
take 0.101 to 0.106 pA.

The sleep_split bench (schematic, one row and one column of each block on its own supply, scaled
to the macro's count, 11 to 21 us after ``sleep`` rises) splits the deep-sleep current by block.
It was run outside CI on the circuits of cab68ff, with the former single header, and not rerun:

.. list-table::
   :header-rows: 1

   * - Block, from its supply
     - ff, 70 C, 0.88 V, a bit
   * - Cells, from vdd
     - 2.37 pA
   * - Write drivers holding the bitlines at vdd, with the cells' access leakage
     - 2.79 pA
   * - vdd switch, off
     - 1.25 pA
   * - sleep_control, from vddh
     - 0.076 pA
   * - vddh switches, off
     - 0.023 pA
   * - Word-line drivers holding their lines low
     - under 0.03 pA
   * - Total
     - 6.47 pA

Its total, 6.47 pA, is within 0.2% of the macro's settled 6.48 pA in the all-0s state. The
cells' access leakage (2.21 pA a cell in the cell comparison) reaches them through the write
drivers, so the write drivers' own devices take about 0.6 pA a bit. ibias, left running in any
mode, is sunk whole through the delay line's diode nfet and adds its own 0.5 uA, 1.95 nA a bit,
more than everything else at ff in light standby.

The cell's own current
~~~~~~~~~~~~~~~~~~~~~~

hold_leakage also runs two QSRAM cells and two same-sized 8T cells (the cell without its header)
in standby bias for 200 ms with gmin at 1e-18, each terminal on its own source, and reads them in
10 ms windows ending at 100 and 200 ms (schematic cells):

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - State (QB)
     - Supply (vdd)
     - Access (bl, blb)
     - Read stack (rbl)
     - Total (vss)
     - QB and the rail
   * - ff
     - QSRAM
     - 0
     - 2.430 pA
     - 2.213 pA
     - 0.000 pA
     - 4.643 pA
     - 0 V
   * - ff
     - QSRAM
     - 1 (cut off)
     - 2.239 pA
     - 2.213 pA
     - 0.000 pA
     - 4.452 pA
     - 0.790 V
   * - ff
     - 8T
     - 0 and 1
     - 2.430 pA
     - 2.213 pA
     - 0.000 pA
     - 4.643 pA
     - 0 or 0.880 V
   * - tt
     - QSRAM
     - 0
     - 0.0930 pA
     - 0.0129 pA
     - 0.000 pA
     - 0.1059 pA
     - 0 V
   * - tt
     - QSRAM
     - 1 (cut off)
     - 0.0885 pA
     - 0.0129 pA
     - 0.000 pA
     - 0.1014 pA
     - 0.664 V
   * - tt
     - 8T
     - 0 and 1
     - 0.0930 pA
     - 0.0129 pA
     - 0.000 pA
     - 0.1059 pA
     - 0 or 0.800 V

With QB high the two headers in series (0.84/0.25 each) cut off: they pass what the cell leaks
only once the rail, and QB with it, has dropped by 0.14 V at tt and 0.09 V at ff. The cell then
draws 1.045 times less than the 8T cell at tt and 1.043 times less at ff, against the 1.5 of the
project's own row (``cutoff_vs_8t``, pending). The lower rail saves only the drain-bias share of
the off pull-down on QB, and at ff almost half of the cell's current is the access device on Q,
which no header touches. The header was chosen from ``make header-sweep`` (schematic cells, held
200 ms at tt, ff and sf), which gives each of 21 sizes its current by path, QB's level, its hold
margin at 0.72 V and Q's rise after a write of 0 at ss:

.. image:: header_sweep.png
   :width: 90%

The weakest headers save up to 1.10 times at tt, but a single header of about the strength
chosen lost a held 1 with blb low in 1 of 200 mismatch samples at sf, and the longest that fits
the cell failed the hold margin there. The pair averages out the threshold mismatch that sets
the rail and lost no sample in 400 at sf. In the other state the header is fully on by
construction and the cell draws exactly what the 8T cell draws. The same figures at gmin 1e-19
moved by less than 0.01%.

Against temperature
~~~~~~~~~~~~~~~~~~~

Light standby, from ``make standby-temperature`` (hold_leakage at each temperature, extracted,
ibias stopped):

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - vdd, all 0s
     - vdd, all 1s
     - vddh, all 0s
     - vddh, all 1s
     - Windows agree
   * - ff, 0.88 V
     - 0 C
     - 3.75 pA
     - 8.85 pA
     - 2.46 pA
     - 3.85 pA
     - yes
   * - ff, 0.88 V
     - 27 C
     - 66.3 pA
     - 49.9 pA
     - 3.82 pA
     - 14.1 pA
     - yes
   * - ff, 0.88 V
     - 50 C
     - 0.267 nA
     - 0.143 nA
     - 8.6 pA
     - 46.8 pA
     - yes
   * - ff, 0.88 V
     - 70 C
     - 0.758 nA
     - 0.337 nA
     - 23.6 pA
     - 0.124 nA
     - yes
   * - tt, 0.8 V
     - 0 C
     - 0.287 pA
     - 0.84 pA
     - 2.07 pA
     - 1.86 pA
     - no
   * - tt, 0.8 V
     - 27 C
     - 1.37 pA
     - 6.05 pA
     - 2.44 pA
     - 2.92 pA
     - yes
   * - tt, 0.8 V
     - 50 C
     - 13.2 pA
     - 20.7 pA
     - 3.29 pA
     - 6.97 pA
     - no
   * - tt, 0.8 V
     - 70 C
     - 83.5 pA
     - 37.1 pA
     - 5.58 pA
     - 18.1 pA
     - no

This sweep was run on the circuits of cab68ff, with the former header and the former
hold_leakage, whose two windows, 3 to 3.5 us and 3.5 to 4 us into standby, came before the
figures at tt had settled. At tt, 0 C, 50 C and 70 C the windows did not agree within 5%, and the
later window is given there. It has not been rerun with the still run that the bench now uses,
so the tt rows of this table are not settled figures; the settled ones at 27 C are in "Modes and
current".

With ibias left running through both modes (``make standby-bias``, tt and ff, extracted) ibias
adds 1.953 nA a bit, and vdd and vddh moved by less than 0.01% at both corners.

.. image:: standby_temperature.png

Retention voltage
~~~~~~~~~~~~~~~~~

The retention voltage is the lowest vdd, on a 10 mV grid, at which the hold margin's mean minus
3 sigma of 30 samples is at least 15 mV in both states (``make retention``, schematic cell, at
each corner's process and temperature, run with the former single header and not rerun): 230 mV at tt, 250 mV at ss, 200 mV at ff, 140 mV at fs
and 350 mV at sf. At ff, 70 C one cell draws 3.17 pA at 350 mV and 2.82 pA at 200 mV in either
state, against 4.64 pA at 0.88 V (cell_hold, schematic cell). The macro has not been run with vdd
lowered in deep sleep, so the periphery's share at those supplies is not known, and lowering vdd
in deep sleep is not a supported use yet.

Figures before and after trim
-----------------------------

The trim code moves only the strobe. The figures before trim are taken at code 0. At every
corner the search passed all eight codes and kept code 3, in the checkerboard's own trim step on
transistors and in the logic bench around the model.

Read access and bit errors on transistors, from the model bench's whole-macro run (extracted)
at codes 0, 3 and 7, each read of all 0s and all 1s, in the clean-clone run of be21f67:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0, before trim
     - Code 3, kept
     - Code 7
   * - tt, 0.80 V, 27 C
     - 2.36 ns, 0 errors
     - 2.66 ns, 0 errors
     - 3.02 ns, 0 errors
   * - ss, 0.72 V, 0 C
     - 8.54 ns, 0 errors
     - 11.32 ns, 0 errors
     - 14.49 ns, 0 errors
   * - ff, 0.88 V, 70 C
     - 1.51 ns, 0 errors
     - 1.60 ns, 0 errors
     - 1.69 ns, 0 errors
   * - fs, 0.72 V, 0 C
     - 6.16 ns, 0 errors
     - 7.66 ns, 0 errors
     - 9.29 ns, 0 errors
   * - sf, 0.72 V, 70 C
     - 2.86 ns, 0 errors
     - 3.16 ns, 0 errors
     - 3.54 ns, 0 errors

The same figures from the model with the committed data package, ``model/kalvault_model_data.sv``
(``make model-tables``), and its error against the transistors:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 3
     - Code 7
     - Worst error
   * - tt, 0.80 V, 27 C
     - 2.22 ns (6.2%)
     - 2.45 ns (7.9%)
     - 2.77 ns (8.0%)
     - 8.0%
   * - ss, 0.72 V, 0 C
     - 8.34 ns (2.2%)
     - 10.87 ns (3.9%)
     - 14.24 ns (1.7%)
     - 3.9%
   * - ff, 0.88 V, 70 C
     - 1.45 ns (3.9%)
     - 1.51 ns (5.4%)
     - 1.59 ns (6.2%)
     - 6.2%
   * - fs, 0.72 V, 0 C
     - 5.66 ns (8.0%)
     - 6.95 ns (9.4%)
     - 8.66 ns (6.8%)
     - 9.4%
   * - sf, 0.72 V, 70 C
     - 2.74 ns (4.1%)
     - 3.04 ns (3.9%)
     - 3.43 ns (3.1%)
     - 4.1%

The package was regenerated by ``make model-data`` from the block decks of the circuits of
commit 1e63d6d. The model bench evaluates it at each corner's process, supply and temperature
beside a package built afresh from its own block run, and the own row ``model_committed`` holds
it to 15%. In the clean-clone run both gave the read access times above to the last digit
printed, because both come from the same block decks at the same points.

Every row of the specification, after trim (code 3) and before it (code 0). The logic and flow
rows do not depend on the code and are in the README.

.. list-table::
   :header-rows: 1
   :widths: 24 12 30 34

   * - Row
     - Limit
     - After trim, code 3
     - Before trim, code 0
   * - Checkerboard and inverse, bit errors
     - at most 0
     - 0 at every corner, through a deep sleep (extracted, checkerboard)
     - 0 at every corner in the model bench's reads of all 0s and all 1s at code 0 (extracted); the
       checkerboard itself runs trimmed only
   * - Read access, ss, 0 C, 0.72 V
     - at most 25 ns
     - 11.34 ns (extracted, read_access)
     - 8.58 ns (extracted, model bench)
   * - Read-window ratio, 20 mismatch samples a corner
     - at least 10
     - 258 at ss, sample 15 (extracted, read_window, codes 3 to 7 latched right in every sample)
     - The same ratio, because it does not depend on the code. Code 0 is not run in read_window
   * - Write margin, mean minus 3 sigma
     - at least 60 mV
     - 319.5 mV at fs (schematic cell)
     - The same, because the cell bench has no strobe
   * - Hold margin at 0.72 V, mean minus 3 sigma
     - at least 15 mV
     - 163.7 mV at sf (schematic cell)
     - The same, because the cell bench has no strobe
   * - Hold leakage a bit, vdd, ff, 70 C, 0.88 V
     - at most 2 nA
     - 0.758 nA (extracted, hold_leakage)
     - 0.758 nA (extracted, hold_leakage_code0, ``make before-trim``, on the circuits and bench of
       cab68ff, not rerun)
   * - Read energy a 16-bit access, tt, 0.8 V, 27 C, 10 fF on each dout
     - at most 3.5 pJ
     - 3.236 pJ (extracted, the control's cells as drawn, read_energy)
     - 3.118 pJ (extracted, the control's cells as drawn, read_energy_code0, ``make
       before-trim``, run outside CI on the circuits of 1e63d6d)
   * - Model against transistor read access
     - at most 15%
     - 9.4% at fs, worst of codes 0, 3 and 7 (model against extracted)
     - Included: code 0 is one of the codes compared
   * - Hold margin, stretch
     - at least 40 mV
     - 163.7 mV at sf (schematic cell)
     - The same
   * - Leakage against a same-sized 8T cell, stretch
     - at least 2
     - 1.00, missed (schematic cells)
     - The same, because the cell bench has no strobe

Strobe delay and read window against code
-----------------------------------------

From the model (``make model-sweeps``, ``doc/model_sweep.csv``, with the committed data package
of ``make model-data``). The strobe delay is taken from clk's fall to the strobe at vdd/2. The
read window's smallest margin is the least of three: the strobe's lead over the read-0 time and
the latch's setup, the leakage time's lead over the strobe, and the time from q settling to the
next rising edge. It is the first of these at every point below.

Strobe delay, ns:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt, 0.80 V, 27 C
     - 2.06
     - 2.14
     - 2.22
     - 2.30
     - 2.38
     - 2.46
     - 2.54
     - 2.62
   * - ss, 0.72 V, 0 C
     - 7.26
     - 8.10
     - 8.94
     - 9.79
     - 10.63
     - 11.47
     - 12.32
     - 13.16
   * - ff, 0.88 V, 70 C
     - 1.44
     - 1.46
     - 1.48
     - 1.50
     - 1.52
     - 1.54
     - 1.56
     - 1.58
   * - fs, 0.72 V, 0 C
     - 4.93
     - 5.36
     - 5.79
     - 6.21
     - 6.64
     - 7.07
     - 7.50
     - 7.92
   * - sf, 0.72 V, 70 C
     - 2.39
     - 2.49
     - 2.59
     - 2.69
     - 2.78
     - 2.88
     - 2.98
     - 3.08

Read-0 margin, ns:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt, 0.80 V, 27 C
     - 0.86
     - 0.94
     - 1.02
     - 1.10
     - 1.18
     - 1.26
     - 1.34
     - 1.42
   * - ss, 0.72 V, 0 C
     - 1.95
     - 2.79
     - 3.64
     - 4.48
     - 5.32
     - 6.16
     - 7.01
     - 7.85
   * - ff, 0.88 V, 70 C
     - 0.64
     - 0.66
     - 0.68
     - 0.70
     - 0.72
     - 0.74
     - 0.76
     - 0.78
   * - fs, 0.72 V, 0 C
     - 1.45
     - 1.88
     - 2.31
     - 2.74
     - 3.16
     - 3.59
     - 4.02
     - 4.45
   * - sf, 0.72 V, 70 C
     - 0.97
     - 1.07
     - 1.17
     - 1.26
     - 1.36
     - 1.46
     - 1.56
     - 1.65

.. image:: read_window_code.png

.. image:: strobe_delay_code.png

Over the model's whole sweep (five processes, 0.72 to 0.88 V in 0.04 V steps, 0, 27, 50 and
70 C, eight codes) every code passes at every point. The smallest read-0 margin is 0.53 ns, at
ff, 0.72 V, 0 C and code 0, and the longest read access is 14.24 ns, at ss, 0.72 V, 0 C and code
7. At code 3, which the search keeps, the smallest read-0 margin is 0.68 ns, at ff, 0.80 V, 70 C.

Read-0 margin under mismatch
----------------------------

read_window (extracted column, 20 mismatch samples a corner) latched every read right at every
code from 3 to 7. At code 3 the margin from the read-0 sense transition to the strobe had a mean
of 5.76 ns and a sigma of 0.80 ns at ss, with the strobe's own sigma 0.57 ns, and at least 0.40 ns
at ff, where every spread is small. The README has the table at every corner.

``make read-window-tail`` runs read_window at ss in 200 samples on seed 3, apart from sign-off's.
It was run on the circuits of cab68ff, with the former single header, and not rerun.
Every sample latched right at every code and the worst ratio was 213. The read-0 time, fitted as
log-normal to the first read of both columns in every sample (median 2.881 ns, log-sigma 0.173),
puts the slowest of 256 cells at 4.563 ns. The strobe at code 3, fitted as normal (mean 8.935 ns,
sigma 0.553 ns), is 6.446 ns when drawn 4.5 sigma early, which leaves 1.883 ns at code 3 and
4.100 ns at code 7 between the two. The margin is taken at the sense stage's output, before the
latch's setup of 1.70 ns at ss (model block deck), so about 0.19 ns is left at code 3 in that
tail.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Cell pitch
     - 6.755 um by 2.24 um, 15.1 um2
   * - Column, 16 cells with precharge and park
     - 6.755 um by 41.225 um, 278.5 um2
   * - Area a bit, column
     - 17.4 um2

The drawn column (``make layout-picture``), its foot and lower rows:

.. image:: column_layout.png

Only the column is drawn. The periphery, the power switches and the logic have no layout, so
the macro's area is not given.

Unmet and stretch rows
----------------------

Every row of the specification is met at every corner it names. Of the project's own rows, one
is missed and stands in the pending list after three recorded attempts: in its cut-off state
(QB high) the cell draws 1.045 times less than a same-sized 8T cell at tt, against at least 1.5
(see "The cell's own current"). Of the two stretch rows, a hold margin of at least 40 mV is met
(163.7 mV at sf, schematic cell), and a standby current at least two times below a same-sized 8T
cell at typical is not: the ratio in the worse state is 1.00, since with QB low the header is
fully on by construction.

Two more items stay in the pending list. The whole sign-off run takes more CPU than the project
keeps for it (253.7 CPU-minutes in the clean-clone run of be21f67, against 150), and the
checkerboard more than 15 CPU-minutes a corner (19.0 to 22.4).