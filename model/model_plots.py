#!/usr/bin/env python3
# Model lock and phase noise plots at tt for doc/plots

import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import behaviour  # noqa: E402
from blocks import ROOT, log  # noqa: E402
from plots import figures  # noqa: E402

FREF_MHZ = "234.375"
RUN = os.path.join(ROOT, "build", "signoff", "txpll.sim.model", "spec", "model", f"tt_fref_mhz_{FREF_MHZ}")
OUT = os.path.join(ROOT, "doc", "plots", "model_lock_tt.png")
NOISE_OUT = os.path.join(ROOT, "doc", "plots", "phase_noise_tt.png")
COMMAND = ["signoff", "sim", "signoff/txpll.toml", "model", "--corner", "tt"]
NOISE_RUN = os.path.join(ROOT, "build", "signoff", "txpll.sim.noise", "spec", "noise", f"tt_fref_mhz_{FREF_MHZ}")
NOISE_COMMAND = ["signoff", "sim", "signoff/txpll.toml", "noise", "--corner", "tt"]


def lock_plot(pyplot, table, values, vdd):
    time = table["time"] * 1e6
    early = table["time"] < behaviour.DRIFT_START
    figure, (band_axis, vctrl_axis, lock_axis) = pyplot.subplots(3, 1, figsize=(7, 5.5), sharex=True,
                                                                 gridspec_kw={"height_ratios": [2, 3, 1]})
    band_axis.step(time[early], behaviour.band_codes(table, vdd)[early], where="post", linewidth=0.9)
    band_axis.set_ylabel("band")
    band_axis.set_ylim(-0.5, 15.5)
    band_axis.grid(alpha=0.3)

    vctrl_axis.plot(time[early], table["v(vctrl)"][early], linewidth=0.6)
    vctrl_axis.axhspan(0.3, vdd - 0.3, color="0.93")
    vctrl_axis.set_ylabel("VCTRL (V)")
    vctrl_axis.grid(alpha=0.3)

    lock_axis.plot(time[early], table["v(lock)"][early], linewidth=0.9, label="LOCK")
    lock_axis.plot(time[early], table["v(force)"][early], linewidth=0.9, label="force")
    lock_axis.set_ylabel("logic")
    lock_axis.set_xlabel(f"time (us), reset released at {behaviour.RESET_RELEASE * 1e9:.0f} ns")
    lock_axis.legend(fontsize=7, loc="center left")
    lock_axis.grid(alpha=0.3)

    figure.suptitle(f"txpll behavioural model from reset at tt, {FREF_MHZ} MHz\n"
                    "fitted to the schematic blocks and the extracted divider\n"
                    f"band {values.get('band', '?')}, lock {values.get('lock_us', '?')} us, "
                    f"bandwidth {values.get('bw_mhz', '?')} MHz, margin {values.get('pm_deg', '?')} deg",
                    fontsize=9)
    figure.text(0.01, 0.01, "run: " + " ".join(COMMAND), fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(OUT, dpi=80)


def main():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    os.makedirs(os.path.dirname(OUT), exist_ok=True)

    # Run the model and noise benches afresh, then plot their own runs
    if "--reuse" not in sys.argv:
        log("model at tt: " + " ".join(COMMAND))
        subprocess.run(COMMAND, cwd=ROOT)
        log("noise at tt: " + " ".join(NOISE_COMMAND))
        subprocess.run(NOISE_COMMAND, cwd=ROOT)
    log_path = os.path.join(RUN, "command.log")
    table_path = os.path.join(RUN, behaviour.TABLE)
    if not (os.path.exists(log_path) and os.path.exists(table_path)):
        log("the model run left no table")
        return 1
    with open(log_path) as handle:
        values = figures(handle.read())
    if "lock_us" not in values:
        log("the model run gave no lock time")
        return 1
    table = behaviour.read_model(table_path)
    parameters = behaviour.read_include(os.path.join(RUN, behaviour.INCLUDE))
    lock_plot(pyplot, table, values, parameters["vdd"])
    log(f"wrote {os.path.relpath(OUT, ROOT)}")

    # Keep the phase noise plot that the noise bench drew
    noise_plot = os.path.join(NOISE_RUN, "phase_noise.png")
    if not os.path.exists(noise_plot):
        log("the noise run left no phase noise plot")
        return 1
    shutil.copy(noise_plot, NOISE_OUT)
    log(f"wrote {os.path.relpath(NOISE_OUT, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
