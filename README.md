# txpll

txpll is a 7.2 to 7.5 GHz integer-N LC clock synthesiser on IHP SG13G2, the transmit clock of a serial link
transceiver. A 225 to 234.375 MHz reference is multiplied by a fixed 32. The oscillator is a capacitively
cross-coupled NMOS LC pair with a tail coil, tuned by MOS varactors and a 4-bit switched capacitor bank, so the
varactor only has to cover about three band steps and the oscillator gain stays near 400 MHz/V. The supply is
1.2 V ±5% and the junction runs from -40 to 125 C.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, one block a file in `cells/`. The top
level `cells/txpll.spice` wires them and carries estimated wire loads. It is split into the oscillator
(`txpll_vco`), the feedback divider (`txpll_div`) and the reference path with detector, pump, filter and bias
(`txpll_pump`).

```
REF ─ ref_buf ─┬──────────────────── pfd ── cp ──┬── VCTRL ── vco_core ═ coil (tank) ─ vco_buf ═╤═ CKP/CKN
               │                      ▲      ▲   lpf           ▲ B[3:0]   coil (tail)           │
               │                      │   cp_amp (dummy)       │                                │
               │                     FB ── tspc_div2 x4 ── cml2cmos ── cml_div2 ════════════════╛
               └─ REFCK                 (234 MHz)        (3.75 GHz CMOS)  (3.75 GHz CML)
bias (beta multiplier and VDD/R reference) feeds vco_core, vco_buf, cml_div2, cml2cmos, cp_amp and the pump.
```

## Results

Figures come from the schematic (no block is drawn yet). Unless a row says otherwise, they were made by
`signoff run signoff/txpll.toml`, the whole sign-off, run by `.ci/run` in a clean clone on 8 cores, which ended
SIGNOFF OPEN. Each row names its bench, and each loop figure its run. The loop runs at 234.375 MHz.

| Row or figure | Limit | tt | slow | fast | Bench, run |
|---|---|---|---|---|---|
| range_low, lowest frequency of band 0 (GHz) | at most 7.2 | 6.652 | 6.395 | 6.872 | vco |
| range_high, highest frequency of band 15 (GHz) | at least 7.5 | 8.110 | 7.914 | 8.295 | vco |
| band_overlap, least overlap of adjacent bands (% of a step) | at least 20 | 166 | 155 | 177 | vco |
| reach_steps, least reach from VMID to a window edge (steps) | plan: 1.5 tt, 1.2 slow | 1.33 | 1.23 | 1.33 | vco |
| kvco_mhz_per_v, band nearest 7.35 GHz at VMID | plan: 370 to 420 | 419 | 523 | 368 | vco |
| vctrl_load, varactors on VCTRL at 0.3 V / vdd - 0.3 V (fF) | | 436 / 236 | 433 / 193 | 443 / 277 | vco |
| Oscillator core plus buffer power (mW) | | 13.7 | 11.2 | 16.5 | vco |
| static_phase_error_corners, spe_ps (ps) | at most 25 | 7.03 | 8.78 | 8.61 | pump |
| static_phase_error, worst of 30 mismatch samples (ps) | at most 25 | 15.33 | | | pump |
| PFD overlap pulse (ps) | plan: at most 250 at slow | 127 | 176 | 93 | pump |
| Up/down mismatch over the window (%) | plan: at most 4 | 1.30 | 2.25 | 1.61 | pump |
| lock_typical and lock_corners, lock_error_ps (ps) | at most 25 | 1.84 | 5.83 | 1.68 | loop, settling run |
| power, supply power over the ten cycles (mW) | at most 36 at tt | 18.1 | 14.6 | 22.4 | loop, transistor run |
| FB periods of exactly 32 oscillator cycles | bench: every one | 10 of 10 | 10 of 10 | 10 of 10 | loop, transistor run |
| Phase step, and its share removed in ten cycles (ps, %) | | -434, 75 | -439, 82 | -429, 69 | loop, transistor run |
| Settling run against the transistor run, ten cycles (% of the step) | bench: at most 20 | 5.8 | 5.5 | 5.1 | loop, both runs |
| Band, lock VCTRL, fitted Kvco, varactor load at the lock point | | 10, 0.644 V, 413 MHz/V, 287 fF | 12, 0.646 V, 476 MHz/V, 263 fF | 8, 0.595 V, 347 MHz/V, 349 fF | loop, block runs |
| CPU time of the settling run and of the transistor run (s) | | 106, 73 | 104, 76 | 108, 70 | loop |
| Wall time of the loop bench, one thread (s) | | 232 | 230 | 233 | loop |
| lock_error_ps of the whole transistor loop, 1.0 us (ps) | | 3.32 | 6.89 | 1.99 | `make loop-full`, outside CI |
| Power of the whole transistor loop, last 50 cycles (mW) | | 18.2 | 14.8 | 22.5 | `make loop-full`, outside CI |
| CPU time of the whole transistor loop, 1.0 us (s) | | 1370 | 1349 | 1445 | `make loop-full`, outside CI |

The rows of the behavioural model (loop_bandwidth, phase_margin, lock_time, jitter, reference_spur,
temperature_tracking), the model's agreement with the transistors, and the logic's bench, reset test and flow are not
built yet, so they are not measured and stand in `signoff/pending`. The power row covers the analog blocks alone,
because the logic is not built yet.

The whole `.ci/run` took 11 min 35 s of wall time and 40 CPU minutes on 8 cores. The spec check took 404 s, because
signoff starts the three loop runs (about 232 s each) after the vco runs and the 33 pump runs. The faults check then
took 283 s, one more loop run at tt. At five times these times every run would stay within its time-out (a loop
run within 45 minutes, the others within 30), but the whole of CI would take about 58 minutes there, against the
30 minutes aimed at. Listing the loop bench first in `signoff/txpll.toml` did not change the order of the runs.
This stands in `signoff/pending` as ci_time.

The tuning curves at tt are in `doc/plots/tuning_tt.png`. The lock transient at tt is in `doc/plots/lock_tt.png`,
with the settling run and the ten cycles of the transistor run on one time axis. Both plots are made by
`make plots` from schematic runs. In the settling run at tt the -426 ps step settles inside ±25 ps within about
100 ns, with an overshoot of 62 ps.

This first cut has known weaknesses, none of them a locked row:

- The reach at tt is 1.33 steps against the 1.5 planned.
- Kvco is 523 MHz/V at slow, which raises the loop bandwidth there. The model will show by how much.
- In hand transient runs of the oscillator while designing (band 15, VCTRL at vdd - 0.3 V, schematic), the tank
  nodes peak at 1.78 V at tt and 1.90 V at fast on 1.2 V devices. Device stress is not checked.
- In a 30-sample pump run at slow while designing (`signoff sim signoff/txpll.toml pump --corner slow`), one
  sample's up/down mismatch reached 4.4% against the 4% planned. The sign-off draws its samples at tt only.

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
   dummy buffer, filter and bias on transistors. The model's phase is a state, its tuning curve is the parabola
   through the band's three points moved through the start point, and its load, FB edge and division are those
   measured at that corner. It runs the same step for 1.0 us at 200 steps a reference cycle. The lock error is
   the largest |REF - FB| over the last 50 reference cycles.

The lock figure is withheld, and the lock rows fail, when the transistor divider does not hold one ratio, when the
transistor run corrects the step with the wrong sign, or when the settling run leaves the transistor run by more than
20% of the step over the ten cycles. Because the division is measured, a divider that does not divide by 32 also
keeps the settling run from locking. The model's tuning gain is read within 14 ns of start-up, while the varactor
bias still drifts. The notes in `cells/vco_core.spice` put such a reading about 6% below the gain that the loop sees,
and this is part of the difference of the two runs.

`make loop-full CORNER=slow` runs the whole transistor loop for 1.0 us at one corner outside CI. It takes about
25 CPU minutes here. Its lock error reads 0.3 to 1.5 ps above the settling run's at the three corners, and its power
within 0.9% of the transistor run's. The results table gives both.

## Getting started

You need the tools listed below on PATH and the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`. On a fresh machine:

| Command | What it does |
|---|---|
| `make` | runs the loop bench at typical and prints its lock and power rows (about 4 CPU minutes) |
| `make loop-full CORNER=tt` | runs the whole transistor loop for 1.0 us at one corner, outside CI (about 25 CPU minutes) |
| `make test` | runs every unit test, then the whole sign-off `signoff run signoff/txpll.toml`, then prints `signoff/pending` |
| `make plots` | makes `doc/plots/tuning_tt.png` and `doc/plots/lock_tt.png` from fresh runs |

`.ci/run` installs the Python packages (pytest, NumPy, SciPy, Matplotlib) and the Debian packages it needs, and
then calls `make test`.

## Sign-off

`signoff` is a tool the project needs: it runs the benches at the typical, slow and fast corners, with a 30-sample
mismatch run for the static phase error, and holds each figure to the specification's locked limits in
`signoff/txpll.limits.toml`. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`, which lists every row not met yet and every part not built
yet, with its reason. `signoff/cmldiv.limits.toml` holds the drawn divider's locked row, which waits for its layout
and its own configuration.

The sign-off also plants one fault in a copy of the project, `tests/faults/fault_divider_tap.patch`, which clocks
the last divider stage from the wrong tap so that FB is the oscillator divided by 16. The lock rows must fail with
it.

The benches are:

| Bench | What it contains | Figures |
|---|---|---|
| vco (`benches/vco.sp`) | vco_core with its coils, vco_buf, cml_div2 as the divider load, 100 fF a side of output load, bias; every band at five control voltages | fmin_ghz, fmax_ghz, overlap_pct, reach_steps, kvco_mhz_per_v, vctrl_load_ff |
| pump (`benches/pump.sp`) | pfd, cp, cp_amp, lpf and bias, clocks through inverters | spe_ps (worst of 0.3 V, vdd/2, vdd - 0.3 V), overlap_ps, mismatch_pct |
| loop (`model/loop.py loop`) | block runs, ten cycles of the whole transistor loop, and the 1.0 us settling run with the fitted oscillator and dividers | lock_error_ps, power_mw, division, count_errors, correction_pct, early_difference_pct, band, vctrl_v, kvco_mhz_per_v, vctrl_load_ff, CPU times |

## Tools

ngspice 45, OpenVAF, Python 3 with NumPy, SciPy, Matplotlib and pytest, GNU make, patch, and signoff. The kit's
ngspice models are loaded from `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice`.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level |
| benches/ | ngspice decks of the vco and pump benches, and the vco bench's post script |
| model/ | the loop bench, the Verilog-A oscillator and divider, block measurements, measurement code and plots |
| tests/ | unit tests of the measurement code, and in tests/cases/ the planted fault |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures and plots |
