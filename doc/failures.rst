Design failures
===============

Each entry gives what failed, its cause and the fix. Figures come from schematic runs at the corner named.

bias
----

Shunt resistor for temperature compensation
   An rppd across the beta multiplier's diode was tried to flatten the current over temperature. It gave a second
   operating point near 0.3 V on the NMOS gate line, and several sizings stayed on the start-up kick in DC sweeps.
   The shunt was dropped, and each output now adds a VDD/R share to a small core share.

Plain beta multiplier outside its range
   The bare beta multiplier moved by +26% at slow and from 0.61 to 1.66 times nominal at the crossings, so it could
   not hold every block's 40 to 60 uA alone. Each output is now 9 uA from the core plus 41 uA from the VDD/R
   generator, whose spread runs the other way.

VMID and the pump reference on one string
   With 10 pF on VMID, the shared divider dragged the IREF reference, so IREF and every IB settled with VMID over
   500 ns, and the force switch would have moved the pump current. VMID and the reference now have strings of their
   own.

Leakage while disabled
   With EN low the amplifier leaked 2.7 uA through its reference-side input pair into the NMOS load. An NMOS footer
   switched by EN now cuts the load.

Divider tap miscount
   The first VMID came out at 0.9 V because the taps of the string were miscounted. The first DC run showed it, and
   the taps were corrected.

Oscillator
----------

No oscillation within 8 ns of EN
   The 3 pF gate of the tail source is charged by the 50 uA bias current alone, so the tank took 85 ns to reach
   0.5 V differential after an EN edge (tt). The vco bench now holds EN as a static level through 1 kohm and starts
   each band with a 2 fC kick, because ngspice has no noise to start it. The 85 ns start from EN is kept as a
   separate figure.

Weak start in band 0
   With the gate bias at 0.8 vdd the tail sat in triode (common source at 0.17 V), and band 0 built up slowly with
   a weak swing. The gate bias is now 0.95 vdd and the pair is wider.

Bands 0 to 3 dead at slow
   At ss, 125 C and 1.14 V with every bank switch on, the loop gain was too low and bands 0 to 3 had not started by
   10 ns, which voided the bench. The pair went from 48 to 72 um, the coupling capacitors from 350 to 500 fF and the
   tail ratio from 110 to 130. This cost about 1 mW at tt.

Last control-voltage window past the end of the run
   At slow the last frequency window ran past the end of the transient, and a measure was missing. The transient is
   longer now, each crossing is checked to fall inside its window, and a missing one makes the post script fail.

Kvco of 527 MHz/V with a flat low end
   A single 40 um varactor of 0.3 um length gave 527 MHz/V at VMID and almost no tuning below 0.45 V. Mixed fingers
   of 0.13 and 0.3 um with more tank swing give 372 MHz/V at tt. The reach from VMID is still about one step.

Tuning curves read 40 MHz high
   The vco bench fed VCTRL through 1 kohm with no capacitance, so the varactors' current at twice the carrier put
   150 mV of ripple on VCTRL. Every band read about 40 MHz high, the tuning curve bent, and moving the varactor bias
   showed no effect. The bench now feeds VCTRL through 100 ohm onto a stand-in for the filter's 0.34 pF MIM
   capacitor, and a sense source keeps that capacitor out of the load figure.

Reach of one band step
   With the varactor gates on the tank, their C-V transition sat near VCTRL = 0.75 V, and the tuning curve was flat
   below 0.45 V (reach 0.99 step at tt, 0.86 at slow). The gates now reach the tank through 4.5 pF cap_cmim and are
   biased at 0.88 vdd over 10 kohm, which centres the transition at VMID (reach 1.33 step at tt, 1.23 at slow).

Split varactor
   Two varactor halves biased 0.1 to 0.14 V apart raised Kvco to 450 MHz/V with no gain in reach, because the tank
   swing already spreads each half's C-V curve. A single varactor a side was kept.

Zero-length resistor crash
   A sizing script wrote a zero-length rppd when two bias taps coincided, and ngspice crashed on it. Equal taps are
   merged into one.

Short varactor
   A 0.2 um varactor kept the swing up at slow but gave only 265 to 279 MHz/V, because its capacitance ratio is poor.
   The 0.3 um length was kept.

Gate oxide over the limit
   The first cut put 1.72 V (tt) to 1.83 V (fast) from gate to drain on the off bank switches, 1.79 to 1.91 V from
   gate to substrate on the buffer's input pair, up to 1.75 V on the varactor gates and 1.69 V on the pair's gates
   at fast, against 1.65 V. The switches' nodes now rest at vdd/2 while off, the buffer is AC-coupled with its own
   gate bias, the varactor is a PMOS with its gate on VCTRL, and the pair's gates sit at 0.8 vdd. The largest
   oxide voltage is now the pair's gate to bulk at fast (vco bench, every corner).

Less tail current alone
   Cutting the tail to 5 mA (tt, bands 0, 8 and 15) only brought the pair's and the varactors' gate to bulk to
   1.58 V, because the largest swing is in band 15 with VCTRL high, where the varactor loads the tank least.
   Kvco rose from 419 to 608 MHz/V and band 0 swung only 0.61 V at 0.3 V. Dropped.

Smaller varactor coupling capacitor
   With the NMOS varactor's gate fed through 1 pF instead of 4.5 pF, the gate still kept about 94% of the swing
   and reached 1.63 V against the substrate at tt. 0.5 pF with a 78 um varactor gave 1.56 V at tt, which scales
   to about 1.67 V at fast. The varactor was turned into a PMOS whose gate and well both stay inside the supply.

Buffer starved at slow
   With the buffer's gate bias at 0.75 vdd, the buffer's tail left saturation at slow and drew about 2.6 mA
   instead of 4 mA. The bias is now 0.85 vdd, and the coupling capacitor passes about two thirds of the
   swing, so the gate stays at 1.51 V at fast.

Varactor Q near 3
   The kit's RF model gives every MOS instance a fixed 40 ohm gate resistance (rgo), so one 60 um varactor a
   side had a Q near 3 at 7 GHz. The tank swing then fell by a fifth at low VCTRL, and band 0 at slow was still
   growing 10 ns after its kick. Bigger bank switches (1.6 times) did not help. The varactor is now made of
   small cells, each with its own gate contact, and the swing stays within 5% over the window.

Pair gate bias at 0.8 vdd with the narrow pair
   With the 72 um pair, lowering its gate bias to 0.8 vdd left the tail at 0.27 V at slow, and band 0 grew more
   slowly than before. A 100 um pair on 560 fF keeps the tail out of triode at the same bias. Its negative
   conductance at slow, band 0 and 0.3 V is 1.39 times the tank's loss, against 1.28 with the 72 um pair and
   1.20 in the first cut (small-signal impedance across the tank, with and without EN).

Varactor well on a small capacitor
   With the PMOS wells fed from the tank through 1.15 pF, a step on VCTRL first moved each well by about 15% of the
   step, and the gain recovered only as the well settled through its 10 kohm bias (14 ns). The transistor loop
   then strayed further from the model (model_agreement 18.7% at tt, against 13.4% in the first cut, and the
   settling run 9.8% from the transistor run against 5.6%). 4.5 pF, as the first cut had, moves the well by 4%,
   and five cells instead of six keep Kvco near 400 MHz/V.

Well junction rejected by the sign-off
   The n-well of the varactor was first modelled with the kit's deep n-well diode (ddnwpsub), which the sign-off
   does not accept as a kit device, so the bench gave no figure. The kit's isolation box of the same outline,
   with its inner diode shorted, now stands in for the well's junction.

Dividers
--------

Divider latched in a symmetric state
   The first cml_div2 had a tail device under DC-coupled clock switches. With a 0.95 V clock common mode and a
   body-affected threshold near 0.5 V, the switch or the tail had no drain voltage left, and the latch settled at
   about 50 mV of swing. The clock is now AC-coupled onto switches that sit on VSS and act as the tail, mirrored
   from IB.

Latch gain below one
   With 300 and 420 ohm loads the latch gain was 0.7 to 1.4, so the divider worked only near its self-resonance and
   died at slow below 3 GHz. Loads of 555 ohm restored it down to 3 GHz.

No operating point at slow and cold
   At ss, -40 C and 1.14 V the chain had no DC solution (gmin and source stepping failed), because the self-biased
   converter parks the first TSPC clock at mid-supply. Benches set initial conditions on the TSPC nodes, and the
   chain then converges. The circuit is unchanged.

Lost cycles after start
   If the clock is not at its crossing at t = 0, the operating point charges the coupling capacitors with an
   offset, and with 10 kohm bias resistors the first toggle came after 0.75 ns (about five lost input cycles).
   2.6 kohm brings it to 0.34 ns. Loop runs start with a near-zero clock differential.

Initial conditions ignored
   With ``uic`` ngspice ignored ``.ic`` on the divider nodes, so state tests run without ``uic``. A
   ``.meas ... when v(a)=v(b) rise=N`` also failed on later edges, so edges are found from ``wrdata`` output.

Divider too slow on its layout
   With 16 um cross-coupled pairs, the first layout added about 19 fF of wiring to each latch node, and the
   extracted divider stopped dividing at 8.69 GHz at slow (div bench), under the 8.8 GHz row. A tighter layout (a
   poly head on each gate finger instead of a shared poly bar, 0.2 um tracks, the Metal4 tracks between the latches
   moved over the data rows, tracks cut to their vias) brought the load to 15.7 fF and fmax to 9.06 GHz, only 3%
   of margin. The cross pairs only need enough gain to hold the state, so they are now 10 um (4 fingers of
   2.5 um), and the extracted divider then reached 10.94 GHz at slow (commit 3108d5b). With the AC-coupled buffer
   and the bench's present 0.6 V drive it reaches 9.625 GHz at slow (div bench in the clean-clone ``.ci/run`` of
   commit be05890).

Hold lost with a small cross pair
   An 8 um cross pair was faster still, but the held state decayed and the schematic divider stopped below
   2.69 GHz at slow. 10 um holds down to 1 GHz.

Slow pull-in near the upper edge
   From its start state the divider needed about 20 input cycles to settle near fmax (slow, 11 GHz). After 8
   settling cycles fmax read 10.875 instead of 11.375 GHz, so the div bench settles for 16 cycles.

Bench time on the extracted divider
   Every extracted finger and dummy is its own PSP instance (121 against 13 in the schematic). A 0.25 GHz grid took
   223 CPU s at tt. A 0.5 GHz grid refined at each edge, 16 measured cycles and one dummy finger at each row end
   instead of two bring the div bench to about 95 s a corner.

A measure read as a figure
   A ``.meas`` of the divider's supply current printed ``idiv = ...``, which the sign-off read as a figure. The
   power is now summed in the control block.

Lower edge at the fast and hot crossing
   At ff, 125 C and 1.14 V with bcs passives the div bench divided only from 7.0 GHz upward, at the oscillator's
   lowest frequency there (7.002 GHz), and at ss with bcs passives from 5.375 GHz. The latch's hold gain at rest is
   near one (0.93 at fast_hot), so the divider works about its self-resonance and its lower edge follows the clock
   drive, which the bench set to 0.6 V when the buffer was AC-coupled. With 1.0 V, the least tank swing at that
   corner, it divides from 4.25 GHz. This is open, and stands as a finding in the Crossing corners document,
   section Findings.

Layout
------

Silent PCell failures
   A kit PCell that cannot be made comes back as an empty cell (``via_stack`` did so when given string
   parameters), and an rppd under 0.5 um wide prints a warning and draws a 0.5 um body. Neither raises an error, so
   the layout script checks each drawn body against the size it asked for and stops on a mismatch.

Rules met while drawing
   pSD.b (0.31 um) between the substrate ring and the rppd loads, EXTB.c (0.31 um) between an rppd and a tap, V1.b1
   (arrays above 3 by 3 need 0.29 um spacing), M3.b (a notch where two via pads stick out of a narrower wire), and
   the minimum areas of Metal1 and Metal2 (0.09 and 0.144 um2) under a lone via pad.

Unequal loads on the two sides
   With the ABBAABBA order the two gate straps and drain tracks had different lengths, and an output track beside
   the hold tail's track added 0.9 fF to one side only. Full-length straps, mirrored track positions and VSS
   shields on Metal4 bring the two sides within 0.1 fF in the extracted netlist.

Detector and pump
-----------------

PFD never reset
   ngspice names are case-blind, so the internal node ``fb`` was the FB port. DN never reset and UP stayed high for
   half a period. The internal nodes were renamed.

Buffer offset of -86 mV
   Two five-transistor amplifiers in parallel had triode loads and low NMOS gain, and the dummy branch sat 86 mV off
   VCTRL at 0.9 V. A two-stage buffer with a cascoded mirror and 2 um input pairs brought the offset under 3 mV at tt.

Static phase error of 50 to 58 ps
   One inverter drove each switch pair, so both gates crossed at mid-rail and both switches were off at every edge.
   Even with equal UP and DN pulses the pump gave -8.7 fC a cycle. Each pair is now driven by two equal drivers
   whose pre-drivers delay the edge that turns a switch off, so the pair hands over while both conduct, and the
   size of the up true copy centres the error.

Pump currents read 30 uA low
   The source that held VCTRL also carried the buffer's input displacement current. The bench now reads the pump
   through a sense source in series with its output alone.

Sink starved at slow
   At slow and 0.3 V the sink cascode was squeezed and the mismatch reached 6.3%. Wider NMOS switches and a lower
   cascode bias brought it to 3.0%. The detector's operating point also settled with both outputs half high, so the
   bench starts it idle with ``.ic``.

Up source short of headroom at fast
   At fast and vdd - 0.3 V the up source lost current through its output conductance at 0.27 V of drain voltage,
   and the sink mirrors sat in triode, so up and down differed by 4.25%. Longer PMOS mirrors (4 um) and sink mirrors
   of half the overdrive bring the worst mismatch to 1.6% at fast.

Larger mirror too slow at slow
   A 480/6 um PMOS mirror matched well in DC at every corner but read 7.4% mismatch on the transient bench at slow,
   because its larger node capacitance settles too slowly during the pump pulses. 320/4 um was kept, and the cell
   warns against going larger. Candidates are judged on the transient bench, because DC sweeps differ from it by up
   to 4% at slow.

Zero-skew charge under mismatch
   With the detector and pump linear through zero skew, the worst of 30 mismatch samples at tt read 25.21 ps
   (sample 27). Each device's threshold was moved by the kit's one-sigma spread for its area, and its length by
   the kit's 2 nm, one at a time, and the zero-skew charge read at 0.3 V, VMID and 0.9 V. The root sum of squares
   came to 0.66 to 0.72 fC, and the bench's clock inverters add 0.24 fC. The largest shares were the four steering
   switches (up to 0.5 fC a pair at the window end where the switch saturates, because the source or sink node
   moves by the pair's gate-voltage difference at each hand-over), the minimum-length PMOS of the detector and the
   switch paths (a 2 nm length error moves such a PMOS by about 2 mV), the 0.63 um NMOS of the up path's slow
   inverter (13.6 mV of threshold spread) and the dummy buffer's input pairs. The current mismatch times the
   overlap gave only about 0.1 fC. The switches are now 0.2 um long, the switch-path PMOS 0.15 um and the
   detector's reset and output PMOS 0.18 um, the slow NMOS of the up pre-drivers 0.26 um, and the buffer's NMOS
   pair is twice as large.

Larger switches steepened the detector
   Switches of 16/0.26 um cut their share of the charge by half, but gain_ratio rose to 1.48 at tt and 0.3 V
   (a single pump bench run at tt with those switches). 12/0.2 um gave 1.28. The switches stay 8 um wide.

Smaller up source or sink cascode
   Halving the sink cascode (64/0.5 um) or the PMOS mirror (160/2 um) cut the node capacitance that the switches
   swing, but the up and down currents then differed by 5.1% at 0.9 V, or the error at 0.3 V moved 4 ps further
   from the rest of the window (tt). Both were dropped.

Buffer offset over the window
   The dummy buffer sat +2.9 mV off VCTRL at 0.3 V and -1.0 mV at 0.9 V at tt, and +9.3 mV at 0.3 V at fast, because
   the PMOS pair's drains sat 0.36 V apart (the mirror's diode at 0.31 V against the output stage's gate at
   0.67 V), and only that pair works at the bottom of the window. A narrower mirror (8/4 um) lifts the diode, and
   a 4 um PMOS pair keeps its tail higher, which brings the offset to -0.2 to -1.4 mV at tt and +2.6 mV at 0.3 V at
   fast (DC sweep of the buffer alone). Doubling the NMOS pair's loads instead moved the output stage's gate and
   gave -4.5 mV at 0.9 V.

Error tilted over the window
   With the longer switches the zero-skew error at 0.3 V sat about 6 ps below the error at VMID and 0.9 V (tt),
   because there the NMOS switches work in triode and the PMOS switches saturate. A slower turn-on of the down
   pair's dummy switch at the end of a pulse (the slow inverter's NMOS at 0.6/0.26 um) levelled it to within 1.3 ps
   at tt. The slow inverters were later removed (see the next entry), and the pass gates, sized against the true
   copies, now level the error over the window.

Slow inverters at 125 C
   The nominal static phase error at slow read 15.54 ps (clean-clone ``.ci/run`` of commit be05890), and 30 samples
   at slow reached 3.7 to 34.2 ps, each worst at 0.3 V with one sign. The slow inverters' weak NMOS grew their delay
   at 125 C, which moved the zero-charge skew by about 11 ps at slow. The samples and the 11 ps were recorded with
   commit 805b4f5, without their runs. Both switch pairs are now driven alike from a true copy and a pass-gate
   complement of the enable, and the sink mirror has four times the area. The pump bench then read 7.14 ps at slow,
   and 30 samples at slow read 4.19 to 19.96 ps (``signoff sim signoff/txpll.toml pump --corner tt,slow,fast -j 2``
   and ``signoff sim signoff/txpll.toml spe --corner tt,slow --samples 30 -j 2`` at commit ee374e3).

Shorter overlap steepened the detector
   A faster reset path (UP and DN copies at 4/2 um, reset NAND NMOS at 4 um, reset inverter at 12/6 um, UP and DN
   output NMOS at 6 um) cut the overlap to 134, 187 and 99 ps at tt, slow and fast, and gain_ratio rose to 1.48 to
   1.88, above the 1.25 of detector_gain at every corner (``signoff sim signoff/txpll.toml pump --corner
   tt,slow,fast -j 2`` on the cells of commit ee374e3 with the change). The slope near zero skew rises steeply as
   the overlap shortens, from 1.20 at 121 ps to 1.98 at 99 ps at fast and from 1.13 at 230 ps to 1.56 at 187 ps at
   slow (VMID, hand ngspice runs of the pump bench's decks with each change), so the overlap cannot fall below about
   121 ps at fast and 212 ps at slow without a slope above 1.22. The floor was not traced to a device. The reset
   path keeps its sizes. With a 0.5/1.5 um rppd added after the reset NAND the slope at fast was restored, and only
   9 ps of overlap were taken at slow (Attempts on open items, section Static phase error under mismatch).

Detector load moved the long-pulse window
   With the larger UP and DN copies and output NMOS, mismatch_pct at slow read 3.97% instead of 3.75%, although
   no device of the pump changed. The larger gates load the detector's internal node, so UP starts 14 ps later, and
   the pump bench's flat-top window (1.93 to 2.33 ns) then sits earlier in the up source's settling, where the up
   current at 0.3 V reads 0.21 uA higher (hand ngspice runs of the pump bench's up current run at slow and 0.3 V, on
   the cells of commit ee374e3 with and without the change). The detector's sizes were kept.

Detector gain over the bar at the fast and hot crossing
   With both switch pairs driven alike and the sink mirror at four times the area (commit 805b4f5), detector_gain
   reads 1.225 to 1.275 at fast_hot against 1.25, and the flat-top currents differ by 6.53%, where the pump before
   it read at most 1.216 and 4.39% (``make crossings BENCHES=pump`` at commit cde5005). The specification's corners
   keep the row (1.115 to 1.219). Not mended yet; it stands in ``signoff/pending`` as pump_fast_hot.

Dummy node rang behind VCTRL
   The pump's current sources rest on the dummy node while their switches are off, and each switch that turns on
   joins its source's drain to VCTRL, so each cycle moves 103 to 190 fF times the dummy node's offset from VCTRL
   onto VCTRL (least squares over six joins after each of three 20 mV steps of a held VCTRL,
   ``blocks.switch_share`` at 0.3 V, VDD/2 and VDD - 0.3 V, schematic). cp_amp held the dummy node on 5 pF with its
   output pole below its unity gain, and the dummy node followed a step of VCTRL at 10.4 to 12.5 MHz with damping
   0.15 to 0.48 at slow, 14.6 to 18.5 MHz at tt and 20.5 to 27.1 MHz at fast, damping 0.11 to 0.29 (hand runs on
   the cells of commit 7c9e7d6). With the sharing in the sampled loop gain the margin at slow and 234.375 MHz read
   54.51 deg against 55 (model bench at slow, model of commit e6e9966 on the cells of commit 7c9e7d6). The output
   stage now runs at 180 uA with a 150 um PMOS whose gate sits level with the load diode, the NMOS pair's load
   mirror and the folded mirror are half as long, the Miller capacitor is 1.3 pF behind 3 kohm, and the dummy
   node's capacitor is 2 pF (commit 6894fa5). The dummy node now follows at 33.8 to 43.3 MHz at slow, 47.8 to
   68.2 MHz at tt and 63.8 to 83.5 MHz at fast, damping 0.72 to 1.76, within 2.0 mV of VCTRL (the same hand runs
   on the cells of commit 6894fa5). On the way, a 120 um output PMOS left its gate 41 mV below the load diode and
   the follower 11 mV low at 0.84 V and slow, and the PMOS pair at 2 um with the folded mirror at 1 um, faster
   still, spread the static phase error at 0.3 V until 30 samples at tt read up to 17.67 ps against 12.92 (spe
   bench on those trial cells); the pair stays at 4 um and the folded mirror at 2 um. The faster dummy node gave
   55.51 deg at slow and 234.375 MHz (model bench on commit 6894fa5), so the filter resistor went from 18.0 to
   16.2 kohm (commit ce50350), which gives 57.98 deg.

Closed loop
-----------

Tank kick too large
   A 0.1 V initial difference on TP and TN stopped the run after about 10 ps with "timestep too small", because
   holding the tank apart against the coil's 1.7 ohm sets about 60 mA of coil current. A 20 mV kick gives full
   swing at once.

No kick is too slow
   From the balanced operating point the oscillator takes about 8 ns to grow, and a kick on the pair's gates is as
   slow. The kick is placed on the tank nodes.

DN on from the start
   With FB high at t = 0 the detector left the operating point with DN on. At slow VCTRL fell from 0.67 V to 0.18 V
   before the first REF edge, and the phase step was -710 ps instead of -427 ps. The dividers now start with FB low,
   each stage set to agree with the level of its clock.

Staircase tuning points
   Stepping VCTRL within one run left C1, behind 18 kohm, about 190 ns behind each step. Each tuning point is now
   a run of its own, started from the operating point.

VCTRL read 30 mV high
   Sampling VCTRL at the REF edges caught the pump ripple. The loop bench keeps the mean over each reference cycle.

Loop bench past its time-out on a slower machine
   The whole transistor loop for 1.0 us took 544 CPU s on one machine and 1,370 s on another (tt). On a third
   machine of the same kind it took 2,590 s, and the loop bench ran past its 45-minute time-out, so CI failed.
   Device evaluation of some 200 PSP devices at 2.7 ps steps sets the time, so no solver option recovers a factor
   of five. The sign-off now runs two shorter runs in its place, a settling run with the transistor detector, pump,
   filter and bias around a behavioural oscillator and divider fitted at that corner, and ten reference cycles of
   the whole transistor loop. The 1.0 us transistor loop is kept as ``make loop-full``.

Settling run rang at 100 ps steps
   With a 100 ps maximum step the settling run rang on VCTRL by about 3 mV with a 33 ns period for some 600 ns
   after the step, and its lock error read 2.78 ps (tt). At 20 ps steps the same deck settles cleanly and reads
   1.82 ps, so the ringing was numerical. The settling run now takes 200 steps a reference cycle.

Lock error read before the linear loop had settled
   Once the detector and pump were made linear through zero skew, the loop's crossover fell from about 17 MHz to
   3.5 MHz. The 0.5 us settling run then ended with the step still decaying, and its last 50 cycles read 43.3 ps at
   tt against the 25 ps row. The step overshoots by about 100 ps and is inside ±25 ps after about 0.35 us, so the
   settling run and the model's step run now last 0.8 us (6.76 ps at tt, loop bench on main).

Step of the transistor run shrunk at slow
   At slow the closed loop's first FB edge came 249 ps (two oscillator cycles) after the open-loop start run's,
   because VCTRL floats on the filter while the oscillator starts and the CML divider's first edge moves with it.
   The reference, placed from the open-loop edge, then gave a step of -178 ps instead of -427 ps. The settling run
   kept the planned step, so it left the transistor run by 139% of the step and no lock error was given. A short
   run of the same closed-loop deck with the reference held low now finds the first FB edge (43 CPU s at tt), and
   the settling run starts from the step that the transistor run measured.

Model's C2 without the pump side
   The model took C2 as the filter's MIM capacitor and the varactors' load, and left out the idle pump, cp_amp's
   input and vctrl_mon on VCTRL. An AC run of those at slow reads 150 fF at 1 MHz and 270 fF at 10 MHz, mostly
   cp_amp's input pair. With it left out the model corrected a step faster than the settling run (14.2% of the step
   apart at slow, against 8.8% with 220 fF added). filter_values now measures the pump side's load at the corner,
   and the model, the bandwidth and the margin take it into C2.

Long down pulse read 10% low in the model's pump runs
   After the detector's reset and output PMOS grew to 0.18 um, the model's pump table read the down current at
   91.0 uA against 101.7 uA up and 102.3 uA on the flat top (loop bench at tt), so the model locked 15 ps from the
   transistors' zero-charge skew. In those runs the 1.2 ns early FB edge followed the 0.5 ns late one, and with
   FB high for half a period it had been low for only 0.43 ns, too short for the detector's FB half to
   precharge. DN then rose 134 ps after FBCK instead of 76 ps. FB now stays high for a quarter period, which
   leaves it low for at least 1.5 ns, and the down current reads 101.4 uA at VMID (a single run of the model
   bench's pump table, ``blocks.pump_table``, at tt, schematic).

Small-step overshoot mixed with the tail of the large step
   The model's 5 ps step from its own lock read 73.7% overshoot at tt against 18.0% from the loop's equations,
   because the step run started from the phase error averaged over the last 50 cycles of the large step, which
   was still settling by a few ps. The loop bench now runs the model from that state twice, with and without the
   5 ps step, and takes the overshoot from their difference.


VCTRL monitor
-------------

Hysteresis read from a fast ramp
   With 20 us ramps the vctrl_mon bench read 15 to 21 mV of hysteresis, most of it comparator delay. The bench now
   ramps at 0.5 mV/us, which leaves about 0.3 mV of the figure to delay.

Both taps parked
   Pulling both ladder taps while disabled drove 13 uA through the middle of the string. Only the upper tap is
   pulled now, and the disabled current is a few nA at tt.

Latch without headroom when hot
   With 4 um loads the latch nodes sat at 0.11 V at fast, 125 C and 1.14 V, the hysteresis fell to 0.3 mV and both
   thresholds moved 4 mV down. Loads of 1/8 um hold the nodes at 0.27 V or more.

Runs stopped at output flips
   Mismatch samples stopped with a time step too small where an output flipped. Holding the load flip-flops'
   clock high and allowing 100 Newton iterations a time point left 1 of 30 samples at tt that still stops.

Control logic and model
-----------------------

Logic idle after reset in d_cosim
   The Verilator model starts with every flop at 0, and an input event at t = 0 never reaches it, so a reset held
   low from t = 0 resets nothing and the register block read 0 (CAL_MARGIN 0 turned every count other than 256 into
   CAL_FAIL). The library is built with ``--x-initial-edge``, which turns the start into a reset edge, and the
   model's bus holds rst_n high for four reference periods before its reset pulse.

Phase window never fired in the model
   vlnggen's C++ shim frees the Verilator context when setup returns, and the model keeps a pointer into it. With a
   d_source on the bus the freed memory was reused, every Verilog delay vanished, and LOCK was declared on the count
   alone, so a loop held 0.5% off locked at 12.98 us. The build forces in a four-line header that keeps the context
   alive (written by ``model/logic_bench.py``), and the same case now times out and searches again.

Relock case stopped FB into the new search
   The logic bench's relock case first stopped FB for 1 us after lock. The stop outlasted the loss of lock and ran
   into the new search's first count, so the logic raised CAL_FAIL, which is its defined answer to a stopped FB
   during the search. The case now stops FB for 150 ns, which still drops LOCK and is over before the search counts.

Count tie read 256
   The count-tie case first trimmed its two bands to 255.02 and 257.02 counts, and in one run the lower band read
   256, because a count of a fractional frequency depends on FB's phase at the window's start. The bands are now
   trimmed to whole counts, which read the same at any phase.

Four windows passed a loop held 0.05% off
   With the longest slow phase window (0.664 ns) the logic bench's case held_0.05_slow_window, on a manual band at
   234.375 MHz, set LOCK at 3.98 us with four windows of qualification. A loop held off frequency carries its FB
   edges across the window once from one side to the other, which at 0.05% off and a 127 ps overlap takes 251
   control cycles, against the 128 of four windows. A run with the qualification lengthened to six windows (192
   cycles), sized from the down pulses alone that a fast FB gives once it has slipped a cycle, locked at 4.53 us,
   because the first pass after pump enable runs from up pulses through zero into down pulses. The qualification is
   now nine windows (288 cycles). Eight rejected too, but with 10 cycles to spare. Each run was
   ``python3 model/logic_bench.py --case held_0.05_slow_window`` on a copy of the tree with the window count changed.

Slow window case held from the search
   The first slow window case held the loop 0.05% off from the pump enable that follows the band search. There FB
   started early, the detector gave down pulses alone, and the pass through the window lasted about 146 control
   cycles, so four windows refused LOCK only because of where the window edges fell (with the hold 20 cycles later
   they locked at 20.10 us). The case now runs on a manual band, where FB starts late, and checks that VCTRL runs
   from the top of the control window to its bottom, so that the pass is the long one.

Model corrected faster than the transistors
   With ideal switched currents the model left the settling run by 28% of the step. Within about 20 ps of zero skew
   the transistor detector and pump move 0.5 to 0.8 fC per ps of skew, against 0.1 fC/ps from Icp, because the order
   of the up and down edges changes the switches' charge. The model adds a charge packet in the direction of the
   leading pulse, fitted to the pump's charge against skew at each corner (about 560 uA for 27 ps at tt), and
   agrees within 9 to 18% at the three corners.

Tuning gain read 6% low
   Tuning points read 3 to 5 ns after start-up showed about 6% less gain than 80 ns runs, because the amplitude,
   the tail bias and the varactor gates settle over tens of ns. An .ic on the varactor gates alone left the gain 4%
   low. Each settled point now runs 8 ns and fits an exponential to the frequency in 1 ns windows, within 0.5% of
   the long runs at tt.

Far-temperature point still settling
   At slow, 225 MHz, band 9 at -40 C and 0.84 V was still settling after 8 ns, and the fit failed, so the model gave
   no figure there. A point whose fit fails now runs once more for 16 ns.

Logic cases placed for the old band table
   The typical include was made again from the current design (bands 0 to 15 from 6.879 to 7.846 GHz, gain ratio
   1.10, against 6.768 to 7.950 GHz and 8.15 in the committed one). Two logic bench cases then failed in their
   set-up, not in the logic: in fifth_window_centring band 1 counted 256 and did not clear, because the band step
   at the low end is now 0.78% instead of 0.93%, and in count_tie band 7 locked inside the monitor's thresholds, so
   no centring move followed. Both references were placed at 58% of a band step above the lower band, a fixed share
   that left band 1 0.33% above the target, which reads 256 or 257 by the phase of FB. The drift that trimmed the
   tie's later window to its count also stayed on after the search, so band 7 ran exactly one count (0.39%) below
   the target, inside the monitor's threshold of about 0.5% of the frequency. With that drift no band pair of the
   reference range could have given the move with any margin.

   The two set-ups now derive the target from the include's band table, tuning curve and monitor thresholds. The
   target between the lower band and the next is placed where the least of four margins is largest: the lower band's
   lock VCTRL above the upper threshold and below the top of the pump's window, and the upper band's below VMID (so
   that it clears at the search) and above the lower threshold. The drift input trims the earlier of the two trimmed
   windows and returns to zero, and the held frequency sets the later one, so the oscillator runs on its own bands
   once the search has ended. A set-up stops with an error when its margin is below 20 mV, or when an untrimmed trial
   counts within a count of the target. With the include now committed (bands 0 to 15 from 6.877 to 7.846 GHz, gain
   ratio 1.19) count_tie runs on bands 7 and 8 at 229.140 MHz with 35.2 mV and fifth_window_centring at 216.219 MHz
   with 34.6 mV, and all 23 model cases pass (count_tie LOCK at 14.70 us, fifth_window_centring at 18.68 us).

Logic flow
----------

Density rules in the block's DRC
   The platform's KLayout deck found 10 violations in the first routed layout, all of them density rules: the global
   Activ and Metal1 to Metal5 densities (Metal1 18%, Activ 23%, Metal2 20% against at least 35%) and the coverage of
   every 800 um window of the chip. The block is 305 um square and sits inside the chip, whose own fill and density
   check decide these rules, so the flow runs the same deck with its density switch off (``densityRules=false``),
   as the kit's own DRC script does with ``--no_density``. Every other rule of the deck still runs. The kit's full
   deck (a single run of ``run_drc.py --no_density`` on the routed layout outside the bench, 450 CPU s) found no
   violation either.

Register names in the constraints
   The first SDC named the divider registers by the names that yosys gave them (``ctrl_clk$_DFF_PN0_``), which a
   small RTL change renames. The dividers are now found by structure (the one register driving the ctrl_clk port,
   and the one register clocked by fbck), and the SDC stops with an error when it finds none or several.

Smaller die made routing slower
   At 50% utilisation and a placement density of 0.65 the detailed router took 137 and 134 CPU s for its first two
   iterations, against 109 and 99 s at 35% (iteration 0 left 715 violations against 667). The run was stopped, and
   the flow keeps 35%.

Cell padding made routing slower
   One site of padding on each side of every cell, in global and detailed placement, left the router with 573
   violations after its first iteration and one violation that took six more iterations to clear (10 in all), so
   detailed routing took 499 CPU s against 418. The padding was dropped.

Platform routing tracks
   With the platform's own tracks (Metal2 at a 0.42 um pitch across a 0.48 um site), global routing alone took 538
   CPU s, most of it in pin access, against 90 s with the tracks on the cell grid. The flow keeps its own tracks.

Lower utilisation did not help either
   At 25% utilisation and a placement density of 0.45 the router's first three iterations took 114, 103 and 102 CPU s,
   and one last violation was still open after six more iterations. The run was stopped, and the flow keeps 35%.

Model
-----

Model pump three times softer than the transistors near lock
   A scan of the model's own detector and pump, VCTRL held, moved 0.27 fC per ps of skew about its zero charge,
   against 0.84 fC/ps from the transistors at tt (0.62 V, 234.375 MHz) and the 0.66 fC/ps that its charge packet was
   fitted to. The packet went through the pump's switch bridge with 20 ps edges, so a lead of a few picoseconds
   delivered only a sliver of it. The packet now has 1 ps edges and its current is fitted to the slope measured over
   +-5 ps about the transistors' zero-charge skew, and the bench scans the model's pump against that slope.

Loop far outside its rows with the slope at lock
   With the slope measured over +-5 ps about the zero-charge skew at the lock VCTRL (0.76 and 0.81 fC/ps at tt,
   7.7 and 8.1 times the long-pulse current), the loop's equations give 17.5 and 18.6 MHz of bandwidth with 37.6 and
   35.5 deg of margin at 225 and 234.375 MHz (model bench, tt), against 3.5 and 3.7 MHz with 62 deg from Icp. The
   cause is the detector and pump's steep region near zero skew, and the fix belongs to the pump. The rows stay
   failed until the pump's slope is within 0.8 to 1.25 of its current.

First lock scans off the zero
   The first scan at the lock VCTRL, centred on the pump table's zero-charge skew, missed the zero by 0.5 to 1.2 ps
   at tt, because the table's zero is interpolated between control points 0.3 V apart. When the miss exceeds 0.5 ps
   the bench adds two cycles at +-5 ps about the zero that the first scan found.

Lock scan short of its own span
   At slow and 234.375 MHz the first scan's zero lay 0.5 ps from the guess, inside the rescan test, while the skews
   measured at the FB and REFCK edges stood a little inside the ones set, so the slope's end at the zero plus 5 ps
   lay past the reach that ``measure.lock_slope`` allows and the model bench stopped ("the scan does not reach
   -0.10 ps", model bench at slow on trial cells of the pump amplifier, with the model of commit e6e9966 before the fix). The rescan test now asks the slope's own
   question on the measured skews: it scans again when the zero's +-5 ps leave them by more than 0.4 ps, inside the
   0.5 ps reach.

Coarser model step
   A model step of a tenth of a reference period instead of a twentieth was tried to cut the model run's CPU time.
   The run took 39 s instead of 33 s (typical include, same lock time), so the step was kept.

KLU on the transient runs
   KLU was tried to cut the tuning runs' CPU time. In three alternating pairs of the same settled tuning run it took
   3 to 4% less CPU (24.5 against 25.4 s on average, tt) with the same frequency to 1e-11, and the pump deck stayed
   at 35 s, because its circuit is small. Every transient runs on KLU, but it is not the cut that was hoped for.

Small-step overshoot read from the model's numerical wander
   The model's 5 ps step from its own lock overshot by 26.5% at tt and 27.2% at fast, where the loop's equations
   give 18.6% and 21.5% (loop bench's small_step_overshoot_pct against predicted_overshoot_pct, clean-clone
   ``.ci/run`` of commit be05890). Hand runs of the model deck from the loop bench's own small-step include at tt
   (commit b7e7bad, schematic blocks) separated the causes. Steps of 1, 5 and 20 ps read 18.6, 26.5 and 21.5%,
   and a tenth of the model's time step 18.4%, so the response was not the loop's. Removing the pump's charge
   packets (26.0%) or the C2 loads (26.5%) changed nothing. Three numerical effects left a wander of some tenths
   of a picosecond in each run: the detector's bridge read each FB edge at the first time point past it, up to
   2 ps late; the 1 ps reference edge was read at its middle when FB's fine steps covered it and at its end
   otherwise, so the detector's skew jumped by 0.5 ps near lock; and the pump's 20 ps ramps ended between time
   points up to 0.21 ns apart. The model oscillator now steps to within 0.1 ps of each rising FB edge, the
   reference edge is 0.01 ps and the pump's edges 2 ps, which leaves a wander under 0.06 ps, and the loop bench
   takes a 10 ps step. The model then overshoots by 18.5% against 18.7% from its own sampled loop
   (``signoff sim signoff/txpll.toml loop --corner tt``, commit de0acfc).

Margin printed for the continuous loop
   phase_margin came from the continuous R, C1, C2 loop, which leaves out that the detector acts once a
   reference period and that its charge comes some 0.8 ns after the oscillator's phase: the divider's 506 ps and
   the 288 ps after REFCK at which the pump puts the net charge of a skew (tt). Bandwidth and margin now come from
   the sampled loop with the measured delays. At tt and 234.375 MHz it reads 60.31 deg against 61.51 deg
   continuous: sampling takes 0.16 deg, the divider's delay 0.65 deg and the detector and pump's 0.39 deg
   (``signoff sim signoff/txpll.toml model --corner tt``, commit bf99ed9, with C1 of 15 pF). With C1 of 10 pF the
   sampled margin at slow and 234.375 MHz was 55.58 deg (commit de0acfc), so C1 was raised.

Far temperature read from a parabola over the window
   The drift runs fitted a parabola through settled runs at 0.3 V, VMID and vdd - 0.3 V, and read the VCTRL
   that the band needs at the far temperature from it. Against 16 ns runs beside that VCTRL the parabola missed
   by 9 mV at 125 C and 7 mV at -40 C (tt, band 10, 234.375 MHz), because the curve bends more than a parabola
   over the window. Two settled runs beside the VCTRL, the second a Newton step from the first, now give it
   within 2 mV, and the 0.3 V run, which often settled too slowly for 8 ns, is gone.

Drift runs at the calibration corner's coil Q
   The drift runs changed only the temperature, so at tt the coils kept Q 11 at 125 C and -40 C, and fast heated
   to 125 C kept 12. The tuning deck now sets the far temperature's Q (10 at 125 C, 12 at -40 C). At tt and
   234.375 MHz the VCTRL that band 10 needs moved from 0.7140 to 0.7000 V at 125 C and from 0.6341 to 0.6483 V
   at -40 C, with the parabola of both runs (hand runs of ``blocks.settled_curve``, commit de0acfc).

Smaller C2 moved the oscillator
   A first retune for the sampled loop's margin cut the filter's C2 capacitor from 15 to 10 um square (0.36 to
   0.17 pF). The margin rose to 60.9 deg at tt and 234.375 MHz, but the varactors' current at twice the carrier
   then rippled VCTRL more, and in the model bench's tuning runs, which hold VCTRL on the filter, band 10 read
   0.2% higher and its gain at VMID fell from 419 to 379 MHz/V (``signoff sim signoff/txpll.toml model
   --corner tt`` on commit a4bc641). Kvco, the band steps' reach and the vco bench, whose own stand-in for C2 is
   15 um, would all have moved with it. C2 is kept at 15 um and C1 grows from four to six 2.5 pF squares.

Model faster than the transistors after a large step
   With the pump of commit 805b4f5 model_agreement at slow read 20.2% against 20% (loop bench at commit ee374e3),
   from 19.3% before. Hand runs of the pump with VCTRL on its filter showed the cause: the current sources' drains
   rest on the dummy node while their switches are off, the dummy node follows VCTRL slowly, and each switch that
   turns on after a long pulse shares 65 to 82 fF times the difference with VCTRL, giving back about a fifth of the
   pulse's charge. The model's pump had no dummy node. Mended in the fourth attempt (Attempts on open items document,
   section Model agreement at slow): the model's pump joins a lumped switch node, of the capacitance the bench
   measures, to VCTRL while UP or DN is high and rests it on a dummy node that follows VCTRL as the transistors'
   does, and the sampled loop gain has the same join. model_agreement reads 6.7, 8.0 and 3.9% at tt, slow and fast
   (loop bench at commit ce50350).

Model's zero-charge skew off the transistors'
   The model's detector and pump reached zero net charge at -0.54 ps of skew at slow and 234.375 MHz, the
   transistors at -5.24 ps, so a locked model sat about 5 ps from where the transistor loop sits (loop bench at
   slow, model of commit e6e9966 before the fix, on the cells of commit 7c9e7d6). The model's switch node moves
   its own zero further, to +8.14 ps at slow and 225 MHz. The bench now scans the model's own pump at the lock
   VCTRL and holds one detector input back by the difference (skew_offset), so that both zeros agree: -5.20 ps for
   both at slow and 225 MHz (model bench at commit ce50350).

Host bus without its input model
   When the model's detector inputs took models of their own (ref_in and fb_in, so that one input can be held back
   to the transistors' zero-charge skew), the host program's register bus still named the detector's old input
   model, and libngspice would not load the deck ("unable to find definition of model clock_in", ``pytest
   tests/test_bringup.py`` on the model of commit e6e9966). The host bus has its own input model, host_in.

Noise budget on the old pump's stage names
   The noise bench forced the pump's driver stages by name (upa, upon, dna, dnon), which the pump of commit
   805b4f5 no longer has, so the forced node carried no device and the bench stopped with "switching node out of
   range" (``signoff sim signoff/txpll.toml noise --corner tt`` at commit ee374e3). The stages now follow the pump
   as drawn: the inverter and pass-gate copies of each enable, the pre-drivers and the drivers.

Start-up
--------

No operating point with EN low
   The start-up bench's first oscillator run, from the operating point with EN low, failed at slow_cold: gmin and
   source stepping gave up and the transient operating point ended with every node at nan. With the bias off, the
   unbiased dividers leave nodes that the solver cannot place. Every node of the oscillator runs is now tied to
   ground through 1 Tohm (rshunt), which moves nothing measurable. At fast and -40 C band 8 still failed the same
   way, on the output of the unbiased cml2cmos, so a failed operating point now runs once more at 10 Gohm.

VCTRL still off VMID at the end of the wait
   With FORCE high, VCTRL and the filter charged from the bias block's VMID, which only starts at EN and had a source
   resistance near 15 kohm, through the force switch, whose two halves both see only about half the supply at
   mid-rail. C1 (10 pF behind 18 kohm) then settled with a time constant near 630 ns at slow_cold. From a filter at
   0 V or at vdd, VCTRL came within 5 mV of VMID 1.17 us after EN at fast, 1.48 us at tt, 1.86 us at slow and
   2.45 us at slow_cold, against the wait of 0.956 us (``signoff sim signoff/txpll.toml startup --corner C``, and
   signoff/crossings.toml for slow_cold, schematic with the extracted divider). The VMID string is now four
   3.75 kohm units (80 uA), and a transmission gate in lpf holds C1 on VMID while FORCE is high, so C1 no longer
   charges through the filter resistor. VCTRL now comes within 5 mV of VMID from 0 V and from vdd 187 and 167 ns
   after EN at fast, 222 and 218 ns at tt, 277 and 276 ns at slow and 293 and 301 ns at slow_cold (schematic). The
   tt figures come from the whole start-up bench at commit 979aab0 with the extracted divider, and the others from
   the bench's two VCTRL runs alone (``pump_run`` of ``model/startup.py``) on the cells of commit 1b2f356.

Pump bias resting at zero current
   The pump's cascode bias had a second operating state with no current, and nothing left it. ncas came only from
   xppc, a copy of the code current's PMOS diode, and that current flows only through the cascodes that ncas
   gates, while IREF's reference current also passes a cascode gated by ncas. With ncas low, every cascode was off,
   pg rested at VDD and IREF rose to VDD. From a 1 ns supply ramp with no operating point and EN 1 us later, the
   pump carried 0.02% of its current at the end of the start-up wait at tt, 28.57% at slow and 0% at fast, and 0%
   at slow devices, 1.14 V and -40 C with EN late or tied to the supply (pump_start bench, ``signoff sim
   signoff/txpll.toml pump_start --corner tt,slow,fast`` on the cells of commit 479ce92, schematic). Where it did
   start, junction leakage started it, 2.4 us after EN at tt in a hand ngspice run of txpll_pump from the same start, and the benches that
   start from an operating point with EN high had landed on the running state. An NMOS diode from IREF to ncas
   (xnsu, 1/1 um) now carries the reference current into ncas while the cascodes are off. Running, IREF sits at
   most 70 mV above ncas and the diode carries at most 22 nA (fast and hot, code 0, hand runs). The pump now runs
   at 90% of its current within 290 ns of EN at every corner and crossing corner, and pump_start reads 98.75 to
   101.76% (the same bench at the specification's corners and at slow and -40 C, and ``signoff sim
   signoff/crossings.toml pump_start`` at its four corners, on commit a071525, schematic).

Planted faults
--------------

Bias reference fault hidden by the oscillator gain
   Drawing the bias block's supply reference resistor at half the filter's width was planted to halve Icp and fail
   loop_bandwidth. It halves the supply share of every bias output, so the oscillator's tail current falls too and
   Kvco rises (587 against 416 MHz/V at tt, 225 MHz, and 623 against 502 MHz/V at slow). With the schematic divider
   the bandwidth read 2.62 to 2.81 MHz at the three corners and both references, inside the row, so the fault was
   not caught. At slow its divider gave the first FB edge only after 12.5 ns, and the bench then stopped with an
   error, so a settled point that shows no FB edge now runs once more at twice the length, and a divider that gives
   no FB at all leaves the model bench without figures, so its rows fail. With the extracted divider's wiring the
   starved divider at slow gave no FB within 25 ns at either reference, so loop_bandwidth got no figure there and
   the model bench caught the fault, at the price of six model runs. The fault now runs in the divider's own
   sign-off (``signoff/cmldiv.toml``), whose div bench is biased by the bias block. In the faults check of the
   clean-clone ``.ci/run`` of commit be05890 the faulted divider divided nowhere on the sweep at slow and printed
   no fmax_ghz, reached only 8.4375 GHz at tt against the 8.8 GHz of divider_range, and 10.375 GHz at fast, so the
   row failed. A second fault, the pump's reference device drawn two units wide, halves Icp alone. In the same
   faults check loop_bandwidth read 2.07 to 2.502 MHz, five of the six values outside the row, and the fault was
   caught.

Divider-tap fault stopped the loop bench instead of failing its row
   The loop bench gained a trace of the divider's stages back to the oscillator, for the delay of the transistors'
   sampled loop. With the last TSPC stage clocked from the wrong tap the trace found no edge before a mark and the
   bench stopped with an error, so lock_typical got no figure and the faults check did not count the fault as
   caught (clean-clone ``.ci/run`` of commit f0ac6ee). A divider that cannot be traced is a design failure: the bench
   now goes on, leaves the transistors' sampled loop out and withholds the lock figure, as it does when the
   divider holds a ratio other than 32 (``signoff run`` of a configuration holding that fault alone, ``--only
   faults``).

Measurements
------------

Spur read off zero charge
   The ripple at the reference frequency moves by about 230 uV per fC of net charge a cycle, so a single spur run at
   the pump table's zero-charge skew was not near enough to zero charge. The spur now comes from two or three runs
   and is read where the line through the two nearest runs crosses zero charge (139 uV at tt, against 134 uV from a
   third run at 0.015 fC).

Kick phase read during its overshoot
   A charge kick into the tank moves the phase by about 19% more than its final step for some 1.3 ns while the
   amplitude recovers. Read at once, the impulse sensitivity came out high, so each kick is read from 10 cycles
   after it and the kicks are 13 cycles apart.

Crossing figures cut from the summary
   ``signoff sim`` prints at most 30 figures on its summary line, and the vco bench prints more, so its row figures
   were cut off there. ``benches/crossings.py`` reads the deck's and the post script's own logs instead, and a row
   figure that they do not hold fails.

Coil Q tied to the passives' corner
   slow_cold first took coil_q 10 from its wcs passives. The kit's metal resistance does not follow the res corner
   (res_rpara is 1 at every one) and rises with temperature, so coil_q now follows temperature alone, as at the
   specification's corners, and slow_cold has 12. The start-up run at slow_cold was made with 10.

Pump bench ran on after a failed measure
   A control point whose charge, current or overlap run failed left no measure vector behind, and the pump bench's
   control script went on with empty strings and stale values. On the synthetic pump of
   ``tests/test_pump_bench.py`` it skipped its skew changes and ended with a wrong message ("no zero of the net
   charge" or "does not settle"), or with exit 0 and the overlap, current and mismatch figures missing. Every
   measure is now checked, and the bench stops with "pump: ... failed at point N". A good run prints the same
   figures as before (``signoff sim signoff/txpll.toml pump --corner tt --samples 0``, schematic).

Range read from a tank that never started
   In a trial of the pair-junction study with a 2.3 mA tail, the tank did not oscillate at slow, yet the vco bench
   read frequencies from the zero crossings that its 2 fC kick left, and range_low and range_high read as met.
   ``benches/vco_post.py`` now fails a band and control point whose differential swing is under 0.1 V, well under
   the design's least swing of 0.66 V (slow) and well above the few mV that the kick leaves.

Bring-up
--------

Search count of the wrong band
   The first version printed COUNT at the end of the band search as the chosen band's count. COUNT holds the
   last window counted, and at 234.375 MHz that is band 11 (258) while the search chooses band 10 (typical
   model, ``txpll_bringup --fref-mhz 234.375 --cycles 4000``). The program now calls it the last search window's
   count, and reads BAND and COUNT again at LOCK, where COUNT is the lock window's 32 of 32.

Reference sweep
---------------

Slope scan out of order at fast
   Three references at fast (226.875, 230.0 and 231.875 MHz) stopped in the slope measurement at the lock point
   with "the net charge does not grow as FB comes later" (``make reference-sweep`` on commit 282517c, model on
   schematic blocks with the extracted divider). The pump table's zero-charge skew missed by 0.62 to 0.84 ps, so
   the second scan's skews fell within 0.8 ps of the first's, and at the scans' 10 ps time step two cycles read in
   the wrong order: -0.629 fC at -4.35 ps against -0.810 fC at -3.82 ps (226.875 MHz, 0.6252 V). At a 2 ps step
   the same skews rise from -0.779 to -0.676 fC. The scans near zero skew now run at 2 ps steps (``SCAN_STEP`` in
   ``model/blocks.py``, commit 8a3b50f), and in the sweep on commit 9a8641b all three references lock.
