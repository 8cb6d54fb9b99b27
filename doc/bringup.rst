Bring-up
========

The IP is brought up by a host that drives its register bus on CTRL_CLK. ``bringup/txpll_bringup.cpp`` is that
host, written in C++ and built with g++, and it runs the real sequence against the control logic inside the
behavioural model. It links libngspice, loads ``model/txpll_model.sp`` with the logic in d_cosim, and answers
ngspice's request for the level of each bus line (rst_n, bus_write, bus_addr[3:0], bus_wdata[7:0]) at every time
step through the shared library's external sources. At each accepted step it reads back CTRL_CLK, the read data
and, as a model-only check, LOCK, FORCE and VCTRL. The deck takes the bus from the host when its include sets
``logic=2``. Every other model run keeps ``logic=1`` and its vector file.

Building and running
--------------------

``make bringup`` builds the program with g++ and builds the Verilog-A oscillator (OpenVAF) and the logic
(vlnggen) into ``build/bringup/models``. Run the program from the project's root:

.. code-block:: sh

   bringup/txpll_bringup --fref-mhz 234.375 --cycles 4000

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Option
     - Meaning
   * - ``--fref-mhz MHZ``
     - Reference frequency, 100 to 300 MHz. Required.
   * - ``--cycles N``
     - Run length in reference cycles, 100 to 200,000. Required. The run ends earlier after CAL_FAIL, loss of
       lock or an error.
   * - ``--stop-reference-after N``
     - Stops the reference after N of its cycles, to show a lost reference.
   * - ``--include FILE``
     - Parameter include of the model, ``model/typical.inc`` by default. The program copies it into the run
       folder and sets ``logic``, ``fref``, ``stop_time`` and the two step sizes for this run.
   * - ``--deck FILE``, ``--models DIR``, ``--run-dir DIR``
     - Model deck, the folder of the built oscillator and logic, and the folder of this run
       (``build/bringup/run``), which receives the include, a ``.spiceinit`` of one thread and ``ngspice.log``.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Exit status
     - Meaning
   * - 0
     - LOCK set and held to the end of the run
   * - 1
     - The run could not decide: ngspice error, no CTRL_CLK edge after reset, models not built, ID wrong, a
       read-back that differs from the write, or a CAL_FAIL whose loop did not stay open
   * - 2
     - Bad command line, or a missing deck or include
   * - 3
     - CAL_FAIL, with the loop seen open in the model
   * - 4
     - Time-out: neither LOCK nor CAL_FAIL within the run
   * - 5
     - Loss of lock: LOCK fell, the sticky flag was set, or CTRL_CLK stopped

Register sequence
-----------------

The host changes the bus on the falling edge of CTRL_CLK and the logic samples it on the rising edge, so every
access takes one control cycle, and read data are taken at the next falling edge. The logic comes out of reset
with its enable set and waits 112 control cycles before the band search, and all settings must be in place
within that wait. The set-up takes 12 control cycles.

.. list-table::
   :header-rows: 1
   :widths: 8 22 15 55

   * - Step
     - Access
     - Value
     - Purpose
   * - 1
     - rst_n low
     -
     - Held for 4 reference periods, then released. CTRL_CLK starts two REFCK edges later.
   * - 2
     - Read ID (0xF)
     - 0xA7
     - Any other value stops the bring-up with an error, before anything is written.
   * - 3
     - Write CTRL (0x0)
     - 0x09
     - Enable and auto-recal.
   * - 4
     - Write STATUS (0x1)
     - 0x02
     - Clears the sticky loss-of-lock flag.
   * - 5
     - Write BAND (0x2), ICP (0x3), CAL_MARGIN (0x4), LOCK_CFG (0x7)
     - 0x00, 0x01, 0x02, 0x54
     - The reset values. The manual band and ICP act only while selected in CTRL.
   * - 6
     - Read CTRL, BAND, ICP, CAL_MARGIN, LOCK_CFG
     - as written
     - Each is compared with its write (CTRL and BAND in their low four bits). A difference stops the bring-up
       with an error.
   * - 7
     - Read STATUS (0x1), every cycle
     -
     - Polls busy, cal done, cal fail, lock and the sticky flag.
   * - 8
     - Read BAND, COUNT_LO, COUNT_HI (0x2, 0x5, 0x6)
     -
     - On cal done or CAL_FAIL: BAND[7:4] is the chosen band and COUNT the last search window's count against
       a target of 256. On LOCK: the band in use and the count of the last 32-cycle window, 32 when on frequency.

Note that COUNT at the end of the search belongs to the last band counted, which is not always the one chosen
(band 11 counts 258 at 234.375 MHz before band 10 is chosen).

The host also watches CTRL_CLK against its own time. No edge for 8 reference periods (4 control cycles) means
that the reference has stopped, and the logic with it.

What the program prints
-----------------------

Each bus access, each change of STATUS and a progress line every 1,000 reference cycles are printed as the run
goes, with the model's time from the start of the run in the first column. The run from ``make bringup-runs``
at 234.375 MHz prints, with the STATUS polls left out:

.. code-block:: text

      0.017 us  reset released
      0.039 us  read  ID         0xA7
      0.039 us  write CTRL       0x09
      ...
      0.142 us  STATUS 0x10  busy
     10.279 us  STATUS 0x04  cal_done
     10.305 us  band 10 chosen, last search window counted 258 against 256
     13.283 us  STATUS 0x05  lock cal_done
     13.283 us  LOCK, 13.266 us from reset release
     13.309 us  band 10, count 32 in the last window of 32 control cycles (32 when on frequency)

   result: locked, band 10, count 32 of 32, lock time 13.266 us from reset release, held to 17.067 us
   cpu_s = 47.9

The last two lines are the verdict and the program's CPU time, ngspice included.

Results in the model
--------------------

Every figure below comes from the behavioural model with ``model/typical.inc``, which ``make model-include``
writes from the model bench at tt and 234.375 MHz, so each figure is a typical one. They were made by
``make bringup-runs`` (``bringup/cases.sh``), whose logs are in ``build/bringup``, last at commit 3e43ea2 with the
include made from the model bench at tt on the cells of commit a071525, which have the pump's start-up diode;
every figure equals that of the run before it, at commit 8cc778e. Lock time runs from the reset
release to the STATUS poll that first shows LOCK. A run at 225 MHz here uses the band table and pump of the
234.375 MHz bench, so its lock time differs from the model bench's own run at 225 MHz.

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Case
     - Command options
     - Result
   * - lock_234
     - ``--fref-mhz 234.375 --cycles 4000``
     - Locked, band 10, count 32 of 32, lock time 13.266 us, held to 17.07 us (exit 0)
   * - lock_225
     - ``--fref-mhz 225 --cycles 3600``
     - Locked, band 6, count 32 of 32, lock time 13.819 us, held to 16.00 us (exit 0)
   * - cal_fail_190
     - ``--fref-mhz 190 --cycles 3400``
     - CAL_FAIL 15.522 us after reset release. Band 0, the last search window counted 289 against 256 with a
       CAL_MARGIN of 2. The model's FORCE stayed high (pump off, VCTRL 0.600 V) and LOCK low for the 64
       control cycles watched (exit 3)
   * - reference_stop_234
     - ``--fref-mhz 234.375 --cycles 4200 --stop-reference-after 3500``
     - Locked at 13.266 us in band 10. The reference stopped 14.913 us after the reset release, and 8 reference
       periods later the program reported CTRL_CLK stopped and treated it as loss of lock (exit 5). The model's
       LOCK was still high, because the stopped logic cannot lower it.
   * - lock_216
     - ``--fref-mhz 216 --cycles 4000``
     - Locked, band 1, count 32 of 32, lock time 16.617 us, held to 18.52 us (exit 0). Every trial cleared, so
       the search counted band 0 in a fifth window (254) and took band 1.
   * - lock_246
     - ``--fref-mhz 246 --cycles 4200``
     - Locked, band 15, count 32 of 32, lock time 12.379 us, held to 17.07 us (exit 0)

Each run took 32 to 54 CPU s on one thread, and the six together with the builds took 282 CPU s. The
unit test ``tests/test_bringup.py``, part of ``make test``, builds the program and the models and runs
lock_234, lock_225 and cal_fail_190 with the options above, and a set of short error cases. Each lock case
must exit 0 with the band nearest 32 times the reference in ``model/typical.inc``, a count of 32 of 32 and a
lock time under 20 us. ``python3 -m pytest tests/test_bringup.py`` took 117 CPU s in all, of which the two lock
cases take about 62 (cpu_s 31.8 at 234.375 MHz and 29.9 at 225 MHz). The other cases are left to
``make bringup-runs`` for their CPU time. The program has not been run with a slow or fast include.

Which references lock
---------------------

References from about 220 to 244 MHz lock at every corner. That range comes from the band tables of the vco
bench (schematic, with the extracted divider), not from these runs: 32 times the reference must lie inside the
bank's span at every corner, which runs from 7.022 GHz (lowest band at fast) to 7.816 GHz (highest band at
slow). The typical model also locks at 216 and 246 MHz (lock_216 and lock_246 above), outside that range,
because the bank spans more at tt (6.815 to 8.012 GHz). A 190 MHz reference needs 6.08 GHz, 7.6% below band 0 at
slow, so no band reaches it at any corner and the search ends in CAL_FAIL (cal_fail_190 at typical).

On CAL_FAIL
-----------

CAL_FAIL means that the band search found no band whose count lies within CAL_MARGIN of 256. The logic leaves
the loop open with VCTRL forced to VMID and the pump off, and LOCK stays low. Read BAND[7:4] and COUNT. Band 0
with a count above 256 means that the reference is too low for the slowest band, and band 15 with a count below
256 means that it is too high. Check the reference frequency first, because a reference inside 225 to
234.375 MHz must calibrate at every corner. Then restart the search by writing CTRL with restart set (0x19) or by
a reset. Do not raise CAL_MARGIN above its reset value to force a calibration, because a band that far off would
need a control voltage outside the window.

On loss of lock
---------------

When LOCK falls or the sticky flag (STATUS[1]) is set while CTRL_CLK runs, the logic has seen the loop slip.
With auto-recal set it searches again by itself. If the loop then fails to lock within the time-out, for as many
tries as LOCK_CFG allows, it raises CAL_FAIL. Clear
the flag by writing 0x02 to STATUS once the loop has locked again.

A stopped reference stops CTRL_CLK and the logic with it, so STATUS freezes at its last value and can still show
LOCK. The host must therefore time CTRL_CLK with its own clock and treat a stopped CTRL_CLK as loss of lock, as
the program does after 8 reference periods. Once the reference is back, reset the IP or write CTRL with restart
set, and run the sequence again. That recovery has not been run in the model.
