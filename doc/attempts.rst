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
   * - 4
     - The planted supply-reference fault moved from the model bench (six model runs) to the divider's own
       sign-off (one div run at slow). The model's noise runs were thinned (10 kicks and 4 harmonics of the
       oscillator's ISF, 12 bias points), which moved the 1 MHz noise by at most 0.03 dB, and every transient runs
       on KLU. These cut the model bench's CPU by 0 to 5%, while the flow (about 800 CPU s), the linear loop's
       0.8 us settling run and the 2 ps charge scans were added.
     - 1 h 36 min 19 s of wall time and 18,836 s of CPU time for the whole ``.ci/run`` (spec check 2,631 s), with the release run of the sign-off beside it for its second half
     - ``.ci/run`` in a clean clone on 8 cores

The last clean-clone ``.ci/run`` (commit be05890) took 1 h 3 min 59 s of wall time and 19,093 s of CPU time on 8
cores, alone on the machine. Its spec check (1,934 s) runs 33 pump runs, six model runs of 530 to 930 CPU s, three
loop runs of about 800 CPU s, three vco runs, the logic bench (about 1,090 CPU s) and the flow (about 790 CPU s),
and its faults check (1,396 s) adds the model bench for the pump-mirror fault, the logic bench and a loop run.
That is about three times the 6,000 CPU s aimed at, so the 30-minute aim cannot be met without dropping runs that
the rows and faults need, and the item stays in ``signoff/pending`` as ci_time.

Static phase error under mismatch
---------------------------------

The row takes the worst of 30 mismatch samples of the pump bench at tt against 25 ps. It is met since the second
attempt.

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
   * - 2
     - The devices that carry the zero-skew charge under mismatch were found one at a time from the kit's threshold
       and length spreads, and made larger or longer: steering switches at 0.2 um, switch-path PMOS at 0.15 um,
       the detector's reset and output PMOS at 0.18 um, the slow inverters' NMOS at 0.26 um and the dummy
       buffer's NMOS pair at twice the area, with the buffer's offset levelled over the window and the error
       levelled by the down pair's dummy switch. detector_gain, the corners row and the overlap stay met.
     - 30 of 30 samples within 25 ps, 1.40 to 16.00 ps (sample 27; next 8.28 ps), 4.2 to 4.6 ps sigma at the
       three control points
     - ``signoff sim signoff/txpll.toml pump --corner tt -j 2``, and the clean-clone ``.ci/run`` of commit be05890
       with the same figures
