#!/usr/bin/env python3
"""Trim procedure on the model, checked on the transistors."""

import math
import os
import sys
from pathlib import Path

import model_parameters as blocks

# Trim conditions
TRIM_CELSIUS, TRIM_VDD, TRIM_VDDL = blocks.TRIM_CELSIUS, blocks.TRIM_VDD, blocks.TRIM_VDDL

# Supply range of the specification
# A die checked at both supplies low is checked again at both high and the other way round, at the
# same temperature and in the same session, since the step moves furthest where supply and
# temperature pull the same way.
VDD_RANGE = (3.0, 3.6)
VDDL_RANGE = (1.08, 1.32)

# Largest difference between two resets of one code that still counts as one die
# The runs are the same deck on the same draw up to the reset read, so they agree to the solver's
# last digits. The reset level is a copy of iref in a poly resistor, and another die moves it by
# about a millivolt.
SAME_DIE_MV = 0.001

# Hold at the middle code, as the droop bench does
HOLD_CODE = 8

# Light of the procedure
# The procedure (tests/model/trim_procedure.sv) lights the SPAD at 3 Mcps of Poisson photons from the
# model's generator with this seed, counts eight wraps of the prescaler with the gate open, and takes
# each code's height as the difference of the reads before and after them. The rise is then eight
# steps whatever the light, and the eight wraps take about 22 us.
LIGHT_SEED = 5
WRAPS_PER_CODE = 8

# What bears on the chosen code
# The block runs' charges bear, as the steps themselves.
# step_noise_mv bears, because the model adds a draw of it to every step. Its runs need the noise
# bench's own circuit, so under mismatch that circuit draws devices of its own and is not this die.
# The draws' size follows the pump current, which mismatch moves by about 3 %. They come from the
# model's seed and not the light's, so every light gives the same draws.
# droop_mv_per_us bears, if only by its rate over the time between the reads, and is held on this
# die's counter rig.
# ktc_mv does not bear. The model draws kTC once as reset ends, before both reads, so it cancels in
# the height. The model makes that draw whatever ktc_mv is, so the later draws stay the same.
# dead_ns and pulse_ns decide how many photons the front end loses, and so how long the eight wraps
# take, not the rise. They bear only through the droop over that time, which check_droop bounds once
# the procedure has run. The model refuses a pulse that outlasts the dead time, which
# check_front_end checks first. They come from the front end's own circuit, which is another die
# under mismatch.
NOT_BEARING = ("dead_ns", "pulse_ns", "ktc_mv")

# Largest shift of a step by the droop between the reads, a tenth of the smallest code's 0.3 mV
# The step noise already moves the mean of eight steps by 0.034 mV at tt. The fast die's int rose
# 0.65 uV/us at 27 C, which moved a step by 0.0022 mV over the longest 27.3 us between the reads.
DROOP_TOLERANCE_MV = 0.03


def say(message):
    print(f"trim: {message}", flush=True)


def check_front_end(figures):
    """Check that the front end's figures are durations that the model accepts."""
    for name in ("dead_ns", "pulse_ns"):
        value = figures.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
            raise blocks.ModelError(f"{name} is {value}, not a duration")
    if figures["pulse_ns"] >= figures["dead_ns"]:
        raise blocks.ModelError(f"the pulse of {figures['pulse_ns']:.3f} ns outlasts the dead time of "
                                f"{figures['dead_ns']:.3f} ns, which the model refuses")


def check_droop(droop_mv_per_us, exposures, tolerance=DROOP_TOLERANCE_MV):
    """Check that the droop over the longest time between the reads moves no step beyond the tolerance.

    Returns the longest time in us and the largest shift of a step in mV.
    """
    if not isinstance(droop_mv_per_us, (int, float)) or not math.isfinite(droop_mv_per_us):
        raise blocks.ModelError(f"the droop is {droop_mv_per_us}, not a finite rate")
    if not exposures:
        raise blocks.ModelError("the procedure gave no exposures")
    longest = max(exposure["span_us"] for exposure in exposures.values())
    shift = abs(droop_mv_per_us) * longest / WRAPS_PER_CODE
    if shift > tolerance:
        raise blocks.ModelError(f"the droop of {droop_mv_per_us:.3g} mV/us moves a step by {shift:.4f} mV over the "
                                f"longest {longest:.3f} us between the reads, beyond {tolerance:g} mV, so the light "
                                "and the front end would bear on the chosen code")
    return longest, shift


def crossed_supplies(vdd, vddl):
    """The opposite ends of the supply range from a check at both supplies low or both high, or None."""
    if vdd < TRIM_VDD and vddl < TRIM_VDDL:
        return VDD_RANGE[1], VDDL_RANGE[1]
    if vdd > TRIM_VDD and vddl > TRIM_VDDL:
        return VDD_RANGE[0], VDDL_RANGE[0]
    return None


def parameter_title(die):
    """Title of the trim's parameter file, which names the figures that do not bear on the code."""
    return (f"Block runs and hold at {die}, {TRIM_CELSIUS:g} C, {TRIM_VDD:g} V, {TRIM_VDDL:g} V. Noise and front end "
            f"from their own circuits at the same conditions, of which {', '.join(NOT_BEARING)} do not bear on the "
            "chosen code")


def measure(sessions, work, header, netlist, celsius, vdd, vddl, die):
    """Trim the die on the model and return the chosen code's steps on the model and the transistors."""
    image = blocks.build_model(work)
    say("built the model and its procedure bench in Icarus")

    # Block runs, hold, noise and front end at the trim conditions
    session, measured, figures, _ = blocks.measure_die(sessions, work, header, netlist, TRIM_CELSIUS, TRIM_VDD,
                                                       TRIM_VDDL, HOLD_CODE, report=say)
    check_front_end(figures)

    # Procedure on the model
    parameters = blocks.extract_parameters(measured, figures, TRIM_VDD, blocks.model_seed())
    parameters_path = work / "trim.params"
    parameters_path.write_text(blocks.parameter_text(parameters, parameter_title(die)))
    start = blocks.child_cpu_seconds()
    steps, code, exposures = blocks.run_procedure(image, parameters_path, work / "procedure.log", LIGHT_SEED)
    say(f"the procedure took {blocks.child_cpu_seconds() - start:.1f} CPU-seconds on the model")
    photons = sum(exposure["photons"] for exposure in exposures.values())
    lost = sum(exposure["lost"] for exposure in exposures.values())
    say(f"the light sent {photons} photons over the 16 codes, and the dead time lost {lost} of them")
    longest, shift = check_droop(parameters["droop_mv_per_us"], exposures)
    say(f"the reads lay at most {longest:.3f} us apart, over which the droop moves a step by {shift:.2g} mV")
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

    # Check the chosen code again at the crossed supplies
    crossed = crossed_supplies(vdd, vddl)
    figures = {}
    if crossed:
        start = session.cpu_seconds()
        again_crossed = blocks.run_code(session, code, celsius, *crossed, blocks.CHECK_PULSES)
        figures = {"step_crossed_mv": again_crossed["step_mv"], "crossed_vdd": crossed[0], "crossed_vddl": crossed[1]}
        say(f"code {code} steps {again_crossed['step_mv']:.4f} mV on the transistors at {celsius:g} C, {crossed[0]:g} V "
            f"and {crossed[1]:g} V, {session.cpu_seconds() - start:.1f} CPU-seconds")

    # Run the first code again up to its reset read, to show that the session kept one die
    start = session.cpu_seconds()
    again = blocks.run_reset_level(session, blocks.BLOCK_CODES[0], TRIM_CELSIUS, TRIM_VDD, TRIM_VDDL)
    first = measured[blocks.BLOCK_CODES[0]]["reset_int"]
    say(f"code {blocks.BLOCK_CODES[0]} reset int to {first * 1e3:.6f} mV before the procedure and "
        f"{again * 1e3:.6f} mV after the check, {session.cpu_seconds() - start:.1f} CPU-seconds")
    if abs(again - first) * 1e3 > SAME_DIE_MV:
        raise blocks.ModelError("the two runs of one code reset int to different levels, so the session did not keep "
                                "one die")

    return {
        "code": code,
        "step_model_mv": steps[code],
        "step_mv": check["step_mv"],
        **figures,
        **{name: parameters[name] for name in blocks.FIGURES},
    }


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    celsius, vdd, vddl = (float(os.environ[name]) for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDDL"))
    sample = os.environ.get("SIGNOFF_SEED", "").strip()
    die = f"{os.environ.get('SIGNOFF_CORNER', '?')}{f' sample {sample}' if sample else ''}"
    say(f"procedure at {die}, {TRIM_CELSIUS:g} C, {TRIM_VDD:g} V, {TRIM_VDDL:g} V, "
        f"check at {celsius:g} C, {vdd:g} V, {vddl:g} V")
    return blocks.run_bench("trim procedure",
                            lambda sessions: measure(sessions, work, header, netlist, celsius, vdd, vddl, die))


if __name__ == "__main__":
    sys.exit(main())
