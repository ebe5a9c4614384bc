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


def measure(sessions, work, header, netlist):
    """Run every code in one session, so a mismatch sample stays one die, and write the sweep."""
    session = sessions.enter_context(blocks.counter_session(work, header, netlist))
    steps = {}
    for code in CODES:
        steps[code] = blocks.run_code(session, code, SWEEP_CELSIUS, SWEEP_VDD, SWEEP_VDDL)["step_mv"]
        say(f"code {code} steps {steps[code]:.4f} mV")

    # Write the sweep and its code steps
    rows = ["code,step_mv"] + [f"{code},{steps[code]:.4f}" for code in CODES]
    (work / "trim_sweep.csv").write_text("\n".join(rows) + "\n")
    increments = [steps[code + 1] - steps[code] for code in CODES[:-1]]
    return {
        "smallest_code_step_mv": min(increments),
        "largest_code_step_mv": max(increments),
        "step_code_0_mv": steps[0],
        "step_code_15_mv": steps[15],
    }


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    say(f"every code at {os.environ.get('SIGNOFF_CORNER', '?')}, {SWEEP_CELSIUS:g} C, {SWEEP_VDD:g} V, {SWEEP_VDDL:g} V")
    return blocks.run_bench("trim sweep", lambda sessions: measure(sessions, work, header, netlist))


if __name__ == "__main__":
    sys.exit(main())
