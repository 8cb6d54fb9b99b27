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
   * - 5
     - The noise budget left the model bench for a bench of its own (noise, tt only). The drift's far
       temperatures are read from two settled runs beside the VCTRL they need instead of three over the window,
       the lock scan starts with two cycles instead of three, and a settled run that shows too little of its
       settling runs again at 1.5 instead of 2 times its length. Reading the band search from 2.5 to 4 ns instead
       of 3 to 5 ns was tried and dropped, because at tt and 234.375 MHz it moved the search result from band
       10 to 11, whose curve then stood in for band 10's.
     - Model bench, CPU s at 225 / 234.375 MHz: tt 442 / 495 before and 311 / 317 after, slow 281 / 287 and
       254 / 244, fast 265 / 271 and 223 / 252; 2,042 s in all before and 1,601 s after. The noise bench adds
       269 / 295 s at tt. Every block figure is unchanged except the far temperatures' VCTRL.
     - ``signoff sim signoff/txpll.toml model --corner C`` at commits b7e7bad (tt, slow; fast from the sign-off
       of commit af26058 on the same machine) and bf99ed9, and ``signoff sim signoff/txpll.toml noise --corner
       tt`` at commit bf99ed9, each run one thread on a machine shared with other runs
   * - 6
     - The pump bench's zero-charge search by secant steps on the slope that detector_gain holds, in 3 runs; the
       30 mismatch samples in the short spe bench (60 runs with the new row at slow); the noise budget in its own
       bench at tt; the phase-window fault caught by the Icarus test of the phase condition (``make
       logic-phase``) instead of the logic bench; the cuts of attempt 5 in the model bench.
     - 8,856 s of CPU time and 1 h 7 min 21 s of wall time on three cores for the whole ``.ci/run``, against
       11,151 s and 1 h 25 min 6 s for the same sign-off of commit af26058 on the same three cores: 79%, against
       the 60% aimed at. The table by bench and fault is in the README, section Run times.
     - ``.ci/run`` in a clean clone of commit a7a291e, and ``pytest``, the layout and both ``signoff run`` at ``-j
       3`` in a clean clone of commit af26058, both pinned to three cores of this machine

In attempt 5 the stages of the model bench at tt and 234.375 MHz took, before and after (CPU s): band search
48 and 39, tuning curve 91 and 64, monitor 7 and 8, varactor load 14 and 13, pump table 29 and 34, lock scan 37
and 39, drift 117 and 58, spur 20 and 16, model runs 34 and 35, builds 12 and 11, noise budget 85 and none. The
same transistor run took 122 and 151 CPU s in two loop benches of that session, so a stage moves by up to a fifth
between runs with no change to it. At tt the loop bench's printed runs took 403 CPU s before (band search and curve 56, first edge and
transistor run 141, settling run 139, pump table and lock scan 64, model 2; its start and load runs printed no CPU),
and the whole bench 467, 457 and 449 s at tt, slow and fast after (``signoff sim signoff/txpll.toml loop`` at commits
b7e7bad and bf99ed9). Only its lock scan changed; its transistor
run, settling run and first-edge run are what the lock and agreement rows need. Its second open-loop start run
(about 25 CPU s), made when the first lands more than 0.1% off the target, is left as it is.

The clean-clone ``.ci/run`` of commit be05890 took 1 h 3 min 59 s of wall time and 19,093 s of CPU time on 8
cores, alone on the machine. Its spec check (1,934 s) runs 33 pump runs, six model runs of 530 to 930 CPU s, three
loop runs of about 800 CPU s, three vco runs, the logic bench (about 1,090 CPU s) and the flow (about 790 CPU s),
and its faults check (1,396 s) adds the model bench for the pump-mirror fault, the logic bench and a loop run. The
clean-clone ``.ci/run`` of commit 4e78bea, with two more logic cases and the bring-up lock runs in the unit tests,
took 18,613 s of CPU time (1 h 28 min 55 s of wall time beside the release run). That is about three times the
6,000 CPU s aimed at, so the 30-minute aim cannot be met without dropping runs that the rows and faults need, and
the item stays in ``signoff/pending`` as ci_time. On a machine with 2 cores such a run would take about 2.6 hours,
beyond CI's two hours. After attempt 6 the whole run takes 8,856 s of CPU time on three cores here, about 1.5
times the 6,000 CPU s aimed at and 79% of the same sign-off of commit af26058 on the same cores, and at least 74
minutes on a 2-core machine. The largest parts left are the loop bench (1,292 s) with the divider-tap fault's loop
run (498 s), the model bench (1,371 s) with the pump-mirror fault's six model runs (1,451 s), the logic bench
(908 s) and the vco bench (857 s). The clean-clone ``.ci/run`` of commit b1204b0, whose model and loop benches also
measure the pump's switch-node sharing, took 9,702 s of CPU time and 39 min 51 s of wall time on six cores, 87% of
commit af26058's 11,151 s (README, section Run times); no attempt at CI time was made with it.

Static phase error under mismatch
---------------------------------

Two rows read the spe bench, which gives the worst zero-charge skew of 0.3 V, VDD/2 and VDD - 0.3 V for one
mismatch sample. static_phase_error takes the worst of 30 samples at tt and static_phase_error_slow the worst of 30
at slow, each against 25 ps. Both are met.

At tt
~~~~~

The row was read from the 30 samples of the pump bench until commit 3795bd5, where attempts 1 and 2 were run.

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
   * - 3
     - The spe bench and the pump of commit 805b4f5, as in attempt 1 at slow below.
     - 30 of 30 samples within 25 ps, 2.90 to 12.92 ps (sample 21; next 9.88 ps), 2.0 ps sigma
     - ``signoff sim signoff/txpll.toml spe --corner tt,slow --samples 30 -j 2`` at commit ee374e3

At slow
~~~~~~~

The row is met since its first attempt. The cells are those of that attempt. Attempts 2 to 4 aimed at the
detector's reset overlap at slow, which read 229.7 ps against 121.1 ps at fast, and none was kept. Each ran on the
cells of commit ee374e3 with the change given, through ``signoff sim signoff/txpll.toml pump --corner
tt,slow,fast -j 2`` and ``signoff sim signoff/txpll.toml spe --corner slow --samples 30 -j 2``. An attempt was to
be kept only if the worst sample at slow fell by 1 ps or more, with detector_gain at most 1.2185 at every corner
and point (the margin that fast had), no other pump figure worse and the plan's 4% match held.

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - Attempt
     - What was tried
     - Figure
     - Run
   * - 1
     - The spe bench, which finds the zero-charge skew by secant steps on the slope that detector_gain holds, and a
       pump whose two switch pairs are each driven alike from a true copy and a pass-gate complement of the
       enable, with the sink mirror at four times the area. Before it, the nominal error at slow was 15.5 ps and
       30 samples at slow read 3.7 to 34.2 ps, each worst at 0.3 V with one sign (pump bench before commit
       805b4f5, the record names no command).
     - At slow 4.19 to 19.96 ps (sample 21; next 16.26 ps), 3.3 ps sigma. At tt 2.90 to 12.92 ps, 2.0 ps sigma.
       At fast 2.51 to 14.40 ps (sample 10010; next 13.78 ps), 3.45 ps sigma. Pump bench: overlap 164.7, 229.7
       and 121.1 ps, gain_ratio 1.145 to 1.159, 1.115 to 1.124 and 1.204 to 1.219, spe_ps 4.09, 7.14 and 6.83 ps,
       mismatch_pct 2.35, 3.75 and 2.23% at tt, slow and fast.
     - Schematic, commits 3795bd5 and 805b4f5. ``signoff sim signoff/txpll.toml spe --corner tt,slow --samples
       30 -j 2`` and ``signoff sim signoff/txpll.toml pump --corner tt,slow,fast -j 2`` at commit ee374e3. At fast,
       outside CI, ``make spe-samples CORNER=fast``, which runs ``signoff sim signoff/txpll.toml spe --corner fast
       --samples 30 --seed 1``, at commit ee374e3.
   * - 2
     - A faster reset path: the UP and DN copies at 4/2 um, the reset NAND's NMOS at 4 um, the reset inverter at
       12/6 um, and the UP and DN output NMOS at 6 um.
     - Overlap 134.3, 187.4 and 98.8 ps. gain_ratio 1.543 to 1.719, 1.481 to 1.603 and 1.650 to 1.880 (detector_gain
       missed). At slow 3.72 to 20.55 ps (sample 21; next 16.51 ps), 3.45 ps sigma. mismatch_pct 3.97% at slow.
     - Schematic, cells of ee374e3 with the change
   * - 3
     - Attempt 2 with a 0.5/1.2 um rppd between the reset NAND and the reset inverter. The resistor's delay
       follows the corner less than a gate's (about 1.14 times from fast to slow against 1.9), so the overlap at
       fast is restored while slow stays shorter.
     - Overlap 160.3, 214.4 and 122.9 ps. gain_ratio 1.169 to 1.191, 1.182 to 1.190 and 1.193 to 1.223 (1.2226 at
       fast and 0.3 V, less margin than before). spe_ps 2.89, 4.32 and 7.40 ps. At slow 3.91 to 19.57 ps (sample
       29; next 13.90 ps), 3.7 ps sigma. mismatch_pct 3.97% at slow.
     - Schematic, cells of ee374e3 with the change
   * - 4
     - Attempt 3 with the rppd at 0.5/1.5 um.
     - Overlap 165.8, 220.4 and 127.8 ps. gain_ratio 1.140 to 1.153, 1.147 to 1.156 and 1.153 to 1.212. spe_ps
       3.56, 5.23 and 6.96 ps. At slow 4.00 to 19.69 ps (sample 29; next 13.99 ps), 3.63 ps sigma. mismatch_pct
       2.45, 3.97 and 2.23%.
     - Schematic, cells of ee374e3 with the change

The overlap has a floor at each corner. As it shortens, the slope near zero skew rises steeply: at fast 1.20 times
Icp at 121 ps, 1.36 at 112 ps and 1.98 at 99 ps, and at slow 1.13 at 230 ps, 1.22 at 212 ps and 1.56 at 187 ps
(net charge 5 ps either side of zero skew at VMID over the long-pulse current, hand ngspice runs of the pump
bench's slow and fast decks of commit ee374e3 with the changes of attempts 2 and 3). The floors at a slope of 1.22
stand 1.8 times apart, close to the gate delays' 1.9, so a delay that follows the corner less than gates do leaves
only about 15 ps to take at slow. Attempt 2 took 42 ps and the worst sample at slow rose by 0.59 ps, so the overlap
is not what sets it. In attempts 3 and 4 the worst moved from sample 21 to sample 29. The larger copies and output
NMOS of attempts 2 to 4 also start UP 14 ps later at slow, which is why mismatch_pct rose there (Design failures,
section Detector and pump).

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
VMID and VDD - 0.3 V on the flat tops of 1.2 ns pulses, reads 2.35, 3.75 and 2.23% at tt, slow and fast on the
pump of commit 805b4f5 (``signoff sim signoff/txpll.toml pump --corner tt,slow,fast -j 2`` at commit ee374e3,
schematic). The pump before it read 2.01, 3.92 and 1.94% (clean-clone ``.ci/run`` of commit be05890) and 4.39% at
fast_hot (``make crossings BENCHES=pump`` at commit 1b2f356). The crossings have not been run on the present pump.
The item stands in ``signoff/pending`` as pump_mismatch_pulses. Attempts 1 to 4 are recorded in Design failures,
section Detector and pump. None has aimed at the fast_hot crossing yet.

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
69791f8), above the 1.6 V of the kit's model cards. It stands in ``signoff/pending`` as pair_junction_stress. No row
holds the junction voltage, and its effect on lifetime has not been assessed.

Attempt 2 meets 1.6 V at every corner that was run and keeps every vco row. It is not taken yet, because the model,
the loop, the logic's include and the start-up must all run again on the new oscillator. To take it, change xm1 and
xm2's bulk from VSS to CS in vco_core, add ``xiso CS VDD VSS isolbox w=30u l=30u``, and make the vco bench read the
pair's bulk at xcore.cs instead of vssc (``set bulks`` in benches/vco.sp), because the bench otherwise keeps
measuring the drain against ground.

Why the drain follows the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This paragraph is analysis and was not run. The tank's centre tap is on VDD and the pair's bulk is the substrate,
so the drain-to-bulk voltage is VDD plus the single-ended peak of the tank (1.26 V plus about 0.73 V at fast). A
smaller swing alone meets 1.6 V at fast only with a peak near 0.34 V, half of today's, while the pair's negative
conductance at slow in band 0 is only 1.39 times the tank's loss (Design failures, section Oscillator), so no fixed
tail serves both corners. The bias block has no output that falls at fast, because every output is a core share
plus a VDD/R share and both rise there. Three cures move the junction instead of the swing. A complementary
(NMOS and PMOS) cross-coupled pair holds each drain between the rails, so the junction stays below VDD, but the
PMOS pair adds capacitance that costs range and overlap, adds flicker noise, and caps the differential swing near
VDD, which is 1.14 V at slow. A centre tap below VDD (about 0.9 V from a regulator) lowers the peak by the same
amount, but the regulator must be quiet at the oscillator's offsets and leaves less headroom for the tail at slow.
An isolated p-well for the pair, with its bulk on the common source, lifts the junction's low side with CS and
costs only the well's area and capacitance, so attempts 2 and 3 take it.

Attempts
~~~~~~~~

Each attempt was run on a copy of the worktree at commit 18c0fdf with the change below. In attempts 2 and 3 the
copy's bench names xcore.cs as the bulk of xcore.xm1 and xcore.xm2, so that stress_pair_vdb_v reads the new
junction.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - Attempt
     - What was tried
     - Figure
     - Run
   * - 1
     - A smaller tail: xtail at 230/0.3 um (92 fingers, 46 times the diode, 2.3 mA instead of 5.25 mA), sized from
       today's 0.73 V peak at fast for a 1.58 V drain.
     - 1.62 V at fast. At slow the tank does not oscillate: bands 0 to 7 stay under 3 mV and bands 8 to 15 are
       still growing at the end of the run. The slow range rows read met on the ringing of the start-up kick.
     - ``signoff sim signoff/txpll.toml vco --corner fast``, then ``--corner slow``
   * - 2
     - The pair in an isolated p-well: the bulk of xm1 and xm2 on CS, and the kit's isolbox of 30 by 30 um with
       its n-well on VDD. The tail is as today.
     - 1.37, 1.09 and 1.20 V at fast, slow and tt, and 1.32 and 1.22 V at ss_bcs and slow_cold. Every vco row is
       met, and the swing and the buffer drive at slow stay within 6% of today's. Kvco at tt rises to 469 MHz/V.
     - ``signoff sim signoff/txpll.toml vco`` at fast, slow and tt, and ``signoff sim signoff/crossings.toml
       vco`` at ss_bcs and slow_cold
   * - 3
     - Attempt 2 with xtail at 595/0.3 um (238 fingers, 119 times the diode, 5.95 mA), to win back the swing at
       tt that the drain junction now loses into CS. Not committed.
     - 1.48, 1.15 and 1.29 V at fast, slow and tt. Every vco row is met, and Kvco spans 368 to 454 MHz/V (427 at
       tt). The swing at slow is 14% above today's.
     - ``signoff sim signoff/txpll.toml vco`` at fast, slow and tt

The figures of each run are given below. The swing is the bench's swing_min_v, the least differential peak over
every band and control point. The buffer drive is the peak of CKP - CKN at VMID in bands 0 and 15. It comes from a
hand deck made of the bench's own netlist at that corner, run with ``ngspice -b``, with a 2 fC kick into the
divider. The kick comes at 5 ns in band 0 at slow and in attempt 3, because a kick at 0.2 ns leaves the divider
balanced while band 0 is still building up at slow. In every case except attempt 1 at slow the divider divides by 2.
The noise term is an estimate, 20 log of today's swing over the attempt's, added to the oscillator's share of the
phase noise at that corner.

.. list-table::
   :header-rows: 1
   :widths: 14 9 9 9 9 9 8 9 8 10 6

   * - Run
     - stress_pair_vdb_v (V)
     - stress_oxide_v (V)
     - fmin_ghz
     - fmax_ghz
     - overlap_pct
     - reach_steps
     - kvco_mhz_per_v
     - swing_min_v (V)
     - Buffer drive, bands 0 and 15 (V)
     - Noise term (dB)
   * - Today, fast
     - 1.987
     - 1.577
     - 7.021
     - 8.179
     - 278.2
     - 1.714
     - 347.8
     - 1.251
     - 0.529, 0.495
     - 0
   * - Today, slow
     - 1.568
     - 1.271
     - 6.578
     - 7.816
     - 183.2
     - 1.321
     - 471.3
     - 0.659
     - 0.261, 0.286
     - 0
   * - Today, tt
     - 1.813
     - 1.469
     - 6.815
     - 8.012
     - 225.4
     - 1.580
     - 394.7
     - 1.025
     - not run
     - 0
   * - 1, fast
     - 1.621
     - 1.331
     - 6.951
     - 8.350
     - 479.2
     - 2.191
     - 740.4
     - 0.465
     - 0.252, 0.290
     - +8.6
   * - 1, slow
     - 1.318
     - 1.153
     - 6.530
     - 7.859
     - 260.8
     - 0.606
     - 685.8
     - 0.0001
     - 0.0001, 0.049
     - no oscillation
   * - 2, fast
     - 1.370
     - 1.452
     - 6.922
     - 8.150
     - 289.4
     - 1.729
     - 402.9
     - 1.160
     - 0.482, 0.482
     - +0.7
   * - 2, slow
     - 1.093
     - 1.226
     - 6.511
     - 7.785
     - 183.5
     - 1.302
     - 491.4
     - 0.651
     - 0.246, 0.280
     - +0.1
   * - 2, tt
     - 1.196
     - 1.326
     - 6.703
     - 7.981
     - 239.2
     - 1.646
     - 468.5
     - 0.907
     - not run
     - +1.1
   * - 2, ss_bcs
     - 1.321
     - 1.361
     - 7.001
     - 8.268
     - 248.6
     - 1.725
     - 425.4
     - 1.044
     - not run
     - no reference
   * - 2, slow_cold
     - 1.219
     - 1.293
     - 6.522
     - 7.796
     - 172.1
     - 1.194
     - 479.1
     - 0.872
     - not run
     - no reference
   * - 3, fast
     - 1.476
     - 1.512
     - 6.924
     - 8.121
     - 265.6
     - 1.607
     - 367.6
     - 1.260
     - 0.499, 0.502
     - -0.1
   * - 3, slow
     - 1.150
     - 1.259
     - 6.510
     - 7.769
     - 170.7
     - 1.319
     - 453.9
     - 0.752
     - 0.277, 0.307
     - -1.1
   * - 3, tt
     - 1.286
     - 1.374
     - 6.702
     - 7.957
     - 223.7
     - 1.510
     - 427.0
     - 1.019
     - not run
     - +0.1

The figures for today come from vco bench runs at commit 74c1c87, whose cells are those of 18c0fdf. In attempt 2
the drain's junction capacitance now couples the tank to CS, a node loaded by the conducting device's 1/gm, and
the tank loses 1 to 12% of its swing, most at tt. Kvco follows the swing, so it rises by 4 to 19%, and at tt it
leaves the plan's 370 to 420 MHz/V. The loop bandwidth is proportional to Kvco and would rise by the same share,
but the model bench was not run. Attempt 3 restores the swing with 0.5 to 0.7 mW more in the core and a tail gate
about 13% larger, which the bias current charges after EN. The new p-well to n-well junction carries VDD less CS,
so it stays below VDD, and the bench does not print it. The isolbox outline is an estimate because the pair is not
drawn.

Model agreement at slow
-----------------------

Met by attempt 4: model_agreement reads 6.7, 8.0 and 3.9% at tt, slow and fast (loop bench, ``signoff sim
signoff/txpll.toml loop --corner tt,slow,fast`` at commit ce50350, schematic with the extracted divider). The
history follows.

model_agreement read 20.2% at slow against 20% (loop bench, ``signoff sim signoff/txpll.toml loop --corner
tt,slow,fast`` at commit ee374e3, schematic with the extracted divider). It read 19.8% in the clean-clone ``.ci/run``
of commit be05890 and 19.3% at commit bf99ed9, so it has stood at the bar through every pump. The largest
difference comes at the tenth transistor cycle, where the transistor run's phase error is -260 ps and the model's
-174 ps, of a -427 ps step: the model corrects the step about a fifth faster. Against the settling run, which has
the transistor pump and the fitted oscillator, it reads 15.4%, and the settling run leaves the transistor run by
5.4% (a hand run of the model deck from the loop bench's own include at slow, same commit).

Cause. Hand runs of the pump, filter, bias, pump amplifier and a 245 fF stand-in for the varactors at slow, with
one 427 ps DN pulse and six cycles at zero skew, once with VCTRL held and once with VCTRL on its filter (decks made
of the loop bench's pump deck at commit ee374e3, schematic), show that the transistor pump gives back part of a
long pulse's charge. The pulse's cycle carries 36.8 fC held and 31.9 fC free, and the next six cycles carry 2.5,
1.5, 0.6, -0.1, -0.7 and -1.0 fC more when free. The pump's current sources keep their drains on the dummy node
while their switches are off, and the dummy node follows VCTRL through cp_amp and its 5 pF only slowly and with a
ringing near 14 MHz: it stood 32.7, 19.4 and 7.5 mV above VCTRL at the next three cycles' start, and 2.5, 10.3 and
15.5 mV below it after that. Each switch that turns on shares its drain's charge with VCTRL, some 65 to 82 fF
times the difference per cycle. The pump of commit af26058 gives back the same within a fifth (6.3 fC over the
seven cycles, against 7.7 fC). The model's pump has no dummy node. The same sharing happens in lock, so it is also
a small-signal load on VCTRL: a series branch of about 1/(C_share fref), 53 kohm, and 0.1 to 0.3 pF, which the
bandwidth and margin rows leave out (it stands in ``signoff/pending`` as margin_dummy_share).

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - Attempt
     - What was tried
     - Figure
     - Run
   * - 1
     - The dummy node held by a stiffer cp_amp: the class-A sink at 200 uA instead of 60 uA.
     - Charge given back over the seven cycles 7.0 fC, against 7.7 fC; not taken
     - Hand runs of the pump with VCTRL held and free at slow, cells of commit ee374e3 with the change
   * - 2
     - The dummy node's decoupling at 1 pF and at 20 pF instead of 5 pF, and 1 pF with the 200 uA sink.
     - 5.4, 11.2 and 6.2 fC; the charge of the pulse's own cycle stays near 4.7 to 5.0 fC in each, because no
       amplifier follows a 427 ps pulse; not taken
     - As attempt 1
   * - 3
     - The sharing in the model, as a series branch from VCTRL of 1/(C_share fref) and C_share fref tau, with
       C_share of 60 to 120 fF and tau, the dummy node's lag, of 8 to 16 ns.
     - Agreement 12.7 to 17.8% against the transistor run (20.3% without the branch in the same hand runs). With
       80 fF and 16 ns the continuous equations at slow and 234.375 MHz give 56.4 deg against 59.2 deg without it,
       and a C1 of 25 pF would only bring it to 58.0 deg. Not taken, because the bandwidth and margin rows would
       then need the branch in the sampled loop gain, measured at every corner, before the agreement row can be
       read from it.
     - Hand runs of a copy of the model deck from the loop bench's include at slow, commit ee374e3; the margins
       are a hand calculation with the model bench's slow, 234.375 MHz loop values
   * - 4
     - The sharing measured and built in. The model bench and the loop bench measure, at the lock VCTRL, the
       charge per volt of the dummy node's offset that the pump's switches move onto VCTRL (three 20 mV steps of a
       held VCTRL, ``blocks.switch_share``) and the dummy node's second-order response; the model's pump gets a
       lumped switch node that joins VCTRL while UP or DN is high and rests on a dummy node that follows VCTRL,
       and the sampled loop gain gets the same join once a cycle. The model's detector input is held back so that
       its zero-charge skew is the transistors'. With cp_amp as it was, the margin at slow and 234.375 MHz fell to
       54.51 deg, so cp_amp became a fast damped follower (commit 6894fa5) and the filter resistor 16.2 kohm
       (commit ce50350).
     - Agreement 11.9, 10.2 and 6.0% at slow, tt and fast with cp_amp as it was (103.3 fF, dummy node 12.5 MHz,
       damping 0.15 at slow); 8.0, 6.7 and 3.9% on the final cells, margin 57.98 deg at slow and 234.375 MHz.
       Taken.
     - Loop bench, ``signoff sim signoff/txpll.toml loop --corner tt,slow,fast``, with the model of commit e6e9966
       on the cells of commit 7c9e7d6, and at commit ce50350; model bench at slow on each
