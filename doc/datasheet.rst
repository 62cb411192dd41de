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
pull-down is a replica of the cell's read stack, with a 3-bit trim code that sets its load.
The trim code is found once, at power-up, by a search in the macro's logic, and is then held.

A typical use is as follows. At power-up the system holds rst_n low, then releases it and
clocks the macro for about 150 cycles while the trim search runs. Once done is asserted the
macro takes ordinary reads and writes. Before the domain sleeps, one idle cycle is given and
the clock is stopped low, after which ibias may be stopped too. Every word and the last word
read on dout are kept until the clock restarts.

Every figure below names its source. "Extracted" means the whole macro with the drawn column
extracted by Magic in all 16 places and every other block as schematic, "schematic" means
schematic blocks alone, and "model" means the real-number SystemVerilog model of the read path,
whose parameters come from the block benches. Unless a table says otherwise the figures come
from the sign-off run of a clean clone (``.ci/run``) named in the README.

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
     - Strobe bias, 0.5 uA nominal, sunk to vss through nfets. May stop in standby and must be
       back 400 ns before the first rising clock edge.
   * - dout[15:0]
     - out
     - vddh
     - Read data, valid from the read's strobe until the next read's strobe, kept through
       standby.
   * - vdd
     - supply
     -
     - Array and periphery, 0.72 to 0.88 V.
   * - vddh
     - supply
     -
     - Control logic and level shifters, 1.8 V.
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
raises the selected write word line and drives each column's write bitlines from din. A read
raises the selected read word line and starts the delay line, whose strobe latches every
column's sense output. q of each latch goes through a level shifter to dout at 1.8 V. Outside
reads the RBLs are parked at ground (park), which removes the read stacks' leakage paths.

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

The strobe comes t_strobe after clk falls (1.5 ns at tt and 8.5 ns at ss at code 3, from the
model), and q settles t_cq after that. Read access is measured from the read word line to q.
dout follows q through the level shifter, a few ns later, and must be taken at the rising edge
that ends the read cycle or later.

Standby
~~~~~~~

Standby is entered by one clock cycle with we and re both low, after which clk is stopped low.
Every word line is then low, both write bitlines of every column sit at vdd, and every RBL is
parked at ground. ibias may then be stopped. The delay line's detector is held at ground by its
own reset while its start input is low, so nothing in the macro waits on ibias between reads or
in standby. ibias must be back at least 400 ns before the first rising edge, which lets its
diode node recharge through the 200 fF of bias line that every bench assumes.

Deep sleep
~~~~~~~~~~

Deep sleep is entered from standby by raising ``sleep`` (a vddh-level input) and left by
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
     - 12.09 ns
     - extracted, read_access
   * - Strobe to the next rising edge, ss, trimmed, least over all reads
     - 41.0 ns
     - extracted, checkerboard
   * - ibias restored before the first edge after standby
     - 400 ns
     - strobe_delay and checkerboard benches
   * - Trim search
     - 147 cycles
     - logic bench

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
     - 2.45 ns, 0 errors
     - 2.80 ns, 0 errors
     - 3.15 ns, 0 errors
   * - ss, 0.72 V, 0 C
     - 9.24 ns, 0 errors
     - 12.05 ns, 0 errors
     - 15.50 ns, 0 errors
   * - ff, 0.88 V, 70 C
     - 1.49 ns, 0 errors
     - 1.54 ns, 0 errors
     - 1.64 ns, 0 errors
   * - fs, 0.72 V, 0 C
     - 7.17 ns, 0 errors
     - 8.54 ns, 0 errors
     - 10.41 ns, 0 errors
   * - sf, 0.72 V, 70 C
     - 3.87 ns, 0 errors
     - 4.21 ns, 0 errors
     - 4.59 ns, 0 errors

The same figures from the model, at each corner's own supply and temperature:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 3
     - Code 7
     - Worst error
   * - tt, 0.80 V, 27 C
     - 2.31 ns (5.7%)
     - 2.58 ns (7.8%)
     - 2.94 ns (6.5%)
     - 7.8%
   * - ss, 0.72 V, 0 C
     - 8.95 ns (3.2%)
     - 11.60 ns (3.8%)
     - 15.13 ns (2.4%)
     - 3.8%
   * - ff, 0.88 V, 70 C
     - 1.32 ns (11.5%)
     - 1.39 ns (10.3%)
     - 1.48 ns (9.7%)
     - 11.5%
   * - fs, 0.72 V, 0 C
     - 6.68 ns (6.8%)
     - 8.20 ns (3.9%)
     - 10.23 ns (1.7%)
     - 6.8%
   * - sf, 0.72 V, 70 C
     - 3.68 ns (5.1%)
     - 3.98 ns (5.4%)
     - 4.39 ns (4.5%)
     - 5.4%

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
     - 0 at every corner (extracted, checkerboard)
     - 0 at every corner in the model bench's reads of all 0s and all 1s at code 0 (extracted); the
       checkerboard itself runs trimmed only
   * - Read access, ss, 0 C, 0.72 V
     - at most 25 ns
     - 12.09 ns (extracted, read_access)
     - 9.24 ns (extracted, model bench)
   * - Read-window ratio, 20 mismatch samples a corner
     - at least 10
     - 220 at ss, sample 18 (extracted, read_window, codes 3 to 7 latched right in every sample)
     - The same ratio, because it does not depend on the code. Code 0 is not run in read_window, and
       its read-0 margin in the model is 0.08 ns at ff and at least 0.24 ns at the other corners
   * - Write margin, mean minus 3 sigma
     - at least 60 mV
     - 355 mV at ss (schematic cell)
     - The same, because the cell bench has no strobe
   * - Hold margin at 0.72 V, mean minus 3 sigma
     - at least 15 mV
     - 203 mV at sf (schematic cell)
     - The same, because the cell bench has no strobe
   * - Hold leakage a bit, vdd, ff, 70 C, 0.88 V
     - at most 2 nA
     - 0.343 nA (extracted, hold_leakage)
     - 0.343 nA (extracted, hold_leakage_code0, ``make before-trim``)
   * - Read energy a 16-bit access, tt, 0.8 V, 27 C
     - at most 3.5 pJ
     - 2.263 pJ (extracted, read_energy)
     - 2.226 pJ (extracted, read_energy_code0, ``make before-trim``)
   * - Model against transistor read access
     - at most 15%
     - 11.5% at ff, worst of codes 0, 3 and 7 (model against extracted)
     - Included: code 0 is one of the codes compared
   * - Hold margin, stretch
     - at least 40 mV
     - 203 mV at sf (schematic cell)
     - The same
   * - Leakage against a same-sized 8T cell, stretch
     - at least 2
     - 1.00, missed (schematic cells)
     - The same, because the cell bench has no strobe

Strobe delay and read window against code
-----------------------------------------

From the model (``make model-sweeps``, ``doc/model_sweep.csv``). The strobe delay is taken from
clk's fall to the strobe at vdd/2. The read window's smallest margin is the least of three: the
strobe's lead over the read-0 time and the latch's setup, the leakage time's lead over the
strobe, and the time from q settling to the next rising edge. It is the first of these at every
point below.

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
     - 1.49
     - 1.58
     - 1.67
     - 1.76
     - 1.85
     - 1.94
     - 2.03
     - 2.12
   * - ss, 0.72 V, 0 C
     - 5.88
     - 6.77
     - 7.65
     - 8.53
     - 9.42
     - 10.30
     - 11.18
     - 12.06
   * - ff, 0.88 V, 70 C
     - 0.90
     - 0.93
     - 0.95
     - 0.97
     - 1.00
     - 1.02
     - 1.04
     - 1.07
   * - fs, 0.72 V, 0 C
     - 4.37
     - 4.87
     - 5.38
     - 5.89
     - 6.40
     - 6.91
     - 7.41
     - 7.92
   * - sf, 0.72 V, 70 C
     - 1.92
     - 2.02
     - 2.12
     - 2.22
     - 2.32
     - 2.42
     - 2.52
     - 2.63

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
     - 0.24
     - 0.33
     - 0.42
     - 0.51
     - 0.60
     - 0.69
     - 0.78
     - 0.87
   * - ss, 0.72 V, 0 C
     - 0.37
     - 1.25
     - 2.14
     - 3.02
     - 3.90
     - 4.79
     - 5.67
     - 6.55
   * - ff, 0.88 V, 70 C
     - 0.08
     - 0.10
     - 0.12
     - 0.15
     - 0.17
     - 0.19
     - 0.22
     - 0.24
   * - fs, 0.72 V, 0 C
     - 0.31
     - 0.81
     - 1.32
     - 1.83
     - 2.34
     - 2.85
     - 3.35
     - 3.86
   * - sf, 0.72 V, 70 C
     - 0.51
     - 0.61
     - 0.71
     - 0.81
     - 0.91
     - 1.01
     - 1.12
     - 1.22

.. image:: read_window_code.png

.. image:: strobe_delay_code.png

Over the model's whole sweep (five processes, 0.72 to 0.88 V in 0.04 V steps, 0, 27, 50 and
70 C, eight codes) every code passes at every point. The smallest read-0 margin is 0.021 ns,
at ff, 0.72 V, 0 C and code 0, and the longest read access is 15.1 ns, at ss, 0.72 V, 0 C and
code 7. The thin margin at ff, 0.72 V, 0 C is at a crossing of the ranges rather than a corner
of the specification, and code 3, which the search keeps, has 0.28 ns there.

Standby current
---------------

Current a bit is the macro's supply current over 256 bits, averaged from 3.5 to 4 us into
standby, in the whole macro with its extracted column. The hold_leakage bench stops ibias,
hold_leakage_bias_on (``make standby-bias``) leaves it running, and the macro's power is the sum
over its three supplies. The trim pins sit at code 3 in both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Data
     - ibias
     - vdd
     - vddh
     - ibias pin
     - Power a bit
     - Macro power
   * - ff, 70 C, 0.88 V
     - all 0s
     - stopped
     - 0.343 nA
     - 0.159 nA
     - 0
     - 0.588 nW
     - 150 nW
   * - ff, 70 C, 0.88 V
     - all 1s
     - stopped
     - 0.330 nA
     - 0.261 nA
     - 0
     - 0.759 nW
     - 194 nW
   * - ff, 70 C, 0.88 V
     - all 0s
     - running
     - 0.343 nA
     - 0.159 nA
     - 1.953 nA
     - 4.10 nW
     - 1.05 uW
   * - ff, 70 C, 0.88 V
     - all 1s
     - running
     - 0.330 nA
     - 0.261 nA
     - 1.953 nA
     - 4.27 nW
     - 1.09 uW
   * - tt, 27 C, 0.8 V
     - all 0s
     - stopped
     - 0.79 pA
     - 3.31 pA
     - 0
     - 6.6 pW
     - 1.7 nW
   * - tt, 27 C, 0.8 V
     - all 1s
     - stopped
     - 7.88 pA
     - 3.91 pA
     - 0
     - 13.3 pW
     - 3.4 nW
   * - tt, 27 C, 0.8 V
     - all 0s
     - running
     - 0.79 pA
     - 3.31 pA
     - 1.953 nA
     - 3.52 nW
     - 0.90 uW
   * - tt, 27 C, 0.8 V
     - all 1s
     - running
     - 7.88 pA
     - 3.91 pA
     - 1.953 nA
     - 3.53 nW
     - 0.90 uW

The specification's row is the vdd column at ff, 0.343 nA a bit against 2 nA. The vddh current
is mostly the 16 level shifters. ibias, when left running, is sunk whole through the delay line's
diode nfet, so it adds its own 0.5 uA (1.95 nA a bit) and moved neither vdd nor vddh by more than
0.1%. Left running, it takes more power than everything else together, so it should be stopped in
standby. dout kept its word through every standby run. The same bench at code 0, before trim,
drew 0.343 nA a bit from vdd at ff (``make before-trim``).

Against temperature (``make standby-temperature``), from the same bench with ibias stopped:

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
     - 1.48 pA
     - 8.03 pA
     - 6.5 pA
     - 7.99 pA
     - yes
   * - ff, 0.88 V
     - 27 C
     - 36.2 pA
     - 46.2 pA
     - 23.1 pA
     - 33.7 pA
     - yes
   * - ff, 0.88 V
     - 50 C
     - 0.131 nA
     - 0.135 nA
     - 67.3 pA
     - 0.106 nA
     - yes
   * - ff, 0.88 V
     - 70 C
     - 0.343 nA
     - 0.33 nA
     - 0.159 nA
     - 0.261 nA
     - yes
   * - tt, 0.8 V
     - 0 C
     - 0.267 pA
     - 1.18 pA
     - 2.15 pA
     - 1.96 pA
     - no
   * - tt, 0.8 V
     - 27 C
     - 0.787 pA
     - 7.88 pA
     - 3.31 pA
     - 3.91 pA
     - yes
   * - tt, 0.8 V
     - 50 C
     - 15.2 pA
     - 27.6 pA
     - 6.85 pA
     - 10.7 pA
     - no
   * - tt, 0.8 V
     - 70 C
     - 48.9 pA
     - 55.5 pA
     - 15.3 pA
     - 28.4 pA
     - yes

The bench takes a figure only when the two windows, 3 to 3.5 us and 3.5 to 4 us, agree within 5%.
At tt, 0 C and 50 C they did not, because a held 1 settles over about 0.5 ms at tt, far past the
run, and the later window is given there.

.. image:: standby_temperature.png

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

Only the column is drawn. The periphery and logic have no layout, so the macro's area is not
given.

Unmet and stretch rows
----------------------

Every row of the specification is met at every corner it names. Of the two stretch rows, a hold
margin of at least 40 mV is met (203 mV at sf, schematic cell), and a standby current at least
two times below a same-sized 8T cell at typical is not: the ratio is 1.00. The header gated from
QB cuts off nothing measurable, because QB of a held 1 sits a fraction of a millivolt below vdd,
so the header has no voltage across it and the cell's current is set by its off pull-down and
pull-up exactly as in the 8T cell (hold_leakage's two-cell runs, schematic cells, in the
README).

Two budgets that the architecture gives the read output path are missed, and are kept so on
purpose. Strobe to q takes 3.53 ns at ss and 5.24 ns at sf, 0 C against 2 ns, and the level
shifter's falling output 3.8 ns at ss and 4.9 ns at sf, 0 C against 3 ns (block benches,
schematic). Versions of both that met their budgets raised the macro's standby current at ff
from 0.343 to 0.842 nA a bit. Read access still meets its limit with 12.9 ns to spare, and dout
settles well inside the low phase.
