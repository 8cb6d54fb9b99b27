Design review
=============

The plan was reviewed by reading before any design work, and a second set of cases was raised later against the
plan and the specification. Each case below was worked with a concrete failing example. The table gives the fix
or the reason for none, and the test or run that covers it. Status is as of the sign-off run named in the README.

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
       varactor's C-V transition sat near the top of the window. With the varactors AC-coupled and biased apart the
       schematic reaches 1.33 step at tt (still short of 1.5) and 1.23 at slow (met). Open: tt reach, the model
       sweep over 16 references and the logic case, which wait for the model and the logic.
   * - R2
     - End bands judged at VMID, and band 0 never counted, raise CAL_FAIL at fast for a 225 MHz reference.
     - high
     - Band 0 at or below 6.80 GHz and band 15 at or above 7.95 GHz at VMID at tt; a fifth window counts band 0;
       CAL_FAIL only on the chosen band's count error.
     - Band ends are printed by the vco bench (band 0 and 15 at VMID). Open: the model's lock_time rows and the
       logic cases wait for the model and the logic.
   * - R3
     - Restarting 32-cycle windows cannot see a loop that slips cycles, and a stopped feedback clock keeps LOCK.
     - high
     - Free-running Gray-coded FB/2 counter through a two-stage synchroniser, accumulated difference from pump
       enable, lock within +-1 for four windows, loss of lock on a move of two.
     - Open: the logic is not built yet.
   * - R4
     - A pump current table keyed on the band code puts the crossover outside 2.5 to 5 MHz at fast and slow.
     - medium
     - One ICP code for every band; bandwidth defined as the open-loop unity-gain frequency.
     - Open: the model's loop_bandwidth rows wait for the model. The pump has one code for every band.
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
     - vco bench prints ``vctrl_load_ff``. The measured load is 0.19 to 0.44 pF over the window and the corners,
       larger than planned, so the MIM part of C2 is 0.34 pF. Open: the phase_margin rows wait for the model.
   * - R7
     - The CPU budget left out the model stage of each loop run, so a corner would take 52 minutes.
     - medium
     - Transistor loop rows at 234.375 MHz only, a 1.0 us run, the loop bench measures only what it needs, minutes
       = 45 for the loop bench.
     - The CPU time of each loop run at every corner is recorded in the README's results.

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
       down, VCTRL leaves the window and lock is lost, because every row calibrates and measures at one temperature.
     - high
     - None yet. A hand run of the vco bench on the first-cut oscillator at slow (band 10 held, VCTRL at 0.3 V,
       VMID and vdd - 0.3 V, at -40, 25 and 125 C, schematic) gives a drift of -0.26 MHz/C at VMID, or 43 MHz
       (about 0.56 step) over the whole range, six times less than the case assumed. A lock point near VMID stays
       in the window. One left 0.9 step from VMID by the band search does not, because the reach at slow (1.23
       steps with the present varactor) leaves only 0.33 step. The run was not repeated on the present
       oscillator.
     - Still open and listed in signoff/pending, with a row that fixes the band at each temperature extreme and
       sweeps to the other still to be added with the fix.
   * - S2
     - LOCK is asserted on a loop up to 0.8% off frequency, because an error below 1/128 grows less than one count
       over the 128-cycle qualification.
     - high
     - LOCK also needs a phase condition: every FB edge within a fixed short window around its REF edge throughout
       the 128 cycles. The logic's bench holds the loop 0.3% off and expects no LOCK.
     - Not built yet: the logic. Listed in signoff/pending with the rule.
   * - S3
     - The reference spur is taken from a pump of ideal gates and currents, which has no switch feedthrough, charge
       sharing, skew or leakage, so 15 mV of ripple on VCTRL (-37.5 dBc) would pass unseen.
     - medium
     - The model takes the spur from the steady-state VCTRL ripple of the transistor PFD, pump and filter at the
       phase of zero net charge, with the varactor load connected: its component at the reference frequency times
       the measured Kvco.
     - Not built yet: the model. Listed in signoff/pending with the rule.
   * - S4
     - The drawn divider is judged alone, while the loop keeps the schematic divider, so added wiring capacitance
       that starves the divider at 7.5 GHz and slow is never seen by the lock rows.
     - medium
     - The loop bench builds and extracts cml_div2 first and runs the transistor loop with the extracted netlist at
       every corner; the loop figures say that they contain it.
     - Not built yet: the layout. Listed in signoff/pending with the rule.
