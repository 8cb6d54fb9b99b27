txpll register map
==================

The control logic ``txpll_ctrl`` holds sixteen 8-bit addresses, of which nine are registers. The other addresses
read 0 and ignore writes, and so do the bits that the tables below do not list. CTRL.ENABLE resets to 1, so the
logic starts on its own after reset and searches the band and locks with the reset values if you write nothing.

Register bus
------------

The bus is synchronous to ``ctrl_clk``, which the logic makes by dividing REFCK by 2 and gives to you. Every
register samples bus_write, bus_addr and bus_wdata on the rising edge of ctrl_clk.

- Change the bus after a falling edge of ctrl_clk and hold it for one ctrl_clk period, so that exactly one rising
  edge samples it. A write that stays on the bus is taken again on every rising edge.
- bus_rdata follows bus_addr without a clock edge. Set the address after a falling edge and take bus_rdata at the
  next falling edge.
- The logic's timing constraints give the host and its wiring 3 ns of each 8.5 ns ctrl_clk period for the inputs
  and 3 ns for bus_rdata, counted from the clock's arrival at the registers.

.. list-table:: Address map
   :header-rows: 1
   :widths: 12 18 12 58

   * - Address
     - Register
     - Reset
     - Contents
   * - 0x0
     - CTRL
     - 0x01
     - Enable, manual selections, auto-recalibration, restart
   * - 0x1
     - STATUS
     - 0x00
     - Lock, sticky loss of lock, calibration state
   * - 0x2
     - BAND
     - 0x00
     - Manual band and the band of the automatic sequence
   * - 0x3
     - ICP
     - 0x01
     - Manual pump current code
   * - 0x4
     - CAL_MARGIN
     - 0x02
     - Count error accepted for the chosen band
   * - 0x5
     - COUNT_LO
     - 0x00
     - Last count, bits 7 to 0
   * - 0x6
     - COUNT_HI
     - 0x00
     - Last count, bits 9 and 8
   * - 0x7
     - LOCK_CFG
     - 0x54
     - Acquisition time-out and tries
   * - 0xF
     - ID
     - 0xA7
     - Constant

CTRL (0x0)
~~~~~~~~~~

Reset value 0x01. Every write sets all five bits, so write ENABLE with each of them.

.. list-table::
   :header-rows: 1
   :widths: 8 18 12 8 54

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 0
     - ENABLE
     - RW
     - 1
     - 1 runs the sequencer. Writing 0 stops it at once, turns the bias, oscillator and dividers off (EN low)
       with the pump off (FORCE high), and clears CAL_DONE and CAL_FAIL. Writing 1 while stopped starts again
       from the start-up wait.
   * - 1
     - MANUAL_BAND
     - RW
     - 0
     - 1 drives the bank from BAND[3:0] at once. A start then skips the band search and closes the loop on that
       band, without a centring move.
   * - 2
     - MANUAL_ICP
     - RW
     - 0
     - 1 drives the pump current code from ICP[1:0] at once. At 0 the code is 1.
   * - 3
     - AUTO_RECAL
     - RW
     - 0
     - 1 starts a new band search on loss of lock or on an acquisition time-out, and raises CAL_FAIL after the
       number of time-outs set in LOCK_CFG.
   * - 4
     - RESTART
     - W
     - 0
     - Writing 1 together with ENABLE starts the sequence again from the start-up wait and clears CAL_DONE,
       CAL_FAIL and the count of tries. Written with ENABLE at 0 it stops the sequencer. It reads 0.
   * - 7:5
     -
     - RO
     - 0
     - Read 0.

STATUS (0x1)
~~~~~~~~~~~~

Reset value 0x00.

.. list-table::
   :header-rows: 1
   :widths: 8 18 12 8 54

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 0
     - LOCK
     - RO
     - 0
     - The loop is locked. It is the same signal as the lock port.
   * - 1
     - LOSS
     - W1C
     - 0
     - Sticky. Set when the accumulated FB less REF count moves two or more from its value at lock, and when LOCK
       is not reached within the time-out of LOCK_CFG after the loop closes or after a centring move. Write 1 to
       clear it. A new loss in the same cycle wins over the clear. Only a write or a reset clears it.
   * - 2
     - CAL_DONE
     - RO
     - 0
     - The band search ended with a band within CAL_MARGIN. Cleared when a new search starts, on RESTART and on
       disable. A start on a manual band does not set it.
   * - 3
     - CAL_FAIL
     - RO
     - 0
     - The search ended with a count error above CAL_MARGIN, or AUTO_RECAL ran out of tries, in which case
       CAL_DONE stays set beside it. The oscillator stays enabled and the loop open with VCTRL at VMID. Only
       RESTART, disable or a reset clears it.
   * - 4
     - BUSY
     - RO
     - 0
     - The start-up wait or the band search is running.
   * - 7:5
     -
     - RO
     - 0
     - Read 0.

BAND (0x2)
~~~~~~~~~~

Reset value 0x00. A higher band code gives a higher frequency, by about 1.05% a step.

.. list-table::
   :header-rows: 1
   :widths: 8 18 12 8 54

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 3:0
     - MANUAL
     - RW
     - 0
     - Band used while CTRL.MANUAL_BAND is set.
   * - 7:4
     - AUTO
     - RO
     - 0
     - Band of the automatic sequence. It reads 0 during the start-up wait, each trial code during the search,
       then the chosen band, and after a centring move the band one code away.

ICP (0x3)
~~~~~~~~~

Reset value 0x01.

.. list-table::
   :header-rows: 1
   :widths: 8 18 12 8 54

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 1:0
     - CODE
     - RW
     - 1
     - Pump current code used while CTRL.MANUAL_ICP is set. Codes 0 to 3 scale the 100 uA pump by 0.75, 1, 1.25
       and 1.5. See ICP codes below.
   * - 7:2
     -
     - RO
     - 0
     - Read 0.

CAL_MARGIN (0x4)
~~~~~~~~~~~~~~~~

Reset value 0x02.

.. list-table::
   :header-rows: 1
   :widths: 8 18 12 8 54

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 7:0
     - MARGIN
     - RW
     - 2
     - Largest count error accepted for the chosen band, against the target of 256. The search fails when the
       error exceeds it. One count is 0.39% of the frequency.

The reset value comes from the varactor's reach at slow, 1.32 band steps or about 3.9 counts with the larger band
step there (vco bench, schematic), less one count for the count's own quantisation and rounded down. The logic
reads it once, at the end of each search.

COUNT_LO (0x5) and COUNT_HI (0x6)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Reset value 0x00 each.

.. list-table::
   :header-rows: 1
   :widths: 14 18 12 8 48

   * - Register, bits
     - Field
     - Access
     - Reset
     - Description
   * - COUNT_LO 7:0
     - COUNT[7:0]
     - RO
     - 0
     - Low byte of the last count of FB/2 edges.
   * - COUNT_HI 1:0
     - COUNT[9:8]
     - RO
     - 0
     - High bits of the same count.
   * - COUNT_HI 7:2
     -
     - RO
     - 0
     - Read 0.

During the search each count covers 256 control cycles against a target of 256. Once the loop is closed a count
covers a window of 32 control cycles and reads 32 when on frequency. The count is not updated after CAL_FAIL, so it
then holds the last window of the search, which need not belong to the band chosen. The two bytes are read
separately and a window can end between them, so read COUNT_HI, COUNT_LO and COUNT_HI again, and repeat if the two
COUNT_HI values differ.

LOCK_CFG (0x7)
~~~~~~~~~~~~~~

Reset value 0x54.

.. list-table::
   :header-rows: 1
   :widths: 8 18 12 8 54

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 4:0
     - TIMEOUT
     - RW
     - 20
     - Windows of 32 control cycles allowed for LOCK after the loop closes or after a centring move. At the
       expiry STATUS.LOSS is set. 0 turns the time-out off. Twenty windows are 5.5 to 5.7 us.
   * - 7:5
     - TRIES
     - RW
     - 2
     - With AUTO_RECAL, the number of time-outs after which CAL_FAIL is raised. 0 counts as 1.

Acquisition from VMID takes up to 7 windows at 225 MHz in the model, and lock qualification 9, so the default
time-out leaves 4 windows to spare. A loss of lock after LOCK starts a new search with AUTO_RECAL but does not
count as a try. Without AUTO_RECAL a time-out sets LOSS once and the logic keeps trying on the same band.

ID (0xF)
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 8 18 12 8 54

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 7:0
     - ID
     - RO
     - 0xA7
     - Constant. Read it to check the bus.

Start-up and lock detection
---------------------------

After reset, or after ENABLE or RESTART, the logic raises EN and waits 112 control cycles (0.96 us at
234.375 MHz, 1.0 us at 225 MHz) for the bias, pump, oscillator and dividers. The start-up bench found the oscillator
and dividers ready within 189 ns of EN at slow and cold, the slowest corner run, and VCTRL under FORCE within 5 mV of
VMID within 301 ns, also well inside the wait (schematic with the extracted divider, ``make startup
CORNER=slow_cold`` on commit d04fc71). The pump carries 90% of its current within 290 ns of EN at every corner, the
latest at slow devices, 1.14 V and -40 C, whether EN rises with the supply or 1 us after it (pump_start bench,
``signoff sim`` on commit a071525, schematic).

The band search is binary, MSB first, with VCTRL at VMID and the pump off. Each trial counts FB/2 over 256 control
cycles after 16 cycles of settling. Both neighbours of the result are counted (band 0 in a fifth window when every
trial clears), and the one with the smaller count error is chosen.

The logic then closes the loop and qualifies lock over windows of 32 control cycles. A window is good when the
accumulated FB less REF count has stayed within ±1 of its value at the start of the run of good windows and no UP
or DN pulse was longer than the phase window. LOCK is set after nine good windows in a row (288 control cycles).
After the first four, if vctrl_mon reports VCTRL beyond its thresholds, an automatic band moves one code in the
direction that brings VCTRL back toward VMID, once, and qualification starts again. The qualification is that long
because a loop held 0.05% off frequency can carry its FB edges through the longest slow window for 251 control
cycles, and it must still be refused.

The phase window is one kit delay cell (sg13g2_dlygate4sd3_1) on each of up and dn, so it differs at each corner.
The figures below are the cell's rise delay from A to X in the IHP SG13G2 standard cell library's Liberty views
(revision 0.1.3), at the fastest input edge (18.6 ps) and loads of 1.0 to 23.4 fF. The logic bench takes the
shortest window of a corner for cases that must lock and the longest for cases that must not.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Corner
     - Liberty view
     - Phase window (ps)
   * - tt
     - typical, 1.20 V, 25 C
     - 345 to 423
   * - slow
     - slow, 1.08 V, 125 C
     - 538 to 664
   * - fast
     - fast, 1.32 V, -40 C
     - 240 to 291

Note that the slow and fast views are at 1.08 and 1.32 V, outside the sign-off's 1.14 and 1.26 V, so the longest
and shortest windows above are both a little beyond what those corners give.

Bring-up
--------

The C++ bring-up program in ``bringup/`` follows the sequence below inside the behavioural model. Its options and
its output are described in the Bring-up document. Every access takes one control cycle, and the whole set-up
(steps 2 to 5) takes 12 control cycles, well inside the start-up wait, so the settings are in place before the
search starts.

1. Start REF within 225 to 234.375 MHz, hold rst_n low (the program holds it for 4 reference periods) and release
   it. ctrl_clk starts two REFCK edges later, and the logic starts its sequence on its own.
2. Read ID and check that it is 0xA7. Any other value means that there is no txpll register block on the bus.
3. Write CTRL with 0x09 (ENABLE and AUTO_RECAL), then STATUS with 0x02 to clear a loss flag left from an earlier
   run.
4. Write BAND (0x00), ICP (0x01), CAL_MARGIN (0x02) and LOCK_CFG (0x54). These are the reset values, and you write
   your own here if you need them. The manual band and ICP act only while selected in CTRL.
5. Read back CTRL, BAND, ICP, CAL_MARGIN and LOCK_CFG and compare each with its write (CTRL and BAND in their low
   four bits).
6. Poll STATUS every control cycle. BUSY is set during the wait and the search, CAL_DONE when the search ends, and
   LOCK follows. Stop at LOCK or CAL_FAIL, and bound the polling by a count of reads, not by time. 5,000 control
   cycles (about 44 us at 225 MHz) cover two full tries with the default LOCK_CFG.
7. On CAL_DONE read BAND and COUNT. BAND[7:4] is the chosen band, and COUNT the last search window, which may be
   the neighbour's (band 11 counts 258 at 234.375 MHz before band 10 is chosen).
8. On LOCK read BAND and COUNT again. STATUS reads 0x05, and COUNT reads 32 when on frequency.
9. Keep timing ctrl_clk against the host's own clock. The program treats 8 reference periods (4 control cycles)
   without an edge as a lost reference.

If your host needs longer than the start-up wait for steps 2 to 5, write CTRL with 0x19 (ENABLE, AUTO_RECAL and
RESTART) after step 5, which starts the sequence again with your settings.

In the typical model the program locks in band 10 at 234.375 MHz, 13.27 us after the reset release, and in band 6
at 225 MHz after 13.82 us (``bringup/cases.sh``, run by ``make bringup-runs``, and ``tests/test_bringup.py`` in
``make test``). The program exits with one of the codes below.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Exit
     - Meaning
   * - 0
     - LOCK set and held to the end of the run
   * - 1
     - Run error: ngspice error, no ctrl_clk edge after reset, models not built, ID wrong, a read-back that
       differs from its write, or a CAL_FAIL whose loop did not stay open
   * - 2
     - Bad command line, or a missing deck or include
   * - 3
     - CAL_FAIL, with the loop seen open
   * - 4
     - Time-out, neither LOCK nor CAL_FAIL within the run
   * - 5
     - Loss of lock: LOCK fell, the sticky flag was set, or ctrl_clk stopped

On CAL_FAIL
~~~~~~~~~~~

CAL_FAIL after a search means that no band came within CAL_MARGIN of the target. The loop is left open, VCTRL is
held at VMID and the oscillator runs in the band of BAND[7:4].

1. Read BAND[7:4] and COUNT. Band 0 with a count above 256 means that the reference is below the lowest band, and
   band 15 with a count below 256 means that it is above the highest. A 190 MHz reference, for example, ends in
   band 0 with a count of 289 (exit 3 of the program, case cal_fail_190 of ``make bringup-runs`` in the typical
   model of commit 1b2f356).
2. Check the reference. A reference within 225 to 234.375 MHz must calibrate at every corner, so correct one
   outside that range first.
3. Restart with CTRL = 0x19, which clears CAL_FAIL, and poll STATUS again as in step 6.

Do not raise CAL_MARGIN above its reset value to force a calibration, because a band that far off would need a
control voltage beyond the varactor's reach.

CAL_FAIL with CAL_DONE also set means that the last search succeeded but LOCK was not reached within the time-out
in as many tries as LOCK_CFG allows. Check the reference as above before you restart.

On loss of lock
~~~~~~~~~~~~~~~

STATUS.LOSS is sticky, so it tells you that lock was lost at some time since you last cleared it, even if LOCK has
returned.

- With AUTO_RECAL set, the logic drops LOCK and runs a new band search at once (BUSY is set). Poll STATUS as in
  step 6, then clear LOSS by writing 0x02 to STATUS. If a time-out follows every try, CAL_FAIL is raised.
- With AUTO_RECAL clear, the logic drops LOCK and acquires again on the same band with the loop closed. To
  recalibrate from the host, write CTRL with 0x11 (ENABLE and RESTART), poll STATUS, and clear LOSS once LOCK is
  back.

A stopped reference stops ctrl_clk and freezes STATUS, which can still show LOCK. Treat a stopped ctrl_clk as loss
of lock, and once REF runs again, reset the IP or write RESTART and run the sequence again. That recovery has not
been run in the model.

ICP codes
---------

The loop bandwidth grows with the pump current, so the ICP code moves it. The table gives, for each code, corner
and reference, whether the loop keeps both the bandwidth row (2.5 to 5 MHz) and the phase-margin row (at least
55 deg).

Each cell gives the bandwidth in MHz and the phase margin in degrees of the sampled loop gain: the detector's
charge once a reference period, a measured delay after the oscillator's phase (the divider's and the pump's, 647 to
1,075 ps over the corners), the long-pulse pump current of the code times the detector and pump's measured slope
ratio at the lock point, the charge that the pump's switch nodes share with VCTRL each cycle as the dummy node
follows it, and the filter and the loads on VCTRL at the corner (model bench, ``signoff sim signoff/txpll.toml
model --corner tt,slow,fast`` at commit ce50350, schematic blocks and extracted divider). A figure outside 2.5 to
5 MHz or below 55 deg is marked.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Code (scale)
     - tt 225
     - tt 234.375
     - slow 225
     - slow 234.375
     - fast 225
     - fast 234.375
   * - 0 (x0.75)
     - 2.36, 61.3 (bandwidth out)
     - 2.72, 61.6
     - 2.57, 61.1
     - 2.81, 60.5
     - 2.36, 59.8 (bandwidth out)
     - 2.77, 60.7
   * - 1 (x1)
     - 3.05, 61.0
     - 3.51, 60.5
     - 3.31, 59.1
     - 3.60, 58.0
     - 3.04, 60.7
     - 3.58, 60.7
   * - 2 (x1.25)
     - 3.71, 59.7
     - 4.27, 58.6
     - 4.00, 56.7
     - 4.33, 55.2
     - 3.71, 60.3
     - 4.37, 59.5
   * - 3 (x1.5)
     - 4.34, 58.0
     - 4.98, 56.5
     - 4.64, 54.2 (margin out)
     - 5.01, 52.6 (bandwidth out, margin out)
     - 4.36, 59.3
     - 5.12, 57.9 (bandwidth out)

Codes 1 and 2 keep both rows at every corner and at both ends of the reference range. Code 0 keeps them at
234.375 MHz and at slow; at 225 MHz its bandwidth falls to 2.36 MHz at tt and at fast. Code 3 keeps them at tt and
at fast and 225 MHz; at slow its margin falls to 54.2 and 52.6 deg, and at 234.375 MHz its bandwidth reaches
5.01 MHz at slow and 5.12 MHz at fast.

Code 1 is the default. The pump runs it whenever CTRL.MANUAL_ICP is clear, and every row of the datasheet is
measured with it. Keep code 1. Code 2 also keeps both rows everywhere, code 0 misses the bandwidth row at 225 MHz
at tt and fast, and code 3 misses a row at slow and at fast and 234.375 MHz.
