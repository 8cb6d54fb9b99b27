# txpll

txpll is a 7.2 to 7.5 GHz integer-N LC clock synthesiser on IHP SG13G2, the transmit clock of a serial link
transceiver. A 225 to 234.375 MHz reference is multiplied by a fixed 32. The oscillator is a capacitively
cross-coupled NMOS LC pair with a tail coil, tuned by MOS varactors and a 4-bit switched capacitor bank, so the
varactor only has to cover about three band steps and the oscillator gain stays near 400 MHz/V. The supply is
1.2 V ±5% and the junction runs from -40 to 125 C.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, one block a file in `cells/`. The top
level `cells/txpll.spice` wires them and carries estimated wire loads. The CML divider, `cml_div2`, is also drawn
by the script `layout/cml_div2.py`, and every bench simulates its extracted layout. It is split into the oscillator
(`txpll_vco`), the feedback divider (`txpll_div`) and the reference path with detector, pump, filter, bias and the
VCTRL monitor (`txpll_pump`). The control logic is synthesisable SystemVerilog in `rtl/`, and the behavioural loop
model, fitted to the transistor blocks at each corner, is the ngspice deck `model/txpll_model.sp`.

```
REF ─ ref_buf ─┬──────────────────── pfd ── cp ──┬── VCTRL ── vco_core ═ coil (tank) ─ vco_buf ═╤═ CKP/CKN
               │                      ▲      ▲   lpf           ▲ B[3:0]   coil (tail)           │
               │                      │   cp_amp (dummy)       │                                │
               │                     FB ── tspc_div2 x4 ── cml2cmos ── cml_div2 ════════════════╛
               └─ REFCK                 (234 MHz)        (3.75 GHz CMOS)  (3.75 GHz CML)
bias (beta multiplier and VDD/R reference) feeds vco_core, vco_buf, cml_div2, cml2cmos, cp_amp and the pump.
vctrl_mon compares VCTRL with VMID ± 0.075 VDD for the logic's centring step.
```

## Results

Unless a row says otherwise, every figure was made by `signoff run signoff/txpll.toml`, the whole sign-off, run by
`.ci/run` in a clean clone on 8 cores, which ended SIGNOFF OPEN. Each row names its bench and run and whether its
figure comes from the schematic or from the behavioural model fitted to the schematic blocks. The divider cml_div2
is the one drawn block, and every bench of `signoff/txpll.toml` simulates its extracted layout (capacitance only)
beside the schematics of the other blocks, so "schematic" below means the schematic with the extracted divider. The
transistor loop runs at 234.375 MHz.

### Transistor benches (schematic, extracted divider)

| Row or figure | Limit | tt | slow | fast | Bench, run |
|---|---|---|---|---|---|
| range_low, lowest frequency of band 0 (GHz) | at most 7.2 | 6.652 | 6.395 | 6.872 | vco |
| range_high, highest frequency of band 15 (GHz) | at least 7.5 | 8.110 | 7.914 | 8.295 | vco |
| band_overlap, least overlap of adjacent bands (% of a step) | at least 20 | 166 | 155 | 177 | vco |
| reach_steps, least reach from VMID to a window edge (steps) | plan: 1.5 tt, 1.2 slow | 1.33 | 1.23 | 1.33 | vco |
| kvco_mhz_per_v, band nearest 7.35 GHz at VMID | plan: 370 to 420 | 419 | 523 | 368 | vco |
| static_phase_error_corners, spe_ps (ps) | at most 25 | 7.03 | 8.78 | 8.61 | pump |
| static_phase_error, worst of 30 mismatch samples (ps) | at most 25 | 15.33 | | | pump |
| PFD overlap pulse (ps) | plan: at most 250 at slow | 127 | 176 | 93 | pump |
| lock_typical and lock_corners, lock_error_ps (ps) | at most 25 | 1.261 | 5.909 | 1.309 | loop, settling run |
| power, supply power over the ten cycles (mW) | at most 36 at tt | 17.99 | 14.54 | 22.25 | loop, transistor run |
| FB periods of exactly 32 oscillator cycles | bench: every one | 10 of 10 | 10 of 10 | 10 of 10 | loop, transistor run |
| Phase step, and its share removed in ten cycles (ps, %) | | -434, 75 | -439, 82 | -429, 69 | loop, transistor run |
| Settling run against the transistor run, ten cycles (% of the step) | bench: at most 20 | 5.6 | 5.6 | 5.0 | loop, both runs |
| lock_error_ps of the whole transistor loop, 1.0 us (ps) | | 3.32 | 6.89 | 1.99 | `make loop-full`, outside CI, with the schematic divider before the VCTRL monitor was added |

The power row covers the analog blocks alone. The logic's power comes from its flow, which is not built yet.

### Behavioural model (fitted to the schematic blocks and the extracted divider at each corner)

Every figure below comes from the model bench, `python3 model/loop.py model`, at the corner and reference named.
Jitter is an estimate from simulated sensitivities and device noise, with the reference's own noise and the supply's
noise left out. The spur comes from the transistor detector, pump and filter, times the measured Kvco.

| Row | Limit | tt 225 | tt 234.375 | slow 225 | slow 234.375 | fast 225 | fast 234.375 |
|---|---|---|---|---|---|---|---|
| loop_bandwidth, open-loop unity gain (MHz) | 2.5 to 5 | 3.496 | 3.679 | 3.821 | 3.832 | 3.138 | 3.328 |
| phase_margin (deg) | at least 55 | 62.66 | 62.38 | 62.25 | 62.74 | 60.46 | 59.83 |
| lock_time, reset to lock (us) | at most 20 | 11.82 | 11.62 | 12.11 | 11.62 | 12.39 | 11.90 |
| reference_spur (dBc) | at most -40 (stretch -45) | -78.72 | -77.64 | -72.75 | -73.48 | -83.53 | -82.29 |
| jitter, 10 kHz to 100 MHz, estimate (ps rms) | at most 1.5 at tt (stretch 1.2) | 0.335 | 0.337 | | | | |
| temperature_tracking, signed margin (mV) | at least 0 | 147.1 | 202.4 | 201.6 | 266.7 | 77.5 | 257.0 |
| Band, lock VCTRL (V) | | 6, 0.665 | 10, 0.622 | 9, 0.577 | 12, 0.632 | 3, 0.717 | 8, 0.571 |
| Kvco at the lock point (MHz/V), Icp (uA) | | 417, 99.0 | 439, 100.0 | 497, 83.6 | 500, 83.0 | 341, 118.1 | 362, 120.0 |
| C2 in total, with the varactors' load (fF) | | 629 | 644 | 676 | 653 | 609 | 674 |

| Row | Limit | tt | slow | fast | Bench, run |
|---|---|---|---|---|---|
| model_agreement, phase-step response (% of the step) | at most 20 | 13.4 | 18.3 | 9.1 | loop, model against both transistor-side runs |

The jitter budget at tt and 234.375 MHz (model bench, estimate) is 0.337 ps rms in all, the root sum of squares of
the bias and supply into Kvco (229 fs, mostly the tail current's noise through its pushing of about 21 MHz/mA), the
detector and pump (207 fs), the filter resistor through Kvco (101 fs), the dividers and reference buffer (84 fs) and
the oscillator high-passed by the loop (36 fs). The phase noise by source is in
`doc/plots/phase_noise_tt.png`, and the free-running oscillator reads about -116 dBc/Hz at 1 MHz.

### Control logic

| Row | Limit | Result | Bench, run |
|---|---|---|---|
| logic_bench, failed cases of 22 (21 around the model, one register test) | 0 | 0 | logic |
| logic_reset, outputs unknown after reset in Icarus | 0 | 0 | logic |
| logic_route, logic_setup/hold_slow/fast | | not built | flow, listed in `signoff/pending` |

### Drawn divider

The extracted figures come from `signoff run signoff/cmldiv.toml` in the clean-clone CI run, which ended SIGNOFF
PASS. The schematic figures come from `signoff sim signoff/cmldiv.toml div --corner C --schematic` with the same
deck and divider. A figure of 12 GHz or 2 GHz is the end of the bench's sweep, where the divider still divided.

| Row or figure | Limit | tt sch. | tt ext. | slow sch. | slow ext. | fast sch. | fast ext. |
|---|---|---|---|---|---|---|---|
| divider_range, fmax_ghz, highest input divided by exactly 2 (GHz) | at least 8.8 | 12 | 12 | 12 | 10.94 | 12 | 12 |
| fmin_ghz, lowest input divided by exactly 2 (GHz) | | 2 | 2 | 2 | 2 | 2 | 2 |
| power_mw, divider supply at 7.35 GHz (mW) | budget 4 | 3.021 | 2.914 | 2.213 | 2.139 | 3.956 | 3.847 |
| Area of the layout (um2) | | | 1,121 | | | | |
| Wiring capacitance in all, extracted (fF) | | 0 | 99.1 | | | | |

### Run times

Each run is one thread. The sign-off runs up to eight at a time on 8 cores, so each run had about one core to
itself and its wall time stands close to its CPU time. CPU figures are the runs' own counts where the bench prints
them, and the other figures are wall times from the run folders.

| Bench | Runs | tt | slow | fast |
|---|---|---|---|---|
| div, wall time of the run (s) | 3 | 88 | 93 | 85 |
| vco, wall time of the run (s) | 3 | 282 | 267 | 289 |
| pump, wall time of a run (s) | 33 | 28 to 44 (30 samples), 33 | 31 | 30 |
| model at 225 / 234.375 MHz, CPU in all (s) | 6 | 334 / 344 | 272 / 224 | 239 / 217 |
| model at 225 / 234.375 MHz, block runs and model runs (CPU s) | 6 | 225, 29 / 235, 30 | 236, 25 / 184, 29 | 183, 43 / 175, 29 |
| loop: transistor run, settling run, pump table, model step (CPU s) | 3 | 135, 79, 26, 1 | 128, 81, 25, 1 | 133, 81, 24, 1 |
| loop, wall time of the run (s) | 3 | 317 | 307 | 317 |
| logic, 21 cases in 4 workers and the Icarus tests (CPU s, wall s) | 1 | 656, 181 | | |

The extracted divider made the benches that contain it slower: every extracted finger and dummy is its own PSP
instance (121 against 13 in the schematic). The vco bench went from about 150 s to 280 s and the loop's transistor
run from about 110 to 135 CPU s. At tt the rest of a model run's CPU time is the noise budget (about 85 s). The
whole `.ci/run` took 28 min 1 s of wall time: 14 s of unit tests, about 2 minutes for the divider's sign-off (its
div bench 94 s), 755 s for the spec check and 808 s for the faults check, which reruns the model bench six times
for each of the two faults aimed at a model row, the loop bench at tt and the logic bench. That is more than twice
the 12 minutes aimed at here, and on a machine five times slower it would take about 2 h 20 min, although every run
would stay within its time-out (40 minutes for a vco, model or logic run, 45 for a loop run, 30 for the rest;
the vco bench's longest run would take about 24 minutes there). The sign-off schedules its runs in the order of
the rows in the locked limits, so the loop runs start last. This stands in `signoff/pending` as ci_time, with the
attempts in `doc/attempts.rst`.

## The loop bench

The whole transistor loop for 1.0 us took 544 CPU s on one machine and 1,349 to 1,445 s on this one, so a machine
five times slower would run past 30 minutes a corner. The loop bench therefore runs two runs in its place, as the
specification allows, and both must agree before the lock rows get a figure.

1. Block runs on transistors at the corner find the band nearest 32 times the reference at VMID, its frequency at
   0.3 V, VMID and vdd - 0.3 V, and the lock VCTRL. An open-loop start run at the lock point gives the frequency
   there, the first FB edge and FB's rise time, and a ramp run gives the varactors' load on VCTRL.
2. The transistor run is the whole transistor loop for ten reference cycles, started at the lock point with the
   reference a tenth of a period after the first FB edge. It counts the oscillator cycles in each FB period and
   gives the power.
3. The settling run replaces the oscillator, buffer, coils and dividers by a Verilog-A model
   (`model/txpll_osc.va`, built by OpenVAF in the run's folder) and keeps the reference buffer, detector, pump,
   dummy buffer, filter, bias and VCTRL monitor on transistors. The model's phase is a state, its tuning curve is
   the parabola through the band's three points moved through the start point, and its load, FB edge and division
   are those measured at that corner. It runs the same step for 0.5 us at 200 steps a reference cycle. The step
   settles inside ±25 ps within about 0.12 us at every corner, and the lock error is the largest |REF - FB| over
   the last 50 reference cycles.
4. The behavioural model runs the same step from the same band and VCTRL, with the pump's up and down currents
   and charge against skew taken from a transistor pump run at this corner. Its largest difference from the
   transistor run over ten cycles and from the settling run over 0.5 us, as a share of the step, is
   agreement_pct.

The lock figure is withheld, and the lock rows fail, when the transistor divider does not hold one ratio, when the
transistor run corrects the step with the wrong sign, or when the settling run leaves the transistor run by more than
20% of the step over the ten cycles. `make loop-full CORNER=slow` runs the whole transistor loop for 1.0 us at one
corner outside CI, in about 25 CPU minutes here.

## The behavioural model

The model (`model/txpll_model.sp`) is a plain ngspice deck. The oscillator and divider are a Verilog-A module
(`model/vco.va`, built by OpenVAF) whose phase is a state: 16 band frequencies at VMID, the measured tuning curve
about VMID scaled to each band, the varactors' load, the division and the divider delay. The detector is a pair of
XSPICE flip-flops whose reset gives the measured overlap pulse, and the pump is a pair of switched current tables
over the control window for each ICP code (code 1 is measured, and the other codes scale it by the register's
ratios). Within about 20 ps of zero skew the transistor pump moves several times
more charge per ps than Icp alone, because the order of its up and down edges changes its switches' charge, so the
model adds a charge packet fitted to the pump's charge against skew. The filter, the force switch to VMID, the
VCTRL monitor's thresholds and the logic (through d_cosim with Verilator) complete the loop. The model's pump gives
no current beyond the window over which it was measured, so a lock point outside the window fails in the model.

The model bench measures at its corner and reference, on transistors: the band frequencies that the search visits,
the chosen band's tuning curve after the oscillator has settled (each point fitted to its settling), the varactors'
load, the pump currents and the detector's overlap, the divider delay, the filter at the corner, the monitor's
thresholds, the spur and, for temperature tracking, the locked band's settled curve at the far end of -40 to 125 C
(both ends from tt). It writes these into a parameter include in its run folder, runs the model for 21 us from
reset with CTRL set to enable and auto-recal, and then drifts the oscillator to the far curve. Bandwidth and phase
margin come from the loop's equations with Icp, the filter at the corner and C2 with the varactors' load. The lock
time runs from the reset release to the later of LOCK and the phase error's last entry into ±25 ps. The
temperature-tracking margin is the VCTRL that the locked band needs at the far temperature, read without a clamp
from its curve there, less the nearer window edge. A drift run that drops LOCK, sets the flag or leaves the window
gives a failing value instead.

`make` runs the model from reset at typical from the committed `model/typical.inc`, which `make model-include`
regenerates from a model bench at tt. `doc/plots/model_lock_tt.png` shows the band search, VCTRL and LOCK of the
model bench at tt and 234.375 MHz.

## Control logic

The logic (`rtl/txpll_ctrl.sv` and its parts) runs on REFCK divided by 2 and gives that clock to the host as
CTRL_CLK. After reset it enables the bias and oscillator, waits 112 control cycles, and searches the band MSB first
with VCTRL forced to VMID, counting FB/2 over 256 control cycles after 16 cycles of settling against a target of
256. Both neighbours of the result are counted (band 0 in a fifth window when every trial clears), and the one with
the smaller count error is taken. An error above CAL_MARGIN ends the search with CAL_FAIL and the loop open.
Otherwise the force is released and the pump enabled. The logic then accumulates the FB count less the reference
count from a free-running Gray-coded counter through a two-stage synchroniser, and asserts LOCK after four windows of
32 control cycles within ±1 in which no up or down pulse was longer than 0.4 ns. Before LOCK it moves the band one
code toward VMID once if vctrl_mon flags VCTRL beyond its thresholds. A move of two counts from the value at lock,
or no LOCK within the time-out after pump enable or a centring move, sets the sticky flag, and with AUTO_RECAL starts
a new search. After the set number of failed tries CAL_FAIL is raised.

Reset asserts asynchronously and releases on the second REFCK edge. A write to an unused address changes nothing,
and an unused address reads 0. A manual band or ICP value takes effect only while its CTRL bit is set.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0x0 | CTRL | [0] enable, [1] manual band, [2] manual ICP, [3] auto-recal, [4] restart (self-clearing) | 0x01 |
| 0x1 | STATUS | [0] lock, [1] loss of lock or time-out (sticky, write 1 to clear), [2] cal done, [3] cal fail, [4] busy | 0x00 |
| 0x2 | BAND | [3:0] manual band, [7:4] search result (read only) | 0x00 |
| 0x3 | ICP | [1:0] manual pump code (0 to 3 give x0.75, x1, x1.25, x1.5) | 0x01 |
| 0x4 | CAL_MARGIN | count error allowed for the chosen band | 0x02 |
| 0x5, 0x6 | COUNT_LO, COUNT_HI | last window's count (read only) | 0x00 |
| 0x7 | LOCK_CFG | [4:0] time-out in windows of 32 control cycles, [7:5] tries before CAL_FAIL | 0x54 |
| 0xF | ID | 0xA7 (read only) | 0xA7 |

The phase window is a Verilog delay in simulation and one kit delay cell (sg13g2_dlygate4sd3_1) for each pump pulse
in synthesis, 0.35 to 0.42 ns at typical, 0.54 to 0.66 ns at slow and 0.24 to 0.29 ns at fast from the kit's
Liberty. The logic bench (`model/logic_bench.py`) closes the loop around the model with the typical include and
checks 21 cases itself: lock at 225 and 234.375 MHz, CAL_FAIL at 190 MHz, targets just inside and beyond band 0's
reach, FB stopped while locked and during the second trial, the oscillator stopped with FB near 270 MHz while locked
and during the search, the loop held 0.1, 0.3 and 0.5% off from pump enable and after lock, relock with AUTO_RECAL,
100 us locked without a flag, manual band and ICP, restart, a count tie and a fifth window with a centring move. It
also runs two Icarus tests: a register test (reset values, unused addresses that read 0 and ignore writes, manual
values that act only while selected), which counts as one more case, and a reset test that counts every output still
unknown after reset.

## The drawn divider

`layout/cml_div2.py` draws cml_div2 from the kit's PCells (nmos, rppd, cmim, ptap1) and its own wires, and writes
`build/layout/cml_div2.gds`, which is never committed. `make layout` runs it, and `make layout-plot` draws
`doc/plots/cml_div2_layout.png` from the GDS.

![cml_div2 layout](doc/plots/cml_div2_layout.png)

The master latch is on the left and the slave, mirrored, on the right. Each latch has three rows: clock switches,
data pair and cross pair. The two devices of each row are interdigitated in units of two fingers around a shared
drain (ABBABAAB for eight units, ABBA for the cross pair), with one dummy finger tied to VSS at each end. A
substrate ring and tie rows surround every pair, and 2 um VDD and VSS straps run along the top and bottom. The
coupling capacitors and the bias device sit below, with the clock ports on the capacitors' top plates. The P and N
routes are mirrored and of equal length, and the extracted capacitances of each pair of nets agree within 0.1 fF.
QP and QN run on Metal4 to the right edge. Every port is labelled on metal in the top cell, and so are MP and MN,
which the loop benches set with `.ic`.

In the extracted netlist (`signoff extract signoff/cmldiv.toml cml_div2`), the layout adds 13.6 to 13.8 fF to each latch output (QP, QN, MP, MN), 8 to 10 fF to each tail, 12.3 fF to each
clock switch gate and 2.3 fF to each clock port. The top level's estimated 5 fF a side on the divider's outputs
(D2P and D2N in `txpll_div`) was taken out, because the divider's own output routes now carry that load. The
15 fF a side on CKP and CKN stays, for the buffer's run to the divider and the serialiser outside the cell.

`signoff/cmldiv.toml` signs the divider off on its own: zero DRC errors in the kit's KLayout deck, an LVS match
with `cells/cml_div2.spice`, the extracted netlist, and the row divider_range from the div bench at every corner.
The div bench (`benches/div.sp`) drives vco_buf from two sines about VDD, 1.0 V differential peak through 200 ohm a
side (below the top band's tank swing at every corner, and the tank's loss resistance), loads the divider with
cml2cmos, and biases all three from the bias block. It sweeps the input from 2 to 12 GHz on a 0.5 GHz grid and
refines each edge to 1/16 GHz. A point divides by exactly 2 when every output period of 16 measured cycles, after
16 cycles of settling, lies within 1% of two input periods.

## Device stress

The vco bench prints the largest terminal voltages that the tank swing puts on the pair, the varactors, the bank
switches and the buffer's input pair over every band and control point (schematic, vco bench of the clean-clone
sign-off at each corner). Vdb is the larger of drain and source to bulk.

| Device: Vgs / Vgd / Vds ; Vgb / Vdb (V) | tt | slow | fast |
|---|---|---|---|
| Pair | 1.11 / 1.17 / 1.31 ; 1.61 / 1.79 | 1.06 / 1.05 / 1.21 ; 1.51 / 1.66 | 1.17 / 1.27 / 1.41 ; 1.69 / 1.91 |
| Varactor (drain and source both on VCTRL) | 1.20 / 1.20 / 0 ; 1.64 / 0.95 | 1.08 / 1.08 / 0 ; 1.52 / 0.88 | 1.29 / 1.29 / 0 ; 1.75 / 1.02 |
| Bank switch (worst when off, band 15) | 1.72 / 1.72 / 1.05 ; 1.30 / 1.72 | 1.60 / 1.60 / 0.94 ; 1.22 / 1.60 | 1.83 / 1.83 / 1.14 ; 1.35 / 1.82 |
| Buffer input pair | 1.41 / 1.13 / 0.84 ; 1.79 / 1.17 | 1.38 / 0.99 / 0.83 ; 1.66 / 1.09 | 1.48 / 1.24 / 0.86 ; 1.91 / 1.24 |

The kit's limits for the 1.2 V devices (sg13_lv_nmos and sg13_lv_pmos) are:

| Limit | Source |
|---|---|
| 1.6 V for each of Vgs, Vgd, Vgb, Vds, Vdb and Vsb | the safe-operating-area parameters of the kit's PSP model cards for the 1.2 V devices (SG13G2 device library, MOS parameter file); the kit's models run with this check switched off |
| Vgs at most 1.65 V at 125 C | SG13G2 Process Specification, section 2.1 (NMOS) and 2.2 (PMOS), table headings |
| Drain-source breakdown at least 2.0 V (NMOS, 0.13 um) | SG13G2 Process Specification, section 2.1 |

The bank switches exceed both gate limits while off, at tt (1.72 V) and fast (1.83 V), and several devices exceed
the model cards' 1.6 V against the bulk. Every Vds stays within the breakdown. No row holds these figures, and the
oscillator is not mended yet, so the finding stands in `signoff/pending` as device_stress.

## Known weaknesses

- The reach at tt is 1.33 steps against the 1.5 planned.
- Within about 20 ps of zero skew the transistor detector and pump move 0.5 to 0.8 fC per ps, against 0.1 fC/ps
  from Icp, so the loop's small-signal gain near lock is several times the designed one. The bandwidth and phase
  margin rows use Icp.
- The up and down currents taken from the charge of short pulses differ by 9 to 15% at the window's ends, against
  the 4% planned, because cp_amp's 60 uA sink cannot hold the dummy branch after a down pulse. The flat-top
  currents match within 3.5%.
- In a 30-sample run of the vctrl_mon bench at tt, one sample stops with a time step too small at an output flip.
- The tail current's noise is the largest single term of the jitter estimate. Filtering the tail gate would cut it.

## Getting started

You need the tools listed below on PATH and the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`. On a fresh machine:

| Command | What it does |
|---|---|
| `make` | runs the behavioural model from reset at typical from `model/typical.inc` and prints its lock time, band, bandwidth and phase margin (about a minute) |
| `make model-bench CORNER=slow` | runs the model bench at one corner and both references, block runs included (3 to 5 CPU minutes a reference) |
| `make logic` | runs the logic bench with its register and reset tests (about 11 CPU minutes in 4 workers) |
| `make loop` | runs the loop bench at typical and prints its lock, power and agreement rows (about 5 CPU minutes) |
| `make loop-full CORNER=tt` | runs the whole transistor loop for 1.0 us at one corner, outside CI (about 25 CPU minutes) |
| `make model-include` | regenerates `model/typical.inc` from a model bench at tt |
| `make layout` | draws the divider's layout into `build/layout/cml_div2.gds` (seconds) |
| `make layout-plot` | draws the layout and its picture `doc/plots/cml_div2_layout.png` |
| `make test` | runs every unit test, draws the layout, then runs the divider's sign-off `signoff run signoff/cmldiv.toml` and the whole sign-off `signoff run signoff/txpll.toml`, then prints `signoff/pending` |
| `make plots` | makes the tuning, lock, model lock and phase noise plots in `doc/plots/` from fresh runs |

`.ci/run` installs the Python packages (pytest, NumPy, SciPy, Matplotlib) and the Debian packages it needs, checks
that ngspice, OpenVAF, Verilator, Icarus Verilog, KLayout, Magic, Netgen and signoff are on PATH, and then calls
`make test`.

## Sign-off

`signoff` is a tool the project needs: it runs the benches at the typical, slow and fast corners, with a 30-sample
mismatch run for the static phase error, and holds each figure to the specification's locked limits in
`signoff/txpll.limits.toml`. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`, which lists every row not met yet and every part not built
yet, with its reason. `signoff/cmldiv.toml` signs off the drawn divider on its own, with its locked row in
`signoff/cmldiv.limits.toml`.

The sign-offs also plant five faults, each in a copy of the project, and each must fail its row or check. All
five were caught in the clean-clone CI run.

| Fault | Slip | Row that must fail |
|---|---|---|
| `tests/faults/fault_pump_mirror.patch` | the pump's reference device drawn two units wide, so Icp is about half (bandwidth 1.92 to 2.32 MHz) | loop_bandwidth (model) |
| `tests/faults/fault_pump_reference.patch` | the bias block's supply reference resistor drawn at half the filter's strip width, so every bias output loses half its supply share; Kvco rises as Icp falls, so the bandwidth alone stays inside its row, but the starved extracted divider gives no FB at slow and the model bench there gives no figure | loop_bandwidth (model) |
| `tests/faults/fault_divider_tap.patch` | the last TSPC stage clocked from the wrong tap, so FB is the oscillator divided by 16 | lock_typical (loop) |
| `tests/faults/fault_logic_phase_window.patch` | the pulse-width check ANDs up and dn, so LOCK no longer needs the phase condition | logic_bench (logic) |
| `tests/faults/fault_layout_cross_via.patch` | the layout script leaves out the via stack from a cross pair's upper gate strap to its output column, so the gates of xmxp and xsxp float on a strap of their own | lvs of `signoff/cmldiv.toml` |

The benches are:

| Bench | What it contains | Figures |
|---|---|---|
| div (`benches/div.sp`, in `signoff/cmldiv.toml`) | cml_div2 driven by vco_buf from a sine source at the tank's swing, loaded by cml2cmos, biased by the bias block, 2 to 12 GHz | fmax_ghz, fmin_ghz, power_mw |
| vco (`benches/vco.sp`) | vco_core with its coils, vco_buf, cml_div2 as the divider load, 100 fF a side of output load, bias; every band at five control voltages | fmin_ghz, fmax_ghz, overlap_pct, reach_steps, kvco_mhz_per_v, vctrl_load_ff, stress_*_v |
| pump (`benches/pump.sp`) | pfd, cp, cp_amp, lpf and bias, clocks through inverters | spe_ps (worst of 0.3 V, vdd/2, vdd - 0.3 V), overlap_ps, mismatch_pct |
| vctrl_mon (`benches/vctrl_mon.sp`) | vctrl_mon with VCTRL ramped over the window and back through 18 kohm and the filter's MIM capacitor, outputs into the logic's synchroniser flip-flops; no row uses it, so the sign-off does not run it | vhigh_v, vlow_v, hysteresis, supply and VCTRL loading |
| model (`model/loop.py model`) | block runs at the corner, the behavioural model from reset to lock, the temperature drift, and the noise budget at tt | bw_mhz, pm_deg, lock_us, spur_dbc, jitter_ps, track_margin_mv and the fitted values |
| logic (`model/logic_bench.py`) | the RTL in d_cosim around the typical model, 21 cases, and the Icarus register and reset tests | failures, reset_unknowns |
| loop (`model/loop.py loop`) | block runs, ten cycles of the whole transistor loop, the 0.5 us settling run with the fitted oscillator and dividers, and the model's run of the same step | lock_error_ps, power_mw, agreement_pct, division, count_errors, correction_pct, early_difference_pct, CPU times |

The vctrl_mon thresholds, from `signoff sim signoff/txpll.toml vctrl_mon` at each corner (schematic), are VMID
+92.7 / -93.3 mV at tt, +87.4 / -88.0 mV at slow and +97.1 / -97.4 mV at fast, with 5 to 6.5 mV of hysteresis,
3.2 uA of supply at tt and 6.6 fF and 1.5 pA on VCTRL.

## Tools

ngspice 45 with its XSPICE code models and vlnggen, OpenVAF, Verilator, Icarus Verilog, KLayout with the kit's
PCells (the layout, and the kit's DRC deck), Magic and Netgen (extraction and LVS, run by signoff), Python 3 with
NumPy, SciPy, Matplotlib and pytest, GNU make, patch, and signoff. The kit's ngspice models are loaded from
`$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice`. vlnggen's shim frees the Verilator context after setup, so the logic's
build forces in a small header that keeps it, and builds with `--x-initial-edge` so that the logic resets at t = 0.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level |
| benches/ | ngspice decks of the vco, pump, vctrl_mon and div benches, and the vco bench's post script |
| layout/ | the divider's layout script and its plot script |
| rtl/ | the control logic, one module a file |
| tb/ | the Icarus register and reset tests and an RTL testbench of the logic |
| model/ | the loop and model benches, the model deck and its Verilog-A oscillator, the logic bench and its d_cosim wrapper, the noise budget, block measurements, measurement code and plots |
| tests/ | unit tests, and in tests/faults/ the planted faults |
| signoff/ | the two sign-off configurations, their locked limits and the pending list |
| doc/ | design review, design failures and plots |
