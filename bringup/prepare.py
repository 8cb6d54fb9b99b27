#!/usr/bin/env python3
# Oscillator and logic builds for the bring-up program

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

import behaviour  # noqa: E402
import logic_bench  # noqa: E402
from blocks import SimulationError, log  # noqa: E402


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: prepare.py MODELS_DIR [CORNER]", file=sys.stderr)
        return 2
    directory = os.path.abspath(argv[1])
    corner = argv[2] if len(argv) == 3 else "tt"
    os.makedirs(directory, exist_ok=True)
    try:
        log(f"bring-up models: building the oscillator with OpenVAF in {directory}")
        behaviour.compile_oscillator(directory)
        log(f"bring-up models: building the logic with vlnggen, phase window of {corner}")
        behaviour.build_logic(directory, corner)
    except (SimulationError, logic_bench.BenchError, OSError) as error:
        log(f"bring-up models: error: {error}")
        return 1
    log("bring-up models: done")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
