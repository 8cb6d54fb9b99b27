Design review
=============

The plan was reviewed by reading before any design work, and a second set of cases was raised later against the
plan and the specification. Each case below was worked with a concrete failing example. The table gives the fix
or the reason for none, and the test or run that covers it. The failing case describes the design as it stood when
the case was raised. Every other figure comes from the clean-clone ``.ci/run`` of commit be05890 unless it names
another run, and a figure kept from an earlier state says so beside it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - With one step of varactor reach a side, the band search can leave the lock point 0.9 step from VMID, and at
       slow the reach shrinks to 0.8 step, so VCTRL settles outside the window where the pump no longer matches.
     - high
     - Varactor sized for three steps over the window at tt (1.2 steps of reach at slow), Kvco 370 to 420 MHz/V,
       Icp 100 uA and R 18 kohm.
     - vco bench prints ``reach_steps``. The first cut reached 0.99 step at tt and 0.86 at slow, because the
       varactor's C-V transition sat near the top of the window. At the time of the fix, with the varactors
       AC-coupled and biased apart, the schematic reached 1.33 step at tt and 1.23 at slow. The present PMOS
       varactors reach 1.58, 1.32 and 1.71 steps at tt, slow and fast, so both targets are met. The model bench
       locks every corner at both references with VCTRL inside the window (0.521 to 0.698 V), and the logic bench's
       count_tie case (counts of 255 and 257, the far band taken) centres one band and locks.
       ``make reference-sweep`` runs the model over 16 references from 225 to 234.375 MHz at every corner, and the
       Reference sweep document, section Results, gives each lock VCTRL and tracking margin.
   * - R2
     - End bands judged at VMID, and band 0 never counted, raise CAL_FAIL at fast for a 225 MHz reference.
     - high
     - Band 0 at or below 6.80 GHz and band 15 at or above 7.95 GHz at VMID at tt; a fifth window counts band 0;
       CAL_FAIL only on the chosen band's count error.
     - Band ends are printed by the vco bench (band 0 and 15 at VMID). The model's lock_time rows are met at fast
       with 225 MHz (13.53 us, band 2) and at slow with 234.375 MHz (12.99 us, band 13). Logic bench cases
       band0_inside (band 0 at 257.6 counts locks, no CAL_FAIL), band0_beyond (262 counts, CAL_FAIL with the loop
       open) and fifth_window_centring (band 0 counted in a fifth window, one centring move, LOCK at 18.68 us on
       the typical include of commit 1b2f356) pass.
   * - R3
     - Restarting 32-cycle windows cannot see a loop that slips cycles, and a stopped feedback clock keeps LOCK.
     - high
     - Free-running Gray-coded FB/2 counter through a two-stage synchroniser, accumulated difference from pump
       enable, lock within +-1 for four windows (nine since U6), loss of lock on a move of two.
     - Built in the logic. Logic bench cases: the loop held 0.1, 0.3 and 0.5% off after lock loses LOCK within 64,
       22 and 14 windows; FB stopped while locked drops LOCK within two windows; FB stopped during the second trial
       ends in CAL_FAIL; a locked run of 100 us raises no flag; AUTO_RECAL relocks after loss of lock. All pass.
       In the C bring-up's reference_stop_234 case the program reports the stopped CTRL_CLK as loss of lock (exit
       5, ``make bringup-runs``, Bring-up document, section Results in the model).
   * - R4
     - A pump current table keyed on the band code puts the crossover outside 2.5 to 5 MHz at fast and slow.
     - medium
     - One ICP code for every band; bandwidth defined as the open-loop unity-gain frequency.
     - The model takes ICP from the logic's output at lock (code 1 in every run, bands 2 to 13) and Icp from the
       transistor pump at the lock VCTRL. loop_bandwidth reads 3.409 MHz at fast with 225 MHz to 4.093 MHz at fast
       with 234.375 MHz, inside 2.5 to 5 MHz. Icp follows VDD/R (85 uA at slow, 122 uA at fast), so Kvco's
       483 MHz/V at slow and 234.375 MHz does not carry the bandwidth past 5 MHz.
   * - R5
     - A 10% pump mismatch with a 250 ps overlap pulse uses the whole 25 ps static phase error.
     - medium
     - Up and down matched within 4% over the window; overlap pulse at most 250 ps at slow from a PFD of the
       project's own transistors.
     - pump bench prints ``spe_ps``, the worst of 0.3 V, VMID and vdd - 0.3 V, in static_phase_error (30 samples)
       and static_phase_error_corners.
   * - R6
     - The varactors load VCTRL beside C2, so C1/C2 falls and the phase margin drops below 55 deg.
     - medium
     - vco bench measures dQ/dVCTRL at both window ends; the MIM part of C2 is sized so that C2 is 0.67 pF in all.
     - vco bench prints ``vctrl_load_ff``. The first measured load was 0.19 to 0.44 pF over the window and the
       corners, larger than planned, so the MIM part of C2 is 0.34 pF. The present varactors load VCTRL with 195
       to 346 fF. The model carries the load measured at the lock point (236 to 280 fF) and the pump side's load
       (246 to 253 fF) beside the MIM C2, 836 to 889 fF in all, and phase_margin reads 57.08 to 58.26 deg at
       every corner and both references. model_agreement reads 14.4, 19.8 and 8.8% at tt, slow and fast.
   * - R7
     - The CPU budget left out the model stage of each loop run, so a corner would take 52 minutes.
     - medium
     - Transistor loop rows at 234.375 MHz only, a 1.0 us run, the loop bench measures only what it needs, minutes
       = 45 for the loop bench.
     - The 1.0 us transistor run took 544 CPU s on one machine and 2,590 s on another, where the bench ran past
       its time-out. Two shorter runs now stand in its place (see the review of the two-run loop bench below). The
       CPU time of each run at every corner is recorded in the README, section Run times.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - S1
     - At slow, a loop calibrated at -40 C with its lock point far from VMID warms to 125 C, the oscillator drifts
       down, VCTRL leaves the window and lock is lost, because every row calibrates and measures at one
       temperature.
     - high
     - A centring step. A comparator block, vctrl_mon, flags VCTRL beyond VMID +- 0.075 VDD, which splits best the
       half band steps of 80 to 93 mV measured at slow over the bands that cover 7.2 to 7.5 GHz. After acquisition
       and before LOCK the logic then moves one band toward VMID once, and the loop acquires again, so the lock
       point ends at most about 0.55 step from VMID at slow.
     - Thresholds +87.5 / -88.1 mV about VMID at slow (model bench's monitor runs). 6.6 fF and 1.5 pA on VCTRL at
       tt (vctrl_mon bench at commit 08e7d5b, which the sign-off does not run). temperature_tracking rows at every
       corner and both references, 127.8 to 219.4 mV of margin. The logic bench's count_tie and
       fifth_window_centring cases take the centring move. In the sign-off's model runs the search left the lock
       point within the monitor's thresholds, so the move was not taken there.
   * - S2
     - LOCK is asserted on a loop up to 0.8% off frequency, because an error below 1/128 grows less than one count
       over the 128-cycle qualification.
     - high
     - LOCK also needs a phase condition: every FB edge within a fixed short window around its REF edge throughout
       the 128 cycles. The logic's bench holds the loop 0.3% off and expects no LOCK.
     - Built in the logic, with a window of one kit delay cell on each pump pulse (a 0.4 ns window in simulation
       until U6). Logic bench cases held 0.1, 0.3 and 0.5% off from pump enable never set LOCK, and the planted
       fault ``tests/faults/fault_logic_phase_window.patch``, which drops the condition, fails four cases in the
       faults check: those three and held_0.05_slow_window.
   * - S3
     - The reference spur is taken from a pump of ideal gates and currents, which has no switch feedthrough, charge
       sharing, skew or leakage, so 15 mV of ripple on VCTRL (-37.5 dBc) would pass unseen.
     - medium
     - The model takes the spur from the steady-state VCTRL ripple of the transistor PFD, pump and filter at the
       phase of zero net charge, with the varactor load connected: its component at the reference frequency times
       the measured Kvco.
     - reference_spur rows at every corner and both references, estimates of -69.42 dBc (slow, 234.375 MHz) to
       -85.96 dBc (fast, 225 MHz), from the ripple at the reference frequency of the transistor detector, pump and
       filter with a MIM stand-in for the varactor load, at the skew of zero net charge, times the settled Kvco.
   * - S4
     - The drawn divider is judged alone, while the loop keeps the schematic divider, so added wiring capacitance
       that starves the divider at 7.5 GHz and slow is never seen by the lock rows.
     - medium
     - The layout script draws cml_div2 before either sign-off runs, and signoff/txpll.toml gives the divider its
       layout, so the vco, model and loop benches simulate the extracted divider at every corner. The estimated
       loads on the divider's outputs were taken out of the top level.
     - Covered. The extracted divider divides by exactly 2 up to 9.625 GHz at slow and over the whole sweep to
       12 GHz at tt and fast (div bench of ``signoff/cmldiv.toml``), and the loop bench with the extracted divider
       locks to 2.251, 12.58 and 6.350 ps at tt, slow and fast with 14.4, 19.8 and 8.8% agreement. The first layout
       stopped at 8.69 GHz at slow, which this check found, and the divider was mended. The bias reference fault
       starves the extracted divider and fails divider_range in the divider's own sign-off (U4).

Review of the revised plan
--------------------------

The plan changed after the first transistor loop (the second review above). One more reading of the specification,
the revised plan, the locked limits and the first-cut results found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - T1
     - The temperature-tracking figure cannot fail. At slow and 225 MHz the search leaves the lock point 0.9 step
       below VMID, and cooling to -40 C adds 0.56 step against 1.23 steps of reach, but a model that clamps VCTRL
       to the window reads a margin of 0 mV and meets the limit while the loop slips cycles.
     - high
     - The figure is signed: the VCTRL that the locked band needs at the far temperature, read from that band's
       tuning curve there without a clamp, less the nearer window edge. The drift run also reports a failing value
       if LOCK falls or the sticky flag sets.
     - temperature_tracking rows at every corner and both references, 127.8 mV (fast, 234.375 MHz) to 219.4 mV (tt,
       225 MHz). The model run then drifts the oscillator to the far curve and gives a failing value if LOCK
       falls, the flag sets, the phase error leaves a quarter period or VCTRL leaves the window. A unit test with a
       drift beyond the reach reads -50 mV.
   * - T2
     - A loop that never locks is never searched again. Held 0.5% or 0.1% off, it never passes the phase condition,
       so LOCK is never set, loss of lock is never flagged and AUTO_RECAL never starts.
     - medium
     - An acquisition time-out sets the sticky flag when LOCK is not set within a fixed number of windows after
       pump enable or a centring move. AUTO_RECAL then restarts the search, and CAL_FAIL is raised after a set
       number of tries.
     - 20-window time-out and two tries (LOCK_CFG 0x54). Logic bench cases held 0.1, 0.3 and 0.5% off from pump
       enable set the flag at the time-out, search again and end in CAL_FAIL after two tries. Held 0.1% off after
       lock, the loop loses LOCK 63.0 windows after the hold begins, inside the bench's bound of 64 windows (62.5
       windows of slip for two counts, rounded up, and one for the hold's place in its window) plus four control
       cycles of synchroniser latency. All pass.
   * - T3
     - The bring-up's failing case locks. The first-cut bank reaches 7.68 GHz at every corner, so a 240 MHz
       reference calibrates.
     - low
     - The failing case uses 190 MHz (6.08 GHz, 7.6% below band 0 at slow).
     - The logic bench's cal_fail_190 case ends in CAL_FAIL with the loop forced and LOCK low. The C bring-up's
       cal_fail_190 case ends in CAL_FAIL on band 0 with a count of 289 against 256 and exits with 3
       (``make bringup-runs`` and ``tests/test_bringup.py``, typical include of commit 1b2f356).
   * - T4
     - A stopped oscillator does not stop FB. The CML divider then runs on its own at 4.04 to 4.47 GHz, so FB runs
       near 270 MHz, and a bench that only stops FB never shows the case.
     - low
     - None in the logic, whose counts still raise loss of lock and CAL_FAIL. The bench gains the case.
     - Logic bench cases with the oscillator stopped and FB near 270 MHz: LOCK falls while locked, and the search
       ends in CAL_FAIL. Both pass.

Review of the two-run loop bench
--------------------------------

The 1.0 us transistor loop runs past CI's time on a machine five times slower, so two runs now stand in its place.
The ten-cycle transistor run comes first, from the lock point and the phase step of the old run. It counts the
oscillator cycles in each FB period and checks the sign of the correction. The settling run then runs 1.0 us with
the transistor reference buffer, detector, pump, dummy buffer, filter and bias around a behavioural oscillator and
divider. Its tuning curve, varactor load, FB edge and division are fitted to the transistor runs of that corner.
The plan for these runs was read against the specification and the architecture, and the cases below were worked
through it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - L1
     - The model_agreement row gets no figure from either run.
     - high
     - None in this bench. The row compares the behavioural model with the transistors, and the model was not
       built when the case was raised.
     - The loop bench runs the model over the same step from the same band and VCTRL, and prints agreement_pct, the
       worse of its difference from the transistor run over ten cycles and from the settling run over 0.8 us: 14.4,
       19.8 and 8.8% at tt, slow and fast.
   * - L2
     - A loop with a fifth of the fitted gain, or a dead pump with a small frequency offset, still shrinks the error
       over ten cycles and passes a sign check alone.
     - medium
     - The settling run must follow the transistor run within 20% of the step over the ten cycles, or the bench
       gives no lock error.
     - ``early_difference_pct`` in every loop run (3.5 to 6.0% at the three corners).
   * - L3
     - The load and frequency are read while the varactor bias still drifts after start-up, so a linear drift in
       the VCTRL current enters the load figure.
     - medium
     - Up, down and up ramps weighted 1, -2 and 1 cancel a linear drift. The frequency drift of the varactor bias
       over the first 50 ns is not modelled and shows in ``early_difference_pct``.
     - Unit test of the ramp figure with a drifting leak. When the case was raised the load read 287 fF at tt with
       either weighting. The loop bench now reads 239 fF at tt.
   * - L4
     - A sense source in series with the filter capacitor's stand-in alone would read that capacitor, not the
       varactors.
     - medium
     - No fault. The figure is the driver's current less the stand-in's, which is the varactors' current.
     - The load at the lock point (239 fF at 0.643 V, tt, loop bench) lies between the vco bench's 318 fF at 0.3 V
       and 200 fF at 0.9 V.
   * - L5
     - Three corners of about 17 minutes each on a machine five times slower would exceed one 30-minute time-out.
     - medium
     - The time-out holds for each corner's run on its own, and the corners run side by side. The loop bench sets
       minutes = 90.
     - The CPU time of each run and the wall time of the whole sign-off are recorded in the README, section Run
       times.
   * - L6
     - The power figure leaves out the logic, about 1 mW.
     - low
     - The flow estimates the logic's power, and the README gives it beside the power row, which covers the analog
       blocks alone.
     - The flow bench's vectorless estimate is 2.34 mW at tt, beside the power row's 16.11 mW (18.5 mW in all).
   * - L7
     - A lock error taken over missing FB edges could read as 0.
     - low
     - No fault. A reference edge of the last 50 cycles with no FB edge within half a period leaves the lock error
       unset, and the row fails.
     - Unit tests of the lock error with missing feedback and of a settling run that slips.
   * - L8
     - A transistor divider that does not divide by 32 still locks in a settling run whose model divides by 32.
     - high
     - The model's division is the count that the transistor run measures in each FB period.
     - The planted fault ``tests/faults/fault_divider_tap.patch`` (FB divided by 16), which the sign-off's faults
       check must see fail the lock rows. In the faults check the transistor run counted 16 oscillator cycles in
       every FB period, the settling run divided by 16 with it, and lock_typical read 1,075.9 ps and failed.


Review of the built loop, logic, model and divider
--------------------------------------------------

The built design was read as a whole (cells, benches, model deck and its include, logic, limits and open items),
with runs at references and corners that no row uses, and then read again for faults between the analog blocks
and the logic. An item still open is named as it stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - U1
     - Near zero skew the first-cut detector and pump moved 0.85 fC/ps at tt, 8.3 times Icp, so the locked loop
       crossed over near 16 MHz with about 39 deg of margin while the rows printed 3.7 MHz and 62 deg from Icp.
     - high
     - The detector's reset is taken from small copies of UP and DN through a NAND with both stacking orders, the
       pump's up and down switches have their own drive paths, and the dummy branch is held by cp_amp on a 5 pF
       capacitor. Bandwidth, margin and the noise budget use the long-pulse current times the measured slope at
       the lock point.
     - detector_gain at every corner: gain_ratio 1.106 to 1.157 (tt), 1.069 to 1.106 (slow), 1.074 to 1.209
       (fast), pump bench. The loop bench reads 1.186, 1.135 and 1.190 at the lock point. Unit tests of the slope
       measurement on an ideal pump and on a garbled table.
   * - U2
     - The steep region hid the zero-skew charge under mismatch. On a linear slope the same spread would read
       about ±120 ps of static phase error.
     - high
     - Matched switch edges and the held dummy node of U1, then longer steering switches and switch-path PMOS, a
       larger buffer pair and levelled buffer offset for the zero-skew charge under mismatch.
     - static_phase_error_corners 1.8, 15.5 and 1.8 ps (tt, slow, fast). The 30 mismatch samples at tt read 1.40
       to 16.00 ps. The up and down currents on the flat tops of 1.2 ns pulses match within 3.92% (slow, pump
       bench's mismatch_pct).
   * - U3
     - Bank switches, buffer input gates, varactor and pair gates of the oscillator reached 1.69 to 1.91 V of
       gate-oxide voltage against 1.65 V.
     - high
     - PMOS varactors in their own n-well with the gate on VCTRL, bank switch nodes biased off at VDD/2, vco_buf
       coupled through 50 fF with its gates biased at 0.85 VDD.
     - device_stress: stress_oxide_v 1.469, 1.271 and 1.577 V (tt, slow, fast), vco bench, over every MOS of
       vco_core and vco_buf since commit 74c1c87 (the tail, mirror, enable and bank-driver devices peak at 1.41 V
       or less). The pair's drain to bulk junction reaches 1.99 V at fast, listed as pair_junction_stress.
   * - U4
     - The planted supply-reference fault was caught only by a crashed model run at slow, at the price of six
       model runs.
     - medium
     - The fault moves to the divider's own sign-off, whose div bench is biased by the bias block.
     - fault_pump_reference fails divider_range in the faults check of ``signoff/cmldiv.toml`` (extracted
       divider). At slow the faulted divider divided nowhere on the sweep and printed no fmax_ghz, so the row got no
       value there. At tt it printed 8.4375 GHz, which fails the 8.8 GHz row, and at fast 10.375 GHz, which meets
       it.
   * - U5
     - UP and DN were inner nets of txpll_pump, so the logic's phase check had nothing to read.
     - high
     - phase_buf buffers UP and DN with small inverter pairs onto the ports UPO and DNO of txpll_pump and txpll.
       The pump, loop and start-up benches load them with the logic's delay cell and AND input and 10 fF of wire.
     - The pump and loop rows with that load (pump bench, loop bench).
   * - U6
     - Every simulation used a 0.4 ns phase window, while the built window is one kit delay cell, 0.54 to 0.66 ns
       at slow and 0.24 to 0.29 ns at fast.
     - high
     - WINDOW_PS is a parameter of the phase check, set from the kit's Liberty at each corner (tt 345 to 423,
       slow 538 to 664, fast 240 to 291 ps). Lock qualification grew to 9 windows (288 control cycles).
     - Logic bench cases held_0.05_slow_window (no LOCK with 664 ps), held_0.05_locked_slow_window (LOCK falls at
       51.09 us against a deadline of 51.13 us with 664 ps), lock_fast_window (LOCK at 13.83 us with 240 ps, 225 MHz)
       and lock_fast_window_234.375 (LOCK at 13.28 us with 240 ps) pass. Model lock_us 13.82 and 13.26 us at tt, 14.95 and 12.99 us at slow, 13.53 and 12.99 us at
       fast (225 and 234.375 MHz).
   * - U7
     - Codes 0 and 3 of ICP could leave the bandwidth row while every row ran code 1.
     - medium
     - The model bench prints bw_codeN_mhz and pm_codeN_deg for every code at its corner and reference, and the
       register map says which codes keep the rows.
     - ICP table in the register map, from the model bench at each corner (commit ce50350): codes 1 and 2 keep
       both rows at every corner and reference (3.04 to 4.37 MHz, at least 55.2 deg). Code 0 reads 2.36 MHz at
       225 MHz at tt and fast, and code 3 misses a row at three of the six (up to 5.12 MHz, down to 52.6 deg). The
       register map says so.
   * - U8
     - Start-up from EN low was never run on transistors.
     - medium
     - The start-up bench runs bias, oscillator, buffer and dividers from EN low in bands 8 and 0, and VCTRL under
       FORCE from either rail. A transmission gate in lpf holds C1 on VMID while FORCE is high, and VMID comes
       from a 3.75 kohm string.
     - Oscillator within 10% of its amplitude after at most 184 ns, and FB at 32 after at most 189 ns (slow and
       cold), against the sequencer's 955.7 ns wait. VCTRL under FORCE first reached VMID within 5 mV only after
       1.85 us (slow) to 2.45 us (slow and cold). With C1 held on a stiffer VMID while FORCE is high it does so
       within 222 ns (tt, whole bench at commit 979aab0) and 301 ns (slow and cold, whole bench, ``make startup
       CORNER=slow_cold`` at commit d04fc71), schematic with the extracted divider.

Review of the signed-off design
-------------------------------

After both sign-offs passed, the built design was read once more with short runs (V1 to V5), and the plan's
section beyond the specification by reading and small calculations (W1 to W5). Each case is given as it stood when
it was raised, its fix, and the runs that show where it stands now. Figures are from the schematic with the
extracted divider unless a case says otherwise, and a case still open stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - V1
     - The 30 mismatch samples ran at tt only, where the nominal static phase error was 1.8 ps. At slow the nominal
       was 15.5 ps and 30 samples of the pump bench read 3.7 to 34.2 ps, one over 25 ps.
     - high
     - The bench spe, a short deck of the pump bench's netlist, loads and held VCTRL, finds the zero-charge skew
       by secant steps on the slope that detector_gain holds, at 0.3 V, VDD/2 and VDD - 0.3 V. The row
       static_phase_error_slow runs 30 samples of it at slow. Both switch pairs of the pump are driven alike from
       an inverter and a pass-gate copy of their enable, and the sink mirror has four times the area. Three
       shorter reset overlaps at slow were tried and none kept (Attempts on open items document, section Static
       phase error under mismatch).
     - Met. static_phase_error 2.88 to 10.35 ps at tt and static_phase_error_slow 2.62 to 16.59 ps at slow
       (clean-clone ``.ci/run`` of commit 3e43ea2, whose start-up diode in cp changed the samples' draws); at
       fast, outside CI, 2.97 to 16.93 ps (``make spe-samples CORNER=fast``, seed 1, same commit). The pump bench reads spe_ps
       4.11, 7.42 and 6.94 ps and overlap 165, 230 and 121 ps at tt, slow and fast.
   * - V2
     - pm_deg came from the continuous R, C1, C2 loop, while the model's 5 ps step overshot by 26.5% (tt), where
       those equations gave 18.6%.
     - high
     - The model's overshoot came from numerical wander in its edges (Design failures document, section
       Model). The model now steps to within 0.1 ps of each FB edge. Bandwidth and margin come from the sampled
       loop gain of ``model/loop_equations.py``: the detector's charge once a reference period, a measured delay
       after the oscillator's phase (the divider's and the pump's), with known-answer tests (far below the
       reference rate it reads the continuous margin; half a period of delay removes its phase). C1 grew from 10
       to 15 pF. The pump's switches join their current sources' drains, which rest on the dummy node, to VCTRL
       once a cycle; the bench measures that capacitance and the dummy node's response, and both enter the model's
       pump and the sampled gain. cp_amp became a fast damped follower and the filter resistor 16.2 kohm for the
       margin that the sharing takes (Design failures document, section Detector and pump, Dummy node rang
       behind VCTRL).
     - Met. phase_margin 57.98 to 61.01 deg and loop_bandwidth 3.041 to 3.599 MHz at every corner and reference
       with code 1; codes 1 and 2 keep both rows everywhere (model bench, ``signoff sim signoff/txpll.toml model
       --corner tt,slow,fast`` at commit ce50350). The model's 10 ps step overshoots by 16.5, 18.5 and 17.9%
       against 15.6, 15.4 and 17.9% from its own sampled loop (loop bench, clean-clone ``.ci/run`` of commit
       3e43ea2); at slow 3.1 points apart.
   * - V3
     - The oscillator moved by about -280 MHz/V of supply at fixed VCTRL, and the pair's drain reached 1.81 to
       1.99 V against the substrate.
     - high
     - Rows supply_pushing and device_soa.
     - Open. The vco bench prints neither figure yet; the oscillator's work for them is not merged.
   * - V4
     - model_agreement compared the model with ten transistor cycles and with the settling run, whose oscillator
       is fitted as the model's is.
     - medium
     - ``make loop-full`` runs the whole transistor loop for 1.0 us and the model from the same band, VCTRL and
       step, and compares them over every cycle.
     - Recorded at commit ce50350: agreement 11.6% at tt, 23.1% at slow and 9.5% at fast over 232 to 234
       cycles; lock error 13.61, 9.05 and 11.15 ps on transistors against 3.33, 5.07 and 4.11 ps in the model
       (at commit ee374e3, before the sharing entered the model: 15.0, 37.6 and 9.3%). Slow is a finding
       (loop_full_agreement). model_agreement in the loop bench reads 6.7, 8.0 and 3.9% (Attempts on open items
       document, section Model agreement at slow).
   * - V5
     - The drift runs kept the calibration corner's coil Q.
     - medium
     - The drift runs give the coils the far temperature's Q (10 at 125 C, 12 at -40 C).
     - Met. temperature_tracking 184.8 to 253.5 mV at every corner and reference (model bench, commit ce50350).
       ``make reference-sweep`` at commit ce50350: all 48 references lock inside the window, least margin
       +171.9 mV (fast, 227.5 MHz).
   * - V6
     - After EN the pump's cascode bias could rest at zero current, so the loop stayed open (slow, -40 C).
     - high
     - Start-up diode xnsu from IREF to ncas.
     - Met: pump_start and pump_start_cold read 98.75 to 101.76% (commit a071525).
   * - W1
     - CI's sign-off and faults took about 19,000 CPU s on 8 cores, past two hours on a 2-core machine.
     - high
     - The spe bench by secant steps, the pump bench trimmed to three runs, the noise budget moved to its own
       bench at tt, the model bench's drift and lock scan shortened, and the phase-window fault caught by the
       Icarus test of the phase condition in seconds instead of the logic bench.
     - Open (ci_time): the clean-clone ``.ci/run`` of commit b1204b0 took 9,702 CPU s on six cores, 87% of the
       11,151 CPU s of commit af26058's sign-off on three cores, against 60%; commit a7a291e, before the pump's
       switch-node sharing entered the model, took 8,856 CPU s on three cores (79%). The README, section Run
       times, gives the table of runs and CPU s.
   * - W2 to W5
     - The fractional mode's pump offset, lock detection, spread spectrum at slow and the fraction's word.
     - high
     - None yet: the fractional mode is not built.
     - Open (fractional_n and its four parts).
