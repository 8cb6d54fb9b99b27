#!/usr/bin/env python3
# Control logic built for ngspice's d_cosim, and the phase window it is built with
# The model and the logic bench both build the logic; this file imports neither of them.

import os
import shutil
import subprocess
import sys
import time as clock

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from blocks import log  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WRAPPER = os.path.join(ROOT, "model", "ctrl_cosim.sv")
RTL = os.path.join(ROOT, "rtl")
LIBRARY = "txpll_ctrl_cosim"


# Phase window of the logic in ps, the rise delay (A to X) of the kit's delay
# cell sg13g2_dlygate4sd3_1 by the IHP SG13G2 standard cell libraries
# sg13g2_stdcell_typ_1p20V_25C, sg13g2_stdcell_slow_1p08V_125C and
# sg13g2_stdcell_fast_1p32V_m40C (revision 0.1.3), at the fastest input edge
# (18.6 ps) and loads of 1.0 and 23.4 fF: 0.345051 to 0.422955 ns typical,
# 0.538184 to 0.66318 ns slow and 0.240402 to 0.290725 ns fast. The shortest
# is rounded down and the longest up to the Verilog model's 1 ps.
PHASE_WINDOW_PS = {"tt": (345, 423), "slow": (538, 664), "fast": (240, 291)}


class BenchError(RuntimeError):
    pass


def phase_window_ps(corner, longest=False):
    """Phase window at a corner in ps, the shortest unless longest is set."""
    if corner not in PHASE_WINDOW_PS:
        raise BenchError(f"no phase window for corner {corner!r}")
    shortest, longest_window = PHASE_WINDOW_PS[corner]
    return longest_window if longest else shortest


def run_logged(command, directory, name):
    """Run a command, its output in name.log; return the output."""
    started = clock.time()
    result = subprocess.run(command, cwd=directory, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(directory, name + ".log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{name} exited with {result.returncode}, see {name}.log")
    log(f"{name}: done in {clock.time() - started:.1f} s")
    return result.stdout


def rtl_sources():
    sources = sorted(os.path.join(RTL, name) for name in os.listdir(RTL) if name.endswith(".sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog in {RTL}")
    return sources


# vlnggen's shim frees the VerilatedContext when Cosim_setup returns, and the
# model keeps a dangling pointer to it. Once that memory is reused (the deck's
# d_source does it), Verilator loses its time and every delayed assignment,
# so the phase window never closes. This header, forced into every C++ file
# of the build, makes the context's deleter do nothing.
KEEP_CONTEXT = """#include <memory>
class VerilatedContext;
template <> struct std::default_delete<VerilatedContext> {
    void operator()(VerilatedContext *) const {}
};
"""


def build_logic(directory, window_ps):
    """Verilator library for d_cosim with a phase window in ps, named after the wrapper."""
    if not shutil.which("verilator"):
        raise BenchError("verilator not found")
    if not (isinstance(window_ps, int) and 100 <= window_ps <= 2000):
        raise BenchError(f"phase window {window_ps!r} ps is not a whole number from 100 to 2000")
    os.makedirs(directory, exist_ok=True)
    if os.path.exists(os.path.join(directory, "inputs.h")):
        raise BenchError("inputs.h in the run folder would spoil the build")
    header = os.path.join(directory, "keep_context.h")
    with open(header, "w") as handle:
        handle.write(KEEP_CONTEXT)
    library = os.path.join(directory, LIBRARY + ".so")
    if os.path.exists(library):
        os.remove(library)

    # vlnggen names the library after its first .v argument. The Verilator
    # model starts with every flop at 0, and --x-initial-edge turns that start
    # into the falling edge of the internal reset.
    shutil.copy(WRAPPER, os.path.join(directory, LIBRARY + ".v"))
    command = ["ngspice", "--", "vlnggen", "--timing", "--x-initial-edge", "-CFLAGS", "-include", "-CFLAGS", header,
               f"-GWINDOW_PS={window_ps}", "--top-module", LIBRARY, LIBRARY + ".v"] + rtl_sources()
    log(f"logic: building with a {window_ps} ps phase window")
    output = run_logged(command, directory, "logic_build")
    # vlnggen exits 0 even when Verilator fails
    if "%Error" in output or not os.path.exists(library):
        raise BenchError("Verilator build failed, see logic_build.log")
    return library
