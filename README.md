# txpll

txpll is a 7.2 to 7.5 GHz integer-N LC clock synthesiser on IHP SG13G2, the transmit clock of a serial link
transceiver. A 225 to 234.375 MHz reference is multiplied by a fixed 32. The oscillator is a capacitively
cross-coupled NMOS LC pair with a tail coil, tuned by PMOS varactors in their own n-well and a 4-bit switched
capacitor bank, so the varactors only have to cover about three band steps and the oscillator gain stays near
400 MHz/V. The supply is 1.2 V ±5% and the junction runs from -40 to 125 C. The IP is brought up through a small
register block by the control logic, which searches the band, detects lock and loss of lock, and centres VCTRL.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, one block a file in `cells/`. The top
level `cells/txpll.spice` wires them and carries estimated wire loads. The CML divider, `cml_div2`, is also drawn
by the script `layout/cml_div2.py`, and every bench simulates its extracted layout. The top level is split into the
oscillator (`txpll_vco`), the feedback divider (`txpll_div`) and the reference path with detector, pump, filter,
bias, UP and DN buffers and the VCTRL monitor (`txpll_pump`). The control logic is synthesisable SystemVerilog in
`rtl/`, routed by the kit's OpenROAD flow in `flow/`. The behavioural loop model, fitted to the transistor blocks at
each corner, is the ngspice deck `model/txpll_model.sp`, and `bringup/` holds a C++ host program that brings the IP
up through its registers inside that model.

The user documents in `doc/` are the txpll datasheet (ports, operating conditions, every row at every corner) and
the txpll register map (registers, bring-up sequence, ICP codes). The Bring-up document describes the bring-up
program, the Crossing corners document the runs at corners that cross the specification's, and the Reference sweep
document the model over 16 references.

```
REF ─ ref_buf ─┬──────────────── pfd ── cp ──┬── VCTRL ── vco_core ═ coil (tank) ─ vco_buf ═╤═ CKP/CKN
               │                  ▲ │    ▲   lpf            ▲ B[3:0]   coil (tail)          │
               │                  │ │ cp_amp (dummy)        │                               │
               │                 FB │  ── tspc_div2 x4 ── cml2cmos ── cml_div2 ══════════════╛
               │                    └─ phase_buf ── UPO, DNO        vctrl_mon ── VHIGH, VLOW
               └─ REFCK ──► txpll_ctrl (REFCK/2): sequencer, band search, lock detect, registers
                               EN, B[3:0], ICP1, ICP0, FORCE ◄──┘  host bus, CTRL_CLK, LOCK
bias (beta multiplier and VDD/R reference) feeds vco_core, vco_buf, cml_div2, cml2cmos, cp_amp and the pump.
```

The ports of `txpll` are REF, EN, B3 to B0, ICP1, ICP0 and FORCE in, CKP and CKN (the output clock), REFCK and
FBCK (to the logic), UPO and DNO (the detector's pulses, buffered for the logic's phase check), VHIGH and VLOW (the
monitor's flags), and VDD and VSS. The datasheet gives each port and those of `txpll_ctrl`.

## Results

Each row names its bench, the run that made it and whether its figure comes from the schematic or from the
behavioural model fitted to the schematic blocks. The divider cml_div2 is the one drawn block, and every bench of
`signoff/txpll.toml` simulates its extracted layout (capacitance only) beside the schematics of the other blocks, so
"schematic" below means the schematic with the extracted divider. The pump, spe, model, noise, loop and pump_start figures
come from the clean-clone `.ci/run` of commit 3e43ea2 (Run times), whose cells and model are those of the present
design; the vco figures from the clean-clone `.ci/run` of commit be05890, whose oscillator cells are unchanged since,
and the run of 3e43ea2 printed the same vco figures. The pump's start-up diode of commit a071525 moved no figure of
the pump, model and noise benches against `signoff sim signoff/txpll.toml BENCH --corner tt,slow,fast` at commit
ce50350 but the reference spur at slow and 234.375 MHz (-67.93 against -67.92 dBc). In the loop bench the lock
error at fast moved from 8.190 to 8.102 ps and the model's step overshoot from 16.4 to 16.5% at tt and from 18.9 to
18.5% at slow. The new device takes mismatch draws of its own, which changes the draws of the devices after it,
so the 30 samples of each corner are a new set. With the same device left unconnected on the cells of commit
479ce92, the 30 samples at tt read the same 2.88 to 10.35 ps as the present design (`signoff sim signoff/txpll.toml
spe --corner tt --samples 30`, schematic). The transistor loop runs at 234.375 MHz. Jitter and spur are estimates.
The datasheet, section Results, gives every row
with its limit and run in one table. Rows not met stand in `signoff/pending`: device_soa and supply_pushing (the
vco bench does not measure them yet).

### Transistor benches (schematic, extracted divider)

| Row or figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| range_low, lowest frequency of band 0 (GHz) | at most 7.2 | 6.815 | 6.578 | 7.021 | vco |
| range_high, highest frequency of band 15 (GHz) | at least 7.5 | 8.012 | 7.816 | 8.180 | vco |
| band_overlap, least overlap of adjacent bands (% of a step) | at least 20 | 225 | 183 | 278 | vco |
| device_stress, stress_oxide_v (V) | at most 1.65 | 1.469 | 1.271 | 1.577 | vco |
| device_soa, largest Vds, Vdb or Vsb (V) | at most 1.6 | not measured | not measured | not measured | vco |
| supply_pushing, at fixed VCTRL (MHz/V) | -50 to 50 | not measured | not measured | not measured | vco |
| reach_steps, least reach from VMID to a window edge (steps) | plan: 1.5 tt, 1.2 slow | 1.58 | 1.32 | 1.71 | vco |
| kvco_mhz_per_v, band nearest 7.35 GHz at VMID | plan: 370 to 420 | 395 (band 8) | 471 (band 11) | 348 (band 5) | vco |
| Oscillator core and buffer power (mW) | | 6.38, 5.59 | 5.09, 4.05 | 7.39, 7.19 | vco |
| detector_gain, gain_ratio at 0.3 V, VMID and VDD - 0.3 V | 0.8 to 1.25 | 1.148 to 1.166 | 1.115 to 1.129 | 1.214 to 1.225 | pump |
| static_phase_error_corners, spe_ps (ps) | at most 25 | 4.11 | 7.42 | 6.94 | pump |
| static_phase_error, worst of 30 mismatch samples at tt (ps) | at most 25 | 10.35 (sample 26; next 10.07) | | | spe |
| static_phase_error_slow, worst of 30 mismatch samples at slow (ps) | at most 25 | | 16.59 (sample 26; next 14.32) | | spe |
| Worst of 30 mismatch samples at fast, outside CI (ps) | | | | 16.93 (sample 10015; next 11.86) | spe, `make spe-samples CORNER=fast` at commit 3e43ea2 |
| PFD overlap pulse (ps) | plan: at most 250 at slow | 165 | 230 | 121 | pump |
| Up and down current mismatch on the flat tops of 1.2 ns pulses, worst of 0.3 V, VMID and VDD - 0.3 V (%) | plan: 4 | 2.34 | 3.70 | 2.20 | pump |
| lock_typical and lock_corners, lock_error_ps (ps) | at most 25 | 4.973 | 8.246 | 8.102 | loop, settling run |
| model_agreement, phase-step response (% of the step) | at most 20 | 6.7 | 8.0 | 3.9 | loop, model against both runs |
| power, supply power over the ten cycles (mW) | at most 36 at tt | 16.38 | 12.75 | 20.62 | loop, transistor run |
| FB periods of exactly 32 oscillator cycles | bench: every one | 10 of 10 | 10 of 10 | 10 of 10 | loop, transistor run |
| Phase step, and its share removed in ten cycles (ps, %) | | -427, 50.5 | -427, 42.6 | -427, 42.3 | loop, transistor run |
| Settling run against the transistor run, ten cycles (% of the step) | bench: at most 20 | 5.4 | 4.8 | 3.8 | loop, both runs |
| Slope at the lock point over the long-pulse current | | 1.202 | 1.181 | 1.284 | loop |
| Switch-node share a join (fF), the dummy node's natural frequency (MHz) and damping, at the lock point | | 107.9, 57.5, 0.91 | 103.5, 40.2, 1.02 | 109.4, 76.8, 0.71 | loop |
| Model overshoot after a 10 ps step, and its own sampled loop's (%) | | 16.5, 15.6 | 18.5, 15.4 | 17.9, 17.9 | loop, model step and equations |
| Bandwidth and margin of the transistors' sampled loop, with the divider's and pump's delay and the switch-node sharing (MHz, deg) | | 3.35, 60.8 | 3.41, 58.7 | 3.23, 60.7 | loop |
| The same without sampling, delay or sharing, the continuous loop (MHz, deg) | | 3.62, 63.4 | 3.72, 62.3 | 3.46, 62.5 | loop |

The power row covers the analog blocks alone. The logic's flow estimates 2.34 mW more (see Logic flow), 18.7 mW in
all at tt. Each cycle the pump's switches join its current sources' drains, which rest on the dummy node while the
switches are off, to VCTRL; the loop bench measures that capacitance and the dummy node's step response with VCTRL
held, and both enter the model's pump and the sampled loop gain. The model's overshoot is taken from its 10 ps step
run less the same run without the step, both from the model's own lock, so that what the model still settles is
left out; it reads 0.0 to 3.1 points above its own sampled loop gain with the model's charge delay, the most at
slow.

The tuning curves at tt and the loop bench's step at tt, from `python3 model/plots.py --reuse` on the loop bench's
run at commit ce50350 (the tuning sweep runs the vco decks on that run's header and cells):

![Tuning curves of the 16 bands at tt](doc/plots/tuning_tt.png)

![Loop bench at tt: transistor run and settling run after the step](doc/plots/lock_tt.png)

The whole transistor loop for 1.0 us, against the model run from the same band, VCTRL and step over every cycle
(`make loop-full CORNER=C` at commit ce50350, outside CI, schematic):

| | tt | slow | fast |
|---|---|---|---|
| Phase step (ps) | -435.9 | -177.5 | -427.9 |
| Cycles compared | 233 | 232 | 234 |
| Model's agreement, largest difference as a share of the step (%) | 11.6 | 23.1 | 9.5 |
| Lock error over the last 50 cycles, transistors (ps) | 13.61 | 9.05 | 11.15 |
| Lock error over the last 50 cycles, model (ps) | 3.33 | 5.07 | 4.11 |
| Power over the last 50 cycles (mW) | 16.37 | 12.79 | 20.63 |
| CPU of the transistor run (s) | 2,418 | 2,352 | 2,558 |

On the pump amplifier and filter before commits 6894fa5 and ce50350, with a model whose pump had no switch-node
sharing, the same runs read 15.0, 37.6 and 9.3% (commit ee374e3). At slow the closed loop's first FB edge comes
later than in the open-loop start run, so the step is -178 ps rather than a tenth of a period, and 23.1% of it is
41 ps. There the transistor loop first moves 9 ps the wrong way over two cycles, and then corrects more slowly than the
model. The run starts the oscillator from a kick, and its amplitude settles over about 120 ns at slow (start-up
bench), which may account for the first cycles; no run has separated it. At every corner the transistor loop
settles 4.0 to 10.3 ps further from zero than the model. Both stand in `signoff/pending` as loop_full_agreement, to
be mended in the model.

### Behavioural model (fitted to the schematic blocks and the extracted divider at each corner)

Every figure below comes from the model bench, `python3 model/loop.py model`, at the corner and reference named,
except jitter, which comes from the noise bench, `python3 model/noise.py bench`, at tt. Bandwidth and margin come
from the sampled loop gain with the divider's and the pump's measured delays (loop delay row below), the pump's
long-pulse current times the slope ratio measured at the lock point, the pump side's and varactors' load in C2, and
the switch-node sharing with the dummy node's response measured at the lock point.

| Row | Limit | tt 225 | tt 234.375 | slow 225 | slow 234.375 | fast 225 | fast 234.375 |
|---|---|---|---|---|---|---|---|
| loop_bandwidth, sampled loop's unity gain (MHz) | 2.5 to 5 | 3.047 | 3.511 | 3.308 | 3.599 | 3.041 | 3.585 |
| phase_margin, sampled loop (deg) | at least 55 | 61.01 | 60.54 | 59.12 | 57.98 | 60.70 | 60.67 |
| The continuous loop's margin, no sampling, delay or sharing (deg) | | 63.37 | 63.10 | 62.54 | 61.57 | 62.56 | 62.65 |
| Loop delay, divider and pump (ps) | | 824 | 822 | 1,075 | 1,072 | 651 | 647 |
| Switch-node share a join (fF), the dummy node's natural frequency (MHz) and damping | | 110, 58, 0.90 | 107, 57, 0.91 | 104, 40, 1.02 | 104, 40, 1.02 | 119, 77, 0.72 | 122, 76, 0.73 |
| lock_time, reset to lock (us) | at most 20 | 14.10 | 13.26 | 15.24 | 12.99 | 13.82 | 12.99 |
| reference_spur, estimate (dBc) | at most -40 (stretch -45) | -76.06 | -72.88 | -68.79 | -67.93 | -82.66 | -78.58 |
| jitter, 10 kHz to 100 MHz, estimate (ps rms) | at most 1.5 at tt (stretch 1.2) | 0.533 | 0.812 | | | | |
| temperature_tracking, signed margin (mV) | at least 0 | 247.9 | 208.4 | 210.8 | 220.4 | 253.5 | 184.8 |
| Slope at the lock point over the long-pulse current | | 1.198 | 1.202 | 1.181 | 1.182 | 1.285 | 1.280 |
| Band, Kvco at the lock point (MHz/V), Icp (uA) | | 6, 364, 100 | 10, 426, 100 | 9, 438, 85 | 13, 483, 85 | 2, 318, 118 | 7, 386, 118 |
| C2 in total, with the varactors' and pump side's load (fF) | | 871 | 843 | 887 | 890 | 858 | 836 |
| Phase window of the corner's Liberty, shortest to longest (ps) | | 345 to 423 | | 538 to 664 | | 240 to 291 | |

The bandwidth and margin of every ICP code are in the register map, section ICP codes: codes 1 and 2 keep both rows
at every corner and reference, code 0 keeps them at 234.375 MHz and at slow, and code 3 at tt and at fast and
225 MHz. The drift runs give the coils
the far temperature's Q. The lock times use the corner's phase window. With the slow window the logic bench's
held_0.05_slow_window case never sets LOCK, and held_0.05_locked_slow_window, locked first, loses LOCK before its
deadline (logic bench, Control logic below).

### Control logic

| Row | Limit | Result | Bench |
|---|---|---|---|
| logic_bench, failed cases of 26 (25 around the model, one register test) | 0 | 0 | logic |
| logic_reset, outputs unknown after reset in Icarus | 0 | 0 | logic |
| logic_route, router and DRC violations | 0 | 0 | flow |
| logic_setup_slow, logic_hold_slow (ns, 5% derate) | at least 0 | 0.3897, 0.2728 | flow |
| logic_setup_fast, logic_hold_fast (ns, 5% derate) | at least 0 | 1.5594, 0.127 | flow |

### Drawn divider

The extracted figures come from `signoff run signoff/cmldiv.toml` in the same clean-clone CI run, which ended
SIGNOFF PASS. A figure of 12 GHz or 2 GHz is the end of the bench's sweep, where the divider still divided.

| Row or figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| divider_range, fmax_ghz, highest input divided by exactly 2 (GHz) | at least 8.8 | 12 | 9.625 | 12 |
| fmin_ghz, lowest input divided by exactly 2 (GHz) | | 3.25 | 5.19 | 2 |
| power_mw, divider supply at 7.35 GHz (mW) | budget 4 | 2.44 | 1.90 | 3.14 |
| Area of the layout (um2) | | 1,121 | | |

### Run times

Each run is one thread. CPU is user and system time. The whole clean-clone `.ci/run` of commit b1204b0, pinned to
six cores of this machine with an empty HOME, took 9,702 s of CPU time and 39 min 51 s of wall time and ended green
(exit 0): SIGNOFF PASS for cmldiv, and SIGNOFF OPEN for txpll, with 25 of 27 spec items passed, the two that failed
(device_soa and supply_pushing) in `signoff/pending`, and the faults check catching all three of its faults. Every
figure it printed equals the run named in Results. The clean-clone `.ci/run` of commit a7a291e, on the pump
amplifier and filter before, took 8,856 s of CPU time and 1 h 7 min 21 s pinned to three cores. The same sign-off
of commit af26058 (`pytest`, the layout and both `signoff run` at `-j 3` in a clean clone) took 11,151 s of CPU time
and 1 h 25 min 6 s on the same three cores of the same machine, so the run of b1204b0 takes 87% of it, against the
60% aimed at; it ran on six cores rather than three, so the ratio also holds the machine's different load. The
model bench and the loop bench now also measure the pump's switch-node sharing (about 30 CPU s a run). The table
gives each bench's and fault's runs and CPU s: the model, noise and loop benches' own printed CPU, the logic
bench's CPU of its child processes, and for the decks and the flow the wall time of each run folder, which at one
run a core is close to its CPU time.

| Check | Bench or fault | af26058: runs, CPU s | a7a291e: runs, CPU s | b1204b0: runs, CPU s | 3e43ea2, another machine: runs, CPU s |
|---|---|---|---|---|---|
| unit tests | pytest (439, 492 and 517 tests, wall) | 143 | 92 | 120 | 229 (526 tests) |
| cmldiv spec | div | 3, 374 | 3, 257 | 3, 275 | 3, 456 |
| cmldiv faults | supply-reference fault, div | 3, 597 | 3, 413 | 3, 271 | 3, 477 |
| txpll spec | vco | 3, 1,164 | 3, 857 | 3, 847 | 3, 2,332 |
| | pump | 33, 1,457 (30 mismatch samples at tt and the corners) | 3, 88 | 3, 99 | 3, 260 |
| | spe | none | 60, 826 (30 samples at tt and 30 at slow) | 60, 813 | 60, 2,014 |
| | model | 6, 1,992 (noise budget included) | 6, 1,371 | 6, 1,607 | 6, 4,117 |
| | noise | none | 2, 488 | 2, 513 | 2, 1,381 |
| | loop | 3, 1,284 (wall) | 3, 1,292 | 3, 1,416 | 3, 3,530 |
| | logic | 1, 774 | 1, 908 | 1, 1,070 | 1, 2,551 |
| | flow (wall) | 1, 468 | 1, 487 | 1, 420 | 1, 820 |
| | pump_start (wall) | none | none | none | 4, 73 |
| txpll faults | pump-mirror fault, model (loop_bandwidth) | 6, 1,815 | 6, 1,451 | 6, 1,652 | 6, 3,371 |
| | phase-window fault | logic bench, 772 | `make logic-phase`, Icarus, seconds | the same | the same |
| | divider-tap fault, loop at tt | 1, 730 (wall) | 1, 498 | 1, 534 | 1, 1,093 |
| total | `/usr/bin/time` of the whole run | 11,151 | 8,856 | 9,702 | 23,136 (the shell's `time`) |

The cuts came from the pump bench's zero-charge search by secant steps (33 runs of about 44 s to 3 runs of about
29 s and 60 spe runs of about 14 s), the phase-window fault caught by the Icarus test of the phase condition
instead of the logic bench, and the model bench's shorter drift and lock scan with the noise budget moved to its
own bench at tt. The vco and div benches, whose decks and cells are the same in both runs, took 26 to 31% less
CPU in the run of a7a291e, while the loop and flow took about the same. The run of af26058 shared the machine with
other simulations, so a part of the difference is the machine's load rather than the cuts, and the ratio is
uncertain by some tens of percent. Against 6,000 CPU s and 30 minutes the run stays long: on a 2-core machine the
run of b1204b0 would take at least 81 minutes of the two hours. This stands in `signoff/pending` as ci_time, with its attempts in the
Attempts on open items document, section CI time. Every run stays within its time-out on a machine five times
slower: 80 minutes for a vco run (about 5 minutes here), 100 for a model run (about 5), 60 for a noise run (about
5), 90 for a loop run (about 9), 60 for the logic bench (about 7 of wall time) and 90 for the flow (about 8); the
pump and spe decks take under a minute.

The clean-clone `.ci/run` of commit 3e43ea2, with the pump's start-up diode and the pump_start bench, ran on all
eight cores of another machine of the same kind with an empty HOME. It took 23,136 s of CPU time and 1 h 19 min 28 s
of wall time and ended green (exit 0): SIGNOFF PASS for cmldiv, and SIGNOFF OPEN for txpll, with 27 of 29 spec items
passed, the two that failed (device_soa and supply_pushing) in `signoff/pending`, and the faults check catching all
three of its faults. The same decks took 1.7 to 2.8 times the CPU of the run of b1204b0 there (the vco bench 2,332
against 847 s on the same cells), so the machines differ and its total is not compared with the others. The
pump_start bench adds four runs and 73 s, 0.3% of that run. On that machine the longest single runs took, in wall
time, 21.6 minutes (a loop run), 13.7 (the flow), 13.3 (a noise run), 13.2 (a vco run), 12.8 (a model run) and 12.5
(the logic bench), so on a machine five times slower than that one the loop, noise and logic runs would reach their
time-outs of 90, 60 and 60 minutes. This stands in `signoff/pending` under ci_time.

## The loop bench

The whole transistor loop for 1.0 us took 1,349 to 1,445 CPU s on this machine, in the loop bench's runs before
commit 3bc3e95 replaced that run, 544 CPU s at tt in another machine's run of the same deck, and 2,189 to 2,419 CPU s
in `make loop-full` at commit ee374e3 and 2,352 to 2,558 CPU s at commit ce50350, three runs beside other work on
8 cores. A machine five
times slower would run past 30 minutes a corner. The loop bench therefore runs two runs in its place, as the
specification allows, and both must agree before the lock rows get a figure.

1. Block runs on transistors at the corner find the band nearest 32 times the reference at VMID, its frequency at
   0.3 V, VMID and vdd - 0.3 V, and the lock VCTRL. An open-loop start run at the lock point gives the frequency
   there and FB's rise time, and a ramp run gives the varactors' load on VCTRL.
2. A short run of the whole transistor loop, with the reference held low, finds the closed loop's first FB edge.
   While the oscillator starts, VCTRL floats on the filter, and at slow the CML divider's first edge came two
   oscillator cycles later than in the open-loop run, which holds VCTRL on a source.
3. The transistor run is the whole transistor loop for ten reference cycles, with the reference a tenth of a
   period after that first FB edge. It counts the oscillator cycles in each FB period and gives the power.
4. The settling run replaces the oscillator, buffer, coils and dividers by a Verilog-A model
   (`model/txpll_osc.va`, built by OpenVAF in the run's folder) and keeps the reference buffer, detector, pump,
   dummy buffer, filter, bias, UP and DN buffers and VCTRL monitor on transistors. The model's phase is a state,
   its tuning curve is the parabola through the band's three points moved through the start point, and its load,
   FB edge and division are those measured at that corner. It runs the transistor run's own step for 0.8 us at 200
   steps a reference cycle. At tt the step overshoots by 96 ps and stays inside ±25 ps after about 0.31 us
   (the settling run's `settle_phase.txt` at tt in the clean-clone `.ci/run` of commit be05890). The lock error is
   the largest |REF - FB| over the last 50 reference cycles.
5. The behavioural model runs the same step from the same band and VCTRL, with the pump's up and down currents and
   its slope at the lock point taken from transistor pump runs at this corner. Its largest difference from the
   transistor run over ten cycles and from the settling run over 0.8 us, as a share of the step, is agreement_pct.
6. From the model's own lock at the end of that run, the model runs twice more for 0.8 us, once with a 10 ps step
   and once without. The overshoot of their difference is printed beside the overshoot of the model's own sampled
   loop gain with its charge delay (small_step_overshoot_pct and predicted_overshoot_pct, no row). The bench also
   prints the transistors' sampled loop: their slope at the lock point, the divider's delay and the delay of the
   pump's net charge after REFCK (loop_bw_mhz, loop_pm_deg).

The lock figure is withheld, and the lock rows fail, when the transistor divider does not hold one ratio or holds
one other than 32, when its stages cannot be traced back to the oscillator, when the transistor run corrects the
step with the wrong sign, or when the settling run leaves the transistor run by more than 20% of the step over the
ten cycles. `make loop-full CORNER=slow` runs the whole transistor loop for 1.0 us at
one corner outside CI, in 2,352 to 2,558 CPU s here (commit ce50350), and then the model from the same band, VCTRL
and step; its model_agreement and lock rows are then read against the whole transistor loop (Results).

## The behavioural model

The model (`model/txpll_model.sp`) is a plain ngspice deck. The oscillator and divider are a Verilog-A module
(`model/vco.va`, built by OpenVAF) whose phase is a state: 16 band frequencies at VMID, the measured tuning curve
about VMID scaled to each band, the varactors' load, the division and the divider delay. The detector and pump
(`model/txpll_pump.sp`) are a pair of XSPICE flip-flops whose reset gives the measured overlap pulse, and a pair of
switched current tables over the control window for each ICP code (code 1 is measured, and the other codes scale it
by the register's ratios), with a small charge packet at each pump edge fitted so that the model's slope at the lock
point matches the transistors' (the loop bench prints the share, 0.97 to 1.03). The filter, the capacitance that the
idle pump, cp_amp and vctrl_mon put on VCTRL (measured at the corner, 246 to 253 fF in the model runs of the
clean-clone `.ci/run` of commit be05890), the force switch to VMID, the VCTRL monitor's thresholds and the logic
(through d_cosim with Verilator, with the phase window of the corner) complete the loop. The model's pump gives no
current beyond the window over which it was measured, so a lock point outside the window fails in the model.

The model bench measures at its corner and reference, on transistors: the band frequencies that the search visits,
the chosen band's tuning curve after the oscillator has settled, the varactors' load, the pump currents and the
detector's overlap, the net charge against skew within ±5 ps of the zero-charge skew at the lock point, the
divider delay, the filter and the pump side's load at the corner, the monitor's thresholds, the spur and, for
temperature tracking, the locked band's settled curve at the far end of -40 to 125 C. It writes these into a
parameter include in its run folder, runs the model for 21 us from reset with CTRL set to enable and auto-recal,
and then drifts the oscillator to the far curve, whose coils take the far temperature's Q (10 at 125 C, 12 at
-40 C). Bandwidth and phase margin come from the sampled loop gain of `model/loop_equations.py`: the detector acts
once a reference period, and its net charge reaches the filter a measured delay after the oscillator's phase, the
divider's delay plus the time after REFCK at which the pump delivers the net charge of a skew (647 to 1,075 ps over
the corners). The gain uses the long-pulse pump current times the slope ratio measured within ±5 ps of the
zero-charge skew, the filter at the corner and C2 with the varactors' and pump side's load, and once a cycle the
pump's switch nodes join VCTRL: their capacitance, measured as charge per volt of the dummy node's offset after
steps of a held VCTRL, shares charge with VCTRL, and the dummy node follows VCTRL as the second-order response
fitted to the same runs. The continuous R, C1, C2 loop without sampling, delay or sharing is printed beside it
(equations_bw_mhz, equations_pm_deg) and reads 1.9 to 3.6 deg more margin. Known-answer tests hold the sampled gain to the continuous loop far below the reference rate, and show
that half a period of delay removes its phase. The same gain gives the bandwidth and margin of every ICP code. The
jitter rows and the noise budget are the bench noise (`model/noise.py bench`, tt, both references), which measures
what the budget needs (band, tuning curve, pump slope, filter and varactor load on transistors, the oscillator's
impulse sensitivity and device noise, its supply pushing) and prints the estimate by source. The lock time runs from the reset release to the later of LOCK and the phase error's last entry into
±25 ps. The temperature-tracking margin is the VCTRL that the locked band needs at the far temperature, read without
a clamp from its curve there, less the nearer window edge. A drift run that drops LOCK, sets the flag or leaves the
window gives a failing value instead.

`make` runs the model from reset at typical from the committed `model/typical.inc`, which `make model-include`
regenerates from a model bench at tt (last at commit a071525, from the model bench at tt on its cells). The
pictures below come from `make plots` on the model, noise and loop runs at tt of commit ce50350 (`python3
model/model_plots.py --reuse` and `python3 model/plots.py --reuse` on those run folders): band 10, lock in
13.26 us, 3.511 MHz and 60.54 deg at 234.375 MHz. The phase noise is an estimate by source, 0.812 ps of jitter in
all, of which 696 fs is the supply term: 100 nV/rtHz of white noise assumed on the oscillator's VDD, through its
pushing of -418 MHz/V at the lock point. By the same pushing a supply tone of 0.16 mV at 2.1 MHz makes a -40 dBc
sideband (noise bench, estimate).

![Model from reset at tt and 234.375 MHz](doc/plots/model_lock_tt.png)

![Phase noise by source at tt and 234.375 MHz, estimate](doc/plots/phase_noise_tt.png)

## Control logic

The logic (`rtl/txpll_ctrl.sv` and its parts) runs on REFCK divided by 2 and gives that clock to the host as
CTRL_CLK. After reset it enables the bias and oscillator, waits 112 control cycles, and searches the band MSB first
with VCTRL forced to VMID, counting FB/2 over 256 control cycles after 16 cycles of settling against a target of
256. Both neighbours of the result are counted (band 0 in a fifth window when every trial clears), and the one with
the smaller count error is taken. An error above CAL_MARGIN ends the search with CAL_FAIL and the loop open.
Otherwise the force is released and the pump enabled. The logic then accumulates the FB count less the reference
count from a free-running Gray-coded counter through a two-stage synchroniser, and asserts LOCK after nine windows of
32 control cycles within ±1 in which no UPO or DNO pulse was longer than the phase window. Before LOCK it moves the
band one code toward VMID once if vctrl_mon flags VCTRL beyond its thresholds. A move of two counts from the value at
lock, or no LOCK within the time-out after pump enable or a centring move, sets the sticky flag, and with AUTO_RECAL
starts a new search. After the set number of failed tries CAL_FAIL is raised. The registers are in the register
map.

The phase window is one kit delay cell (sg13g2_dlygate4sd3_1) on each of UPO and DNO in synthesis, and the
parameter WINDOW_PS of `rtl/txpll_phase_check.sv` in simulation. The model bench uses the window of its corner, read
from the kit's Liberty (A to X, rising, 18.6 ps input edge, 1.0 to 23.4 fF of load), the shortest where a case must
lock and the longest where it must not:

| Corner | Liberty | Window (ps) |
|---|---|---|
| tt | sg13g2_stdcell_typ_1p20V_25C | 345 to 423 |
| slow | sg13g2_stdcell_slow_1p08V_125C | 538 to 664 |
| fast | sg13g2_stdcell_fast_1p32V_m40C | 240 to 291 |

The slow and fast libraries are at 1.08 and 1.32 V, against the specification's 1.14 and 1.26 V, so the windows
there are a little wider and narrower than on silicon at those corners.

The logic bench (`model/logic_bench.py`) closes the loop around the model with the typical include and checks
25 cases from one table: lock at 225 and 234.375 MHz, CAL_FAIL at 190 MHz, targets just inside and
beyond band 0's reach, FB stopped while locked and during the second trial, the oscillator stopped with FB near
270 MHz while locked and during the search, the loop held 0.1, 0.3 and 0.5% off from pump enable and after lock,
held 0.05% off with the slow window from pump enable (no LOCK) and after lock (loss within 126 windows), lock at
225 and 234.375 MHz with the fast window, relock with AUTO_RECAL, 100 us locked
without a flag, manual band and ICP, restart, a count tie and a fifth window with a centring move. It also runs two
Icarus tests: a register test, which counts as one more case, and a reset test that counts every output still
unknown after reset.

## Logic flow

`flow/run.sh` runs the kit's stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2) on txpll_ctrl with
`flow/constraint.sdc`: REFCK/2 at the top of the reference range (117.2 MHz, 8.533 ns) and the register bus on the
host's clock, which is CTRL_CLK. It sets CORNERS = slow fast with their Liberty, a hold margin, a clock-tree cluster
size of 8 and the tracks on the cells' grid. The bench flow (`flow/bench.py`) runs it, checks the routed layout with
the platform's KLayout DRC deck, and reads the router's and DRC's violations from the flow's logs and reports. It
then times the final layout again at the slow and at the fast corner with `flow/timing.tcl`, which loads that
corner's Liberty and the final parasitics and derates cells and nets by 5%, and reads the setup and hold slack from
that run. A report section that is missing or cannot be read fails the bench. `make flow` runs it, and
`make flow-plot` draws `doc/plots/txpll_ctrl_layout.png`.

| Figure | Value |
|---|---|
| Cells (without fill) | 1,943 |
| Cell area | 26,860 um2 |
| Die | 93,789 um2 (306 um square) |
| Power, typical Liberty, vectorless (inputs toggling 1 in 10, clocks at the SDC's periods) | 2.34 mW |

The DRC deck runs without its density rules, because the block sits inside a chip whose fill meets density. The
extraction uses the platform's single nominal RC rule set. The power row of the specification (loop bench) covers
the analog blocks alone, and the logic's 2.34 mW adds to it.

![txpll_ctrl routed](doc/plots/txpll_ctrl_layout.png)

## Bring-up

`make bringup` builds the C++ host program `bringup/txpll_bringup` and the models it loads, and
`make bringup-runs` runs its cases in the typical model. It writes the registers in the order of the register map,
polls STATUS on CTRL_CLK and prints the band, the count and the time to LOCK (Bring-up document, section Results
in the model):

| Case (typical include) | Result | Exit |
|---|---|---|
| 234.375 MHz | locked in band 10, count 32 of 32, 13.266 us from reset release | 0 |
| 225 MHz | locked in band 6, 13.819 us | 0 |
| 190 MHz | CAL_FAIL at 15.522 us, band 0 with a count of 289 against 256, FORCE high, VCTRL 0.600 V, LOCK low | 3 |
| 234.375 MHz, reference stopped after lock | locked at 13.266 us, CTRL_CLK stop reported at 14.913 us | 5 |

These runs use the committed `model/typical.inc`, made by `make model-include` from the model bench at tt on the
current design (commit a071525), and were run again with it by `make bringup-runs` at commit 3e43ea2 with the same
figures as at commit 8cc778e. References from about 220 to 244 MHz lock at every corner by the vco bench's band
tables. The 234.375, 225 and 190 MHz cases also run in `make test` (`tests/test_bringup.py`), which checks the exit
status, the band, the count, the lock time against 20 us and that LOCK holds to the end of the run.

## Start-up

The start-up bench (`model/startup.py`, bench startup, no row; `make startup CORNER=slow`) runs bias, oscillator,
buffer and feedback divider from EN low in bands 8 and 0 at VMID, and the pump and filter with FORCE high from
VCTRL at either rail, against the sequencer's wait of 112 control cycles (955.7 ns at 234.375 MHz). The slow and
cold corner is in `signoff/crossings.toml`.

| Corner | Band 8 tank within 10% (ns) | FB at 32 (ns) | Band 0 tank within 10% (ns) | VCTRL within 5 mV of VMID from 0 V / VDD (ns) |
|---|---|---|---|---|
| tt | 97.9 | 83.6 | 99.8 | 312 / 319 |
| slow | 122.0 | 116.0 | 123.7 | 277 / 276 |
| slow and cold | 179.5 | 153.9 | 184.1 | 293 / 301 |
| fast | 65.7 | 49.4 | 65.9 | 187 / 167 |

The oscillator, buffer and divider are ready within 189 ns at the slowest (band 0's FB at slow and cold), 20% of
the wait. While FORCE is high a transmission gate in lpf holds C1 on VMID, and VMID comes from a 3.75 kohm string
(80 uA). With C1 at 15 pF, VCTRL comes within 5 mV of VMID within 319 ns at tt, 33% of the wait, and sits within
0.05 mV of it when the first trial counts (`make startup CORNER=tt` at commit ce50350, on the present pump
amplifier and filter, 997 CPU s). The slow,
slow-and-cold and fast rows are the whole bench, `make startup CORNER=slow`, `CORNER=slow_cold` and `CORNER=fast`
on commit d04fc71, with C1 at 10 pF and the pump amplifier and filter resistor before commits 6894fa5 and
ce50350; they have not been run on the present design. Their VCTRL times, 167 to 301 ns, would grow
with C1 about as tt's did (222 to 318 ns), to some 430 ns at the most, 45% of the wait, an estimate. Every row is
from the schematic with the extracted divider. Each of those three runs took 2,000 to 2,200 CPU s, almost all of it
in the two oscillator runs.

The pump's bias has a start-up diode, and the pump_start bench (rows pump_start and pump_start_cold) reads it from a
1 ns supply ramp with no operating point, with EN rising 1 us after the supply and with EN tied to it. The share is
the smaller of the up and down currents at the end of the wait, against the ICP code's units of the bias's pump
reference, and the pump runs once both stay at 90% or more (`signoff sim signoff/txpll.toml pump_start --corner
tt,slow,fast` and `signoff sim signoff/crossings.toml pump_start` at commit a071525, schematic, about 13 CPU s a
corner).

| Corner | Share, EN 1 us late (%) | Runs after EN (ns) | Share, EN with the supply (%) | Runs after the supply (ns) |
|---|---|---|---|---|
| tt | 100.81 | 210 | 100.81 | 205 |
| slow | 100.17 | 266 | 100.17 | 260 |
| slow devices, 1.14 V, -40 C | 98.75 | 290 | 98.75 | 288 |
| fast | 101.76 | 155 | 101.76 | 150 |
| fast_hot | 101.74 | 176 | 101.74 | 178 |
| ss_bcs | 99.36 | 231 | 99.36 | 226 |
| ff_wcs | 102.08 | 185 | 102.08 | 179 |

## Crossings and the reference sweep

`make crossings` runs the vco, div, pump and vctrl_mon benches at four corners that cross the specification's: slow
and cold, fast and hot at low supply, and slow devices with bcs passives and fast devices with wcs passives. Every
row that these benches print is met at every crossing corner except detector_gain at fast and hot, 1.279 against
1.25, where its up and down currents also differ by 5.35% against the plan's 4%, and at fast devices with wcs
passives, 1.255 (`make crossings BENCHES=pump` at commit ce50350, and at commit 3e43ea2 with the pump's start-up
diode, which printed the same figures; the vco, div and vctrl_mon runs are older, on the same cells; Crossing
corners document, section Results). The pump before commit 805b4f5 read at most 1.216 and 4.39%
there. The thinnest other margin is the divider's lower edge at fast and hot with the bench's 0.6 V drive.

`make reference-sweep` runs the model over 16 references from 225 to 234.375 MHz at every corner. All 48 lock with
VCTRL inside the window, from 0.494 to 0.697 V, and keep a positive temperature-tracking margin, the least
+171.9 mV at fast and 227.5 MHz in band 3 (model, schematic blocks, extracted divider, `make reference-sweep` at
commit ce50350 on the present pump amplifier and filter, 7,899 CPU s; Reference sweep document, section Results).
The sweep has not been run since the pump's start-up diode (commit a071525), which moved no model bench figure at
the six points of the sign-off but one spur by 0.01 dB.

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

`signoff/cmldiv.toml` signs the divider off on its own: zero DRC errors in the kit's KLayout deck, an LVS match
with `cells/cml_div2.spice`, the extracted netlist, and the row divider_range from the div bench at every corner.
The div bench (`benches/div.sp`) drives vco_buf from two sines about VDD, 0.6 V differential peak through 200 ohm
a side (below the tank's least swing at every corner), loads the divider with cml2cmos, and biases all three from
the bias block. It sweeps the input from 2 to 12 GHz on a 0.5 GHz grid and refines each edge to 1/16 GHz. A point
divides by exactly 2 when every output period of 16 measured cycles, after 16 cycles of settling, lies within 1% of
two input periods.

## Device stress

The vco bench prints the largest terminal voltages of every MOS of vco_core and vco_buf (43 devices, in nine groups)
over every band and control point, and stress_oxide_v, the largest Vgs, Vgd or Vgb of any of them, which the row
device_stress holds to 1.65 V. Vdb is the larger of drain and source to bulk. The figures are from the schematic,
`signoff sim signoff/txpll.toml vco --corner C` at commit 74c1c87; the first four rows and stress_oxide_v equal
those of the clean-clone CI run of commit be05890, which measured those four groups alone.

| Device: Vgs / Vgd / Vds ; Vgb / Vdb (V) | tt | slow | fast |
|---|---|---|---|
| Pair | 0.91 / 1.26 / 1.27 ; 1.47 / 1.81 | 0.83 / 1.08 / 1.14 ; 1.27 / 1.57 | 1.00 / 1.45 / 1.43 ; 1.58 / 1.99 |
| Varactor (PMOS, source, drain and well on the tank side) | 1.13 / 1.13 / 0 ; 1.13 / 0 | 0.94 / 0.94 / 0 ; 0.94 / 0 | 1.26 / 1.26 / 0 ; 1.26 / 0 |
| Bank switch (off at VDD/2) | 1.24 / 1.24 / 0.87 ; 1.35 / 1.09 | 1.17 / 1.16 / 0.72 ; 1.25 / 0.91 | 1.31 / 1.31 / 1.00 ; 1.40 / 1.18 |
| Buffer input pair (AC-coupled) | 1.20 / 0.70 / 0.94 ; 1.41 / 1.16 | 1.13 / 0.47 / 0.94 ; 1.26 / 1.08 | 1.23 / 0.81 / 0.96 ; 1.51 / 1.23 |
| Core tail | 0.47 / 0.09 / 0.53 ; 0.58 / 0.64 | 0.46 / 0.15 / 0.42 ; 0.53 / 0.48 | 0.44 / 0.17 / 0.61 ; 0.56 / 0.71 |
| Core tail mirror and its enable gating | 0.83 / 0.78 / 0.58 ; 1.22 / 0.84 | 0.73 / 0.70 / 0.53 ; 1.15 / 0.74 | 0.91 / 0.87 / 0.56 ; 1.28 / 0.92 |
| Enable inverter | 1.21 / 1.22 / 1.22 ; 1.21 / 1.22 | 1.14 / 1.15 / 1.15 ; 1.14 / 1.15 | 1.27 / 1.28 / 1.28 ; 1.27 / 1.28 |
| Bank drivers (16 inverters) | 1.35 / 1.35 / 1.35 ; 1.35 / 1.35 | 1.25 / 1.25 / 1.25 ; 1.25 / 1.25 | 1.40 / 1.41 / 1.41 ; 1.41 / 1.41 |
| Buffer tail mirror | 0.46 / 0.31 / 0.46 ; 0.46 / 0.46 | 0.46 / 0.35 / 0.46 ; 0.46 / 0.46 | 0.45 / 0.24 / 0.45 ; 0.45 / 0.45 |
| stress_oxide_v, largest Vgs, Vgd or Vgb | 1.469 | 1.271 | 1.577 |

The kit's limits for the 1.2 V devices (sg13_lv_nmos and sg13_lv_pmos) are:

| Limit | Source |
|---|---|
| 1.6 V for each of Vgs, Vgd, Vgb, Vds, Vdb and Vsb | the safe-operating-area parameters of the kit's PSP model cards for the 1.2 V devices (SG13G2 device library, MOS parameter file); the kit's models run with this check switched off |
| Vgs at most 1.65 V at 125 C | SG13G2 Process Specification, section 2.1 (NMOS) and 2.2 (PMOS), table headings |
| Drain-source breakdown at least 2.0 V (NMOS, 0.13 um) | SG13G2 Process Specification, section 2.1 |

Every gate-oxide voltage is within 1.65 V, and every Vds within the breakdown. The bank drivers' outputs ring about
0.15 V past the rails, which puts at most 1.41 V on them. The pair's drain reaches 1.81 to 1.99 V against the bulk, above the model cards' 1.6 V, which stands in `signoff/pending` as pair_junction_stress.

## Known weaknesses

- The margin at slow and 234.375 MHz is 57.98 deg, 3 deg above the row. Each cycle the pump's switches share
  103 to 190 fF, times the dummy node's offset from VCTRL, with VCTRL; the dummy node follows VCTRL through cp_amp
  at 34 to 84 MHz over the corners and the window (hand runs of `blocks.switch_share` on the cells of commit
  6894fa5, schematic), and the sampled loop gain includes it (model bench at commit ce50350).
- The whole transistor loop for 1.0 us settles 4.0 to 10.3 ps further from zero than the model at every corner, and
  at slow the model's agreement with it is 23.1% of the step (Results).
- device_soa and supply_pushing are not measured yet. The pair's drain reaches 1.99 V against the bulk at fast,
  above the model cards' 1.6 V junction limit, and the oscillator moves by about -300 MHz/V of supply at fixed
  VCTRL, so supply noise is the largest term of the jitter estimate (696 fs of 812 at 234.375 MHz, assuming
  100 nV/rtHz on VDD) and a 0.16 mV supply tone at 2.1 MHz makes a -40 dBc sideband.
- The up and down currents on the flat tops of 1.2 ns pulses differ by 3.70% at slow, near the 4% planned. At tt
  and fast they match within 2.34%.
- Kvco varies from 348 to 471 MHz/V over the corners (346 to 440 at the crossing corners), because nothing
  regulates the tank's amplitude.
- At the fast and hot crossing the div bench, driven at 0.6 V, divides only from 7.0 GHz, against the lowest
  band's 7.002 GHz there. At the tank's own swing it divides from 4.25 GHz. The VCTRL monitor's hysteresis falls to
  1.7 mV there.
- In a 30-sample run of the vctrl_mon bench at tt, one sample stops with a time step too small at an output flip.
- CI takes longer than the 30 minutes aimed at, see Run times.

## Getting started

You need the tools listed below on PATH and the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`. On a fresh machine:

| Command | What it does |
|---|---|
| `make` | runs the behavioural model from reset at typical from `model/typical.inc` and prints its lock time, band, bandwidth and phase margin (about a minute) |
| `make model-bench CORNER=slow` | runs the model bench at one corner and both references, block runs included (about 4 CPU minutes a reference) |
| `make logic` | runs the logic bench with its register and reset tests (about 15 CPU minutes in 4 workers) |
| `make loop` | runs the loop bench at typical and prints its lock, power and agreement rows (about 8 CPU minutes) |
| `make logic-phase` | runs the Icarus test of LOCK's phase condition with detector pulses inside and beyond the window (seconds) |
| `make loop-full CORNER=tt` | runs the whole transistor loop for 1.0 us at one corner outside CI, and the model from the same start, and prints the lock error and the model's agreement with it (about 40 CPU minutes) |
| `make spe-samples CORNER=fast` | runs 30 mismatch samples of the spe bench at one corner, outside CI for fast (about 400 CPU s) |
| `make flow` | routes the logic through the kit's OpenROAD flow and prints violations and slack (about 13 CPU minutes) |
| `make bringup`, `make bringup-runs` | builds the bring-up program and runs its cases in the typical model (about 5 CPU minutes) |
| `make startup CORNER=slow` | runs the start-up bench at one corner, `slow_cold` included (about 36 CPU minutes at tt) |
| `make crossings` | runs the vco, div, pump and vctrl_mon benches at the four crossing corners into `build/crossings.csv` (about 4,000 CPU s, 47 minutes on 2 cores) |
| `make reference-sweep` | runs the model over 16 references at every corner into `build/reference_sweep.csv` (about 10,000 CPU s, an hour on 3 cores) |
| `make model-include` | regenerates `model/typical.inc` from a model bench at tt |
| `make layout` | draws the divider's layout into `build/layout/cml_div2.gds` (seconds) |
| `make layout-plot` | draws the layout and its picture `doc/plots/cml_div2_layout.png` |
| `make test` | runs every unit test, draws the layout, then runs the divider's sign-off `signoff run signoff/cmldiv.toml` and the whole sign-off `signoff run signoff/txpll.toml`, then prints `signoff/pending` |
| `make plots` | makes the tuning, lock, model lock and phase noise plots in `doc/plots/` from fresh runs (about 55 CPU minutes) |

`.ci/run` installs the Python packages (pytest, NumPy, SciPy, Matplotlib) and the Debian packages it needs (make,
patch, g++), checks that ngspice with its shared library, OpenVAF, Verilator, Icarus Verilog, KLayout, Magic,
Netgen, OpenROAD, Yosys and signoff are on PATH, and then calls `make test`.

## Sign-off

`signoff` is a tool the project needs: it runs the benches at the typical, slow and fast corners, with 30-sample
mismatch runs of the spe bench at tt and at slow for the static phase error, and holds each figure to the specification's locked limits in
`signoff/txpll.limits.toml`. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`, which lists every row not met yet and every part not built
yet, with its reason. `signoff/cmldiv.toml` signs off the drawn divider on its own, with its locked row in
`signoff/cmldiv.limits.toml`.

`signoff run signoff/txpll.toml --release` was run in a clean clone of commit 4e78bea beside the clean-clone
`.ci/run` of the same commit, before the rows of the fourth design review (device_soa, supply_pushing,
static_phase_error_slow) were added. Nothing may be open in a release, and rows stand open now, so no release run
has been made since. It printed these lines:

```
PASS  spec         24 of 24 items passed, 3012 s
PASS  faults       3 of 3 items passed, 1757 s
SIGNOFF PASS txpll: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

It took 1 h 19 min 29 s of wall time and 17,662 s of CPU time, the two runs sharing the 8 cores. Every figure of its
spec check equals that of the CI runs of commits be05890 and 4e78bea (the values tables are identical). An earlier
release run, on commit 0343a74, printed the same verdict.

The sign-offs also plant five faults, each in a copy of the project, and each must fail its row, check or test.

| Fault | Slip | Row that must fail |
|---|---|---|
| `tests/faults/fault_pump_mirror.patch` | the pump's reference device drawn two units wide, so Icp is about half | loop_bandwidth (model) |
| `tests/faults/fault_pump_reference.patch` | the bias block's supply reference resistor drawn at half the filter's strip width, so every bias output loses half its supply share and the divider slows | divider_range (div, `signoff/cmldiv.toml`) |
| `tests/faults/fault_divider_tap.patch` | the last TSPC stage clocked from the wrong tap, so FB is the oscillator divided by 16 | lock_typical (loop) |
| `tests/faults/fault_logic_phase_window.patch` | the pulse-width check ANDs up and dn, so LOCK no longer needs the phase condition | `make logic-phase`, the Icarus test of the phase condition with pulses of 50 and 400 ps, which prints FAIL: LOCK (seconds, where the logic bench takes some 800 CPU s) |
| `tests/faults/fault_layout_cross_via.patch` | the layout script leaves out the via stack from a cross pair's upper gate strap to its output column, so the gates of xmxp and xsxp float on a strap of their own | lvs of `signoff/cmldiv.toml` |

The benches are:

| Bench | What it contains | Figures |
|---|---|---|
| div (`benches/div.sp`, in `signoff/cmldiv.toml`) | cml_div2 driven by vco_buf from a sine source, loaded by cml2cmos, biased by the bias block, 2 to 12 GHz | fmax_ghz, fmin_ghz, power_mw |
| vco (`benches/vco.sp`) | vco_core with its coils, vco_buf, cml_div2 as the divider load, 100 fF a side of output load, bias; every band at five control voltages | fmin_ghz, fmax_ghz, overlap_pct, reach_steps, kvco_mhz_per_v, vctrl_load_ff, stress_oxide_v and stress_*_v |
| pump (`benches/pump.sp`) | pfd, cp, cp_amp, lpf, phase_buf with the logic's load, and bias, clocks through inverters; the zero-charge skew by secant steps on the slope that detector_gain holds | spe_ps (worst of 0.3 V, vdd/2, vdd - 0.3 V), gain_ratio at each point, overlap_ps, mismatch_pct |
| spe (`benches/spe.sp`) | the pump bench's netlist, loads and held VCTRL, static phase error alone, for the 30 mismatch samples at tt and at slow | spe_ps and its value at each point |
| vctrl_mon (`benches/vctrl_mon.sp`) | vctrl_mon with VCTRL ramped over the window and back, outputs into the logic's synchroniser flip-flops; no row uses it, so the sign-off does not run it | vhigh_v, vlow_v, hysteresis, supply and VCTRL loading |
| startup (`model/startup.py`) | start-up from EN low, and the runs of pump_start; no row uses it, so the sign-off does not run it | times to amplitude, to FB, of VCTRL under FORCE and of the pump's currents |
| pump_start (`model/startup.py pump`) | txpll_pump from no operating point, the supply up in 1 ns, EN with it and 1 us later, REF and FBCK idle, FORCE low, ICP code 1, VCTRL held at vdd/2; the pump's up and down currents at the end of the start-up wait after EN | share_pct (the smaller of both cases), each case's share, currents and the time the pump runs from |
| model (`model/loop.py model`) | block runs at the corner, the behavioural model from reset to lock, and the temperature drift | bw_mhz, pm_deg (sampled loop with the measured delays), bw and pm of every ICP code, the continuous loop's figures, lock_us, spur_dbc, track_margin_mv and the fitted values |
| noise (`model/noise.py bench`) | band, tuning curve, pump slope, filter and varactor load on transistors at the lock point, the oscillator's impulse sensitivity and .noise runs, its supply pushing, and the jitter estimate by source, tt at both references | jitter_ps, its parts, supply pushing, the supply tone that makes a -40 dBc sideband |
| logic (`model/logic_bench.py`) | the RTL in d_cosim around the typical model, the cases of its table, and the Icarus register and reset tests | failures, reset_unknowns |
| flow (`flow/bench.py`) | the logic through the kit's OpenROAD flow, DRC, timing at slow and fast | violations, setup and hold slack at slow and fast, power, cells |
| loop (`model/loop.py loop`) | block runs, the first-edge run, ten cycles of the whole transistor loop, the 0.8 us settling run with the fitted oscillator and dividers, and the model's run of the same step | lock_error_ps, power_mw, agreement_pct, division, count_errors, correction_pct, early_difference_pct, CPU times |

## Tools

ngspice 45 with its XSPICE code models, libngspice and vlnggen, OpenVAF, Verilator, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts, KLayout with the kit's PCells (the layout, and the kit's DRC deck), Magic and
Netgen (extraction and LVS, run by signoff), Python 3 with NumPy, SciPy, Matplotlib and pytest, g++, GNU make,
patch, and signoff. The kit's ngspice models are loaded from `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice`. vlnggen's
shim frees the Verilator context after setup, so the logic's build forces in a small header that keeps it, and
builds with `--x-initial-edge` so that the logic resets at t = 0.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level |
| benches/ | ngspice decks of the vco, pump, vctrl_mon and div benches, the vco bench's post script, and the crossings driver |
| layout/ | the divider's layout script and its plot script |
| rtl/ | the control logic, one module a file |
| flow/ | the OpenROAD flow's script, configuration, SDC, bench and plot |
| bringup/ | the C++ bring-up program, its Makefile and its cases |
| tb/ | the Icarus register, reset and phase-condition tests and an RTL testbench of the logic |
| model/ | the loop, model, start-up and sweep benches, the model deck and its Verilog-A oscillator, the logic bench and its d_cosim wrapper, the loop's equations, the noise budget, block measurements, measurement code and plots |
| tests/ | unit tests, in tests/faults/ the planted faults |
| signoff/ | the sign-off configurations, their locked limits, the crossings configuration and the pending list |
| doc/ | datasheet, register map, bring-up, crossings, reference sweep, design review, design failures, attempts and plots |
