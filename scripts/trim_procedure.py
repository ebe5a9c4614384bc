#!/usr/bin/env python3
"""Trim procedure on the model, checked on the transistors."""

import os
import sys
from pathlib import Path

import model_parameters as blocks

# Trim conditions
TRIM_CELSIUS, TRIM_VDD, TRIM_VDDL = blocks.TRIM_CELSIUS, blocks.TRIM_VDD, blocks.TRIM_VDDL

# Largest difference between the two runs of one code that still counts as one die
# The runs are the same deck on the same draw, so they agree to the solver's last digits. Another
# die moves a step by about 0.4 mV.
SAME_DIE_MV = 0.001


def say(message):
    print(f"trim: {message}", flush=True)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    celsius, vdd, vddl = (float(os.environ[name]) for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDDL"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    sample = os.environ.get("SIGNOFF_SEED", "").strip()
    say(f"procedure at {corner}{f' sample {sample}' if sample else ''}, {TRIM_CELSIUS:g} C, {TRIM_VDD:g} V, "
        f"{TRIM_VDDL:g} V, check at {celsius:g} C, {vdd:g} V, {vddl:g} V")

    session = None
    try:
        image = blocks.build_model(work)
        say("built the model and its procedure bench in Icarus")

        # Block runs at the trim conditions
        session = blocks.counter_session(work, header, netlist)
        measured = blocks.measure_blocks(session, TRIM_CELSIUS, TRIM_VDD, TRIM_VDDL, report=say)
        say(f"the block runs took {session.cpu_seconds():.1f} CPU-seconds")

        # Procedure on the model
        parameters = blocks.extract_parameters(measured, blocks.process_figures(os.environ["SIGNOFF_PROCESS"]),
                                               TRIM_VDD, blocks.model_seed())
        parameters_path = work / "trim.params"
        parameters_path.write_text(blocks.parameter_text(
            parameters, f"Block runs at {corner}{f' sample {sample}' if sample else ''}, "
                        f"{TRIM_CELSIUS:g} C, {TRIM_VDD:g} V, {TRIM_VDDL:g} V"))
        start = blocks.child_cpu_seconds()
        steps, code = blocks.run_model(image, parameters_path, work / "procedure.log")
        say(f"the procedure took {blocks.child_cpu_seconds() - start:.1f} CPU-seconds on the model")
        say(f"the procedure on the model chose code {code} at {steps[code]:.4f} mV")

        # Check that the bench kept the nearest code
        nearest = blocks.nearest_code(steps)
        if code != nearest:
            raise blocks.ModelError(f"the procedure chose code {code}, but code {nearest} lies nearer {blocks.TARGET_MV:g} mV")

        # Check the chosen code at the corner's own supply and temperature
        start = session.cpu_seconds()
        check = blocks.run_code(session, code, celsius, vdd, vddl, blocks.CHECK_PULSES)
        say(f"code {code} steps {check['step_mv']:.4f} mV on the transistors over {blocks.CHECK_PULSES} pulses, "
            f"{session.cpu_seconds() - start:.1f} CPU-seconds")

        # Run the first code again, to show that the session kept one die
        again = blocks.run_code(session, blocks.BLOCK_CODES[0], TRIM_CELSIUS, TRIM_VDD, TRIM_VDDL)
        first = measured[blocks.BLOCK_CODES[0]]["step_mv"]
        say(f"code {blocks.BLOCK_CODES[0]} stepped {first:.6f} mV before the procedure and {again['step_mv']:.6f} mV "
            "after the check")
        if abs(again["step_mv"] - first) > SAME_DIE_MV:
            raise blocks.ModelError("the two runs of one code differ, so the session did not keep one die")
    except blocks.ModelError as problem:
        print(f"trim procedure failed: {problem}", file=sys.stderr)
        return 1
    finally:
        if session is not None:
            session.close()

    print(f"code = {code}")
    print(f"step_model_mv = {steps[code]:.4f}")
    print(f"step_mv = {check['step_mv']:.4f}")
    print(f"cpu_s = {blocks.child_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
