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
whole sign-off, in a clean clone on 8 cores; each row names its bench. The transistor loop runs at 234.375 MHz.

RESULTS_TABLE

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
