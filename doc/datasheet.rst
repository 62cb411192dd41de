Kalvault datasheet
==================

Kalvault is a 16-word by 16-bit quasi-static SRAM macro on SKY130 for an always-on retention
domain. It is meant to hold a few words of state (wake-up vectors, counters, keys) while the
rest of the chip is off, and so it is sized for standby current first and speed second. The
array and its periphery run from vdd, 0.72 to 0.88 V, and the control logic and the data
outputs from vddh at 1.8 V, over 0 to 70 C.

Each bit is a 9T cell. The pull-ups of its latch are fed through a pfet header gated from the
stored node QB, and it is read single-ended through a two-nfet read stack onto a read bitline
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
whose parameters come from the block benches. Unless a table says otherwise the figures come
from the sign-off run of a clean clone (``.ci/run``) of commit cab68ff, named in the README.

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
     - Deep sleep while high. Raised only in light standby, and lowered at least the wake-up
       time before the first rising clock edge.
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
each select comes from a NOR of clk and its enable, so nothing opens before clk falls. A write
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

The wake_up bench (ss, 0 C, 0.72 V, extracted) lowers ``sleep`` 100 ns before the first rising
edge after a deep sleep of 1 us with ibias stopped, then reads 12 words. The switched rails were
back within 1% of their supplies 5.9 ns (vdd_sw), 3.3 ns (vddh_sw) and 3.7 ns (vddh_ctrl) after
``sleep`` fell, every read was right, and the first read strobed 0.36% from the last. No edge
earlier than 100 ns was tried, so the wake-up time stated below is the one shown, not the
shortest the macro allows.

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
     - 11.31 ns
     - extracted, read_access
   * - Sense latch, strobe to q, worst corner (ss)
     - 1.58 ns
     - schematic, sense_latch
   * - Level shifter, q to dout falling, worst corner (ss)
     - 1.20 ns
     - schematic, level_shifter
   * - Strobe to the next rising edge, ss, trimmed, least over all reads
     - 39.6 ns
     - extracted, checkerboard
   * - ibias restored before the first edge after standby or deep sleep
     - 400 ns
     - strobe_delay and checkerboard benches
   * - Wake-up, ``sleep`` falling to the first rising edge, at least
     - 100 ns
     - extracted, wake_up at ss; the first edge that the bench offers, no earlier one tried
   * - Trim search
     - 147 cycles
     - logic bench

Modes and current
-----------------

Current a bit is the macro's supply current over 256 bits, in the whole macro with its extracted
column. Active is a read in every 100 ns cycle with every dout bit toggling (read_energy), given
as each supply's energy over the cycle time and its voltage. Light standby is averaged 3.5 to
4 us into standby, and deep sleep 2 to 2.5 us into deep sleep (hold_leakage), both with ibias
stopped and the trim pins at code 3.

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
     - 87.2 nA
     - 39.9 nA
     - 1.95 nA
     - 152 nW
   * - Active
     - tt, 27 C, 0.8 V
     - reads
     - 48.7 nA
     - 36.9 nA
     - 1.95 nA
     - 109 nW
   * - Light standby
     - ff, 70 C, 0.88 V
     - all 0s
     - 0.758 nA
     - 0.024 nA
     - 0
     - 0.710 nW
   * - Light standby
     - ff, 70 C, 0.88 V
     - all 1s
     - 0.337 nA
     - 0.124 nA
     - 0
     - 0.519 nW
   * - Light standby
     - tt, 27 C, 0.8 V
     - all 0s, not settled
     - 1.37 pA
     - 2.44 pA
     - 0
     - 5.5 pW
   * - Light standby
     - tt, 27 C, 0.8 V
     - all 1s, not settled
     - 6.05 pA
     - 2.92 pA
     - 0
     - 10.1 pW
   * - Deep sleep
     - ff, 70 C, 0.88 V
     - all 0s
     - 7.60 pA
     - 0.050 pA
     - 0
     - 6.78 pW
   * - Deep sleep
     - ff, 70 C, 0.88 V
     - all 1s
     - 7.74 pA
     - 0.253 pA
     - 0
     - 7.27 pW
   * - Deep sleep
     - tt, 27 C, 0.8 V
     - all 0s, not settled
     - 0.199 pA
     - 0.150 pA
     - 0
     - not settled
   * - Deep sleep
     - tt, 27 C, 0.8 V
     - all 1s, not settled
     - 3.62 pA
     - 0.049 pA
     - 0
     - 2.98 pW

The active power a bit at tt counts the supplies and ibias. The clock and the other inputs
deliver 0.275 pJ a read more into the pins, 2.7 uW for the macro at one read a cycle, so a read
costs 3.06 pJ in all (vdd 0.998, vddh 1.700, ibias 0.090, clock 0.274 and the other inputs
0.001 pJ). At ff a read takes 4.19 pJ (vdd 1.965, vddh 1.837, ibias 0.090, clock 0.298 and the
other inputs 0.001 pJ, read_energy run outside CI at ff), the vdd part twice that at tt.

The specification's hold leakage row is the light-standby vdd figure at ff, 0.758 nA a bit
against 2 nA, 194 nA for the macro. Most of it is the 16 sense latches holding 0 and their level
shifters, 190 nA in the output_standby bench (schematic), the price of an output path that
meets its 2 ns and 3 ns budgets. A user who wants less sleeps: deep sleep at ff draws 7.99 pA a
bit in the worse state from every supply, of which the cells take 4.64 pA (hold_leakage's cell
comparison, schematic cells).

The sleep_split bench (schematic, one row and one column of each block on its own supply, scaled
to the macro's count, 11 to 21 us after ``sleep`` rises) splits the deep-sleep current by block:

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

The bench's total is 1.5 pA a bit below the macro's 7.99 pA. The difference, from what the bench
leaves out of the macro, has not been traced. The cells' access leakage (2.21 pA a cell in the cell
comparison) reaches them through the write drivers, so the write drivers' own devices take about
0.6 pA a bit. At tt the same bench's cell current was still falling between its windows, so it
gives no split there.

At tt the figures of the run's windows have not settled, and the table marks them so (listed in
the pending rows as ``standby_tt_settled``). A held 1 settles over about 0.5 ms
there, far past the run, so the all-1s figures are high, and the all-0s deep-sleep total moved
by more than the bench's 5% between its windows, so no power is given for it. ibias, left
running in any mode, is sunk whole through the delay line's diode nfet and adds its own 0.5 uA,
1.95 nA a bit, more than everything else at ff in light standby.

The cell's own current
~~~~~~~~~~~~~~~~~~~~~~

hold_leakage also runs two QSRAM cells and two same-sized 8T cells (the cell without its header)
in standby bias for 2 ms with gmin at 1e-18, each terminal on its own source (schematic cells):

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - State
     - Header (vdd)
     - Access (bl, blb)
     - Read stack (rbl)
     - Total (vss)
   * - ff
     - QSRAM
     - 0
     - 2.430 pA
     - 2.213 pA
     - 0.000 pA
     - 4.643 pA
   * - ff
     - QSRAM
     - 1
     - 2.430 pA
     - 2.213 pA
     - 0.000 pA
     - 4.642 pA
   * - ff
     - 8T
     - 0 and 1
     - 2.430 pA
     - 2.213 pA
     - 0.000 pA
     - 4.643 pA
   * - tt
     - QSRAM
     - 0
     - 0.0930 pA
     - 0.0129 pA
     - 0.000 pA
     - 0.1059 pA
   * - tt
     - QSRAM
     - 1
     - 0.0929 pA
     - 0.0129 pA
     - 0.000 pA
     - 0.1058 pA
   * - tt
     - 8T
     - 0 and 1
     - 0.0929 pA
     - 0.0129 pA
     - 0.000 pA
     - 0.1059 pA

The header saves nothing measurable. QB of a held 1 sits a fraction of a millivolt below vdd,
so the header is off with no voltage across it, and the current is set by the loads, the off
pull-down on QB and the off pull-up on Q, exactly as in the 8T cell. The same figures at gmin
1e-19 moved by less than 0.01%.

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

The bench takes a figure only when the two windows, 3 to 3.5 us and 3.5 to 4 us, agree within 5%.
At tt, 0 C, 50 C and 70 C they did not, and the later window is given there. A held 1 settles
over about 0.5 ms at tt and 27 C, far past the run. The sweep's deep-sleep figures are in its run
folders and are not tabled here, since at tt they have not settled either.

With ibias left running through both modes (``make standby-bias``, tt and ff, extracted) ibias
adds 1.953 nA a bit, and vdd and vddh moved by less than 0.01% at both corners.

.. image:: standby_temperature.png

Retention voltage
~~~~~~~~~~~~~~~~~

The retention voltage is the lowest vdd, on a 10 mV grid, at which the hold margin's mean minus
3 sigma of 30 samples is at least 15 mV in both states (``make retention``, schematic cell, at
each corner's process and temperature): 230 mV at tt, 250 mV at ss, 200 mV at ff, 140 mV at fs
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
at codes 0, 3 and 7, each read of all 0s and all 1s:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0, before trim
     - Code 3, kept
     - Code 7
   * - tt, 0.80 V, 27 C
     - 2.37 ns, 0 errors
     - 2.66 ns, 0 errors
     - 3.01 ns, 0 errors
   * - ss, 0.72 V, 0 C
     - 8.61 ns, 0 errors
     - 11.30 ns, 0 errors
     - 14.53 ns, 0 errors
   * - ff, 0.88 V, 70 C
     - 1.53 ns, 0 errors
     - 1.61 ns, 0 errors
     - 1.71 ns, 0 errors
   * - fs, 0.72 V, 0 C
     - 6.15 ns, 0 errors
     - 7.66 ns, 0 errors
     - 9.31 ns, 0 errors
   * - sf, 0.72 V, 70 C
     - 2.88 ns, 0 errors
     - 3.19 ns, 0 errors
     - 3.60 ns, 0 errors

The same figures from the model, with the parameters that the model bench measured at each
corner in the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 3
     - Code 7
     - Worst error
   * - tt, 0.80 V, 27 C
     - 2.22 ns (6.4%)
     - 2.46 ns (7.7%)
     - 2.78 ns (7.8%)
     - 7.8%
   * - ss, 0.72 V, 0 C
     - 8.35 ns (3.0%)
     - 10.88 ns (3.7%)
     - 14.25 ns (1.9%)
     - 3.7%
   * - ff, 0.88 V, 70 C
     - 1.45 ns (4.9%)
     - 1.51 ns (6.2%)
     - 1.59 ns (6.9%)
     - 6.9%
   * - fs, 0.72 V, 0 C
     - 5.67 ns (7.8%)
     - 6.95 ns (9.3%)
     - 8.66 ns (6.9%)
     - 9.3%
   * - sf, 0.72 V, 70 C
     - 2.75 ns (4.5%)
     - 3.04 ns (4.6%)
     - 3.43 ns (4.6%)
     - 4.6%

The committed data package, ``model/kalvault_model_data.sv``, was regenerated by ``make
model-data`` from the block decks of the circuits of commit cab68ff. Evaluated at each corner's
process, supply and temperature (``doc/model_sweep.csv``), it gives the same read access times as
the model bench's own package above, to the last digit printed, because both come from the same
block decks at the same points.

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
     - 11.31 ns (extracted, read_access)
     - 8.61 ns (extracted, model bench)
   * - Read-window ratio, 20 mismatch samples a corner
     - at least 10
     - 240 at ss, sample 3 (extracted, read_window, codes 3 to 7 latched right in every sample)
     - The same ratio, because it does not depend on the code. Code 0 is not run in read_window
   * - Write margin, mean minus 3 sigma
     - at least 60 mV
     - 312.2 mV at sf (schematic cell)
     - The same, because the cell bench has no strobe
   * - Hold margin at 0.72 V, mean minus 3 sigma
     - at least 15 mV
     - 202.8 mV at sf (schematic cell)
     - The same, because the cell bench has no strobe
   * - Hold leakage a bit, vdd, ff, 70 C, 0.88 V
     - at most 2 nA
     - 0.758 nA (extracted, hold_leakage)
     - 0.758 nA (extracted, hold_leakage_code0, ``make before-trim``)
   * - Read energy a 16-bit access, tt, 0.8 V, 27 C
     - at most 3.5 pJ
     - 3.063 pJ (extracted, read_energy)
     - 2.955 pJ (extracted, read_energy_code0, ``make before-trim``)
   * - Model against transistor read access
     - at most 15%
     - 9.3% at fs, worst of codes 0, 3 and 7 (model against extracted)
     - Included: code 0 is one of the codes compared
   * - Hold margin, stretch
     - at least 40 mV
     - 202.8 mV at sf (schematic cell)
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
     - 2.07
     - 2.15
     - 2.23
     - 2.31
     - 2.39
     - 2.47
     - 2.55
     - 2.63
   * - ss, 0.72 V, 0 C
     - 7.27
     - 8.12
     - 8.96
     - 9.80
     - 10.64
     - 11.49
     - 12.33
     - 13.17
   * - ff, 0.88 V, 70 C
     - 1.45
     - 1.47
     - 1.49
     - 1.51
     - 1.53
     - 1.55
     - 1.57
     - 1.59
   * - fs, 0.72 V, 0 C
     - 4.95
     - 5.37
     - 5.80
     - 6.23
     - 6.66
     - 7.08
     - 7.51
     - 7.94
   * - sf, 0.72 V, 70 C
     - 2.41
     - 2.50
     - 2.60
     - 2.70
     - 2.80
     - 2.90
     - 2.99
     - 3.09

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
     - 2.12
     - 2.96
     - 3.81
     - 4.65
     - 5.49
     - 6.33
     - 7.18
     - 8.02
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
     - 1.73
     - 2.16
     - 2.58
     - 3.01
     - 3.44
     - 3.87
     - 4.29
     - 4.72
   * - sf, 0.72 V, 70 C
     - 1.00
     - 1.09
     - 1.19
     - 1.29
     - 1.39
     - 1.48
     - 1.58
     - 1.68

.. image:: read_window_code.png

.. image:: strobe_delay_code.png

Over the model's whole sweep (five processes, 0.72 to 0.88 V in 0.04 V steps, 0, 27, 50 and
70 C, eight codes) every code passes at every point. The smallest read-0 margin is 0.57 ns, at
ff, 0.72 V, 0 C and code 0, and the longest read access is 14.25 ns, at ss, 0.72 V, 0 C and code
7. At code 3, which the search keeps, the smallest read-0 margin is 0.68 ns, at ff, 0.80 V, 70 C.

Read-0 margin under mismatch
----------------------------

read_window (extracted column, 20 mismatch samples a corner) latched every read right at every
code from 3 to 7. At code 3 the margin from the read-0 sense transition to the strobe had a mean
of 6.01 ns and a sigma of 0.70 ns at ss, with the strobe's own sigma 0.42 ns, and at least 0.40 ns
at ff, where every spread is small. The README has the table at every corner.

``make read-window-tail`` runs read_window at ss in 200 samples on seed 3, apart from sign-off's.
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

Every row of the specification is met at every corner it names, and so is every row of the
project's own. Of the two stretch rows, a hold margin of at least 40 mV is met (202.8 mV at sf,
schematic cell), and a standby current at least two times below a same-sized 8T cell at typical
is not: the ratio is 1.00. The header gated from QB cuts off nothing measurable, as the cell's
current by path above shows.

The write margin's known-answer test, a copy of the cell with ten times the pull-up and header
width, must read a smaller margin and does not (387.5 against 390.6 mV at tt, within the search's
step). With the word line boosted to vddh the access devices pin both nodes to the bitlines and
the cell decides on their difference when the line falls, whatever its pull-ups. The test stays
in as a listed miss. With the word line at vdd the margin falls as it should (168.75 to
131.25 mV at tt), and at ss the cell cannot be written that way at all.

Three more items stay in the pending list. The whole sign-off run takes more CPU than the
project keeps for it (183.8 CPU-minutes in the clean-clone run of b64a323, against 150), and the
checkerboard more than 15 CPU-minutes a corner at ss, fs and sf (16.5 at ss). The light-standby
and deep-sleep figures at tt have not settled in hold_leakage's window (see "Modes and current").
The wake-up time of 100 ns is the first edge that the wake_up bench offers, not a searched
shortest delay.
