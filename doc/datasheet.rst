txpll datasheet
===============

txpll is an integer-N LC clock synthesiser on IHP SG13G2. It multiplies a 225 to 234.375 MHz reference by a fixed
32 and gives a 7.2 to 7.5 GHz differential clock for the transmitter of a serial link. The oscillator is a
capacitively cross-coupled NMOS LC pair with a tail coil. PMOS varactors in their own n-wells, with their gates
on VCTRL, tune it over about three band steps, and a 4-bit switched capacitor bank covers process and temperature, so
the oscillator gain stays near 400 MHz/V. Fractional-N operation is not supported.

You receive two parts and place them side by side:

- the analog top level ``txpll``, hand-written SPICE subcircuits on the kit's devices. Of these, only the CML
  divider ``cml_div2`` is also drawn as a layout, and the coils are pi models, because the kit has no inductor.
- the control logic ``txpll_ctrl`` in synthesisable SystemVerilog, which has been through the kit's OpenROAD flow.
  It runs on the reference divided by 2, searches the band at start-up, detects lock and loss of lock, and holds
  the register block that the txpll register map describes.

Block diagram
-------------

::

                                 UPO, DNO         VHIGH, VLOW
                                 phase_buf         vctrl_mon
                                     │                 │
   REF ─ ref_buf ─┬──────────────── pfd ── cp ──┬─── VCTRL ─── vco_core ═ coil (tank) ─ vco_buf ═╤═ CKP, CKN
                  │                  ▲      ▲  lpf                ▲ B[3:0]   coil (tail)         │
                  │                  │   cp_amp                                                  │
                  │              FBCK ── tspc_div2 x4 ── cml2cmos ── cml_div2 ═══════════════════╛
                  └─ REFCK

   bias (beta multiplier and a VDD/R reference) feeds vco_core, vco_buf, cml_div2, cml2cmos, cp_amp and cp.

   REFCK, FBCK, UPO, DNO, VHIGH, VLOW ──► txpll_ctrl (on REFCK/2) ──► EN, B[3:0], ICP1, ICP0, FORCE
                                           ▲                 │
                   host register bus ──────┘                 └──────► CTRL_CLK, LOCK to the host

The buffer vco_buf is AC-coupled to the tank and isolates it from the output load and the divider. The feedback
path divides by 2 in CML (3.6 to 3.75 GHz), converts to CMOS levels and divides by 16 in four TSPC stages. The
detector's UP and DN pulses drive the pump and also leave the IP through phase_buf as UPO and DNO, which the
logic's phase check reads. The bank's off switches rest at mid-supply and the buffer's input pair has its own
gate bias, so that every gate oxide stays inside the kit's limit under the tank swing.

During the band search the pump is off and VCTRL is held at VMID (VDD/2). The logic counts FB/2 against its own
clock and chooses the band whose count is nearest the target. It then releases VCTRL and closes the loop. Before
it asserts LOCK it moves the band by one code, once, if vctrl_mon reports VCTRL more than about half a band step
from VMID, so that the lock point comes back toward VMID and keeps its margin as the die warms or cools.

Ports
-----

The ports of ``txpll`` are listed below. The subcircuit also takes the parameters ``ltank`` (0.4 nH) and
``ltail`` (0.6 nH), the inductances of its coil models.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Description
   * - REF
     - in
     - Reference clock, 225 to 234.375 MHz, CMOS levels. The benches drive it through 50 ohm with 100 ps edges.
   * - CKP, CKN
     - out
     - Differential CML output clock from vco_buf. The top level carries 15 fF a side of wire, and the benches
       add 100 fF a side for the serialiser's clock input.
   * - REFCK
     - out
     - Buffered reference, the logic's clock source.
   * - FBCK
     - out
     - Feedback clock, the oscillator divided by 32.
   * - UPO, DNO
     - out
     - Buffered copies of the detector's UP and DN pulses, for the logic's phase check.
   * - VHIGH, VLOW
     - out
     - vctrl_mon flags, high while VCTRL is above VMID + 0.075 VDD or below VMID - 0.075 VDD.
   * - EN
     - in
     - Enables the bias, the oscillator and vctrl_mon. The dividers lose their bias with it.
   * - B3, B2, B1, B0
     - in
     - Band code, B3 the most significant bit. A higher code gives a higher frequency.
   * - ICP1, ICP0
     - in
     - Pump current code. Codes 0 to 3 scale the 100 uA pump by 0.75, 1, 1.25 and 1.5.
   * - FORCE
     - in
     - High holds VCTRL at VMID and turns the pump off.
   * - VDD, VSS
     - supply
     - 1.2 V supply and ground.

The ports of ``txpll_ctrl`` are listed below. Every logic output reaches the analog blocks at 1.2 V CMOS levels.

.. list-table::
   :header-rows: 1
   :widths: 18 10 14 58

   * - Port
     - Direction
     - Clock
     - Description
   * - rst_n
     - in
     - asynchronous
     - Active-low reset. It asserts at once and is released on the second rising REFCK edge, so REF must run
       when you release it.
   * - refck
     - in
     -
     - From REFCK.
   * - fbck
     - in
     -
     - From FBCK. It is counted by a free-running Gray counter on FB/2.
   * - up, dn
     - in
     - asynchronous
     - From UPO and DNO. A pulse longer than one kit delay cell marks a window as out of phase.
   * - vctrl_high, vctrl_low
     - in
     - asynchronous
     - From VHIGH and VLOW, through a two-stage synchroniser.
   * - bus_write
     - in
     - ctrl_clk
     - Write strobe, sampled on the rising edge of ctrl_clk.
   * - bus_addr[3:0]
     - in
     - ctrl_clk
     - Register address, for reads and writes.
   * - bus_wdata[7:0]
     - in
     - ctrl_clk
     - Write data.
   * - ctrl_clk
     - out
     -
     - REFCK divided by 2 (112.5 to 117.2 MHz). Run the host side of the register bus on it. It stops when REF
       stops.
   * - bus_rdata[7:0]
     - out
     - ctrl_clk
     - Read data of the register at bus_addr. It follows bus_addr without a clock edge.
   * - lock
     - out
     - ctrl_clk
     - LOCK, the same signal as STATUS[0].
   * - en
     - out
     - ctrl_clk
     - To EN.
   * - band[3:0]
     - out
     - ctrl_clk
     - To B3 to B0.
   * - icp[1:0]
     - out
     - ctrl_clk
     - To ICP1 and ICP0.
   * - force
     - out
     - ctrl_clk
     - To FORCE.

The RTL has a parameter ``WINDOW_PS``, the phase window in simulation. Synthesis ignores it and places one kit
delay cell (sg13g2_dlygate4sd3_1) on each of up and dn instead.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Parameter
     - Range
     - Sign-off corners (tt, slow, fast)
   * - Supply VDD
     - 1.14 to 1.26 V
     - 1.2, 1.14, 1.26 V
   * - Junction temperature
     - -40 to 125 C
     - 25, 125, -40 C
   * - Process
     -
     - tt, ss with resistors, capacitors and HBTs at wcs, and ff with all three at bcs
   * - Coil Q at 7.35 GHz
     - 10 to 12
     - 11, 10, 12
   * - Reference frequency
     - 225 to 234.375 MHz
     - Model rows at both ends, the transistor loop at 234.375 MHz
   * - Output frequency
     - 7.2 to 7.5 GHz, 32 times the reference
     -
   * - Output load
     - 100 fF a side
     -
   * - Control clock ctrl_clk
     - 112.5 to 117.2 MHz
     -
   * - Control window of VCTRL
     - 0.3 V to VDD - 0.3 V
     -

Results
-------

The table holds every row of the txpll and cml_div2 sign-offs. Each figure names its bench and run, and its source
is one of these:

- schematic, the schematics of every block with the extracted layout of cml_div2, which every bench of the txpll
  sign-off simulates,
- extracted layout, the drawn divider on its own,
- model, the behavioural loop fitted to the schematic blocks at the same corner,
- RTL or routed layout, for the logic.

In a run, C stands for the corner of the column. Model rows give two figures at each corner, at 225 and at
234.375 MHz. Jitter and spur figures are estimates from simulated sensitivities and device noise, and they leave
out the reference's own noise. The jitter includes a supply term for 100 nV/rtHz of white noise assumed on the
oscillator's VDD. The spur is the transistor detector, pump and filter ripple times the measured oscillator gain.
Bandwidth means the unity-gain frequency of the sampled loop gain (the detector's charge once a reference period, a
measured delay after the oscillator's phase), where the phase margin is read. A row that is not met is listed with
its reason among the open items of the sign-off (``signoff/pending``) and in the known limitations below.

.. list-table::
   :header-rows: 1
   :widths: 22 10 11 11 11 10 17 8

   * - Row (unit)
     - Limit
     - tt
     - slow
     - fast
     - Source
     - Run
     - Status
   * - range_low, lowest frequency of band 0 (GHz)
     - at most 7.2
     - 6.815
     - 6.578
     - 7.021
     - schematic
     - ``signoff sim signoff/txpll.toml vco --corner C``, clean-clone ``.ci/run`` of be05890
     - met
   * - range_high, highest frequency of band 15 (GHz)
     - at least 7.5
     - 8.012
     - 7.816
     - 8.180
     - schematic
     - ``signoff sim signoff/txpll.toml vco --corner C``, clean-clone ``.ci/run`` of be05890
     - met
   * - band_overlap, least overlap of adjacent bands (% of a step)
     - at least 20
     - 225
     - 183
     - 278
     - schematic
     - ``signoff sim signoff/txpll.toml vco --corner C``, clean-clone ``.ci/run`` of be05890
     - met
   * - device_stress, largest gate-oxide voltage of the oscillator and buffer (V)
     - at most 1.65
     - 1.469
     - 1.271
     - 1.577
     - schematic
     - ``signoff sim signoff/txpll.toml vco --corner C``, clean-clone ``.ci/run`` of be05890
     - met
   * - device_soa, largest Vds, Vdb or Vsb of the oscillator and buffer (V)
     - at most 1.6
     -
     -
     -
     - schematic
     - vco bench
     - not measured; open
   * - supply_pushing, at fixed VCTRL (MHz/V)
     - -50 to 50
     -
     -
     -
     - schematic
     - vco bench
     - not measured; open
   * - loop_bandwidth, sampled loop (MHz)
     - 2.5 to 5
     - 3.047, 3.511
     - 3.308, 3.599
     - 3.041, 3.585
     - model
     - ``signoff sim signoff/txpll.toml model --corner C`` at ce50350
     - met
   * - phase_margin, sampled loop (deg)
     - at least 55
     - 61.01, 60.54
     - 59.12, 57.98
     - 60.70, 60.67
     - model
     - model bench at ce50350
     - met
   * - lock_time, reset to lock with the band search (us)
     - at most 20
     - 14.10, 13.26
     - 15.24, 12.99
     - 13.82, 12.99
     - model
     - model bench at ce50350
     - met
   * - jitter, 10 kHz to 100 MHz (ps rms)
     - at most 1.5, tt only
     - 0.533, 0.812
     -
     -
     - model, estimate
     - ``signoff sim signoff/txpll.toml noise --corner tt`` at ce50350
     - met
   * - jitter_stretch (ps rms)
     - at most 1.2, tt only, printed only
     - 0.533, 0.812
     -
     -
     - model, estimate
     - noise bench at ce50350
     - met
   * - reference_spur (dBc)
     - at most -40
     - -76.06, -72.88
     - -68.79, -67.93
     - -82.66, -78.58
     - model, estimate
     - model bench at 3e43ea2
     - met
   * - reference_spur_stretch (dBc)
     - at most -45, printed only
     - -76.06, -72.88
     - -68.79, -67.93
     - -82.66, -78.58
     - model, estimate
     - model bench at 3e43ea2
     - met
   * - temperature_tracking, signed VCTRL margin at the far temperature (mV)
     - at least 0
     - 247.9, 208.4
     - 210.8, 220.4
     - 253.5, 184.8
     - model
     - model bench at ce50350
     - met
   * - static_phase_error, untrimmed, worst of 30 mismatch samples at tt (ps)
     - at most 25
     - 10.35 (sample 26)
     -
     -
     - schematic
     - spe bench, clean-clone ``.ci/run`` of 3e43ea2
     - met
   * - static_phase_error_slow, untrimmed, worst of 30 mismatch samples at slow (ps)
     - at most 25
     -
     - 16.59 (sample 26)
     -
     - schematic
     - spe bench at 3e43ea2
     - met
   * - static_phase_error_corners, untrimmed (ps)
     - at most 25
     - 4.11
     - 7.42
     - 6.94
     - schematic
     - ``signoff sim signoff/txpll.toml pump --corner C`` at ce50350
     - met
   * - detector_gain, slope near zero skew over the long-pulse current, at 0.3 V, VMID and VDD - 0.3 V
     - 0.8 to 1.25
     - 1.148 to 1.166
     - 1.115 to 1.129
     - 1.214 to 1.225
     - schematic
     - pump bench at ce50350
     - met
   * - pump_start and pump_start_cold (project rows), pump current at the end of the start-up wait after EN, EN with
       the supply or 1 us after it (% of the ICP code's units of the pump reference)
     - at least 90
     - 100.81
     - 100.17, and 98.75 at -40 C
     - 101.76
     - schematic
     - pump_start bench at a071525
     - met
   * - lock_typical, lock error (ps)
     - at most 25, tt only
     - 4.973
     -
     -
     - schematic, settling run
     - ``signoff sim signoff/txpll.toml loop --corner C`` at ce50350
     - met
   * - lock_corners, lock error (ps)
     - at most 25
     - 4.973
     - 8.246
     - 8.102
     - schematic, settling run
     - loop bench at 3e43ea2
     - met
   * - model_agreement, phase-step response (% of the step)
     - at most 20
     - 6.7
     - 8.0
     - 3.9
     - model against schematic
     - loop bench at ce50350
     - met
   * - power, supply power in lock, analog blocks (mW)
     - at most 36, tt only
     - 16.38
     -
     -
     - schematic, transistor run
     - loop bench at ce50350
     - met
   * - logic_bench, failed cases of 26
     - 0
     - 0
     -
     -
     - RTL around the model
     - ``signoff sim signoff/txpll.toml logic --corner tt`` at 8cc778e
     - met
   * - logic_reset, outputs unknown after reset
     - 0
     - 0
     -
     -
     - RTL, Icarus
     - logic bench as above
     - met
   * - logic_route, router and DRC violations
     - 0
     - 0
     -
     -
     - routed layout
     - ``signoff sim signoff/txpll.toml flow --corner tt``, clean-clone ``.ci/run`` of be05890
     - met
   * - logic_setup_slow and logic_setup_fast, setup slack with 5% derate (ns)
     - at least 0
     -
     - 0.3897
     - 1.5594
     - routed layout
     - flow bench as above
     - met
   * - logic_hold_slow and logic_hold_fast, hold slack with 5% derate (ns)
     - at least 0
     -
     - 0.2728
     - 0.127
     - routed layout
     - flow bench as above
     - met
   * - divider_range, highest input divided by exactly 2 (GHz)
     - at least 8.8
     - 12
     - 9.625
     - 12
     - extracted layout
     - ``signoff run signoff/cmldiv.toml``, clean-clone ``.ci/run`` of be05890
     - met

The vco, flow and divider rows come from the clean-clone ``.ci/run`` of commit be05890; the cells they simulate are
unchanged since. Every other row comes from the run named. A row at commit ce50350 (the logic bench at 8cc778e,
with the typical include made from the model bench at ce50350) predates the pump's start-up diode of commit
a071525, and the clean-clone ``.ci/run`` of commit 3e43ea2 printed the same figure for it on this design. The rows
named at 3e43ea2 are those that the diode moved. The 30 mismatch samples of the static phase error lie within 2.88
to 10.35 ps at tt and 2.62 to 16.59 ps at slow. The diode takes mismatch draws of its own, which changes the draws
of the devices after it, so these are a new set of samples (14.59 and 15.75 ps at worst before it). 30 samples at
fast, outside the sign-off, lie within 2.97 to 16.93 ps (``make spe-samples CORNER=fast`` at 3e43ea2). The lock rows come
from the loop bench's settling run, in which the reference buffer, detector, pump, filter, bias and VCTRL monitor
stay on transistors while a Verilog-A model fitted at the same corner stands in for the oscillator, coils and
dividers. Ten reference cycles of the whole transistor loop confirm the division by 32 and the sign of the
correction. The whole transistor loop for 1.0 us (``make loop-full CORNER=C`` at commit ce50350, before the
diode, outside CI) holds a lock error of
13.61, 9.05 and 11.15 ps at tt, slow and fast. A divider figure of 12 GHz is the top of the div bench's sweep,
where the divider still divided. The flow runs once and times the routed logic itself at slow and fast.

The rows judge the model at the two ends of the reference range. ``make reference-sweep`` runs the same model
over 16 references from 225 to 234.375 MHz at every corner (commit ce50350, before the pump's start-up diode,
which moved no model bench figure at the six points of the sign-off but one spur by 0.01 dB). All 48 lock with VCTRL
within 0.494 to 0.697 V, and the least temperature-tracking margin is +171.9 mV (fast, 227.5 MHz). The Reference
sweep document gives every reference.

Supply ripple: at 234.375 MHz and tt a supply tone of 0.16 mV at 2.1 MHz makes a -40 dBc sideband, and 100 nV/rtHz
of white supply noise adds 696 fs of the 812 fs jitter estimate (noise bench at ce50350, from the oscillator's
pushing of -418 MHz/V at the lock point, estimate). Keep the supply's ripple under 0.16 mV at any offset;
other offsets need a larger tone.

These figures are printed by the same benches but are held to no row.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - tt
     - slow
     - fast
     - Source, run
   * - Oscillator gain at VMID, band nearest 7.35 GHz (MHz/V)
     - 394.7 (band 8)
     - 471.3 (band 11)
     - 347.8 (band 5)
     - schematic, vco bench as above
   * - Varactor reach from VMID to a window edge (band steps)
     - 1.580
     - 1.321
     - 1.714
     - schematic, vco bench as above
   * - Varactors' load on VCTRL, 0.3 V to VDD - 0.3 V (fF)
     - 318 to 200
     - 327 to 195
     - 346 to 227
     - schematic, vco bench as above
   * - Least tank swing over every band and control point (V, differential peak)
     - 1.025
     - 0.659
     - 1.251
     - schematic, vco bench as above
   * - vctrl_mon thresholds about VMID (mV)
     - +92.7, -93.3
     - +87.4, -88.0
     - +97.1, -97.4
     - schematic, ``signoff sim signoff/txpll.toml vctrl_mon --corner C``

One band step is about 1.05% of the frequency. vctrl_mon has 5 to 6.5 mV of hysteresis.

Power and area
--------------

The power row covers the analog blocks alone. The logic's power comes from its flow and is not part of that row.
Together they come to about 18.7 mW at tt, against the specification's 36 mW.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - Part
     - tt
     - slow
     - fast
     - Source, run
   * - Analog blocks in lock (mW)
     - 16.38
     - 12.75
     - 20.62
     - schematic, loop bench's transistor run, ``signoff sim signoff/txpll.toml loop --corner C`` at ce50350
   * - Oscillator core and buffer (mW)
     - 6.38, 5.59
     - 5.09, 4.05
     - 7.39, 7.19
     - schematic, ``signoff sim signoff/txpll.toml vco --corner C``
   * - cml_div2 at 7.35 GHz (mW)
     - 2.44
     - 1.90
     - 3.14
     - extracted layout, ``signoff sim signoff/cmldiv.toml div --corner C``
   * - txpll_ctrl (mW)
     - 2.34
     -
     -
     - routed layout, ``signoff sim signoff/txpll.toml flow --corner tt``

The logic's power is a vectorless estimate with the typical Liberty. Every clock runs at its constraint's period
(REFCK at 234.375 MHz, FB at 250 MHz), and data inputs toggle in one cycle of ten.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Layout
     - Figure
     - Run
   * - txpll_ctrl, standard cells without fill
     - 1,943 cells, 26,860 um2
     - ``signoff sim signoff/txpll.toml flow --corner tt``
   * - txpll_ctrl, die at 35% utilisation
     - 93,789 um2
     - ``signoff sim signoff/txpll.toml flow --corner tt``
   * - cml_div2
     - 1,121 um2
     - ``signoff run signoff/cmldiv.toml``

Known limitations
-----------------

- The cross-coupled pair's drain reaches 1.81 V (tt) to 1.99 V (fast) against the substrate, above the 1.6 V that
  the kit's model cards give for a junction (row device_soa, not measured yet). Every gate-oxide voltage is within
  the 1.65 V row and every drain-source voltage under the 2.0 V breakdown. The lifetime under this stress has not
  been assessed.
- The oscillator moves by about -300 MHz/V of supply at fixed VCTRL (row supply_pushing, not measured yet), so keep
  the supply's ripple under 0.16 mV at the oscillator (Results).
- The oscillator gain at VMID is 471.3 MHz/V at slow and 347.8 MHz/V at fast against the 370 to 420 MHz/V planned,
  because nothing regulates the tank amplitude. The loop bandwidth moves with it.
- The up and down currents on the flat tops of 1.2 ns pulses, the worst of the three control points, differ by
  3.70% at slow against 4% planned. At tt and fast they match within 2.34%.
- The phase margin at slow and 234.375 MHz is 57.98 deg, 3 deg above the row. It includes the charge that the
  pump's switches share each cycle between their dummy node and VCTRL.
- The whole transistor loop for 1.0 us settles 4.0 to 10.3 ps further from zero than the model, and at slow the
  model's agreement with it is 23.1% of the step.
- One of 30 mismatch samples of the vctrl_mon bench at tt stops with a time step too small at a comparator flip.
  No row holds the monitor's mismatch.
- The logic bench and the bring-up runs use the typical parameter include of the model, made from the model bench
  at tt and 234.375 MHz on the current design, so they have not been run with a slow or fast band table. The phase
  check has been simulated only with the model's detector pulses, not with UPO and DNO from the transistor detector.
- Only cml_div2 is drawn. Every other analog block, and the coils, exist as schematics and models only.
- A stopped reference stops ctrl_clk and the whole logic with it, so LOCK and STATUS freeze. You must treat a
  stopped ctrl_clk as loss of lock.
- A stopped oscillator does not stop FB, because the CML divider then runs free near 4 GHz and FB near 270 MHz.
  The logic sees a count far too high and flags loss of lock.
- The whole sign-off takes over an hour of wall time on 8 cores (README, section Run times), which matters if you
  rerun it.
