#!/usr/bin/env python3
"""Step of every trim code at 27 C and nominal supply."""
import os
import re
import sys
from pathlib import Path

import trim_search

CODES = range(16)


def control():
    """Control lines that run every code at 27 C and nominal supply in one session."""
    runs = "\n".join(f"set code = {code}\n{trim_search.simulate('sweep', '')}" for code in CODES)
    return f"""
.control
set num_threads=1
save v(out)
alterparam vdd=3.3
alterparam vddl=1.2
set temperature = 27
{runs}
.endc
"""


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    print(f"trim sweep at {os.environ.get('SIGNOFF_CORNER', '?')}, 27 C, 3.3 V, 1.2 V", flush=True)
    output = trim_search.run_session(work, "trim_sweep",
                                     trim_search.deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                                      control()))
    if output is None:
        return 1
    steps = {round(float(code)): float(value)
             for code, value in re.findall(r"^sweep ([0-9.eE+]+) ([-0-9.eE+]+)", output, re.M)}
    if sorted(steps) != list(CODES):
        print(f"trim sweep: the session printed {len(steps)} of {len(CODES)} codes", file=sys.stderr)
        return 1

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
