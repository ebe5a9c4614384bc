#!/usr/bin/env python3
"""Step of every trim code at 27 C and nominal supply."""

import os
import sys
from pathlib import Path

import model_parameters as blocks

CODES = range(16)

# Sweep at the trim conditions
SWEEP_CELSIUS, SWEEP_VDD, SWEEP_VDDL = blocks.TRIM_CELSIUS, blocks.TRIM_VDD, blocks.TRIM_VDDL


def say(message):
    print(f"trim sweep: {message}", flush=True)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    say(f"every code at {os.environ.get('SIGNOFF_CORNER', '?')}, {SWEEP_CELSIUS:g} C, {SWEEP_VDD:g} V, {SWEEP_VDDL:g} V")

    # Run every code in one session, so a mismatch sample stays one die.
    steps = {}
    try:
        session = blocks.counter_session(work, header, netlist)
    except blocks.ModelError as problem:
        print(f"trim sweep failed: {problem}", file=sys.stderr)
        return 1
    try:
        for code in CODES:
            steps[code] = blocks.run_code(session, code, SWEEP_CELSIUS, SWEEP_VDD, SWEEP_VDDL)["step_mv"]
            say(f"code {code} steps {steps[code]:.4f} mV")
    except blocks.ModelError as problem:
        print(f"trim sweep failed: {problem}", file=sys.stderr)
        return 1
    finally:
        session.close()

    # Write the sweep and its code steps
    rows = ["code,step_mv"] + [f"{code},{steps[code]:.4f}" for code in CODES]
    (work / "trim_sweep.csv").write_text("\n".join(rows) + "\n")
    increments = [steps[code + 1] - steps[code] for code in CODES[:-1]]
    print(f"smallest_code_step_mv = {min(increments):.4f}")
    print(f"largest_code_step_mv = {max(increments):.4f}")
    print(f"step_code_0_mv = {steps[0]:.4f}")
    print(f"step_code_15_mv = {steps[15]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
