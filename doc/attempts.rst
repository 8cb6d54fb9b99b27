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
     - pump bench in the clean-clone ``.ci/run`` of commit a3fdcc8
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

Kvco over the corners
---------------------

The plan aims Kvco of the band nearest 7.35 GHz at VMID at 370 to 420 MHz/V. The vco bench reads 394.7, 471.3 and
347.8 MHz/V at tt, slow and fast (clean-clone ``.ci/run`` of commit be05890) and 346 to 440 MHz/V at the crossing
corners (``make crossings BENCHES=vco`` at commit c991587). It stands in ``signoff/pending`` as kvco_corners.

No attempt has aimed at the spread over the corners yet. The spread follows the tank swing, which nothing
regulates. No row holds Kvco, and the rows that depend on it are met at every corner (loop_bandwidth 3.409 to
4.093 MHz, phase_margin at least 57.08 deg). The varactor and tail tries in Design failures, section Oscillator,
set Kvco at tt alone: mixed varactor fingers took it from 527 to 372 MHz/V, five varactor cells instead of six
keep it near 400 MHz/V, and a split varactor (450 MHz/V), a 0.2 um varactor (265 to 279 MHz/V) and a tail cut to
5 mA (608 MHz/V) were dropped.

Pump current mismatch
---------------------

The plan matches the pump's up and down currents within 4%. The pump bench's mismatch_pct, the worst of 0.3 V,
VMID and VDD - 0.3 V on the flat tops of 1.2 ns pulses, reads 2.01, 3.92 and 1.94% at tt, slow and fast
(clean-clone ``.ci/run`` of commit be05890) and 4.39% at fast_hot (``make crossings BENCHES=pump`` at commit
1b2f356). It stands in ``signoff/pending`` as pump_mismatch_pulses. Attempts 1 to 4 are recorded in Design
failures, section Detector and pump. None has aimed at the fast_hot crossing yet.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - Attempt
     - What was tried
     - Figure
     - Run
   * - 1
     - Wider NMOS switches and a lower sink cascode bias, because the sink cascode was squeezed at slow and 0.3 V.
     - 6.3% before, 3.0% after, at slow
     - first-cut pump at slow, commit 98ba65c (the note names no command)
   * - 2
     - Longer PMOS mirrors (4 um) and sink mirrors of half the overdrive, because the up source lost current
       through its output conductance at fast and VDD - 0.3 V.
     - 4.25% before, 1.6% after, at fast
     - first-cut pump at fast, commit 98ba65c (the note names no command)
   * - 3
     - A 480/6 um PMOS mirror, which matched well in DC sweeps at every corner. 320/4 um was kept.
     - 7.4% at slow, because the larger node capacitance settles too slowly during the pulses
     - transient pump bench at slow (commit 98ba65c)
   * - 4
     - Half the sink cascode (64/0.5 um) or half the PMOS mirror (160/2 um), tried for the zero-skew charge.
       Both were dropped.
     - 5.1% at 0.9 V (tt)
     - pump bench at tt during the zero-skew charge work, recorded in commit 979aab0
   * - 5
     - The pump of commit 122ef60 (longer switches and switch-path PMOS, larger slow-inverter NMOS and buffer
       pair), aimed at the zero-skew charge under mismatch.
     - 3.84% before and 4.39% after at fast_hot, 2.01, 3.92 and 1.94% at tt, slow and fast
     - ``make crossings BENCHES=pump`` at commits 69791f8 and 1b2f356, and the clean-clone ``.ci/run`` of commit
       be05890

Pair junction voltage
---------------------

The cross-coupled pair's drain reaches 1.81, 1.57 and 1.99 V against the bulk at tt, slow and fast (vco bench's
stress_pair_vdb_v, clean-clone ``.ci/run`` of commit be05890) and 1.87 V at ss_bcs (``make crossings`` at commit
69791f8), above the 1.6 V of the kit's model cards. It stands in ``signoff/pending`` as pair_junction_stress.

No attempt has aimed at it yet. No row holds the junction voltage, and its effect on lifetime has not been
assessed. The oscillator's stress tries in Design failures, section Oscillator (the gate-oxide fix of commit
b478322, and a tail cut to 5 mA that was dropped), aimed at the gate-oxide voltage that device_stress holds, and
their notes do not give the drain junction.
