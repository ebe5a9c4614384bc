#!/usr/bin/env python3
"""Model against the whole circuit."""

import math
import os
import sys
from pathlib import Path

import model_parameters as blocks

# Code of the comparison
# The model builds code 15 from all four trim groups added to the main branch. There its sum of
# separately measured groups strays furthest from the transistors, about 1.2 % at tt in a sweep of
# every code on the schematic.
CODE = 15
PHOTONS = 64

# Whole-circuit stimulus, in ns, photons spaced as in the burst bench
# The rig's pins release reset at 50 ns and the gate opens at 100 ns. The two reads before the photons
# come 330 and 390 ns after the reset's release, where out has settled within 0.05 mV. At 130 and
# 190 ns after it, out still moved 0.061 mV at ff_hot, and at 30 and 90 ns 0.5 mV.
FIRST_PHOTON_NS = 450.0
PHOTON_SPACING_NS = 25.0
BEFORE_NS = 440.0
BEFORE_CHECK_NS = 380.0
# Read out 500 ns after the last pump, as the block runs do, while vbp's hold capacitor recovers.
AFTER_NS = 2550.0
AFTER_CHECK_NS = 2490.0
STOP_NS = 2560.0
SETTLED_TOLERANCE_MV = 0.05
# Cap the step at 0.15 ns, and at 0.1 ns if the run stops short. Newton can run away where the
# one-shot or the pump latch switches within a longer step, and the run then stops with 'timestep
# too small' (design notes, Bench speed).
MAX_STEP_NS = 0.15
RETRY_MAX_STEP_NS = 0.1
WHOLE_LEVELS = ("before_check", "before", "after_check", "after", "residue0", "residue1", "residue2")


def say(message):
    print(f"model: {message}", flush=True)


def whole_deck(work, header, netlist, code):
    """The whole circuit in its rig, with photons 25 ns apart in an open gate."""
    root = blocks.ROOT
    lines = [
        "Havlic whole circuit against the model",
        f".include {header}",
        f".include {netlist}",
        f".include {Path(os.environ['PDK_ROOT']) / blocks.KIT_CELLS}",
        *blocks.block_includes(work, netlist, ("havlic_bias", "havlic_quench", "havlic_oneshot", "havlic_ls_up",
                                               "havlic_ls_down", "havlic_pump_latch", "havlic_core",
                                               "havlic_buffer")),
        blocks.include_line(work, root / "circuits/havlic.sp"),
        blocks.include_line(work, root / "benches/lib/spad.sp"),
        blocks.include_line(work, root / "benches/lib/prescaler_cosim.sp"),
        blocks.include_line(work, root / "benches/lib/rig.sp"),
        ".option reltol=3e-4",
        "",
        "* photons in an open gate",
        f".param code = {code}",
        ".param read = 1",
        f"vphoton photon 0 pulse(0 1 {FIRST_PHOTON_NS:g}n 20p 20p 50p {PHOTON_SPACING_NS:g}n {PHOTONS})",
        "vgate gate_source 0 pwl(0 0 100n 0 100.1n {vddl})",
        blocks.include_line(work, root / "benches/lib/pins.sp"),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def whole_run_lines(max_step_ns):
    """Control lines that run the photons with a capped step and echo the levels around them."""
    times = {"before_check": ("out", BEFORE_CHECK_NS), "before": ("out", BEFORE_NS),
             "after_check": ("out", AFTER_CHECK_NS), "after": ("out", AFTER_NS),
             "residue0": ("residue0", AFTER_NS), "residue1": ("residue1", AFTER_NS), "residue2": ("residue2", AFTER_NS)}
    lines = ["save out residue0 residue1 residue2", f"tran {max_step_ns:g}n {STOP_NS:g}n"]
    lines += blocks.measure_lines(times)
    lines.append(blocks.echo_line("whole", WHOLE_LEVELS))
    return lines


def run_whole(session):
    """Run the whole circuit capped at the longer step, and at the shorter one if that run stops short."""
    try:
        return session.command(whole_run_lines(MAX_STEP_NS), "running the whole circuit")
    except blocks.ModelError as problem:
        if "timestep too small" not in str(problem).lower():
            raise
    say(f"the run stopped with the step capped at {MAX_STEP_NS:g} ns, so it runs again capped at {RETRY_MAX_STEP_NS:g} ns")
    return session.command(whole_run_lines(RETRY_MAX_STEP_NS), "running the whole circuit again")


def parse_whole_run(text, vddl):
    """The staircase height in mV from the levels that the whole-circuit run echoed."""
    levels = blocks.parse_levels(text, "whole", WHOLE_LEVELS, "the whole-circuit run")

    # Check that out settled at both reads and that every photon was pumped
    for name in ("before", "after"):
        moved = abs(levels[name] - levels[f"{name}_check"]) * 1e3
        if moved > SETTLED_TOLERANCE_MV:
            raise blocks.ModelError(f"out moved {moved:.3f} mV in the 60 ns before the {name} read")
    high = [name for name in ("residue0", "residue1", "residue2") if levels[name] > vddl / 2]
    if high:
        raise blocks.ModelError(f"{', '.join(high)} high after {PHOTONS} photons, so a photon was lost or added")
    return (levels["after"] - levels["before"]) * 1e3


def error_pct(model_mv, transistor_mv):
    """Difference of the two staircase heights as a percentage of the transistors' height."""
    for name, value in (("model", model_mv), ("transistor", transistor_mv)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise blocks.ModelError(f"the {name} height is not a finite number")
    if transistor_mv <= 0:
        raise blocks.ModelError(f"the transistors' staircase did not rise ({transistor_mv:.4f} mV)")
    return 100.0 * abs(model_mv - transistor_mv) / transistor_mv


def measure(sessions, work, header, netlist, celsius, vdd, vddl):
    """Take the model's parameters at the corner, and return the model's and the transistors' heights."""
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    image = blocks.build_model(work)
    say("built the model and its procedure bench in Icarus")

    # Block runs, hold, noise and front end at the corner's own supply and temperature
    session, measured, figures, block_cpu = blocks.measure_die(sessions, work, header, netlist, celsius, vdd, vddl,
                                                                CODE, report=say)

    # Parameters and the model's staircase
    parameters = blocks.extract_parameters(measured, figures, vdd, blocks.model_seed())
    parameters_path = work / "model.params"
    parameters_path.write_text(blocks.parameter_text(
        parameters, f"Block runs, hold, noise and front-end runs at {corner}, {celsius:g} C, {vdd:g} V, {vddl:g} V"))
    say(f"wrote {parameters_path.name}: main {parameters['charge_main_fc']:.3f} fC, groups "
        + ", ".join(f"{parameters[f'charge_group_fc{group}']:.3f}" for group in range(4)) + " fC")
    steps, _ = blocks.run_model(image, parameters_path, work / "model.log", code=CODE)
    model_mv = steps[CODE] * PHOTONS / 8
    say(f"the model rises {model_mv:.4f} mV over {PHOTONS} photons")

    # Same photons on the whole circuit
    (work / "whole.sp").write_text(whole_deck(work, header, netlist, CODE))
    session.command(["source whole.sp"], "loading the whole circuit")
    say("running the whole circuit")
    start = session.cpu_seconds()
    text = run_whole(session)
    whole_cpu = session.cpu_seconds() - start
    transistor_mv = parse_whole_run(text, vddl)
    say(f"the whole circuit rises {transistor_mv:.4f} mV over {PHOTONS} photons")

    return {
        "code": CODE,
        "height_model_mv": model_mv,
        "height_transistor_mv": transistor_mv,
        "error_pct": error_pct(model_mv, transistor_mv),
        **{name: parameters[name] for name in blocks.FIGURES},
        "block_cpu_s": block_cpu,
        "whole_cpu_s": whole_cpu,
    }


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    celsius, vdd, vddl = (float(os.environ[name]) for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDDL"))
    say(f"{PHOTONS} photons at code {CODE}, at {os.environ.get('SIGNOFF_CORNER', '?')}, {celsius:g} C, {vdd:g} V, {vddl:g} V")

    # The whole circuit is a second circuit in the session, so under mismatch it would be another die.
    if os.environ.get("SIGNOFF_SEED", "").strip():
        say("the whole circuit would draw another die than the block runs, so this bench runs at corners only")
        return 1

    return blocks.run_bench("model bench",
                            lambda sessions: measure(sessions, work, header, netlist, celsius, vdd, vddl))


if __name__ == "__main__":
    sys.exit(main())
