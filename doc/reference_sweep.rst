Reference sweep
===============

txpll locks at 32 times any reference from 225 to 234.375 MHz. The band search picks a band, the centring step
moves it one code when VCTRL settles beyond a threshold of the VCTRL monitor, and the loop must then hold VCTRL
inside the control window of 0.3 V to vdd - 0.3 V, both at the calibration temperature and after the drift to
either end of the junction range. The model bench checks this at the two ends of the reference range. The
reference sweep runs the same model at 16 references, 0.625 MHz apart from 225 to 234.375 MHz, at tt, slow and
fast, so that every band change inside the range is crossed.

Method
------

Each reference runs the model bench's own steps (``ModelBench`` in ``model/behaviour.py``) at the corner:

#. the band search on transistors for 32 times the reference, from the oscillator and divider at VMID,
#. the settled tuning curve of the band it finds, and the band table and centring move predicted from it with
   the VCTRL monitor's thresholds,
#. the varactors' load and the detector and pump's slope at the predicted lock VCTRL, the pump table over the
   window and the filter,
#. the tuning curves of the chosen band at the far ends of the junction range,
#. the model from reset through the logic's band search and centring step to LOCK, then the temperature drift
   after 21 us. When the model locks on another band than predicted, the slope and the drift curves of that band
   are measured and the model runs again, as in the bench (``ModelBench.run_locked``).

The reference spur, the noise budget and the check of the model's own pump are left out, because the sweep
records none of their figures.

Block runs that no reference changes are made once a corner, at the first reference that needs them, and handed
to every later one. Each is keyed by all of its arguments, so a run at another band, control voltage or
temperature is made anew.

.. list-table::
   :header-rows: 1
   :widths: 35 25 40

   * - Run
     - Shared by
     - Why the reference does not change it
   * - Oscillator and divider at VMID (band search)
     - band
     - the deck has no reference source
   * - Settled tuning curve, divider delay, far-temperature curves
     - band and temperature
     - the deck has no reference source
   * - Detector and pump table over the window
     - corner
     - pulse charges at fixed skews, each read over one period
   * - Loop filter (AC)
     - corner
     - passive network
   * - VCTRL monitor thresholds
     - corner
     - DC thresholds

The tuning decks take their time step from the target (50 steps an oscillator cycle), so a shared run keeps the
step of the first reference that made it, at most 4% finer than its own. The varactors' load, the pump's slope at
the lock point and the model runs are made at every reference.

The figures of each reference are defined as in the model bench:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Column
     - Meaning
   * - ``band``
     - band code that the model's logic holds at 21 us
   * - ``vctrl_v``
     - lock VCTRL, the mean of VCTRL from 20 to 21 us
   * - ``inside``
     - ``yes`` when the lock VCTRL lies within 0.3 V and vdd - 0.3 V
   * - ``lock_us``
     - reset release to the later of the last LOCK rise and the phase error's last entry into ±25 ps, empty when
       the loop has not locked by 21 us
   * - ``track_margin_mv``
     - the VCTRL that the locked band needs for the target at each far temperature (-40 and 125 C at tt, -40 C at
       slow, 125 C at fast), read without a clamp from its tuning curve there, less the nearer window edge, and the
       least of them. It is -1 mV or less when the drift run loses lock (LOCK falls, the sticky flag sets, the phase
       error leaves a quarter period or VCTRL leaves the window).
   * - ``error``
     - why the reference failed, or the exception that stopped it

A reference fails when it raises an error, does not lock, settles outside the window or has a negative margin.

Running the sweep
-----------------

Run ``make reference-sweep`` from the project's root. It draws the divider's layout, lets signoff write the
header and cells of each corner (bench ``sweep_netlist`` of ``signoff/txpll.toml``, which copies them to
``build/sweep/CORNER``), and runs ``python3 model/sweep.py run tt slow fast``. Set ``SWEEP_CORNERS`` to run fewer
corners, for example ``make reference-sweep SWEEP_CORNERS=fast``.

Each corner runs in its own process, two corners at a time, and its 16 references run in turn with one ngspice
thread. A line is printed as each reference ends, and the block runs' log goes to ``build/sweep/CORNER/sweep.log``.
A reference that raises an error is recorded with the error and the sweep goes on. At the end the sweep writes
``build/reference_sweep.csv``, prints every row, the CPU and wall time of each corner and the least tracking
margin, lists the failed references and exits with status 1 when there is one.

Results
-------

The figures below come from the model fitted to the schematic blocks with the extracted divider (``cml_div2``
from ``build/layout/cml_div2.gds``) at tt (1.2 V, 25 C), slow (1.14 V, 125 C) and fast (1.26 V, -40 C). They were
made by one run of ``make reference-sweep`` at commit ce50350, on the detector and pump of commit 805b4f5, the pump
amplifier of commit 6894fa5, the filter with C1 at 15 pF and R at 16.2 kohm, a model whose pump shares charge
through its switch nodes, and drift runs that give the coils the far temperature's Q. It exited with status 0.
Every one of the 48 references locked before the drift with VCTRL inside the window, held lock through the drift
and kept a positive tracking margin. The lock VCTRL stays within 0.494 and 0.697 V, because the centring step moves
the band whenever VCTRL settles beyond the monitor's thresholds. The lock times lie from 12.78 to 15.55 us, and the
longest are the references where the centring step moved the band.

The least tracking margin is +171.9 mV, at fast and 227.5 MHz, where band 3 locks at 0.690 V. At tt the least is
+175.0 mV (230.625 MHz, band 8 at 0.688 V), and at slow +188.5 mV (226.875 MHz, band 10 at 0.494 V). The run on
commit f0ac6ee, on the pump amplifier and filter before, read +171.8, +175.0 and +188.5 mV at the same references.
The run on commit d04fc71, before the present pump and filter and with the coils at the calibration corner's Q in
the drift, read a least margin of +115.4 mV (fast, 227.5 MHz), and the run on commit 9a8641b +78.7 mV (fast,
226.25 MHz).

.. list-table:: Reference sweep at tt (model, schematic blocks, extracted divider)
   :header-rows: 1

   * - fref (MHz)
     - Band
     - VCTRL (V)
     - Inside
     - Lock (us)
     - Margin (mV)
   * - 225.000
     - 6
     - 0.5407
     - yes
     - 14.10
     - +247.9
   * - 225.625
     - 6
     - 0.5951
     - yes
     - 13.49
     - +250.8
   * - 226.250
     - 6
     - 0.6484
     - yes
     - 13.74
     - +203.6
   * - 226.875
     - 7
     - 0.5461
     - yes
     - 14.83
     - +255.1
   * - 227.500
     - 7
     - 0.5985
     - yes
     - 13.66
     - +250.7
   * - 228.125
     - 7
     - 0.6497
     - yes
     - 13.06
     - +205.4
   * - 228.750
     - 8
     - 0.5363
     - yes
     - 15.55
     - +249.3
   * - 229.375
     - 8
     - 0.5882
     - yes
     - 13.55
     - +263.9
   * - 230.000
     - 8
     - 0.6391
     - yes
     - 13.79
     - +221.7
   * - 230.625
     - 8
     - 0.6878
     - yes
     - 13.48
     - +175.0
   * - 231.250
     - 9
     - 0.5787
     - yes
     - 13.72
     - +274.7
   * - 231.875
     - 9
     - 0.6282
     - yes
     - 13.40
     - +232.6
   * - 232.500
     - 9
     - 0.6740
     - yes
     - 13.37
     - +186.2
   * - 233.125
     - 10
     - 0.5551
     - yes
     - 13.06
     - +267.6
   * - 233.750
     - 10
     - 0.6034
     - yes
     - 13.30
     - +252.2
   * - 234.375
     - 10
     - 0.6509
     - yes
     - 13.26
     - +208.3

.. list-table:: Reference sweep at slow (model, schematic blocks, extracted divider)
   :header-rows: 1

   * - fref (MHz)
     - Band
     - VCTRL (V)
     - Inside
     - Lock (us)
     - Margin (mV)
   * - 225.000
     - 9
     - 0.5210
     - yes
     - 15.24
     - +210.8
   * - 225.625
     - 9
     - 0.5674
     - yes
     - 13.78
     - +260.5
   * - 226.250
     - 9
     - 0.6153
     - yes
     - 13.17
     - +225.1
   * - 226.875
     - 10
     - 0.4937
     - yes
     - 13.42
     - +188.5
   * - 227.500
     - 10
     - 0.5382
     - yes
     - 13.38
     - +236.0
   * - 228.125
     - 10
     - 0.5840
     - yes
     - 13.35
     - +254.5
   * - 228.750
     - 10
     - 0.6312
     - yes
     - 13.59
     - +215.3
   * - 229.375
     - 11
     - 0.5115
     - yes
     - 14.95
     - +207.9
   * - 230.000
     - 11
     - 0.5553
     - yes
     - 12.96
     - +253.1
   * - 230.625
     - 11
     - 0.6005
     - yes
     - 13.20
     - +244.0
   * - 231.250
     - 11
     - 0.6463
     - yes
     - 13.16
     - +202.0
   * - 231.875
     - 12
     - 0.5185
     - yes
     - 13.40
     - +219.0
   * - 232.500
     - 12
     - 0.5619
     - yes
     - 13.09
     - +262.0
   * - 233.125
     - 12
     - 0.6065
     - yes
     - 13.33
     - +239.1
   * - 233.750
     - 12
     - 0.6525
     - yes
     - 13.02
     - +197.3
   * - 234.375
     - 13
     - 0.5220
     - yes
     - 13.26
     - +220.4

.. list-table:: Reference sweep at fast (model, schematic blocks, extracted divider)
   :header-rows: 1

   * - fref (MHz)
     - Band
     - VCTRL (V)
     - Inside
     - Lock (us)
     - Margin (mV)
   * - 225.000
     - 2
     - 0.5993
     - yes
     - 13.82
     - +253.5
   * - 225.625
     - 2
     - 0.6613
     - yes
     - 13.78
     - +195.4
   * - 226.250
     - 3
     - 0.5716
     - yes
     - 14.02
     - +284.2
   * - 226.875
     - 3
     - 0.6328
     - yes
     - 13.98
     - +228.3
   * - 227.500
     - 3
     - 0.6895
     - yes
     - 13.66
     - +171.9
   * - 228.125
     - 4
     - 0.6008
     - yes
     - 13.91
     - +263.5
   * - 228.750
     - 4
     - 0.6599
     - yes
     - 13.59
     - +207.5
   * - 229.375
     - 5
     - 0.5660
     - yes
     - 13.83
     - +301.3
   * - 230.000
     - 5
     - 0.6249
     - yes
     - 13.24
     - +246.4
   * - 230.625
     - 5
     - 0.6808
     - yes
     - 13.48
     - +192.1
   * - 231.250
     - 6
     - 0.5795
     - yes
     - 15.38
     - +294.7
   * - 231.875
     - 6
     - 0.6366
     - yes
     - 13.68
     - +241.0
   * - 232.500
     - 6
     - 0.6914
     - yes
     - 13.37
     - +187.8
   * - 233.125
     - 7
     - 0.5933
     - yes
     - 12.78
     - +285.3
   * - 233.750
     - 7
     - 0.6480
     - yes
     - 13.30
     - +235.3
   * - 234.375
     - 7
     - 0.6965
     - yes
     - 12.99
     - +184.6

An earlier run of the sweep on commit 282517c stopped at three references at fast (226.875, 230.0 and 231.875 MHz)
with "the net charge does not grow as FB comes later" from the slope measurement at the lock point. Its charge
scans ran at a 10 ps time step, which moves a cycle's charge by up to 0.15 fC, and the second scan's skews fell
within 0.8 ps of the first's. A single charge-scan run at 226.875 MHz and 0.6252 V (fast) read -0.629 fC at -4.35 ps and -0.810 fC at
-3.82 ps at 10 ps steps, and five skews from -4.26 to 6.96 ps rose in order at 2 ps steps. The scans near zero
skew now run at 2 ps steps, and the three references locked in the run on commit 9a8641b and in the run above.

Which figures depend on the pump
--------------------------------

The band, the lock VCTRL and the tracking margin follow from the oscillator's tuning curves, the band search and
the centring thresholds, so they do not move with the detector, pump or filter as long as the loop locks. The
lock time, the loop's holding lock through the drift (which would mark the margin failed), and the slope
measurement that stopped the three references depend on the pump. After a change to pfd, cp, cp_amp or lpf you
must run the sweep again before these results stand for the new design.

Run time
--------

The sweep above took 7,899 CPU s (2.2 CPU hours) and 1 h 25 min 41 s of wall time, two corners at a time, on a
machine shared with other runs; each model run now also measures the pump's switch-node sharing. The run on commit
f0ac6ee took 5,855 CPU s, the run on commit d04fc71 9,265 CPU s with the three corners side by side, the run on
commit 9a8641b 10,009 CPU s, and an earlier two-at-a-time run 7,854 CPU s before the scans near zero skew moved to
2 ps steps.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - CPU (s)
     - Wall (s)
     - Exit status
   * - tt
     - 2,869
     - 3,001
     - 0
   * - slow
     - 2,523
     - 2,652
     - 0
   * - fast
     - 2,507
     - 2,489
     - 0

In the earlier run the first reference of a corner cost 340 to 440 CPU s, because it makes the pump table, the filter and monitor
runs and the first band's curves. A reference that needs a new band costs up to 450 s for that band's curves,
and most at tt, where the drift has two far temperatures. Half of all references cost 75 to 130 s, mostly the
varactor load, the slope scan and the model run.
