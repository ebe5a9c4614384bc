"""Model parameters from block runs."""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGET_MV = 15.0

# Trim conditions, for every process
TRIM_CELSIUS = 27.0
TRIM_VDD = 3.3
TRIM_VDDL = 1.2

# Counter rig blocks
# The counter rig instantiates these by name. A block that the bench's netlist lacks is read from circuits/.
RIG_BLOCKS = ("havlic_bias", "havlic_buffer", "havlic_ls_up", "havlic_core")
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Block runs
# Codes 1, 2, 4 and 8 each add one trim group to the main branch of code 0.
BLOCK_CODES = (0, 1, 2, 4, 8)
BLOCK_PULSES = 4
CHECK_PULSES = 8

# Pump pulses on the counter rig, in ns
# Pulses come 100 ns apart. At code 8 on tt, 200 ns apart (as from photons 25 ns apart through the
# prescaler) raised the step by 0.2 %, which the model bench counts in its error.
RESET_END_NS = 300.0
RESET_READ_NS = 290.0
BEFORE_NS = 480.0
FIRST_PULSE_NS = 500.0
PULSE_SPACING_NS = 100.0
PULSE_WIDTH_NS = 10.0
PULSE_EDGE_NS = 0.1

# Read out 500 ns after the last pulse. vbp's hold capacitor recovers from the pulses' kick over a
# few hundred ns, and the column buffer's bias with it, so out still crept 0.1 mV in 60 ns at 240 ns.
SETTLE_NS = 500.0
SETTLED_CHECK_NS = 60.0
SETTLED_TOLERANCE_MV = 0.05

# Let the solver stride 5 ns between pump edges. A 1 ns cap moved no step by more than 0.002 mV.
MAX_STEP_NS = 5.0

# Integrator
# cap_pf is the drawn cap_cmim value and is not measured. Each charge is cap_pf times the step
# measured at out, so the model's charge over capacitance gives the buffered step that the tester
# reads, whatever the MIM corner and the buffer's gain.
CAP_PF = 2.0

# Pump headroom
# int_max_v is the headroom budget's edge, vdd less 0.75 V across the pump's source device, switch
# and cascode. Neither the model bench nor the trim procedure comes near it, so it is not simulated.
HEADROOM_V = 0.75

# Figures from the benches' last runs, by process
# signoff sim ran the pulse bench on the schematic front end and the noise and droop benches on the
# extracted core at tt, ss_cold and ff_hot, each at its corner's own supply and temperature and the
# droop bench at 70 C. Rerun them and copy their figures here when a block changes. The front end is
# not in the counter rig, and a pulse-bench transient would add about 12 CPU-seconds to each trim
# sample, while the noise needs a .noise run of its own circuit and the droop a 100 us hold. None of
# the five moves the staircase height of photons 25 ns apart by more than a few tenths of a percent.
# step_noise_mv is the noise bench's pump_mv at 100 steps over the square root of 100, so the model's
# independent draws give the bench's figure at 100 steps. ktc_mv is the bench's reset term as it is.
# The droop bench saw int creep up, not down, at every corner (0.016 mV at tt, 0.005 mV at ss_cold
# and 0.20 mV at ff_hot over 100 us at 70 C from 0.25 V), so droop_mv_per_us is negative.
RECORDED = {
    "tt": {"dead_ns": 11.244, "pulse_ns": 2.75, "step_noise_mv": 0.0963, "ktc_mv": 0.1578, "droop_mv_per_us": -0.00016},
    "ss": {"dead_ns": 11.406, "pulse_ns": 2.6588, "step_noise_mv": 0.0956, "ktc_mv": 0.1685, "droop_mv_per_us": -0.000052},
    "ff": {"dead_ns": 10.904, "pulse_ns": 2.4749, "step_noise_mv": 0.0950, "ktc_mv": 0.1482, "droop_mv_per_us": -0.0020},
}

PARAMETER_ORDER = (
    "charge_main_fc", "charge_group_fc0", "charge_group_fc1", "charge_group_fc2", "charge_group_fc3",
    "cap_pf", "int_max_v", "droop_mv_per_us", "dead_ns", "pulse_ns", "step_noise_mv", "ktc_mv", "seed",
    "vrst_v", "reset_pedestal_mv", "buffer_shift_v",
)
LEVELS = ("reset_int", "before_int", "before_out", "settling_out", "after_int", "after_out")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
UNSET = -1000.0

# ngspice lines that void a session's results
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                         r"unable to open|message: .*(failed|cannot open)|^too (few|many) parameters|"
                         r"\bmeas\S*\s.*failed", re.I)


class ModelError(Exception):
    """A run, a measure or a parameter that can't be had."""


class Session:
    """One ngspice process in pipe mode, fed control lines and read back to a marker."""

    def __init__(self, work, deck_name, log_name):
        self.work = Path(work)
        self.log = open(self.work / log_name, "w")
        self.marks = 0
        # Line buffering lets each marker through as soon as ngspice prints it.
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", deck_name], cwd=self.work, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command(["set num_threads=1"], "loading the deck")

    def command(self, lines, what):
        """Send control lines and return what ngspice printed for them."""
        self.marks += 1
        mark = f"session mark {self.marks}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise ModelError(f"ngspice ended before {what}") from None
        printed = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            printed.append(line)
        else:
            self.log.flush()
            raise ModelError(f"ngspice ended while {what}, see {self.log.name}")
        self.log.flush()
        text = "".join(printed)
        failed = [line.strip() for line in printed if SPICE_ERROR.search(line)]
        if failed:
            raise ModelError(f"ngspice failed while {what}: {failed[0]}")
        return text

    def cpu_seconds(self):
        """CPU time of the ngspice process so far."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()


def include_line(work, path):
    """An .include line for a project file, resolving $ROOT in a copy where the file names it."""
    path = Path(path)
    text = path.read_text()
    if "$ROOT" not in text:
        return f".include {path}"
    copy = Path(work) / path.name
    copy.write_text(text.replace("$ROOT", str(ROOT)))
    return f".include {copy}"


def defined_cells(netlist):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}


def block_includes(work, netlist, blocks):
    """Include lines for the blocks that the bench's netlist does not define."""
    defined = defined_cells(netlist)
    return [include_line(work, ROOT / "circuits" / f"{block}.sp") for block in blocks if block not in defined]


def pump_source():
    """PWL of the pump pin, whose later pulses scale with the parameter late."""
    points = ["0 0"]
    for index in range(CHECK_PULSES):
        start = FIRST_PULSE_NS + index * PULSE_SPACING_NS
        level = "{vddl}" if index < BLOCK_PULSES else "{vddl*late}"
        points.append(f"{start:g}n 0 {start + PULSE_EDGE_NS:g}n {level} {start + PULSE_WIDTH_NS:g}n {level} "
                      f"{start + PULSE_WIDTH_NS + PULSE_EDGE_NS:g}n 0")
    return "pwl(" + " ".join(points) + ")"


def counter_deck(work, header, netlist):
    """The counter rig with its pins, for the block runs and the transistor checks."""
    lines = [
        "Havlic counter block runs",
        f".include {header}",
        f".include {netlist}",
        f".include {Path(os.environ['PDK_ROOT']) / KIT_CELLS}",
        *block_includes(work, netlist, RIG_BLOCKS),
        include_line(work, ROOT / "benches/lib/counter.sp"),
        ".param t0=0 t1=0 t2=0 t3=0 late=0",
        ".option reltol=1e-4",
        "",
        "* pins",
        "vsupply vdd 0 {vdd}",
        "vlogic vddl 0 {vddl}",
        f"vpump pump_source 0 {pump_source()}",
        f"vrst rst_source 0 pwl(0 {{vddl}} {RESET_END_NS:g}n {{vddl}} {RESET_END_NS + PULSE_EDGE_NS:g}n 0)",
        "vrdsel rdsel_source 0 dc {vddl}",
        *(f"vtrim{bit} trim{bit}_source 0 dc {{t{bit}*vddl}}" for bit in range(4)),
        "",
        "* counter chain",
        "xcounter pump_source rst_source rdsel_source trim0_source trim1_source trim2_source trim3_source",
        "+ int out iref vdd vddl 0 counter",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def counter_session(work, header, netlist):
    """Write the counter rig's deck, start its session and save the levels that the runs read."""
    (Path(work) / "counter.sp").write_text(counter_deck(work, header, netlist))
    session = Session(work, "counter.sp", "session.log")
    try:
        session.command(["save v(int) v(out)"], "saving the levels")
    except ModelError:
        session.close()
        raise
    return session


def after_ns(pulses):
    return FIRST_PULSE_NS + (pulses - 1) * PULSE_SPACING_NS + PULSE_WIDTH_NS + SETTLE_NS


def block_run_lines(code, celsius, vdd, vddl, pulses=BLOCK_PULSES):
    """Control lines that run one code with a number of pump pulses and echo its levels."""
    if pulses not in (BLOCK_PULSES, CHECK_PULSES):
        raise ModelError(f"the rig runs {BLOCK_PULSES} or {CHECK_PULSES} pulses, not {pulses}")
    bits = [code >> bit & 1 for bit in range(4)]
    after = after_ns(pulses)
    times = {"reset_int": ("int", RESET_READ_NS), "before_int": ("int", BEFORE_NS), "before_out": ("out", BEFORE_NS),
             "settling_out": ("out", after - SETTLED_CHECK_NS), "after_int": ("int", after), "after_out": ("out", after)}
    lines = [
        *(f"alterparam t{bit}={value}" for bit, value in enumerate(bits)),
        f"alterparam late={int(pulses == CHECK_PULSES)}",
        f"alterparam vdd={vdd}",
        f"alterparam vddl={vddl}",
        "reset",
        f"option temp={celsius}",
        f"tran 1n {after + 5:g}n 0 {MAX_STEP_NS:g}n",
    ]
    lines += measure_lines(times)
    lines.append(f"echo \"block {code} {pulses} " + " ".join(f"$&level_{name}" for name in LEVELS) + "\"")
    return lines


def measure_lines(times):
    """Control lines that read each node at its time into level_NAME, which starts unset."""
    # The prefix keeps a level's name off the nodes, which a vector of the same name would hide.
    lines = []
    for name, (node, at) in times.items():
        lines += [f"let level_{name} = {UNSET:g}", f"meas tran level_{name} find v({node}) at={at:g}n"]
    return lines


def parse_block_run(text, code, pulses):
    """The levels that one block run echoed, in volts."""
    found = re.findall(rf"(?m)^block {code} {pulses} (.*)$", text)
    if len(found) != 1:
        raise ModelError(f"the run of code {code} echoed {len(found)} level lines, not one")
    words = found[0].split()
    if len(words) != len(LEVELS) or not all(re.fullmatch(NUMBER, word) for word in words):
        raise ModelError(f"the run of code {code} echoed a garbled level line: {found[0].strip()}")
    levels = dict(zip(LEVELS, map(float, words)))
    missed = [name for name, value in levels.items() if value <= UNSET + 1]
    if missed:
        raise ModelError(f"the run of code {code} found no value for {', '.join(missed)}")
    return levels


def run_code(session, code, celsius, vdd, vddl, pulses=BLOCK_PULSES):
    """Run one code on the counter rig and return its levels and the step at out in mV."""
    text = session.command(block_run_lines(code, celsius, vdd, vddl, pulses), f"running code {code}")
    levels = parse_block_run(text, code, pulses)
    levels["step_mv"] = step_mv(levels, pulses)
    return levels


def step_mv(levels, pulses):
    """Mean step at out over the pulses, checked for a settled out and a rising staircase."""
    unsettled = abs(levels["after_out"] - levels["settling_out"]) * 1e3
    if unsettled > SETTLED_TOLERANCE_MV:
        raise ModelError(f"out still moved {unsettled:.3f} mV in the last {SETTLED_CHECK_NS:g} ns")
    step = (levels["after_out"] - levels["before_out"]) / pulses * 1e3
    if not step > 0:
        raise ModelError(f"out fell or stayed over {pulses} pump pulses ({step:.4f} mV a pulse)")
    return step


def measure_blocks(session, celsius, vdd, vddl, report=print):
    """Run the block codes and return their levels by code."""
    measured = {}
    for code in BLOCK_CODES:
        measured[code] = run_code(session, code, celsius, vdd, vddl)
        report(f"code {code} steps {measured[code]['step_mv']:.4f} mV at out over {BLOCK_PULSES} pulses")
    return measured


def process_figures(process):
    if process not in RECORDED:
        raise ModelError(f"no recorded front-end, noise and droop figures for process {process!r}")
    return dict(RECORDED[process])


def extract_parameters(measured, recorded, vdd, seed, pulses=BLOCK_PULSES, cap_pf=CAP_PF):
    """The model's parameters from the block runs' levels and the recorded figures."""
    absent = [code for code in BLOCK_CODES if code not in measured]
    if absent:
        raise ModelError(f"no block run for code {', '.join(map(str, absent))}")
    for code in BLOCK_CODES:
        for name in LEVELS:
            value = measured[code].get(name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"code {code} has no finite {name}")
    steps = {code: step_mv(measured[code], pulses) for code in BLOCK_CODES}
    base = measured[0]

    # Charges from the steps at out
    parameters = {"charge_main_fc": cap_pf * steps[0]}
    for group in range(4):
        parameters[f"charge_group_fc{group}"] = cap_pf * (steps[1 << group] - steps[0])
    parameters["cap_pf"] = cap_pf
    parameters["int_max_v"] = vdd - HEADROOM_V

    # Reset level, pedestal and buffer shift from the run of code 0
    parameters["vrst_v"] = base["reset_int"]
    parameters["reset_pedestal_mv"] = (base["before_int"] - base["reset_int"]) * 1e3
    parameters["buffer_shift_v"] = base["before_out"] - base["before_int"]

    # Recorded figures and the seed
    parameters.update(recorded)
    parameters["seed"] = seed
    if set(parameters) != set(PARAMETER_ORDER):
        raise ModelError(f"the parameters differ from the model's list: {sorted(set(parameters) ^ set(PARAMETER_ORDER))}")
    return parameters


def parameter_text(parameters, title):
    """A parameter file as the model reads it, one 'name = number' a line."""
    lines = [f"# {title}", ""]
    for name in PARAMETER_ORDER:
        value = parameters[name]
        lines.append(f"{name} = {value:d}" if name == "seed" else f"{name} = {value:.6g}")
    return "\n".join(lines) + "\n"


def model_seed():
    """The sample's seed, or 1 at a corner without mismatch."""
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    if not seed:
        return 1
    if not re.fullmatch(r"\d+", seed) or int(seed) < 1:
        raise ModelError(f"SIGNOFF_SEED is {seed!r}, not a whole number from 1")
    return int(seed)


def build_model(work):
    """Compile the model with the procedure bench in Icarus."""
    image = Path(work) / "procedure.vvp"
    sources = [ROOT / "rtl/prescaler.sv", ROOT / "rtl/havlic_model.sv", ROOT / "tests/model/trim_procedure.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"the model did not build: {(done.stdout + done.stderr).strip()[:400]}")
    return image


def run_model(image, parameters_path, log_path, code=None):
    """Run the procedure bench on the model and return its code steps and chosen code."""
    command = ["vvp", "-n", str(image), f"+params={parameters_path}"]
    if code is not None:
        command.append(f"+code={code}")
    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    Path(log_path).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)", done.stdout + done.stderr):
        raise ModelError(f"the model stopped, see {log_path}")
    return parse_model_output(done.stdout, code)


def parse_model_output(text, code=None):
    """Steps by code and the chosen code that the procedure bench printed."""
    steps = {}
    for line in text.splitlines():
        if line.startswith("trim procedure: code "):
            match = re.fullmatch(rf"trim procedure: code (\d+) step ({NUMBER}) mV", line.strip())
            if not match:
                raise ModelError(f"the procedure printed a garbled step line: {line.strip()}")
            steps[int(match[1])] = float(match[2])
    expected = list(range(16)) if code is None else [code]
    if sorted(steps) != expected or not all(math.isfinite(step) for step in steps.values()):
        raise ModelError(f"the procedure printed steps for codes {sorted(steps)}, not {expected}")
    chosen = re.findall(r"(?m)^chosen_code = (\d+)\s*$", text)
    if code is None and len(chosen) != 1:
        raise ModelError("the procedure printed no chosen code")
    return steps, int(chosen[0]) if code is None else code


def nearest_code(steps, target=TARGET_MV):
    """The code whose step lies nearest the target, the lower code on a tie."""
    if sorted(steps) != list(range(16)):
        raise ModelError(f"steps for codes {sorted(steps)}, not 0 to 15")
    if not all(isinstance(step, (int, float)) and math.isfinite(step) for step in steps.values()):
        raise ModelError("a step is not a finite number")
    return min(range(16), key=lambda code: (abs(steps[code] - target), code))


def child_cpu_seconds():
    """CPU time of this process and every child that it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
