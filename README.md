# txpll

txpll is a 7.2 to 7.5 GHz integer-N LC clock synthesiser on IHP SG13G2, the transmit clock of a serial link
transceiver. A 225 to 234.375 MHz reference is multiplied by a fixed 32. The oscillator is a capacitively
cross-coupled NMOS LC pair with a tail coil, tuned by MOS varactors and a 4-bit switched capacitor bank, so the
varactor only has to cover about three band steps and the oscillator gain stays near 400 MHz/V. The supply is
1.2 V ±5% and the junction runs from -40 to 125 C.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, one block a file in `cells/`. The top
level `cells/txpll.spice` wires them and carries estimated wire loads.

```
REF ─ ref_buf ─┬──────────────────── pfd ── cp ──┬── VCTRL ── vco_core ═ coil (tank) ─ vco_buf ═╤═ CKP/CKN
               │                      ▲      ▲   lpf           ▲ B[3:0]   coil (tail)           │
               │                      │   cp_amp (dummy)       │                                │
               │                     FB ── tspc_div2 x4 ── cml2cmos ── cml_div2 ════════════════╛
               └─ REFCK                 (234 MHz)        (3.75 GHz CMOS)  (3.75 GHz CML)
bias (beta multiplier and VDD/R reference) feeds vco_core, vco_buf, cml_div2, cml2cmos, cp_amp and the pump.
```

## Results

Figures come from the schematic (no block is drawn yet). They were made by `signoff run signoff/txpll.toml`, the
whole sign-off, run by `.ci/run` in a clean clone on 8 cores, which ended SIGNOFF OPEN. Each row names its
bench. The transistor loop runs at 234.375 MHz.

| Row or figure | Limit | tt | slow | fast | Bench |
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
| lock_typical and lock_corners, lock_error_ps (ps) | at most 25 | 3.32 | 6.89 | 1.99 | loop |
| power, supply power in lock (mW) | at most 36 at tt | 18.2 | 14.8 | 22.5 | loop |
| Band and VCTRL of the transistor loop | | 10, 0.644 V | 12, 0.646 V | 8, 0.595 V | loop |
| CPU time of the 1.0 us transistor run (s) | | 544 | 571 | 568 | loop |
| Wall time of the whole loop bench, one thread (s) | | 575 | 600 | 598 | loop |

The rows of the behavioural model (loop_bandwidth, phase_margin, lock_time, jitter, reference_spur), the model's
agreement with the transistors, and the logic's bench, reset test and flow are not built yet, so they are not
measured and stand in `signoff/pending`. No corner's transistor loop takes more than 30 minutes: each one is a
single 1.0 us run of about 9.5 CPU minutes, and the whole loop bench takes about 10 minutes. The whole spec
check took 695 s of wall time on 8 cores.

The tuning curves and the lock transient at tt are in `doc/plots/tuning_tt.png` and `doc/plots/lock_tt.png`,
made by `make plots` from schematic runs. In the lock transient the -434 ps step settles inside ±25 ps within
about 250 ns, with an overshoot of 74 ps.

This first cut has known weaknesses, none of them a locked row:

- The reach at tt is 1.33 steps against the 1.5 planned.
- Kvco is 523 MHz/V at slow, which raises the loop bandwidth there. The model will show by how much.
- In hand transient runs of the oscillator while designing (band 15, VCTRL at vdd - 0.3 V, schematic), the tank
  nodes peak at 1.78 V at tt and 1.90 V at fast on 1.2 V devices. Device stress is not checked.
- In a 30-sample pump run at slow while designing (`signoff sim signoff/txpll.toml pump --corner slow`), one
  sample's up/down mismatch reached 4.4% against the 4% planned. The sign-off draws its samples at tt only.

## Getting started

You need the tools listed below on PATH and the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`. On a fresh machine:

| Command | What it does |
|---|---|
| `make` | runs the closed transistor loop at typical and prints its lock figures (about 10 CPU minutes) |
| `make test` | runs every unit test, then the whole sign-off `signoff run signoff/txpll.toml`, then prints `signoff/pending` |
| `make plots` | makes `doc/plots/tuning_tt.png` and `doc/plots/lock_tt.png` from fresh runs |

`.ci/run` installs the Python packages (pytest, NumPy, SciPy, Matplotlib) and the Debian packages it needs, and
then calls `make test`.

## Sign-off

`signoff` is a tool the project needs: it runs the benches at the typical, slow and fast corners, with a 30-sample
mismatch run for the static phase error, and holds each figure to the specification's locked limits in
`signoff/txpll.limits.toml`. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`, which lists every row not met yet and every part not built
yet, with its reason.

The benches are:

| Bench | What it contains | Figures |
|---|---|---|
| vco (`benches/vco.sp`) | vco_core with its coils, vco_buf, cml_div2 as the divider load, 100 fF a side of output load, bias; every band at five control voltages | fmin_ghz, fmax_ghz, overlap_pct, reach_steps, kvco_mhz_per_v, vctrl_load_ff |
| pump (`benches/pump.sp`) | pfd, cp, cp_amp, lpf and bias, clocks through inverters | spe_ps (worst of 0.3 V, vdd/2, vdd - 0.3 V), overlap_ps, mismatch_pct |
| loop (`model/loop.py loop`) | finds the band and VCTRL that lock at 32 times the reference, then runs the whole transistor loop for 1.0 us from a 10% phase step | lock_error_ps, power_mw, band, vctrl_v, cpu_s |

## Tools

ngspice 45, Python 3 with NumPy, SciPy, Matplotlib and pytest, GNU make, and signoff. The kit's ngspice models
are loaded from `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice`.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level |
| benches/ | ngspice decks of the vco and pump benches, and the vco bench's post script |
| model/ | the loop bench, block measurements, measurement code and plots |
| tests/ | unit tests of the measurement code |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures and plots |
