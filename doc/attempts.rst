Attempts on open items
======================

Each attempt gives what was tried, the figure it gave and the run that gave it.

CI time
-------

The specification aims CI at 30 minutes, and the whole ``.ci/run`` should take at most 12 minutes of wall time on
8 cores here, so that a machine five times slower stays near 30 minutes.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - Attempt
     - What was tried
     - Figure
     - Run
   * - 1
     - The 1.0 us transistor loop was replaced by ten transistor cycles and a settling run with a fitted
       oscillator.
     - 11 min 35 s for the whole CI, before the model and logic benches existed
     - ``.ci/run`` in a clean clone, three corners, one planted fault
   * - 2
     - The settling run was cut from 1.0 to 0.5 us, since the step settles inside ±25 ps within about 0.12 us at
       every corner, with the model, logic and three planted faults in place.
     - 1,259 s for ``signoff run`` (spec check 701 s, faults check 558 s)
     - ``signoff run signoff/txpll.toml`` in a copy of the working tree on 8 cores
   * - 3
     - The model oscillator's step bound was kept to FB's rising edges, which the detector and the logic use.
     - ``make model-typical`` took 18.4 CPU s against 22.7 s with the same figures, which would save about 2 CPU
       minutes of the 100 or so that the sign-off takes. Not taken.
     - ``python3 model/behaviour.py typical`` in a scratch copy, before and after

The last clean-clone ``.ci/run`` took 28 min 1 s (divider sign-off about 2 minutes, spec check 755 s, faults
check 808 s), after the extracted divider went into every bench. Its runs add up to about 9,500 CPU s: 33 pump runs
of about 32 s, eighteen model runs of 180 to 350 s (six for the rows and six for each of the two faults aimed at a
model row), four loop runs of about 310 s, three vco runs of about 280 s, three div runs of about 90 s and two logic
benches of about 650 s. On 8 cores that is at least 20 minutes of wall time even if no core ever waited, so the
12-minute aim cannot be met without dropping runs that the rows and faults need. The item stays in
``signoff/pending`` as ci_time.

Static phase error under mismatch
---------------------------------

The row takes the worst of 30 mismatch samples of the pump bench at tt against 25 ps.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - Attempt
     - What was tried
     - Figure
     - Run
   * - 1
     - The detector's reset from copies of UP and DN through a symmetric NAND, split drive paths for the pump's
       switches and the dummy branch held on 5 pF, so that the charge near zero skew follows Icp (detector_gain
       met). Before it, the steep slope near zero skew hid the zero-skew charge and the worst sample read
       15.33 ps.
     - 29 of 30 samples within 25 ps, 3.18 to 25.21 ps (sample 27), 7.3 ps sigma
     - pump bench in the clean-clone ``.ci/run`` of the last landing
